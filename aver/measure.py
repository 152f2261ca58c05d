"""Measurement decks: delay tables and constraint searches"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import netlist, spice
from .shift import check as check_table, inner_device
from .stimulus import Thresholds, pin_source, preamble_script, start_lines, trial_script

STEP_CAP = 5e-12
EDGE_STEPS = 20
CONSTRAINT_STEP_CAP = 3e-12
CONSTRAINT_WINDOW = 0.6e-9
DELAY_WINDOW = 0.6e-9
DELAY_WINDOW_PER_FARAD = 25e-9 / 1e-12
# Probe each cell's slowest output edge with a window long enough for any cell of the library, then give
# every trial at least 1.25 times that edge's delay and slew, which covers a pushout of 10 % and the
# output's settling to within 10 % of its level
PROBE_WINDOW = 4e-9
WINDOW_SHARE = 1.25
COLD_LOW = -1.5e-9
COLD_HIGH = 2.5e-9
REFERENCE_SKEW = 5e-9
STOP = 0.2e-12
PASS_FAIL_STOP = 2e-12
STEP_LIMIT = 40
# Take a bracket within a billionth of its stop as closed. A warm pass-fail bracket whose ends lie
# half the stop either side of a centre came out a rounding wider than the stop in one search in
# ten of the CI sample, and each such search took a trial more.
ROUNDING = 1e-9
# Relative precision of the numbers on a search's result line
RESULT_PRECISION = 1e-5
# Start a warm bracket no narrower than 3 ps: a 6 ps bracket halves to the stop in five steps,
# and a narrower one saves a step only below 1.6 ps, closer than most estimates come
WARM_FLOOR = 3e-12
# Start a warm pass-fail bracket half the pass-fail stop either side of its centre, so that an estimate
# closer than that ends the search in two trials. The offset of the pass-fail limit below the pushout
# limit, interpolated from the kit's points, missed by 0.5 ps at the median at the points that the
# refined grids add in the CI sample of commit f2cc147, where the pass-fail limit itself missed by 7 ps.
PASS_FAIL_WARM_WIDTH = PASS_FAIL_STOP / 2
# Narrow a pushout bracket by interpolating the log of the excess delay, or of the glitch, over its
# allowance, which runs close to straight with the skew. Lean each trial 0.3 stops past the
# interpolated limit toward the end that moved less recently, keep it 5 % of the bracket inside
# its ends, and halve where two trials left the bracket wider than 0.7 of its width before them.
# The settings were chosen by replaying the recorded trials of the CI sample of commit 643f378. In
# the CI of commit 2bcc209 a warm search at the inner points took 6.0 transients to its pushout
# limit, the reference included, where bisection had taken 8.3 in the CI of commit 51355ab.
LEAN = 0.3
EDGE = 0.05
GUARD = 0.7
SHIFT_DIGITS = 17


class MeasureError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Setting:
    """Everything a deck of one cell at one corner needs."""

    cell: object  # plan.Cell
    netlist: str
    ports: list
    corner: Corner
    thresholds: Thresholds
    driver: object  # table.Table of the normalized driver waveform
    time_unit: float = 1e-9
    capacitance_unit: float = 1e-12
    constraint_load: float = 0.0005
    models: str = ""
    step_factor: float = 1.0
    shift: object = None  # shift.Table, which every deck applies by alter
    window_floor: float = 0.0  # least trial window of the cell, in s, from its probed output edges

    def __post_init__(self):
        if self.shift is not None:
            check_table(self.shift, netlist.read(self.netlist, self.cell.name))

    def ramp(self, slew):
        """Full 0 to 100 % time of the library's driver at a slew in library units."""
        starts = self.driver.values[:, 0]
        ends = self.driver.values[:, -1]
        index = np.asarray(self.driver.index_1, dtype=float)
        span = np.interp(slew, index, ends - starts, left=np.nan, right=np.nan)
        if not np.isfinite(span):
            raise MeasureError(f"slew {slew} lies outside the driver waveform's index")
        return float(span) * self.time_unit

    def load(self):
        """Output load of the constraint searches, in farads."""
        return self.constraint_load * self.capacitance_unit

    def swing(self):
        """Share of the full edge between the slew thresholds."""
        lower = min(self.thresholds.slew_lower_rise, self.thresholds.slew_lower_fall)
        upper = max(self.thresholds.slew_upper_rise, self.thresholds.slew_upper_fall)
        return upper - lower

    def constraint_window(self):
        """Time from a constraint or bend trial's last edge to its end, in s."""
        return max(CONSTRAINT_WINDOW, self.window_floor)

    def delay_window(self, load):
        """Time from a delay trial's input edge to its end at a load in F, in s."""
        return max(DELAY_WINDOW, self.window_floor) + DELAY_WINDOW_PER_FARAD * load

    def constraint_cap(self):
        """Step cap of a constraint or bend run, whatever its ramps."""
        return CONSTRAINT_STEP_CAP / self.step_factor

    def circuit(self, title, output, load, nodes):
        sources = "\n".join(f"{pin_source(pin)} {pin.lower()} 0 pwl(0 0 1 0)" for pin in self.cell.inputs)
        return spice.render(
            spice.template("circuit.sp"),
            title=title,
            models=self.models or spice.model_lines(self.corner.process),
            netlist=self.netlist,
            temp=spice.number(self.corner.temp),
            vdd=spice.number(self.corner.vdd),
            sources=sources,
            ports=" ".join(port.lower() for port in self.ports),
            cell=self.cell.name,
            output=output.lower(),
            load=spice.number(load),
            nodesets=nodes,
        )


def control(setting, body):
    lines = [
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "setcs sourcepath = ( $sourcepath . )",
        "setplot const",
    ]
    if setting.shift is not None:
        lines.append(shift_lines(setting.shift))
    lines += [
        f"let vdd = {spice.number(setting.corner.vdd)}",
        "let t_ready = 0",
        body,
        'echo "aver done"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def shift_lines(table):
    """Alter each transistor's delvto to its fresh value plus dvt and its mulu0 to mu,
    and read both back.

    The records print every value to 17 digits, which gives back the exact double.
    """
    template = spice.template("shift")
    blocks = [f"set numdgt={SHIFT_DIGITS}"]
    for number, entry in enumerate(table.entries):
        path = f"m.xdut.{entry.instance.lower()}.{inner_device(entry.device)}"
        blocks.append(spice.render(template, instance=entry.instance, number=number, path=path,
                                   dvt=spice.number(entry.dvt), mu=spice.number(entry.mu)).rstrip("\n"))
    blocks.append("set numdgt=12")
    return "\n".join(blocks)


@dataclass
class ShiftRecord:
    """What a job read of one transistor: dvt and mu as ngspice parsed them, the fresh
    delvto before the alter, and delvto and mulu0 after it."""

    dvt: float
    mu: float
    fresh: float
    delvto: float
    mulu0: float


def read_shift(records, table):
    """Per instance, the ShiftRecord of a job's shift block."""
    found = [record for record in records if record["record"] == "shift"]
    if [round(record["shift_device"]) for record in found] != list(range(len(table.entries))):
        raise MeasureError(f"{len(found)} shift records for {len(table.entries)} transistors, or out of order")
    read = {}
    for entry, record in zip(table.entries, found):
        parsed = ShiftRecord(record["shift_dvt"], record["shift_mu"], record["delvto_fresh"], record["delvto_read"],
                             record["mulu0_read"])
        # ngspice's number parser may land one unit in the last place away from Python's
        if abs(parsed.dvt - entry.dvt) > 1e-15 or abs(parsed.mu - entry.mu) > 1e-15:
            raise MeasureError(f"{entry.instance}: ngspice took dvt {parsed.dvt} and mu {parsed.mu} for "
                               f"{entry.dvt} and {entry.mu}")
        read[entry.instance] = parsed
    return read


def state_deck(setting, states):
    """Preamble transients that leave each state's node voltages in state_N.nodes.

    states is a list of (state, output pin).
    """
    scripts = {}
    calls = []
    for number, (state, output) in enumerate(states):
        name = f"preamble_{number}"
        scripts[name] = preamble_script(setting.cell, state, output, setting.corner.vdd,
                                        f"state_{number}.nodes")
        calls.append(name)
    title = f"states of {setting.cell.name} at {setting.corner.name}"
    deck = setting.circuit(title, states[0][1], setting.load(), "")
    return deck + control(setting, "\n".join(calls)), scripts


def read_states(records, folder, states):
    found = [record for record in records if record["record"] == "state"]
    if len(found) != len(states):
        raise MeasureError(f"{len(found)} states reached of {len(states)}")
    nodes = []
    for number, ((state, output), record) in enumerate(zip(states, found)):
        if not record["ready_ok"]:
            raise MeasureError(f"the preamble misses state {state.label()}")
        path = Path(folder) / f"state_{number}.nodes"
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        nodes.append(start_lines(path.read_text(), output, state.history))
    return nodes


def delay_order(points):
    """Points with the fastest input first, so that each load's output edge is known early."""
    ordered = sorted(points, key=lambda point: (point[0], point[1]))
    first = {j for i, j in ordered if i == 0}
    missing = {j for i, j in ordered if j not in first}
    if missing:
        raise MeasureError(f"delay points at loads {sorted(missing)} lack the fastest input slew")
    return ordered


def delay_deck(setting, arc, state, nodes, points, window=None):
    """One transient per point of a delay table, from one state.

    The step cap follows the fastest edge of each run, input or output; the
    output edge at each load comes from the run with the fastest input there.
    window, when given, replaces the setting's window at every point.
    """
    scripts = {"trial": trial_script(setting.cell, arc, state, setting.thresholds, setting.corner.vdd,
                                     with_slew=True)}
    swing = setting.swing()
    blocks = [f"let edge_out = vector({len(arc.index_2)})", f"let edge_out = edge_out * 0 + 1"]
    for point in delay_order(points):
        i, j = point
        ramp = setting.ramp(arc.index_1[i])
        load = arc.index_2[j] * setting.capacitance_unit
        cap = spice.smallest_of([spice.number(ramp / EDGE_STEPS), f"edge_out[{j}] / {EDGE_STEPS}",
                       spice.number(STEP_CAP)])
        lines = [
            f"* slew {arc.index_1[i]}, load {arc.index_2[j]}",
            f"let point = {i * len(arc.index_2) + j}",
            "let nstep = 0",
            "let reference = 0",
            "let dref = 1",
            "let degrade = 0",
            "let skew = 0",
            f"let ramp_related = {spice.number(ramp)}",
            f"let ramp_constrained = {spice.number(ramp)}",
            f"let tmax = {cap} / {spice.number(setting.step_factor)}",
            f"let window = {spice.number(window or setting.delay_window(load))}",
            f"alter cload = {spice.number(load)}",
            "trial",
        ]
        if i == 0:
            lines.append(f"let edge_out[{j}] = slew * {spice.number(setting.thresholds.slew_derate)} / {spice.number(swing)}")
        blocks.append("\n".join(lines))
    title = f"delay {arc.name} of {setting.cell.name} at {setting.corner.name} from {state.label()}"
    deck = setting.circuit(title, arc.output, arc.index_2[0] * setting.capacitance_unit, nodes)
    return deck + control(setting, "\n\n".join(blocks)), scripts


def read_delays(records, arc, state, points):
    """Delay and slew in seconds at each point; a failed measure fails."""
    trials = [record for record in records if record["record"] == "trial"]
    if len(trials) != len(points):
        raise MeasureError(f"{arc.name}: {len(trials)} trials for {len(points)} points")
    found = {}
    for point, trial in zip(points, trials):
        where = f"{arc.name} from {state.label()} at point {point}"
        if not trial["ready_ok"]:
            raise MeasureError(f"{where}: the output did not start from its level")
        if not trial["pf_ok"] or trial["delay"] >= 1:
            raise MeasureError(f"{where}: the output did not switch")
        found[point] = (trial["delay"], trial["slew"])
    return found


def settle_window(edges):
    """The least trial window of a cell from its probed output edges, [(delay, slew) in s]:
    WINDOW_SHARE times the largest delay plus slew. No edge, or one that is not a
    positive number, fails."""
    if not edges:
        raise MeasureError("no output edge was probed to size the trial windows")
    for delay, slew in edges:
        if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in (delay, slew)):
            raise MeasureError(f"a probed output edge of delay {delay} s and slew {slew} s sizes no window")
    return WINDOW_SHARE * max(delay + slew for delay, slew in edges)


def pushout_limit(arc):
    """The share by which a constraint trial may delay the reference transition."""
    if arc.degrade is None:
        raise MeasureError(f"{arc.name}: no pushout limit; the kit's group gives no violation_delay_degrade_pct")
    return arc.degrade


def half_width(miss):
    """The half-width of a warm bracket around an estimate that is expected to miss by miss.

    A bracket that misses by less than its own width costs one step less than one
    that holds, so half the expected miss is the cheapest start.
    """
    if not math.isfinite(miss) or miss < 0:
        raise MeasureError(f"an expected miss of {miss} s gives no bracket")
    return max(WARM_FLOOR, miss / 2)


def narrowing_skew(low, high, margin_low, margin_high, moved_high, halve, stop=STOP):
    """The skew of the next trial that narrows a pushout bracket, as the search script aims it.

    margin_low and margin_high are the margins of the failing and the passing end, the
    log of the excess over its allowance, or None where the trial gave none. moved_high
    says that the passing end moved last, and halve that the bracket narrowed too slowly.
    """
    width = high - low
    if halve or margin_low is None or margin_high is None or not margin_low > margin_high:
        return (low + high) / 2
    skew = low + width * margin_low / (margin_low - margin_high)
    skew += -LEAN * stop if moved_high else LEAN * stop
    skew = max(skew, low + EDGE * width)
    return min(skew, high - EDGE * width)


def launching_slew(arc, point):
    """The slew in ns of the pin whose edge launches a point's reference transition, the
    pin of the arc's anchor event: the clock for a flip-flop's setup, hold, recovery and
    removal, and the constrained pin wherever the plan anchors that one."""
    anchors = [event for event in arc.events if event.place == "anchor"]
    if len(anchors) != 1:
        raise MeasureError(f"{arc.name}: {len(anchors)} anchor events, so no pin launches the reference")
    i, j = point
    if anchors[0].slew == "related" or not arc.index_2:
        return arc.index_1[i]
    return arc.index_2[j]


def shared_references(arc, points):
    """For each of points in turn, whether it takes the reference of the point before,
    which the same launching slew gives. A pulse width's reference is a pulse at the
    point's own slew, so each point takes its own."""
    if arc.kind == "pulse":
        return [False] * len(points)
    slews = [launching_slew(arc, point) for point in points]
    return [index > 0 and slew == slews[index - 1] for index, slew in enumerate(slews)]


def point_lines(setting, arc, point, warm=None, cold=None, pass_fail=None, widths=None, shared_reference=False):
    """The vectors that one constraint point's trials and search read.

    widths maps a warm point to the half-width of its first bracket; a warm point
    without one starts at the floor. With shared_reference, the point takes the
    reference delay that the point before it left.
    """
    i, j = point
    related = setting.ramp(arc.index_1[i])
    if arc.kind == "pulse":
        constrained = related
        floor = constrained
        low, high = floor, floor + COLD_HIGH
    else:
        constrained = setting.ramp(arc.index_2[j])
        floor = 0.0
        low, high = cold or (COLD_LOW, COLD_HIGH)
    centre = warm.get(point) if warm else None
    pass_fail_offset = pass_fail.get(point) if pass_fail else None
    width = (widths or {}).get(point, WARM_FLOOR)
    if not width >= WARM_FLOOR:
        raise MeasureError(f"{arc.name} at point {point}: a warm half-width of {width} s lies below the floor")
    return "\n".join([
        f"* point {point}",
        f"let point = {arc.points().index(point)}",
        f"let ramp_related = {spice.number(related)}",
        f"let ramp_constrained = {spice.number(constrained)}",
        f"let tmax = {spice.number(setting.constraint_cap())}",
        f"let window = {spice.number(setting.constraint_window())}",
        f"let lo = {spice.number(low)}",
        f"let hi = {spice.number(high)}",
        f"let floor_at_lo = {1 if arc.kind == 'pulse' else 0}",
        f"let floor = {spice.number(floor)}",
        f"let warm = {0 if centre is None else 1}",
        f"let centre = {spice.number(centre or 0.0)}",
        f"let warm_width = {spice.number(width)}",
        f"let pf_warm = {0 if pass_fail_offset is None else 1}",
        f"let pf_offset = {spice.number(pass_fail_offset or 0.0)}",
        f"let shared_reference = {1 if shared_reference else 0}",
    ])


def constraint_deck(setting, arc, state, nodes, points, warm=None, trial=None, cold=None, pass_fail=None,
                    widths=None):
    """One bisection per point of a constraint table, from one state.

    warm maps a point to the centre of its first bracket and widths to that
    bracket's half-width, at least the floor, which is also the default; pass_fail
    maps a point to the expected offset of its pass-fail limit below its pushout limit,
    which centres its first pass-fail bracket. cold replaces the
    cold bracket of a table that is not a pulse width. trial, when given, stands in
    for the rendered trial script; the tests use it to drive the search with a known
    law.
    """
    scripts = {
        "record": spice.template("record"),
        "search": spice.render(spice.template("search"), trial="trial", record="record"),
        "trial": trial or trial_script(setting.cell, arc, state, setting.thresholds, setting.corner.vdd),
    }
    blocks = [
        f"let degrade = {spice.number(pushout_limit(arc))}",
        f"let stop = {spice.number(STOP)}",
        f"let pf_stop = {spice.number(PASS_FAIL_STOP)}",
        f"let limit = {STEP_LIMIT}",
        f"let reference_skew = {spice.number(REFERENCE_SKEW)}",
        f"let pf_width = {spice.number(PASS_FAIL_WARM_WIDTH)}",
        f"let rounding = {spice.number(ROUNDING)}",
        f"let lean = {spice.number(LEAN)}",
        f"let edge = {spice.number(EDGE)}",
        f"let guard = {spice.number(GUARD)}",
    ]
    blocks += [point_lines(setting, arc, point, warm, cold, pass_fail, widths, shared) + "\nsearch"
               for point, shared in zip(points, shared_references(arc, points))]
    title = f"constraint {arc.name} of {setting.cell.name} at {setting.corner.name} from {state.label()}"
    deck = setting.circuit(title, arc.output, setting.load(), nodes)
    return deck + control(setting, "\n\n".join(blocks)), scripts


@dataclass
class Search:
    """One finished bisection."""

    value: float
    low: float
    high: float
    pass_fail: float
    pass_fail_low: float | None
    reference: float
    steps: int
    doublings: int  # times the warm bracket doubled before it held
    at_floor: bool
    trials: list


def read_searches(records, arc, state, points, stop=STOP, limit=STEP_LIMIT):
    """Check each search's bracket, stop and step count, and return its value."""
    found = {}
    trials = []
    results = []
    for record in records:
        if record["record"] == "trial":
            trials.append(record)
        elif record["record"] == "result":
            results.append((record, trials))
            trials = []
    if len(results) != len(points):
        raise MeasureError(f"{arc.name}: {len(results)} searches for {len(points)} points")
    reference = None
    for point, shared, (result, own) in zip(points, shared_references(arc, points), results):
        where = f"{arc.name} from {state.label()} at point {point}"
        found[point] = judge_search(result, own, where, stop, limit, reference if shared else None)
        reference = found[point].reference
    return found


def judge_search(result, trials, where, stop=STOP, limit=STEP_LIMIT, shared=None):
    """Check one search's record and return its Search. shared is the reference delay
    of the point before, where this one takes it rather than its own trial."""
    if result["failed"]:
        raise MeasureError(f"{where}: the search failed")
    if any(not trial["ready_ok"] for trial in trials):
        raise MeasureError(f"{where}: a trial did not start from its state")
    steps = int(result["nstep"])
    counted = [trial for trial in trials if not trial["reference"]]
    if steps != len(counted) or steps > limit:
        raise MeasureError(f"{where}: {steps} steps against a limit of {limit}")
    doublings = whole_count(result.get("doublings"), f"{where}: the doubling count")
    if doublings >= max(steps, 1):
        raise MeasureError(f"{where}: {doublings} doublings in {steps} steps")
    low, high = result["lo"], result["hi"]
    at_floor = bool(result["at_floor"])
    if not at_floor and high - low > stop * (1 + ROUNDING):
        raise MeasureError(f"{where}: bracket {high - low:.3e} s is wider than the stop")
    passing = [trial["skew"] for trial in counted if trial["push_ok"]]
    failing = [trial["skew"] for trial in counted if not trial["push_ok"]]
    if high not in passing:
        raise MeasureError(f"{where}: the written value was never a passing trial")
    if failing and max(failing) > high or passing and min(passing) < high and not at_floor:
        raise MeasureError(f"{where}: the trials do not pass and fail on either side of one limit")
    pf_passing = [trial["skew"] for trial in counted if trial["pf_ok"]]
    pf_failing = [trial["skew"] for trial in counted if not trial["pf_ok"]]
    if pf_failing and pf_passing and max(pf_failing) > min(pf_passing):
        raise MeasureError(f"{where}: the pass-fail trials are not ordered by skew")
    if not pf_passing:
        raise MeasureError(f"{where}: no trial settles")
    pass_fail = min(pf_passing)
    if high < pass_fail:
        raise MeasureError(f"{where}: the written value lies on the failing side of the pass-fail limit")
    reference = [trial["delay"] for trial in trials if trial["reference"]]
    if bool(result.get("shared_reference")) != (shared is not None):
        raise MeasureError(f"{where}: the search {'took' if result.get('shared_reference') else 'did not take'} "
                           f"the reference of the point before, against its plan")
    if shared is not None:
        # The result line prints six digits, where a trial line prints ten
        dref = result.get("dref")
        close = isinstance(dref, (int, float)) and abs(dref - shared) <= RESULT_PRECISION * abs(shared)
        if reference or not close:
            raise MeasureError(f"{where}: {len(reference)} reference trials and a reference delay of "
                               f"{result.get('dref')} s, where it takes {shared} s from the point before")
        reference = [shared]
    if len(reference) != 1:
        raise MeasureError(f"{where}: {len(reference)} reference trials")
    return Search(
        value=high,
        low=low,
        high=high,
        pass_fail=pass_fail,
        pass_fail_low=max(pf_failing) if pf_failing else None,
        reference=reference[0],
        steps=steps,
        doublings=doublings,
        at_floor=at_floor,
        trials=[(trial["skew"], bool(trial["push_ok"]), bool(trial["pf_ok"])) for trial in counted],
    )


def whole_count(value, what):
    """A count read from a record, which must be a whole number of 0 or more."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0 or value != int(value):
        raise MeasureError(f"{what} {value!r} is not a whole number")
    return int(value)


def sweep_deck(setting, arc, state, nodes, skews):
    """Trials at fixed skews after each point's reference: skews maps a point to its skews.

    It checks one state at another state's limit, and gives a second measure of one
    constraint by a linear sweep.
    """
    scripts = {"trial": trial_script(setting.cell, arc, state, setting.thresholds, setting.corner.vdd)}
    lines = [f"let degrade = {spice.number(pushout_limit(arc))}"]
    for (point, values), shared in zip(skews.items(), shared_references(arc, list(skews))):
        lines.append(point_lines(setting, arc, point, shared_reference=shared))
        lines.append("let nstep = 0")
        if not shared:
            lines += [
                "let reference = 1",
                "let dref = 0",
                f"let skew = {spice.number(REFERENCE_SKEW)}",
                "trial",
                "let dref = delay",
                "let reference = 0",
            ]
        for skew in values:
            lines += [f"let skew = {spice.number(skew)}", "trial", "let nstep = nstep + 1"]
    title = f"skews of {arc.name} of {setting.cell.name} at {setting.corner.name} from {state.label()}"
    deck = setting.circuit(title, arc.output, setting.load(), nodes)
    return deck + control(setting, "\n".join(lines)), scripts


def read_sweep(records, arc, skews, where):
    """Per point, the (skew, passed) pairs of the swept trials; the reference must pass.
    A point that shares the reference of the point before has no reference trial."""
    trials = [record for record in records if record["record"] == "trial"]
    found = {}
    index = 0
    for (point, values), shared in zip(skews.items(), shared_references(arc, list(skews))):
        count = (0 if shared else 1) + len(values)
        own = trials[index:index + count]
        index += count
        if len(own) != count or any(trial["reference"] for trial in own[0 if shared else 1:]) \
                or not shared and not own[0]["reference"]:
            raise MeasureError(f"{where} at point {point}: {len(own)} trials for {count}")
        if not shared and not own[0]["push_ok"]:
            raise MeasureError(f"{where} at point {point}: the reference trial fails at a skew of 5 ns")
        if any(not trial["ready_ok"] for trial in own):
            raise MeasureError(f"{where} at point {point}: a trial did not start from its state")
        if any(trial["point"] != arc.points().index(point) for trial in own):
            raise MeasureError(f"{where}: trials out of order")
        found[point] = [(trial["skew"], bool(trial["push_ok"])) for trial in own[0 if shared else 1:]]
    if index != len(trials):
        raise MeasureError(f"{where}: {len(trials) - index} trials more than asked")
    return found


def least_passing(pairs, where):
    """The least swept skew above every failing one."""
    failing = [skew for skew, passed in pairs if not passed]
    passing = [skew for skew, passed in pairs if passed]
    if not failing or not passing:
        raise MeasureError(f"{where}: the sweep does not cross the limit")
    above = [skew for skew in passing if skew > max(failing)]
    if not above:
        raise MeasureError(f"{where}: no passing skew lies above the failing ones")
    return min(above)


BEND_GRAIN = 0.1e-12
BEND_STOP = 0.2e-12


@dataclass
class Bend:
    """The least slew, in library units, at which the cell works at its ramp floor."""

    slew: float
    low: float
    steps: int
    trials: list


def floor_line(setting, arc):
    """The full ramp against slew over a pulse-width table, as (seconds per slew unit, offset).

    Above the bend a table holds the floor alone, which linear interpolation gives
    exactly only where the floor is a straight line in slew.
    """
    first, last = arc.index_1[0], arc.index_1[-1]
    per_slew = (setting.ramp(last) - setting.ramp(first)) / (last - first)
    offset = setting.ramp(first) - per_slew * first
    inside = [slew for slew in setting.driver.index_1 if first <= slew <= last] + list(arc.index_1)
    for slew in inside:
        ramp = setting.ramp(slew)
        if abs(per_slew * slew + offset - ramp) > 1e-6 * ramp:
            raise MeasureError(f"{arc.name}: the driver's full ramp is not a straight line in slew "
                               f"at {slew}, so no table is exact above its bend")
    return per_slew, offset


def grains(setting, slew, where):
    """A slew in library units as a whole count of bend grains."""
    count = round(slew * setting.time_unit / BEND_GRAIN)
    if abs(count * BEND_GRAIN - slew * setting.time_unit) > 1e-6 * BEND_GRAIN:
        raise MeasureError(f"{where}: the slew {slew} does not lie on the bend search's grain")
    return count


def bend_deck(setting, arc, state, nodes, low, high, trial=None, limit=STEP_LIMIT):
    """Bisection on slew between a grid slew where the cell needs more than its ramp
    floor (low) and one where it works at the floor (high), in library units.

    trial, when given, stands in for the rendered trial script, as in constraint_deck.
    """
    if arc.kind != "pulse":
        raise MeasureError(f"{arc.name}: only a pulse width has a ramp floor")
    per_slew, offset = floor_line(setting, arc)
    scripts = {
        "trial": trial or trial_script(setting.cell, arc, state, setting.thresholds, setting.corner.vdd),
        "floor_trial": spice.render(spice.template("floor_trial"), trial="trial",
                                    cap=spice.number(setting.constraint_cap())),
        "bend": spice.render(spice.template("bend"), floor_trial="floor_trial"),
    }
    where = f"bend of {arc.name}"
    lines = [
        f"let degrade = {spice.number(pushout_limit(arc))}",
        f"let limit = {limit}",
        f"let reference_skew = {spice.number(REFERENCE_SKEW)}",
        f"let window = {spice.number(setting.constraint_window())}",
        "let point = -1",
        f"let grain = {spice.number(BEND_GRAIN / setting.time_unit)}",
        f"let per_slew = {spice.number(per_slew)}",
        f"let ramp_offset = {spice.number(offset)}",
        f"let k_low = {grains(setting, low, where)}",
        f"let k_high = {grains(setting, high, where)}",
        f"let k_stop = {round(BEND_STOP / BEND_GRAIN)}",
        "bend",
    ]
    title = f"bend of {arc.name} of {setting.cell.name} at {setting.corner.name} from {state.label()}"
    deck = setting.circuit(title, arc.output, setting.load(), nodes)
    return deck + control(setting, "\n".join(lines)), scripts


def read_bend(records, arc, state, setting, low, high, limit=STEP_LIMIT):
    """Check a bend search's bracket, order and steps, and return the bend."""
    where = f"bend of {arc.name} from {state.label()}"
    trials = [record for record in records if record["record"] == "trial"]
    results = [record for record in records if record["record"] == "bend"]
    if len(results) != 1:
        raise MeasureError(f"{where}: {len(results)} results")
    result = results[0]
    if result["failed"]:
        raise MeasureError(f"{where}: the search failed")
    steps = int(result["nstep"])
    if len(trials) != 2 * steps or steps > limit:
        raise MeasureError(f"{where}: {len(trials)} trials for {steps} steps")
    if any(not trial["ready_ok"] for trial in trials):
        raise MeasureError(f"{where}: a trial did not start from its state")
    references, floors = trials[0::2], trials[1::2]
    if any(not trial["reference"] or not trial["push_ok"] for trial in references):
        raise MeasureError(f"{where}: a reference trial fails at a skew of 5 ns")
    if any(trial["reference"] for trial in floors):
        raise MeasureError(f"{where}: trials out of order")
    grain = BEND_GRAIN / setting.time_unit
    k_low, k_high = round(result["k_low"]), round(result["k_high"])
    if k_high - k_low > round(BEND_STOP / BEND_GRAIN) or not grains(setting, low, where) < k_high <= grains(
            setting, high, where):
        raise MeasureError(f"{where}: the bracket {k_low * grain} to {k_high * grain} does not hold")
    tried = [(trial["skew"], bool(trial["push_ok"])) for trial in floors]
    working = [skew for skew, passed in tried if passed]
    failing = [skew for skew, passed in tried if not passed]
    if working and failing and max(failing) > min(working):
        raise MeasureError(f"{where}: the floor trials do not pass and fail on either side of one slew")
    return Bend(slew=k_high * grain, low=k_low * grain, steps=steps, trials=tried)
