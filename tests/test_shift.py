"""Shift model, shift tables and the read-back of shifted devices"""

import dataclasses
import os
import shutil
import subprocess
import sys

import pytest

from aver import characterise, measure, netlist, project, shift, spice, stress
from aver.measure import Corner
from aver.shift import ShiftError

from conftest import CASES, CELL, CORNER, ROOT

FAULTS = ROOT / "tests" / "faults"
TEN_YEARS_SHIFT = 0.04
# 0.04 V * (1 / 10) ** 0.12 = 0.04 V * 10 ** -0.12 = 0.04 V * 0.758577575029184
ONE_YEAR_SHIFT = 0.0303431030011674
# 0.04 V * (1 / 10) ** 0.25 = 0.04 V * 0.562341325190349, the sensitivity row of n = 0.25
ONE_YEAR_SHIFT_AT_QUARTER = 0.022493653007614
# 1 - 0.05 * (10 / 10) ** 0.12
TEN_YEARS_MOBILITY = 0.95
# 0.3 * (1 / 10) ** (-0.12 * 0.5) = 0.3 * 10 ** 0.06 = 0.3 * 1.148153621496883
ONE_YEAR_SPREAD = 0.344446086449065
# 0.04 V * 0.5 ** 0.12 = 0.04 V * 0.920187650625 after 10 years at a duty of 0.5
HALF_DUTY_SHIFT = 0.036807506025
# HALF_DUTY_SHIFT * ((1 - 0.905) + 0.905 * 0.5) = HALF_DUTY_SHIFT * 0.5475
HALF_DUTY_RECOVERED = 0.0201521095487


@pytest.fixture(scope="module")
def inputs():
    print("reading inputs/ageing.toml")
    return shift.read_inputs()


@pytest.fixture(scope="module")
def extraction(extracted):
    return netlist.read(extracted, CELL)


def test_the_stated_inputs(inputs):
    print(f"  n {inputs.exponent}, rows {inputs.exponent_rows}, A {inputs.amplitude} V, M {inputs.mobility_loss}, "
          f"R {inputs.recoverable}, assumed {', '.join(inputs.assumed)}")
    assert inputs.exponent == 0.12
    assert inputs.exponent_rows == (1 / 6, 0.25)
    assert (inputs.spread_exponent_ratio, inputs.recoverable) == (0.5, 0.905)
    assert (inputs.nmos_shift, inputs.nmos_mobility) == (0.0, 1.0)
    assert (inputs.amplitude, inputs.mobility_loss, inputs.spread) == (0.04, 0.05, 0.3)
    assert (inputs.reference_life, inputs.stress_temperature, inputs.stress_supply) == (10.0, 100.0, 1.8)
    assert inputs.assumed == ("amplitude", "mobility_loss", "spread")


@pytest.mark.parametrize("case, message", [
    ("shift_missing_input.toml", r"missing \['amplitude'\]"),
    ("shift_garbled.toml", "cannot read"),
    ("shift_unsourced.toml", r"\[recoverable\] has no source"),
    ("shift_text_value.toml", r"\[exponent\]: value is not a number"),
    ("shift_unmarked_assumption.toml", r"\[amplitude\]: an assumed input"),
    ("no_such_inputs.toml", "no such input file"),
])
def test_missing_or_garbled_inputs_fail(case, message):
    print(f"reading {case}")
    with pytest.raises(ShiftError, match=message):
        shift.read_inputs(CASES / case)


def test_threshold_shift_by_hand(inputs):
    for years, by_hand in ((10, TEN_YEARS_SHIFT), (1, ONE_YEAR_SHIFT)):
        found = shift.threshold_shift(inputs, years)
        print(f"  {years} years: {found * 1e3:.9f} mV against {by_hand * 1e3:.9f} mV by hand")
        assert found == pytest.approx(by_hand, rel=1e-12)
    found = shift.threshold_shift(inputs, 1, exponent=0.25)
    print(f"  1 year at n = 0.25: {found * 1e3:.9f} mV against {ONE_YEAR_SHIFT_AT_QUARTER * 1e3:.9f} mV by hand")
    assert found == pytest.approx(ONE_YEAR_SHIFT_AT_QUARTER, rel=1e-12)


def test_spread_by_hand(inputs):
    for years, by_hand in ((10, 0.3), (1, ONE_YEAR_SPREAD)):
        found = shift.spread_ratio(inputs, years)
        print(f"  spread over mean after {years} years: {found:.12f} against {by_hand:.12f} by hand")
        assert found == pytest.approx(by_hand, rel=1e-12)


def test_mobility_by_hand(inputs):
    found = shift.mobility_factor(inputs, 10)
    print(f"  mulu0 after 10 years: {found} against {TEN_YEARS_MOBILITY} by hand")
    assert found == pytest.approx(TEN_YEARS_MOBILITY, rel=1e-12)


@pytest.mark.parametrize("years", [1, 10])
def test_recovery_meets_the_plain_shift_at_both_ends(inputs, years):
    for duty in (0.0, 1.0):
        plain = shift.threshold_shift(inputs, years, duty)
        recovered = shift.threshold_shift(inputs, years, duty, recovery=True)
        print(f"  {years} years at duty {duty}: {plain * 1e3:.6f} mV without recovery, {recovered * 1e3:.6f} mV with")
        assert recovered == plain
    for duty in (1e-6, 1 - 1e-6):
        plain = shift.threshold_shift(inputs, years, duty)
        recovered = shift.threshold_shift(inputs, years, duty, recovery=True)
        print(f"  {years} years at duty {duty}: {plain * 1e3:.6f} mV without recovery, {recovered * 1e3:.6f} mV with")
        assert 0 < recovered < plain


def test_recovery_by_hand_at_half_duty(inputs):
    plain = shift.threshold_shift(inputs, 10, 0.5)
    recovered = shift.threshold_shift(inputs, 10, 0.5, recovery=True)
    print(f"  10 years at duty 0.5: {plain * 1e3:.9f} mV without recovery against {HALF_DUTY_SHIFT * 1e3:.9f} mV "
          f"by hand, {recovered * 1e3:.9f} mV with it against {HALF_DUTY_RECOVERED * 1e3:.9f} mV")
    assert plain == pytest.approx(HALF_DUTY_SHIFT, rel=1e-10)
    assert recovered == pytest.approx(HALF_DUTY_RECOVERED, rel=1e-10)


def test_vth_and_vthmu_tables(inputs, extraction):
    for variant, years, dvt, mu in (("vth", 10, -TEN_YEARS_SHIFT, 1.0), ("vth", 1, -ONE_YEAR_SHIFT, 1.0),
                                    ("vthmu", 10, -TEN_YEARS_SHIFT, TEN_YEARS_MOBILITY)):
        table = shift.variant_table(extraction, variant, years, inputs)
        pmos = [entry for entry in table.entries if entry.device == shift.PMOS]
        nmos = [entry for entry in table.entries if entry.device != shift.PMOS]
        print(f"  {variant} after {years} years: {len(pmos)} PMOS at dvt {pmos[0].dvt} V and mu {pmos[0].mu}, "
              f"{len(nmos)} NMOS unshifted")
        assert len(pmos) + len(nmos) == len(extraction.devices) == 28
        assert all(entry.dvt == pytest.approx(dvt, rel=1e-11) and entry.mu == pytest.approx(mu, rel=1e-11)
                   for entry in pmos)
        assert len({(entry.dvt, entry.mu) for entry in pmos}) == 1
        assert all((entry.dvt, entry.mu) == (0.0, 1.0) for entry in nmos)


def made_up_duties(subcircuit, workload, duty_of):
    """Duties of every PMOS of a subcircuit, each duty_of(its place among the PMOS)."""
    pmos = [device for device in subcircuit.devices if device.model == shift.PMOS]
    devices = tuple(stress.Duty(device.name, device.model, device.nets, *shift.geometry(device), duty_of(number))
                    for number, device in enumerate(pmos))
    return stress.Duties(subcircuit.name, workload, "tt_100C_1v80", "made-up duties", 10e-9, 20, 5e-12, devices)


def test_stress_tables_by_duty(inputs, extraction):
    vth = next(entry.dvt for entry in shift.variant_table(extraction, "vth", 10, inputs).entries
               if entry.device == shift.PMOS)
    for variant, workload in (("static", "static"), ("toggle", "toggle"), ("togglerec", "toggle")):
        duties = made_up_duties(extraction, workload, lambda number: (0.0, 1.0, 0.5)[number % 3])
        table = shift.stress_table(extraction, variant, 10, inputs, duties)
        by_duty = {}
        for entry in table.entries:
            if entry.device == shift.PMOS:
                by_duty.setdefault(duties.of(entry.instance), set()).add((entry.dvt, entry.mu))
            else:
                assert (entry.dvt, entry.mu) == (inputs.nmos_shift, inputs.nmos_mobility)
        half = HALF_DUTY_RECOVERED if variant == "togglerec" else HALF_DUTY_SHIFT
        print(f"  {variant}: dvt {by_duty[0.0]} at duty 0, {by_duty[1.0]} at duty 1 against {vth} for vth, "
              f"{by_duty[0.5]} at duty 0.5 against {-half:.12g} by hand")
        assert by_duty[0.0] == {(0.0, 1.0)} and by_duty[1.0] == {(vth, 1.0)}
        (dvt, mu), = by_duty[0.5]
        assert dvt == pytest.approx(-half, rel=1e-10) and mu == 1.0
        assert (table.model["workload"], table.model["duty_run"]) == (workload, "made-up duties")
        assert len(table.entries) == len(extraction.devices)
        shift.check(table, extraction)


def test_a_stress_table_reads_back_from_its_file(inputs, extraction, tmp_path):
    duties = made_up_duties(extraction, "toggle", lambda number: number / 20)
    table = shift.stress_table(extraction, "togglerec", 1, inputs, duties)
    path = table.write(tmp_path / "table.json")
    print(f"  wrote {path.stat().st_size} bytes with {len(table.model['duties'])} duties")
    assert shift.read_table(path) == table


def test_duties_that_miss_a_pmos_or_name_another_fail(inputs, extraction):
    duties = made_up_duties(extraction, "toggle", lambda number: 0.5)
    first = duties.devices[0]
    missing = rf"the PMOS \['{first.instance}'\] have no duty"
    for devices, message in ((duties.devices[1:], rf"{missing}, and the duties \[\] no PMOS"),
                             ((dataclasses.replace(first, instance="X99"), *duties.devices[1:]),
                              rf"{missing}, and the duties \['X99'\] no PMOS"),
                             ((first, *duties.devices), "an instance stands twice")):
        print(f"  duties of {', '.join(device.instance for device in devices)}")
        with pytest.raises(ShiftError, match=message):
            shift.stress_table(extraction, "toggle", 10, inputs, dataclasses.replace(duties, devices=devices))
    for variant, message in (("static", "static takes the duties of the static workload"),
                             ("vth", "vth takes no stress duties")):
        print(f"  toggle duties for {variant} fail")
        with pytest.raises(ShiftError, match=message):
            shift.stress_table(extraction, variant, 10, inputs, duties)


def test_a_table_reads_back_from_its_file(inputs, extraction, tmp_path):
    table = shift.variant_table(extraction, "vthmu", 1, inputs)
    path = table.write(tmp_path / "table.json")
    print(f"  wrote {path.stat().st_size} bytes")
    assert shift.read_table(path) == table
    with pytest.raises(ShiftError, match="nets are not four names"):
        shift.read_table(CASES / "shift_garbled_table.json")


def test_corner_tables_by_name(inputs, extraction):
    for name, variant, years in (("tt_100C_1v80", "fresh", 0), ("tt_100C_1v80_vth_1y", "vth", 1),
                                 ("tt_100C_1v80_vthmu_10y", "vthmu", 10)):
        table = shift.corner_table(Corner(name, "tt", 1.8, 100.0), extraction, inputs)
        print(f"  {name}: {table.variant} after {table.years:g} years")
        assert (table.variant, table.years) == (variant, years)
    for name, temperature, message in (("tt_025C_1v80_vth_10y", 25.0, "holds at 100.0 C"),
                                       ("tt_100C_1v80_static_10y", 100.0, "needs the stress analysis's duties"),
                                       ("tt_100C_1v80_vth", 100.0, "not an aged corner")):
        print(f"  {name} fails")
        with pytest.raises(ShiftError, match=message):
            shift.corner_table(Corner(name, "tt", 1.8, temperature), extraction, inputs)


def test_a_plain_table_on_the_extraction_fails(inputs, extraction, tmp_path):
    # The kit's X0 is a PMOS and the extraction's X0 an NMOS
    plain = netlist.read(netlist.plain_netlist(spice.kit_root() / project.KIT_SPICE, CELL, tmp_path / "plain.sp"), CELL)
    table = shift.variant_table(plain, "vth", 10, inputs)
    print(f"  plain X0 is a {plain.devices[0].model}, extracted X0 a {extraction.devices[0].model}")
    with pytest.raises(ShiftError, match="X0 is a sky130_fd_pr__nfet_01v8 in the netlist"):
        shift.check(table, extraction)
    print("  a table of the extraction itself matches")
    shift.check(shift.variant_table(extraction, "vth", 10, inputs), extraction)


def readback_setting(kit, extracted, root, table):
    ports = netlist.read(extracted, CELL).ports
    item = characterise.Characteriser(kit, kit.cell(CELL), CORNER, extracted, root, ports, shift=table)
    return item.setting


def readback_deck(setting):
    """The models, the cell and the shift block of every deck, with one operating point."""
    return setting.circuit("read-back", "Q", setting.load(), "") + measure.control(setting, "op")


def test_a_misspelled_instance_fails_the_job(kit, extracted, inputs, tmp_path):
    table = shift.variant_table(netlist.read(extracted, CELL), "vth", 10, inputs)
    setting = readback_setting(kit, extracted, tmp_path, table)
    pmos = next(number for number, entry in enumerate(table.entries) if entry.device == shift.PMOS)
    entries = list(table.entries)
    entries[pmos] = dataclasses.replace(entries[pmos], instance=entries[pmos].instance + "0")
    setting.shift = dataclasses.replace(table, entries=tuple(entries))
    print(f"  {table.entries[pmos].instance} spelled {entries[pmos].instance} in the job")
    with pytest.raises(spice.SpiceError, match="no such device"):
        spice.run(tmp_path / "misspelled", readback_deck(setting))


def test_each_pmos_width_reads_back_fresh_plus_dvt(kit, extracted, inputs, tmp_path):
    table = shift.variant_table(netlist.read(extracted, CELL), "vthmu", 10, inputs)
    setting = readback_setting(kit, extracted, tmp_path, table)
    print("  one job that alters every transistor and reads each parameter back")
    read = measure.read_shift(spice.run(tmp_path / "read_back", readback_deck(setting)), table)
    widths = {}
    for entry in table.entries:
        if entry.device == shift.PMOS:
            widths.setdefault(entry.width, entry)
    fresh = []
    for width, entry in sorted(widths.items()):
        found = read[entry.instance]
        print(f"  {entry.instance}, w {width}: fresh delvto {found.fresh * 1e3:.6f} mV, "
              f"aged {found.delvto * 1e3:.6f} mV with dvt {found.dvt * 1e3:g} mV, mulu0 {found.mulu0}")
        assert found.delvto == found.fresh + found.dvt, f"{entry.instance}: delvto reads back off fresh plus dvt"
        assert found.mulu0 == found.mu, f"{entry.instance}: mulu0 reads back off mu"
        fresh.append(found.fresh)
    assert sorted(widths) == [0.42, 0.64, 0.84, 1.0]
    print("  the kit's own delvto grows more negative with width")
    assert all(value < 0 for value in fresh) and fresh == sorted(fresh, reverse=True)


@pytest.mark.parametrize("patch", ["flip_vth_sign.patch", "no_shift.patch", "overwrite_delvto.patch"])
def test_a_planted_fault_applies_to_a_copy(tmp_path, patch):
    path = FAULTS / patch
    print(f"  {patch}: {path.read_text().splitlines()[0]}")
    assert path.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "aver", tmp_path / "aver", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", "--check", str(path)], cwd=tmp_path, check=True)


def test_overwrite_delvto_fails_the_read_back(tmp_path):
    copy = tmp_path / "copy"
    print(f"  copying the project to {copy} and applying overwrite_delvto.patch")
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache",
                                                               "*.egg-info", "reports", "lib"))
    subprocess.run(["git", "apply", str(FAULTS / "overwrite_delvto.patch")], cwd=copy, check=True)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    print("  running the read-back test there")
    completed = subprocess.run(
        [sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "tests/test_shift.py", "-k",
         "each_pmos_width_reads_back"], cwd=copy, env=environment, capture_output=True, text=True)
    tail = completed.stdout.strip().splitlines()[-1] if completed.stdout.strip() else completed.stderr
    print(f"  {tail}")
    assert completed.returncode == 1
    assert "delvto reads back off fresh plus dvt" in completed.stdout
    assert "1 failed" in tail


def test_each_variant_names_its_assumed_inputs(inputs):
    for variant, expected in (("vth", ["A = 0.04 V"]), ("vthmu", ["A = 0.04 V", "M = 0.05"]),
                              ("static", ["A = 0.04 V"]), ("togglerec", ["A = 0.04 V"])):
        found = shift.assumed_of(variant, inputs)
        print(f"  {variant}: {', '.join(found)}")
        assert found == expected
