"""Unseen-point gate on the constraint tables"""

import ast
import dataclasses
import itertools
import json
import math
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from . import characterise, grid, measure, netlist, project
from .kit import KitLibrary, kit_tables
from .liberty import LibertyError
from .plan import CONSTRAINT_TYPES
from .project import bound
from .table import Table

LEFT_OUT_NAME = "unmet:left_out"
PLAIN_FOLDER = "plain"
GATE_FOLDER = "unseen"

# Two slews within half of the probes' rounding grain, in ns, are one point
SAME_SLEW = 0.5 * 10 ** -grid.PROBE_DIGITS

# Shares of its interval that a gate point's slew on a grid value or a probe moves to, in turn
MOVES = (0.45, 0.55, 0.4, 0.6)

# A moved slew keeps one digit more than a probe, so that it can sit beside one
MOVED_DIGITS = grid.PROBE_DIGITS + 1

# Kinds of gate point
DIAGONAL = "diagonal"
KIT_MIDPOINT = "kit midpoint"
FURTHER = "further"
CASE = "case"
GATE_NAMES = {DIAGONAL: "diagonal centre", KIT_MIDPOINT: "kit midpoint", FURTHER: "further point", CASE: "case"}

CASES = Path("tests") / "cases" / "probe_points.toml"
CASE_NAME = "unmet:case"
CASE_RECORD = Path("build") / "lib" / "probe_cases.json"
CASE_FIELDS = ("corner", "cell", "arc", "variables", "slews", "found")
# A case of the plain library says plain = true
PLAIN_FIELD = "plain"


class UnseenError(RuntimeError):
    pass


# Errors that leave a cell or a case unjudged, which the gate counts as failures
UNJUDGED = (UnseenError, RuntimeError, ValueError, KeyError, OSError, LibertyError)


def shown(slews):
    return ", ".join(f"{slew:g}" for slew in slews)


def unseen_values(index):
    """The midpoints of the first and the last interval of an index."""
    if len(index) < 2:
        raise UnseenError(f"an index of {len(index)} points has no interval")
    first = (index[0] + index[1]) / 2
    last = (index[-2] + index[-1]) / 2
    return (first,) if len(index) == 2 else (first, last)


def midpoints(index):
    return [(low + high) / 2 for low, high in grid.intervals(index)]


def axis_values(index):
    return () if index is None else tuple(float(value) for value in index)


def written_axis(index, name):
    """An axis of a written table, which must rise strictly over two values or more."""
    values = axis_values(index)
    if len(values) < 2:
        raise UnseenError(f"the written {name} {values} has no interval")
    if not all(math.isfinite(value) for value in values) or any(
            high <= low for low, high in grid.intervals(values)):
        raise UnseenError(f"the written {name} {values} does not rise strictly")
    return values


def landing(slew, index):
    """The grid value of a written axis, or the refinement probe between two of its values,
    that a slew lands on; None where it lands on neither.

    Every grid that the refinement probed is a subset of the written one, so the probe
    of every pair of written values is checked, not only of neighbours.
    """
    for value in index:
        if abs(slew - value) <= SAME_SLEW:
            return f"the grid value {value:g}"
    for low, high in itertools.combinations(index, 2):
        try:
            probe = grid.probe_value(low, high)
        except grid.GridError as error:
            raise UnseenError(str(error)) from error
        if abs(slew - probe) <= SAME_SLEW:
            return f"the probe {probe:g} of ({low:g}, {high:g})"
    return None


class GatePoints(NamedTuple):
    """The gate points of one table, as slew tuples in ns.

    diagonal and kit hold the diagonal centres and the kit's midpoints, and further the
    further points apart from them. dropped holds (kit point, what it lands on), moved
    (gate kind, point as placed, point as moved, what it landed on), and merged (further
    point, gate kind) of each further point that a diagonal centre or a kit point is.
    """

    diagonal: list
    kit: list
    further: list
    dropped: list
    moved: list
    merged: list

    @property
    def points(self):
        """The diagonal centres and the kit's midpoints, in order."""
        return sorted(self.diagonal + self.kit)

    @property
    def searched(self):
        """Every point that judges the table, in order."""
        return sorted(self.diagonal + self.kit + self.further)

    @property
    def kinds(self):
        """{slews: gate kind} of every point that judges the table."""
        return ({point: DIAGONAL for point in self.diagonal} | {point: KIT_MIDPOINT for point in self.kit}
                | {point: FURTHER for point in self.further})


def same_point(point, others):
    return any(all(abs(slew - other) <= SAME_SLEW for slew, other in zip(point, held)) for held in others)


def enclosing(slew, axis):
    """The interval of a written axis that holds a slew strictly inside it."""
    for low, high in grid.intervals(axis):
        if low < slew < high:
            return low, high
    raise UnseenError(f"the slew {slew:g} ns lies in no interval of {shown(axis)}")


def moved_slew(slew, axis):
    """A slew that lands on no grid value or probe of a written axis, and what the slew
    landed on: the slew itself, or the first share of MOVES along its interval that lands
    on nothing. Returns (None, what it lands on) where every share lands too."""
    found = landing(slew, axis)
    if found is None:
        return slew, None
    low, high = enclosing(slew, axis)
    for share in MOVES:
        moved = round(low + share * (high - low), MOVED_DIGITS)
        if low < moved < high and landing(moved, axis) is None:
            return moved, found
    return None, found


def placed(point, axes, names, what, fixed=()):
    """A point with each slew that lands on a grid value or a probe moved within its
    interval, and what the first of them landed on; the axes of fixed stay as they are."""
    slews, landed = [], []
    for number, (slew, axis, name) in enumerate(zip(point, axes, names)):
        if number in fixed:
            slews.append(slew)
            continue
        moved, found = moved_slew(slew, axis)
        if moved is None:
            low, high = enclosing(slew, axis)
            raise UnseenError(f"the {what} ({shown(point)}) ns lands on {found} of {name}, and so does each of "
                              f"{shown(MOVES)} of its interval ({low:g}, {high:g})")
        slews.append(moved)
        if found:
            landed.append(f"{found} of {name}")
    return tuple(slews), " and ".join(landed)


def further_slews(point, axes, names):
    """A further point with its slew on a grid value set to that value, and the number of
    that axis; a point that is garbled, lies outside the grid or lies on grid values of
    both axes fails."""
    if len(axes) != 2:
        raise UnseenError(f"a one-axis table takes no further gate point, not {point!r}")
    if not isinstance(point, (tuple, list)) or len(point) != 2 or not all(
            isinstance(slew, (int, float)) and not isinstance(slew, bool) and math.isfinite(slew) for slew in point):
        raise UnseenError(f"the further point {point!r} is not two slews in ns")
    slews, fixed = [], []
    for number, (slew, axis, name) in enumerate(zip(point, axes, names)):
        if not axis[0] - SAME_SLEW <= slew <= axis[-1] + SAME_SLEW:
            raise UnseenError(f"the further point ({shown(point)}) ns lies outside the written {name} "
                              f"({axis[0]:g}, {axis[-1]:g})")
        value = next((value for value in axis if abs(slew - value) <= SAME_SLEW), None)
        slews.append(float(slew) if value is None else value)
        if value is not None:
            fixed.append(number)
    if len(fixed) == 2:
        raise UnseenError(f"the further point ({shown(point)}) ns lies on grid values of both axes")
    return tuple(slews), tuple(fixed)


def gate_points(index_1, index_2, kit_index_1, kit_index_2, further=None):
    """The gate points of a table, from its written grid, the kit's grid and the table's
    further points in ns, as GatePoints.

    A one-axis table takes the midpoint of every interval. A two-axis table takes the
    centres of the grid cells on one diagonal, the shorter axis wrapping round, so that
    every interval of either axis holds one. Beside them stand the kit's old points, the
    midpoints of the kit's first and last intervals, taken together in both axes, and
    the further points that the refinement gave. A centre's slew on a grid value or a
    probe moves within its interval to the first of MOVES that lands on nothing, and the
    centre fails where every share lands. A kit point there is dropped. A further point
    may lie on a grid value of one axis, and its other slew moves as a centre's does.
    """
    names = ("index_1", "index_2")
    axes = [written_axis(index_1, names[0])]
    kit_axes = [axis_values(kit_index_1)]
    if bool(axis_values(index_2)) != bool(axis_values(kit_index_2)):
        raise UnseenError(f"the written table has {2 if axis_values(index_2) else 1} axes and the kit's "
                          f"{2 if axis_values(kit_index_2) else 1}")
    if axis_values(index_2):
        axes.append(written_axis(index_2, names[1]))
        kit_axes.append(axis_values(kit_index_2))

    # Check the span
    for axis, kit_axis, name in zip(axes, kit_axes, names):
        if len(kit_axis) < 2 or kit_axis[0] < axis[0] - SAME_SLEW or kit_axis[-1] > axis[-1] + SAME_SLEW:
            raise UnseenError(f"the written {name} {axis} does not span the kit's {kit_axis}")

    # Take the diagonal
    centres = [midpoints(axis) for axis in axes]
    diagonal, moved = [], []
    for step in range(max(len(along) for along in centres)):
        centre = tuple(along[step % len(along)] for along in centres)
        point, landed = placed(centre, axes, names, "centre")
        diagonal.append(point)
        if landed:
            moved.append((DIAGONAL, centre, point, landed))

    # Add the kit's old points
    kit, dropped = [], []
    for point in itertools.product(*(unseen_values(kit_axis) for kit_axis in kit_axes)):
        found = [f"{what} of {name}" for slew, axis, name in zip(point, axes, names)
                 if (what := landing(slew, axis))]
        if found:
            dropped.append((point, found[0]))
        elif not same_point(point, diagonal + kit):
            kit.append(point)

    # Add the further points
    chosen, merged = [], []
    for given in further or ():
        slews, fixed = further_slews(given, axes, names)
        point, landed = placed(slews, axes, names, "further point", fixed)
        if landed:
            moved.append((FURTHER, tuple(given), point, landed))
        if same_point(point, diagonal):
            merged.append((point, DIAGONAL))
        elif same_point(point, kit):
            merged.append((point, KIT_MIDPOINT))
        elif not same_point(point, chosen):
            chosen.append(point)
    return GatePoints(sorted(diagonal), sorted(kit), sorted(chosen), dropped, moved, merged)


def kit_grid(cell, arc):
    """The kit's (index_1, index_2) of an arc's table, from the planned cell's timing groups."""
    for group in cell.timing:
        if (group.pin, group.related_pin, group.timing_type) == (arc.pin, arc.related, arc.timing_type) \
                and arc.table in group.tables:
            return group.tables[arc.table]
    raise UnseenError(f"{cell.name} has no kit table for {arc.name}")


def point_count(arc, cell, further=None):
    """How many gate points judge an arc's table on the arc's grid, with the kit's grid
    from the planned cell and the table's further points, if any."""
    return len(gate_points(arc.index_1, arc.index_2, *kit_grid(cell, arc), further).searched)


def gate_arc(arc, slews):
    """The arc on the distinct slews of a list of slew tuples, with the point of each tuple on it."""
    width = 2 if arc.index_2 else 1
    if not slews or any(len(point) != width for point in slews):
        raise UnseenError(f"{arc.name} takes points of {width} slews, not {list(slews)}")
    index_1 = tuple(sorted({float(point[0]) for point in slews}))
    index_2 = tuple(sorted({float(point[1]) for point in slews})) if width == 2 else ()
    points = [(index_1.index(float(point[0])), index_2.index(float(point[1])) if width == 2 else None)
              for point in slews]
    return dataclasses.replace(arc, index_1=index_1, index_2=index_2), points


@dataclass
class Point:
    """One unseen point: the library's interpolated value against a direct search, in seconds."""

    arc: str
    kind: str
    slews: tuple
    library: float
    direct: float
    state: str
    gate: str  # DIAGONAL, KIT_MIDPOINT, FURTHER or CASE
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


def judged(arc, slews, library, direct, state, gate):
    """A point of a gate kind, after checking that both values are numbers."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (library, direct)):
        raise UnseenError(f"{arc.name} at {slews}: a value is not a number")
    if gate not in GATE_NAMES:
        raise UnseenError(f"{arc.name} at {slews}: {gate!r} is no kind of gate point")
    return Point(arc.name, arc.kind, tuple(float(slew) for slew in slews), float(library), float(direct), state,
                 gate, (arc.pin, arc.related, arc.timing_type, arc.table))


def worst(points):
    """The point that uses the largest share of its bound."""
    if not points:
        raise UnseenError("no unseen point to judge")
    return project.worst(points, lambda point: point.error, lambda point: point.bound)


def table_key(arc):
    return (arc.pin, arc.related, arc.timing_type, arc.table)


def written_tables(library, cell):
    """The tables of a cell in a written library and the library's time unit in s."""
    try:
        written = KitLibrary.load(library)
        return kit_tables(written, cell).tables, written.units.time.scale
    except (LibertyError, OSError, KeyError) as error:
        raise UnseenError(f"{library}: {error}") from error


def characteriser(root, corner_name, cell, plain, folder):
    """A characteriser of a cell on the netlist that its library was characterised on,
    with its runs under build/runs/<folder>/."""
    kit = KitLibrary.load(project.kit_path(corner_name))
    source = Path("plain", corner_name) if plain else Path(corner_name)
    path = root / "build" / "netlists" / source / f"{cell}.sp"
    if not path.is_file():
        raise UnseenError(f"{path} is missing; build the library first")
    item = characterise.Characteriser(kit, kit.cell(cell), project.CORNERS[corner_name], path, root,
                                      netlist.read(path, cell).ports)
    item.folder = run_folder(root, corner_name, cell, plain, folder)
    return item


def run_folder(root, corner_name, cell, plain, folder):
    """Where a cell's runs on a corner's netlist lie under build/runs/<folder>/."""
    source = Path("plain", corner_name) if plain else Path(corner_name)
    return Path(root) / "build" / "runs" / folder / source / cell


def search_slews(item, slews, library=None):
    """Direct searches of a characteriser's cell at the listed points of each arc,
    {arc name: [slews]}, over every state and history.

    The first state's search at each point starts from a warm bracket around the value
    that library interpolates there, and widens it by doubling until both of its ends
    hold, as the characteriser's own inner points do; a table that library lacks starts
    cold. The first state is the one that holds most of the table in the library's study
    record, and its pass-fail bracket starts from the offset that its searches there
    interpolate. A state that fails at the first state's limit starts its search that
    far above it that the record's gap between the two states gives, and its pass-fail
    bracket from its own offset in the record. Returns ([(arc, {point: (value in s, state label)})], time unit in s),
    with each arc on the distinct slews of its points and each point the largest
    requirement over every state and history.
    """
    planned = {arc.name: arc for arc in item.arcs if arc.kind != "delay"}
    unknown = sorted(set(slews) - set(planned))
    if unknown:
        raise UnseenError(f"{item.kit_cell.name} has no constraint table {', '.join(unknown)}")
    if not slews:
        return [], item.kit.units.time.scale

    # Place the points
    arcs = []
    points = {}
    # Order each arc's points, so that two runs at the same points write the same decks
    for name, listed in slews.items():
        arc, points[name] = gate_arc(planned[name], sorted(tuple(point) for point in listed))
        arcs.append(arc)

    # Search every state and history
    warm = first = pass_fail = gaps = offsets = None
    if library:
        warm = library_values(library, item.kit_cell.name, arcs, points)
        first, pass_fail = record_starts(library, item.kit_cell.name, arcs, points)
        gaps = record_gaps(library, item.kit_cell.name, arcs, points, first)
        offsets = record_offsets(library, item.kit_cell.name, arcs, points)
    item.find_states()
    searched = item.corner_limits(arcs, warm=warm, points=points, first=first, pass_fail=pass_fail, gaps=gaps,
                                  offsets=offsets)

    # Take the largest requirement
    found = []
    for arc in arcs:
        by_state = {number: {point: search.value for point, search in by_point.items()}
                    for number, by_point in searched[arc.name].items() if by_point}
        merged = characterise.largest(by_state)
        if set(merged) != set(points[arc.name]):
            raise UnseenError(f"{arc.name}: points {sorted(set(points[arc.name]) - set(merged))} unsearched")
        found.append((arc, {point: (value, arc.states[number].label()) for point, (value, number) in merged.items()}))
    return found, item.kit.units.time.scale


def study_summary(library, cell):
    """The study record of cell beside library, or None where the library has no record."""
    path = Path(library).with_suffix(".json")
    if not path.is_file():
        return None
    try:
        entries = [entry for entry in json.loads(path.read_text()).get("cells", []) if entry.get("cell") == cell]
    except (json.JSONDecodeError, UnicodeDecodeError, AttributeError) as error:
        raise UnseenError(f"{path}: the study record can't be read: {error}") from error
    if len(entries) != 1:
        raise UnseenError(f"{path} holds {len(entries)} records of {cell}")
    return entries[0]


def record_starts(library, cell, arcs, points):
    """Where the searches of arcs at points, {arc name: [point]}, start from the study
    record beside library: the state that holds most of each written table, {arc name:
    state number}, and the offset of that state's pass-fail limit below its pushout
    limit at each point, {arc name: {point: s}}, interpolated over its searches on the
    written grid. An arc that the record lacks, or whose state was not searched at every
    grid point, keeps the first state and a cold pass-fail search. A library without a
    record starts every arc so, and says so.
    """
    path = Path(library).with_suffix(".json")
    summary = study_summary(library, cell)
    if summary is None:
        print(f"  {path.name} is missing, so every gate search starts from the first state", flush=True)
        return {}, {}
    first, offsets = {}, {}
    for arc in arcs:
        winners = summary.get("constraints", {}).get(arc.name)
        if not winners:
            continue

        # Take the state that holds most points, the earlier one of a tie
        labels = [state.label() for state in arc.states]
        counts = Counter(entry[1] for entry in winners.values() if entry[1] in labels)
        if not counts:
            raise UnseenError(f"{path}: {arc.name} is held by no state of the plan")
        number = min(range(len(labels)), key=lambda n: (-counts.get(labels[n], 0), n))
        first[arc.name] = number

        # Interpolate its offsets over the written grid
        table = offset_table(summary, arc.name, labels[number])
        if table is not None:
            offsets[arc.name] = {point: table.lookup(*characterise.slews_of(arc, point)) for point in points[arc.name]}
    return first, offsets


def record_gaps(library, cell, arcs, points, first):
    """How far each other state's limit lies above the first state's at the points of arcs,
    {arc name: [point]}, from the study record beside library. first, {arc name: state
    number}, names each arc's first state; an arc that it lacks starts from state 0.

    A state's gap at a point is its gap at the nearest grid point at which the record
    searched both it and the first state, nearest in steps of the written grid. The
    half-width of its bracket is half the spread of its gaps over those grid points, and
    at least the floor. A state that the record searched at no such point, or an arc or a
    library without a record, gets no gap. Returns {arc name: {state number: ({point: gap
    in s}, {point: half-width in s})}}.
    """
    summary = study_summary(library, cell)
    if summary is None:
        return {}
    found = {}
    for arc in arcs:
        grids = summary.get("grids", {}).get(arc.name)
        searches = summary.get("searches", {}).get(arc.name, {})
        labels = [state.label() for state in arc.states]
        number = first.get(arc.name, 0)
        base = read_searches(searches.get(labels[number], {}), arc.name, labels[number])
        if not grids or not base:
            continue
        for other, label in enumerate(labels):
            own = read_searches(searches.get(label, {}), arc.name, label) if other != number else {}
            gaps = {point: own[point][0] - base[point][0] for point in own if point in base}
            if not gaps:
                continue
            width = measure.half_width(max(gaps.values()) - min(gaps.values()))
            at = at_nearest(arc, gaps, grids, points[arc.name])
            found.setdefault(arc.name, {})[other] = (at, {point: width for point in at})
    return found


def record_offsets(library, cell, arcs, points):
    """The offset of each state's pass-fail limit below its pushout limit at the points of
    arcs, {arc name: [point]}, from the study record beside library: at each point, the
    offset at the nearest grid point at which the record searched the state. Returns {arc
    name: {state number: {point: offset in s}}}; a state that the record did not search, or
    an arc or a library without a record, gets none."""
    summary = study_summary(library, cell)
    if summary is None:
        return {}
    found = {}
    for arc in arcs:
        grids = summary.get("grids", {}).get(arc.name)
        searches = summary.get("searches", {}).get(arc.name, {})
        if not grids:
            continue
        for number, state in enumerate(arc.states):
            own = read_searches(searches.get(state.label(), {}), arc.name, state.label())
            if not own:
                continue
            offsets = {point: value - pass_fail for point, (value, pass_fail) in own.items()}
            found.setdefault(arc.name, {})[number] = at_nearest(arc, offsets, grids, points[arc.name])
    return found


def read_searches(searches, name, label):
    """{point: (pushout limit, pass-fail limit) in s} of one state's searches in a study record."""
    found = {}
    for key, search in searches.items():
        try:
            point = ast.literal_eval(key)
            found[point] = (float(search["value"]), float(search["pass_fail"]))
        except (ValueError, SyntaxError, KeyError, TypeError) as error:
            raise UnseenError(f"{name} from {label}: the search at {key} can't be read: {error}") from error
        if not all(math.isfinite(value) for value in found[point]):
            raise UnseenError(f"{name} from {label}: the search at {key} is not finite")
    return found


def at_nearest(arc, values, grids, points):
    """{point: value} at each of an arc's points, from values, {grid point: value}, at the grid
    point of values nearest to it on grids."""
    return {point: values[nearest(characterise.slews_of(arc, point), sorted(values), grids)] for point in points}


def grid_position(slew, index):
    """Where a slew lies on an axis, in steps of its grid: 1.5 halfway between its second and third values."""
    values = [float(value) for value in index]
    if slew <= values[0]:
        return 0.0
    for step, (low, high) in enumerate(zip(values, values[1:])):
        if slew <= high:
            return step + (slew - low) / (high - low)
    return float(len(values) - 1)


def nearest(slews, grid_points, grids):
    """The grid point of grid_points nearest to slews, in steps of the grid on each axis, the
    first one listed of a tie."""
    position = [grid_position(slew, index) for slew, index in zip(slews, grids)]

    def distance(point):
        return sum((place - index) ** 2 for place, index in zip(position, point) if index is not None)
    return min(grid_points, key=distance)


def offset_table(summary, name, label):
    """A Table of the offsets of one state's pass-fail limits below its pushout limits
    over a table's grid in a study record, or None where it was not searched at every
    grid point."""
    grids = summary.get("grids", {}).get(name)
    searches = summary.get("searches", {}).get(name, {}).get(label)
    if not grids or not searches:
        return None
    index_1, index_2 = grids
    found = {point: value - pass_fail for point, (value, pass_fail) in read_searches(searches, name, label).items()}
    if not index_2:
        if any((i, None) not in found for i in range(len(index_1))):
            return None
        return Table(index_1, None, [found[(i, None)] for i in range(len(index_1))])
    if any((i, j) not in found for i in range(len(index_1)) for j in range(len(index_2))):
        return None
    return Table(index_1, index_2, [[found[(i, j)] for j in range(len(index_2))] for i in range(len(index_1))])


def further_points(root, corner_name, cell, plain=False):
    """The further gate points of a cell's tables at a corner, {arc name: [slews]} in ns,
    from the rows of its base corner in the grid file of the extraction or, with plain, of
    the kit's plain SPICE."""
    try:
        rows = grid.read_gate_points(root, plain)
    except grid.GridError as error:
        raise UnseenError(str(error)) from error
    return rows.get(project.base_corner(corner_name), {}).get(cell, {})


def direct_limits(root, corner_name, cell, plain=False, library=None, left_out=()):
    """Direct searches at every table's gate points on the corner netlist, or with plain
    on the kit's plain SPICE that the plain library was characterised on.

    The gate points come from the grid of each table as library writes it, beside the
    kit's old points and the further points that the refinement gave the base corner's
    table. Each point moved off a probe, each kit point dropped and each further point
    is printed. The arcs named in left_out are not searched. A
    further point of an arc that the cell lacks fails. Returns (arc, {point: (value in s,
    state label)}) for each other constraint arc, as search_slews does, the time unit in
    s, and {arc name: {slews: gate kind}}.
    """
    if library is None:
        raise UnseenError("the gate points come from the written library, and none was given")
    root = Path(root)
    item = characteriser(root, corner_name, cell, plain, GATE_FOLDER)
    tables, _ = written_tables(library, cell)
    further = further_points(root, corner_name, cell, plain)
    unknown = sorted(set(further) - {arc.name for arc in item.arcs if arc.kind != "delay"})
    if unknown:
        raise UnseenError(f"{grid.grids_file(plain)} gives further gate points of {', '.join(unknown)}, which "
                          f"{cell} lacks")
    slews, gates = {}, {}
    for arc in item.arcs:
        if arc.kind == "delay" or arc.name in left_out:
            continue
        table = tables.get(table_key(arc))
        if table is None:
            raise UnseenError(f"{library}: no {arc.table} table of {arc.timing_type} {arc.related} to {arc.pin}")
        try:
            gate = gate_points(table.index_1, table.index_2, arc.index_1, arc.index_2, further.get(arc.name))
        except UnseenError as error:
            raise UnseenError(f"{library}: {arc.name}: {error}") from error

        # Print what moved, what went and what was added
        for kind, point, moved, what in gate.moved:
            print(f"  moved the {GATE_NAMES[kind]} ({shown(point)}) ns of {arc.name} to ({shown(moved)}) ns: "
                  f"it lands on {what}", flush=True)
        for point, what in gate.dropped:
            print(f"  dropped the kit point ({shown(point)}) ns of {arc.name}: it lands on {what}", flush=True)
        for point, kind in gate.merged:
            print(f"  the further point ({shown(point)}) ns of {arc.name} is a {GATE_NAMES[kind]} already, and is "
                  f"judged once", flush=True)
        for point in gate.further:
            print(f"  added the further point ({shown(point)}) ns of {arc.name}", flush=True)
        slews[arc.name] = gate.searched
        gates[arc.name] = gate.kinds
    found, time_unit = search_slews(item, slews, library)
    return found, time_unit, gates


def library_values(library, cell, arcs, points=None):
    """{arc name: {point: value in s}} that a written library interpolates at each arc's
    points, or at those of points, {arc name: [point]}, where it lists the arc."""
    tables, scale = written_tables(library, cell)
    values = {}
    for arc in arcs:
        table = tables.get(table_key(arc))
        if table is None:
            continue
        listed = (points or {}).get(arc.name, arc.points())
        values[arc.name] = {(i, j): table.lookup(*((arc.index_1[i],) if j is None else (arc.index_1[i], arc.index_2[j])))
                            * scale for i, j in listed}
    return values


def compare(found, library, cell, time_unit, left_out=None, *, gates):
    """Each unseen point with the written library's interpolated value, of the kind that
    gates, {arc name: {slews: gate kind}}, gives it. The tables of left_out, {arc name:
    record with its table key}, must be absent from the library and are not judged.

    A point must lie off every grid value of the written table, except that a further
    point may lie on one of one axis.
    """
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
        key = table_key(arc)
        if key not in tables:
            raise UnseenError(f"{library}: no {arc.table} table of {arc.timing_type} {arc.related} to {arc.pin}")
        table = tables[key]
        for (i, j), (direct, state) in sorted(by_point.items(), key=lambda item: (item[0][0], item[0][1] or 0)):
            slews = (arc.index_1[i],) if j is None else (arc.index_1[i], arc.index_2[j])
            gate = gates.get(arc.name, {}).get(slews)
            if gate is None:
                raise UnseenError(f"{library}: {arc.name} at ({shown(slews)}) ns is no gate point")
            seen = [slew for slew, index in zip(slews, (table.index_1, table.index_2))
                    if characterise.on_grid(slew, index)]
            if seen and (gate != FURTHER or len(seen) == len(slews)):
                raise UnseenError(f"{library}: {arc.name} has a grid point at the unseen slew {seen[0]:g} ns, "
                                  f"so the point is not unseen")
            points.append(judged(arc, slews, table.lookup(*slews) * time_unit, direct, state, gate))
    return points


def missed_tables(points_by_cell):
    """Per cell, the worst point of each table that has a point past its bound:
    {cell: {arc name: Point}}."""
    return project.leave_out({}, points_by_cell)


def assess(root, corner, cells, library, plain=False, left_out=None):
    """Every unseen point of each cell of a written library: {cell: [Point]}. The tables
    of left_out, {cell: {arc name: record with its table key}}, must be absent from the
    library and are neither searched nor judged."""
    found = {}
    for cell in cells:
        skipped = (left_out or {}).get(cell, {})
        limits, time_unit, gates = direct_limits(root, corner, cell, plain, library, skipped)
        found[cell] = compare(limits, library, cell, time_unit, skipped, gates=gates)
    return found


def tables_to_leave_out(root, corner, cells, library, plain=False, refused=None):
    """Every table to leave out of a written library: those of refused, {cell: {arc:
    record}}, which the refinement left out and the library lacks, and each other table
    with a gate point past its bound, with its worst point."""
    refused = refused or {}
    return project.leave_out(refused, assess(root, corner, cells, library, plain, refused))


def left_out_key(corner, cell, arc, plain=False):
    """The pending key of a table that the study leaves out of a library; a plain library's
    keys start with plain/, since it shares its corner's name."""
    return f"{LEFT_OUT_NAME}:{PLAIN_FOLDER + '/' if plain else ''}{corner}/{cell}/{arc}"


def left_out_reason(entry):
    """Why a table was left out, from its record."""
    if entry.get("by") == "kit median":
        return f"the table is {entry['median']:.1f} % from the kit's table at the median"
    if entry.get("by") == "narrowed":
        return "the study was narrowed to other tables"
    return f"error {entry['error'] * 1e12:+.2f} ps against {entry['bound'] * 1e12:.2f} ps at ({shown(entry['slews'])}) ns"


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
        library = project.library_path(root, corner, plain)
        made = library.with_suffix(".json")
        built = json.loads(made.read_text()).get("run", "an unnamed run") if made.is_file() else "an unnamed run"
        record = {"corner": corner, "run": project.run_name(root), "library_run": built, "cells": {}, "left_out": {}}
        for cell in cells:
            print(f"unseen points of {cell} at {corner} (5 % or 2 ps, whichever is larger; 3 ps for recovery "
                  f"and removal within 60 ps of zero)", flush=True)
            try:
                if not library.is_file():
                    raise UnseenError(f"{library.relative_to(root)} is missing")
                left_out = left_out_tables(library).get(cell, {})
                found, time_unit, gates = direct_limits(root, corner, cell, plain, library, left_out)
                points = compare(found, library, cell, time_unit, left_out, gates=gates)
            except UNJUDGED as error:
                print(f"FAIL {cell} at {corner}: the unseen points can't be judged: {error}")
                failures += 1
                continue

            # Hold each left-out table to its pending row
            for arc, entry in sorted(left_out.items()):
                key = left_out_key(corner, cell, arc, plain)
                listed = pending is not None and key in pending
                print(f"  {'left out' if listed else 'FAIL'} {arc}: {left_out_reason(entry)}"
                      f"{', and signoff/pending lists ' + key if listed else ', and signoff/pending lacks ' + key}")
                failures += 0 if listed else 1

            for point in points:
                print(f"  {'pass' if point.passed else 'FAIL'} {point.arc} at the {GATE_NAMES[point.gate]} "
                      f"({shown(point.slews)}) ns: library "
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
    if pending is not None:
        for key in stale_rows(root, selection, pending, plain):
            print(f"FAIL {key}: the table is written, so remove its row from signoff/pending")
            failures += 1
    print(f"unseen-point gate: {failures} failed")
    return failures


def stale_rows(root, selection, pending, plain=False):
    """The left-out rows of pending, of the selection's cells at its corners, whose table the
    last study wrote, in the plain libraries with plain. A row of a cell that the selection
    does not hold at its corner, such as one of the study that the CI sample leaves out,
    is not judged."""
    stale = []
    for key in sorted(pending):
        if not key.startswith(LEFT_OUT_NAME + ":"):
            continue
        parts = key.split(":", 2)[2].split("/")
        on_plain = parts[:1] == [PLAIN_FOLDER]
        if on_plain != plain:
            continue
        corner, cell, arc = ((parts[1:] if on_plain else parts) + ["", "", ""])[:3]
        library = project.library_path(root, corner, plain)
        written = library.is_file() and arc not in left_out_tables(library).get(cell, {})
        if cell in selection.get(corner, []) and written:
            stale.append(key)
    return stale


@dataclass(frozen=True)
class Case:
    """A fixed arc-point that a review found past its bound, judged at every make check."""

    corner: str
    cell: str
    arc: str
    variables: tuple
    slews: tuple
    found: str
    plain: bool = False

    @property
    def key(self):
        library = f"{PLAIN_FOLDER}/{self.corner}" if self.plain else self.corner
        return f"{CASE_NAME}:{library}/{self.cell}/{self.arc}/{'_'.join(f'{slew:g}' for slew in self.slews)}"


def read_cases(path):
    """The cases of a case file; a missing file, a garbled case or a case that stands twice fails."""
    path = Path(path)
    if not path.is_file():
        raise UnseenError(f"{path} is missing")
    try:
        rows = tomllib.loads(path.read_text()).get("case")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise UnseenError(f"{path}: {error}") from error
    if not isinstance(rows, list) or not rows:
        raise UnseenError(f"{path} holds no [[case]]")
    cases = []
    for number, row in enumerate(rows, 1):
        where = f"{path}: case {number}"
        if not isinstance(row, dict) or set(row) - {PLAIN_FIELD} != set(CASE_FIELDS):
            raise UnseenError(f"{where} must give exactly {', '.join(CASE_FIELDS)}, and may give {PLAIN_FIELD}")
        if not isinstance(row.get(PLAIN_FIELD, False), bool):
            raise UnseenError(f"{where}: {PLAIN_FIELD} must be true or false")
        if not all(isinstance(row[name], str) and row[name].strip() for name in ("corner", "cell", "arc", "found")):
            raise UnseenError(f"{where}: corner, cell, arc and found must be text")
        slews, variables = row["slews"], row["variables"]
        if not isinstance(slews, list) or len(slews) not in (1, 2) or not all(
                isinstance(slew, (int, float)) and not isinstance(slew, bool) and math.isfinite(slew) and slew > 0
                for slew in slews):
            raise UnseenError(f"{where}: slews must be one or two positive numbers in ns")
        if not isinstance(variables, list) or len(variables) != len(slews) or not all(
                isinstance(variable, str) for variable in variables):
            raise UnseenError(f"{where}: variables must name the table's variable of each slew")
        case = Case(row["corner"], row["cell"], row["arc"], tuple(variables), tuple(float(slew) for slew in slews),
                    row["found"], row.get(PLAIN_FIELD, False))
        if any(held.key == case.key for held in cases):
            raise UnseenError(f"{where} repeats {case.key}")
        cases.append(case)
    return cases


def case_table(kit, case):
    """The key of a case's table, after checking the case's arc and the variables of its
    slews against the kit's table."""
    for group in kit.cell(case.cell).timing:
        kind = CONSTRAINT_TYPES.get(group.timing_type)
        for table, where in group.tables.items():
            if kind is None or f"{kind}_{group.related_pin}_{group.pin}_{table}" != case.arc:
                continue
            template = kit.templates.get(where.template)
            variables = tuple(template.variables) if template else ()
            if variables != case.variables:
                raise UnseenError(f"the kit's {case.arc} table has the variables {variables}, "
                                  f"not {case.variables}")
            return (group.pin, group.related_pin, group.timing_type, table)
    raise UnseenError(f"the kit's {case.cell} has no constraint table {case.arc}")


def case_search(root, corner, cell, slews, library, plain=False):
    """Direct searches at the points of cases, {arc name: [slews]}, as the gate searches,
    on the corner netlist or with plain on the kit's plain SPICE, with the runs under
    build/runs/cases/."""
    return search_slews(characteriser(root, corner, cell, plain, "cases"), slews, library)


def inside_grid(case, table, library):
    """Check that the written library has a case's table, with the case's slews inside its
    grid and off its grid values."""
    if table is None:
        raise UnseenError(f"{library}: no table of {case.arc}")
    for slew, index in zip(case.slews, (table.index_1, table.index_2)):
        if not index[0] < slew < index[-1]:
            raise UnseenError(f"the slew {slew:g} ns lies outside the written grid ({index[0]:g}, {index[-1]:g})")
        if characterise.on_grid(slew, index):
            raise UnseenError(f"the slew {slew:g} ns is a grid value of the written table, so the case is not "
                              f"unseen")


def judge_cases(root, corner, cell, cases, library, plain=False):
    """The Point of each case of one cell at one corner, against the corner's written library
    on the extraction or, with plain, on the kit's plain SPICE."""
    slews = {}
    for case in cases:
        slews.setdefault(case.arc, []).append(case.slews)
    found, time_unit = case_search(root, corner, cell, slews, library, plain)
    gates = {arc: {tuple(float(slew) for slew in point): CASE for point in listed} for arc, listed in slews.items()}
    points = compare(found, library, cell, time_unit, gates=gates)
    matched = []
    for case in cases:
        at = [point for point in points if point.arc == case.arc and len(point.slews) == len(case.slews)
              and all(abs(slew - other) <= SAME_SLEW for slew, other in zip(point.slews, case.slews))]
        if len(at) != 1:
            raise UnseenError(f"{case.key}: the search gave {len(at)} points there")
        matched.append(at[0])
    return matched


def run_cases(root, selection, pending=None, plain=None):
    """The fixed cases of tests/cases/probe_points.toml against the written libraries of a
    selection and the plain libraries of plain; returns the count of failures.

    Each case is searched directly over every state and history, as the gate searches,
    and held to the gate's bound. A case that misses needs its row in pending, {key:
    reason}, and a case that passes must have none. A case that can't be searched or
    compared, a row that names no case, and a missing or garbled case file each fail. A
    case of a built cell and corner outside the selection is not judged, nor is a case
    whose table the study left out, which its table's own row stands for.
    """
    root = Path(root)
    rows = pending or {}
    print(f"probe cases of {CASES} (5 % or 2 ps, whichever is larger; 3 ps for recovery and removal "
          f"within 60 ps of zero)", flush=True)
    try:
        cases = read_cases(root / CASES)
    except UnseenError as error:
        print(f"FAIL the probe cases can't be read: {error}")
        print("probe cases: 1 failed")
        return 1
    failures = 0
    results = []
    groups = {}
    for case in cases:
        groups.setdefault((case.corner, case.cell, case.plain), []).append(case)
    for (corner, cell, on_plain), group in groups.items():
        source = " on the kit's plain SPICE" if on_plain else ""
        if cell not in (project.PLAIN if on_plain else project.BUILT).get(corner, []):
            for case in group:
                print(f"  FAIL {case.key}: {cell} is not built at {corner}{source}")
            failures += len(group)
            continue
        if cell not in ((plain or {}) if on_plain else selection).get(corner, []):
            for case in group:
                print(f"  not judged {case.key}: {cell} at {corner}{source} lies outside this selection")
            continue

        # Check each case against the kit and the written grid
        library = project.library_path(root, corner, on_plain)
        try:
            if not library.is_file():
                raise UnseenError(f"{library.relative_to(root)} is missing")
            kit = KitLibrary.load(project.kit_path(corner))
            tables, _ = written_tables(library, cell)
            absent = left_out_tables(library).get(cell, {})
        except UNJUDGED as error:
            for case in group:
                print(f"  FAIL {case.key}: the case can't be judged: {error}")
            failures += len(group)
            continue
        sound = []
        for case in group:
            if case.arc in absent:
                try:
                    reason = left_out_reason(absent[case.arc])
                    if case_table(kit, case) in tables:
                        raise UnseenError(f"{library.relative_to(root)} writes {case.arc}, which its record "
                                          f"leaves out")
                except UNJUDGED as error:
                    print(f"  FAIL {case.key}: the case can't be judged: {error}")
                    failures += 1
                    continue
                print(f"  not judged {case.key}: the study left {case.arc} out of {library.relative_to(root)} "
                      f"({reason}), and the gate holds it to {left_out_key(corner, cell, case.arc, on_plain)}")
                results.append({"key": case.key, "corner": corner, "cell": cell, "arc": case.arc,
                                "plain": on_plain, "slews": list(case.slews), "found": case.found, "judged": False,
                                "reason": reason})
                if case.key in rows:
                    print(f"  FAIL {case.key}: the case is not judged, so remove its row from signoff/pending")
                    failures += 1
                continue
            try:
                inside_grid(case, tables.get(case_table(kit, case)), library)
                sound.append(case)
            except UNJUDGED as error:
                print(f"  FAIL {case.key}: the case can't be judged: {error}")
                failures += 1

        # Search and compare
        try:
            points = judge_cases(root, corner, cell, sound, library, on_plain) if sound else []
        except UNJUDGED as error:
            for case in sound:
                print(f"  FAIL {case.key}: the case can't be judged: {error}")
            failures += len(sound)
            continue

        # Hold each miss to its row
        for case, point in zip(sound, points):
            listed = case.key in rows
            results.append(dataclasses.asdict(point) | {"key": case.key, "corner": corner, "cell": cell,
                                                        "plain": on_plain, "found": case.found, "bound": point.bound,
                                                        "passed": point.passed, "listed": listed, "judged": True})
            line = (f"{case.arc} of {cell} at {corner}{source} at ({shown(case.slews)}) ns: library "
                    f"{point.library * 1e12:.2f} ps, direct {point.direct * 1e12:.2f} ps, error "
                    f"{point.error * 1e12:+.2f} ps against {point.bound * 1e12:.2f} ps")
            if point.passed and listed:
                print(f"  FAIL {line}, and it passes, so remove {case.key} from signoff/pending")
            elif point.passed:
                print(f"  pass {line}")
            elif listed:
                print(f"  missed {line}, and signoff/pending lists {case.key}")
            else:
                print(f"  FAIL {line}, and signoff/pending lacks {case.key}")
            failures += 1 if point.passed == listed else 0

    # Fail a row that names no case
    keys = {case.key for case in cases}
    for key in sorted(rows):
        if key.startswith(CASE_NAME + ":") and key not in keys:
            print(f"FAIL {key}: no case of {CASES} has this key, so remove its row from signoff/pending")
            failures += 1

    # Keep the results for the report
    record = root / CASE_RECORD
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps({"run": project.run_name(root), "cases": results}, indent=1))
    print(f"probe cases: {failures} failed")
    return failures
