"""Unseen-point gate on the constraint tables"""

import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import characterise, netlist, study
from .kit import KitLibrary, kit_tables
from .liberty import LibertyError
from .plan import plan_cell

SHARE = 0.05
FLOOR = 2e-12
NEAR_ZERO = 60e-12
NEAR_ZERO_BOUND = 3e-12
NEAR_ZERO_KINDS = ("recovery", "removal")
LEFT_OUT_NAME = "unmet:left_out"


class UnseenError(RuntimeError):
    pass


def unseen_values(index):
    """The midpoints of the first and the last interval of an index."""
    if len(index) < 2:
        raise UnseenError(f"an index of {len(index)} points has no interval")
    first = (index[0] + index[1]) / 2
    last = (index[-2] + index[-1]) / 2
    return (first,) if len(index) == 2 else (first, last)


def unseen_arc(arc):
    """The arc on a grid of its unseen points alone, so that every point is a table corner.

    The arc must carry the kit's grid, so that the points never move with the written grid.
    """
    return dataclasses.replace(arc, index_1=unseen_values(arc.index_1),
                               index_2=unseen_values(arc.index_2) if arc.index_2 else ())


def bound(kind, direct):
    """The larger of 5 % and 2 ps; 3 ps for recovery and removal within 60 ps of zero."""
    if kind in NEAR_ZERO_KINDS and abs(direct) <= NEAR_ZERO:
        return NEAR_ZERO_BOUND
    return max(SHARE * abs(direct), FLOOR)


@dataclass
class Point:
    """One unseen point: the library's interpolated value against a direct search, in seconds."""

    arc: str
    kind: str
    slews: tuple
    library: float
    direct: float
    state: str
    table: tuple = ()  # pin, related pin, timing type and table kind of the written table

    @property
    def error(self):
        return self.library - self.direct

    @property
    def bound(self):
        return bound(self.kind, self.direct)

    @property
    def passed(self):
        return abs(self.error) <= self.bound * (1 + 1e-9)


def judged(arc, slews, library, direct, state):
    """A point, after checking that both values are numbers."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (library, direct)):
        raise UnseenError(f"{arc.name} at {slews}: a value is not a number")
    return Point(arc.name, arc.kind, tuple(float(slew) for slew in slews), float(library), float(direct), state,
                 (arc.pin, arc.related, arc.timing_type, arc.table))


def worst(points):
    """The point that uses the largest share of its bound."""
    if not points:
        raise UnseenError("no unseen point to judge")
    return max(points, key=lambda point: abs(point.error) / point.bound)


def direct_limits(root, corner_name, cell, plain=False, library=None, left_out=()):
    """Direct searches at every table's unseen points on the corner netlist, or with
    plain on the kit's plain SPICE that the plain library was characterised on.

    The first state's search at each point starts from a warm bracket around the
    value that library interpolates there, and widens it by doubling until both of
    its ends hold, as the characteriser's own inner points do; a table that library
    lacks starts cold. The arcs named in left_out are not searched. Returns (arc,
    {point: (value in s, state label)}) for each other constraint arc, with each
    point the largest requirement over every state and history.
    """
    root = Path(root)
    kit = KitLibrary.load(study.kit_path(corner_name))
    folder = Path("plain", corner_name) if plain else Path(corner_name)
    path = root / "build" / "netlists" / folder / f"{cell}.sp"
    if not path.is_file():
        raise UnseenError(f"{path} is missing; build the library first")
    item = characterise.Characteriser(kit, kit.cell(cell), study.CORNERS[corner_name], path, root,
                                      netlist.read(path, cell).ports)
    item.folder = root / "build" / "runs" / "unseen" / folder / cell
    item.find_states()
    arcs = [unseen_arc(arc) for arc in plan_cell(item.cell) if arc.kind != "delay" and arc.name not in left_out]
    searched = item.corner_limits(arcs, warm=library_values(library, cell, arcs) if library else None)
    found = []
    for arc in arcs:
        by_state = {number: {point: search.value for point, search in by_point.items()}
                    for number, by_point in searched[arc.name].items() if by_point}
        merged = characterise.largest(by_state)
        if set(merged) != set(arc.points()):
            raise UnseenError(f"{arc.name}: unseen points {sorted(set(arc.points()) - set(merged))} unsearched")
        found.append((arc, {point: (value, arc.states[number].label()) for point, (value, number) in merged.items()}))
    return found, kit.units.time.scale


def library_values(library, cell, arcs):
    """{arc name: {point: value in s}} that a written library interpolates at each arc's points."""
    try:
        written = KitLibrary.load(library)
        tables = kit_tables(written, cell).tables
    except (LibertyError, OSError, KeyError) as error:
        raise UnseenError(f"{library}: {error}") from error
    values = {}
    for arc in arcs:
        table = tables.get((arc.pin, arc.related, arc.timing_type, arc.table))
        if table is None:
            continue
        values[arc.name] = {(i, j): table.lookup(*((arc.index_1[i],) if j is None else (arc.index_1[i], arc.index_2[j])))
                            * written.units.time.scale for i, j in arc.points()}
    return values


def compare(found, library, cell, time_unit, left_out=None):
    """Each unseen point with the written library's interpolated value. The tables of
    left_out, {arc name: record with its table key}, must be absent from the library and
    are not judged."""
    try:
        tables = kit_tables(library, cell).tables
    except (LibertyError, OSError, KeyError) as error:
        raise UnseenError(f"{library}: {error}") from error
    left_out = left_out or {}
    for name, entry in left_out.items():
        if tuple(entry["table"]) in tables:
            raise UnseenError(f"{library}: {name} is recorded as left out but is written")
    points = []
    for arc, by_point in found:
        if arc.name in left_out:
            continue
        key = (arc.pin, arc.related, arc.timing_type, arc.table)
        if key not in tables:
            raise UnseenError(f"{library}: no {arc.table} table of {arc.timing_type} {arc.related} to {arc.pin}")
        table = tables[key]
        for (i, j), (direct, state) in sorted(by_point.items(), key=lambda item: (item[0][0], item[0][1] or 0)):
            slews = (arc.index_1[i],) if j is None else (arc.index_1[i], arc.index_2[j])
            seen = [slew for slew, index in zip(slews, (table.index_1, table.index_2))
                    if characterise.on_grid(slew, index)]
            if seen:
                raise UnseenError(f"{library}: {arc.name} has a grid point at the unseen slew {seen[0]:g} ns, "
                                  f"so the point is not unseen")
            points.append(judged(arc, slews, table.lookup(*slews) * time_unit, direct, state))
    return points


def missed_tables(points_by_cell):
    """Per cell, the worst point of each table that has a point past its bound:
    {cell: {arc name: Point}}."""
    missed = {}
    for cell, points in points_by_cell.items():
        for point in points:
            if point.passed:
                continue
            held = missed.setdefault(cell, {}).get(point.arc)
            if held is None or abs(point.error) / point.bound > abs(held.error) / held.bound:
                missed[cell][point.arc] = point
    return missed


def assess(root, corner, cells, library, plain=False):
    """Every unseen point of each cell of a written library: {cell: [Point]}."""
    found = {}
    for cell in cells:
        limits, time_unit = direct_limits(root, corner, cell, plain, library)
        found[cell] = compare(limits, library, cell, time_unit)
    return found


def left_out_key(corner, cell, arc):
    """The pending key of a table that the study leaves out for missing its unseen points."""
    return f"{LEFT_OUT_NAME}:{corner}/{cell}/{arc}"


def left_out_tables(library):
    """{cell: {arc name: record}} of the tables that the study left out of a library, from its record."""
    record = Path(library).with_suffix(".json")
    if not record.is_file():
        return {}
    found = {}
    for entry in json.loads(record.read_text()).get("left_out_tables", []):
        found.setdefault(entry["cell"], {})[entry["arc"]] = entry
    return found


def left_out_keys(library):
    """(cell, table key) of each table that the study left out of a library, as the kit
    comparison names them."""
    return frozenset((cell, tuple(entry["table"])) for cell, arcs in left_out_tables(library).items()
                     for entry in arcs.values())


def run(root, selection, plain=False, pending=None):
    """The unseen-point gate on the libraries of a selection, on the extraction or with
    plain on the kit's plain SPICE; returns the count of failures.

    A table that the study left out must be absent from its library and must have its
    row in pending, {key: reason}. Each point's record goes beside its library as
    <corner>.unseen.json for the report. A point that can't be measured or compared
    counts as a failure.
    """
    root = Path(root)
    failures = 0
    for corner, cells in selection.items():
        library = study.library_path(root, corner, plain)
        made = library.with_suffix(".json")
        built = json.loads(made.read_text()).get("run", "an unnamed run") if made.is_file() else "an unnamed run"
        record = {"corner": corner, "run": study.run_name(root), "library_run": built, "cells": {}, "left_out": {}}
        for cell in cells:
            print(f"unseen points of {cell} at {corner} (5 % or 2 ps, whichever is larger; 3 ps for recovery "
                  f"and removal within 60 ps of zero)", flush=True)
            try:
                if not library.is_file():
                    raise UnseenError(f"{library.relative_to(root)} is missing")
                left_out = left_out_tables(library).get(cell, {})
                found, time_unit = direct_limits(root, corner, cell, plain, library, left_out)
                points = compare(found, library, cell, time_unit, left_out)
            except (UnseenError, RuntimeError, ValueError, KeyError, OSError) as error:
                print(f"FAIL {cell} at {corner}: the unseen points can't be judged: {error}")
                failures += 1
                continue

            # Hold each left-out table to its pending row
            for arc, entry in sorted(left_out.items()):
                key = left_out_key(corner, cell, arc)
                listed = pending is not None and key in pending
                print(f"  {'left out' if listed else 'FAIL'} {arc}: error {entry['error'] * 1e12:+.2f} ps against "
                      f"{entry['bound'] * 1e12:.2f} ps at ({', '.join(f'{slew:g}' for slew in entry['slews'])}) ns"
                      f"{', and signoff/pending lists ' + key if listed else ', and signoff/pending lacks ' + key}")
                failures += 0 if listed else 1

            for point in points:
                slews = ", ".join(f"{slew:g}" for slew in point.slews)
                print(f"  {'pass' if point.passed else 'FAIL'} {point.arc} at ({slews}) ns: library "
                      f"{point.library * 1e12:.2f} ps, direct {point.direct * 1e12:.2f} ps, error "
                      f"{point.error * 1e12:+.2f} ps against {point.bound * 1e12:.2f} ps")
                failures += 0 if point.passed else 1
            record["cells"][cell] = [dataclasses.asdict(point) | {"bound": point.bound, "passed": point.passed}
                                     for point in points]
            record["left_out"][cell] = left_out
        path = library.with_suffix(".unseen.json")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, indent=1))

    # Fail a row of a table that is written again
    if pending is not None and not plain:
        for key in stale_rows(root, selection, pending):
            print(f"FAIL {key}: the table is written, so remove its row from signoff/pending")
            failures += 1
    print(f"unseen-point gate: {failures} failed")
    return failures


def stale_rows(root, selection, pending):
    """The left-out rows of pending, at the selection's corners, whose table the last study wrote."""
    stale = []
    for key in sorted(pending):
        if not key.startswith(LEFT_OUT_NAME + ":"):
            continue
        corner, cell, arc = (key.split(":", 2)[2].split("/") + ["", ""])[:3]
        if corner in selection and arc not in left_out_tables(study.library_path(root, corner)).get(cell, {}):
            stale.append(key)
    return stale
