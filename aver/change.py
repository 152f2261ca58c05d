"""Ageing change check on the aged libraries"""

import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import characterise, project, unseen
from .unseen import UnseenError, shown, table_key

# The change bound: the larger of 10 % of the direct change and 0.5 ps
SHARE = 0.10
FLOOR = 0.5e-12

FOLDER = "change"
PS = 1e-12


class ChangeError(UnseenError):
    pass


def change_bound(direct_change):
    """The change bound at a direct change, in seconds."""
    return max(SHARE * abs(direct_change), FLOOR)


@dataclass
class Point:
    """One checked point: the ageing change that the libraries interpolate against the
    change in direct runs, in seconds."""

    arc: str
    kind: str
    slews: tuple
    fresh_library: float
    aged_library: float
    fresh_direct: float
    aged_direct: float
    fresh_state: str = ""
    aged_state: str = ""

    @property
    def library_change(self):
        return self.aged_library - self.fresh_library

    @property
    def direct_change(self):
        return self.aged_direct - self.fresh_direct

    @property
    def error(self):
        return self.library_change - self.direct_change

    @property
    def bound(self):
        return change_bound(self.direct_change)

    @property
    def passed(self):
        return abs(self.error) <= self.bound * (1 + 1e-9)

    def record(self):
        return dataclasses.asdict(self) | {"library_change": self.library_change, "direct_change": self.direct_change,
                                           "error": self.error, "bound": self.bound, "passed": self.passed}


def judged(arc, kind, slews, libraries, directs, states=("", "")):
    """A point from its (fresh, aged) library values, direct values and states, after
    checking that every value is a number."""
    values = tuple(libraries) + tuple(directs)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise ChangeError(f"{arc} at ({shown(slews)}) ns: a value is not a number")
    return Point(arc, kind, tuple(float(slew) for slew in slews), float(libraries[0]), float(libraries[1]),
                 float(directs[0]), float(directs[1]), *states)


def worst(items, point=lambda item: item):
    """The item whose point uses the largest share of its bound."""
    return project.worst(items, lambda item: point(item).error, lambda item: point(item).bound)


def by_slews(found):
    """{arc name: (arc, {slews: (value in s, state)})} of a search's results."""
    return {arc.name: (arc, {characterise.slews_of(arc, point): result for point, result in by_point.items()})
            for arc, by_point in found}


def library_value(written, key, slews, where):
    """What a library's table interpolates at slews, in s, from written, (tables, time unit in s)."""
    tables, scale = written
    if key not in tables:
        raise ChangeError(f"{where} has no {key[3]} table of {key[2]} {key[1]} to {key[0]}")
    return tables[key].lookup(*slews) * scale


def left_out_note(entry, library):
    return f"the study left it out of {library} ({unseen.left_out_reason(entry)})"


def sort_tables(found, fresh_tables, fresh_out, fresh_name):
    """Split the aged searches by the fresh library: the slews to search fresh, {arc name:
    [slews]}, the tables not judged since the study left them out of the fresh library,
    {arc name: reason}, and the tables that it lacks with no record, {arc name: reason}."""
    slews, skipped, missing = {}, {}, {}
    for arc, by_point in found:
        if arc.name in fresh_out:
            skipped[arc.name] = left_out_note(fresh_out[arc.name], fresh_name)
        elif table_key(arc) not in fresh_tables:
            missing[arc.name] = (f"{fresh_name} has no {arc.table} table of {arc.timing_type} {arc.related} "
                                 f"to {arc.pin}, and its record does not leave it out")
        else:
            slews[arc.name] = sorted(characterise.slews_of(arc, point) for point in by_point)
    return slews, skipped, missing


def judge(aged_found, fresh_found, aged_written, fresh_written, names=("the aged library", "the fresh library")):
    """Each point of the fresh searches with its aged search and both libraries' values.

    aged_found and fresh_found are search results as unseen.search_slews gives them, and
    aged_written and fresh_written are (tables, time unit in s) of each library. A point
    of the fresh searches that the aged ones lack fails.
    """
    aged = by_slews(aged_found)
    points = []
    for name, (arc, by_point) in sorted(by_slews(fresh_found).items()):
        if name not in aged:
            raise ChangeError(f"{name} was searched fresh but not aged")
        for slews, (fresh_direct, fresh_state) in sorted(by_point.items()):
            if slews not in aged[name][1]:
                raise ChangeError(f"{name} at ({shown(slews)}) ns was searched fresh but not aged")
            aged_direct, aged_state = aged[name][1][slews]
            libraries = (library_value(fresh_written, table_key(arc), slews, names[1]),
                         library_value(aged_written, table_key(arc), slews, names[0]))
            points.append(judged(name, arc.kind, slews, libraries, (fresh_direct, aged_direct),
                                 (fresh_state, aged_state)))
    return points


def corner_search(root, corner, cell, slews, library, folder=FOLDER, shared=()):
    """Direct searches of a cell at the listed points, {arc name: [slews]}, on a corner's
    netlist, as the gate searches, with the runs under build/runs/<folder>/. A table that
    library lacks, or every table without a library, starts cold. A job that the runs
    under build/runs/<shared folder>/ hold with the same inputs is taken from there."""
    item = unseen.characteriser(root, corner, cell, False, folder)
    item.shared = tuple(unseen.run_folder(root, corner, cell, False, other) for other in shared)
    return unseen.search_slews(item, slews, library)


def fresh_search(root, base, cell, slews, library, folder=FOLDER):
    """Direct searches at the listed points on the base corner's netlist. Where the base
    corner's own gate searched a table at the same points from the same library, its
    runs are taken as they are."""
    return corner_search(root, base, cell, slews, library, folder, shared=(unseen.GATE_FOLDER,))


def planned_arcs(root, corner, cell):
    """{arc name: arc} of a cell's constraint tables on the kit's grids."""
    item = unseen.characteriser(root, corner, cell, False, FOLDER)
    return {arc.name: arc for arc in item.arcs if arc.kind != "delay"}


def assess(root, corner, cell, aged, fresh, aged_out=None):
    """The checked points of a cell at an aged corner, with aged the aged library and fresh
    its base corner's. Returns (points, not judged, failed), the last two {arc name: reason}.

    The tables that the aged library leaves out come from its record, or from aged_out,
    {arc name: record}, while the study is still writing it. Both libraries are read
    before any search, so that a garbled one fails at once.
    """
    names = (aged.relative_to(root), fresh.relative_to(root))
    aged_written = unseen.written_tables(aged, cell)
    fresh_written = unseen.written_tables(fresh, cell)
    if aged_out is None:
        aged_out = unseen.left_out_tables(aged).get(cell, {})
    fresh_out = unseen.left_out_tables(fresh).get(cell, {})

    # Search aged at the gate points
    aged_found, _, _ = unseen.direct_limits(root, corner, cell, False, aged, aged_out)

    # Search fresh at the same slews
    slews, skipped, missing = sort_tables(aged_found, fresh_written[0], fresh_out, names[1])
    for name, entry in aged_out.items():
        skipped[name] = left_out_note(entry, names[0])
    # Keep each aged corner's fresh runs apart, since their gate points differ where a bend moved
    fresh_found, _ = fresh_search(root, project.base_corner(corner), cell, slews, fresh, f"{FOLDER}/{corner}")

    # Judge each point
    points = judge(aged_found, fresh_found, aged_written, fresh_written, names)
    unsearched = sorted({(name, point) for name, listed in slews.items() for point in listed}
                        - {(point.arc, point.slews) for point in points})
    if unsearched:
        name, point = unsearched[0]
        raise ChangeError(f"the fresh search gave no value of {name} at ({shown(point)}) ns")
    return points, skipped, missing


def tables_to_leave_out(root, corner, cells, library, left_out):
    """Each table of an aged library with a point past its change bound, as {cell: {arc
    name: record}} with the worst point's record and table key. left_out, {cell: {arc
    name: record}}, holds the tables that the study has already left out of the library.
    A table that the base library lacks with no record of why fails."""
    fresh = project.library_path(root, project.base_corner(corner))
    judged = {}
    for cell in cells:
        points, _, missing = assess(root, corner, cell, library, fresh, left_out.get(cell, {}))
        if missing:
            name, reason = sorted(missing.items())[0]
            raise ChangeError(f"{cell} at {corner}: {name}: {reason}")
        judged[cell] = points
    chosen = project.leave_out({}, judged)
    found = {}
    for cell, arcs in chosen.items():
        planned = planned_arcs(root, corner, cell)
        found[cell] = {name: point.record() | {"cell": cell, "slews": list(point.slews),
                                                 "table": list(unseen.table_key(planned[name])), "by": "change check"}
                       for name, point in arcs.items()}
    return found


def direct_line(entry):
    return (f"{entry['arc']} at ({shown(entry['slews'])}) ns: fresh {entry['fresh_direct'] / PS:.2f} ps, aged "
            f"{entry['aged_direct'] / PS:.2f} ps, direct change {entry['direct_change'] / PS:+.2f} ps"
            + ("; the table is left out" if entry.get("left_out") else ""))


def fixed_point(arc):
    """The one point of a table at which the method-difference table compares its direct
    change: the first point of the kit's grid, in ns."""
    return tuple(index[0] for index in (arc.index_1, arc.index_2) if index)


def fixed_changes(root, corner, cell, left_out):
    """The direct change of every constraint table of a cell at its fixed point: [record]
    with the fresh and aged direct values in s, and the reason of each table of left_out,
    {arc name: reason}, which some library leaves out. Nothing is judged here; the gate
    points judge the written tables."""
    planned = planned_arcs(root, corner, cell)
    slews = {name: [fixed_point(arc)] for name, arc in sorted(planned.items())}
    aged = by_slews(corner_search(root, corner, cell, slews, None)[0])
    fresh = by_slews(fresh_search(root, project.base_corner(corner), cell, slews, None)[0])
    found = []
    for name, (point,) in slews.items():
        (aged_value, aged_state), (fresh_value, fresh_state) = aged[name][1][point], fresh[name][1][point]
        found.append({"arc": name, "kind": planned[name].kind, "slews": list(point), "fresh_direct": fresh_value,
                      "aged_direct": aged_value, "direct_change": aged_value - fresh_value,
                      "fresh_state": fresh_state, "aged_state": aged_state, "left_out": left_out.get(name)})
    return found


def library_run(library):
    """The run that wrote a library, from its record."""
    made = Path(library).with_suffix(".json")
    if not made.is_file():
        return "an unnamed run"
    try:
        return json.loads(made.read_text()).get("run", "an unnamed run")
    except (json.JSONDecodeError, UnicodeDecodeError, AttributeError):
        return "an unnamed run"


def change_line(point):
    return (f"{point.arc} at ({shown(point.slews)}) ns: library change {point.library_change / PS:+.2f} ps, "
            f"direct change {point.direct_change / PS:+.2f} ps, error {point.error / PS:+.2f} ps against "
            f"{point.bound / PS:.2f} ps")


def run(root, selection):
    """The ageing change check on the aged corners of a selection, {corner: [cells]};
    returns the count of failures.

    Each checked point is a gate point of the aged library, searched directly on the
    aged corner netlist and on its base corner's netlist. A table that either library's
    record leaves out is not judged; any other missing table, and a cell that can't be
    searched or judged, counts as a failure. Every table's direct change is also searched
    at its fixed point, the first point of the kit's grid, for the method-difference
    table. Each corner's points go beside its library as <corner>.change.json for the
    reports.
    """
    root = Path(root)
    failures = 0
    aged_corners = [corner for corner in selection if project.is_aged(corner)]
    if not aged_corners:
        print("ageing change check: no aged corner in this selection")
    for corner in aged_corners:
        base = project.base_corner(corner)
        aged = project.library_path(root, corner)
        fresh = project.library_path(root, base)
        record = {"corner": corner, "base": base, "run": project.run_name(root),
                  "aged_library": str(aged.relative_to(root)), "fresh_library": str(fresh.relative_to(root)),
                  "aged_library_run": library_run(aged), "fresh_library_run": library_run(fresh),
                  "share": SHARE, "floor": FLOOR, "cells": {}, "worst": None}
        held = []
        for cell in selection[corner]:
            print(f"ageing change of {cell} at {corner} against {base} (10 % of the direct change or 0.5 ps, "
                  f"whichever is larger)", flush=True)
            entry = {"points": [], "not_judged": {}, "failed": {}, "unjudged": None, "fixed": []}
            record["cells"][cell] = entry
            try:
                for library in (aged, fresh):
                    if not library.is_file():
                        raise ChangeError(f"{library.relative_to(root)} is missing")
                points, skipped, missing = assess(root, corner, cell, aged, fresh)
                fixed = fixed_changes(root, corner, cell, skipped)
            except Exception as error:
                reason = str(error) if isinstance(error, unseen.UNJUDGED) else f"{type(error).__name__}: {error}"
                print(f"FAIL {cell} at {corner}: the ageing change can't be judged: {reason}")
                entry["unjudged"] = reason
                failures += 1
                continue

            # Print each table that is not judged
            for name, reason in sorted(skipped.items()):
                print(f"  not judged {name}: {reason}")
            for name, reason in sorted(missing.items()):
                print(f"  FAIL {name}: {reason}")
            failures += len(missing)

            # Judge each point
            for point in points:
                print(f"  {'pass' if point.passed else 'FAIL'} {change_line(point)}")
                failures += 0 if point.passed else 1
            if not points and not missing:
                print(f"  FAIL {cell} at {corner}: no point is judged, so nothing holds the library to its ageing")
                failures += 1
            entry.update(points=[point.record() for point in points], not_judged=skipped, failed=missing,
                         fixed=fixed)

            # Give each table's direct change at its fixed point
            for found in fixed:
                print(f"  fixed point {direct_line(found)}")
            held.extend((cell, point) for point in points)

        # Name the worst point
        if held:
            cell, point = worst(held, lambda item: item[1])
            print(f"worst ageing change at {corner}: {cell} {change_line(point)}, "
                  f"{100 * abs(point.error) / point.bound:.0f} % of its bound")
            record["worst"] = {"cell": cell} | point.record()
        path = aged.with_suffix(".change.json")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, indent=1))
    print(f"ageing change check: {failures} failed")
    return failures
