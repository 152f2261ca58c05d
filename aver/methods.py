"""Method-difference table of the ageing variants"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import direction, project, shift
from .kit import KitLibrary, kit_tables
from .liberty import LibertyError
from .logic import Function, FunctionError

# Below this a change lies within the searches' resolution, so its sign is not counted
SIGN_FLOOR = 0.5e-12

# Delay arcs of the table: the clock's rise and fall, then each asynchronous pin's, clear before preset, with
# the table of the level that each forces
CLOCK_TABLES = ("cell_rise", "cell_fall")
ASYNCHRONOUS = (("clear", "cell_fall"), ("preset", "cell_rise"))


class MethodError(RuntimeError):
    pass


@dataclass
class Row:
    """One arc at its fixed point: the fresh value and each variant's change, in s."""

    arc: str
    point: tuple
    fresh: float
    changes: dict  # variant -> change in s

    @property
    def spread(self):
        """The largest disagreement: the largest change less the smallest."""
        return disagreement(self.changes)[0]

    @property
    def sign_differs(self):
        return disagreement(self.changes)[1]


def disagreement(changes):
    """(largest change less the smallest, whether two changes past the sign floor have
    opposite signs) of {variant: change in s}; fewer than two changes, or one that is
    not a number, fails."""
    values = list(changes.values())
    if len(values) < 2:
        raise MethodError(f"a disagreement needs two variants or more, not {sorted(changes)}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MethodError(f"a change of {sorted(changes)} is not a number")
    differs = max(values) > SIGN_FLOOR and min(values) < -SIGN_FLOOR
    return max(values) - min(values), differs


def variants_at(years):
    """The aged corners of the study at a lifetime, {variant: corner}, in the plan's order."""
    found = {}
    for corner in project.AGED:
        _, variant, life = shift.aged_corner(corner)
        if life == years:
            found[variant] = corner
    if not found:
        raise MethodError(f"the study builds no aged corner at {years:g} years")
    return found


def read_record(root, corner):
    """The change check's record of an aged corner."""
    path = project.library_path(root, corner).with_suffix(".change.json")
    if not path.is_file():
        raise MethodError(f"{path.relative_to(root)} is missing; run `make check --study` first")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MethodError(f"{path.relative_to(root)} is garbled: {error}") from None


def constraint_rows(records, cell):
    """Rows of every constraint table from each variant's change record, {variant: record},
    at the fixed point of each table. The fresh value must be the same in every record."""
    by_arc = {}
    for variant, record in records.items():
        entry = record["cells"].get(cell)
        if entry is None or not entry.get("fixed"):
            raise MethodError(f"the change record of {record['corner']} has no fixed points of {cell}")
        for found in entry["fixed"]:
            by_arc.setdefault(found["arc"], {})[variant] = found
    rows = []
    for arc, by_variant in sorted(by_arc.items()):
        if set(by_variant) != set(records):
            raise MethodError(f"{arc} lacks a fixed point at {sorted(set(records) - set(by_variant))}")
        fresh = {found["fresh_direct"] for found in by_variant.values()}
        points = {tuple(found["slews"]) for found in by_variant.values()}
        if len(fresh) != 1 or len(points) != 1:
            raise MethodError(f"{arc}: the variants' records disagree on the fresh value or the point")
        rows.append(Row(arc, points.pop(), fresh.pop(),
                        {variant: found["direct_change"] for variant, found in by_variant.items()}))
    return rows


def delay_arcs(kit_cell):
    """The delay arcs of a cell, a KitCell of the kit or of a written library, each a name
    such as "CLK_N to Q rise" and the key of its Liberty table: the clock to Q rise and
    fall on the clock pin and edge of the cell's clocked timing group, then each pin of
    its ff group's clear to Q fall and each of its preset to Q rise."""
    try:
        clock = direction.clock_arc(kit_cell)
    except direction.DirectionError as error:
        raise MethodError(str(error)) from error
    if kit_cell.ff is None:
        raise MethodError(f"{kit_cell.name} has no ff group, which names its asynchronous pins")
    arcs = [(clock.name(kind), clock.key(kind)) for kind in CLOCK_TABLES]
    for timing_type, kind in ASYNCHRONOUS:
        text = getattr(kit_cell.ff, timing_type)
        try:
            pins = Function(text).pins() if text else []
        except FunctionError as error:
            raise MethodError(f"{kit_cell.name}: {error}") from error
        arcs += [(f"{pin} to {clock.output} {direction.EDGES[kind]}", (clock.output, pin, timing_type, kind))
                 for pin in pins]
    return tuple(arcs)


def cell_arcs(library, cell):
    """The delay arcs of a cell in a written library."""
    try:
        return delay_arcs(KitLibrary.load(library).cell(cell))
    except (LibertyError, OSError, KeyError) as error:
        raise MethodError(f"{library}: {error}") from error


def first_value(library, cell, key):
    """A library table's value at its first grid point, in s, with that point in library units."""
    try:
        written = KitLibrary.load(library)
        table = kit_tables(written, cell).tables.get(key)
    except (LibertyError, OSError, KeyError) as error:
        raise MethodError(f"{library}: {error}") from error
    if table is None:
        raise MethodError(f"{library}: {cell} has no {key[3]} of {key[0]} related to {key[1]}")
    return float(table.values[0, 0]) * written.units.time.scale, (float(table.index_1[0]), float(table.index_2[0]))


def delay_rows(root, corners, cell):
    """Rows of the delay arcs of a cell, as its cell in the base library gives them, at the
    first point of each table, from the base library and each variant's library,
    {variant: corner}."""
    rows = []
    base = {project.base_corner(corner) for corner in corners.values()}
    if len(base) != 1:
        raise MethodError(f"the variants stand on more than one base corner: {sorted(base)}")
    fresh_library = project.library_path(root, base.pop())
    for name, key in cell_arcs(fresh_library, cell):
        fresh, point = first_value(fresh_library, cell, key)
        changes = {}
        for variant, corner in corners.items():
            aged, aged_point = first_value(project.library_path(root, corner), cell, key)
            if aged_point != point:
                raise MethodError(f"{name}: {corner} has its first point at {aged_point}, the base at {point}")
            changes[variant] = aged - fresh
        rows.append(Row(name, point, fresh, changes))
    return rows


def table(root, cell, years):
    """(variants in order, rows, the change records' runs) of a cell at a lifetime."""
    corners = variants_at(years)
    records = {variant: read_record(root, corner) for variant, corner in corners.items()}
    rows = delay_rows(root, corners, cell) + constraint_rows(records, cell)
    runs = sorted({record["run"] for record in records.values()})
    return list(corners), rows, runs


def runs_named(runs):
    """Run names such as "commit 1bbc3d5, 2026-12-20 23:33 UTC" in one phrase: the run of one
    commit from its first time to its last, or each run where the commits differ."""
    commits = {run.split(",")[0] for run in runs}
    if len(commits) != 1 or not all(run.endswith(" UTC") and "," in run for run in runs):
        return "the runs of " + " and ".join(runs)
    times = sorted(run.split(", ", 1)[1] for run in runs)
    span = times[0] if times[0] == times[-1] else f"{times[0]} to {times[-1]}"
    return f"the run of {commits.pop()}, {span}"


def report(root, cells):
    """reports/method_difference.md as text, for the built cells."""
    root = Path(root)
    inputs = shift.read_inputs()
    assumed = {variant: set(shift.assumed_of(variant, inputs)) for variant in shift.VARIANT_INPUTS}
    every = set.intersection(*assumed.values())
    extra = {variant: sorted(names - every) for variant, names in assumed.items()}
    extra_text = "".join(f", and `{variant}` also on {' and '.join(names)}" for variant, names in extra.items()
                         if names)
    lines = ["# Method differences", "",
             "This report sets the five ageing methods side by side at one fixed point of each arc. A constraint "
             "is searched directly on the fresh and on each aged corner netlist at the first point of the kit's "
             "grid, over every state and history, so a table that a library leaves out is still compared. A delay "
             "is the written library's value at its first grid point, the 0.01 ns slew and the smallest load. A "
             "constraint's point gives its two slews, or its one slew, in ns, and a delay's point its slew in ns "
             "and its load in pF. "
             "Each change is the aged value less the fresh one. The largest disagreement is the largest change "
             "less the smallest. A sign disagreement is marked where one method moves an arc by more than "
             f"{SIGN_FLOOR * 1e12:g} ps one way and another by more than {SIGN_FLOOR * 1e12:g} ps the other, since "
             "a smaller change lies within the searches' resolution.", "",
             f"Every method's shift depends on {' and '.join(sorted(every))}{extra_text}. No reference document "
             f"gives these inputs for this kit, and `inputs/ageing.toml` marks them as assumed.", ""]
    for cell in cells:
        for years in project.LIFETIMES:
            variants, rows, runs = table(root, cell, years)
            lines += [f"## {cell} after {years} year{'s' if years != 1 else ''}", "",
                      f"Made by `make report` from the change records of the own checks in {runs_named(runs)}. "
                      f"Values and changes are in ps.", "",
                      "| Arc | Point | Fresh | " + " | ".join(variants) + " | Largest disagreement | Sign |",
                      "|---|---|---|" + "---|" * len(variants) + "---|---|"]
            for row in rows:
                point = ", ".join(f"{value:g}" for value in row.point)
                changes = " | ".join(f"{row.changes[variant] * 1e12:+.2f}" for variant in variants)
                lines.append(f"| {row.arc} | {point} | {row.fresh * 1e12:.2f} | {changes} | "
                             f"{row.spread * 1e12:.2f} | {'differs' if row.sign_differs else ''} |")
            lines.append("")
    return "\n".join(lines)
