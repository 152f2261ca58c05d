"""The project's corners, kit paths, libraries and bounds"""

import dataclasses
import os
import shutil
import subprocess
import tempfile
from datetime import datetime, timezone
from pathlib import Path

from . import corners, netlist, shift, spice, stress
from .kit import KitLibrary
from .jobs import SettingError
from .measure import Corner

KIT_LIBRARY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
KIT_SPICE = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_FOLDERS = ("libs.ref/sky130_fd_sc_hd/lib", "libs.tech/combined")
EXTRACT_CONFIGURATION = "signoff/aging.toml"
LIBRARY_NAME = "aver_reset__{corner}"

# Fresh corners: name, process, supply, temperature
CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.8, 25.0),
    "tt_100C_1v80": Corner("tt_100C_1v80", "tt", 1.8, 100.0),
}

# Aged corners: each is its base corner with a shift table of one variant and lifetime
AGED_BASE = "tt_100C_1v80"
AGED_VARIANTS = ("vth", "vthmu", "static", "toggle", "togglerec")
LIFETIMES = (1, 10)
AGED = {f"{AGED_BASE}_{variant}_{years}y": dataclasses.replace(CORNERS[AGED_BASE],
                                                               name=f"{AGED_BASE}_{variant}_{years}y")
        for variant in AGED_VARIANTS for years in LIFETIMES}
CORNERS = CORNERS | AGED

# What the study builds so far, corner by corner, each aged corner after its base
STUDY_CELLS = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__dfstp_4"]
BUILT = {corner: list(STUDY_CELLS) for corner in CORNERS}

# What the study builds on the kit's plain SPICE, for the plain check; all of it is in the CI sample
PLAIN = {
    "tt_025C_1v80": ["sky130_fd_sc_hd__dfrtp_1"],
}

# The fixed CI sample on the extraction
SAMPLE = {
    "tt_025C_1v80": ["sky130_fd_sc_hd__dfrtp_1"],
    "tt_100C_1v80": ["sky130_fd_sc_hd__dfrtp_1"],
    "tt_100C_1v80_vth_10y": ["sky130_fd_sc_hd__dfrtp_1"],
}

# The unseen-point bound: the larger of 5 % and 2 ps, and 3 ps for recovery and removal within 60 ps of zero
SHARE = 0.05
FLOOR = 2e-12
NEAR_ZERO = 60e-12
NEAR_ZERO_BOUND = 3e-12
NEAR_ZERO_KINDS = ("recovery", "removal")


def base_corner(corner):
    """The fresh corner that a corner is built on: its own name for a fresh corner."""
    if corner in AGED:
        return AGED_BASE
    if corner not in CORNERS:
        raise SettingError(f"{corner} is no corner of the study; the corners are {', '.join(CORNERS)}")
    return corner


def is_aged(corner):
    return corner in AGED


def fresh_part(selection):
    """The fresh corners of a selection."""
    return {corner: cells for corner, cells in selection.items() if not is_aged(corner)}


def kit_path(corner):
    """The kit's Liberty of a corner, that of its base corner for an aged one."""
    corner = base_corner(corner)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return Path(root) / os.environ.get("PDK", "sky130A") / KIT_LIBRARY.format(corner=corner)


def narrow(selection, cells=(), corners=()):
    """The part of a selection of the named cells at the named corners; no names means all."""
    built_cells = sorted({cell for listed in selection.values() for cell in listed})
    for corner in corners:
        if corner not in selection:
            raise SettingError(f"--corner {corner} is not a built corner; the built corners are "
                               f"{', '.join(selection)}")
    for cell in cells:
        if cell not in built_cells:
            raise SettingError(f"--cell {cell} is not a built cell; the built cells are {', '.join(built_cells)}")
    narrowed = {}
    for corner, listed in selection.items():
        chosen = [cell for cell in listed if not cells or cell in cells]
        if chosen and (not corners or corner in corners):
            narrowed[corner] = chosen
    if not narrowed:
        raise SettingError(f"no cell of {', '.join(cells)} is built at {', '.join(corners)}")
    return narrowed


def check_kit(selection, models=True):
    """Fail in one line unless PDK_ROOT holds the kit files that a selection reads."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SettingError("PDK_ROOT is not set; set it to the folder that holds the sky130A kit")
    kit = Path(root) / os.environ.get("PDK", "sky130A")
    for folder in KIT_FOLDERS:
        if not (kit / folder).is_dir():
            raise SettingError(f"PDK_ROOT={root} with PDK={kit.name} does not hold the kit: "
                               f"{kit / folder} is missing")
    for corner in selection:
        if not kit_path(corner).is_file():
            raise SettingError(f"PDK_ROOT={root} with PDK={kit.name} has no Liberty for {corner}: "
                               f"{kit_path(corner)} is missing")
        if models:
            try:
                spice.model_files(CORNERS[corner].process)
            except spice.SpiceError as error:
                raise SettingError(f"PDK_ROOT={root} with PDK={kit.name}: {error}")


def extraction(cell, root):
    """The capacitance-only extraction of a kit cell, which the characteriser runs at every corner.

    Each call extracts into a folder of its own and then moves the netlist into
    build/extracted/ in one rename, since `signoff extract` removes its netlist while it
    runs and a study of another corner may be reading it.
    """
    folder = Path(root) / "build" / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    own = Path(tempfile.mkdtemp(prefix=f".{cell}.", dir=folder))
    try:
        written = netlist.extract(Path(root) / EXTRACT_CONFIGURATION, cell, own)
        target = folder / written.name
        if not target.is_file() or target.read_bytes() != written.read_bytes():
            os.replace(written, target)
    finally:
        shutil.rmtree(own, ignore_errors=True)
    return target


def shift_table(cell, corner, root, source):
    """The shift table of a cell at a corner, on its source netlist. A fresh corner's table
    holds no shift, and a static, toggle or togglerec corner first takes its workload's
    stress duties on the fresh base corner, from the job cache where they were run."""
    subcircuit = netlist.read(source, cell)
    if not is_aged(corner):
        return shift.corner_table(CORNERS[corner], subcircuit, None)
    _, variant, _ = shift.aged_corner(corner)
    duties = None
    if variant not in shift.VARIANTS:
        workload, _ = shift.stress_workload(variant)
        kit_cell = KitLibrary.load(kit_path(corner)).cell(cell)
        pins = stress.pins_of(kit_cell)
        stress.check_against_kit(stress.read_workloads(cell, pins), kit_cell)
        duties = stress.analyse(root, cell, source, pins, run_name(root))[workload]
    return shift.corner_table(CORNERS[corner], subcircuit, shift.read_inputs(), duties)


def corner_netlist(cell, corner, root, source):
    """Write a cell's shift table and corner netlist at a corner, from its source netlist,
    and return (corner netlist, shift table)."""
    table = shift_table(cell, corner, root, source)
    return corners.generate(Path(root), CORNERS[corner], cell, source, table), table


def fresh_netlist(cell, corner, root):
    """The extraction that the characteriser runs at a fresh corner, after writing the
    corner netlist that signoff and the direct checks run."""
    extracted = extraction(cell, root)
    corner_netlist(cell, corner, root, extracted)
    return extracted


def plain_netlist(cell, corner, root):
    """The kit's plain SPICE of a cell, as the netlist of the plain library."""
    return netlist.plain_netlist(spice.kit_root() / KIT_SPICE, cell,
                                 Path(root) / "build" / "netlists" / "plain" / corner / f"{cell}.sp")


def library_path(root, corner, plain=False):
    """Where the study writes the library of a corner, on the extraction or the plain SPICE."""
    folder = Path(root) / "build" / "lib"
    return (folder / "plain" if plain else folder) / f"{corner}.lib"


def judged_libraries(selection, plain=None):
    """(corner, cells, on plain SPICE) of each library of a selection and of its plain part."""
    return ([(corner, cells, False) for corner, cells in selection.items()]
            + [(corner, cells, True) for corner, cells in (plain or {}).items()])


def written_plain(root, plain):
    """The corners of plain whose plain library is written, not left out."""
    return [corner for corner in (plain or {}) if library_path(root, corner, plain=True).is_file()]


def selected_plain(selection):
    """The plain libraries of the cells and corners of a selection."""
    chosen = {corner: [cell for cell in cells if cell in selection.get(corner, [])]
              for corner, cells in PLAIN.items()}
    return {corner: cells for corner, cells in chosen.items() if cells}


def run_name(root):
    """The commit and time of a run, which the reports name."""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no commit"
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"commit {commit}, {stamp}"


def bound(kind, direct):
    """The unseen-point bound of a constraint at its direct value, in seconds."""
    if kind in NEAR_ZERO_KINDS and abs(direct) <= NEAR_ZERO:
        return NEAR_ZERO_BOUND
    return max(SHARE * abs(direct), FLOOR)


def worst(items, error, limit):
    """The item that uses the largest share of its bound; the first of equal shares."""
    items = list(items)
    if not items:
        raise ValueError("nothing to pick the worst of")
    return max(items, key=lambda item: abs(error(item)) / limit(item))


def leave_out(refused, points_by_cell):
    """The tables to leave out of a library: those the refinement refused, {cell: {arc:
    record}}, and of the rest each table with a point past its bound, from points_by_cell,
    {cell: [point]} with error, bound, passed and arc. Returns {cell: {arc: record or
    point}}, with a missed table's worst point."""
    chosen = {cell: dict(arcs) for cell, arcs in refused.items() if arcs}
    for cell, points in points_by_cell.items():
        for point in points:
            if point.passed or point.arc in refused.get(cell, {}):
                continue
            held = chosen.get(cell, {}).get(point.arc)
            if held is None or abs(point.error) / point.bound > abs(held.error) / held.bound:
                chosen.setdefault(cell, {})[point.arc] = point
    return chosen
