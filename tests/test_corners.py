"""Corner netlists with shifted devices, against the alter path and the source netlist"""

import dataclasses
import re

import pytest

from aver import corners, measure, netlist, shift, spice
from aver.characterise import state_key
from aver.measure import Corner
from aver.shift import ShiftError

from conftest import CELL

ARC = "delay_CLK_Q_cell_rise"
POINT = (0, 0)


@pytest.fixture(scope="module")
def inputs():
    return shift.read_inputs()


@pytest.fixture(scope="module")
def copies():
    print("copying the kit's devices with dvt and mu")
    return corners.device_copies("tt")


def copy_of(text, device):
    name = corners.shifted_name(device)
    start = text.index(f".subckt {name} ")
    return text[start:text.index(f".ends {name}", start)].splitlines()


@pytest.mark.parametrize("device", shift.DEVICES)
def test_a_copy_adds_dvt_and_scales_mulu0(copies, device):
    path, kit = corners.subcircuit_lines(spice.model_files("tt"), device)
    copy = copy_of(copies, device)
    print(f"  {device} from {path.name}: {len(kit)} lines, copy {len(copy) + 1}")
    assert copy[0].split()[-2:] == ["dvt=0", "mu=1"]
    delvto = [line for line in copy if line.startswith("+ delvto")]
    mulu0 = [line for line in copy if line.startswith("+ mulu0")]
    kit_delvto = [line for line in kit if re.match(r"^\+\s*delvto", line)]
    assert mulu0 == ["+ mulu0 = {mu}"]
    if kit_delvto:
        expression = kit_delvto[0].split("=", 1)[1].strip()[1:-1]
        print(f"  delvto = {{({expression[:40]}...)+dvt}}")
        assert delvto == [f"+ delvto = {{({expression})+dvt}}"]
    else:
        print("  the kit sets no delvto, so the copy's is dvt alone")
        assert delvto == ["+ delvto = {dvt}"]
    print("  every other line is the kit's")
    unchanged = [line for line in copy[1:] if line not in delvto + mulu0]
    assert unchanged == [line for line in kit[1:-1] if line not in kit_delvto]


def test_an_aged_netlist_points_every_transistor_at_its_copy(extracted, inputs, tmp_path):
    source = netlist.read(extracted, CELL)
    corner = Corner("tt_100C_1v80_vthmu_1y", "tt", 1.8, 100.0)
    table = shift.corner_table(corner, source, inputs)
    target = corners.generate(tmp_path, corner, CELL, extracted, table)
    written = netlist.read(target, CELL)
    print(f"  {target.relative_to(tmp_path)}: {len(written.devices)} transistors, copies in {corners.DEVICE_FILE}")
    assert target == tmp_path / "build" / "netlists" / corner.name / f"{CELL}.sp"
    assert (target.parent / corners.DEVICE_FILE).is_file()
    assert shift.read_table(shift.table_path(tmp_path, corner.name, CELL)) == table
    assert [device.name for device in written.devices] == [device.name for device in source.devices]
    for device, entry in zip(written.devices, table.entries):
        assert device.model == corners.shifted_name(entry.device)
        assert (float(device.parameters["dvt"]), float(device.parameters["mu"])) == (entry.dvt, entry.mu)


def test_a_table_that_does_not_match_writes_nothing(extracted, inputs, tmp_path):
    table = shift.variant_table(netlist.read(extracted, CELL), "vth", 10, inputs)
    wider = dataclasses.replace(table.entries[3], width=table.entries[3].width * 2)
    table = dataclasses.replace(table, entries=(*table.entries[:3], wider, *table.entries[4:]))
    print(f"  {wider.instance} twice as wide in the table")
    with pytest.raises(ShiftError, match=f"{wider.instance} is 0.42 by 0.15 in the netlist"):
        corners.corner_netlist(extracted, CELL, table, tmp_path / "wrong" / f"{CELL}.sp", "tt")
    assert not (tmp_path / "wrong").exists()


def delay(item, folder, netlist_path=None, table=None):
    """CLK to Q rise at the fastest slew and the smallest load, in seconds, to the digits that a job prints."""
    setting = item.setting
    if netlist_path is not None:
        setting = dataclasses.replace(setting, netlist=str(netlist_path))
    if table is not None:
        setting = dataclasses.replace(setting, shift=table)
    arc = next(arc for arc in item.arcs if arc.name == ARC)
    state = arc.states[0]
    deck, scripts = measure.delay_deck(setting, arc, state, item.nodes[state_key(state)], [POINT])
    return measure.read_delays(spice.run(folder, deck, scripts), arc, state, [POINT])[POINT][0]


@pytest.fixture(scope="module")
def fresh(characteriser):
    print(f"{ARC} at {POINT} on the extraction as it is")
    value = delay(characteriser, characteriser.folder / "corners_source")
    print(f"  {value * 1e12:.9f} ps")
    return value


def test_a_fresh_corner_netlist_reproduces_the_source(characteriser, extracted, fresh, tmp_path):
    table = shift.fresh_table(netlist.read(extracted, CELL))
    generated = corners.corner_netlist(extracted, CELL, table, tmp_path / "fresh" / f"{CELL}.sp", "tt")
    value = delay(characteriser, tmp_path / "fresh_run", netlist_path=generated)
    print(f"  generated fresh netlist: {value * 1e12:.9f} ps against {fresh * 1e12:.9f} ps")
    assert value == fresh


def test_a_zero_shift_by_alter_reproduces_the_fresh_value(characteriser, extracted, fresh, tmp_path):
    table = shift.fresh_table(netlist.read(extracted, CELL))
    value = delay(characteriser, tmp_path / "zero_shift", table=table)
    print(f"  zero shift by alter: {value * 1e12:.9f} ps against {fresh * 1e12:.9f} ps")
    assert value == fresh


def test_an_aged_shift_is_slower_and_the_same_by_both_paths(characteriser, extracted, inputs, fresh, tmp_path):
    table = shift.variant_table(netlist.read(extracted, CELL), "vth", 10, inputs)
    by_alter = delay(characteriser, tmp_path / "aged_alter", table=table)
    generated = corners.corner_netlist(extracted, CELL, table, tmp_path / "aged" / f"{CELL}.sp", "tt")
    by_netlist = delay(characteriser, tmp_path / "aged_netlist", netlist_path=generated)
    print(f"  vth after 10 years: {by_alter * 1e12:.9f} ps by alter, {by_netlist * 1e12:.9f} ps on the generated "
          f"netlist, fresh {fresh * 1e12:.9f} ps")
    assert by_alter > fresh
    assert by_alter == by_netlist
