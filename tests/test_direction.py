"""Direction check of aged corners"""

import dataclasses
import json
import math
import os
import shutil
import subprocess
import sys

import pytest

from aver import corners, direction, netlist, project, shift, stress
from aver.direction import ClockArc, DelayRow, DeviceRow, DirectionError, Instance

from conftest import CASES, CELL, ROOT

AGED = "tt_100C_1v80_vth_10y"
STATIC = "tt_100C_1v80_static_10y"
FRESH_LIBRARY = CASES / "direction_fresh.lib"
AGED_LIBRARY = CASES / "direction_aged.lib"
TEN_YEARS_SHIFT = 0.04
WIDTHS = [0.42, 0.64, 0.84, 1.0]
FAULT_SCRIPT = """
import sys
from pathlib import Path
from aver import direction
print(f"running {direction.__file__}")
rows, failed = direction.check_devices(Path(sys.argv[4]), sys.argv[1], sys.argv[2], Path(sys.argv[3]),
                                       Path(sys.argv[4]))
print(f"device part: {failed} of {len(rows)} failed")
sys.exit(1 if failed else 0)
"""


def below(value):
    return math.nextafter(value, -math.inf)


def above(value):
    return math.nextafter(value, math.inf)


@pytest.mark.parametrize("sense, better", [("smaller", below), ("larger", above)])
def test_each_sense_is_strict(sense, better):
    for fresh in (5.9e-5, 3.0e-10, 1.0):
        print(f"  {sense}: {fresh!r} against itself and against {better(fresh)!r}")
        assert not direction.judge(fresh, fresh, sense)
        assert direction.judge(fresh, better(fresh), sense)


@pytest.mark.parametrize("sense", direction.SENSES)
def test_unequal_values_in_both_orders(sense):
    low, high = 5.5e-5, 5.9e-5
    print(f"  {sense}: fresh {high}, aged {low}, then the other way round")
    assert direction.judge(high, low, sense) == (sense == "smaller")
    assert direction.judge(low, high, sense) == (sense == "larger")


@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, "5e-5", True])
def test_a_value_that_is_not_a_number_fails_either_sense(value):
    print(f"  {value!r} as the fresh and as the aged value")
    for sense in direction.SENSES:
        assert not direction.judge(value, 1.0, sense)
        assert not direction.judge(1.0, value, sense)


def test_an_unknown_sense_is_refused():
    with pytest.raises(DirectionError, match="no sense 'slower'"):
        direction.judge(1.0, 2.0, "slower")


def test_drain_currents_at_and_past_the_limit():
    fresh = 5.916130117669797e-05
    print(f"  fresh {fresh!r}: aged equal fails, one unit in the last place below passes")
    assert not direction.current_passes(fresh, fresh)
    assert direction.current_passes(fresh, below(fresh))
    print("  a larger aged current fails")
    assert not direction.current_passes(fresh, above(fresh))
    assert not direction.current_passes(below(fresh), fresh)


@pytest.mark.parametrize("fresh, aged, verdict", [
    (0.0, 0.0, "the fresh current is zero"),
    (5.9e-5, 0.0, "the aged current is zero"),
    (-5.9e-5, -5.5e-5, "the fresh current is of the wrong sign"),
    (5.9e-5, -5.5e-5, "the aged current is of the wrong sign"),
    (math.nan, 5.5e-5, "the fresh current is not a number"),
    (5.9e-5, None, "the aged current is not a number"),
    (5.5e-5, 5.9e-5, "the aged current is not smaller"),
])
def test_a_current_that_cannot_be_judged_fails(fresh, aged, verdict):
    row = DeviceRow(0.42, 0.15, -TEN_YEARS_SHIFT, 1.0, fresh, aged)
    print(f"  fresh {fresh}, aged {aged}: {direction.current_verdict(row)}")
    assert not row.passed
    assert direction.current_verdict(row) == verdict


def test_a_device_row_that_did_not_run_fails():
    row = DeviceRow(0.42, 0.15, -TEN_YEARS_SHIFT, 1.0, error="deck.sp failed")
    print(f"  {direction.current_verdict(row)}")
    assert not row.passed
    assert direction.current_verdict(row).startswith("can't be measured")


def test_the_delay_is_read_at_the_first_slew_and_load():
    slew, load, fresh = direction.first_delay(FRESH_LIBRARY, CELL)
    row = direction.delay_row(AGED_LIBRARY, FRESH_LIBRARY, CELL)
    print(f"  {slew * 1e9:g} ns and {load * 1e15:g} fF: fresh {fresh * 1e12:g} ps, aged {row.aged * 1e12:g} ps")
    assert (slew, load, fresh) == pytest.approx((0.01e-9, 0.5e-15, 0.3e-9), rel=1e-12)
    assert row.aged == pytest.approx(0.31e-9, rel=1e-12)
    assert row.passed
    print("  the fresh library against itself fails, and so do the two libraries swapped")
    assert not direction.delay_row(FRESH_LIBRARY, FRESH_LIBRARY, CELL).passed
    assert not direction.delay_row(FRESH_LIBRARY, AGED_LIBRARY, CELL).passed


def test_a_delay_one_unit_in_the_last_place_slower_passes():
    print("  aged equal to fresh fails, one unit in the last place slower passes")
    assert not DelayRow(slew=1e-11, load=5e-16, fresh=3e-10, aged=3e-10).passed
    assert DelayRow(slew=1e-11, load=5e-16, fresh=3e-10, aged=above(3e-10)).passed
    assert not DelayRow(error="no library").passed


@pytest.mark.parametrize("case, message", [
    ("no_such_library.lib", "is missing"),
    ("direction_lacks_table.lib", "has no cell_rise of Q related to CLK"),
    ("direction_other_slew.lib", "is 0.02 ns, not 0.01 ns"),
    ("unclosed_group.lib", "is not closed"),
    ("compare_written.lib", f"holds no {CELL}"),
])
def test_a_missing_or_garbled_library_fails(case, message):
    print(f"  {case} as the aged library")
    with pytest.raises(DirectionError, match=message):
        direction.delay_row(CASES / case, FRESH_LIBRARY, CELL)
    row, failed = direction.check_delay(CASES / case, FRESH_LIBRARY, CELL)
    assert (row.passed, failed) == (False, 1)


def test_the_pmos_sizes_of_an_aged_table(extracted):
    table = shift.corner_table(project.CORNERS[AGED], netlist.read(extracted, CELL), shift.read_inputs())
    shapes = direction.pmos_shapes(table)
    print(f"  {len(shapes)} PMOS sizes: {shapes}")
    assert [width for width, _, _, _ in shapes] == WIDTHS
    assert all((length, dvt, mu) == (0.15, -TEN_YEARS_SHIFT, 1.0) for _, length, dvt, mu in shapes)


def test_the_fresh_copy_drives_as_the_kit_and_a_lower_threshold_less(tmp_path):
    corner = project.CORNERS[AGED]
    copy = corners.shifted_name(shift.PMOS)
    # Run each device in a deck of its own, since devices in one deck share the Newton
    # solve and agree there only to about one part in 1e15.
    print(f"  {shift.PMOS}, 0.42 by 0.15 um, at {corner.vdd:g} V and {corner.temp:g} C")
    kit = direction.drain_currents(tmp_path / "kit", corner, [Instance("kit", shift.PMOS, 0.42, 0.15)])["kit"]
    fresh = direction.drain_currents(tmp_path / "fresh", corner,
                                     [Instance("fresh", copy, 0.42, 0.15, (("dvt", 0.0), ("mu", 1.0)))])["fresh"]
    aged = direction.drain_currents(tmp_path / "aged", corner, [
        Instance("aged", copy, 0.42, 0.15, (("dvt", -TEN_YEARS_SHIFT), ("mu", 1.0)))])["aged"]
    print(f"  kit {kit!r} A, copy at dvt 0 {fresh!r} A, copy at dvt -40 mV {aged!r} A")
    assert kit > 0
    assert fresh == kit
    assert 0 < aged < fresh


def test_a_shift_under_a_wrong_name_fails_as_equal(tmp_path):
    corner = project.CORNERS[AGED]
    copy = corners.shifted_name(shift.PMOS)
    # ngspice takes a parameter that the subcircuit lacks without a word, so the
    # misspelled shift leaves the copy fresh.
    print("  the copy at dvt 0 against the copy given dvth = -40 mV, each in a deck of its own")
    fresh = direction.drain_currents(tmp_path / "fresh", corner,
                                     [Instance("fresh", copy, 0.42, 0.15, (("dvt", 0.0), ("mu", 1.0)))])["fresh"]
    aged = direction.drain_currents(tmp_path / "aged", corner, [
        Instance("aged", copy, 0.42, 0.15, (("dvth", -TEN_YEARS_SHIFT), ("mu", 1.0)))])["aged"]
    print(f"  fresh {fresh!r} A, aged {aged!r} A")
    assert aged == fresh
    assert not direction.current_passes(fresh, aged)


def test_the_aged_pmos_drive_less(extracted, tmp_path):
    print(f"  {CELL} at {AGED}, the shift table built afresh")
    rows, failed = direction.check_devices(tmp_path, AGED, CELL, extracted, tmp_path)
    assert [row.width for row in rows] == WIDTHS
    assert failed == 0 and all(row.passed for row in rows)
    folders = [direction.shape_folder(row.width, row.length, row.dvt, row.mu) for row in rows]
    print(f"  run folders {', '.join(folders)}, each with a fresh and an aged deck")
    assert sorted(path.name for path in tmp_path.iterdir()) == folders
    assert all((tmp_path / folder / label / corners.DEVICE_FILE).is_file() for folder in folders
               for label in ("fresh", "aged"))


def test_a_flipped_shift_fails_the_device_part(extracted, tmp_path):
    copy = tmp_path / "copy"
    print(f"  copying the project to {copy} and applying flip_vth_sign.patch")
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache",
                                                               "*.egg-info", "reports", "lib"))
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "flip_vth_sign.patch")], cwd=copy, check=True)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    print("  running the device part there, on no library")
    completed = subprocess.run([sys.executable, "-c", FAULT_SCRIPT, AGED, CELL, str(extracted), str(tmp_path / "runs")],
                               cwd=copy, env=environment, capture_output=True, text=True)
    lines = completed.stdout.strip().splitlines()
    for line in lines:
        print(f"  {line}")
    assert lines[0] == f"running {copy / 'aver' / 'direction.py'}"
    assert completed.returncode == 1, completed.stderr
    failed = [line for line in lines if line.strip().startswith("FAIL")]
    assert len(failed) == len(WIDTHS)
    assert all(line.endswith("the aged current is not smaller") and "dvt 40 mV" in line for line in failed)
    assert lines[-1] == f"device part: {len(WIDTHS)} of {len(WIDTHS)} failed"


def test_a_run_on_no_library_fails_and_writes_its_record(tmp_path, monkeypatch, extracted):
    monkeypatch.setattr(project, "extraction", lambda cell, root: extracted)
    selection = {"tt_100C_1v80": [CELL], AGED: [CELL]}
    print(f"  {AGED} in a root with no library; the fresh corner is left alone")
    failures = direction.run(tmp_path, selection)
    record = json.loads(direction.record_path(tmp_path, AGED).read_text())
    print(f"  {failures} failed; the record holds {len(record['cells'][CELL]['devices'])} device rows")
    assert failures == 1
    assert not direction.record_path(tmp_path, "tt_100C_1v80").exists()
    assert (record["corner"], record["base"], record["failed"]) == (AGED, "tt_100C_1v80", 1)
    assert record["run"].startswith("commit ")
    rows = record["cells"][CELL]["devices"]
    assert [row["width"] for row in rows] == WIDTHS and all(row["passed"] for row in rows)
    assert all(row["fresh"] > row["aged"] > 0 for row in rows)
    assert record["cells"][CELL]["delay"]["passed"] is False
    assert "is missing" in record["cells"][CELL]["delay"]["error"]


def test_a_static_corner_takes_clk_to_q_fall(kit):
    for corner in project.AGED:
        kind = direction.delay_table(corner, kit.cell(CELL))
        print(f"  {corner}: {kind}")
        assert kind == ("cell_fall" if "_static_" in corner else "cell_rise")
    print("  the fall table is read in place of the rise table; the fixtures' fall is 0.297 ns in both, so it fails")
    row = direction.delay_row(AGED_LIBRARY, FRESH_LIBRARY, CELL, "cell_fall")
    assert (row.table, row.fresh, row.aged) == ("cell_fall", pytest.approx(0.297e-9), pytest.approx(0.297e-9))
    assert not row.passed
    with pytest.raises(DirectionError, match="has no cell_fall"):
        direction.delay_row(AGED_LIBRARY, CASES / "direction_lacks_fall.lib", CELL, "cell_fall")
    with pytest.raises(DirectionError, match="no clock to Q table"):
        direction.first_delay(FRESH_LIBRARY, CELL, "rise_constraint")


def test_an_unshifted_pmos_is_not_judged_and_a_table_that_shifts_none_fails(extracted, tmp_path, monkeypatch):
    table = shift.corner_table(project.CORNERS[AGED], netlist.read(extracted, CELL), shift.read_inputs())
    first = next(entry for entry in table.entries if entry.device == shift.PMOS)
    keep = [dataclasses.replace(entry, dvt=0.0) if entry.device == shift.PMOS and entry.width != first.width else entry
            for entry in table.entries]
    monkeypatch.setattr(project, "shift_table",
                        lambda cell, corner, root, source: dataclasses.replace(table, entries=tuple(keep)))
    print(f"  only the PMOS of width {first.width:g} keep their shift")
    rows, failed = direction.check_devices(tmp_path, AGED, CELL, extracted, tmp_path)
    assert [row.width for row in rows] == [first.width] and failed == 0
    print("  with no PMOS shifted the device part fails")
    none = [dataclasses.replace(entry, dvt=0.0) for entry in table.entries]
    monkeypatch.setattr(project, "shift_table",
                        lambda cell, corner, root, source: dataclasses.replace(table, entries=tuple(none)))
    with pytest.raises(DirectionError, match="shifts no"):
        direction.check_devices(tmp_path, AGED, CELL, extracted, tmp_path)


# the clock arc and the static corner's table of each cell
FALLING = "sky130_fd_sc_hd__dfrtn_1"
PRESET = "sky130_fd_sc_hd__dfstp_4"
WORKLOAD = """
[{cell}.static]
period = "10 ns"
cycles = 20
clock = {{ pin = "{clock}", inactive = {inactive} }}
data = {{ D = {data} }}
asynchronous = {{ {asynchronous} = 1 }}
{outputs}

[{cell}.toggle]
period = "10 ns"
cycles = 20
clock = {{ pin = "{clock}", inactive = {inactive}, duty = 0.5 }}
data = {{ D = {{ start = 0, every = 2 }} }}
asynchronous = {{ {asynchronous} = 1 }}
"""
# Each cell's clock, the clock's inactive level and its asynchronous pin
PINS = {CELL: ("CLK", 0, "RESET_B"), FALLING: ("CLK_N", 1, "RESET_B"), PRESET: ("CLK", 0, "SET_B")}


def workload_file(folder, cell, parked):
    """A workload file of a cell whose static workload parks Q at parked, or names no output for None."""
    clock, inactive, asynchronous = PINS[cell]
    path = folder / f"workloads_{'none' if parked is None else parked}.toml"
    path.write_text(WORKLOAD.format(cell=cell, clock=clock, inactive=inactive, asynchronous=asynchronous,
                                    data=0 if parked is None else parked,
                                    outputs="" if parked is None else f"outputs = {{ Q = {parked} }}"))
    return path


def library_variant(folder, name, *changes):
    """The fresh fixture library with each (old, new) text change made, written to folder/name."""
    text = FRESH_LIBRARY.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = folder / name
    path.write_text(text)
    return path


FALLING_EDGE = (('clocked_on : "CLK"', 'clocked_on : "!CLK_N"'), ('pin ("CLK")', 'pin ("CLK_N")'),
                ('related_pin : "CLK"', 'related_pin : "CLK_N"'), ('"rising_edge"', '"falling_edge"'))


@pytest.mark.parametrize("cell, clock, timing_type", [(CELL, "CLK", "rising_edge"),
                                                      (FALLING, "CLK_N", "falling_edge"),
                                                      (PRESET, "CLK", "rising_edge")])
def test_each_cell_names_its_clock_and_its_static_table(kit, cell, clock, timing_type):
    item = kit.cell(cell)
    arc = direction.clock_arc(item)
    kinds = {corner: direction.delay_table(corner, item) for corner in (STATIC, AGED, "tt_100C_1v80_toggle_1y")}
    print(f"  {cell}: {arc.clock} on the {arc.edge}; {kinds}")
    assert arc == ClockArc("Q", clock, timing_type)
    assert arc.name("cell_fall") == f"{clock} to Q fall"
    # Every static workload of inputs/workloads.toml parks Q at 0
    assert kinds == {STATIC: "cell_fall", AGED: "cell_rise", "tt_100C_1v80_toggle_1y": "cell_rise"}


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_the_parked_level_picks_the_table(kit, tmp_path, order):
    for cell in (FALLING, PRESET):
        for parked in order:
            path = workload_file(tmp_path, cell, parked)
            kind = direction.delay_table(STATIC, kit.cell(cell), path)
            print(f"  {cell} with Q parked at {parked}: {kind}")
            assert kind == ("cell_rise" if parked else "cell_fall")
            print("  and the other variants keep the rise")
            assert direction.delay_table("tt_100C_1v80_togglerec_10y", kit.cell(cell), path) == "cell_rise"


def test_a_static_workload_that_parks_no_output_fails(kit, tmp_path):
    path = workload_file(tmp_path, FALLING, None)
    print(f"  {FALLING}'s static workload names no outputs")
    with pytest.raises(DirectionError, match="names no level at which it parks Q"):
        direction.delay_table(STATIC, kit.cell(FALLING), path)
    print("  a corner that reads no workload doesn't need it")
    assert direction.delay_table(AGED, kit.cell(FALLING), path) == "cell_rise"
    print("  a file with no workload of the cell fails too")
    with pytest.raises(DirectionError, match="no workloads of"):
        direction.delay_table(STATIC, kit.cell(PRESET), path)
    assert stress.read_workloads(FALLING, stress.pins_of(kit.cell(FALLING)), path)["static"].expected == {}


def test_a_falling_edge_library_is_read_and_printed_on_its_clock(tmp_path, capsys):
    fresh = library_variant(tmp_path, "fresh.lib", *FALLING_EDGE)
    aged = tmp_path / "aged.lib"
    aged.write_text(fresh.read_text().replace('values("0.297, 0.618"', 'values("0.31, 0.618"'))
    arc = direction.library_arc(fresh, CELL)
    print(f"  {arc}")
    assert arc == ClockArc("Q", "CLK_N", "falling_edge")
    row, failed = direction.check_delay(aged, fresh, CELL, "cell_fall")
    printed = capsys.readouterr().out
    assert (row.clock, row.timing_type, failed) == ("CLK_N", "falling_edge", 0)
    assert row.aged == pytest.approx(0.31e-9) and "pass CLK_N to Q fall at 0.01 ns" in printed
    print("  the rising CLK fixture read on the falling arc fails, and names it")
    row, failed = direction.check_delay(AGED_LIBRARY, FRESH_LIBRARY, CELL, "cell_fall", arc)
    printed = capsys.readouterr().out
    assert failed == 1 and "FAIL CLK_N to Q fall can't be read" in printed
    assert "has no cell_fall of Q related to CLK_N on the falling edge" in row.error


@pytest.mark.parametrize("name, changes, message", [
    ("no_clocked_arc.lib", [('"rising_edge"', '"combinational"')], "has no clocked arc to Q"),
    ("two_clocks.lib", [('related_pin : "CLK"', 'related_pin : "CLK CLK2"')], "more than one clock pin"),
    ("other_edge.lib", [('clocked_on : "CLK"', 'clocked_on : "!CLK"')], "clocks on \"!CLK\""),
])
def test_a_cell_without_one_clocked_arc_fails(tmp_path, name, changes, message):
    path = library_variant(tmp_path, name, *changes)
    print(f"  {name}")
    with pytest.raises(DirectionError, match=message):
        direction.library_arc(path, CELL)
    with pytest.raises(DirectionError, match=message):
        direction.delay_row(AGED_LIBRARY, path, CELL)
    row, failed = direction.check_delay(AGED_LIBRARY, path, CELL)
    assert failed == 1 and message.replace("\\", "") in row.error
