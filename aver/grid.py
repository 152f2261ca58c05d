"""Refined constraint grids and their probes"""

import math
import tomllib
from pathlib import Path

GRIDS = Path("inputs") / "constraint_grids.toml"
PLAIN_GRIDS = Path("inputs") / "plain_constraint_grids.toml"

# A probe sits a third of the way into its interval, off the unseen points at the midpoints
PROBE_SHARE = 1 / 3
PROBE_DIGITS = 4


class GridError(RuntimeError):
    pass


def intervals(index):
    return list(zip(index[:-1], index[1:]))


def probe_value(low, high):
    """The probe of an interval, rounded; it never lands on an interval's midpoint."""
    value = round(low + PROBE_SHARE * (high - low), PROBE_DIGITS)
    if not low < value < high or math.isclose(value, (low + high) / 2, rel_tol=1e-6):
        raise GridError(f"the probe of ({low:g}, {high:g}) falls at {value:g}")
    return value


def grids_file(plain=False):
    """The grid file of the libraries on the extraction or, with plain, on the kit's plain SPICE."""
    return PLAIN_GRIDS if plain else GRIDS


def read_rows(root, kind, parse, plain=False):
    """{corner: {cell: {arc: value}}} from the rows of one kind of a grid file, each parsed
    by parse(row). A missing file holds no row; a garbled or repeated row fails."""
    path = Path(root) / grids_file(plain)
    if not path.is_file():
        return {}
    try:
        rows = tomllib.loads(path.read_text()).get(kind, [])
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"{path}: {error}") from error
    found = {}
    for number, row in enumerate(rows, 1):
        try:
            corner, cell, arc = row["corner"], row["cell"], row["arc"]
            value = parse(row)
        except (KeyError, TypeError, ValueError) as error:
            raise GridError(f"{path}: {kind} {number} lacks or garbles {error}") from error
        if arc in found.get(corner, {}).get(cell, {}):
            raise GridError(f"{path}: {kind} {number} repeats {arc} of {cell} at {corner}")
        found.setdefault(corner, {}).setdefault(cell, {})[arc] = value
    return found


def read_grids(root, plain=False):
    """The refined grids: {corner: {cell: {arc: (index_1, index_2)}}}. A missing file means
    no table is refined."""
    return read_rows(root, "grid", lambda row: (tuple(float(value) for value in row["index_1"]),
                                                tuple(float(value) for value in row["index_2"])), plain)


def read_left_out(root, plain=False):
    """The tables that the refinement could not bring within the whole unseen-point bound:
    {corner: {cell: {arc: {"slews", "table", "direct", "error", "bound"}}}}, in seconds."""
    return read_rows(root, "left_out", lambda row: {"slews": [float(value) for value in row["slews"]]}
                     | {name: float(row[name]) for name in ("table", "direct", "error", "bound")}, plain)


def read_gate_points(root, plain=False):
    """The further gate points of tables written although a probe of their last round
    missed the refinement's target: {corner: {cell: {arc: [(slew 1, slew 2)]}}}, in ns."""
    def parse(row):
        points = row["points"]
        if not points or any(not isinstance(point, list) or len(point) != 2 for point in points):
            raise ValueError("points")
        if any(isinstance(slew, bool) or not isinstance(slew, (int, float)) for point in points for slew in point):
            raise ValueError("points")
        return [tuple(float(slew) for slew in point) for point in points]

    return read_rows(root, "gate", parse, plain)


def write_grids(root, grids, left_out=None, gates=None, header=(), plain=False):
    """Write every refined grid, each table left out and each table's further gate points,
    in a stable order, to the grid file of the extraction or, with plain, of the plain SPICE."""
    command, netlist = ("refine --plain", "the kit's plain SPICE") if plain else ("refine", "the extraction")
    lines = [f"# Constraint grids refined by python -m aver {command} (aver/refine.py) on {netlist}.",
             "# Generated: rerun the refinement rather than editing. A table not listed keeps the",
             "# kit's grid. A left_out table missed the whole unseen-point bound at a probe of its",
             "# last round, and the study leaves it out. A gate row gives a written table's further",
             "# gate points, at the probes of its last round that missed half the bound.", *header, ""]
    for corner in sorted(grids):
        for cell in sorted(grids[corner]):
            for arc in sorted(grids[corner][cell]):
                index_1, index_2 = grids[corner][cell][arc]
                lines += ["[[grid]]", f'corner = "{corner}"', f'cell = "{cell}"', f'arc = "{arc}"',
                          f"index_1 = [{', '.join(f'{value:g}' for value in index_1)}]",
                          f"index_2 = [{', '.join(f'{value:g}' for value in index_2)}]", ""]
    left_out = left_out or {}
    for corner in sorted(left_out):
        for cell in sorted(left_out[corner]):
            for arc, entry in sorted(left_out[corner][cell].items()):
                lines += ["[[left_out]]", f'corner = "{corner}"', f'cell = "{cell}"', f'arc = "{arc}"',
                          f"slews = [{', '.join(f'{value:g}' for value in entry['slews'])}]"]
                lines += [f"{name} = {entry[name]:.6g}" for name in ("table", "direct", "error", "bound")] + [""]
    gates = gates or {}
    for corner in sorted(gates):
        for cell in sorted(gates[corner]):
            for arc, points in sorted(gates[corner][cell].items()):
                if not points:
                    continue
                shown = ", ".join(f"[{', '.join(f'{slew:g}' for slew in point)}]" for point in sorted(points))
                lines += ["[[gate]]", f'corner = "{corner}"', f'cell = "{cell}"', f'arc = "{arc}"',
                          f"points = [{shown}]", ""]
    path = Path(root) / grids_file(plain)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
