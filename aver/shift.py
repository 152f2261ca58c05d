"""Shift model and shift tables"""

import json
import math
import re
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

from . import spice

INPUTS = Path(__file__).resolve().parent.parent / "inputs" / "ageing.toml"
FIELDS = {"description", "value", "unit", "assumed", "source", "note"}
REQUIRED = FIELDS - {"note"}
NUMBERS = ("exponent", "spread_exponent_ratio", "recoverable", "nmos_shift", "nmos_mobility", "amplitude",
           "mobility_loss", "spread", "reference_life", "stress_temperature", "stress_supply")
LISTS = ("exponent_rows",)

PMOS = "sky130_fd_pr__pfet_01v8_hvt"
NMOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8")
DEVICES = (*NMOS, PMOS)

# Variants whose shift needs no stress analysis; static, toggle and togglerec need duties
VARIANTS = ("vth", "vthmu")

# Inputs of each variant's shift
VARIANT_INPUTS = {
    "vth": ("exponent", "amplitude", "reference_life", "nmos_shift", "nmos_mobility"),
    "vthmu": ("exponent", "amplitude", "mobility_loss", "reference_life", "nmos_shift", "nmos_mobility"),
    "static": ("exponent", "amplitude", "reference_life", "nmos_shift", "nmos_mobility"),
    "toggle": ("exponent", "amplitude", "reference_life", "nmos_shift", "nmos_mobility"),
    "togglerec": ("exponent", "amplitude", "recoverable", "reference_life", "nmos_shift", "nmos_mobility"),
}
FRESH = r"[a-z]{2}_n?\d+C_\dv\d+"
AGED = re.compile(rf"^(?P<base>{FRESH})_(?P<variant>vth|vthmu|static|toggle|togglerec)_(?P<years>\d+)y$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
TABLE_KEYS = {"cell", "variant", "years", "model", "devices"}
DEVICE_KEYS = {"instance", "device", "nets", "width", "length", "dvt", "mu"}


class ShiftError(RuntimeError):
    pass


@dataclass(frozen=True)
class Inputs:
    """The stated inputs of the shift model, in volts, years and degrees Celsius."""

    exponent: float
    exponent_rows: tuple
    spread_exponent_ratio: float
    recoverable: float
    nmos_shift: float
    nmos_mobility: float
    amplitude: float
    mobility_loss: float
    spread: float
    reference_life: float
    stress_temperature: float
    stress_supply: float
    assumed: tuple  # names of the inputs that no reference document gives


def read_inputs(path=INPUTS):
    """The inputs of inputs/ageing.toml; a missing, extra, unsourced or garbled input fails."""
    path = Path(path)
    if not path.is_file():
        raise ShiftError(f"{path}: no such input file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ShiftError(f"{path}: cannot read it: {error}")
    expected = set(NUMBERS) | set(LISTS)
    if set(data) != expected:
        missing = sorted(expected - set(data))
        extra = sorted(set(data) - expected)
        raise ShiftError(f"{path}: inputs missing {missing}, unknown {extra}")
    values = {}
    assumed = []
    for name in sorted(expected):
        entry = data[name]
        where = f"{path}: [{name}]"
        if not isinstance(entry, dict) or not REQUIRED <= set(entry) <= FIELDS:
            raise ShiftError(f"{where} needs the keys {sorted(REQUIRED)}, and note at most besides")
        if not isinstance(entry["assumed"], bool):
            raise ShiftError(f"{where}: assumed is not true or false")
        for key in ("description", "unit", "source"):
            if not isinstance(entry[key], str):
                raise ShiftError(f"{where}: {key} is not a string")
        if not entry["source"].strip() or not entry["description"].strip():
            raise ShiftError(f"{where} has no source or no description")
        if entry["assumed"] != entry["source"].startswith("Assumed"):
            raise ShiftError(f"{where}: an assumed input's source, and only its source, begins with 'Assumed'")
        if entry["assumed"]:
            assumed.append(name)
        value = entry["value"]
        if name in LISTS:
            if not isinstance(value, list) or not value or not all(is_number(item) for item in value):
                raise ShiftError(f"{where}: value is not a list of numbers")
            values[name] = tuple(float(item) for item in value)
        else:
            if not is_number(value):
                raise ShiftError(f"{where}: value is not a number")
            values[name] = float(value)
    inputs = Inputs(**values, assumed=tuple(assumed))
    check_inputs(inputs, path)
    return inputs


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_inputs(inputs, where):
    for value in (inputs.exponent, *inputs.exponent_rows):
        if not 0 < value < 1:
            raise ShiftError(f"{where}: the exponent {value} lies outside (0, 1)")
    for name in ("recoverable", "mobility_loss", "spread_exponent_ratio"):
        if not 0 <= getattr(inputs, name) <= 1:
            raise ShiftError(f"{where}: {name} = {getattr(inputs, name)} lies outside [0, 1]")
    for name in ("amplitude", "spread", "reference_life", "stress_supply", "nmos_mobility"):
        if getattr(inputs, name) <= 0:
            raise ShiftError(f"{where}: {name} = {getattr(inputs, name)} is not positive")


# model
def threshold_shift(inputs, years, duty=1.0, recovery=False, exponent=None):
    """|dVth| in volts of a PMOS stressed for a share duty of the given years."""
    if years < 0 or not 0 <= duty <= 1:
        raise ShiftError(f"no shift for {years} years at a duty of {duty}")
    n = inputs.exponent if exponent is None else exponent
    shift = inputs.amplitude * (duty * years / inputs.reference_life) ** n
    if recovery:
        shift *= (1 - inputs.recoverable) + inputs.recoverable * duty
    return shift


def mobility_factor(inputs, years, exponent=None):
    """PMOS mulu0 after the given years, for vthmu."""
    if years < 0:
        raise ShiftError(f"no mobility factor for {years} years")
    n = inputs.exponent if exponent is None else exponent
    return 1 - inputs.mobility_loss * (years / inputs.reference_life) ** n


def spread_ratio(inputs, years, exponent=None):
    """Spread over mean of the shift after the given years, for the variability band."""
    if years <= 0:
        raise ShiftError(f"no spread for {years} years")
    n = inputs.exponent if exponent is None else exponent
    return inputs.spread * (years / inputs.reference_life) ** (-n * inputs.spread_exponent_ratio)


# tables
@dataclass(frozen=True)
class Entry:
    """One transistor of a cell netlist with its shift."""

    instance: str
    device: str
    nets: tuple
    width: float
    length: float
    dvt: float  # added to the kit's delvto, in volts; negative for a slower PMOS
    mu: float  # mulu0


@dataclass(frozen=True)
class Table:
    cell: str
    variant: str
    years: float
    model: dict  # the inputs that made the table
    entries: tuple

    def to_json(self):
        data = asdict(self)
        data["devices"] = [dict(entry, nets=list(entry["nets"])) for entry in data.pop("entries")]
        return json.dumps(data, indent=1) + "\n"

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        text = self.to_json()
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)
        return path


def table_path(root, corner, cell):
    """Where the study keeps the shift table of a cell at a corner."""
    return Path(root) / "build" / "shifts" / corner / f"{cell}.json"


def read_table(path):
    """A shift table written by Table.write; anything garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise ShiftError(f"{path}: no such shift table")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ShiftError(f"{path}: cannot read it: {error}")
    if not isinstance(data, dict) or set(data) != TABLE_KEYS:
        raise ShiftError(f"{path}: a shift table has the keys {sorted(TABLE_KEYS)}")
    if not isinstance(data["devices"], list) or not data["devices"]:
        raise ShiftError(f"{path}: no device")
    entries = []
    for number, item in enumerate(data["devices"]):
        where = f"{path}: device {number}"
        if not isinstance(item, dict) or set(item) != DEVICE_KEYS:
            raise ShiftError(f"{where} does not have the keys {sorted(DEVICE_KEYS)}")
        if not all(isinstance(item[key], str) for key in ("instance", "device")):
            raise ShiftError(f"{where}: instance or device is not a string")
        if not isinstance(item["nets"], list) or len(item["nets"]) != 4 or not all(
                isinstance(net, str) for net in item["nets"]):
            raise ShiftError(f"{where}: nets are not four names")
        if not all(is_number(item[key]) for key in ("width", "length", "dvt", "mu")):
            raise ShiftError(f"{where}: width, length, dvt or mu is not a number")
        entries.append(Entry(item["instance"], item["device"], tuple(item["nets"]), float(item["width"]),
                             float(item["length"]), float(item["dvt"]), float(item["mu"])))
    if not isinstance(data["cell"], str) or not isinstance(data["variant"], str) or not is_number(data["years"]):
        raise ShiftError(f"{path}: cell, variant or years is garbled")
    if not isinstance(data["model"], dict):
        raise ShiftError(f"{path}: model is not a table")
    table = Table(data["cell"], data["variant"], float(data["years"]), data["model"], tuple(entries))
    check_names(table, path)
    return table


def check_names(table, where):
    names = [entry.instance.lower() for entry in table.entries]
    if len(set(names)) != len(names):
        raise ShiftError(f"{where}: an instance stands twice")
    unknown = sorted({entry.device for entry in table.entries} - set(DEVICES))
    if unknown:
        raise ShiftError(f"{where}: no shifted copy of {', '.join(unknown)}")


def spice_value(text):
    """A SPICE number with an optional scale suffix, such as 420000u."""
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise ShiftError(f"cannot read the number {text!r}")
    value = float(match.group(1))
    return value * UNITS[match.group(2).lower()] if match.group(2) else value


def geometry(device):
    """Width and length of a netlist device, in the kit's micron units."""
    try:
        return spice_value(device.parameters["w"]), spice_value(device.parameters["l"])
    except KeyError:
        raise ShiftError(f"{device.name} has no w or no l")


def entries_of(subcircuit, shift_of):
    """One entry per transistor, with (dvt, mu) = shift_of(device type)."""
    entries = []
    for device in subcircuit.devices:
        if device.model not in DEVICES:
            raise ShiftError(f"{subcircuit.name}: {device.name} is a {device.model}, which has no shifted copy")
        if len(device.nets) != 4:
            raise ShiftError(f"{subcircuit.name}: {device.name} has {len(device.nets)} terminals, not four")
        width, length = geometry(device)
        dvt, mu = shift_of(device.model)
        entries.append(Entry(device.name, device.model, tuple(device.nets), width, length, dvt, mu))
    return tuple(entries)


def fresh_table(subcircuit):
    """The table of a fresh corner: every dvt 0 and every mu 1."""
    return Table(subcircuit.name, "fresh", 0.0, {}, entries_of(subcircuit, lambda device: (0.0, 1.0)))


def variant_table(subcircuit, variant, years, inputs, exponent=None):
    """The table of vth or vthmu after the given years: every PMOS the same shift, NMOS none.

    dvt is rounded to the digits that the decks write, so the table holds the value
    that every path applies.
    """
    if variant not in VARIANTS:
        raise ShiftError(f"variant {variant} needs the stress analysis, which is not built")
    n = inputs.exponent if exponent is None else exponent
    dvt = -float(spice.number(threshold_shift(inputs, years, exponent=n)))
    mu = float(spice.number(mobility_factor(inputs, years, exponent=n))) if variant == "vthmu" else 1.0

    def shift_of(device):
        if device == PMOS:
            return dvt, mu
        return inputs.nmos_shift, inputs.nmos_mobility

    model = {"exponent": n, "amplitude": inputs.amplitude, "reference_life": inputs.reference_life,
             "mobility_loss": inputs.mobility_loss if variant == "vthmu" else 0.0,
             "assumed": list(inputs.assumed)}
    return Table(subcircuit.name, variant, float(years), model, entries_of(subcircuit, shift_of))


def stress_workload(variant):
    """(workload, recovery) of a variant whose shift comes from the stress duties."""
    workloads = {"static": ("static", False), "toggle": ("toggle", False), "togglerec": ("toggle", True)}
    if variant not in workloads:
        raise ShiftError(f"variant {variant} takes no stress duties; static, toggle and togglerec do")
    return workloads[variant]


def stress_table(subcircuit, variant, years, inputs, duties, exponent=None):
    """The table of static, toggle or togglerec after the given years: each PMOS the shift
    of its own stress duty, NMOS none.

    duties are the stress analysis's duties of the variant's workload, with the cell,
    workload, run and each PMOS's instance, device, nets and duty. They must name
    exactly the subcircuit's PMOS. dvt is rounded as variant_table rounds it.
    """
    workload, recovery = stress_workload(variant)
    where = f"duties of {duties.cell} under {duties.workload}"
    if duties.workload != workload:
        raise ShiftError(f"{where}: {variant} takes the duties of the {workload} workload")
    if duties.cell != subcircuit.name:
        raise ShiftError(f"{where}: the netlist is that of {subcircuit.name}")

    # Match the duties to the PMOS
    listed = {device.instance.lower(): device for device in duties.devices}
    if len(listed) != len(duties.devices):
        raise ShiftError(f"{where}: an instance stands twice")
    pmos = {device.name.lower(): device for device in subcircuit.devices if device.model == PMOS}
    if set(listed) != set(pmos):
        missing = sorted(device.name for name, device in pmos.items() if name not in listed)
        extra = sorted(device.instance for name, device in listed.items() if name not in pmos)
        raise ShiftError(f"{where}: the PMOS {missing} have no duty, and the duties {extra} no PMOS")
    for name, device in pmos.items():
        if tuple(net.lower() for net in device.nets) != tuple(net.lower() for net in listed[name].nets):
            raise ShiftError(f"{where}: {device.name} joins {' '.join(device.nets)} in the netlist, "
                             f"{' '.join(listed[name].nets)} in the duties")

    # Shift each PMOS by its own duty
    n = inputs.exponent if exponent is None else exponent
    shifts = {}
    for name, device in listed.items():
        value = float(spice.number(threshold_shift(inputs, years, device.duty, recovery, exponent=n)))
        shifts[name] = -value if value else 0.0

    def shift_of(device):
        if device == PMOS:
            return 0.0, 1.0
        return inputs.nmos_shift, inputs.nmos_mobility

    entries = tuple(Entry(entry.instance, entry.device, entry.nets, entry.width, entry.length,
                          shifts[entry.instance.lower()], entry.mu) if entry.device == PMOS else entry
                    for entry in entries_of(subcircuit, shift_of))
    model = {"exponent": n, "amplitude": inputs.amplitude, "reference_life": inputs.reference_life,
             "recoverable": inputs.recoverable if recovery else 0.0, "workload": workload,
             "duty_run": duties.run, "duties": {device.instance: device.duty for device in duties.devices},
             "assumed": list(inputs.assumed)}
    return Table(subcircuit.name, variant, float(years), model, entries)


def assumed_of(variant, inputs, path=INPUTS):
    """Each assumed input that a variant's shift depends on, as its symbol and value, such
    as "A = 0.04 V"."""
    data = tomllib.loads(Path(path).read_text())
    names = [name for name in VARIANT_INPUTS[variant] if name in inputs.assumed]
    return [f"{data[name]['description'].split(',')[0]} = {getattr(inputs, name):g}"
            f"{' ' + data[name]['unit'] if data[name]['unit'] else ''}" for name in names]


def aged_corner(name):
    """(base corner, variant, years) of an aged corner's name such as tt_100C_1v80_vth_10y."""
    match = AGED.match(name)
    if not match:
        raise ShiftError(f"{name} is not an aged corner's name, such as tt_100C_1v80_vth_10y")
    return match.group("base"), match.group("variant"), float(match.group("years"))


def corner_table(corner, subcircuit, inputs, duties=None):
    """The shift table of a cell at a corner: fresh, or aged at the stress condition. A
    static, toggle or togglerec corner takes the duties of its workload."""
    if re.fullmatch(FRESH, corner.name):
        return fresh_table(subcircuit)
    _, variant, years = aged_corner(corner.name)
    if (corner.temp, corner.vdd) != (inputs.stress_temperature, inputs.stress_supply):
        raise ShiftError(f"{corner.name} runs at {corner.temp} C and {corner.vdd} V, but the shift model holds at "
                         f"{inputs.stress_temperature} C and {inputs.stress_supply} V")
    if variant in VARIANTS:
        return variant_table(subcircuit, variant, years, inputs)
    if duties is None:
        raise ShiftError(f"{corner.name}: variant {variant} needs the stress analysis's duties")
    return stress_table(subcircuit, variant, years, inputs, duties)


# matching
def check(table, subcircuit):
    """Fail unless the table lists exactly the subcircuit's transistors, each with its
    type, nets, width and length."""
    where = f"shift table of {table.cell} on {subcircuit.name}"
    if table.cell != subcircuit.name:
        raise ShiftError(f"{where}: the table belongs to another cell")
    check_names(table, where)
    devices = {device.name.lower(): device for device in subcircuit.devices}
    listed = {entry.instance.lower(): entry for entry in table.entries}
    if set(devices) != set(listed):
        missing = sorted(set(devices) - set(listed))
        extra = sorted(set(listed) - set(devices))
        raise ShiftError(f"{where}: the netlist's devices {missing} have no row, and the rows {extra} no device")
    for name, entry in listed.items():
        device = devices[name]
        width, length = geometry(device)
        nets = tuple(net.lower() for net in device.nets)
        if device.model != entry.device:
            raise ShiftError(f"{where}: {entry.instance} is a {device.model} in the netlist, "
                             f"a {entry.device} in the table")
        if nets != tuple(net.lower() for net in entry.nets):
            raise ShiftError(f"{where}: {entry.instance} joins {' '.join(device.nets)} in the netlist, "
                             f"{' '.join(entry.nets)} in the table")
        if not math.isclose(width, entry.width, rel_tol=1e-9) or not math.isclose(length, entry.length,
                                                                                   rel_tol=1e-9):
            raise ShiftError(f"{where}: {entry.instance} is {width} by {length} in the netlist, "
                             f"{entry.width} by {entry.length} in the table")
    return table


def inner_device(device):
    """The name of the BSIM4 instance inside a kit device's subcircuit, which alter reaches."""
    return f"m{device.lower()}"
