"""Comparison of written tables with the kit's"""

from dataclasses import dataclass
from statistics import median

from .kit import KitLibrary, kit_tables

CLASSES = {
    "cell_rise": "delay",
    "cell_fall": "delay",
    "rise_transition": "slew",
    "fall_transition": "slew",
}
CONSTRAINT_CLASSES = ("setup", "hold", "recovery", "removal", "min_pulse_width")
GRID_TOLERANCE = 1e-9
CLASS_LIMIT_PCT = 25.0
PLAIN_LIMIT_PCT = 25.0


class CompareError(ValueError):
    pass


@dataclass
class Entry:
    cell: str
    arc: str
    kind: str
    group: str  # delay, slew, setup, hold, recovery, removal, min_pulse_width
    index: tuple
    kit: float
    ours: float

    @property
    def error_pct(self):
        """Relative error against the kit's value, in percent of its magnitude."""
        if self.kit == 0:
            raise CompareError(f"{self.cell} {self.arc} {self.kind} at {self.index}: the kit's value is zero")
        return 100.0 * (self.ours - self.kit) / abs(self.kit)


def group_of(kind, timing_type):
    if kind in CLASSES:
        return CLASSES[kind]
    for name in CONSTRAINT_CLASSES:
        if timing_type.startswith(name):
            return name
    raise CompareError(f"no class for {kind} of {timing_type}")


def entries(kit_library, our_library, cells, left_out=frozenset()):
    """Every table entry of the kit's for these cells, beside the written entry at the same grid point.

    A written table may hold grid points that the kit's lacks, such as the bend of a
    pulse-width table; only the kit's own points are compared. left_out holds the
    (cell, table key) of each table that the study left out, which is not compared.
    """
    kit = kit_library if isinstance(kit_library, KitLibrary) else KitLibrary.load(kit_library)
    ours = our_library if isinstance(our_library, KitLibrary) else KitLibrary.load(our_library)
    found = []
    for cell in cells:
        if cell not in ours.cell_names:
            raise CompareError(f"the written library has no cell {cell}")
        theirs = {key: table for key, table in kit_tables(kit, cell).tables.items() if (cell, key) not in left_out}
        mine = kit_tables(ours, cell).tables
        missing = set(theirs) - set(mine)
        if missing:
            raise CompareError(f"{cell}: the written library lacks {sorted(missing)}")
        for key, table in sorted(theirs.items()):
            pin, related, timing_type, kind = key
            own = mine[key]
            where = f"{cell} {key}"
            if table.index_1 is None:
                raise CompareError(f"{where}: the kit's table is a scalar, which this comparison does not read")
            if (table.index_2 is None) != (own.index_2 is None) or own.index_1 is None:
                raise CompareError(f"{where}: the grids differ in their number of indices")
            rows = positions(table.index_1, own.index_1, f"{where} index_1")
            columns = positions(table.index_2, own.index_2, f"{where} index_2") if table.index_2 is not None else [0]
            values = table.values.reshape(len(table.index_1), -1)
            own_values = own.values.reshape(len(own.index_1), -1)
            for i, row in enumerate(rows):
                for j, column in enumerate(columns):
                    found.append(Entry(cell, table_label(related, pin, timing_type), kind, group_of(kind, timing_type),
                                       (i, j), float(values[i, j]), float(own_values[row, column])))
    return found


def positions(kit_axis, own_axis, where):
    """Where each of the kit's index values lies on a written axis, which may hold more points."""
    found = []
    for value in kit_axis:
        matches = [number for number, own in enumerate(own_axis)
                   if abs(own - value) <= GRID_TOLERANCE * max(abs(value), 1.0)]
        if not matches:
            raise CompareError(f"{where}: the grids differ, the written axis lacks the kit's point {value:g}")
        if len(matches) > 1:
            raise CompareError(f"{where}: the grids differ, {len(matches)} written points match the kit's "
                               f"point {value:g}")
        found.append(matches[0])
    return found


def medians(found):
    """Median absolute error in percent per class, for delays with slews, and for all constraints."""
    result = {}
    groups = {}
    for entry in found:
        groups.setdefault(entry.group, []).append(abs(entry.error_pct))
    for group, errors in groups.items():
        result[group] = median(errors)
    timing = groups.get("delay", []) + groups.get("slew", [])
    if timing:
        result["delay and slew"] = median(timing)
    constraints = [error for group in CONSTRAINT_CLASSES for error in groups.get(group, [])]
    if constraints:
        result["constraints"] = median(constraints)
    return result


def plain_misses(medians):
    """The bounds of the whole plain library that it misses, as text: the specification
    holds its delays and slews together to 25 % at the median. A median that was not
    measured misses. Constraint tables are judged by missed_tables instead."""
    if "delay and slew" not in medians:
        return ["delays and slews not measured"]
    if not medians["delay and slew"] <= PLAIN_LIMIT_PCT:
        return [f"delays and slews {medians['delay and slew']:.1f} % against {PLAIN_LIMIT_PCT:.0f} %"]
    return []


def table_label(related, pin, timing_type):
    """The name of a timing group in the entries."""
    return f"{related}->{pin} {timing_type}"


def missed_tables(found):
    """{(cell, group name, table kind): median} of each constraint table of a plain library
    that misses 25 % at the median over its entries of found, which the study leaves out
    of that library."""
    errors = {}
    for entry in found:
        if entry.group in CONSTRAINT_CLASSES:
            errors.setdefault((entry.cell, entry.arc, entry.kind), []).append(abs(entry.error_pct))
    medians = {key: median(values) for key, values in errors.items()}
    return {key: value for key, value in medians.items() if not value <= CLASS_LIMIT_PCT}
