"""Constraint grid refinement"""

import dataclasses
import itertools
import json
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import characterise, netlist, project, study, unseen
from .grid import (PROBE_DIGITS, GridError, grids_file, intervals, probe_value, read_gate_points, read_grids,
                   read_left_out, write_grids)
from .kit import KitLibrary
from .plan import HISTORIES
from .table import Table

REPORT = Path("reports") / "grid_refinement.md"
PLAIN_REPORT = Path("reports") / "plain_grid_refinement.md"
RECORDS = Path("build") / "refine"

ROUNDS = 4
AXIS_LIMIT = 9

# Each axis gets half of the unseen-point bound, since a gate point at a cell's centre carries both axes' errors
AXIS_SHARE = 0.5

# Bisect a history switch to this share of its interval
SWITCH_SHARE = 0.01

# CI cost of what the grids do not change, from the two-core CI run of aeb4f69: the share of the
# two cores that the tests take beside the sample, and the own checks and signoff after it
CI_CORES = 2
TEST_CORE_MINUTES = 5.5
AFTER_SAMPLE_MINUTES = 2.0

# Probe kinds: along axis 1 on a grid line of axis 2, along axis 2, and inside a grid cell
KINDS = ("axis_1", "axis_2", "cell")


class RefineError(GridError):
    pass


@dataclass
class Probe:
    """A direct search off the grid against the table's interpolation there, in seconds."""

    arc: str
    kind: str
    where: str
    slews: tuple
    cell: tuple
    table: float
    direct: float

    @property
    def error(self):
        return self.table - self.direct

    @property
    def bound(self):
        return AXIS_SHARE * project.bound(self.kind, self.direct)

    @property
    def share(self):
        return abs(self.error) / self.bound

    @property
    def passed(self):
        return abs(self.error) <= self.bound * (1 + 1e-9)

    @property
    def whole_bound(self):
        return project.bound(self.kind, self.direct)

    @property
    def past_whole(self):
        return abs(self.error) > self.whole_bound * (1 + 1e-9)


def wanted_probes(index_1, index_2, new_1=None, new_2=None):
    """The probes of one round on a grid, as (where, (slew 1, slew 2), (cell i, cell j)).

    With no new values every interval is probed. Otherwise an edge probe is taken where
    its interval or its grid line touches a new value, and a cell probe where a side of
    its cell does.
    """
    def touched(values, new):
        return new is None or any(value in new for value in values)

    found = []
    for i, (low_1, high_1) in enumerate(intervals(index_1)):
        for j, line in enumerate(index_2):
            if touched((low_1, high_1), new_1) or touched((line,), new_2):
                found.append(("axis_1", (probe_value(low_1, high_1), line), (i, min(j, len(index_2) - 2))))
    for j, (low_2, high_2) in enumerate(intervals(index_2)):
        for i, line in enumerate(index_1):
            if touched((low_2, high_2), new_2) or touched((line,), new_1):
                found.append(("axis_2", (line, probe_value(low_2, high_2)), (min(i, len(index_1) - 2), j)))
    for i, (low_1, high_1) in enumerate(intervals(index_1)):
        for j, (low_2, high_2) in enumerate(intervals(index_2)):
            if touched((low_1, high_1), new_1) or touched((low_2, high_2), new_2):
                found.append(("cell", (probe_value(low_1, high_1), probe_value(low_2, high_2)), (i, j)))
    return found


def wanted_pulse_probes(index, touched):
    """The probes of one round on a one-axis table, as wanted_probes gives them: a third
    of the way into every interval that has an end among touched, the slews of its bend
    in the first round and of its new values after that."""
    return [("axis_1", (probe_value(low, high),), (i,)) for i, (low, high) in enumerate(intervals(index))
            if low in touched or high in touched]


def history(label):
    """The history of a state from its label, which ends in parked or clocked."""
    name = str(label).rsplit(", ", 1)[-1]
    if name not in HISTORIES:
        raise RefineError(f"the state {label!r} names no history")
    return name


def switch_lines(index_1, index_2, worst):
    """The intervals of a two-axis table over which its worst history changes, from
    worst, {(i, j): history} at every grid point, as (axis, line, low, high, low's history).

    An axis 1 line holds index_2 fixed and runs along index_1, and the other way round.
    """
    missing = [(i, j) for i in range(len(index_1)) for j in range(len(index_2)) if (i, j) not in worst]
    if missing:
        raise RefineError(f"the grid points {missing} have no worst history")
    found = []
    for j, line in enumerate(index_2):
        for i in range(len(index_1) - 1):
            if worst[(i, j)] != worst[(i + 1, j)]:
                found.append((1, line, index_1[i], index_1[i + 1], worst[(i, j)]))
    for i, line in enumerate(index_1):
        for j in range(len(index_2) - 1):
            if worst[(i, j)] != worst[(i, j + 1)]:
                found.append((2, line, index_2[j], index_2[j + 1], worst[(i, j)]))
    return found


def bisect_switches(lines, worst_at):
    """The slew on each line at which its two histories' limits are equal, to SWITCH_SHARE
    of its interval.

    lines are (axis, line, low, high, low's history), and worst_at([(axis, line, slew)])
    returns the worst history at each listed point; every line steps at once, so each
    step is one batch of searches. Returns the crossing slew of each line.
    """
    brackets = [[low, high] for _, _, low, high, _ in lines]
    steps = max(0, math.ceil(math.log2(1 / SWITCH_SHARE)))
    for _ in range(steps if lines else 0):
        middles = [(low + high) / 2 for low, high in brackets]
        found = worst_at([(axis, line, middle) for (axis, line, *_), middle in zip(lines, middles)])
        if len(found) != len(lines):
            raise RefineError(f"{len(lines)} switch points were searched but {len(found)} histories came back")
        for bracket, middle, (*_, start), name in zip(brackets, middles, lines, found):
            if name not in HISTORIES:
                raise RefineError(f"the switch point at {middle:g} ns has no history, but {name!r}")
            bracket[0 if name == start else 1] = middle
    return [(low + high) / 2 for low, high in brackets]


def switch_value(crossings, index):
    """The value that an axis gains from its lines' crossings: their median, rounded as a
    probe is; None where it lands on a grid value."""
    if not crossings:
        return None
    value = round(statistics.median(crossings), PROBE_DIGITS)
    if any(abs(value - other) < 10 ** -PROBE_DIGITS for other in index):
        return None
    return value


def judge(arc, probes, direct, table):
    """Each probe of an arc against the table's interpolation; direct maps slews to the
    direct value and table is the arc's written Table."""
    found = []
    for where, slews, cell in probes:
        if slews not in direct:
            raise RefineError(f"{arc.name}: the probe at {slews} was not searched")
        found.append(Probe(arc.name, arc.kind, where, tuple(float(slew) for slew in slews), tuple(cell),
                           float(table.lookup(*slews)), float(direct[slews])))
    return found


def edge_shares(latest, index_1, index_2, cell):
    """The larger error share of a cell's edge probes on each axis, from the latest
    probe of each edge in any round."""
    i, j = cell
    low_1, high_1 = index_1[i], index_1[i + 1]
    low_2, high_2 = index_2[j], index_2[j + 1]
    keys = {"axis_1": [("axis_1", (probe_value(low_1, high_1), line)) for line in (low_2, high_2)],
            "axis_2": [("axis_2", (line, probe_value(low_2, high_2))) for line in (low_1, high_1)]}
    return {axis: max((latest[key].share for key in own if key in latest), default=0.0)
            for axis, own in keys.items()}


def insert_missed(grid, probes, latest, reserved=(0, 0)):
    """Add each missed probe's slew to its axis, at most AXIS_LIMIT values an axis.

    A missed edge probe adds its slew to its axis. A missed cell probe whose cell has
    no missed edge probe adds its slew to the axis whose edge probes of that cell
    missed more, or to the other axis where that one is full. latest maps
    (where, slews) to the arc's latest probe there in any round, and reserved counts
    the values that each axis gains in the same round otherwise, such as a history
    switch. Returns the new grid, the new values of each axis, and the slews that
    could not be added.
    """
    index_1, index_2 = grid
    indexes = (index_1, index_2)
    limits = (AXIS_LIMIT - reserved[0], AXIS_LIMIT - reserved[1])
    adds = (set(), set())
    for probe in probes:
        if probe.passed:
            continue
        if probe.where == "axis_1":
            adds[0].add(probe.slews[0])
        elif probe.where == "axis_2":
            adds[1].add(probe.slews[1])

    # Place each lone cell miss, on the other axis where its own is full
    blocked = []
    for probe in sorted((p for p in probes if not p.passed and p.where == "cell"), key=lambda p: p.slews):
        i, j = probe.cell
        edges_1 = [p for p in probes if p.where == "axis_1" and not p.passed and p.slews[0] == probe.slews[0]
                   and p.slews[1] in (index_2[j], index_2[j + 1])]
        edges_2 = [p for p in probes if p.where == "axis_2" and not p.passed and p.slews[1] == probe.slews[1]
                   and p.slews[0] in (index_1[i], index_1[i + 1])]
        if edges_1 or edges_2:
            continue
        shares = edge_shares(latest, index_1, index_2, probe.cell)
        chosen = 1 if shares["axis_2"] > shares["axis_1"] else 0
        for axis in (chosen, 1 - chosen):
            if len(set(indexes[axis]) | adds[axis] | {probe.slews[axis]}) <= limits[axis]:
                adds[axis].add(probe.slews[axis])
                break
        else:
            blocked.append(probe.slews[chosen])

    grown = []
    for index, add, limit in zip(indexes, adds, limits):
        room = limit - len(index)
        taken = sorted(add)[:max(room, 0)] if len(add) > room else sorted(add)
        blocked += sorted(set(add) - set(taken))
        grown.append(tuple(sorted(set(index) | set(taken))))
    return (grown[0], grown[1]), (set(grown[0]) - set(index_1), set(grown[1]) - set(index_2)), blocked


def standing(probes, index_1, index_2):
    """The probes that still judge a final grid: each is the latest at its place, and its
    interval (or cell) is still one of the grid's, not split by a later value."""
    def held(slew, index):
        return any(probe_value(low, high) == slew for low, high in intervals(index))

    found = []
    for probe in probes:
        if probe.where == "axis_1":
            keep = held(probe.slews[0], index_1) and (not index_2 or probe.slews[1] in index_2)
        elif probe.where == "axis_2":
            keep = probe.slews[0] in index_1 and held(probe.slews[1], index_2)
        else:
            keep = held(probe.slews[0], index_1) and held(probe.slews[1], index_2)
        if keep:
            found.append(probe)
    return found


def further_gate_points(probes, index_1, index_2):
    """The gate points that a written two-axis table takes where a standing probe missed
    the refinement's target: the centre of a cell probe's cell, and the midpoint of an
    edge probe's interval on its grid line, in ns."""
    def middle(slew, index):
        for low, high in intervals(index):
            if low < slew < high:
                return round((low + high) / 2, PROBE_DIGITS + 1)
        raise RefineError(f"the probe slew {slew:g} lies in no interval of {index}")

    points = set()
    for probe in probes:
        if probe.passed:
            continue
        slew_1, slew_2 = probe.slews
        if probe.where in ("axis_1", "cell"):
            slew_1 = middle(slew_1, index_1)
        if probe.where in ("axis_2", "cell"):
            slew_2 = middle(slew_2, index_2)
        points.add((slew_1, slew_2))
    return sorted(points)


def outcome(probes, index_1, index_2):
    """The verdict on a table at the end of its refinement, from the latest probe at each
    place: (the worst probe past the whole unseen-point bound, or None where the table is
    written, and the further gate points of a written two-axis table)."""
    kept = standing(probes, index_1, index_2)
    if not kept:
        raise RefineError("no probe judges the final grid")
    past = [probe for probe in kept if probe.past_whole]
    if past:
        return max(past, key=lambda probe: probe.share), []
    return None, further_gate_points(kept, index_1, index_2) if index_2 else []


def characteriser(root, corner_name, cell, path, grids, folder, names=None):
    """A characteriser of the cell's two-axis constraint tables and pulse widths, or of
    those named, with its states found.

    The states are found before the other arcs are dropped, since the delay arcs'
    output edges size the trial windows.
    """
    kit = KitLibrary.load(project.kit_path(corner_name))
    item = characterise.Characteriser(kit, kit.cell(cell), project.CORNERS[corner_name], path, root,
                                      netlist.read(path, cell).ports, grids=grids)
    item.folder = folder
    item.find_states()
    item.arcs = [arc for arc in item.arcs if refined_kind(arc) and (names is None or arc.name in names)]
    return item


def refined_kind(arc):
    return arc.kind != "delay" and (bool(arc.index_2) or arc.kind == "pulse")


def slews_at(arc, point):
    i, j = point
    return (arc.index_1[i],) if j is None else (arc.index_1[i], arc.index_2[j])


def written_tables(item):
    """{arc name: Table in seconds} of what a characteriser's run found on its grids."""
    tables = {}
    for arc in item.arcs:
        values = item.result.constraints[arc.name]
        if arc.index_2:
            tables[arc.name] = Table(arc.index_1, arc.index_2, [[values[(i, j)][0] for j in range(len(arc.index_2))]
                                                               for i in range(len(arc.index_1))])
        else:
            tables[arc.name] = Table(arc.index_1, None, [values[(i, None)][0] for i in range(len(arc.index_1))])
    return tables


def largest_at(item, arcs, points, warm, folder):
    """The largest limit over every state and history at the listed points of each arc,
    {arc name: {slews: (value in s, state label)}}, searched from warm centres."""
    item.folder = folder
    searched = item.corner_limits(arcs, warm=warm, points=points)
    found = {}
    for arc in arcs:
        by_state = {state: {point: search.value for point, search in by_point.items()}
                    for state, by_point in searched[arc.name].items() if by_point}
        merged = characterise.largest(by_state)
        found[arc.name] = {slews_at(arc, point): (value, arc.states[number].label())
                           for point, (value, number) in merged.items()}
    return found


def history_switches(item, tables, folder, done):
    """The value each two-axis table's axis gains where its worst history switches
    between neighbouring grid values, {arc name: (new on axis 1, new on axis 2)}.

    done holds the (arc, axis) pairs that gained a switch value in an earlier round;
    they gain none again. The switch points of every table step together.
    """
    lines = []
    for arc in item.arcs:
        if not arc.index_2:
            continue
        worst = {point: history(label) for point, (_, label, _) in item.result.constraints[arc.name].items()}
        lines += [(arc, *line) for line in switch_lines(arc.index_1, arc.index_2, worst)
                  if (arc.name, line[0]) not in done]
    if not lines:
        return {}
    print(f"  the worst history switches inside {len(lines)} intervals of "
          f"{', '.join(sorted({arc.name for arc, *_ in lines}))}; bisecting each", flush=True)
    by_arc = {arc.name: arc for arc, *_ in lines}
    steps = itertools.count(1)

    def worst_at(listed):
        wanted = {}
        for (arc, *_), (axis, line, slew) in zip(lines, listed):
            wanted.setdefault(arc.name, []).append((slew, line) if axis == 1 else (line, slew))
        arcs, points, warm = [], {}, {}
        for name, slews in wanted.items():
            arc, points[name] = unseen.gate_arc(by_arc[name], slews)
            arcs.append(arc)
            warm[name] = {point: tables[name].lookup(*slews_at(arc, point)) for point in points[name]}
        found = largest_at(item, arcs, points, warm, folder / f"switch_{next(steps)}")
        return [history(found[arc.name][(slew, line) if axis == 1 else (line, slew)][1])
                for (arc, *_), (axis, line, slew) in zip(lines, listed)]

    crossings = bisect_switches([line for _, *line in lines], worst_at)
    added = {}
    for (arc, axis, line, low, high, _), crossing in zip(lines, crossings):
        print(f"  {arc.name}: the histories cross at {crossing:.4g} ns of ({low:g}, {high:g}) on the axis {axis} "
              f"line {line:g} ns", flush=True)
        added.setdefault(arc.name, ([], []))[axis - 1].append(crossing)
    found = {}
    for name, (along_1, along_2) in added.items():
        arc = by_arc[name]
        values = []
        for axis, crossings_of, index in ((1, along_1, arc.index_1), (2, along_2, arc.index_2)):
            value = switch_value(crossings_of, index) if len(index) < AXIS_LIMIT else None
            values.append(set() if value is None else {value})
            if value is not None:
                done.add((name, axis))
                print(f"  {name} gains {value:g} ns on axis {axis}, the median of its crossings", flush=True)
        found[name] = tuple(values)
    return found


def refine_cell(root, corner_name, cell, grids, plain=False):
    """Refine the two-axis constraint tables and pulse widths of one cell at one corner in
    rounds, on the extraction or, with plain, on the kit's plain SPICE.

    Each round characterises the tables on their grids, adds the slew where a table's
    worst history switches, searches every probe directly over every state and
    history, and adds the slews of the probes that miss. grids, {arc: (index_1,
    index_2)}, is updated in place; a pulse width's grid leaves out its bend, which
    each corner finds in its own run. Returns the probes of every round as
    [(round, [Probe])], {arc: the worst probe past the whole bound} for each table left
    out, {arc: [further gate point]}, {arc: [switch slews]} and {arc: (index_1,
    index_2)} of the grid that each table was last characterised on, bends included.
    """
    root = Path(root)
    rounds = []
    path = refined_netlist(cell, corner_name, root, plain)
    new = {}
    latest = {}
    final = {}
    switched = set()
    switches = {}
    for number in range(1, ROUNDS + 1):
        folder = root / "build" / "runs" / "refine" / ("plain" if plain else "") / corner_name / cell
        folder = folder / f"round_{number}"
        item = characteriser(root, corner_name, cell, path, dict(grids), folder / "tables",
                             set(new) if number > 1 else None)
        item.constraints()
        by_arc = {arc.name: arc for arc in item.arcs}
        tables = written_tables(item)
        for name, arc in by_arc.items():
            final[name] = (arc.index_1, arc.index_2)
        if new:
            print(f"round {number}: probing the intervals beside the new values of {', '.join(sorted(new))}",
                  flush=True)

        # Find where the worst history switches
        gained = history_switches(item, tables, folder, switched) if number < ROUNDS else {}
        for name, values in gained.items():
            switches.setdefault(name, []).extend(value for axis in values for value in axis)

        # Search every probe of the tables still refined
        chosen = {}
        for name, arc in by_arc.items():
            if arc.index_2:
                new_1, new_2 = new.get(name, (None, None))
                chosen[name] = wanted_probes(arc.index_1, arc.index_2, new_1, new_2)
            else:
                stored = grids.get(name, (item.kit_grids[name][0], ()))[0]
                bend = set(arc.index_1) - set(stored)
                chosen[name] = wanted_pulse_probes(arc.index_1, new[name][0] if name in new else bend or set(stored))
        arcs, points, warm = [], {}, {}
        for name, probes in chosen.items():
            if not probes:
                continue
            arc, points[name] = unseen.gate_arc(by_arc[name], [slews for _, slews, _ in probes])
            arcs.append(arc)
            warm[name] = {point: tables[name].lookup(*slews_at(arc, point)) for point in points[name]}
        found_at = largest_at(item, arcs, points, warm, folder / "probes")

        # Judge the probes and grow the grids
        found = []
        new = {}
        for arc in arcs:
            direct = {slews: value for slews, (value, _) in found_at[arc.name].items()}
            probes = judge(arc, chosen[arc.name], direct, tables[arc.name])
            found += probes
            own = latest.setdefault(arc.name, {})
            for probe in probes:
                own[(probe.where, probe.slews)] = probe
            table = by_arc[arc.name]
            stored = grids.get(arc.name, item.kit_grids[arc.name])
            grid = (table.index_1, table.index_2) if table.index_2 else (tuple(stored[0]), ())
            extra = gained.get(arc.name, (set(), set()))
            grown, added, _ = insert_missed(grid, probes, own, (len(extra[0]), len(extra[1])))
            if number == ROUNDS or not (added[0] or added[1] or extra[0] or extra[1]):
                continue
            grids[arc.name] = (tuple(sorted(set(grown[0]) | extra[0])), tuple(sorted(set(grown[1]) | extra[1])))
            new[arc.name] = (added[0] | extra[0], added[1] | extra[1])
        for probe in found:
            print(f"  round {number} {'pass' if probe.passed else 'miss'} {probe.arc} {probe.where} at "
                  f"({', '.join(f'{slew:g}' for slew in probe.slews)}) ns: table {probe.table * 1e12:.1f} ps, direct "
                  f"{probe.direct * 1e12:.1f} ps, error {probe.error * 1e12:+.1f} ps against "
                  f"{probe.bound * 1e12:.1f} ps", flush=True)
        rounds.append((number, found))
        if not new:
            break

    # Judge each table on the latest probe at each place of its final grid
    left_out, gates = {}, {}
    for name, own in latest.items():
        index_1, index_2 = final[name]
        worst, points = outcome(list(own.values()), index_1, index_2)
        if worst is not None:
            left_out[name] = worst
        elif points:
            gates[name] = points
    return rounds, left_out, gates, switches, final


def run(root, selection, plain=False):
    """Refine every two-axis constraint table and pulse width of a selection's libraries on
    the extraction or, with plain, on the kit's plain SPICE, and write the grids, a record
    per cell and corner, and the report.

    Two runs on different corners may go side by side, since each merges its own
    cells into the grid file when it ends.
    """
    root = Path(root)
    for both in (False, True):
        read_grids(root, both)
        read_left_out(root, both)
        read_gate_points(root, both)
    source = "the kit's plain SPICE" if plain else "the extraction"
    for corner, cells in selection.items():
        for cell in cells:
            print(f"refining the constraint grids of {cell} at {corner} on {source}, up to {ROUNDS} rounds and "
                  f"{AXIS_LIMIT} values an axis", flush=True)
            own = {}
            rounds, unresolved, gates, switches, final = refine_cell(root, corner, cell, own, plain)
            record = {"run": project.run_name(root), "corner": corner, "cell": cell, "plain": plain,
                      "grids": {arc: list(map(list, grid)) for arc, grid in own.items()},
                      "final": {arc: list(map(list, grid)) for arc, grid in final.items()},
                      "left_out": {arc: probe_record(probe) for arc, probe in unresolved.items()},
                      "gates": {arc: list(map(list, points)) for arc, points in gates.items()},
                      "switches": switches,
                      "rounds": [{"round": number, "probes": [probe_record(probe) for probe in probes]}
                                 for number, probes in rounds]}
            path = root / records_folder(plain) / f"{corner}.{cell}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(record, indent=1))

            # Print the cost of the grids, then merge them into the file
            grids = read_grids(root, plain)
            grids.setdefault(corner, {})[cell] = own
            further = read_gate_points(root, plain)
            further.setdefault(corner, {})[cell] = gates
            print_cost(root, {plain: (grids, further), not plain: (read_grids(root, not plain),
                                                                     read_gate_points(root, not plain))})
            left_out = read_left_out(root, plain)
            left_out.setdefault(corner, {})[cell] = {arc: {"slews": list(probe.slews), "table": probe.table,
                                                           "direct": probe.direct, "error": probe.error,
                                                           "bound": probe.whole_bound}
                                                     for arc, probe in unresolved.items()}
            write_grids(root, grids, left_out, further, plain=plain)
            print(f"refined {cell} at {corner} on {source} in {len(rounds)} rounds: {len(own)} tables gained "
                  f"points, {len(unresolved)} miss the whole bound and are left out, {len(gates)} take further "
                  f"gate points", flush=True)
    write_report(root, plain)
    print(f"wrote {grids_file(plain)} and {report_file(plain)}", flush=True)


def refined_netlist(cell, corner, root, plain=False):
    """The netlist that a fresh corner's library is characterised on: the extraction, or with
    plain the kit's plain SPICE."""
    return project.plain_netlist(cell, corner, root) if plain else project.fresh_netlist(cell, corner, root)


def records_folder(plain=False):
    return RECORDS / "plain" if plain else RECORDS


def report_file(plain=False):
    return PLAIN_REPORT if plain else REPORT


def report_title(plain=False):
    return "Constraint grid refinement on the kit's plain SPICE" if plain else "Constraint grid refinement"


def probe_record(probe):
    return dataclasses.asdict(probe) | {"bound": float(probe.bound), "passed": bool(probe.passed),
                                        "whole_bound": float(probe.whole_bound)}


def print_cost(root, grids):
    """Print the core-minutes of each library of the CI sample and the two-core CI time.

    grids maps plain, False for the extraction and True for the kit's plain SPICE, to
    the ({corner: {cell: {arc: grid}}}, {corner: {cell: {arc: [further gate point]}}}) of
    its libraries.
    """
    total = 0.0
    paths = {}
    for plain, libraries in ((False, project.SAMPLE), (True, project.PLAIN)):
        own, gates = grids[plain]
        for corner, cells in libraries.items():
            items = []
            kit = KitLibrary.load(project.kit_path(corner))
            base = project.base_corner(corner)
            for cell in cells:
                # Extract a cell once, since its extraction is the same at every corner
                key = (cell, base) if plain else (cell,)
                if key not in paths:
                    paths[key] = refined_netlist(cell, base, root, plain)
                path = paths[key]
                items.append(characterise.Characteriser(kit, kit.cell(cell), project.CORNERS[corner], path, root,
                                                        netlist.read(path, cell).ports,
                                                        grids=own.get(base, {}).get(cell)))
            _, transients = study.estimate(items, gates.get(base, {}))
            minutes = transients * study.SECONDS_PER_TRANSIENT / 60
            total += minutes
            print(f"  grids imply about {transients} transients, {minutes:.1f} core-minutes, for {', '.join(cells)} "
                  f"at {corner}{' on the plain SPICE' if plain else ''} with its unseen points", flush=True)
    print(f"  the CI sample with its plain library: about {total:.1f} core-minutes, so about "
          f"{(total + TEST_CORE_MINUTES) / CI_CORES + AFTER_SAMPLE_MINUTES:.0f} minutes of CI on {CI_CORES} cores "
          f"with the tests beside it and {AFTER_SAMPLE_MINUTES:g} minutes for the checks and signoff after it",
          flush=True)


def write_report(root, plain=False):
    """The report of the refinement runs on the extraction or, with plain, on the kit's plain
    SPICE, from their records."""
    root = Path(root)
    folder = records_folder(plain)
    records = [json.loads(path.read_text()) for path in sorted((root / folder).glob("*.json"))]
    if not records:
        raise RefineError(f"no refinement record in {folder}; run python -m aver refine{' --plain' if plain else ''} "
                          f"first")
    for record in records:
        if not record.get("rounds") or any(not round_["probes"] for round_ in record["rounds"]):
            raise RefineError(f"the refinement record of {record.get('cell')} at {record.get('corner')} "
                              f"has a round without probes")
        for key in ("final", "gates", "switches", "left_out", "grids"):
            if key not in record:
                raise RefineError(f"the refinement record of {record.get('cell')} at {record.get('corner')} "
                                  f"lacks its {key}; run python -m aver refine again")
    runs = "; ".join(f"{record['cell']} at {record['corner']}, the run of {record['run']}" for record in records)
    command, netlist_name = ("refine --plain", "the kit's plain SPICE") if plain else ("refine", "the extraction")
    lines = [f"# {report_title(plain)}", "",
             f"This report was written by `python -m aver {command}` from its runs on {netlist_name} of {runs}.", "",
             "Each two-axis constraint table starts from the kit's 3 x 3 grid. In each round the refinement "
             "characterises the table on its grid and searches it directly, over every state and history, at "
             "probes a third of the way into every interval of each axis on every grid line of the other axis, "
             "and once inside every grid cell a third of the way along both axes. A pulse-width table is probed "
             "a third of the way into each interval beside its bend, and later beside each value that it gains. "
             "A probe misses its target when the table's interpolation there is further from the direct search "
             "than half of the unseen-point bound. A missed edge probe adds its slew to its axis. A missed cell "
             "probe whose cell has no missed edge probe adds its slew to the axis whose edge probes of that cell "
             "missed more, or to the other axis where that one is full. Where a table's worst history changes "
             "between two neighbouring grid values of one line, the refinement bisects that line for the slew "
             "at which the parked and clocked limits are equal, to 1 % of the interval, and the axis gains the "
             "median of those slews. The next round probes every interval beside a new value and every interval "
             f"along a new grid line. The refinement stops after {ROUNDS} rounds or at {AXIS_LIMIT} values an "
             "axis.", "",
             "A table is then judged by the latest probe at each place that its final grid still holds. It is "
             "left out of the library only where such a probe misses the whole unseen-point bound. A written "
             "table takes, as further gate points, the centre of the cell of each such cell probe that missed "
             "half the bound and the midpoint of the interval of each such edge probe. Probes never fall on the "
             "unseen points of the gate, which sit at interval midpoints, and the gate never feeds the "
             "refinement.", "",
             "## Final grids", "",
             "A pulse-width grid is given with the bend of this run, which each corner finds again in its own "
             "run.", "",
             "| Corner | Arc | index_1 (ns) | index_2 (ns) |", "|---|---|---|---|"]
    for cell in records:
        for arc, (index_1, index_2) in sorted(cell["final"].items()):
            lines.append(f"| {cell['corner']} | {arc} | {', '.join(f'{v:g}' for v in index_1)} | "
                         f"{', '.join(f'{v:g}' for v in index_2) or 'none'} |")
    lines += ["", "## Rounds", "",
              "| Corner | Round | Tables probed | Probes | Missed the target | Worst error against the target |",
              "|---|---|---|---|---|---|"]
    for cell in records:
        for round_ in cell["rounds"]:
            probes = round_["probes"]
            worst = max(probes, key=share)
            lines.append(f"| {cell['corner']} | {round_['round']} | {len({probe['arc'] for probe in probes})} | "
                         f"{len(probes)} | {sum(1 for probe in probes if not probe['passed'])} | "
                         f"{describe(worst)} |")
    lines += listed("History switches", "Slews gained (ns)",
                    [(cell["corner"], arc, ", ".join(f"{value:g}" for value in values))
                     for cell in records for arc, values in sorted(cell["switches"].items())],
                    "No table's worst history switched between neighbouring grid values.")
    lines += ["", "## Tables", "",
              "Each table is judged by the latest probe at each place of its final grid. The share is the "
              "error over the whole unseen-point bound, twice the refinement's target.", "",
              "| Corner | Arc | Rounds | Probes | Judging probes | Past the target | Worst share of the whole bound | "
              "Verdict |",
              "|---|---|---|---|---|---|---|---|"]
    for cell in records:
        for arc, (index_1, index_2) in sorted(cell["final"].items()):
            every = [(round_["round"], probe) for round_ in cell["rounds"] for probe in round_["probes"]
                     if probe["arc"] == arc]
            kept = standing_records([probe for _, probe in every], index_1, index_2)
            worst = max(kept, key=whole_share)
            verdict = ("left out" if arc in cell["left_out"] else
                       f"written, {len(cell['gates'].get(arc, []))} further gate points" if cell["gates"].get(arc)
                       else "written")
            lines.append(f"| {cell['corner']} | {arc} | {len({number for number, _ in every})} | {len(every)} | "
                         f"{len(kept)} | {sum(1 for probe in kept if not probe['passed'])} | "
                         f"{whole_share(worst):.2f}, {describe(worst, whole=True)} | {verdict} |")
    lines += listed("Further gate points", "Points (ns)",
                    [(cell["corner"], arc, "; ".join(f"({point[0]:g}, {point[1]:g})" for point in points))
                     for cell in records for arc, points in sorted(cell["gates"].items())],
                    "No written table has a judging probe past the target.")
    left_out = [(cell["corner"], arc, probe) for cell in records for arc, probe in sorted(cell["left_out"].items())]
    lines += ["", "## Tables left out", ""]
    if left_out:
        lines += ["These tables have a judging probe past the whole unseen-point bound, so the study leaves them "
                  "out of the library and `signoff/pending` lists each with its error.", "",
                  "| Corner | Arc | Worst probe against the whole bound |", "|---|---|---|"]
        lines += [f"| {corner} | {arc} | {describe(probe, whole=True)} |" for corner, arc, probe in left_out]
    else:
        lines.append("No table has a judging probe past the whole unseen-point bound.")
    path = Path(root) / report_file(plain)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def listed(title, column, rows, empty):
    """A report section of (corner, arc, text) rows, or the sentence empty where there are none."""
    lines = ["", f"## {title}", ""]
    if not rows:
        return lines + [empty]
    return lines + [f"| Corner | Arc | {column} |", "|---|---|---|"] + [f"| {corner} | {arc} | {text} |"
                                                                       for corner, arc, text in rows]


def standing_records(records, index_1, index_2):
    """The probe records that judge a final grid, the latest at each place."""
    latest = {}
    for record in records:
        latest[(record["where"], tuple(record["slews"]))] = record
    kept = standing([Probe(record["arc"], record["kind"], record["where"], tuple(record["slews"]),
                           tuple(record["cell"]), record["table"], record["direct"]) for record in latest.values()],
                    tuple(index_1), tuple(index_2))
    if not kept:
        raise RefineError(f"no probe judges the final grid of {next(iter(latest.values()))['arc']}")
    by_place = {(record["where"], tuple(record["slews"])): record for record in latest.values()}
    return [by_place[(probe.where, probe.slews)] for probe in kept]


def whole_share(probe):
    return abs(probe["table"] - probe["direct"]) / probe["whole_bound"]


def share(probe):
    return abs(probe["table"] - probe["direct"]) / probe["bound"]


def describe(probe, whole=False):
    slews = ", ".join(f"{slew:g}" for slew in probe["slews"])
    limit = probe["whole_bound"] if whole else probe["bound"]
    return (f"{probe['arc']} {probe['where'].replace('_', ' ')} at ({slews}) ns: "
            f"{(probe['table'] - probe['direct']) * 1e12:+.2f} ps against {limit * 1e12:.2f} ps")
