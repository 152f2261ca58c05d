"""Timed paths of the reset tree"""

import hashlib
import json
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import characterise, jobs, netlist, project, spice
from .kit import KitLibrary, kit_tables
from .measure import EDGE_STEPS, STEP_CAP

BOUND_PCT = 10.0
DESIGN = "reset_tree"
TOOLS = ("yosys", "sta", "ngspice")
REPORT = Path("reports") / "timed_paths.md"
CHECKS = ("setup", "hold", "recovery", "removal")
SUPPLIES = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}
RESET = "rst_n"
SERIAL = "serial_in"

# Rising clock edges of the playback; the reset is asserted again after the last one
EDGES = 8

# OpenSTA reports six digits, so a table value that it used lies within this of the library's
TABLE_MATCH = 1e-4

# Registers whose reset pins hang on the synchroniser
SHIFT_REGISTERS = tuple(f"stage_{number}_reg" for number in range(1, 8)) + ("serial_out_reg",)


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class TimedPath:
    start: str
    end: str
    edge: str
    through: str = ""

    @property
    def name(self):
        via = f" through {self.through}" if self.through else ""
        return f"{self.start}{via} to {self.end} {self.edge}"


# Fixed paths. The synchroniser's release goes into the eight reset pins, one register goes into
# the next in both directions, and the reset input goes through a clear arc into the next D.
PATHS = tuple(TimedPath("sync_second_reg/CLK", f"{register}/RESET_B", "rise") for register in SHIFT_REGISTERS) + (
    TimedPath("stage_3_reg/CLK", "stage_4_reg/D", "rise"),
    TimedPath("stage_3_reg/CLK", "stage_4_reg/D", "fall"),
    TimedPath(RESET, "sync_second_reg/D", "fall", through="sync_first_reg/RESET_B"),
)


@dataclass
class Judged:
    """One written library with the netlists that it was characterised on."""

    name: str
    corner: str
    library: Path
    netlists: Path
    folder: Path
    plain: bool = False

    @property
    def title(self):
        return f"{self.corner} on the kit's plain SPICE" if self.plain else self.corner


def judged(root, corners, plain=()):
    """The libraries to judge: each corner on the extraction, and each plain corner on the
    kit's plain SPICE under its own name and netlist folder."""
    root = Path(root)
    found = [Judged(corner, corner, project.library_path(root, corner), root / "build" / "netlists" / corner,
                    root / "build" / "paths" / corner) for corner in corners]
    found += [Judged(f"plain/{corner}", corner, project.library_path(root, corner, plain=True),
                     root / "build" / "netlists" / "plain" / corner, root / "build" / "paths" / "plain" / corner,
                     plain=True) for corner in plain]
    return found


# Report reading


@dataclass
class Row:
    """One row of an OpenSTA report: its columns, edge and description."""

    number: int
    values: dict
    edge: str
    text: str


@dataclass
class Pin:
    """A pin of a reported data path."""

    pin: str
    cell: str
    edge: str
    capacitance: float | None
    slew: float | None
    delay: float | None
    time: float


@dataclass
class PathReport:
    startpoint: str
    endpoint: str
    group: str
    kind: str
    pins: list
    arrival: float
    check: str
    clock_slew: float | None
    margin: float
    slack: float

    @property
    def launch(self):
        return self.pins[0].time


@dataclass
class PulseWidth:
    pin: str
    side: str
    required: float
    actual: float
    slack: float


@dataclass
class Timing:
    units: dict
    bound: dict
    checks: dict
    pulse_widths: list
    paths: list


LABEL = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type|Pin|Check): (.+)$")
RULE = re.compile(r"^-+$")
COLUMNS = ("Cap", "Slew", "Delay", "Time")
PIN_TEXT = re.compile(r"^(\S+) \(([\w]+)\)$")
KNOWN_TEXT = re.compile(
    r"^(clock \w+ \((rise|fall) edge\)|clock network delay \(ideal\)|input external delay|"
    r"output external delay|clock reconvergence pessimism|library (setup|hold|recovery|removal) time|"
    r"data arrival time|data required time|slack \((MET|VIOLATED)\)|open edge arrival time|"
    r"close edge arrival time|required pulse width \((high|low)\)|actual pulse width|\S+/\S+)$")
EDGE_MARKS = {"^": "rise", "v": "fall"}
UNCONSTRAINED = "(Path is unconstrained)"

# The check that each fixed path's endpoint pin takes. A data pin stays an endpoint without any
# check, but a clear pin is one only while recovery or removal is defined on it.
ENDPOINT_CHECKS = {"RESET_B": "recovery", "D": "setup"}
ENDPOINT_ANY_CHECK = {"RESET_B": ("recovery", "removal")}
ARRIVAL = re.compile(r"^\((\S+) ([v^])\) r (\S+):(\S+) f (\S+):(\S+)$")
SLEWS = re.compile(r"^(\S+) \^ (\S+):(\S+) v (\S+):(\S+)$")


def sections(text, where, names):
    """Split an OpenSTA log at its 'aver section' lines; a warning, an error, a missing
    section or a run that did not reach its end fails."""
    problems = [line.strip() for line in text.splitlines()
                if re.match(r"^\s*(Warning|Error)\b", line)]
    if problems:
        raise PathError(f"{where}: OpenSTA printed {'; '.join(problems[:5])}")
    found = {}
    current = None
    done = False
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.match(r"^aver section (.+)$", line)
        if match:
            current = match.group(1).strip()
            found[current] = []
            continue
        if line.strip() == "aver done":
            done = True
            current = None
            continue
        if current is None:
            if line.strip():
                raise PathError(f"{where}:{number}: cannot read {line.strip()!r} outside a section")
            continue
        found[current].append((number, line.rstrip()))
    if not done:
        raise PathError(f"{where}: OpenSTA did not reach the end of its script")
    for name in names:
        if name not in found:
            raise PathError(f"{where}: the report has no {name} section")
    return found


def rows(lines, where):
    """Rows of a report section; a line that fits none of OpenSTA's forms fails.

    where is the log's name, and each line carries its number in the log.
    """
    found = []
    columns = None
    for number, line in lines:
        text = line.strip()
        if not text or RULE.match(text):
            found.append(("blank" if not text else "rule", number, text))
            continue
        label = LABEL.match(text)
        if label:
            found.append(("label", number, (label.group(1), label.group(2))))
            continue
        if text.startswith("aver note "):
            found.append(("note", number, text[len("aver note "):]))
            continue
        if text == UNCONSTRAINED:
            found.append(("unconstrained", number, text))
            continue
        words = text.split()
        if words[-1] == "Description" and all(word in COLUMNS for word in words[:-1]):
            columns = [(word, line.index(word) + len(word)) for word in words[:-1]]
            continue
        if columns is None:
            raise PathError(f"{where}:{number}: cannot read {text!r}")
        found.append(("row", number, row(line, columns, number, where)))
    return found


def row(line, columns, number, where):
    values = {}
    start = 0
    for name, end in columns:
        cell = line[start:end].strip()
        start = end
        if not cell:
            continue
        try:
            values[name] = float(cell)
        except ValueError:
            raise PathError(f"{where}:{number}: cannot read {line.strip()!r}") from None
    rest = line[start:].strip()
    edge = ""
    if rest[:2] in ("^ ", "v "):
        edge, rest = EDGE_MARKS[rest[0]], rest[2:].strip()
    if not values or not (KNOWN_TEXT.match(rest) or PIN_TEXT.match(rest)):
        raise PathError(f"{where}:{number}: cannot read {line.strip()!r}")
    return Row(number, values, edge, rest)


def path_report(lines, where, section, unconstrained=False):
    """The one path of a report_checks section. With unconstrained, the path must be one
    that no check ends, which OpenSTA reports with its arrival alone."""
    items = rows(lines, where)
    if unconstrained:
        return unconstrained_report(items, where, section)
    labels, found, arrival_at, pins = launched_path(items, where, section)
    checks = [re.match(r"library (\w+) time", item.text) for item in found[arrival_at:]]
    checks = [(match.group(1), item) for match, item in zip(checks, found[arrival_at:]) if match]
    clocks = [item for item in found[arrival_at + 1:] if item.text.startswith("clock ") and "edge" in item.text]
    slacks = [item for item in found if item.text.startswith("slack")]
    if len(checks) != 1 or len(slacks) != 1 or len(clocks) != 1:
        raise PathError(f"{where}: the {section} section gives no single check, capture clock and slack")
    check, margin = checks[0]
    return PathReport(
        startpoint=labels["Startpoint"].split()[0],
        endpoint=labels["Endpoint"].split()[0],
        group=labels["Path Group"],
        kind=labels["Path Type"],
        pins=pins,
        arrival=found[arrival_at].values["Time"],
        check=check,
        clock_slew=clocks[0].values.get("Slew"),
        margin=margin.values["Delay"],
        slack=slacks[0].values["Time"],
    )


def launched_path(items, where, section):
    """The labels, rows, place of the arrival row and pins of the one path of a section."""
    labels = {value[0]: value[1] for kind, _, value in items if kind == "label"}
    for name in ("Startpoint", "Endpoint", "Path Group", "Path Type"):
        if name not in labels:
            raise PathError(f"{where}: the {section} section gives no {name}")
    if sum(1 for kind, _, value in items if kind == "label" and value[0] == "Startpoint") != 1:
        raise PathError(f"{where}: the {section} section holds more than one path")
    found = [value for kind, _, value in items if kind == "row"]
    texts = [item.text for item in found]
    if "data arrival time" not in texts:
        raise PathError(f"{where}: the {section} section gives no data arrival time")
    arrival_at = texts.index("data arrival time")
    pins = []
    for item in found[:arrival_at]:
        match = PIN_TEXT.match(item.text)
        if not match:
            continue
        if not item.edge or "Time" not in item.values:
            raise PathError(f"{where}:{item.number}: the pin row {item.text!r} lacks its edge or time")
        pins.append(Pin(match.group(1), match.group(2), item.edge, item.values.get("Cap"),
                        item.values.get("Slew"), item.values.get("Delay"), item.values["Time"]))
    if not pins:
        raise PathError(f"{where}: the {section} section holds no pin")
    return labels, found, arrival_at, pins


def unconstrained_report(items, where, section):
    """The arrival of a path that no check ends, such as into a reset pin whose recovery
    table the study left out."""
    labels, found, arrival_at, pins = launched_path(items, where, section)
    if labels["Path Group"] != "unconstrained" or not any(kind == "unconstrained" for kind, _, _ in items):
        raise PathError(f"{where}: the {section} section reports a constrained path where no check was expected")
    if found[arrival_at + 1:]:
        raise PathError(f"{where}: the {section} section is not a single unconstrained path")
    return PathReport(startpoint=labels["Startpoint"].split()[0], endpoint=labels["Endpoint"].split()[0],
                      group=labels["Path Group"], kind=labels["Path Type"], pins=pins,
                      arrival=found[arrival_at].values["Time"], check=None, clock_slew=None, margin=None,
                      slack=None)


def pulse_widths(lines, where):
    """Each clock pin's min_pulse_width check."""
    found = []
    pin = None
    values = {}
    for kind, number, value in rows(lines, where):
        if kind == "label" and value[0] == "Pin":
            pin, values = value[1], {}
        elif kind == "label" and value[0] == "Check":
            if value[1] != "sequential_clock_pulse_width":
                raise PathError(f"{where}:{number}: unexpected check {value[1]}")
        elif kind == "row" and pin is not None:
            side = re.match(r"required pulse width \((high|low)\)", value.text)
            if side:
                values["side"] = side.group(1)
                values["required"] = value.values["Time"]
            elif value.text == "actual pulse width":
                values["actual"] = value.values["Time"]
            elif value.text.startswith("slack"):
                if set(values) != {"side", "required", "actual"}:
                    raise PathError(f"{where}:{number}: the check of {pin} is incomplete")
                found.append(PulseWidth(pin, values["side"], values["required"], values["actual"],
                                        value.values["Time"]))
                pin = None
        elif kind == "label":
            raise PathError(f"{where}:{number}: unexpected {value[0]}")
    if not found:
        raise PathError(f"{where}: the min_pulse_width section holds no check")
    if not any(kind == "note" and "clock pins only" in value for kind, _, value in rows(lines, where)):
        raise PathError(f"{where}: the min_pulse_width section does not say that it covers clock pins only")
    return found


def read_timing(text, where, paths=PATHS, checks=CHECKS, edges=None):
    """Everything that the OpenSTA script reports, checked section by section.

    checks names the constraint checks that the written library defines, and edges the
    (check, edge of the constrained pin) of each table it writes, every edge of each
    check when not given. The section of any other check must report that no path was
    found, since the study left its tables out of the library, and a fixed path into an
    edge without its table is timed by its arrival alone.
    """
    edges = edges if edges is not None else {(check, edge) for check in checks for edge in ("rise", "fall")}
    names = ["read", "units", "binding", *CHECKS, "min_pulse_width", *[f"path {n}" for n in range(len(paths))],
             "sdf"]
    found = sections(text, where, names)
    for name in ("read", "sdf"):
        for number, line in found[name]:
            if line.strip():
                raise PathError(f"{where}:{number}: cannot read {line.strip()!r} in the {name} section")

    # read the units
    units = {}
    for number, line in found["units"]:
        words = line.split()
        if len(words) != 2:
            raise PathError(f"{where}:{number}: cannot read {line.strip()!r} as a unit")
        units[words[0]] = words[1]

    # read the bindings
    bound = {}
    for number, line in found["binding"]:
        words = line.split()
        if len(words) != 5 or words[:2] != ["aver", "bound"]:
            raise PathError(f"{where}:{number}: cannot read {line.strip()!r} as a binding")
        bound[words[2]] = (words[3], words[4])
    if not bound:
        raise PathError(f"{where}: no instance is bound")

    # read the checks and paths
    reported = {}
    for name in CHECKS:
        if name not in checks:
            text = [line.strip() for _, line in found[name] if line.strip()]
            if text != ["No paths found."]:
                raise PathError(f"{where}: the library defines no {name} check, but its section reads {text[:3]}")
            continue
        report = path_report(found[name], where, name)
        if report.check != name:
            raise PathError(f"{where}: the {name} section reports a {report.check} check")
        reported[name] = report
    reports = [arrival_report(found[f"path {number}"], where, f"path {number}", path)
               if arrival_only(path, checks) else
               path_report(found[f"path {number}"], where, f"path {number}",
                           unconstrained=(ENDPOINT_CHECKS.get(path.end.split("/")[-1]), path.edge) not in edges)
               for number, path in enumerate(paths)]
    return Timing(units, bound, reported, pulse_widths(found["min_pulse_width"], where), reports)


def arrival_only(path, checks):
    """Whether a fixed path ends at a pin that no check of the library makes an endpoint,
    such as RESET_B where the study left recovery and removal out; OpenSTA then reports
    no path to it, only the arrival there."""
    pin = path.end.split("/")[-1]
    return pin in ENDPOINT_ANY_CHECK and not any(check in checks for check in ENDPOINT_ANY_CHECK[pin])


def arrival_report(lines, where, section, path):
    """The launch and arrival of a path into a pin that is no endpoint, from OpenSTA's
    report_arrival at its start and end and report_slews at its end."""
    text = [(number, line.strip()) for number, line in lines if line.strip()]
    notes = [line for _, line in text if line.startswith("aver note ")]
    values = [(number, line) for number, line in text if not line.startswith("aver note ")]
    if not notes or len(values) < 3:
        raise PathError(f"{where}: the {section} section gives no note, arrivals and slew of {path.name}")
    arrivals = []
    for number, line in values[:-1]:
        match = ARRIVAL.match(line)
        if not match:
            raise PathError(f"{where}:{number}: cannot read {line!r} as an arrival")
        arrivals.append((number, match.groups()))
    slew = SLEWS.match(values[-1][1])
    if not slew or slew.group(1) != path.end:
        raise PathError(f"{where}:{values[-1][0]}: cannot read {values[-1][1]!r} as the slews of {path.end}")

    # Take the rising clock edge that launches the path, at its start and at its end
    launched = [groups for _, groups in arrivals if groups[1] == "^"]
    if len(launched) != 2:
        raise PathError(f"{where}: the {section} section gives no single rising clock at {path.start} and "
                        f"{path.end}")
    launch, arrival = launched

    def latest(groups, edge):
        value = groups[3] if edge == "rise" else groups[5]
        try:
            return float(value)
        except ValueError:
            raise PathError(f"{where}: the {section} section gives no {edge} arrival") from None

    try:
        end_slew = float(slew.group(3) if path.edge == "rise" else slew.group(5))
    except ValueError:
        raise PathError(f"{where}: the {section} section gives no {path.edge} slew at {path.end}") from None
    pins = [Pin(path.start, "", "rise", None, None, None, latest(launch, "rise")),
            Pin(path.end, "", path.edge, None, end_slew, None, latest(arrival, path.edge))]
    return PathReport(startpoint=path.start, endpoint=path.end, group="none", kind="arrival", pins=pins,
                      arrival=pins[-1].time, check=None, clock_slew=None, margin=None, slack=None)


def defined_checks(library, cells):
    """The constraint checks of CHECKS that a written library defines on the given cells."""
    return tuple(name for name in CHECKS if name in {check for check, _ in defined_edges(library, cells)})


def defined_edges(library, cells):
    """(check, edge of the constrained pin) of each constraint table of CHECKS that a
    written library defines on the given cells."""
    found = set()
    for cell in cells:
        for _, _, timing_type, kind in kit_tables(library, cell).tables:
            for name in CHECKS:
                if timing_type.startswith(name) and kind in ("rise_constraint", "fall_constraint"):
                    found.add((name, kind.split("_")[0]))
    return found


def match_path(path, report, where):
    """Check that a report is the fixed path that it was asked for."""
    pins = [pin.pin for pin in report.pins]
    if pins[0] != path.start or pins[-1] != path.end or (path.through and path.through not in pins):
        raise PathError(f"{where}: OpenSTA reports {' -> '.join(pins)} for {path.name}")
    if report.pins[-1].edge != path.edge:
        raise PathError(f"{where}: OpenSTA reports a {report.pins[-1].edge} at {path.end} for {path.name}")


# Library tables


def arcs(report):
    """(cell, input pin, output pin) rows of each cell arc on a reported path."""
    found = []
    for before, after in zip(report.pins, report.pins[1:]):
        if "/" in before.pin and "/" in after.pin and before.pin.split("/")[0] == after.pin.split("/")[0]:
            found.append((before.cell, before, after))
    return found


def table_of(tables, pin, related, kind, types=None):
    found = [table for (own, other, timing_type, table_kind), table in tables.items()
             if own == pin and other == related and table_kind == kind and (types is None or timing_type in types)]
    if len(found) != 1:
        raise PathError(f"{len(found)} {kind} tables of pin {pin} related to {related}")
    return found[0]


def inside(table, x, y, what):
    """Fail where a lookup would leave a table's grid."""
    for axis, value, name in ((table.index_1, x, "index_1"), (table.index_2, y, "index_2")):
        if axis is not None and not axis[0] <= value <= axis[-1]:
            raise PathError(f"{what}: {value} lies outside {name} {axis[0]:g} to {axis[-1]:g}")


def check_tables(report, library, where):
    """Check each lookup on a path: inside its grid, and the value that OpenSTA reports is
    the written library's, so the path was timed with the written tables.

    OpenSTA gives a pin the largest slew of all the arcs into it, such as the clear arc's at a
    register's Q, so a reported slew may exceed its own arc's table value.
    """
    looked = []
    tables = {}
    for cell, before, after in arcs(report):
        if cell not in tables:
            tables[cell] = kit_tables(library, cell).tables
        source, drain = before.pin.split("/")[1], after.pin.split("/")[1]
        what = f"{where}: {cell} {source} to {drain} {after.edge}"
        for kind, reported in ((f"cell_{after.edge}", after.delay), (f"{after.edge}_transition", after.slew)):
            table = table_of(tables[cell], drain, source, kind)
            if before.slew is None or after.capacitance is None or reported is None:
                raise PathError(f"{what}: the report lacks the slew, load or value of {kind}")
            inside(table, before.slew, after.capacitance, f"{what} {kind}")
            value = table.lookup(before.slew, after.capacitance)
            merged = kind.endswith("transition") and reported > value
            if abs(value - reported) > TABLE_MATCH and not merged:
                raise PathError(f"{what}: OpenSTA reports {kind} {reported}, the written table gives {value:.6f}")
            looked.append((f"{cell} {source} to {drain} {kind}", before.slew, after.capacitance, value))

    # look up the endpoint's check
    end = report.pins[-1]
    if "/" in end.pin and report.check in CHECKS:
        cell, pin = end.cell, end.pin.split("/")[1]
        tables.setdefault(cell, kit_tables(library, cell).tables)
        table = table_of(tables[cell], pin, "CLK", f"{end.edge}_constraint",
                         types=(f"{report.check}_rising", f"{report.check}_falling"))
        what = f"{where}: {cell} {pin} {report.check}"
        if report.clock_slew is None or end.slew is None:
            raise PathError(f"{what}: the report lacks a slew")
        inside(table, report.clock_slew, end.slew, what)
        value = table.lookup(report.clock_slew, end.slew)
        # OpenSTA subtracts a setup or recovery time from the capture edge and adds a hold or removal time
        margin = -report.margin if report.kind == "max" else report.margin
        if abs(value - margin) > TABLE_MATCH:
            raise PathError(f"{what}: OpenSTA reports {report.margin}, the written table gives {value:.6f}")
        looked.append((f"{cell} {pin} {report.check}", report.clock_slew, end.slew, value))
    return looked


# Constraints


@dataclass
class Constraints:
    clock: str = ""
    clock_port: str = ""
    period: float = 0.0
    rise: float = 0.0
    fall: float = 0.0
    clock_transition: float | None = None
    input_delay: dict = field(default_factory=dict)
    input_transition: dict = field(default_factory=dict)
    output_delay: dict = field(default_factory=dict)
    load: dict = field(default_factory=dict)


PORTS = r"\[get_ports \{?([\w ]+?)\}?\]"
SDC_FORMS = (
    ("clock", re.compile(r"create_clock -name (\w+) -period (\S+) -waveform \{(\S+) (\S+)\} " + PORTS)),
    ("clock_transition", re.compile(r"set_clock_transition (\S+) \[get_clocks (\w+)\]")),
    ("input_delay", re.compile(r"set_input_delay (\S+) -clock (\w+) " + PORTS)),
    ("input_transition", re.compile(r"set_input_transition (\S+) " + PORTS)),
    ("output_delay", re.compile(r"set_output_delay (\S+) -clock (\w+) " + PORTS)),
    ("load", re.compile(r"set_load (\S+) " + PORTS)),
)


def read_constraints(path):
    """The few SDC commands that the playback needs; any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} is missing")
    found = Constraints()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        for name, form in SDC_FORMS:
            match = form.fullmatch(text)
            if match:
                break
        else:
            raise PathError(f"{path}:{number}: cannot read {text!r}")
        try:
            value = float(match.group(2) if name == "clock" else match.group(1))
            if name == "clock":
                found.clock, found.period = match.group(1), value
                found.rise, found.fall = float(match.group(3)), float(match.group(4))
                found.clock_port = match.group(5).strip()
            elif name == "clock_transition":
                found.clock_transition = value
            else:
                for port in match.groups()[-1].split():
                    getattr(found, name)[port] = value
        except ValueError:
            raise PathError(f"{path}:{number}: cannot read a number in {text!r}") from None
    if not found.clock or found.clock_transition is None:
        raise PathError(f"{path}: no clock with a transition")
    return found


# Mapping and timing


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise PathError(f"{', '.join(missing)} not on PATH")


def tool_run(command, folder, log, environment):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / log, "w") as output:
        completed = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, **environment))
    return completed.returncode, (folder / log).read_text(errors="replace")


def mapped_design(path, library):
    """The mapped design from Yosys's JSON: each instance's cell and pin nets, and the ports.

    Every instance must be a cell of the written library. OpenSTA could time a gate only with the
    kit's library read beside the written one, and then it would time the written cells with the
    kit's tables, so a design with gates fails here.
    """
    try:
        design = json.loads(Path(path).read_text())
        module = design["modules"][DESIGN]
    except (OSError, ValueError, KeyError) as error:
        raise PathError(f"{path}: no mapped {DESIGN}: {error}") from None
    written = set(KitLibrary.load(library).cell_names)
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for bit in net["bits"]:
            if isinstance(bit, int):
                names.setdefault(bit, name)
    instances = {}
    for name, cell in module["cells"].items():
        if cell["type"].startswith("$"):
            raise PathError(f"{path}: {name} is a generic {cell['type']} that Yosys left unmapped")
        if cell["type"] not in written:
            raise PathError(f"{path}: {name} is a {cell['type']}, which is not in {library}")
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise PathError(f"{path}: {name}/{pin} is not one bit")
            bit = bits[0]
            if bit in ("0", "1"):
                pins[pin] = "vgnd" if bit == "0" else "vpwr"
            elif isinstance(bit, int) and bit in names:
                pins[pin] = names[bit]
            else:
                raise PathError(f"{path}: {name}/{pin} is tied to {bit!r}")
        instances[name] = (cell["type"], pins)
    ports = {name: (port["direction"], names[port["bits"][0]]) for name, port in module["ports"].items()}
    return instances, ports


def map_design(root, item, kit_library):
    """Map the reset tree onto a written library with Yosys."""
    folder = item.folder
    environment = {
        "AVER_DESIGN": str(root / "sta" / f"{DESIGN}.v"),
        "AVER_LIBERTY": str(item.library),
        "AVER_KIT_LIBERTY": str(kit_library),
        "AVER_MAPPED": str(folder / f"{DESIGN}.v"),
        "AVER_MAPPED_JSON": str(folder / f"{DESIGN}.json"),
    }
    code, log = tool_run(["yosys", "-q", "-l", "yosys.log", "-c", str(root / "sta" / "map.tcl")], folder,
                         "yosys.out", environment)
    if (folder / "yosys.log").is_file():
        log += (folder / "yosys.log").read_text(errors="replace")
    problems = [line.strip() for line in log.splitlines() if re.search(r"\b(Warning|ERROR)\b", line, re.I)]
    if code != 0 or problems:
        raise PathError(f"Yosys exit status {code}, see {folder / 'yosys.log'}: {'; '.join(problems[:5])}")
    return mapped_design(folder / f"{DESIGN}.json", item.library)


def time_design(root, item, paths=PATHS, checks=CHECKS, edges=None):
    """Time the mapped design with OpenSTA, write its SDF and read it back."""
    folder = item.folder
    environment = {
        "AVER_LIBERTY": str(item.library),
        "AVER_MAPPED": str(folder / f"{DESIGN}.v"),
        "AVER_SDC": str(root / "sta" / f"{DESIGN}.sdc"),
        "AVER_SDF": str(folder / f"{DESIGN}.sdf"),
        "AVER_PATHS": " ".join("{" + " ".join([path.start, path.through or "{}", path.end, path.edge,
                                               "arrival" if arrival_only(path, checks) else "path"]) + "}"
                               for path in paths),
    }
    code, log = tool_run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit",
                          str(root / "sta" / "timing.tcl")], folder, "sta.log", environment)
    if code != 0:
        raise PathError(f"OpenSTA exit status {code}, see {folder / 'sta.log'}")
    return read_timing(log, str(folder / "sta.log"), paths, checks, edges)


# Playback


@dataclass
class Playback:
    """The PWL points of each input and the end of the run, in seconds."""

    sources: dict
    stop: float


def full_ramp(library, slew):
    """The 0 to 100 % time of the library's driver at a slew in library units, in seconds."""
    driver = library.driver_waveform
    if not driver.index_1[0] <= slew <= driver.index_1[-1]:
        raise PathError(f"slew {slew} lies outside the driver waveform's index")
    spans = driver.values[:, -1] - driver.values[:, 0]
    return float(np.interp(slew, driver.index_1, spans)) * library.units.time.scale


def ramp_points(events, level, vdd, ramp):
    """PWL points of a pin that starts at a level and moves at each (time, level)."""
    points = [(0.0, level * vdd)]
    for at, new in events:
        points += [(at - ramp / 2, level * vdd), (at + ramp / 2, new * vdd)]
        level = new
    return points


def schedule(constraints, library, vdd, edges=EDGES):
    """The clock, the reset and the serial input of a playback.

    The reset is released after the first rising edge and asserted again after the last, and
    the serial input toggles every cycle from the release, so every stage switches.
    """
    unit = library.units.time.scale
    period = constraints.period * unit
    rise = constraints.rise * unit
    fall = constraints.fall * unit
    first = period + rise
    clock_ramp = full_ramp(library, constraints.clock_transition)
    clock_events = []
    for edge in range(edges):
        at = first + edge * period
        clock_events += [(at, 1), (at + fall - rise, 0)]
    sources = {constraints.clock_port: ramp_points(clock_events, 0, vdd, clock_ramp)}
    for port in (RESET, SERIAL):
        if port not in constraints.input_delay or port not in constraints.input_transition:
            raise PathError(f"the constraints give {port} no input delay or transition")
    delay = {port: constraints.input_delay[port] * unit for port in (RESET, SERIAL)}
    ramps = {port: full_ramp(library, constraints.input_transition[port]) for port in (RESET, SERIAL)}
    last = first + (edges - 1) * period
    sources[RESET] = ramp_points([(first + delay[RESET], 1), (last + delay[RESET], 0)], 0, vdd, ramps[RESET])
    toggles = [(first + edge * period + delay[SERIAL], (edge + 1) % 2) for edge in range(edges - 1)]
    sources[SERIAL] = ramp_points(toggles, 0, vdd, ramps[SERIAL])
    return Playback(sources, last + period)


def pwl(points):
    text = " ".join(f"{spice.number(at)} {spice.number(level)}" for at, level in points)
    return f"pwl({text})"


def spice_name(name):
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", name).lower()
    if cleaned in SUPPLIES.values():
        raise PathError(f"the net {name} takes a supply's name")
    return cleaned


def playback_deck(item, instances, ports, constraints, playback, step, corner, capacitance_unit):
    """A transient of the mapped design on the netlists that its library was characterised on."""
    includes = []
    lines = []
    for cell in sorted({cell for cell, _ in instances.values()}):
        path = item.netlists / f"{cell}.sp"
        try:
            order = netlist.read(path, cell).ports
        except netlist.NetlistError as error:
            raise PathError(str(error)) from None
        includes.append(f'.include "{path.resolve()}"')
        for name, (own, pins) in sorted(instances.items()):
            if own != cell:
                continue
            nets = []
            for port in order:
                if port in SUPPLIES:
                    nets.append(SUPPLIES[port])
                elif port in pins:
                    nets.append(pins[port] if pins[port] in SUPPLIES.values() else spice_name(pins[port]))
                else:
                    raise PathError(f"{path}: port {port} of {cell} is not connected in {name}")
            lines.append(f"x{spice_name(name)} {' '.join(nets)} {cell}")
    sources = []
    for port, (direction, net) in sorted(ports.items()):
        if direction == "input":
            if port not in playback.sources:
                raise PathError(f"input {port} has no stimulus")
            sources.append(f"v{spice_name(port)} {spice_name(net)} 0 {pwl(playback.sources[port])}")
        elif port in constraints.load:
            sources.append(f"c{spice_name(port)} {spice_name(net)} 0 "
                           f"{spice.number(constraints.load[port] * capacitance_unit)}")
        else:
            raise PathError(f"output {port} has no load in the constraints")
    nets = sorted({spice_name(net) for _, pins in instances.values() for net in pins.values()
                   if net not in SUPPLIES.values()} | {spice_name(net) for _, net in ports.values()})
    deck = "\n".join([
        f"* {DESIGN} on {item.library.name} at {item.title}",
        spice.model_lines(corner.process),
        *includes,
        f".temp {spice.number(corner.temp)}",
        ".option method=trap",
        f"vvpwr vpwr 0 {spice.number(corner.vdd)}",
        "vvgnd vgnd 0 0",
        f"vvpb vpb 0 {spice.number(corner.vdd)}",
        "vvnb vnb 0 0",
        *sources,
        *lines,
        ".control",
        "set num_threads=1",
        f"tran {spice.number(step)} {spice.number(playback.stop)} 0 {spice.number(step)}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"wrdata waves.txt {' '.join(f'v({net})' for net in nets)}",
        'echo "aver done"',
        ".endc",
        ".end",
    ])
    return deck + "\n", nets


def read_waves(path):
    """Time and node voltages that wrdata wrote, by node name."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise PathError(f"{path} is empty")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise PathError(f"{path}: cannot read the waveforms: {error}") from None
    if names[0] != "time" or data.shape[1] != len(names) or len(data) < 2:
        raise PathError(f"{path}: the columns do not match the header")
    waves = {}
    for index, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((\w+)\)", name)
        waves[match.group(1) if match else name] = data[:, index]
    return data[:, 0], waves


def crossings(times, values, level, edge):
    """Times at which a waveform crosses a level in one direction, linearly interpolated."""
    if edge == "rise":
        found = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        found = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    share = (level - values[found]) / (values[found + 1] - values[found])
    return times[found] + share * (times[found + 1] - times[found])


@dataclass
class Sample:
    launch: float
    delay: float
    slew: float


def samples(times, waves, start, end, edge, start_edge, thresholds, vdd, events):
    """Every switching of a path's endpoint in its direction after a launch at its start,
    before the next edge of any source; its delay and slew in seconds."""
    rising = edge == "rise"
    start_level = (thresholds.input_rise if start_edge == "rise" else thresholds.input_fall) * vdd
    middle = (thresholds.output_rise if rising else thresholds.output_fall) * vdd
    low = (thresholds.slew_lower_rise if rising else thresholds.slew_lower_fall) * vdd
    high = (thresholds.slew_upper_rise if rising else thresholds.slew_upper_fall) * vdd
    found = []
    for launch in crossings(times, waves[start], start_level, start_edge):
        later = [event for event in events if event > launch + 1e-13]
        until = min(later) if later else times[-1]
        arrivals = [at for at in crossings(times, waves[end], middle, edge) if launch < at < until]
        if not arrivals:
            continue
        at = arrivals[0]
        first = crossings(times, waves[end], low if rising else high, edge)
        second = crossings(times, waves[end], high if rising else low, edge)
        before = first[first <= at]
        after = second[second >= at]
        if not len(before) or not len(after):
            raise PathError(f"{end} does not reach both slew thresholds around {at:.4e} s")
        found.append(Sample(float(launch), float(at - launch), float(after[0] - before[-1]) / thresholds.slew_derate))
    return found


# Judging


@dataclass
class Outcome:
    """One path at one corner."""

    path: str
    edge: str
    launch: float
    sta_arrival: float
    sta_slew: float
    spice_arrival: float | None = None
    spice_slew: float | None = None
    samples: int = 0
    error_pct: float | None = None
    slew_error_pct: float | None = None
    passed: bool = False
    problem: str = ""


def error_pct(sta_arrival, launch, spice_arrival):
    """The difference of the arrivals over OpenSTA's path delay, its arrival less the launch."""
    delay = sta_arrival - launch
    if delay <= 0:
        raise PathError(f"OpenSTA's path delay {delay} is not positive")
    return 100 * (spice_arrival - sta_arrival) / delay


def within(error):
    return error is not None and abs(error) <= BOUND_PCT


def worst(outcomes):
    """The outcome with the largest error; one that has none, having failed, comes first."""
    failed = [outcome for outcome in outcomes if outcome.error_pct is None]
    if failed:
        return failed[0]
    return max(outcomes, key=lambda outcome: abs(outcome.error_pct))


def judge(path, report, found, unit):
    """Compare a path's ngspice samples with OpenSTA's arrival; the worst sample counts."""
    outcome = Outcome(path.name, path.edge, report.launch, report.arrival, report.pins[-1].slew)
    if not found:
        outcome.problem = "the path does not switch in ngspice"
        return outcome
    best = None
    for sample in found:
        arrival = report.launch + sample.delay / unit
        error = error_pct(report.arrival, report.launch, arrival)
        if best is None or abs(error) > abs(best[1]):
            best = (sample, error, arrival)
    sample, error, arrival = best
    outcome.spice_arrival = arrival
    outcome.spice_slew = sample.slew / unit
    outcome.samples = len(found)
    outcome.error_pct = error
    outcome.slew_error_pct = 100 * (outcome.spice_slew - outcome.sta_slew) / outcome.sta_slew
    outcome.passed = bool(within(error))
    return outcome


def play(item, corner, instances, ports, constraints, timing, paths=PATHS, edges=EDGES):
    """Play the mapped design back in ngspice and measure each path."""
    library = KitLibrary.load(item.library)
    characterise.check_driver(library)
    thresholds = characterise.thresholds_of(library)
    unit = library.units.time.scale
    playback = schedule(constraints, library, corner.vdd, edges)

    # cap the step at a twentieth of the fastest full edge, input or output, and at 5 ps
    swing = (max(thresholds.slew_upper_rise, thresholds.slew_upper_fall)
             - min(thresholds.slew_lower_rise, thresholds.slew_lower_fall))
    slews = [pin.slew for report in timing.paths for pin in report.pins if pin.slew]
    fastest = min([full_ramp(library, constraints.clock_transition)]
                  + [full_ramp(library, value) for value in constraints.input_transition.values()]
                  + [value * unit * thresholds.slew_derate / swing for value in slews])
    step = min(STEP_CAP, fastest / EDGE_STEPS)

    deck, nets = playback_deck(item, instances, ports, constraints, playback, step, corner,
                               library.units.capacitive_load.scale)
    folder = item.folder / "playback"
    print(f"{item.title}: ngspice plays {len(instances)} cells back for {playback.stop * 1e9:.0f} ns "
          f"at steps of at most {step * 1e12:.2f} ps in {folder}", flush=True)
    started = time.monotonic()
    spice.run(folder, deck)
    print(f"{item.title}: ngspice took {time.monotonic() - started:.0f} s", flush=True)
    times, waves = read_waves(folder / "waves.txt")

    # measure each path between the edges of its sources
    middle = {port: (thresholds.input_rise * corner.vdd) for port in playback.sources}
    events = sorted(float(at) for port, points in playback.sources.items()
                    for edge in ("rise", "fall")
                    for at in crossings(times, waves[spice_name(ports[port][1])], middle[port], edge))
    outcomes = []
    for path, report in zip(paths, timing.paths):
        start = spice_name(net_of(path.start, instances, ports))
        end = spice_name(net_of(path.end, instances, ports))
        found = samples(times, waves, start, end, path.edge, report.pins[0].edge, thresholds, corner.vdd, events)
        outcomes.append(judge(path, report, found, unit))
    return outcomes


def net_of(pin, instances, ports):
    """The net of an instance pin such as stage_3_reg/CLK, or of a port."""
    if "/" not in pin:
        if pin not in ports:
            raise PathError(f"the mapped design has no port {pin}")
        return ports[pin][1]
    instance, name = pin.split("/", 1)
    if instance not in instances or name not in instances[instance][1]:
        raise PathError(f"the mapped design has no pin {pin}")
    return instances[instance][1][name]


# Running


def clear(folder):
    """Empty a run folder, which must lie under a build/paths/ folder."""
    parts = Path(folder).resolve().parts
    if not any(parts[index:index + 2] == ("build", "paths") for index in range(len(parts) - 2)):
        raise PathError(f"{folder} does not lie under build/paths/")
    if Path(folder).exists():
        shutil.rmtree(folder)
    Path(folder).mkdir(parents=True)


def judge_library(root, item, paths=PATHS, edges=EDGES):
    """Map, time and play back one library; returns the record that the report reads."""
    started = time.monotonic()
    root = Path(root).resolve()
    clear(item.folder)
    for needed in (item.library, root / "sta" / f"{DESIGN}.v", root / "sta" / f"{DESIGN}.sdc",
                   root / "sta" / "map.tcl", root / "sta" / "timing.tcl"):
        if not Path(needed).is_file():
            raise PathError(f"{needed} is missing")
    digest = hashlib.sha256(Path(item.library).read_bytes()).hexdigest()
    corner = project.CORNERS[item.corner]
    if not os.environ.get("PDK_ROOT"):
        raise PathError("PDK_ROOT is not set")
    kit_library = project.kit_path(item.corner)
    if not kit_library.is_file():
        raise PathError(f"{kit_library} is missing")

    # map and time
    print(f"{item.title}: Yosys maps {DESIGN} onto {item.library}", flush=True)
    instances, ports = map_design(root, item, kit_library)
    cells = sorted({cell for cell, _ in instances.values()})
    checks = defined_checks(item.library, cells)
    constrained = defined_edges(item.library, cells)
    print(f"{item.title}: OpenSTA times {len(instances)} instances for {', '.join(checks) or 'no check'}",
          flush=True)
    timing = time_design(root, item, paths, checks, constrained)
    library = KitLibrary.load(item.library)
    for kind, unit in (("time", library.units.time), ("capacitance", library.units.capacitive_load)):
        if timing.units.get(kind, "").lower() != unit.text.lower():
            raise PathError(f"OpenSTA reports {kind} in {timing.units.get(kind)}, the library in {unit.text}")
    for instance, (cell, file) in timing.bound.items():
        if Path(file).resolve() != Path(item.library).resolve():
            raise PathError(f"{instance} is bound to {file}")
    if set(timing.bound) != set(instances):
        raise PathError("OpenSTA binds other instances than Yosys mapped")
    looked = {}
    for path, report in zip(paths, timing.paths):
        match_path(path, report, path.name)
        looked[path.name] = check_tables(report, item.library, path.name)
    for name, report in timing.checks.items():
        check_tables(report, item.library, f"worst {name}")
    print(f"{item.title}: every lookup lies inside its grid and matches the written tables", flush=True)
    pins = sorted({width.pin for width in timing.pulse_widths})
    if not all(pin.endswith("/CLK") for pin in pins):
        raise PathError(f"OpenSTA checks min_pulse_width on {', '.join(pins)}, not on clock pins alone")
    print(f"{item.title}: OpenSTA checks min_pulse_width on {len(pins)} pins, all of them clock pins, so the "
          f"RESET_B pulse width stays with the project's own constraint checks", flush=True)

    # play back
    constraints = read_constraints(root / "sta" / f"{DESIGN}.sdc")
    outcomes = play(item, corner, instances, ports, constraints, timing, paths, edges)
    return {
        "name": item.name,
        "title": item.title,
        "library": shown(item.library, root),
        "library_sha256": digest,
        "netlists": shown(item.netlists, root),
        "run": project.run_name(root),
        "seconds": time.monotonic() - started,
        "instances": {name: {"cell": cell, "pins": pins} for name, (cell, pins) in sorted(instances.items())},
        "outcomes": [asdict(outcome) for outcome in outcomes],
        "lookups": looked,
        "checks": {name: {"startpoint": report.startpoint, "endpoint": report.endpoint,
                          "arrival": report.arrival, "slack": report.slack}
                   for name, report in timing.checks.items()},
        "pulse_widths": [asdict(width) for width in timing.pulse_widths],
    }


def shown(path, root):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def tell(title, outcomes):
    """Print one line per path and the worst; returns the count of failed paths."""
    failures = 0
    for outcome in outcomes:
        if outcome.problem:
            print(f"FAIL {title} {outcome.path}: {outcome.problem}", flush=True)
        else:
            print(f"{'pass' if outcome.passed else 'FAIL'} {title} {outcome.path}: "
                  f"OpenSTA {outcome.sta_arrival:.4f} ns, ngspice {outcome.spice_arrival:.4f} ns, "
                  f"error {outcome.error_pct:+.2f} % of the path delay", flush=True)
        failures += 0 if outcome.passed else 1
    if not outcomes:
        print(f"FAIL {title}: no path was judged", flush=True)
        return 1
    last = worst(outcomes)
    shown_error = f"{last.error_pct:+.2f} %" if last.error_pct is not None else last.problem
    print(f"{title}: worst path {last.path}, {shown_error}", flush=True)
    return failures


def judged_record(root, item):
    """The record of one library, or the error that stopped it."""
    try:
        record = judge_library(root, item)
        (item.folder / "result.json").write_text(json.dumps(record, indent=1))
        return record
    except Exception as error:
        return error


def run(root, corners, plain=()):
    """Judge each library's timed paths against ngspice; returns the count of failures.

    A missing tool, file or report section, an unparsed line or a crash fails its library.
    """
    root = Path(root).resolve()
    failures = 0
    started = time.monotonic()
    print(f"timed paths of {DESIGN}: OpenSTA against ngspice within {BOUND_PCT:.0f} % of the path delay", flush=True)
    try:
        check_tools()
    except PathError as error:
        print(f"FAIL timed paths: {error}", flush=True)
        return 1
    # Judge the libraries side by side, one ngspice playback each
    items = judged(root, corners, plain)
    with ThreadPoolExecutor(max(1, min(jobs.workers(), len(items)))) as pool:
        records = list(pool.map(lambda item: judged_record(root, item), items))
    for item, record in zip(items, records):
        if isinstance(record, Exception):
            print(f"FAIL {item.title}: {type(record).__name__}: {record}", flush=True)
            failures += 1
            continue
        failures += tell(item.title, [Outcome(**outcome) for outcome in record["outcomes"]])
        print(f"{item.title}: judged in {record['seconds']:.0f} s", flush=True)
    print(f"timed paths: {failures} failed in {time.monotonic() - started:.0f} s", flush=True)
    return failures


# Report


def write_report(root, corners, plain=()):
    """Write reports/timed_paths.md from the last run of each library."""
    root = Path(root).resolve()
    constraints = read_constraints(root / "sta" / f"{DESIGN}.sdc")
    records = []
    for item in judged(root, corners, plain):
        path = item.folder / "result.json"
        if not path.is_file():
            raise PathError(f"{item.title}: no timed-path run to report; {shown(path, root)} is missing")
        records.append(json.loads(path.read_text()))
    if not records:
        raise PathError("no library to report")
    delays = sorted(set(constraints.input_delay.values()))
    transitions = sorted(set(constraints.input_transition.values()))
    lines = [
        "# Timed paths against ngspice", "",
        f"This report compares each fixed path of the reset tree in `sta/` as OpenSTA times it on a written "
        f"library with the same path in one ngspice run of the whole mapped design, on the netlists that the "
        f"library was characterised on. The error is the difference of the two arrivals over OpenSTA's path "
        f"delay, which is its arrival less the launch. It may be at most {BOUND_PCT:.0f} % on every path at "
        f"every corner.", "",
        "## The design", "",
        f"A two-flop synchroniser asserts its reset at once and releases it on the second clock edge. Its "
        f"output holds an eight-bit shift register in reset. Yosys maps every register onto "
        f"sky130_fd_sc_hd__dfrtp_1 of the written library, and the design holds no gate.", "",
        "| Register | D | RESET_B |", "|---|---|---|",
    ]
    order = ["sync_first_reg", "sync_second_reg", *SHIFT_REGISTERS]
    instances = records[0]["instances"]
    for name in sorted(instances, key=lambda name: (order.index(name) if name in order else len(order), name)):
        pins = instances[name]["pins"]
        data = {"vpwr": "tied high", "vgnd": "tied low"}.get(pins.get("D"), pins.get("D", ""))
        lines.append(f"| {name} | {data} | {pins.get('RESET_B', '')} |")
    lines += [
        "",
        f"`sta/{DESIGN}.sdc` clocks the design every {constraints.period:g} ns with a clock transition of "
        f"{constraints.clock_transition:g} ns. It drives the inputs {', '.join(f'{value:g}' for value in delays)} ns "
        f"after the rising edge with a transition of {', '.join(f'{value:g}' for value in transitions)} ns, and "
        f"loads the output with {', '.join(f'{value:g}' for value in constraints.load.values())} pF. The "
        f"playback drives the same ramps from the library's driver waveform. It releases the reset after the "
        f"first rising edge, toggles the serial input every cycle from then on, and asserts the reset again "
        f"after the {EDGES}th edge. A path's ngspice arrival is that of the switching with the largest error "
        f"among all the switchings of its endpoint in the run.", "",
        "OpenSTA gives a pin the largest slew of all the arcs into it. At a register's Q the clear arc's "
        "falling slew can be larger than the clock arc's, so a falling slew in the tables below may be the "
        "clear arc's while the ngspice slew is that of the clock edge.", "",
    ]
    for record in records:
        lines += [f"## {record['title']}", "",
                  f"Made by the timed-path run of {record['run']}, on `{record['library']}` (SHA-256 "
                  f"{record['library_sha256'][:12]}) with the netlists in `{record['netlists']}`.", "",
                  "| Path | Launch (ns) | OpenSTA arrival (ns) | ngspice arrival (ns) | Error | OpenSTA slew (ns) "
                  "| ngspice slew (ns) | Slew error | Switchings | Result |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        outcomes = [Outcome(**outcome) for outcome in record["outcomes"]]
        for outcome in outcomes:
            if outcome.problem:
                lines.append(f"| {outcome.path} | {outcome.launch:.4f} | {outcome.sta_arrival:.4f} | | | "
                             f"{outcome.sta_slew:.4f} | | | 0 | FAIL, {outcome.problem} |")
                continue
            lines.append(f"| {outcome.path} | {outcome.launch:.4f} | {outcome.sta_arrival:.4f} | "
                         f"{outcome.spice_arrival:.4f} | {outcome.error_pct:+.2f} % | {outcome.sta_slew:.4f} | "
                         f"{outcome.spice_slew:.4f} | {outcome.slew_error_pct:+.1f} % | {outcome.samples} | "
                         f"{'pass' if outcome.passed else 'FAIL'} |")
        last = worst(outcomes)
        lines.append("")
        if last.error_pct is None:
            lines += [f"The path {last.path} fails: {last.problem}.", ""]
        else:
            lines += [f"The worst path is {last.path}, at {last.error_pct:+.2f} %.", ""]
        lines += ["| Check | Startpoint | Endpoint | Arrival (ns) | Slack (ns) |", "|---|---|---|---|---|"]
        for name, check in record["checks"].items():
            lines.append(f"| {name} | {check['startpoint']} | {check['endpoint']} | {check['arrival']:.4f} | "
                         f"{check['slack']:.4f} |")
        absent = [name for name in CHECKS if name not in record["checks"]]
        if absent:
            lines += ["", f"The library defines no {' or '.join(absent)} check, since the study left those tables "
                          f"out, so OpenSTA finds no such path. A fixed path into a pin whose check is left out "
                          f"is timed by its arrival alone."]
        widths = [PulseWidth(**width) for width in record["pulse_widths"]]
        least = min(widths, key=lambda width: width.slack)
        pins = {width.pin for width in widths}
        lines += ["", f"OpenSTA checks min_pulse_width high and low on the {len(pins)} clock pins, with a least "
                      f"slack of {least.slack:.4f} ns at {least.pin} ({least.side}). It checks min_pulse_width on "
                      f"clock pins only, so the pulse width of RESET_B is left to the project's own constraint "
                      f"checks.", ""]
    target = root / REPORT
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines))
    return target
