"""Arc plan: arcs, side states and stimulus sequences"""

import dataclasses
import itertools
from dataclasses import dataclass, field

from .flop import Flop, FlopError

DELAY_TYPES = {"rising_edge", "falling_edge", "clear", "preset"}
CONSTRAINT_TYPES = {
    "setup_rising": "setup",
    "setup_falling": "setup",
    "hold_rising": "hold",
    "hold_falling": "hold",
    "recovery_rising": "recovery",
    "recovery_falling": "recovery",
    "removal_rising": "removal",
    "removal_falling": "removal",
    "min_pulse_width": "pulse",
}
DELAY_TABLES = {"cell_rise": "rise", "cell_fall": "fall"}
CONSTRAINT_TABLES = {"rise_constraint": "rise", "fall_constraint": "fall"}

# Preamble edges are slow on purpose, so that the step cap follows the test edges only
PREAMBLE_RAMP = 100e-12
PREAMBLE_GAP = 200e-12
PREAMBLE_SETTLE = 350e-12
PREAMBLE_FINAL = 1000e-12

# A parked cell starts from its operating point; a clocked one from the end of a preamble
# that has just clocked its stored value in, with the charge of its undriven nodes
HISTORIES = ("parked", "clocked")


class PlanError(ValueError):
    pass


@dataclass(frozen=True)
class Event:
    """A test edge: pin goes to level at the anchor, or skew before or after it."""

    pin: str
    level: int
    place: str  # anchor, before, after
    slew: str  # related or constrained


@dataclass(frozen=True)
class State:
    """Input levels before the test edges, and the stored state."""

    levels: tuple
    stored: int
    start: int  # output level before the test
    expected: int  # output level when the trial passes
    criterion: str  # switch or hold
    history: str = "parked"  # parked or clocked

    def label(self):
        pins = " ".join(f"{pin}={level}" for pin, level in self.levels)
        return f"{pins} Q0={self.start}, {self.history}"


@dataclass
class Arc:
    kind: str  # delay, setup, hold, recovery, removal, pulse
    pin: str  # output pin of a delay, constrained pin of a constraint
    related: str
    timing_type: str
    table: str  # cell_rise, cell_fall, rise_constraint, fall_constraint
    edge: str  # rise or fall
    index_1: tuple
    index_2: tuple = ()
    output: str = ""
    events: tuple = ()
    states: list = field(default_factory=list)
    degrade: float | None = None  # pushout limit of a constraint, as a fraction of the reference delay

    @property
    def name(self):
        return f"{self.kind}_{self.related}_{self.pin}_{self.table}"

    def points(self):
        if self.index_2:
            return [(i, j) for i in range(len(self.index_1)) for j in range(len(self.index_2))]
        return [(i, None) for i in range(len(self.index_1))]

    def corners(self):
        last_1 = len(self.index_1) - 1
        if not self.index_2:
            return [(0, None), (last_1, None)]
        last_2 = len(self.index_2) - 1
        return [(0, 0), (0, last_2), (last_1, 0), (last_1, last_2)]


@dataclass
class Cell:
    """What the arc plan needs of a kit cell."""

    name: str
    inputs: list
    outputs: dict  # pin -> function
    flop: Flop
    timing: list  # TimingGroup


@dataclass
class TimingGroup:
    pin: str
    related_pin: str
    timing_type: str
    tables: dict  # table kind -> (index_1, index_2)
    related_output_pin: str = ""
    degrade_pct: float | None = None  # violation_delay_degrade_pct of a constraint group


def active_level(flop, clock):
    for level in (0, 1):
        if flop.clocked_on({clock: level}):
            return level
    raise PlanError(f"{clock} never clocks the cell")


def asserted_level(flop, pin):
    for function in (flop.clear, flop.preset):
        if function and pin in function.pins():
            for level in (0, 1):
                if function({pin: level}):
                    return level
    raise PlanError(f"{pin} is neither clear nor preset")


def test_events(flop, kind, pin, related, edge):
    """The test edges of one arc and the initial levels of the pins they move."""
    if kind == "delay":
        if related in flop.clock_pins():
            level = active_level(flop, related)
        else:
            level = asserted_level(flop, related)
        return (Event(related, level, "anchor", "related"),), {related: 1 - level}
    if kind == "pulse":
        high = edge == "rise"
        if pin in flop.clock_pins():
            trigger = active_level(flop, pin)
        else:
            trigger = asserted_level(flop, pin)
        pulse_level = 1 if high else 0
        if pulse_level == trigger:
            events = (Event(pin, pulse_level, "anchor", "constrained"),
                      Event(pin, 1 - pulse_level, "after", "constrained"))
        else:
            events = (Event(pin, pulse_level, "before", "constrained"),
                      Event(pin, 1 - pulse_level, "anchor", "constrained"))
        return events, {pin: 1 - pulse_level}
    active = active_level(flop, related)
    clock = Event(related, active, "anchor", "related")
    if kind in ("setup", "hold"):
        new = 1 if edge == "rise" else 0
        place = "before" if kind == "setup" else "after"
        return (Event(pin, new, place, "constrained"), clock), {pin: 1 - new, related: 1 - active}
    if kind in ("recovery", "removal"):
        released = 1 - asserted_level(flop, pin)
        if (edge == "rise") != (released == 1):
            raise PlanError(f"{kind} table {edge} on {pin} does not release it")
        place = "before" if kind == "recovery" else "after"
        return (Event(pin, released, place, "constrained"), clock), {pin: 1 - released, related: 1 - active}
    raise PlanError(f"no events for {kind}")


def ordered(events, skew_sign):
    """Events in time order for a large skew of the given sign."""
    def time(event):
        return {"anchor": 0, "before": -skew_sign, "after": skew_sign}[event.place]

    return [(event.pin, event.level) for event in sorted(events, key=time)]


def switching_states(cell, arc, moved):
    """Every side state and stored value in which the test is seen at the output, each
    from both histories, the parked ones first."""
    flop = cell.flop
    function = cell.outputs[arc.output]
    side = [pin for pin in cell.inputs if pin not in moved]
    states = []
    for values in itertools.product((0, 1), repeat=len(side)):
        levels = dict(zip(side, values))
        levels.update(moved)
        for stored in (0, 1):
            forced = flop.forced(levels)
            if forced is not None and forced != stored:
                continue
            start = flop.output(function, stored)
            try:
                _, passed = flop.run(levels, stored, ordered(arc.events, +1))
                if arc.kind == "pulse":
                    failed = stored
                elif arc.kind == "delay":
                    failed = stored
                else:
                    _, failed = flop.run(levels, stored, ordered(arc.events, -1))
            except FlopError:
                continue
            expected = flop.output(function, passed)
            if expected == flop.output(function, failed):
                continue
            if arc.kind == "delay":
                wanted = 1 if arc.edge == "rise" else 0
                if expected != wanted:
                    continue
            criterion = "switch" if expected != start else "hold"
            states.append(State(tuple(sorted(levels.items())), stored, start, expected, criterion))
    return states + [dataclasses.replace(state, history="clocked") for state in states]


def preamble(cell, state):
    """Slow edges that bring the cell from a forced start into the state.

    A clocked state's preamble always holds a clock pulse that loads the stored
    value shortly before the state stands, so that its undriven nodes keep the
    charge that the pulse left. Returns the pin levels at time zero, a list of (time, pin, level) moves at
    their 50 % points, and the time at which the state stands.
    """
    flop = cell.flop
    target = dict(state.levels)
    clocks = flop.clock_pins()
    if len(clocks) != 1:
        raise PlanError(f"{cell.name} has clocks {clocks}")
    clock = clocks[0]
    active = active_level(flop, clock)

    # start from a forced state so that the operating point is unique
    start = {pin: target[pin] for pin in cell.inputs}
    start[clock] = 1 - active
    forcing = None
    for pin in flop.asynchronous_pins():
        start[pin] = 1 - asserted_level(flop, pin)
    for pin in flop.asynchronous_pins():
        trial = dict(start)
        trial[pin] = asserted_level(flop, pin)
        if flop.forced(trial) == state.stored:
            forcing = pin
            break
    if forcing is None:
        pin = flop.asynchronous_pins()[0] if flop.asynchronous_pins() else None
        if pin is None:
            raise PlanError(f"{cell.name} has no asynchronous pin to start from")
        forcing = pin
    start[forcing] = asserted_level(flop, forcing)
    stored = flop.forced(start)

    # choose data that clocks in the stored value
    data_pins = [pin for pin in flop.next_state.pins() if pin in cell.inputs]
    loading = None
    for values in itertools.product((0, 1), repeat=len(data_pins)):
        trial = dict(start, **dict(zip(data_pins, values)))
        if flop.next_state(trial) == state.stored:
            loading = dict(zip(data_pins, values))
            break
    if loading is None:
        raise PlanError(f"{cell.name} cannot load {state.stored}")
    start.update(loading)

    phases = []
    if state.history not in HISTORIES:
        raise PlanError(f"{cell.name}: no history named {state.history}")
    if stored != state.stored or target[clock] == active or state.history == "clocked":
        phases.append({forcing: 1 - asserted_level(flop, forcing)})
        phases.append({clock: active})
        if target[clock] != active:
            phases.append({clock: 1 - active})
    phases.append({pin: level for pin, level in target.items() if pin != clock})

    moves = []
    levels = dict(start)
    events = []
    time = PREAMBLE_GAP
    last = 0.0
    for phase in phases:
        changed = {pin: level for pin, level in phase.items() if levels[pin] != level}
        if not changed:
            continue
        for pin, level in sorted(changed.items()):
            moves.append((time, pin, level))
            events.append((pin, level))
            levels[pin] = level
        last = time
        time += PREAMBLE_SETTLE if clock in changed or forcing in changed else PREAMBLE_GAP
    ready = last + PREAMBLE_FINAL

    # check the sequence with the ff model
    final_levels, final = flop.run(start, stored, events)
    if final != state.stored or any(final_levels[pin] != level for pin, level in target.items()):
        raise PlanError(f"preamble of {cell.name} misses state {state.label()}")
    return start, moves, ready


def plan_cell(cell):
    """Delay and constraint arcs of a cell, each with its switching states."""
    arcs = []
    for group in cell.timing:
        if group.timing_type in DELAY_TYPES:
            kind = "delay"
            tables = DELAY_TABLES
            output = group.pin
        elif group.timing_type in CONSTRAINT_TYPES:
            kind = CONSTRAINT_TYPES[group.timing_type]
            tables = CONSTRAINT_TABLES
            output = group.related_output_pin or next(iter(cell.outputs))
        else:
            # Refuse here rather than after a whole characterisation, which writes every kit group
            known = ", ".join(sorted(DELAY_TYPES | set(CONSTRAINT_TYPES)))
            raise PlanError(f"{cell.name}: the kit's {group.timing_type} group of {group.related_pin} to "
                            f"{group.pin} is of no timing type that the plan builds; it builds {known}")
        degrade = None
        if kind != "delay":
            if group.degrade_pct is None:
                raise PlanError(f"{cell.name}: the kit's {group.timing_type} group of {group.related_pin} to "
                                f"{group.pin} gives no violation_delay_degrade_pct, which sets the pushout limit")
            degrade = group.degrade_pct / 100
        for table, edge in tables.items():
            if table not in group.tables:
                continue
            index_1, index_2 = group.tables[table]
            arc = Arc(kind, group.pin, group.related_pin, group.timing_type, table, edge,
                      tuple(index_1), tuple(index_2 or ()), output, degrade=degrade)
            events, moved = test_events(cell.flop, kind, group.pin, group.related_pin, edge)
            arc.events = events
            arc.states = switching_states(cell, arc, moved)
            if not arc.states:
                raise PlanError(f"{cell.name} {arc.name} has no state in which the output switches")
            arcs.append(arc)
    return arcs
