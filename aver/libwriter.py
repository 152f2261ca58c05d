"""Liberty library writer."""

from __future__ import annotations

from dataclasses import dataclass, field

from aver.kit import TABLE_KINDS, FlipFlop, KitLibrary, Latch, PgPin
from aver.liberty import Attribute, Complex, Group, dump, format_numbers
from aver.table import Table

__all__ = ["CellModel", "LeakageState", "PinModel", "TimingModel", "write_library"]


@dataclass
class TimingModel:
    """A timing group to write; `tables` maps a table kind such as cell_rise to (template name, Table)."""

    related_pin: str
    timing_type: str
    tables: dict[str, tuple[str, Table]]
    timing_sense: str | None = None
    related_output_pin: str | None = None
    when: str | None = None
    sdf_cond: str | None = None
    violation_delay_degrade_pct: float | None = None


@dataclass
class PinModel:
    """A signal pin to write. Capacitances are in the library's capacitive_load_unit."""

    name: str
    direction: str
    clock: bool | None = None
    function: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    related_power_pin: str | None = None
    related_ground_pin: str | None = None
    timing: list[TimingModel] = field(default_factory=list)


@dataclass
class LeakageState:
    """Leakage in one input state, in the library's leakage_power_unit."""

    when: str
    value: float


@dataclass
class CellModel:
    """A cell to write, named as in the kit."""

    name: str
    area: float
    footprint: str | None
    pg_pins: list[PgPin]
    ff: FlipFlop | None
    leakage: list[LeakageState]
    pins: list[PinModel]
    latch: Latch | None = None

    @property
    def cell_leakage_power(self) -> float | None:
        """The mean of the leakage states, or None for a cell without them."""
        if not self.leakage:
            return None
        return sum(state.value for state in self.leakage) / len(self.leakage)


# Header items not copied. Wire load models describe nets, so a library of
# characterised cells leaves them out, and writes default_operating_conditions last.
_DROPPED_GROUPS = ("cell", "wire_load", "wire_load_table", "wire_load_selection")
_DROPPED_ATTRIBUTES = ("default_wire_load", "default_wire_load_mode", "default_wire_load_selection",
                       "default_operating_conditions")
_TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")


def write_library(kit: KitLibrary, name: str, cells: list[CellModel]) -> str:
    """Write one Liberty library holding `cells`, on the kit's header.

    The header is the kit's: its attributes, defines, units, operating
    conditions, thresholds, voltage maps, driver waveform and the templates
    the written tables use. Wire load models and internal power are not
    written. Numbers go out with 10 significant figures.
    """
    used = _used_templates(kit, cells)
    library = Group("library", [name])

    # copy the kit header
    for child in kit.header.children:
        if isinstance(child, Group):
            if child.kind in _DROPPED_GROUPS:
                continue
            if child.kind in _TEMPLATE_KINDS and child.args[0] not in used:
                continue
        elif isinstance(child, Attribute) and child.name in _DROPPED_ATTRIBUTES:
            continue
        library.add(child)
    if kit.default_operating_conditions is not None:
        library.add_attribute("default_operating_conditions", kit.default_operating_conditions, quoted=True)

    # write the cells
    for cell in cells:
        library.add(_cell_group(cell))
    return dump(library)


def _used_templates(kit: KitLibrary, cells: list[CellModel]) -> set[str]:
    used = {kit.driver_waveform.template}
    for cell in cells:
        for pin in cell.pins:
            for timing in pin.timing:
                for kind, (template, table) in timing.tables.items():
                    where = f"{cell.name} pin {pin.name} {timing.timing_type} {kind}"
                    if kind not in TABLE_KINDS:
                        raise ValueError(f"{where}: {kind} is not one of {', '.join(TABLE_KINDS)}")
                    if template == "scalar":
                        if table.dimensions != 0:
                            raise ValueError(f"{where}: a table on the scalar template holds one value")
                        continue
                    if template not in kit.templates:
                        raise ValueError(f"{where}: template {template} is not in the kit header")
                    variables = len(kit.templates[template].variables)
                    if variables != table.dimensions:
                        raise ValueError(f"{where}: template {template} has {variables} variables, "
                                         f"the table {table.dimensions} indices")
                    used.add(template)
    return used


def _cell_group(cell: CellModel) -> Group:
    group = Group("cell", [cell.name])

    # write the leakage states
    for state in cell.leakage:
        leakage = group.add_group("leakage_power")
        leakage.add_attribute("value", float(state.value))
        leakage.add_attribute("when", state.when, quoted=True)

    # write the cell attributes
    group.add_attribute("area", float(cell.area))
    if cell.footprint is not None:
        group.add_attribute("cell_footprint", cell.footprint, quoted=True)
    if cell.cell_leakage_power is not None:
        group.add_attribute("cell_leakage_power", cell.cell_leakage_power)

    # write the state groups
    if cell.ff is not None:
        ff = group.add_group("ff", list(cell.ff.variables))
        _add_strings(ff, cell.ff, ("clear", "clear_preset_var1", "clear_preset_var2",
                                   "clocked_on", "next_state", "preset"))
    if cell.latch is not None:
        latch = group.add_group("latch", list(cell.latch.variables))
        _add_strings(latch, cell.latch, ("clear", "clear_preset_var1", "clear_preset_var2",
                                         "data_in", "enable", "preset"))

    # write the supply pins
    for pg_pin in cell.pg_pins:
        supply = group.add_group("pg_pin", [pg_pin.name])
        _add_strings(supply, pg_pin, ("pg_type", "physical_connection", "related_bias_pin", "voltage_name"))

    # write the signal pins
    for pin in cell.pins:
        group.add(_pin_group(pin))
    return group


def _pin_group(pin: PinModel) -> Group:
    group = Group("pin", [pin.name])
    _add_number(group, "capacitance", pin.capacitance)
    if pin.clock is not None:
        group.add_attribute("clock", pin.clock)
    group.add_attribute("direction", pin.direction, quoted=True)
    _add_number(group, "fall_capacitance", pin.fall_capacitance)
    if pin.function is not None:
        group.add_attribute("function", pin.function, quoted=True)
    _add_number(group, "max_capacitance", pin.max_capacitance)
    _add_number(group, "max_transition", pin.max_transition)
    _add_strings(group, pin, ("related_ground_pin", "related_power_pin"))
    _add_number(group, "rise_capacitance", pin.rise_capacitance)
    for timing in pin.timing:
        group.add(_timing_group(timing))
    return group


def _timing_group(timing: TimingModel) -> Group:
    # gather the children in the kit's alphabetical order
    children: list[tuple[str, Attribute | Group]] = []
    for kind, (template, table) in timing.tables.items():
        children.append((kind, _table_group(kind, template, table)))
    for name in ("related_output_pin", "related_pin", "sdf_cond", "timing_sense", "timing_type", "when"):
        value = getattr(timing, name)
        if value is not None:
            children.append((name, Attribute(name, value, quoted=True)))
    if timing.violation_delay_degrade_pct is not None:
        children.append(("violation_delay_degrade_pct",
                         Attribute("violation_delay_degrade_pct", float(timing.violation_delay_degrade_pct))))

    group = Group("timing")
    for _, child in sorted(children, key=lambda pair: pair[0]):
        group.add(child)
    return group


def _table_group(kind: str, template: str, table: Table) -> Group:
    group = Group(kind, [template])
    if table.index_1 is not None:
        group.add(Complex("index_1", [format_numbers(table.index_1)], quoted=[True]))
    if table.index_2 is not None:
        group.add(Complex("index_2", [format_numbers(table.index_2)], quoted=[True]))
    if table.dimensions == 2:
        rows = [format_numbers(row) for row in table.values]
    else:
        rows = [format_numbers(table.values.reshape(-1))]
    group.add(Complex("values", rows, quoted=[True] * len(rows)))
    return group


def _add_strings(group: Group, source, names: tuple[str, ...]):
    for name in names:
        value = getattr(source, name)
        if value is not None:
            group.add_attribute(name, value, quoted=True)


def _add_number(group: Group, name: str, value: float | None):
    if value is not None:
        group.add_attribute(name, float(value))
