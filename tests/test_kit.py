"""Kit reader and library writer tests."""

import dataclasses
import os
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from aver.kit import KitCell, KitLibrary, kit_tables
from aver.liberty import LibertyError
from aver.libwriter import CellModel, LeakageState, PinModel, TimingModel, write_library
from aver.table import Table

CASES = Path(__file__).parent / "cases"
KIT_CELL = "sky130_fd_sc_hd__dfrtp_1"
KIT_FILE = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.skip("PDK_ROOT is not set")
    return Path(root)


@pytest.fixture(scope="module")
def kit():
    path = pdk_root() / KIT_FILE
    if not path.exists():
        pytest.skip(f"{path} is not installed")
    print(f"loading {path.name}")
    start = time.perf_counter()
    library = KitLibrary.load(path)
    print(f"loaded {len(library.cell_names)} cells in {time.perf_counter() - start:.2f} s")
    return library


def test_header(kit):
    print("reading the header")
    assert kit.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert kit.units.time.text == "1ns" and kit.units.time.scale == pytest.approx(1e-9)
    assert kit.units.voltage.scale == pytest.approx(1.0)
    assert kit.units.current.scale == pytest.approx(1e-3)
    assert kit.units.leakage_power.scale == pytest.approx(1e-9)
    assert kit.units.pulling_resistance.scale == pytest.approx(1e3)
    assert kit.units.capacitive_load.scale == pytest.approx(1e-12)

    print("reading the thresholds")
    thresholds = kit.thresholds
    assert thresholds.input_threshold_pct_rise == thresholds.output_threshold_pct_fall == 50.0
    assert thresholds.slew_lower_threshold_pct_rise == 20.0
    assert thresholds.slew_upper_threshold_pct_fall == 80.0
    assert thresholds.slew_derate_from_library == 1.0

    print("reading the driver waveform and templates")
    waveform = kit.driver_waveform
    assert waveform.name == "ramp" and waveform.template == "driver_waveform_template"
    assert waveform.values.shape == (len(waveform.index_1), len(waveform.index_2))
    assert set(kit.templates) >= {"constraint_3_0_1", "vio_3_3_1", "del_1_7_7", "power_inputs_1"}
    assert kit.templates["vio_3_3_1"].variables == ("related_pin_transition", "constrained_pin_transition")
    assert kit.templates["power_outputs_1"].kind == "power_lut_template"

    print("reading the operating conditions and voltage map")
    assert kit.default_operating_conditions == "tt_025C_1v80"
    conditions = kit.operating_conditions["tt_025C_1v80"]
    assert (conditions.process, conditions.voltage, conditions.temperature) == (1.0, 1.8, 25.0)
    assert kit.voltage_map["VPWR"] == 1.8 and kit.voltage_map["VGND"] == 0.0
    assert (kit.nom_process, kit.nom_voltage, kit.nom_temperature) == (1.0, 1.8, 25.0)
    assert all(group.kind != "cell" for group in kit.header.groups)


def test_dfrtp_structure(kit):
    cell = kit.cell(KIT_CELL)
    print(f"{cell.name}: pins {list(cell.pins)}")
    assert list(cell.pins) == ["CLK", "D", "Q", "RESET_B"]
    assert cell.footprint == "sky130_fd_sc_hd__dfrtp"
    assert [pg_pin.name for pg_pin in cell.pg_pins] == ["VGND", "VNB", "VPB", "VPWR"]
    assert cell.ff.variables == ("IQ", "IQ_N")
    assert cell.ff.clear == "!RESET_B"
    assert cell.ff.clocked_on == "CLK" and cell.ff.next_state == "D"
    assert cell.latch is None
    assert len(cell.leakage_when) == 12

    print("checking the timing types pin by pin")
    types = {name: sorted(timing.timing_type for timing in pin.timing) for name, pin in cell.pins.items()}
    assert types == {
        "CLK": ["min_pulse_width"],
        "D": ["hold_rising", "setup_rising"],
        "Q": ["clear", "rising_edge"],
        "RESET_B": ["min_pulse_width", "recovery_rising", "removal_rising"],
    }
    assert cell.pins["CLK"].clock is True and cell.pins["D"].clock is False
    assert cell.pins["Q"].function == "IQ"
    assert cell.pins["D"].capacitance_attributes == ("capacitance", "rise_capacitance", "fall_capacitance")

    print("checking the constraint grids")
    for timing in cell.timing:
        if timing.timing_type in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                                  "min_pulse_width"):
            for grid in timing.tables.values():
                assert list(grid.index_1) == [0.01, 0.5, 1.5]
                if grid.index_2 is not None:
                    assert list(grid.index_2) == [0.01, 0.5, 1.5]
    pulse_width = cell.pins["CLK"].timing[0]
    assert pulse_width.related_output_pin == "Q"
    assert pulse_width.tables["rise_constraint"].template == "constraint_3_0_1"
    clear = next(timing for timing in cell.pins["Q"].timing if timing.timing_type == "clear")
    assert clear.related_pin == "RESET_B" and clear.timing_sense == "positive_unate"


def numbers_in(item, seen=None) -> list[float]:
    """Every number reachable from a KitCell, walking dataclasses, containers and arrays."""
    seen = set() if seen is None else seen
    if id(item) in seen:
        return []
    seen.add(id(item))
    assert not isinstance(item, Table), "KitCell holds a Table"
    if isinstance(item, (bool, str)) or item is None:
        return []
    if isinstance(item, (int, float)):
        return [float(item)]
    if isinstance(item, np.ndarray):
        return [float(value) for value in item.ravel()]
    if isinstance(item, dict):
        return [number for value in item.values() for number in numbers_in(value, seen)]
    if isinstance(item, (list, tuple)):
        return [number for value in item for number in numbers_in(value, seen)]
    assert dataclasses.is_dataclass(item), f"unexpected {type(item).__name__} in KitCell"
    found = []
    for field in dataclasses.fields(item):
        assert field.name not in ("values", "value", "capacitance", "rise_capacitance", "fall_capacitance",
                                  "leakage", "cell_leakage_power"), f"KitCell has a field {field.name}"
        found.extend(numbers_in(getattr(item, field.name), seen))
    return found


def test_kit_cell_holds_no_values(kit):
    cell = kit.cell(KIT_CELL)
    carried = set(numbers_in(cell))
    print(f"KitCell carries {len(carried)} distinct numbers: area, limits and index grids")

    # compare with the numbers only kit_tables gives
    values = kit_tables(kit, KIT_CELL)
    withheld = {float(number) for table in values.tables.values() for number in table.values.ravel()}
    withheld |= {number for pin in values.capacitance.values() for number in pin.values()}
    withheld |= set(values.leakage.values()) | {values.cell_leakage_power}
    print(f"kit_tables gives {len(withheld)} distinct numbers")
    assert not carried & withheld


def test_kit_tables(kit):
    cell = kit.cell(KIT_CELL)
    values = kit_tables(kit, KIT_CELL)
    print(f"kit_tables gives {len(values.tables)} tables for {KIT_CELL}")

    # match the keys and grids to the structure
    expected = {(timing.pin, timing.related_pin, timing.timing_type, kind)
                for timing in cell.timing for kind in timing.tables}
    assert set(values.tables) == expected
    for timing in cell.timing:
        for kind, grid in timing.tables.items():
            table = values.tables[(timing.pin, timing.related_pin, timing.timing_type, kind)]
            assert np.array_equal(table.index_1, grid.index_1)
            assert (table.index_2 is None) == (grid.index_2 is None)

    print("checking capacitance and leakage keys")
    assert {pin: tuple(found) for pin, found in values.capacitance.items()} == \
        {name: pin.capacitance_attributes for name, pin in cell.pins.items()}
    assert list(values.leakage) == cell.leakage_when
    assert values.cell_leakage_power is not None


def test_kit_tables_from_path():
    path = CASES / "small_library.lib"
    print(f"kit_tables on {path.name}")
    values = kit_tables(path, "test_flop")
    table = values.tables[("D", "CK", "hold_rising", "rise_constraint")]
    assert table.lookup(0.1, 1.0) == pytest.approx(0.02)
    assert values.leakage == {} and values.cell_leakage_power is None


def test_small_library():
    kit = KitLibrary.load(CASES / "small_library.lib")
    print(f"loaded {kit.name} with cells {kit.cell_names}")
    assert kit.cell_names == ["test_flop"]
    assert kit.driver_waveform.values.shape == (3, 3)
    cell = kit.cell("test_flop")
    assert cell.ff.clocked_on == "CK" and cell.ff.clear is None
    assert cell.pins["D"].timing[0].tables["rise_constraint"].template == "hold_2_2"


@pytest.mark.parametrize("name, line, words", [
    ("garbled_header.lib", 7, "time_unit is '1V'"),
    ("no_driver_waveform.lib", 3, "no normalized_driver_waveform"),
    ("template_index.lib", 23, "index_1 of lu_table_template hold_2_2 is not a list of numbers"),
    ("missing_semicolon.lib", 3, "missing ';'"),
])
def test_garbled_header(name, line, words):
    path = CASES / name
    print(f"loading {name}, expecting line {line}")
    with pytest.raises(LibertyError) as caught:
        KitLibrary.load(path)
    print(caught.value)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert words in str(caught.value)


def test_missing_kit():
    path = pdk_root() / "nokit" / KIT_FILE.relative_to("sky130A")
    print(f"loading {path}")
    with pytest.raises(LibertyError) as caught:
        KitLibrary.load(path)
    print(caught.value)
    assert str(caught.value).startswith(f"{path}:0: ")


def test_unknown_cell(kit):
    print("asking for a cell the kit does not have")
    with pytest.raises(KeyError):
        kit.cell("nokit_cell")


def synthetic_model(cell: KitCell) -> CellModel:
    """A CellModel with the kit cell's structure and made-up numbers."""
    pins = []
    for pin in cell.pins.values():
        timing = []
        for arc in pin.timing:
            tables = {}
            for kind, grid in arc.tables.items():
                if grid.index_2 is None:
                    values = 0.05 + 0.3 * grid.index_1
                else:
                    first, second = np.meshgrid(grid.index_1, grid.index_2, indexing="ij")
                    values = 0.02 + 0.4 * first + 1.5 * second + 0.1 * first * second
                tables[kind] = (grid.template, Table(grid.index_1, grid.index_2, values))
            timing.append(TimingModel(
                related_pin=arc.related_pin,
                timing_type=arc.timing_type,
                tables=tables,
                timing_sense=arc.timing_sense,
                related_output_pin=arc.related_output_pin,
                when=arc.when,
                sdf_cond=arc.sdf_cond,
                violation_delay_degrade_pct=arc.violation_delay_degrade_pct,
            ))
        capacitance = 0.0025 if pin.capacitance_attributes else None
        pins.append(PinModel(
            name=pin.name,
            direction=pin.direction,
            clock=pin.clock,
            function=pin.function,
            capacitance=capacitance,
            rise_capacitance=capacitance,
            fall_capacitance=capacitance,
            max_transition=pin.max_transition,
            max_capacitance=pin.max_capacitance,
            related_power_pin=pin.related_power_pin,
            related_ground_pin=pin.related_ground_pin,
            timing=timing,
        ))
    leakage = [LeakageState(when, 0.01 + 0.002 * number) for number, when in enumerate(cell.leakage_when)]
    return CellModel(name=cell.name, area=cell.area, footprint=cell.footprint, pg_pins=cell.pg_pins,
                     ff=cell.ff, leakage=leakage, pins=pins, latch=cell.latch)


def tool_messages(path: Path) -> dict[str, str]:
    """What OpenSTA and Yosys print while reading a Liberty file, with their exit codes."""
    for tool in ("sta", "yosys"):
        if shutil.which(tool) is None:
            pytest.skip(f"{tool} is not installed")
    script = path.with_suffix(".tcl")
    script.write_text(f"read_liberty {path}\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                           capture_output=True, text=True, timeout=120)
    return {
        "sta": f"exit {sta.returncode}\n{sta.stdout}{sta.stderr}".strip(),
        "yosys": f"exit {yosys.returncode}\n{yosys.stdout}{yosys.stderr}".strip(),
    }


def test_written_library(kit, tmp_path):
    cell = kit.cell(KIT_CELL)
    model = synthetic_model(cell)
    text = write_library(kit, "aver_test", [model])
    path = tmp_path / "aver_test.lib"
    path.write_text(text)
    print(f"wrote {path} ({len(text.splitlines())} lines)")
    assert "internal_power" not in text and "wire_load" not in text

    # read it with OpenSTA and Yosys
    messages = tool_messages(path)
    for tool, output in messages.items():
        print(f"{tool}: {output}")
        assert output == "exit 0", f"{tool} printed: {output}"

    # read it back with the kit reader
    written = KitLibrary.load(path)
    again = written.cell(KIT_CELL)
    print(f"read back {again.name} with pins {list(again.pins)}")
    assert written.header.attr("default_operating_conditions") == "tt_025C_1v80"
    assert set(written.templates) == {"constraint_3_0_1", "vio_3_3_1", "del_1_7_7", "driver_waveform_template"}
    assert again.ff == cell.ff and again.pg_pins == cell.pg_pins
    assert again.leakage_when == cell.leakage_when
    assert [(timing.pin, timing.related_pin, timing.timing_type, sorted(timing.tables)) for timing in again.timing] \
        == [(timing.pin, timing.related_pin, timing.timing_type, sorted(timing.tables)) for timing in cell.timing]

    print("comparing the written numbers with the model")
    values = kit_tables(written, KIT_CELL)
    for pin in model.pins:
        for arc in pin.timing:
            for kind, (_, table) in arc.tables.items():
                read = values.tables[(pin.name, arc.related_pin, arc.timing_type, kind)]
                assert np.allclose(read.values, table.values, rtol=1e-9, atol=0)
    assert values.cell_leakage_power == pytest.approx(model.cell_leakage_power, rel=1e-9)
    assert values.capacitance["CLK"]["capacitance"] == pytest.approx(0.0025)


def test_tools_report_a_fault(kit, tmp_path):
    # Show that the check above would see a complaint: a bad pin direction
    # draws a warning from OpenSTA and an error from Yosys.
    model = synthetic_model(kit.cell(KIT_CELL))
    model.pins[2].direction = "outward"
    path = tmp_path / "faulty.lib"
    path.write_text(write_library(kit, "aver_faulty", [model]))
    messages = tool_messages(path)
    for tool, output in messages.items():
        print(f"{tool}: {output}")
    assert "Warning" in messages["sta"]
    assert "ERROR" in messages["yosys"]


def test_lookup_matches_opensta(kit, tmp_path):
    if shutil.which("sta") is None:
        pytest.skip("sta is not installed")
    model = synthetic_model(kit.cell(KIT_CELL))
    table = Table([0.01, 0.2, 1.0], [0.001, 0.01, 0.1],
                  [[0.1, 0.2, 0.5], [0.15, 0.4, 0.6], [0.3, 0.35, 1.2]])
    clock_to_q = next(arc for arc in model.pins[2].timing if arc.timing_type == "rising_edge")
    clock_to_q.tables["cell_rise"] = ("del_1_7_7", table)
    library = tmp_path / "lookup.lib"
    library.write_text(write_library(kit, "aver_lookup", [model]))
    netlist = tmp_path / "lookup.v"
    netlist.write_text(
        "module top (clk, d, rst, q);\n"
        "  input clk, d, rst;\n"
        "  output q;\n"
        f"  {KIT_CELL} flop (.CLK(clk), .D(d), .RESET_B(rst), .Q(q));\n"
        "endmodule\n")

    # ask OpenSTA for the clock to Q rise delay inside and outside the grid
    points = [(0.05, 0.003), (0.5, 0.05), (2.0, 0.0005), (1.5, 0.3), (0.005, 0.02)]
    script = [f"read_liberty {library}", f"read_verilog {netlist}", "link_design top"]
    for slew, load in points:
        script += [f"set_input_transition {slew} [get_ports clk]", f"set_load {load} [get_ports q]",
                   "report_dcalc -from flop/CLK -to flop/Q -digits 6"]
    commands = tmp_path / "lookup.tcl"
    commands.write_text("\n".join(script) + "\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(commands)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and "Warning" not in run.stdout + run.stderr

    # take the first table value of each report, the CLK rise to Q rise delay
    reports = run.stdout.split("Library: ")[1:]
    assert len(reports) == len(points)
    for (slew, load), report in zip(points, reports):
        delay = float(report.split("Table value = ")[1].split()[0])
        print(f"slew {slew}, load {load}: OpenSTA {delay:.6f}, Table.lookup {table.lookup(slew, load):.6f}")
        assert "CLK ^ -> Q ^" in report.split("Table value")[0]
        assert table.lookup(slew, load) == pytest.approx(delay, abs=2e-6)
