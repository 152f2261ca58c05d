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


def entries(kit_library, our_library, cells):
    """Every table entry that both libraries hold for these cells, on the same grid."""
    kit = kit_library if isinstance(kit_library, KitLibrary) else KitLibrary.load(kit_library)
    ours = our_library if isinstance(our_library, KitLibrary) else KitLibrary.load(our_library)
    found = []
    for cell in cells:
        theirs = kit_tables(kit, cell).tables
        mine = kit_tables(ours, cell).tables
        missing = set(theirs) - set(mine)
        if missing:
            raise CompareError(f"{cell}: the written library lacks {sorted(missing)}")
        for key, table in sorted(theirs.items()):
            pin, related, timing_type, kind = key
            own = mine[key]
            if list(table.index_1) != list(own.index_1) or (
                    table.index_2 is not None and list(table.index_2) != list(own.index_2)):
                raise CompareError(f"{cell} {key}: the grids differ")
            values = table.values.reshape(len(table.index_1), -1)
            own_values = own.values.reshape(len(own.index_1), -1)
            for i in range(values.shape[0]):
                for j in range(values.shape[1]):
                    found.append(Entry(cell, f"{related}->{pin} {timing_type}", kind, group_of(kind, timing_type),
                                       (i, j), float(values[i, j]), float(own_values[i, j])))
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
