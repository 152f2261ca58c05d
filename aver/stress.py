"""Stress analysis: each PMOS's stress duty under a workload"""

import json
import math
import re
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import jobs, netlist, spice
from .logic import Function, FunctionError
from .measure import Corner
from .shift import PMOS, geometry, is_number
from .stimulus import pin_source, vector_lines

WORKLOADS = Path(__file__).resolve().parent.parent / "inputs" / "workloads.toml"
NAMES = ("static", "toggle")
WORKLOAD_KEYS = {"period", "cycles", "clock", "data", "asynchronous", "outputs"}
CLOCK_KEYS = {"pin", "inactive", "duty"}
PATTERN_KEYS = {"start", "every"}
PERIOD = re.compile(r"^\s*(\S+?)\s*(ps|ns|us)\s*$")
TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
LEAST_CYCLES = 20
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
CORNER = Corner("tt_100C_1v80", "tt", 1.8, 100.0)

# Drive every edge as a 100 ps ramp and cap the step at a twentieth of it, the
# characteriser's rule for the fastest edge, so that each crossing is found to 5 ps
EDGE = 100e-12
STEP = 5e-12

# Load each output with the smallest load of the kit's delay tables, as the constraint decks do
LOAD = 0.5e-15

# Allow an output 10 % of the supply off its stated level
OUTPUT_MARGIN = 0.1
DATA = "waves.data"
DUTY_KEYS = {"cell", "workload", "corner", "run", "period", "cycles", "step", "devices"}
DEVICE_KEYS = {"instance", "device", "nets", "width", "length", "duty"}


class StressError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pattern:
    """A pin's level in the lead-in cycle and the cycles between its toggles, 0 for a pin that holds its level."""

    start: int
    every: int = 0

    def level(self, cycle):
        if not self.every:
            return self.start
        return self.start ^ (cycle // self.every) % 2


@dataclass(frozen=True)
class Workload:
    """One workload of one cell, as inputs/workloads.toml gives it."""

    cell: str
    name: str
    period: float  # seconds
    cycles: int  # cycles of the duty, after the lead-in cycle
    clock: str
    inactive: int
    duty: float | None  # share of a cycle at the clock's active level, None for a held clock
    pins: dict  # data and asynchronous pins: name -> Pattern
    outputs: tuple  # every output pin of the cell
    expected: dict  # output -> level it keeps over the cycles of the duty

    def stop(self):
        """End of the transient: the lead-in cycle and the cycles of the duty."""
        return (self.cycles + 1) * self.period

    def window(self):
        """Start and end of the cycles of the duty."""
        return self.period, self.stop()


# workloads
def read_workloads(cell, pins, path=WORKLOADS):
    """{name: Workload} of a cell, whose pins are {name: 'input' or 'output'}."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such workload file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StressError(f"{path}: cannot read it: {error}")
    tables = data.get(cell)
    if not isinstance(tables, dict):
        raise StressError(f"{path}: no workloads of {cell}")
    if set(tables) != set(NAMES):
        raise StressError(f"{path}: {cell} has the workloads {sorted(tables)}, not {list(NAMES)}")
    return {name: read_workload(tables[name], f"{path}: {cell}.{name}", cell, name, pins) for name in NAMES}


def read_workload(table, where, cell, name, pins):
    if not isinstance(table, dict):
        raise StressError(f"{where} is not a table")
    extra = sorted(set(table) - WORKLOAD_KEYS)
    missing = sorted(WORKLOAD_KEYS - {"outputs"} - set(table))
    if extra or missing:
        raise StressError(f"{where}: keys missing {missing}, unknown {extra}")
    period = read_period(table["period"], where)
    cycles = table["cycles"]
    if not isinstance(cycles, int) or isinstance(cycles, bool) or cycles < LEAST_CYCLES:
        raise StressError(f"{where}: cycles = {cycles!r} is not a whole number of at least {LEAST_CYCLES}")

    # Read the clock
    clock = table["clock"]
    if not isinstance(clock, dict) or not {"pin", "inactive"} <= set(clock) <= CLOCK_KEYS:
        raise StressError(f"{where}: clock needs pin and inactive, and duty at most besides")
    if not isinstance(clock["pin"], str):
        raise StressError(f"{where}: the clock's pin {clock['pin']!r} is not a name")
    inactive = read_level(clock["inactive"], f"{where}: the clock's inactive level")
    duty = clock.get("duty")
    if duty is not None and (not is_number(duty) or not 0 < duty < 1):
        raise StressError(f"{where}: the clock's duty {duty!r} lies outside (0, 1)")
    if (duty is None) != (name == "static"):
        raise StressError(f"{where}: a static workload holds its clock, and a toggling one gives its duty")

    # Read the data and asynchronous pins
    named = [clock["pin"]]
    patterns = {}
    for group in ("data", "asynchronous"):
        if not isinstance(table[group], dict):
            raise StressError(f"{where}: {group} is not a table of pins")
        for pin, value in table[group].items():
            named.append(pin)
            if group == "data" and isinstance(value, dict):
                patterns[pin] = read_pattern(value, f"{where}: {pin}")
            else:
                patterns[pin] = Pattern(read_level(value, f"{where}: {pin}"))
    if name == "static" and any(pattern.every for pattern in patterns.values()):
        raise StressError(f"{where}: a static workload holds every pin at one level")

    # Match the cell's pins
    inputs = [pin for pin, direction in pins.items() if direction == "input"]
    outputs = tuple(pin for pin, direction in pins.items() if direction == "output")
    twice = sorted({pin for pin in named if named.count(pin) > 1})
    unknown = sorted(set(named) - set(inputs))
    absent = sorted(set(inputs) - set(named))
    if twice:
        raise StressError(f"{where}: {', '.join(twice)} stands twice")
    if unknown:
        raise StressError(f"{where}: {cell} has no input pin {', '.join(unknown)}")
    if absent:
        raise StressError(f"{where}: no level for the pin {', '.join(absent)} of {cell}")
    expected = table.get("outputs", {})
    if not isinstance(expected, dict):
        raise StressError(f"{where}: outputs is not a table of pins")
    stray = sorted(set(expected) - set(outputs))
    if stray:
        raise StressError(f"{where}: {cell} has no output pin {', '.join(stray)}")
    expected = {pin: read_level(level, f"{where}: output {pin}") for pin, level in expected.items()}
    return Workload(cell, name, period, cycles, clock["pin"], inactive, None if duty is None else float(duty),
                    patterns, outputs, expected)


def read_period(value, where):
    match = PERIOD.match(value) if isinstance(value, str) else None
    try:
        number = float(match.group(1)) if match else math.nan
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise StressError(f"{where}: cannot read the period {value!r}, such as \"10 ns\"")
    if number <= 0:
        raise StressError(f"{where}: the period {value!r} is not positive")
    return number * TIME_UNITS[match.group(2)]


def read_level(value, where):
    if value not in (0, 1) or isinstance(value, bool):
        raise StressError(f"{where}: the level {value!r} is not 0 or 1")
    return int(value)


def read_pattern(value, where):
    if set(value) != PATTERN_KEYS:
        raise StressError(f"{where}: a pattern has the keys start and every")
    every = value["every"]
    if not isinstance(every, int) or isinstance(every, bool) or every < 1:
        raise StressError(f"{where}: every = {every!r} is not a whole number of cycles")
    return Pattern(read_level(value["start"], where), every)


# stimulus
def pin_points(workload, vdd):
    """{pin: [(time, volts)]}, the PWL points of every input pin over the whole transient.

    A toggling clock spends the start of each cycle at its inactive level and the last
    duty of it at the active level. A data pin moves in the middle of the clock's
    inactive phase, away from both clock edges. A held clock still pulses once in the
    lead-in cycle, from a quarter to a half of it, so that the cell stores its data
    before the cycles of the duty begin.
    """
    period = workload.period
    active = 1 - workload.inactive
    if workload.duty is None:
        edges = [(period / 4, active), (period / 2, workload.inactive)]
        moment = period / 8
    else:
        edges = []
        for cycle in range(workload.cycles + 1):
            start = cycle * period
            edges += [(start + (1 - workload.duty) * period, active), (start + period, workload.inactive)]
        moment = (1 - workload.duty) * period / 2
    points = {workload.clock: ramps(workload.inactive, edges, vdd)}
    for pin, pattern in workload.pins.items():
        moves = [(cycle * period + moment, pattern.level(cycle)) for cycle in range(1, workload.cycles + 1)
                 if pattern.level(cycle) != pattern.level(cycle - 1)]
        points[pin] = ramps(pattern.start, moves, vdd)
    return points


def ramps(level, moves, vdd):
    """PWL points from a level through ramps of EDGE centred at each (time, level) move."""
    points = [(0.0, level * vdd)]
    for time, new in moves:
        points += [(time - EDGE / 2, level * vdd), (time + EDGE / 2, new * vdd)]
        level = new
    return points


# deck
def node(net, ports):
    """The deck's name of a cell net: a port's top-level net, or the instance's internal node."""
    if net.upper() in (port.upper() for port in ports):
        return net.lower()
    return f"xdut.{net.lower()}"


def saved_nodes(workload, subcircuit):
    """The deck's names of every PMOS terminal and every output, in a fixed order."""
    nets = []
    for device in subcircuit.devices:
        if device.model == PMOS:
            nets += [net for net in device.nets[:3] if net not in nets]
    nets += [pin for pin in workload.outputs if pin not in nets]
    return {net: node(net, subcircuit.ports) for net in nets}


def stress_deck(workload, subcircuit, netlist_path, corner=CORNER):
    """The deck of one workload's transient, and {net: node} of the nodes that it writes."""
    ports = {port.upper() for port in subcircuit.ports}
    known = {pin.upper() for pin in (*SUPPLIES, *workload.pins, workload.clock, *workload.outputs)}
    if ports != known:
        raise StressError(f"{subcircuit.name}: the ports {sorted(ports - known)} are neither supplies nor pins of "
                          f"the workload, and the pins {sorted(known - ports)} no ports")
    inputs = [workload.clock, *workload.pins]
    stimulus = []
    for pin, points in pin_points(workload, corner.vdd).items():
        stimulus += vector_lines(pin, [(spice.number(time), spice.number(volts)) for time, volts in points])
    nodes = saved_nodes(workload, subcircuit)
    saved = " ".join(f"v({name})" for name in nodes.values())
    deck = spice.render(
        spice.template("stress.sp"),
        title=f"stress of {workload.cell} under the {workload.name} workload at {corner.name}",
        models=spice.model_lines(corner.process),
        netlist=str(Path(netlist_path).resolve()),
        temp=spice.number(corner.temp),
        vdd=spice.number(corner.vdd),
        sources="\n".join(f"{pin_source(pin)} {pin.lower()} 0 pwl(0 0 1 0)" for pin in inputs),
        ports=" ".join(port.lower() for port in subcircuit.ports),
        cell=subcircuit.name,
        loads="\n".join(f"cload_{pin.lower()} {pin.lower()} 0 {spice.number(LOAD)}" for pin in workload.outputs),
        stimulus="\n".join(stimulus),
        saved=saved,
        step=spice.number(STEP),
        stop=spice.number(workload.stop()),
        data=DATA,
    )
    return deck, nodes


def read_waveforms(path, nodes):
    """(times, {net: volts}) of a data file that wrdata wrote; a missing node fails."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no waveforms")
    lines = path.read_text().splitlines()
    if not lines:
        raise StressError(f"{path}: empty")
    header = lines[0].split()
    columns = {name.lower(): number for number, name in enumerate(header)}
    absent = [net for net, name in nodes.items() if f"v({name})" not in columns]
    if header[:1] != ["time"] or absent:
        raise StressError(f"{path}: no column of the nodes {absent}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise StressError(f"{path}: cannot read a number: {error}")
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise StressError(f"{path}: rows of {len(header)} numbers expected")
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: a value is not finite")
    return table[:, 0], {net: table[:, columns[f"v({name})"]] for net, name in nodes.items()}


# duty
def stress_duty(times, gate, source, drain, vdd, start, end):
    """Share of [start, end] in which the gate lies more than vdd/2 below the higher of
    source and drain, with each waveform linear between its samples."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 2 or np.any(np.diff(times) < 0):
        raise StressError("the times of a waveform do not rise")
    # Let the window's ends miss the waveform's by rounding, since wrdata prints nine digits
    slack = 1e-6 * (end - start)
    if not times[0] - slack <= start < end <= times[-1] + slack:
        raise StressError(f"the window {start} to {end} s lies outside the waveform's {times[0]} to {times[-1]} s")
    start, end = max(start, times[0]), min(end, times[-1])
    margin = np.maximum(np.asarray(source, dtype=float), np.asarray(drain, dtype=float)) - vdd / 2
    margin = margin - np.asarray(gate, dtype=float)

    # Cut the waveform at the window
    inside = (times > start) & (times < end)
    at = np.concatenate(([start], times[inside], [end]))
    value = np.interp(at, times, margin)

    # Add each step's stressed part, up to its crossing
    before, after = value[:-1], value[1:]
    share = ((before > 0) & (after > 0)).astype(float)
    crossing = (before > 0) != (after > 0)
    share[crossing] = np.maximum(before[crossing], after[crossing]) / np.abs(before[crossing] - after[crossing])
    duty = float(np.sum(share * np.diff(at)) / (end - start))
    if not 0 <= duty <= 1:
        raise StressError(f"a stress duty of {duty} lies outside [0, 1]")
    return duty


# results
@dataclass(frozen=True)
class Duty:
    """One PMOS with its stress duty."""

    instance: str
    device: str
    nets: tuple
    width: float
    length: float
    duty: float


@dataclass(frozen=True)
class Duties:
    """The stress duties of a cell's PMOS under one workload, with the run that took them."""

    cell: str
    workload: str
    corner: str
    run: str
    period: float
    cycles: int
    step: float
    devices: tuple

    def to_json(self):
        data = asdict(self)
        data["devices"] = [dict(device, nets=list(device["nets"])) for device in data["devices"]]
        return json.dumps(data, indent=1) + "\n"

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.to_json())
        return path

    def of(self, instance):
        return next(device.duty for device in self.devices if device.instance == instance)


def duties_path(root, workload, cell):
    """Where the stress analysis writes a cell's duties under a workload."""
    return Path(root) / "build" / "shifts" / "stress" / workload / f"{cell}.json"


def run_folder(root, workload, cell):
    """The run folder of a cell's transient under a workload."""
    return Path(root) / "build" / "runs" / "stress" / workload / cell


def read_duties(path):
    """Duties written by Duties.write; anything garbled or a duty outside [0, 1] fails."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such duty table")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StressError(f"{path}: cannot read it: {error}")
    if not isinstance(data, dict) or set(data) != DUTY_KEYS:
        raise StressError(f"{path}: a duty table has the keys {sorted(DUTY_KEYS)}")
    if not all(isinstance(data[key], str) for key in ("cell", "workload", "corner", "run")):
        raise StressError(f"{path}: cell, workload, corner or run is not a string")
    if not all(is_number(data[key]) for key in ("period", "step", "cycles")):
        raise StressError(f"{path}: period, step or cycles is not a number")
    if not isinstance(data["devices"], list) or not data["devices"]:
        raise StressError(f"{path}: no device")
    devices = []
    for number, item in enumerate(data["devices"]):
        where = f"{path}: device {number}"
        if not isinstance(item, dict) or set(item) != DEVICE_KEYS:
            raise StressError(f"{where} does not have the keys {sorted(DEVICE_KEYS)}")
        if not isinstance(item["instance"], str) or item["device"] != PMOS:
            raise StressError(f"{where}: a duty belongs to a named {PMOS}")
        if not isinstance(item["nets"], list) or len(item["nets"]) != 4 or not all(
                isinstance(net, str) for net in item["nets"]):
            raise StressError(f"{where}: nets are not four names")
        if not all(is_number(item[key]) for key in ("width", "length", "duty")):
            raise StressError(f"{where}: width, length or duty is not a number")
        if not 0 <= item["duty"] <= 1:
            raise StressError(f"{where}: the duty {item['duty']} of {item['instance']} lies outside [0, 1]")
        devices.append(Duty(item["instance"], item["device"], tuple(item["nets"]), float(item["width"]),
                            float(item["length"]), float(item["duty"])))
    names = [device.instance.lower() for device in devices]
    if len(set(names)) != len(names):
        raise StressError(f"{path}: an instance stands twice")
    return Duties(data["cell"], data["workload"], data["corner"], data["run"], float(data["period"]),
                  int(data["cycles"]), float(data["step"]), tuple(devices))


def duties_of(workload, subcircuit, times, volts, run, corner=CORNER):
    """The Duties of every PMOS from a transient's waveforms; an output off its stated level fails."""
    start, end = workload.window()
    inside = (times >= start) & (times <= end)
    for pin, level in workload.expected.items():
        worst = float(np.max(np.abs(volts[pin][inside] - level * corner.vdd)))
        if worst > OUTPUT_MARGIN * corner.vdd:
            raise StressError(f"{workload.cell} under {workload.name}: {pin} strays {worst:.3f} V from its "
                              f"level {level} over the cycles of the duty")
    devices = []
    for device in subcircuit.devices:
        if device.model != PMOS:
            continue
        drain, gate, source = device.nets[:3]
        width, length = geometry(device)
        duty = stress_duty(times, volts[gate], volts[source], volts[drain], corner.vdd, start, end)
        devices.append(Duty(device.name, device.model, tuple(device.nets), width, length, duty))
    if not devices:
        raise StressError(f"{subcircuit.name} has no {PMOS}")
    return Duties(workload.cell, workload.name, corner.name, run, workload.period, workload.cycles, STEP,
                  tuple(devices))


# runs
def analyse(root, cell, netlist_path, pins, run, path=WORKLOADS):
    """Run one transient per workload of a cell, write each workload's duties and return
    {workload: Duties}.

    pins are the cell's {name: 'input' or 'output'}, and run names the run.
    """
    workloads = read_workloads(cell, pins, path)
    subcircuit = netlist.read(netlist_path, cell)

    # Build one job per workload
    batch = []
    nodes = {}
    for name, workload in workloads.items():
        deck, nodes[name] = stress_deck(workload, subcircuit, netlist_path)
        batch.append(jobs.Job(f"stress.{name}.{cell}", run_folder(root, name, cell), deck,
                              inputs=(Path(netlist_path),), outputs=(DATA,), root=root))
    print(f"stress analysis of {cell} at {CORNER.name}: {len(batch)} transients of "
          f"{workloads['toggle'].cycles + 1} cycles", flush=True)
    jobs.run_all(batch, "stress")

    # Take the duties
    found = {}
    for name, workload in workloads.items():
        times, volts = read_waveforms(run_folder(root, name, cell) / DATA, nodes[name])
        found[name] = duties_of(workload, subcircuit, times, volts, run)
        written = found[name].write(duties_path(root, name, cell))
        print(f"  {name}: {len(found[name].devices)} PMOS duties in {written}", flush=True)
    return found


def check_against_kit(workloads, kit_cell):
    """Fail unless each workload of {name: Workload} clocks the kit cell's ff group on its
    clock pin with the clock at rest on the level where clocked_on is false, and holds
    every pin of the group's clear and preset at a level where that function is false."""
    flop = kit_cell.ff
    if flop is None:
        raise StressError(f"{kit_cell.name} has no ff group to hold its workloads to")
    try:
        clocked_on = Function(flop.clocked_on)
        asynchronous = [Function(text) for text in (flop.clear, flop.preset) if text]
    except FunctionError as error:
        raise StressError(f"{kit_cell.name}: {error}") from error
    for name, workload in workloads.items():
        where = f"the {name} workload of {kit_cell.name}"
        if clocked_on.pins() != [workload.clock]:
            raise StressError(f"{where} clocks on {workload.clock}, but the kit's ff group clocks on "
                              f"\"{flop.clocked_on}\"")
        if clocked_on({workload.clock: workload.inactive}) != 0:
            raise StressError(f"{where} rests {workload.clock} at {workload.inactive}, where the kit's "
                              f"clocked_on \"{flop.clocked_on}\" is true; it rests at {1 - workload.inactive}")
        for function in asynchronous:
            levels = {pin: workload.pins[pin].level(0) for pin in function.pins() if pin in workload.pins}
            if set(levels) != set(function.pins()) or function(levels) != 0:
                raise StressError(f"{where} asserts \"{function.text}\" of the kit's ff group, which it must "
                                  f"hold deasserted")


def pins_of(kit_cell):
    """{name: direction} of a kit cell's signal pins."""
    return {pin.name: pin.direction for pin in kit_cell.pins.values()}
