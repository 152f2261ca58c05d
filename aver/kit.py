"""Kit Liberty reader."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from aver.liberty import Complex, Group, LibertyError, parse
from aver.table import Table

__all__ = [
    "DriverWaveform",
    "FlipFlop",
    "KitCell",
    "KitLibrary",
    "KitPin",
    "KitTiming",
    "KitValues",
    "Latch",
    "OperatingConditions",
    "PgPin",
    "TABLE_KINDS",
    "TableGrid",
    "Template",
    "Thresholds",
    "Unit",
    "Units",
    "kit_tables",
]

# Timing tables of a timing group
TABLE_KINDS = ("cell_fall", "cell_rise", "fall_constraint", "fall_transition",
               "rise_constraint", "rise_transition")


@dataclass(frozen=True)
class Unit:
    """A Liberty unit such as time_unit "1ns"; `scale` is its size in SI units (1e-9 here)."""

    text: str
    scale: float


@dataclass(frozen=True)
class Units:
    time: Unit
    voltage: Unit
    current: Unit
    leakage_power: Unit
    pulling_resistance: Unit
    capacitive_load: Unit


@dataclass(frozen=True)
class Thresholds:
    """Measurement thresholds in percent of the supply, and the slew derate."""

    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float


@dataclass
class Template:
    """A lu_table_template or power_lut_template.

    An index is None where the template leaves it to the tables, as the kit's
    noise templates do.
    """

    name: str
    kind: str
    variables: tuple[str, ...]
    indices: tuple[np.ndarray | None, ...]
    line: int


@dataclass
class DriverWaveform:
    """The library's normalized_driver_waveform."""

    name: str
    template: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float
    tree_type: str | None


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: str
    voltage_name: str
    related_bias_pin: str | None = None
    physical_connection: str | None = None


@dataclass(frozen=True)
class FlipFlop:
    """An ff group; `variables` are its two state names, such as ("IQ", "IQ_N")."""

    variables: tuple[str, str]
    clocked_on: str
    next_state: str
    clear: str | None = None
    preset: str | None = None
    clear_preset_var1: str | None = None
    clear_preset_var2: str | None = None


@dataclass(frozen=True)
class Latch:
    """A latch group; `variables` are its two state names."""

    variables: tuple[str, str]
    enable: str | None
    data_in: str | None
    clear: str | None = None
    preset: str | None = None
    clear_preset_var1: str | None = None
    clear_preset_var2: str | None = None


@dataclass
class TableGrid:
    """Where a kit table sits: its template and its index grids, without its values."""

    template: str
    index_1: np.ndarray
    index_2: np.ndarray | None


@dataclass
class KitTiming:
    """A timing group of a kit cell, without its table values."""

    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    sdf_cond: str | None
    related_output_pin: str | None
    violation_delay_degrade_pct: float | None
    tables: dict[str, TableGrid]
    line: int


@dataclass
class KitPin:
    """A pin of a kit cell; `capacitance_attributes` names the capacitance attributes the kit sets."""

    name: str
    direction: str
    clock: bool | None
    function: str | None
    max_transition: float | None
    max_capacitance: float | None
    related_power_pin: str | None
    related_ground_pin: str | None
    capacitance_attributes: tuple[str, ...]
    timing: list[KitTiming]
    line: int


@dataclass
class KitCell:
    """The structure of a kit cell: pins, state, leakage states and timing arcs.

    It holds no table values, capacitances or leakage values.
    """

    name: str
    area: float
    footprint: str | None
    pg_pins: list[PgPin]
    pins: dict[str, KitPin]
    ff: FlipFlop | None
    latch: Latch | None
    leakage_when: list[str]
    line: int

    @property
    def timing(self) -> list[KitTiming]:
        """Every timing group of the cell, pin by pin."""
        return [timing for pin in self.pins.values() for timing in pin.timing]


@dataclass
class KitLibrary:
    """The header of a kit library and the way to its cells."""

    path: str
    name: str
    units: Units
    thresholds: Thresholds
    driver_waveform: DriverWaveform
    templates: dict[str, Template]
    operating_conditions: dict[str, OperatingConditions]
    default_operating_conditions: str | None
    voltage_map: dict[str, float]
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    header: Group
    cell_names: list[str]
    _cells: dict[str, Group] = field(repr=False, default_factory=dict)

    @classmethod
    def load(cls, path: str | Path) -> KitLibrary:
        """Read a kit Liberty file; a missing file or a garbled header raises LibertyError."""
        path = str(path)
        library = parse(path)
        if library.kind != "library":
            raise LibertyError(path, library.line, f"the top group is {library.kind}, not library")
        reader = _Reader(path)

        # split the header from the cells
        header = Group(library.kind, library.args, library.line, path, library.quoted)
        cells: dict[str, Group] = {}
        for child in library.children:
            if isinstance(child, Group) and child.kind == "cell":
                cells[reader.name(child)] = child
            else:
                header.add(child)

        # read the units
        units = Units(
            time=reader.unit(header, "time_unit", _TIME),
            voltage=reader.unit(header, "voltage_unit", _VOLTAGE),
            current=reader.unit(header, "current_unit", _CURRENT),
            leakage_power=reader.unit(header, "leakage_power_unit", _POWER),
            pulling_resistance=reader.unit(header, "pulling_resistance_unit", _RESISTANCE),
            capacitive_load=reader.capacitive_load(header),
        )

        # read the thresholds
        thresholds = Thresholds(
            **{name: reader.number(header, name) for name in _THRESHOLDS},
            slew_derate_from_library=reader.number(header, "slew_derate_from_library", default=1.0),
        )

        # read the templates
        templates = {}
        for group in header.groups:
            if group.kind in ("lu_table_template", "power_lut_template"):
                template = reader.template(group)
                templates[template.name] = template
        reader.templates = templates

        # read the operating conditions
        conditions = {}
        for group in header.groups_of("operating_conditions"):
            name = reader.name(group)
            conditions[name] = OperatingConditions(
                name=name,
                process=reader.number(group, "process"),
                voltage=reader.number(group, "voltage"),
                temperature=reader.number(group, "temperature"),
                tree_type=group.attr("tree_type"),
            )
        default = header.attr("default_operating_conditions")
        if default is not None and default not in conditions:
            line = header.attribute("default_operating_conditions").line
            raise LibertyError(path, line, f"default_operating_conditions names {default}, "
                                           "which no operating_conditions group defines")

        # read the voltage map
        voltage_map = {}
        for item in header.complex_of("voltage_map"):
            if len(item.values) != 2:
                raise LibertyError(path, item.line, "voltage_map takes a name and a voltage")
            voltage_map[item.values[0]] = reader.to_number(item.values[1], item.line, "the voltage of voltage_map")

        return cls(
            path=path,
            name=reader.name(library),
            units=units,
            thresholds=thresholds,
            driver_waveform=reader.driver_waveform(header),
            templates=templates,
            operating_conditions=conditions,
            default_operating_conditions=default,
            voltage_map=voltage_map,
            nom_process=reader.number(header, "nom_process"),
            nom_voltage=reader.number(header, "nom_voltage"),
            nom_temperature=reader.number(header, "nom_temperature"),
            header=header,
            cell_names=list(cells),
            _cells=cells,
        )

    def cell(self, name: str) -> KitCell:
        """The structure of one kit cell, without its numbers."""
        return _Reader(self.path, self.templates).cell(self._cell_group(name))

    def _cell_group(self, name: str) -> Group:
        try:
            return self._cells[name]
        except KeyError:
            raise KeyError(f"{self.path}: the kit has no cell {name}") from None


@dataclass
class KitValues:
    """The kit's numbers for one cell, for comparison code."""

    cell: str
    tables: dict[tuple[str, str, str, str], Table]
    capacitance: dict[str, dict[str, float]]
    leakage: dict[str, float]
    cell_leakage_power: float | None


def kit_tables(path_or_library: str | Path | KitLibrary, cell: str) -> KitValues:
    """Read the kit's table values, pin capacitances and leakage values of one cell.

    Only comparison code calls this. The characterisation works from KitCell,
    which carries the kit's structure and none of these numbers.

    Tables are keyed by (pin, related_pin, timing_type, table kind), for
    example ("Q", "CLK", "rising_edge", "cell_rise"). Capacitances are keyed
    by pin, then by attribute name. Leakage values are keyed by their when
    condition, in the library's leakage_power_unit. A cell with two timing
    groups under one key, as some combinational kit cells have, raises
    LibertyError.
    """
    library = path_or_library
    if not isinstance(library, KitLibrary):
        library = KitLibrary.load(library)
    group = library._cell_group(cell)
    reader = _Reader(library.path, library.templates)

    # read the timing tables
    tables: dict[tuple[str, str, str, str], Table] = {}
    for pin in group.groups_of("pin"):
        pin_name = reader.name(pin)
        for timing in pin.groups_of("timing"):
            related_pin = reader.text(timing, "related_pin")
            timing_type = timing.attr("timing_type") or "combinational"
            for table in timing.groups:
                if table.kind not in TABLE_KINDS:
                    continue
                key = (pin_name, related_pin, timing_type, table.kind)
                if key in tables:
                    raise LibertyError(library.path, table.line,
                                       f"a second {table.kind} table for pin {pin_name}, related pin "
                                       f"{related_pin}, {timing_type}; kit_tables keys cannot tell them apart")
                tables[key] = reader.table(table)

    # read the capacitances and leakage
    capacitance = {}
    for pin in group.groups_of("pin"):
        present = {}
        for name in _CAPACITANCES:
            if pin.attribute(name) is not None:
                present[name] = reader.number(pin, name)
        capacitance[reader.name(pin)] = present
    leakage = {}
    for state in group.groups_of("leakage_power"):
        leakage[state.attr("when") or ""] = reader.number(state, "value")
    total = reader.number(group, "cell_leakage_power", default=None)

    return KitValues(cell=cell, tables=tables, capacitance=capacitance, leakage=leakage,
                     cell_leakage_power=total)


# Units the header may use, with their size in SI units
_TIME = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
_VOLTAGE = {"V": 1.0, "mV": 1e-3}
_CURRENT = {"A": 1.0, "mA": 1e-3, "uA": 1e-6, "nA": 1e-9, "pA": 1e-12}
_POWER = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12, "fW": 1e-15}
_RESISTANCE = {"ohm": 1.0, "kohm": 1e3, "Mohm": 1e6}
_CAPACITANCE = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9, "uf": 1e-6}
_UNIT = re.compile(r"\s*(1|10|100)\s*([A-Za-z]+)\s*")

_THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
               "output_threshold_pct_rise", "output_threshold_pct_fall",
               "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
               "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
_MISSING = object()


class _Reader:
    """Turns kit groups into values, raising LibertyError at the offending line."""

    def __init__(self, path: str, templates: dict[str, Template] | None = None):
        self.path = path
        self.templates = templates or {}

    def fail(self, line: int, reason: str):
        raise LibertyError(self.path, line, reason)

    def name(self, group: Group) -> str:
        if len(group.args) != 1 or not group.args[0]:
            self.fail(group.line, f"{group.kind} needs one name")
        return group.args[0]

    def to_number(self, text, line: int, what: str) -> float:
        try:
            value = float(text)
        except (TypeError, ValueError):
            self.fail(line, f"{what} is {text!r}, not a number")
        if not np.isfinite(value):
            self.fail(line, f"{what} is {text!r}, not a finite number")
        return value

    def number(self, group: Group, name: str, default=_MISSING):
        attribute = group.attribute(name)
        if attribute is None:
            if default is _MISSING:
                label = " ".join([group.kind, *group.args])
                self.fail(group.line, f"{label} sets no {name}")
            return default
        return self.to_number(attribute.value, attribute.line, name)

    def text(self, group: Group, name: str) -> str:
        value = group.attr(name)
        if value is None:
            self.fail(group.line, f"{group.kind} sets no {name}")
        return value

    def unit(self, header: Group, name: str, choices: dict[str, float]) -> Unit:
        attribute = header.attribute(name)
        if attribute is None:
            self.fail(header.line, f"the library sets no {name}")
        match = _UNIT.fullmatch(str(attribute.value))
        if match is None or match.group(2) not in choices:
            self.fail(attribute.line, f"{name} is {attribute.value!r}; expected 1, 10 or 100 of "
                                      f"{', '.join(choices)}")
        return Unit(str(attribute.value), int(match.group(1)) * choices[match.group(2)])

    def capacitive_load(self, header: Group) -> Unit:
        item = header.first_complex("capacitive_load_unit")
        if item is None:
            self.fail(header.line, "the library sets no capacitive_load_unit")
        if len(item.values) != 2:
            self.fail(item.line, "capacitive_load_unit takes a number and a unit, as in (1, \"pf\")")
        size = self.to_number(item.values[0], item.line, "the size in capacitive_load_unit")
        scale = _CAPACITANCE.get(str(item.values[1]).lower())
        if scale is None or size <= 0:
            self.fail(item.line, f"capacitive_load_unit is ({item.values[0]}, {item.values[1]}); "
                                 f"expected a positive size of {', '.join(_CAPACITANCE)}")
        return Unit(f"{size:g}{item.values[1]}", size * scale)

    def numbers(self, item: Complex, what: str) -> np.ndarray:
        text = ",".join(str(value) for value in item.values)
        try:
            values = np.array([float(part) for part in text.split(",")], dtype=float)
        except ValueError:
            self.fail(item.line, f"{item.name} of {what} is not a list of numbers")
        if not np.all(np.isfinite(values)):
            self.fail(item.line, f"{item.name} of {what} holds a number that is not finite")
        return values

    def axis(self, item: Complex, what: str) -> np.ndarray:
        values = self.numbers(item, what)
        if np.any(np.diff(values) <= 0):
            self.fail(item.line, f"{item.name} of {what} does not increase strictly")
        return values

    def template(self, group: Group) -> Template:
        name = self.name(group)
        what = f"{group.kind} {name}"
        variables = []
        indices = []
        for number in (1, 2, 3):
            variable = group.attr(f"variable_{number}")
            index = group.first_complex(f"index_{number}")
            if variable is None and index is None:
                break
            if variable is None:
                self.fail(index.line, f"{what} has index_{number} but no variable_{number}")
            variables.append(variable)
            indices.append(None if index is None else self.axis(index, what))
        if not variables:
            self.fail(group.line, f"{what} has no variable_1")
        return Template(name, group.kind, tuple(variables), tuple(indices), group.line)

    def driver_waveform(self, header: Group) -> DriverWaveform:
        group = header.group("normalized_driver_waveform")
        if group is None:
            self.fail(header.line, "the library has no normalized_driver_waveform")
        template = self.name(group)
        table = self.table(group)
        if table.index_2 is None:
            self.fail(group.line, "normalized_driver_waveform needs index_2, the normalized voltages")
        return DriverWaveform(
            name=group.attr("driver_waveform_name") or "",
            template=template,
            index_1=table.index_1,
            index_2=table.index_2,
            values=table.values,
        )

    def grid(self, group: Group) -> TableGrid:
        template_name = self.name(group)
        what = f"{group.kind} ({template_name})"
        template = self.templates.get(template_name)
        if template is None and template_name != "scalar":
            self.fail(group.line, f"{what} uses a template the library does not define")
        indices = []
        for number in (1, 2):
            item = group.first_complex(f"index_{number}")
            if item is not None:
                indices.append(self.axis(item, what))
            elif template is not None and len(template.indices) >= number:
                indices.append(template.indices[number - 1])
            else:
                indices.append(None)
        if indices[0] is None and indices[1] is not None:
            self.fail(group.line, f"{what} has index_2 but no index_1")
        return TableGrid(template_name, indices[0], indices[1])

    def table(self, group: Group) -> Table:
        grid = self.grid(group)
        what = f"{group.kind} ({grid.template})"
        item = group.first_complex("values")
        if item is None:
            self.fail(group.line, f"{what} has no values")
        rows = [self.numbers(Complex(item.name, [row], item.line), what) for row in item.values]
        if grid.index_1 is None:
            values = np.concatenate(rows)
            if len(values) != 1:
                self.fail(item.line, f"{what} has no index_1 and more than one value")
        elif grid.index_2 is None:
            values = np.concatenate(rows)
        else:
            if any(len(row) != len(grid.index_2) for row in rows):
                self.fail(item.line, f"{what} has rows of a length other than index_2's {len(grid.index_2)}")
            values = np.array(rows)
        try:
            return Table(grid.index_1, grid.index_2, values)
        except ValueError as error:
            self.fail(item.line, f"{what}: {error}")

    def cell(self, group: Group) -> KitCell:
        name = self.name(group)

        # read the state groups
        ff = None
        flop = group.group("ff")
        if flop is not None:
            ff = FlipFlop(
                variables=self.variables(flop),
                clocked_on=self.text(flop, "clocked_on"),
                next_state=self.text(flop, "next_state"),
                clear=flop.attr("clear"),
                preset=flop.attr("preset"),
                clear_preset_var1=flop.attr("clear_preset_var1"),
                clear_preset_var2=flop.attr("clear_preset_var2"),
            )
        latch = None
        holder = group.group("latch")
        if holder is not None:
            latch = Latch(
                variables=self.variables(holder),
                enable=holder.attr("enable"),
                data_in=holder.attr("data_in"),
                clear=holder.attr("clear"),
                preset=holder.attr("preset"),
                clear_preset_var1=holder.attr("clear_preset_var1"),
                clear_preset_var2=holder.attr("clear_preset_var2"),
            )

        # read the supply pins
        pg_pins = [
            PgPin(
                name=self.name(pg_pin),
                pg_type=self.text(pg_pin, "pg_type"),
                voltage_name=self.text(pg_pin, "voltage_name"),
                related_bias_pin=pg_pin.attr("related_bias_pin"),
                physical_connection=pg_pin.attr("physical_connection"),
            )
            for pg_pin in group.groups_of("pg_pin")
        ]

        # read the signal pins
        pins = {}
        for pin in group.groups_of("pin"):
            pin_name = self.name(pin)
            clock = pin.attr("clock")
            pins[pin_name] = KitPin(
                name=pin_name,
                direction=self.text(pin, "direction"),
                clock=None if clock is None else str(clock).lower() == "true",
                function=pin.attr("function"),
                max_transition=self.number(pin, "max_transition", default=None),
                max_capacitance=self.number(pin, "max_capacitance", default=None),
                related_power_pin=pin.attr("related_power_pin"),
                related_ground_pin=pin.attr("related_ground_pin"),
                capacitance_attributes=tuple(name for name in _CAPACITANCES if pin.attribute(name) is not None),
                timing=[self.timing(pin_name, timing) for timing in pin.groups_of("timing")],
                line=pin.line,
            )

        return KitCell(
            name=name,
            area=self.number(group, "area"),
            footprint=group.attr("cell_footprint"),
            pg_pins=pg_pins,
            pins=pins,
            ff=ff,
            latch=latch,
            leakage_when=[state.attr("when") or "" for state in group.groups_of("leakage_power")],
            line=group.line,
        )

    def variables(self, group: Group) -> tuple[str, str]:
        if len(group.args) != 2:
            self.fail(group.line, f"{group.kind} needs two state names, as in (\"IQ\",\"IQ_N\")")
        return group.args[0], group.args[1]

    def timing(self, pin: str, group: Group) -> KitTiming:
        tables = {}
        for table in group.groups:
            if table.kind in TABLE_KINDS:
                tables[table.kind] = self.grid(table)
        return KitTiming(
            pin=pin,
            related_pin=self.text(group, "related_pin"),
            timing_type=group.attr("timing_type") or "combinational",
            timing_sense=group.attr("timing_sense"),
            when=group.attr("when"),
            sdf_cond=group.attr("sdf_cond"),
            related_output_pin=group.attr("related_output_pin"),
            violation_delay_degrade_pct=self.number(group, "violation_delay_degrade_pct", default=None),
            tables=tables,
            line=group.line,
        )
