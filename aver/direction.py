"""Direction check of aged corners"""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from . import corners, netlist, project, shift, spice, stress
from .kit import KitLibrary, kit_tables
from .liberty import LibertyError
from .logic import Function, FunctionError

DECK = "drive.sp"
SENSES = ("smaller", "larger")
# The clock to Q arc: the output it ends at, and the timing types of a clocked delay with the clock level that
# each is active at
OUTPUT = "Q"
CLOCK_TYPES = {"rising_edge": 1, "falling_edge": 0}
# Arcs by variant: dfrtp_1's static workload parks Q low, so no PMOS that pulls Q up is stressed, and the PMOS
# that it does stress slow CLK to Q fall, as the second review's case 5 found. A static corner therefore takes
# the clock to Q transition that ends at the level at which the cell's static workload parks Q, and every
# other variant the rise.
EDGES = {"cell_rise": "rise", "cell_fall": "fall"}
PARKED = {0: "cell_fall", 1: "cell_rise"}
STATIC = "static"
TABLE = "cell_rise"
FIRST_SLEW = 0.01e-9
RUNS = Path("build") / "runs" / "direction"
UNITS = {"width": "um", "length": "um", "dvt": "V", "mu": "1", "current": "A", "slew": "s", "load": "F",
         "delay": "s"}


class DirectionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Instance:
    """One transistor of a drive deck: a label of letters, digits and _, its model, its
    width and length in microns, and the (name, value) pairs of its parameters."""

    label: str
    model: str
    width: float
    length: float
    parameters: tuple = ()


@dataclass
class DeviceRow:
    """The drain currents in A of a fresh and an aged copy of one PMOS size and shift."""

    width: float
    length: float
    dvt: float
    mu: float
    fresh: float | None = None
    aged: float | None = None
    error: str | None = None

    @property
    def passed(self):
        return self.error is None and current_passes(self.fresh, self.aged)


@dataclass(frozen=True)
class ClockArc:
    """A cell's clock to output delay arc: the output, the clock pin and its timing type,
    rising_edge or falling_edge, as the Liberty tables are keyed."""

    output: str
    clock: str
    timing_type: str

    def key(self, kind):
        """The kit_tables key of the arc's table kind, cell_rise or cell_fall."""
        return self.output, self.clock, self.timing_type, kind

    def name(self, kind=None):
        """Such as "CLK_N to Q fall", or "CLK_N to Q" without a table kind."""
        return f"{self.clock} to {self.output}" + ("" if kind is None else f" {EDGES.get(kind, kind)}")

    @property
    def edge(self):
        return self.timing_type.replace("_", " ")


@dataclass
class DelayRow:
    """The clock to Q rise or fall in s of the fresh and the aged library at the first slew
    in s and the first load in F, with the clock pin and its timing type."""

    table: str = TABLE
    clock: str | None = None
    timing_type: str | None = None
    slew: float | None = None
    load: float | None = None
    fresh: float | None = None
    aged: float | None = None
    error: str | None = None

    @property
    def passed(self):
        return self.error is None and judge(self.fresh, self.aged, "larger")


# judging
def is_value(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def judge(fresh, aged, sense):
    """Whether an aged value lies strictly on the side of the fresh one that sense names,
    "smaller" or "larger"; a value that is not a finite number fails."""
    if sense not in SENSES:
        raise DirectionError(f"no sense {sense!r}; the senses are {', '.join(SENSES)}")
    if not is_value(fresh) or not is_value(aged):
        return False
    return aged < fresh if sense == "smaller" else aged > fresh


def current_problem(current):
    """Why a drain current can't be judged, or None.

    The current is read through the zero-volt source from the drain to ground, so a
    PMOS that conducts gives a positive value.
    """
    if not is_value(current):
        return "not a number"
    if current == 0:
        return "zero"
    if current < 0:
        return "of the wrong sign"
    return None


def current_passes(fresh, aged):
    """Whether an aged drain current is strictly smaller than a fresh one, both positive numbers."""
    if current_problem(fresh) or current_problem(aged):
        return False
    return judge(fresh, aged, "smaller")


def current_verdict(row):
    """What a device row's FAIL line says is wrong, or None for a pass."""
    if row.error is not None:
        return f"can't be measured: {row.error}"
    for name, value in (("fresh", row.fresh), ("aged", row.aged)):
        problem = current_problem(value)
        if problem:
            return f"the {name} current is {problem}"
    return None if current_passes(row.fresh, row.aged) else "the aged current is not smaller"


def shown(value, scale, unit, digits=6):
    return f"{value / scale:.{digits}f} {unit}" if is_value(value) else "no value"


# device current
def pmos_shapes(table):
    """The distinct (width, length, dvt, mu) of a shift table's PMOS, by size."""
    shapes = sorted({(entry.width, entry.length, entry.dvt, entry.mu) for entry in table.entries
                     if entry.device == shift.PMOS})
    if not shapes:
        raise DirectionError(f"the shift table of {table.cell} holds no {shift.PMOS}")
    return shapes


def drive_deck(corner, instances):
    """A deck of one operating point at a corner's temperature, with every instance's
    source and bulk at the corner's supply and its gate and drain at 0, that prints
    each drain current through a zero-volt source."""
    labels = [item.label for item in instances]
    if not labels or len(set(labels)) != len(labels) or not all(label.isidentifier() for label in labels):
        raise DirectionError(f"the instance labels {labels} are not distinct names")
    lines = []
    for item in instances:
        settings = [f"{name}={spice.number(value)}" for name, value in item.parameters]
        lines.append(f"vdrain_{item.label} drain_{item.label} 0 0")
        lines.append(" ".join([f"x{item.label} drain_{item.label} 0 supply supply {item.model}",
                               f"w={spice.number(item.width)} l={spice.number(item.length)}", *settings]))
    currents = "\n".join(f"let current_{label} = i(vdrain_{label})" for label in labels)
    return spice.render(spice.template(DECK), title=f"drain current of {', '.join(labels)}",
                        models=spice.model_lines(corner.process), devices=corners.DEVICE_FILE,
                        temp=spice.number(corner.temp), vdd=spice.number(corner.vdd), instances="\n".join(lines),
                        currents=currents, names=" ".join(f"current_{label}" for label in labels))


def drain_currents(folder, corner, instances):
    """Each instance's drain current in A, {label: current}, from one ngspice run in
    folder beside the shifted copies of the corner's process."""
    folder = Path(folder)
    corners.write_devices(corner.process, folder)
    found = [record for record in spice.run(folder, drive_deck(corner, instances)) if record["record"] == "drive"]
    if len(found) != 1:
        raise DirectionError(f"{folder}: {len(found)} drive records, where one was expected")
    missing = [item.label for item in instances if f"current_{item.label}" not in found[0]]
    if missing:
        raise DirectionError(f"{folder}: no drain current of {', '.join(missing)}")
    return {item.label: found[0][f"current_{item.label}"] for item in instances}


def shape_folder(width, length, dvt, mu):
    return "_".join(f"{name}{spice.number(value)}" for name, value in
                    (("w", width), ("l", length), ("dvt", dvt), ("mu", mu)))


def check_devices(root, corner_name, cell, source, folder):
    """Print and return the device rows of a cell at an aged corner, with the count that failed.

    The shift table is built afresh from the shift model and the source netlist, so a
    fault in the model shows here without a rebuilt library. Each PMOS size runs in its
    own folder under folder, with the fresh and the aged copy in a deck each.

    Two devices in one deck share the Newton solve and agree only to about one part in
    1e15, so a shift that never reached the aged copy could still come out a unit in the
    last place smaller. Alone in identical decks they agree to the bit, and such a shift
    fails as equal.
    """
    corner = project.CORNERS[corner_name]
    table = project.shift_table(cell, corner_name, root, source)
    shifted = corners.shifted_name(shift.PMOS)
    rows = []
    failed = 0
    shapes = pmos_shapes(table)
    for width, length, dvt, mu in shapes:
        # Leave a PMOS that its workload never stresses unjudged, since it drives the fresh current
        if (dvt, mu) == (0.0, 1.0):
            print(f"  not judged {shift.PMOS} {width:g} by {length:g} um: its workload never stresses it, so it "
                  f"takes no shift", flush=True)
            continue
        row = DeviceRow(width, length, dvt, mu)
        place = Path(folder) / shape_folder(width, length, dvt, mu)
        fresh = Instance("fresh", shifted, width, length, (("dvt", 0.0), ("mu", 1.0)))
        aged = Instance("aged", shifted, width, length, (("dvt", dvt), ("mu", mu)))
        try:
            row.fresh = drain_currents(place / "fresh", corner, [fresh])["fresh"]
            row.aged = drain_currents(place / "aged", corner, [aged])["aged"]
        except (spice.SpiceError, corners.CornerError, DirectionError, OSError) as error:
            row.error = str(error)
        verdict = current_verdict(row)
        print(f"  {'FAIL' if verdict else 'pass'} {shift.PMOS} {width:g} by {length:g} um, dvt {dvt * 1e3:g} mV, "
              f"mu {mu:g}: fresh {shown(row.fresh, 1e-6, 'uA')}, aged {shown(row.aged, 1e-6, 'uA')}"
              + (f", {verdict}" if verdict else ""), flush=True)
        failed += 1 if verdict else 0
        rows.append(row)
    if not rows:
        raise DirectionError(f"the shift table of {cell} at {corner_name} shifts no {shift.PMOS}")
    return rows, failed


# clock to Q
def clock_arc(kit_cell, output=OUTPUT):
    """The ClockArc of a cell to output, from a KitCell of the kit or of a written library:
    the one related pin and timing type of its rising_edge or falling_edge timing groups
    of output. A cell with no such group, or with more than one clock pin or edge, fails,
    and so does one whose ff group clocks on another pin or the other edge."""
    name = kit_cell.name
    found = sorted({(related, group.timing_type) for group in kit_cell.timing
                    if group.pin == output and group.timing_type in CLOCK_TYPES
                    for related in group.related_pin.split()})
    if not found:
        raise DirectionError(f"{name} has no clocked arc to {output}: no timing group of {output} is "
                             f"{' or '.join(CLOCK_TYPES)}")
    if len(found) > 1:
        arcs = ", ".join(f"{related} on the {kind.replace('_', ' ')}" for related, kind in found)
        raise DirectionError(f"{name} has more than one clock pin or edge to {output}: {arcs}; the direction "
                             f"check takes one")
    arc = ClockArc(output, *found[0])
    if kit_cell.ff is not None:
        clocked_on = kit_cell.ff.clocked_on
        try:
            function = Function(clocked_on)
            agrees = (function.pins() == [arc.clock]
                      and function({arc.clock: CLOCK_TYPES[arc.timing_type]}) == 1
                      and function({arc.clock: 1 - CLOCK_TYPES[arc.timing_type]}) == 0)
        except FunctionError as error:
            raise DirectionError(f"{name}: {error}") from error
        if not agrees:
            raise DirectionError(f"{name}: the ff group clocks on \"{clocked_on}\", but the timing group of "
                                 f"{output} is related to {arc.clock} on the {arc.edge}")
    return arc


def parked_level(kit_cell, output=OUTPUT, workloads=stress.WORKLOADS):
    """The level, 0 or 1, at which a cell's static workload in the file workloads parks
    output; a workload that can't be read, or that names no level of output, fails."""
    try:
        workload = stress.read_workloads(kit_cell.name, stress.pins_of(kit_cell), workloads)[STATIC]
    except stress.StressError as error:
        raise DirectionError(str(error)) from error
    if output not in workload.expected:
        raise DirectionError(f"{workloads}: the {STATIC} workload of {kit_cell.name} names no level at which it "
                             f"parks {output}; give one in its outputs, such as outputs = {{ {output} = 0 }}")
    return workload.expected[output]


def delay_table(corner, kit_cell, workloads=stress.WORKLOADS):
    """The clock to Q table that an aged corner's direction check takes of a cell, a
    KitCell: at a static corner the transition that ends at the level at which the
    cell's static workload in the file workloads parks Q, cell_fall for 0 and cell_rise
    for 1, and cell_rise at every other corner. A cell with no one clocked arc fails."""
    _, variant, _ = shift.aged_corner(corner)
    arc = clock_arc(kit_cell)
    if variant != STATIC:
        return TABLE
    return PARKED[parked_level(kit_cell, arc.output, workloads)]


def written_library(library, cell):
    """A written library that holds cell, as a KitLibrary; a missing or garbled one fails."""
    path = Path(library)
    if not path.is_file():
        raise DirectionError(f"{path} is missing")
    try:
        written = KitLibrary.load(path)
    except (LibertyError, OSError) as error:
        raise DirectionError(f"{path}: {error}") from error
    if cell not in written.cell_names:
        raise DirectionError(f"{path} holds no {cell}")
    return written


def own_arc(written, cell):
    """The ClockArc of a cell in a written library, a KitLibrary that holds it."""
    try:
        return clock_arc(written.cell(cell))
    except (LibertyError, DirectionError) as error:
        raise DirectionError(f"{written.path}: {error}") from error


def library_arc(library, cell):
    """The ClockArc of a cell in a written library's file."""
    return own_arc(written_library(library, cell), cell)


def first_delay(library, cell, kind=TABLE, arc=None):
    """(slew in s, load in F, delay in s) of a cell's clock to Q table kind, cell_rise or
    cell_fall, in a library at the first index of each axis; a first slew other than
    0.01 ns fails. The arc is a ClockArc, by default that of the library's own cell."""
    path = Path(library)
    if kind not in EDGES:
        raise DirectionError(f"no clock to Q table {kind!r}; the tables are {', '.join(EDGES)}")
    written = written_library(path, cell)
    if arc is None:
        arc = own_arc(written, cell)
    try:
        tables = kit_tables(written, cell).tables
    except (LibertyError, OSError) as error:
        raise DirectionError(f"{path}: {error}") from error
    table = tables.get(arc.key(kind))
    if table is None:
        raise DirectionError(f"{path}: {cell} has no {kind} of {arc.output} related to {arc.clock} on the "
                             f"{arc.edge}")
    if table.index_1 is None or table.index_2 is None:
        raise DirectionError(f"{path}: the {arc.name(kind)} of {cell} is not a table of slew and load")
    time = written.units.time.scale
    slew = float(table.index_1[0]) * time
    if not math.isclose(slew, FIRST_SLEW, rel_tol=1e-9):
        raise DirectionError(f"{path}: the first slew of the {arc.name(kind)} of {cell} is {slew * 1e9:g} ns, "
                             f"not {FIRST_SLEW * 1e9:g} ns")
    load = float(table.index_2[0]) * written.units.capacitive_load.scale
    return slew, load, float(table.values[0, 0]) * time


def delay_row(aged_library, fresh_library, cell, kind=TABLE, arc=None):
    """The clock to Q table kind of a cell in an aged library and its base corner's
    library, at 0.01 ns and the smallest load; a smallest load that differs between them
    fails. The arc is a ClockArc, by default that of the fresh library's cell, on which
    the aged library is then read too."""
    if arc is None:
        arc = library_arc(fresh_library, cell)
    _, fresh_load, fresh = first_delay(fresh_library, cell, kind, arc)
    slew, load, aged = first_delay(aged_library, cell, kind, arc)
    if not math.isclose(load, fresh_load, rel_tol=1e-9):
        raise DirectionError(f"the smallest load is {load * 1e15:g} fF aged and {fresh_load * 1e15:g} fF fresh")
    return DelayRow(kind, arc.clock, arc.timing_type, slew, load, fresh, aged)


def check_delay(aged_library, fresh_library, cell, kind=TABLE, arc=None):
    """Print and return the delay row of a cell, with the count that failed."""
    try:
        if arc is None:
            arc = library_arc(fresh_library, cell)
        row = delay_row(aged_library, fresh_library, cell, kind, arc)
    except DirectionError as error:
        row = DelayRow(kind, arc.clock if arc else None, arc.timing_type if arc else None, error=str(error))
    name = arc.name(kind) if arc else f"clock to {OUTPUT} {EDGES.get(kind, kind)}"
    if row.error is not None:
        print(f"  FAIL {name} can't be read: {row.error}", flush=True)
    else:
        print(f"  {'pass' if row.passed else 'FAIL'} {name} at {row.slew * 1e9:g} ns and "
              f"{row.load * 1e15:g} fF: fresh {shown(row.fresh, 1e-12, 'ps')}, aged {shown(row.aged, 1e-12, 'ps')}"
              + ("" if row.passed else ", the aged delay is not larger"), flush=True)
    return row, 0 if row.passed else 1


# the check
def record_path(root, corner):
    return project.library_path(root, corner).with_suffix(".direction.json")


def row_record(row):
    """A row as JSON, with a value that is not a finite number as null."""
    values = {name: None if isinstance(value, float) and not math.isfinite(value) else value
              for name, value in asdict(row).items()}
    return values | {"passed": row.passed}


def check_cell(root, corner, cell):
    """The record of one cell at an aged corner and the count of its failures; a part
    that can't run counts as one failure."""
    print(f"{cell} at {corner}: drain current at |Vgs| = |Vds| = {project.CORNERS[corner].vdd:g} V and "
          f"{project.CORNERS[corner].temp:g} C", flush=True)
    record = {"devices": [], "devices_error": None}
    failed = 0

    # Measure each PMOS size fresh and aged
    try:
        source = project.extraction(cell, root)
        rows, failed = check_devices(root, corner, cell, source, root / RUNS / corner / cell)
        record["devices"] = [row_record(row) for row in rows]
    except Exception as error:
        # Any error here leaves the part unrun, and an unrun part must fail rather than stop the check.
        print(f"  FAIL the drain currents can't be measured: {error}", flush=True)
        record["devices_error"] = str(error)
        failed += 1

    # Compare clock to Q with the base corner's, on the kit cell's clock arc
    try:
        kit_cell = KitLibrary.load(project.kit_path(corner)).cell(cell)
        arc = clock_arc(kit_cell)
        kind = delay_table(corner, kit_cell)
        fresh_library = project.library_path(root, project.base_corner(corner))
        row, delay_failed = check_delay(project.library_path(root, corner), fresh_library, cell, kind, arc)
    except Exception as error:
        print(f"  FAIL clock to {OUTPUT} can't be read: {error}", flush=True)
        row, delay_failed = DelayRow(error=str(error)), 1
    record["delay"] = row_record(row)
    return record, failed + delay_failed


def write_record(root, corner, cells, failed):
    path = record_path(root, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"corner": corner, "base": project.base_corner(corner), "run": project.run_name(root), "units": UNITS,
            "cells": cells, "failed": failed}
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def run(root, selection):
    """The direction check of every aged corner of a selection, {corner: [cells]}, and
    the count of its failures; fresh corners are left alone.

    Each shifted PMOS size must drive strictly less current aged than fresh, and the aged
    library's clock to Q rise, or at a static corner the transition to the level at which
    the static workload parks Q, at 0.01 ns and the smallest load must be strictly slower
    than the base corner's. Each corner's rows go to
    build/lib/<corner>.direction.json.
    """
    root = Path(root)
    failures = 0
    for corner, cells in selection.items():
        if not project.is_aged(corner):
            continue
        print(f"direction of {corner} against {project.base_corner(corner)}", flush=True)
        records = {}
        failed = 0
        for cell in cells:
            records[cell], cell_failed = check_cell(root, corner, cell)
            failed += cell_failed
        try:
            path = write_record(root, corner, records, failed)
            print(f"  wrote {path.relative_to(root)}", flush=True)
        except OSError as error:
            print(f"  FAIL the record of {corner} can't be written: {error}", flush=True)
            failed += 1
        failures += failed
    print(f"direction check: {failures} failed", flush=True)
    return failures
