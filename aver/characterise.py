"""Characterisation of one cell at one corner"""

import ast
import dataclasses
import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import jobs, measure, spice
from .flop import Flop
from .libwriter import CellModel, LeakageState, PinModel, TimingModel
from .plan import Cell, State, TimingGroup, plan_cell
from .stimulus import Thresholds, pin_source, vector_lines
from .table import Table

DELAY_TOLERANCE = 0.1e-12
CONSTRAINT_TOLERANCE = measure.STOP
# The corners' bilinear estimate missed the inner kit points of the sample libraries of d91c4ed by 46 ps at the median
CORNER_MISS = 50e-12
# An estimate over the kit's points missed by half its distance from the corners' one, in the same libraries
INTERPOLATED_SHARE = 0.5
# Aged searches start 50 ps either side of the fresh value at the kit's points, as the plan's Characterisation
# section sets
AGED_HALF_WIDTH = 50e-12
# Start every other aged point at the search's floor half-width. The plan's Characterisation section gives 2 ps,
# but a 3 ps floor halves to the stop in as many steps, and the decks refuse a narrower bracket.
AGED_CHANGE_HALF_WIDTH = measure.WARM_FLOOR
CAPACITANCE_SLEW_INDEX = 3
CAPACITANCE_WINDOW = 1e-9


class CharacteriseError(RuntimeError):
    pass


def plan_of(kit_cell):
    """The arc plan's view of a kit cell."""
    if kit_cell.ff is None:
        raise CharacteriseError(f"{kit_cell.name} has no ff group; latches are not built yet")
    ff = kit_cell.ff
    flop = Flop.from_group(ff.variables, {
        "clocked_on": ff.clocked_on, "next_state": ff.next_state, "clear": ff.clear,
        "preset": ff.preset, "clear_preset_var1": ff.clear_preset_var1})
    inputs = [pin.name for pin in kit_cell.pins.values() if pin.direction == "input"]
    outputs = {pin.name: pin.function for pin in kit_cell.pins.values() if pin.direction == "output"}
    timing = [TimingGroup(group.pin, group.related_pin, group.timing_type,
                          {kind: (tuple(grid.index_1), tuple(grid.index_2) if grid.index_2 is not None else ())
                           for kind, grid in group.tables.items()},
                          group.related_output_pin or "", group.violation_delay_degrade_pct)
              for group in kit_cell.timing]
    return Cell(kit_cell.name, inputs, outputs, flop, timing)


def thresholds_of(kit):
    limits = kit.thresholds
    return Thresholds(
        input_rise=limits.input_threshold_pct_rise / 100,
        input_fall=limits.input_threshold_pct_fall / 100,
        output_rise=limits.output_threshold_pct_rise / 100,
        output_fall=limits.output_threshold_pct_fall / 100,
        slew_lower_rise=limits.slew_lower_threshold_pct_rise / 100,
        slew_upper_rise=limits.slew_upper_threshold_pct_rise / 100,
        slew_lower_fall=limits.slew_lower_threshold_pct_fall / 100,
        slew_upper_fall=limits.slew_upper_threshold_pct_fall / 100,
        slew_derate=limits.slew_derate_from_library,
    )


def check_driver(kit):
    """The decks drive straight ramps, so the library's waveform must be one."""
    waveform = kit.driver_waveform
    for row in waveform.values:
        span = row[-1] - row[0]
        for voltage, time in zip(waveform.index_2, row):
            if abs(row[0] + voltage * span - time) > 1e-6 * span:
                raise CharacteriseError(f"{kit.path}: driver waveform {waveform.name} is not a straight ramp")


@dataclass
class CellResult:
    cell: str
    corner: str
    # arc name -> point -> (delay s, slew s, the delay's state label, the slew's state label)
    delays: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)  # arc name -> point -> (value s, state label, at floor)
    left_out: tuple = ()  # constraint arcs left out of the library, never characterised
    searches: dict = field(default_factory=dict)  # arc name -> state label -> point -> Search
    screens: dict = field(default_factory=dict)  # arc name -> state label -> point -> value
    bends: dict = field(default_factory=dict)  # arc name -> state label -> least slew at the ramp floor
    grids: dict = field(default_factory=dict)  # arc name -> (index_1, index_2) of the written table
    checks: dict = field(default_factory=dict)  # arc name -> state label -> point -> (skew, passed)
    capacitance: dict = field(default_factory=dict)  # pin -> (rise F, fall F)
    leakage: dict = field(default_factory=dict)  # when -> W
    transients: int = 0
    core_seconds: float = 0.0
    jobs: int = 0


def carried_states(values, tolerance):
    """States to measure at every point: the fewest that hold the largest value at each
    screened point within the tolerance. values maps a state to {point: value}."""
    states = list(values)
    if not states:
        raise CharacteriseError("no state to screen")
    points = list(values[states[0]])
    if any(set(values[state]) != set(points) for state in states):
        raise CharacteriseError("the screened states do not share their points")
    covers = {}
    for state in states:
        covers[state] = {point for point in points
                         if values[state][point] >= max(values[other][point] for other in states) - tolerance}
    chosen = []
    open_points = set(points)
    while open_points:
        best = max(states, key=lambda state: (len(covers[state] & open_points), -states.index(state)))
        chosen.append(best)
        open_points -= covers[best]
    return chosen


def carried_edges(delays, slews, tolerance):
    """States to measure at every point of a delay arc: those that hold the largest delay
    at some screened point and those that hold the largest slew, the delay's first."""
    chosen = carried_states(delays, tolerance)
    return chosen + [state for state in carried_states(slews, tolerance) if state not in chosen]


def worst_edges(edges_by_state):
    """Per point, the largest delay and the largest slew over the states, each table apart:
    {point: (delay, slew, delay's state, slew's state)}. edges_by_state maps a state to
    {point: (delay, slew)}."""
    points = [set(edges) for edges in edges_by_state.values()]
    if not points or any(own != points[0] for own in points):
        raise CharacteriseError("the measured states of a delay arc do not share their points")
    delays = largest({state: {point: edge[0] for point, edge in edges.items()}
                      for state, edges in edges_by_state.items()})
    slews = largest({state: {point: edge[1] for point, edge in edges.items()}
                     for state, edges in edges_by_state.items()})
    return {point: (delay, slews[point][0], state, slews[point][1]) for point, (delay, state) in delays.items()}


def largest(values_by_state):
    """Per point, the state with the largest value: {point: (value, state)}."""
    merged = {}
    for state, values in values_by_state.items():
        for point, value in values.items():
            if point not in merged or value > merged[point][0]:
                merged[point] = (value, state)
    return merged


def corner_estimate(arc, corner_values, points):
    """Bilinear estimates at inner points from the four corner values of a table."""
    first_1, last_1 = arc.index_1[0], arc.index_1[-1]
    first_2, last_2 = arc.index_2[0], arc.index_2[-1]
    last_i, last_j = len(arc.index_1) - 1, len(arc.index_2) - 1
    estimates = {}
    for i, j in points:
        u = (arc.index_1[i] - first_1) / (last_1 - first_1)
        v = (arc.index_2[j] - first_2) / (last_2 - first_2)
        estimates[(i, j)] = ((1 - u) * (1 - v) * corner_values[(0, 0)] + (1 - u) * v * corner_values[(0, last_j)]
                             + u * (1 - v) * corner_values[(last_i, 0)] + u * v * corner_values[(last_i, last_j)])
    return estimates


def first_states(arcs, chosen=None):
    """The state that each arc's corner searches start from, {arc name: state number}: the
    one that chosen names, or the first whose output switches."""
    chosen = chosen or {}
    return {arc.name: chosen[arc.name] if arc.name in chosen
            else next((n for n, state in enumerate(arc.states) if state.criterion == "switch"), 0)
            for arc in arcs}


def state_offsets(offsets, arc, number, points):
    """A state's pass-fail offsets at points from offsets, {arc name: {state number: {point:
    offset}}}, or None where it lacks one of them."""
    own = (offsets or {}).get(arc.name, {}).get(number, {})
    if not all(point in own for point in points):
        return None
    return {point: own[point] for point in points}


def kit_lines(arc, kit_grid):
    """The rows and columns of an arc's grid that hold the kit's own values."""
    kit_1, kit_2 = kit_grid
    rows = [i for i, value in enumerate(arc.index_1) if on_grid(value, kit_1)]
    columns = [j for j, value in enumerate(arc.index_2) if on_grid(value, kit_2)]
    return rows, columns


def kit_points(arc, kit_grid):
    """The points of an arc's grid that lie on the kit's grid, corners included."""
    rows, columns = kit_lines(arc, kit_grid)
    if not arc.index_2:
        return [(i, None) for i in rows]
    return [(i, j) for i in rows for j in columns]


def inner_passes(arc, kit_grid, split=False):
    """A table's inner points in two passes: those on the kit's grid, then those that a
    refined grid adds. A table on one axis takes every inner point in the first, unless
    split, which an aged corner sets since its added points start from the kit's."""
    inner = [point for point in arc.points() if point not in arc.corners()]
    if not arc.index_2 and not split:
        return inner, []
    on_kit = kit_points(arc, kit_grid)
    first = [point for point in inner if point in on_kit]
    return first, [point for point in inner if point not in first]


def grid_estimate(arc, values, rows, columns, points):
    """Bilinear estimates at points inside the cells of the part grid rows x columns,
    at every point of which values holds a value."""
    table = Table([arc.index_1[i] for i in rows], [arc.index_2[j] for j in columns],
                  [[values[(i, j)] for j in columns] for i in rows])
    return {(i, j): table.lookup(arc.index_1[i], arc.index_2[j]) for i, j in points}


def refined_estimates(arc, values, rows, columns, points):
    """Centres and half-widths of the warm brackets at the points that a refined grid adds.

    values holds the limits at the kit's grid points, rows x columns. The centre
    interpolates over all of them, and its expected miss is a share of its distance
    from the estimate of the table's corners alone. Returns ({point: centre},
    {point: half-width}).
    """
    centres = grid_estimate(arc, values, rows, columns, points)
    corners = grid_estimate(arc, values, [rows[0], rows[-1]], [columns[0], columns[-1]], points)
    widths = {point: measure.half_width(INTERPOLATED_SHARE * abs(centres[point] - corners[point]))
              for point in points}
    return centres, widths


def fresh_value(arc, table, point, between=False):
    """The fresh base corner's value in seconds at a point of an aged table, from its
    Table. The table must hold the point's slews, unless between lets a slew fall
    between its points, as a pulse-width bend may."""
    slews = slews_of(arc, point)
    indices = [index for index in (table.index_1, table.index_2) if index is not None]
    if len(indices) != len(slews):
        raise CharacteriseError(f"{arc.name}: the fresh table has {len(indices)} axes, the aged one {len(slews)}")
    if not between and not all(on_grid(slew, index) for slew, index in zip(slews, indices)):
        raise CharacteriseError(f"{arc.name}: the fresh table holds no value at {slews} ns")
    return table.lookup(*slews)


def ageing_change(arc, fresh, aged, kit_grid):
    """The ageing change, aged less fresh, at the kit's points of an aged table, as a
    Table in seconds on those points. aged maps every kit point to its aged value."""
    rows, columns = kit_lines(arc, kit_grid)
    points = kit_points(arc, kit_grid)
    missing = [point for point in points if point not in aged]
    if missing:
        raise CharacteriseError(f"{arc.name}: no aged value at the kit's points {missing} to take the change from")
    garbled = [point for point in points if not math.isfinite(aged[point])]
    if garbled:
        raise CharacteriseError(f"{arc.name}: the aged values at {garbled} are not finite")
    change = {point: aged[point] - fresh_value(arc, fresh, point) for point in points}
    if not arc.index_2:
        return Table([arc.index_1[i] for i in rows], None, [change[(i, None)] for i in rows])
    return Table([arc.index_1[i] for i in rows], [arc.index_2[j] for j in columns],
                 [[change[(i, j)] for j in columns] for i in rows])


def aged_brackets(arc, fresh, kit_grid, points, aged=None):
    """Centres and half-widths of an aged table's first searches at points.

    fresh is the base corner's Table in seconds. A point on the kit's grid starts
    AGED_HALF_WIDTH either side of the fresh value there. Any other point starts
    AGED_CHANGE_HALF_WIDTH either side of the fresh value plus the ageing change
    interpolated over the kit's points, each of which aged, {point: value}, must
    hold. A one-axis table may look up a point that the fresh table does not hold,
    such as its bend. Returns ({point: centre}, {point: half-width}).
    """
    on_kit = kit_points(arc, kit_grid)
    centres, widths = {}, {}
    change = None
    for point in points:
        if point in on_kit:
            centres[point], widths[point] = fresh_value(arc, fresh, point), AGED_HALF_WIDTH
            continue
        if change is None:
            change = ageing_change(arc, fresh, aged or {}, kit_grid)
        centres[point] = (fresh_value(arc, fresh, point, between=not arc.index_2)
                          + change.lookup(*slews_of(arc, point)))
        widths[point] = AGED_CHANGE_HALF_WIDTH
    return centres, widths


def corner_largest(arc, by_state):
    """The largest limit of every state at each corner of a table, and the pass-fail
    limit of the state that holds it, as ({point: value}, {point: pass-fail}).
    by_state maps a state number to {point: Search}."""
    found = largest({number: {point: search.value for point, search in by_point.items() if point in arc.corners()}
                     for number, by_point in by_state.items()})
    return ({point: value for point, (value, _) in found.items()},
            {point: by_state[number][point].pass_fail for point, (_, number) in found.items()})


def pass_fail_offsets(values, pass_fail):
    """The offset of each pass-fail limit below its pushout limit, {point: seconds}."""
    return {point: values[point] - pass_fail[point] for point in pass_fail}


def known_limits(arc, by_state, number):
    """A state's limits at the points that it was searched at, over the largest limits at
    the table's corners, as ({point: value}, {point: pass-fail})."""
    values, pass_fail = corner_largest(arc, by_state)
    own = by_state[number]
    return (values | {point: search.value for point, search in own.items()},
            pass_fail | {point: search.pass_fail for point, search in own.items()})


def widest(bends):
    """Per arc, the largest of its states' bends: [(arc, slew)] in the order first seen."""
    found = {}
    for arc, slew in bends:
        if arc.name not in found or slew > found[arc.name][1]:
            found[arc.name] = (arc, slew)
    return list(found.values())


def slews_of(arc, point):
    """The slews in library units of a point of an arc's grid."""
    i, j = point
    return (arc.index_1[i],) if j is None else (arc.index_1[i], arc.index_2[j])


def fresh_tables(summary):
    """{arc name: Table in seconds} of the constraint tables in a fresh corner's record of
    one cell, as study.summary writes it."""
    tables = {}
    for name, by_point in summary["constraints"].items():
        index_1, index_2 = (tuple(float(value) for value in index) for index in summary["grids"][name])
        values = {}
        for key, entry in by_point.items():
            i, j = ast.literal_eval(key)
            values[(i, j)] = float(entry[0])
        if index_2:
            rows = [[values[(i, j)] for j in range(len(index_2))] for i in range(len(index_1))]
            tables[name] = Table(index_1, index_2, rows)
        else:
            tables[name] = Table(index_1, None, [values[(i, None)] for i in range(len(index_1))])
    return tables


def on_grid(slew, index):
    """Whether a slew is one of an index's values, to within rounding."""
    return any(abs(slew - value) <= 1e-9 * abs(value) for value in index)


def insert_slew(arc, slew, tables):
    """Insert a slew into a one-axis table's grid and move along the later points of
    each table, a dict of {key: {point: value}}; returns the new point, or None where
    the slew is a grid point already."""
    if arc.index_2:
        raise CharacteriseError(f"{arc.name}: a bend belongs to a one-axis table")
    if on_grid(slew, arc.index_1):
        return None
    position = sum(1 for value in arc.index_1 if value < slew)
    arc.index_1 = tuple(sorted(arc.index_1 + (slew,)))
    for table in tables:
        for key, by_point in table.items():
            table[key] = {(i + (1 if i >= position else 0), j): value for (i, j), value in by_point.items()}
    return (position, None)


def refined(arcs, grids):
    """The arcs with the refined grids of {arc name: (index_1, index_2)} in place of the kit's.

    A refined grid keeps every kit value and adds points inside it; anything else fails.
    """
    names = {arc.name for arc in arcs}
    unknown = sorted(set(grids) - names)
    if unknown:
        raise CharacteriseError(f"refined grids name arcs that the cell does not have: {', '.join(unknown)}")
    for arc in arcs:
        if arc.name not in grids:
            continue
        index_1, index_2 = (tuple(float(value) for value in index) for index in grids[arc.name])
        for kit_index, index, axis in ((arc.index_1, index_1, "index_1"), (arc.index_2, index_2, "index_2")):
            if list(index) != sorted(set(index)):
                raise CharacteriseError(f"{arc.name}: the refined {axis} {index} is not strictly rising")
            if index and not kit_index:
                raise CharacteriseError(f"{arc.name}: the kit's table has no {axis} to refine")
            if kit_index and (not on_grid(index[0], kit_index[:1]) or not on_grid(index[-1], kit_index[-1:])
                              or not all(on_grid(value, index) for value in kit_index)):
                raise CharacteriseError(f"{arc.name}: the refined {axis} {index} does not keep the kit's "
                                        f"{kit_index} with the same ends")
        arc.index_1, arc.index_2 = index_1, index_2
    return arcs


def parked_twin(arc, number):
    """The number of the parked state with the same levels and stored value."""
    parked = dataclasses.replace(arc.states[number], history="parked")
    if parked not in arc.states:
        raise CharacteriseError(f"{arc.name}: {arc.states[number].label()} has no parked twin")
    return arc.states.index(parked)


def state_key(state):
    return (state.levels, state.stored, state.history)


def when_state(cell, when):
    """The input levels and stored value of a leakage condition such as "RESET_B&!CLK&D&Q"."""
    literals = [literal.strip() for literal in when.split("&")]
    levels = {}
    outputs = {}
    for literal in literals:
        name = literal.lstrip("!")
        value = 0 if literal.startswith("!") else 1
        if name in cell.inputs:
            levels[name] = value
        elif name in cell.outputs:
            outputs[name] = value
        else:
            raise CharacteriseError(f"leakage condition {when!r} names {name}, which is no pin")
    if set(levels) != set(cell.inputs):
        raise CharacteriseError(f"leakage condition {when!r} leaves inputs open")
    stored_values = [stored for stored in (0, 1)
                     if all(cell.flop.output(cell.outputs[pin], stored) == value for pin, value in outputs.items())]
    forced = cell.flop.forced(levels)
    if forced is not None:
        stored_values = [stored for stored in stored_values if stored == forced]
    if len(stored_values) != 1:
        raise CharacteriseError(f"leakage condition {when!r} does not fix the stored state")
    stored = stored_values[0]
    output = next(iter(cell.outputs))
    start = cell.flop.output(cell.outputs[output], stored)
    return State(tuple(sorted(levels.items())), stored, start, start, "hold")


def every_state(cell):
    """Every legal input state and stored value, for the capacitance runs."""
    output = next(iter(cell.outputs))
    states = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        levels = dict(zip(cell.inputs, values))
        for stored in (0, 1):
            forced = cell.flop.forced(levels)
            if forced is not None and forced != stored:
                continue
            start = cell.flop.output(cell.outputs[output], stored)
            states.append(State(tuple(sorted(levels.items())), stored, start, start, "hold"))
    return states


class Characteriser:
    """Runs every job of one cell at one corner and gathers the tables."""

    def __init__(self, kit, kit_cell, corner, netlist, root, ports, models="", folder=None, grids=None,
                 shift=None, left_out=()):
        self.kit = kit
        self.kit_cell = kit_cell
        self.cell = plan_of(kit_cell)
        self.corner = corner
        self.netlist = Path(netlist).resolve()
        self.root = Path(root)
        self.folder = Path(folder) if folder else self.root / "build" / "runs" / corner.name / kit_cell.name
        check_driver(kit)
        arcs = plan_cell(self.cell)
        self.kit_grids = {arc.name: (arc.index_1, arc.index_2) for arc in arcs}

        # Drop the tables left out of the library, which are never written
        unknown = sorted(set(left_out) - {arc.name for arc in arcs if arc.kind != "delay"})
        if unknown:
            raise CharacteriseError(f"{kit_cell.name} has no constraint table {', '.join(unknown)} to leave out")
        self.left_out = {arc.name: arc for arc in arcs if arc.name in left_out}
        self.arcs = refined([arc for arc in arcs if arc.name not in left_out],
                            {name: grid for name, grid in (grids or {}).items() if name not in left_out})
        delay_loads = [arc.index_2[0] for arc in self.arcs if arc.kind == "delay"]
        self.setting = measure.Setting(
            cell=self.cell,
            netlist=str(self.netlist),
            ports=ports,
            corner=corner,
            thresholds=thresholds_of(kit),
            driver=kit.driver_waveform,
            time_unit=kit.units.time.scale,
            capacitance_unit=kit.units.capacitive_load.scale,
            constraint_load=min(delay_loads),
            models=models,
            shift=shift,
        )
        # Set by the study for an aged corner: {arc name: Table in seconds} of its base corner, and
        # from the base corner's record the gaps of its other states above the first at the table
        # corners and every state's pass-fail offsets at the kit's points, as corner_limits takes them
        self.fresh = None
        self.gaps = None
        self.offsets = None
        self.result = CellResult(kit_cell.name, corner.name, left_out=tuple(sorted(self.left_out)))
        self.nodes = {}
        self.folders = []
        # Other runs' folders of the same cell and netlist, whose finished jobs this one may take
        self.shared = ()

    def job(self, name, deck, scripts, outputs=(), weight=1):
        folder = self.folder / name
        self.folders.append(folder)
        return jobs.Job(name, folder, deck, scripts, inputs=(self.netlist,), outputs=outputs, weight=weight,
                        shared=tuple(Path(other) / name for other in self.shared), root=self.root)

    def run(self, batch, label):
        records = jobs.run_all(batch, f"{self.kit_cell.name} {self.corner.name} {label}")
        self.result.jobs += len(batch)
        for found in records.values():
            self.result.transients += jobs.transients(found)
        return records

    # states
    def started_states(self):
        """Every state that some run starts from, once each, as (state, output pin)."""
        output = next(iter(self.cell.outputs))
        wanted = {}
        for arc in self.arcs:
            for state in arc.states:
                wanted.setdefault(state_key(state), (state, arc.output))
        for state in every_state(self.cell):
            wanted.setdefault(state_key(state), (state, output))
        for when in self.kit_cell.leakage_when:
            state = when_state(self.cell, when)
            wanted.setdefault(state_key(state), (state, output))
        return list(wanted.values())

    def find_states(self):
        listed = self.started_states()
        deck, scripts = measure.state_deck(self.setting, listed)
        outputs = tuple(f"state_{number}.nodes" for number in range(len(listed)))
        job = self.job("states", deck, scripts, outputs)
        records = self.run([job], "states")[job.name]
        found = measure.read_states(records, job.folder, listed)
        for (state, _), text in zip(listed, found):
            self.nodes[state_key(state)] = text
        self.find_window()

    def find_window(self):
        """Size every later trial's window on the cell's slowest output edge, probed at the
        first point of each delay arc in each of its states with a long window."""
        probes = []
        for arc in self.arcs:
            if arc.kind != "delay":
                continue
            for number, state in enumerate(arc.states):
                deck, scripts = measure.delay_deck(self.setting, arc, state, self.nodes[state_key(state)], [(0, 0)],
                                                   window=measure.PROBE_WINDOW)
                probes.append((arc, number, self.job(f"{arc.name}.s{number}.window", deck, scripts)))
        records = self.run([job for _, _, job in probes], "window probes")
        edges = [measure.read_delays(records[job.name], arc, arc.states[number], [(0, 0)])[(0, 0)]
                 for arc, number, job in probes]
        self.setting.window_floor = measure.settle_window(edges)
        chosen = self.setting.constraint_window()
        print(f"  {self.kit_cell.name} {self.corner.name}: slowest probed edge sets a floor of "
              f"{self.setting.window_floor * 1e12:.0f} ps, so constraint trials run {chosen * 1e12:.0f} ps past "
              f"their last edge", flush=True)

    # delays
    def delay_job(self, arc, number, state, points, tag):
        deck, scripts = measure.delay_deck(self.setting, arc, state, self.nodes[state_key(state)], points)
        return self.job(f"{arc.name}.s{number}.{tag}", deck, scripts, weight=len(points))

    def delays(self):
        screens, tables = [], []
        for arc in self.arcs:
            if arc.kind != "delay":
                continue
            if len(arc.states) == 1:
                tables.append((arc, 0, self.delay_job(arc, 0, arc.states[0], arc.points(), "table")))
            else:
                for number, state in enumerate(arc.states):
                    screens.append((arc, number, self.delay_job(arc, number, state, arc.corners(), "screen")))
        records = self.run([job for _, _, job in screens + tables], "delay screens and single-state tables")

        carried = {}
        for arc in self.arcs:
            if arc.kind != "delay" or len(arc.states) == 1:
                continue
            values, slews = {}, {}
            for screened_arc, number, job in screens:
                if screened_arc is arc:
                    found = measure.read_delays(records[job.name], arc, arc.states[number], arc.corners())
                    values[number] = {point: found[point][0] for point in found}
                    slews[number] = {point: found[point][1] for point in found}
            self.result.screens[arc.name] = {arc.states[n].label(): v for n, v in values.items()}
            carried[arc.name] = carried_edges(values, slews, DELAY_TOLERANCE)
            for number in carried[arc.name]:
                tables.append((arc, number, self.delay_job(arc, number, arc.states[number], arc.points(), "table")))
        more = [job for arc, number, job in tables if arc.name in carried]
        records.update(self.run(more, "delay tables of the slowest states"))

        # Take the largest delay and the largest slew at each point, each from its own state
        for arc in self.arcs:
            if arc.kind != "delay":
                continue
            edges = {}
            for table_arc, number, job in tables:
                if table_arc is arc:
                    edges[number] = measure.read_delays(records[job.name], arc, arc.states[number], arc.points())
            self.result.delays[arc.name] = {
                point: (delay, slew, arc.states[by_delay].label(), arc.states[by_slew].label())
                for point, (delay, slew, by_delay, by_slew) in worst_edges(edges).items()}

    # constraints
    def constraint_job(self, arc, number, state, points, tag, warm=None, pass_fail=None, widths=None):
        deck, scripts = measure.constraint_deck(self.setting, arc, state, self.nodes[state_key(state)], points,
                                                warm=warm, pass_fail=pass_fail, widths=widths)
        return self.job(f"{arc.name}.s{number}.{tag}", deck, scripts, weight=len(points))

    def twin_entry(self, arc, number, twin, points, tag, searched):
        """A clocked state's searches at points, each around its parked twin's limit."""
        warm = {point: searched[arc.name][twin][point].value for point in points}
        pass_fail = {point: warm[point] - searched[arc.name][twin][point].pass_fail for point in points}
        return (arc, number, points,
                self.constraint_job(arc, number, arc.states[number], points, tag, warm, pass_fail))

    def sweep_job(self, arc, number, state, skews, tag):
        deck, scripts = measure.sweep_deck(self.setting, arc, state, self.nodes[state_key(state)], skews)
        return self.job(f"{arc.name}.s{number}.{tag}", deck, scripts)

    def corner_limits(self, arcs, everywhere=False, warm=None, points=None, widths=None, first=None,
                      pass_fail=None, gaps=None, offsets=None):
        """Each state's limit at the corners of each table, where it needs more than the first.

        One parked state is searched at the corners, or the state that first, {arc name:
        state number}, names. Every other state, the clocked ones included, is then
        tried once at that limit: where it passes, its own limit is no larger, and where
        it fails, it is searched there too. With everywhere, every point of each table
        is taken as a corner, and points, {arc name: [point]}, takes the listed points of
        an arc instead. warm, {arc name: {point: centre}}, starts the first state's
        searches of those arcs warm, with the half-widths of widths, {arc name: {point:
        half-width}}, and pass_fail, {arc name: {point: offset}}, centres their pass-fail
        brackets that far below the pushout limit. A state that fails the first state's
        limit is searched around that limit, at the floor half-width, or where gaps,
        {arc name: {state number: ({point: gap}, {point: half-width})}}, gives a gap above
        it, around the limit plus the gap with its half-width. offsets, {arc name: {state
        number: {point: offset}}}, centres the pass-fail brackets of a state's searches
        where pass_fail gives none; a state that fails the first state's limit without one
        takes the first state's offset there. Returns {arc name: {state number: {point:
        Search}}}.
        """
        def corners(arc):
            if points is not None and arc.name in points:
                return list(points[arc.name])
            return arc.points() if everywhere else arc.corners()

        first = first_states(arcs, first)
        searched = {arc.name: {number: {} for number in range(len(arc.states))} for arc in arcs}

        batch = []
        for arc in arcs:
            number = first[arc.name]
            own = (pass_fail or {}).get(arc.name) or state_offsets(offsets, arc, number, corners(arc))
            batch.append((arc, number, corners(arc),
                          self.constraint_job(arc, number, arc.states[number], corners(arc), "corners",
                                              (warm or {}).get(arc.name), own, (widths or {}).get(arc.name))))
        self.read_constraint_batch(batch, "constraints at the corners of each table", searched)

        checks = []
        for arc in arcs:
            limits = {point: search.value for point, search in searched[arc.name][first[arc.name]].items()}
            for number, state in enumerate(arc.states):
                if number != first[arc.name]:
                    skews = {point: [limits[point]] for point in corners(arc)}
                    checks.append((arc, number, skews, self.sweep_job(arc, number, state, skews, "check")))
        records = self.run([entry[-1] for entry in checks], "other states at the corner limits")
        batch = []
        for arc, number, skews, job in checks:
            state = arc.states[number]
            found = measure.read_sweep(records[job.name], arc, skews, f"{arc.name} from {state.label()}")
            self.result.checks.setdefault(arc.name, {})[state.label()] = {
                point: pairs[0] for point, pairs in found.items()}
            failing = [point for point, pairs in found.items() if not pairs[0][1]]
            if failing:
                warm = {point: skews[point][0] for point in failing}
                pass_fail = {point: searched[arc.name][first[arc.name]][point].value
                             - searched[arc.name][first[arc.name]][point].pass_fail for point in failing}
                pass_fail |= state_offsets(offsets, arc, number, failing) or {}
                widths = {}
                above, half_widths = (gaps or {}).get(arc.name, {}).get(number, ({}, {}))
                for point in failing:
                    if above.get(point, 0.0) > 0:
                        warm[point] += above[point]
                        widths[point] = half_widths[point]
                batch.append((arc, number, failing,
                              self.constraint_job(arc, number, state, failing, "worse", warm, pass_fail,
                                                  widths or None)))
        self.read_constraint_batch(batch, "states that need more at a corner", searched)
        return searched

    def constraints(self):
        """The largest requirement over every state and history at every point of each table.

        After the corner limits, the states that hold the largest limit at some corner
        are searched at the inner points in two passes. On a two-axis table, the inner
        points on the kit's grid start from a bracket around the bilinear estimate from
        the corners, and the points that a refined grid adds then start from a narrower
        one around the interpolation over the kit's grid points. A kept clocked state
        whose parked twin is kept too follows each pass a batch later, from a bracket at
        the floor around the twin's limits. Beside the first pass, a pulse-width table's
        bend is searched, and the kept states are then searched at that new grid point.

        At an aged corner, the searches at the kit's points, corners included, start 50 ps
        either side of the fresh value, on one axis as on two. A kept state's searches at
        every other point, a bend included, start at the floor around the fresh value
        plus the ageing change that its limits at the kit's points give. A state that
        fails the first state's limit at a corner starts that far above it that its gap in
        the fresh base corner's record gives, and the pass-fail searches at the kit's
        points start from the offsets of that record. The clocked twins keep their rule.
        """
        arcs = [arc for arc in self.arcs if arc.kind != "delay"]
        aged = self.fresh is not None
        fresh_warm, fresh_widths = self.fresh_brackets(arcs)
        searched = self.corner_limits(arcs, warm=fresh_warm, widths=fresh_widths, gaps=self.gaps,
                                      offsets=self.offsets)

        # Search the inner points on the kit's grid, and the bends
        batch = []
        twins = []
        bends = []
        kept = {}
        passes = {}
        for arc in arcs:
            values = {number: {point: by_point[point].value if point in by_point else float("-inf")
                               for point in arc.corners()}
                      for number, by_point in searched[arc.name].items()}
            keep = carried_states(values, CONSTRAINT_TOLERANCE)
            kept[arc.name] = keep
            bends += self.bend_jobs(arc, keep, searched[arc.name])
            self.result.screens[arc.name] = {arc.states[n].label(): {point: (v if v > float("-inf") else None)
                                                                     for point, v in values[n].items()}
                                             for n in values}
            on_kit, added = passes[arc.name] = inner_passes(arc, self.kit_grids[arc.name], split=aged)
            for number in keep:
                if not on_kit:
                    continue
                twin = parked_twin(arc, number)
                if twin != number and twin in keep:
                    twins.append((arc, number, twin))
                    continue
                warm = widths = pass_fail = None
                if arc.index_2:
                    merged, merged_pass_fail = corner_largest(arc, searched[arc.name])
                    pass_fail = (state_offsets(self.offsets, arc, number, on_kit)
                                 or corner_estimate(arc, pass_fail_offsets(merged, merged_pass_fail), on_kit))
                if aged:
                    warm, widths = fresh_warm[arc.name], fresh_widths[arc.name]
                elif arc.index_2:
                    warm = corner_estimate(arc, merged, on_kit)
                    widths = {point: measure.half_width(CORNER_MISS) for point in on_kit}
                batch.append((arc, number, on_kit,
                              self.constraint_job(arc, number, arc.states[number], on_kit, "kit.inner", warm,
                                                  pass_fail, widths)))
        records = self.run([entry[-1] for entry in batch] + [entry[-1] for entry in bends],
                           "worst states at the inner points on the kit's grid, and pulse-width bends")
        self.read_constraint_records(batch, records, searched)

        # Search the points that the refined grids add, from the kit's points around them
        first_pass = batch
        batch = []
        for arc, number, _, _ in first_pass:
            added = passes[arc.name][1]
            if not added:
                continue
            known, known_pass_fail = known_limits(arc, searched[arc.name], number)
            rows, columns = kit_lines(arc, self.kit_grids[arc.name])
            pass_fail = (grid_estimate(arc, pass_fail_offsets(known, known_pass_fail), rows, columns, added)
                         if arc.index_2 else None)
            if aged:
                warm, widths = self.added_brackets(arc, number, added, searched)
            else:
                warm, widths = refined_estimates(arc, known, rows, columns, added)
            batch.append((arc, number, added,
                          self.constraint_job(arc, number, arc.states[number], added, "refined.inner", warm,
                                              pass_fail, widths)))
        batch += [self.twin_entry(arc, number, twin, passes[arc.name][0], "kit.inner", searched)
                  for arc, number, twin in twins]
        self.read_constraint_batch(batch, "worst states at the points that the refined grids add, and clocked "
                                          "states at the kit's inner points", searched)

        # Search the clocked states at the added points, and every kept state at the bends
        batch = [self.twin_entry(arc, number, twin, passes[arc.name][1], "refined.inner", searched)
                 for arc, number, twin in twins if passes[arc.name][1]]
        for arc, slew in self.read_bends(bends, records):
            point = self.add_grid_point(arc, slew, searched[arc.name])
            if point is None:
                continue
            for number in kept[arc.name]:
                warm = widths = None
                if aged:
                    warm, widths = self.added_brackets(arc, number, [point], searched)
                batch.append((arc, number, [point],
                              self.constraint_job(arc, number, arc.states[number], [point], "bend", warm,
                                                  widths=widths)))
        self.read_constraint_batch(batch, "clocked states at the points that the refined grids add, and pulse "
                                          "widths at their bends", searched)

        for arc in arcs:
            by_state = {number: {point: search.value for point, search in by_point.items()}
                        for number, by_point in searched[arc.name].items() if by_point}
            merged = largest(by_state)
            if set(merged) != set(arc.points()):
                raise CharacteriseError(f"{arc.name}: points {sorted(set(arc.points()) - set(merged))} unsearched")
            self.result.constraints[arc.name] = {
                point: (value, arc.states[number].label(), searched[arc.name][number][point].at_floor)
                for point, (value, number) in merged.items()}
            self.result.searches[arc.name] = {arc.states[number].label(): by_point
                                              for number, by_point in searched[arc.name].items() if by_point}

    def fresh_table(self, arc):
        """The fresh base corner's Table of an arc of an aged corner."""
        table = self.fresh.get(arc.name)
        if table is None:
            raise CharacteriseError(f"{self.kit_cell.name} at {self.corner.name}: the fresh base corner has no "
                                    f"{arc.name} table to start from")
        return table

    def fresh_brackets(self, arcs):
        """Centres and half-widths of the first searches at the kit's points of each table
        of an aged corner, corners included: the fresh base corner's value there, 50 ps
        either side. A fresh corner starts cold and returns (None, None)."""
        if self.fresh is None:
            return None, None
        warm, widths = {}, {}
        for arc in arcs:
            grid = self.kit_grids[arc.name]
            warm[arc.name], widths[arc.name] = aged_brackets(arc, self.fresh_table(arc), grid, kit_points(arc, grid))
        return warm, widths

    def added_brackets(self, arc, number, points, searched):
        """Centres and half-widths of a state's first searches at the points of an aged
        table off the kit's grid, from its limits at the kit's points."""
        known, _ = known_limits(arc, searched[arc.name], number)
        return aged_brackets(arc, self.fresh_table(arc), self.kit_grids[arc.name], points, known)

    def read_constraint_batch(self, batch, label, searched):
        self.read_constraint_records(batch, self.run([entry[-1] for entry in batch], label), searched)

    def read_constraint_records(self, batch, records, searched):
        for arc, number, points, job in batch:
            found = measure.read_searches(records[job.name], arc, arc.states[number], points)
            searched[arc.name][number].update(found)

    # pulse-width bends
    def bend_jobs(self, arc, keep, searched):
        """A bend search for each kept state that needs more than its ramp floor at the
        first slew, where every searched state works at the floor at the last slew."""
        if arc.kind != "pulse":
            return []
        first, last = arc.corners()
        at_last = [by_point[last] for by_point in searched.values() if last in by_point]
        if not at_last or not all(search.at_floor for search in at_last):
            return []
        found = []
        for number in keep:
            search = searched[number].get(first)
            if search is None or search.at_floor:
                continue
            state = arc.states[number]
            deck, scripts = measure.bend_deck(self.setting, arc, state, self.nodes[state_key(state)],
                                              arc.index_1[0], arc.index_1[-1])
            found.append((arc, number, self.job(f"{arc.name}.s{number}.bend_search", deck, scripts)))
        return found

    def read_bends(self, bends, records):
        """The bend of each table, the largest over its states, as (arc, slew) pairs."""
        found = []
        for arc, number, job in bends:
            state = arc.states[number]
            bend = measure.read_bend(records[job.name], arc, state, self.setting, arc.index_1[0], arc.index_1[-1])
            self.result.bends.setdefault(arc.name, {})[state.label()] = bend.slew
            found.append((arc, bend.slew))
        return widest(found)

    def add_grid_point(self, arc, slew, searched):
        """Insert a bend into a table, moving the points after it in every record of the arc."""
        tables = [searched] + [table[arc.name] for table in (self.result.screens, self.result.checks)
                               if arc.name in table]
        return insert_slew(arc, slew, tables)

    # capacitance and leakage
    def capacitance_jobs(self):
        slews = [arc.index_1 for arc in self.arcs if arc.kind == "delay"][0]
        slew = slews[min(CAPACITANCE_SLEW_INDEX, len(slews) - 1)]
        ramp = self.setting.ramp(slew)
        batch = []
        for number, state in enumerate(every_state(self.cell)):
            levels = dict(state.levels)
            blocks = [f"let ramp = {spice.number(ramp)}",
                      f"let window = {spice.number(CAPACITANCE_WINDOW)}",
                      f"let tmax = {spice.number(min(ramp / measure.EDGE_STEPS, measure.STEP_CAP))}"]
            scripts = {}
            for pin in self.cell.inputs:
                lines = []
                for other in self.cell.inputs:
                    level = levels[other] * self.corner.vdd
                    points = [("0", spice.number(level))]
                    if other == pin:
                        points += [("anchor - ramp / 2", spice.number(level)),
                                   ("anchor + ramp / 2", spice.number((1 - levels[other]) * self.corner.vdd))]
                    lines += vector_lines(other, points)
                edge = "fall" if levels[pin] else "rise"
                name = f"charge_{pin.lower()}"
                scripts[name] = spice.render(spice.template("capacitance"), pin=pin, edge=edge,
                                             state=state.label(), stimulus="\n".join(lines),
                                             source=pin_source(pin))
                blocks.append(name)
            title = f"capacitance of {self.cell.name} at {self.corner.name} from {state.label()}"
            deck = self.setting.circuit(title, next(iter(self.cell.outputs)), self.setting.load(),
                                        self.nodes[state_key(state)])
            batch.append((state, self.job(f"capacitance.s{number}", deck + measure.control(self.setting, "\n".join(blocks)), scripts)))
        return batch

    def leakage_jobs(self):
        batch = []
        output = next(iter(self.cell.outputs))
        for number, when in enumerate(self.kit_cell.leakage_when):
            state = when_state(self.cell, when)
            levels = dict(state.levels)
            sources = "\n".join(f"{pin_source(pin)} {pin.lower()} 0 {spice.number(levels[pin] * self.corner.vdd)}"
                                for pin in self.cell.inputs)
            terms = [f"{spice.number(self.corner.vdd)} * i(vvpwr)", f"{spice.number(self.corner.vdd)} * i(vvpb)"]
            terms += [f"{spice.number(levels[pin] * self.corner.vdd)} * i({pin_source(pin)})"
                      for pin in self.cell.inputs if levels[pin]]
            deck = spice.render(
                spice.template("leakage.sp"),
                title=f"leakage of {self.cell.name} at {self.corner.name} when {when}",
                models=self.setting.models or spice.model_lines(self.corner.process),
                netlist=str(self.netlist), temp=spice.number(self.corner.temp),
                vdd=spice.number(self.corner.vdd), sources=sources,
                ports=" ".join(port.lower() for port in self.setting.ports), cell=self.cell.name,
                nodesets=self.nodes[state_key(state)], power=f"-({' + '.join(terms)})",
                output=output.lower(),
                shift=measure.shift_lines(self.setting.shift) if self.setting.shift is not None else "")
            batch.append((when, state, self.job(f"leakage.s{number}", deck, {})))
        return batch

    def capacitance_and_leakage(self):
        capacitance = self.capacitance_jobs()
        leakage = self.leakage_jobs()
        records = self.run([job for _, job in capacitance] + [job for _, _, job in leakage],
                           "capacitance and leakage")
        rises = {pin: [] for pin in self.cell.inputs}
        falls = {pin: [] for pin in self.cell.inputs}
        for state, job in capacitance:
            found = [record for record in records[job.name] if record["record"] == "capacitance"]
            if len(found) != len(self.cell.inputs):
                raise CharacteriseError(f"{job.folder}: {len(found)} capacitance runs of {len(self.cell.inputs)}")
            levels = dict(state.levels)
            for pin, record in zip(self.cell.inputs, found):
                (falls if levels[pin] else rises)[pin].append(record["capacitance"])
        for pin in self.cell.inputs:
            if not rises[pin] or not falls[pin]:
                raise CharacteriseError(f"{pin} has no rising or no falling capacitance run")
            self.result.capacitance[pin] = (max(rises[pin]), max(falls[pin]))
        for when, state, job in leakage:
            found = [record for record in records[job.name] if record["record"] == "leakage"]
            if len(found) != 1:
                raise CharacteriseError(f"{job.folder}: no leakage record")
            level = found[0]["output"]
            if abs(level - state.start * self.corner.vdd) > 0.1 * self.corner.vdd:
                raise CharacteriseError(f"{job.folder}: the operating point left state {when}")
            if found[0]["power"] <= 0:
                raise CharacteriseError(f"{job.folder}: leakage of {when} is not positive")
            self.result.leakage[when] = found[0]["power"]

    def characterise(self):
        print(f"{self.kit_cell.name} at {self.corner.name}: {len(self.arcs)} arcs", flush=True)
        self.find_states()
        self.delays()
        self.capacitance_and_leakage()
        self.constraints()
        self.result.grids = {arc.name: (arc.index_1, arc.index_2) for arc in self.arcs}
        self.result.core_seconds = jobs.core_seconds(self.folders)
        return self.result


def cell_model(kit, kit_cell, result):
    """The written view of a characterised cell, in the library's units."""
    time = kit.units.time.scale
    capacitance = kit.units.capacitive_load.scale
    power = kit.units.leakage_power.scale
    cell = plan_of(kit_cell)
    planned = plan_cell(cell)
    arcs = {arc.name: arc for arc in planned if arc.name not in result.left_out}
    skipped = {(arc.pin, arc.related, arc.timing_type, arc.table) for arc in planned if arc.name in result.left_out}
    pins = []
    for pin in kit_cell.pins.values():
        model = PinModel(name=pin.name, direction=pin.direction, clock=pin.clock, function=pin.function,
                         max_transition=pin.max_transition, max_capacitance=pin.max_capacitance,
                         related_power_pin=pin.related_power_pin, related_ground_pin=pin.related_ground_pin)
        if pin.name in result.capacitance:
            rise, fall = result.capacitance[pin.name]
            model.rise_capacitance = rise / capacitance
            model.fall_capacitance = fall / capacitance
            model.capacitance = (rise + fall) / 2 / capacitance
        for group in pin.timing:
            tables = {}
            for kind, grid in group.tables.items():
                for arc in arcs.values():
                    if (arc.pin, arc.related, arc.timing_type) != (group.pin, group.related_pin, group.timing_type):
                        continue
                    if arc.kind == "delay" and kind in (arc.table, arc.table.replace("cell_", "") + "_transition"):
                        which = 0 if kind == arc.table else 1
                        values = result.delays[arc.name]
                        tables[kind] = (grid.template, grid_table(result.grids[arc.name],
                                                                  lambda point: values[point][which] / time))
                    elif arc.kind != "delay" and kind == arc.table:
                        values = result.constraints[arc.name]
                        tables[kind] = (grid.template, grid_table(result.grids[arc.name],
                                                                  lambda point: values[point][0] / time))
            missing = {kind for kind in group.tables
                       if (group.pin, group.related_pin, group.timing_type, kind) not in skipped} - set(tables)
            if not tables and not missing:
                continue
            if missing:
                raise CharacteriseError(f"{kit_cell.name}: no measured table for {sorted(missing)} of "
                                        f"{group.timing_type} {group.related_pin} to {group.pin}")
            model.timing.append(TimingModel(
                related_pin=group.related_pin, timing_type=group.timing_type, tables=tables,
                timing_sense=group.timing_sense, related_output_pin=group.related_output_pin,
                when=group.when, sdf_cond=group.sdf_cond,
                violation_delay_degrade_pct=group.violation_delay_degrade_pct))
        pins.append(model)
    leakage = [LeakageState(when, result.leakage[when] / power) for when in kit_cell.leakage_when]
    return CellModel(name=kit_cell.name, area=kit_cell.area, footprint=kit_cell.footprint,
                     pg_pins=kit_cell.pg_pins, ff=kit_cell.ff, leakage=leakage, pins=pins)


def grid_table(grid, value):
    """A written table on an arc's grid, which may hold more points than the kit's."""
    index_1, index_2 = grid
    if index_2:
        rows = [[value((i, j)) for j in range(len(index_2))] for i in range(len(index_1))]
        return Table(index_1, index_2, rows)
    return Table(index_1, None, [value((i, None)) for i in range(len(index_1))])
