"""Comparison of written tables with the kit's"""

import shutil

import pytest

from aver import compare, project, report
from aver.compare import CompareError, Entry
from aver.liberty import LibertyError

from conftest import CASES

KIT = CASES / "compare_kit.lib"
WRITTEN = CASES / "compare_written.lib"
CELL = "test_dfrtp"


def entries_of(written):
    found = compare.entries(KIT, CASES / written, [CELL])
    print(f"{written}: {len(found)} entries")
    return found


def entry(kit, ours, group="setup"):
    return Entry(CELL, "CLK->D setup_rising", "rise_constraint", group, (0, 0), kit, ours)


def test_medians_of_the_case_pair():
    # Errors in percent of the kit's magnitude, table by table, row by row:
    #   cell_fall        -1  +3  -5  +7
    #   cell_rise        +4  -6  +8  +2   delay: sorted 1 .. 8, median (4 + 5) / 2 = 4.5
    #   fall_transition  +1  +2  +3  +4
    #   rise_transition +10 -10 +20 -30   slew: sorted 1 2 3 4 10 10 20 30, median (4 + 10) / 2 = 7
    #   delays and slews, 16 entries: 1 1 2 2 3 3 4 4 | 5 6 7 8 10 10 20 30, median (4 + 5) / 2 = 4.5
    #   setup +10 -20 +30 +5, median 15; hold +2 -4 +6 -50, median 5;
    #   recovery -25 +35 +45 -15, median 30; removal -12 +1 -3 +8, median 5.5;
    #   min_pulse_width +2 +4 0 (CLK) and -6 +10 +20 (RESET_B), median 5
    #   all constraints, 22 entries: 0 1 2 2 3 4 4 5 6 6 8 | 10 10 12 15 20 20 25 30 35 45 50,
    #   median (8 + 10) / 2 = 9
    found = entries_of("compare_written.lib")
    medians = compare.medians(found)
    for group, value in medians.items():
        print(f"  {group:16s} {value:6.2f} %")
    expected = {"delay": 4.5, "slew": 7.0, "delay and slew": 4.5, "setup": 15.0, "hold": 5.0,
                "recovery": 30.0, "removal": 5.5, "min_pulse_width": 5.0, "constraints": 9.0}
    assert len(found) == 38
    assert medians.keys() == expected.keys()
    for group, value in expected.items():
        assert medians[group] == pytest.approx(value, rel=1e-9)


def test_medians_in_both_orders():
    found = entries_of("compare_written.lib")
    print("the same entries reversed")
    assert compare.medians(found[::-1]) == pytest.approx(compare.medians(found), rel=1e-12)
    print("three unequal errors, +1, -30 and +5 %, in both orders")
    three = [entry(1.0, 1.01), entry(1.0, 0.7), entry(1.0, 1.05)]
    assert compare.medians(three)["setup"] == pytest.approx(5.0)
    assert compare.medians(three[::-1])["setup"] == pytest.approx(5.0)


def report_rows(tmp_path, monkeypatch):
    """The class table of the fresh report on the case pair, keyed by class."""
    monkeypatch.setattr(project, "kit_path", lambda corner: KIT)
    folder = tmp_path / "build" / "lib"
    folder.mkdir(parents=True)
    shutil.copy(WRITTEN, folder / "tt_025C_1v80.lib")
    shutil.copy(CASES / "compare_record.json", folder / "tt_025C_1v80.json")
    text = report.fresh_against_kit(tmp_path, {"tt_025C_1v80": [CELL]})
    rows = {}
    for line in text.splitlines():
        fields = [field.strip() for field in line.strip("|").split("|")]
        if line.startswith("| ") and len(fields) == 4:
            rows[fields[0]] = fields[1:]
    return rows


def test_worst_error_in_the_report(tmp_path, monkeypatch):
    # The worst entry is the largest in magnitude with its sign: first in removal
    # (-12 before +1 -3 +8), last in hold (+2 -4 +6 before -50), and in the middle
    # of recovery (+45) and of the slews (-30 after +10 and -10)
    rows = report_rows(tmp_path, monkeypatch)
    for group, (count, median, worst) in rows.items():
        print(f"  {group:16s} {count:>3s} {median:>7s} {worst:>8s}")
    worst = {"delay": "+8.0 %", "slew": "-30.0 %", "setup": "+30.0 %", "hold": "-50.0 %",
             "recovery": "+45.0 %", "removal": "-12.0 %", "min_pulse_width": "+20.0 %"}
    for group, value in worst.items():
        assert rows[group][2] == value


def test_an_extra_written_point_passes():
    # The written CLK pulse-width table holds 0.01, 0.255, 0.5 and 1.5 with the values
    # 0.204, 0.425, 0.8736 and 2.5; the kit's holds 0.01, 0.5 and 1.5 with 0.2, 0.84 and
    # 2.5. A misaligned index would compare the kit's 0.84 with 0.425, 49 % off.
    found = entries_of("compare_written_extra_point.lib")
    pulse = [(item.kit, item.ours) for item in found if item.arc == "CLK->CLK min_pulse_width"
             and item.kind == "rise_constraint"]
    print(f"  kit against written: {pulse}")
    assert pulse == [(0.2, 0.204), (0.84, 0.8736), (2.5, 2.5)]
    base = entries_of("compare_written.lib")
    assert [(item.kit, item.ours) for item in found] == [(item.kit, item.ours) for item in base]


@pytest.mark.parametrize("written, words", [
    ("compare_written_lacks_table.lib", "the written library lacks [('RESET_B', 'CLK', 'removal_rising'"),
    ("compare_written_lacks_point.lib", "'hold_rising', 'rise_constraint') index_2: the grids differ, "
                                        "the written axis lacks the kit's point 1.5"),
    ("compare_written_moved_point.lib", "'recovery_rising', 'rise_constraint') index_1: the grids differ, "
                                        "the written axis lacks the kit's point 1.5"),
    ("compare_written_one_index.lib", "'setup_rising', 'rise_constraint'): the grids differ in their number"),
])
def test_a_written_library_that_differs_fails(written, words):
    print(f"comparing {written}")
    with pytest.raises(CompareError) as caught:
        compare.entries(KIT, CASES / written, [CELL])
    print(caught.value)
    assert words in str(caught.value)


def test_a_written_point_just_past_the_grid_tolerance_fails():
    # below 1 the tolerance is absolute, so a kit point of 0 has one too
    near = 0.5 + 0.99 * compare.GRID_TOLERANCE
    far = 0.5 + 1.01 * compare.GRID_TOLERANCE
    print(f"kit point 0.5 against written {near!r} and {far!r}")
    assert compare.positions([0.01, 0.5], [0.01, 0.2, near], "a case") == [0, 2]
    with pytest.raises(CompareError, match="a case: the grids differ"):
        compare.positions([0.01, 0.5], [0.01, 0.2, far], "a case")


def test_two_written_points_on_one_kit_point_fail():
    print("two written points within the tolerance of the kit's 0.5")
    with pytest.raises(CompareError, match="2 written points match the kit's point 0.5"):
        compare.positions([0.5], [0.5, 0.5 + 0.5 * compare.GRID_TOLERANCE], "a case")


def test_a_missing_library_fails(tmp_path):
    missing = tmp_path / "nokit.lib"
    print(f"comparing with {missing}, then comparing it as the kit")
    with pytest.raises(LibertyError, match="no such file"):
        compare.entries(KIT, missing, [CELL])
    with pytest.raises(LibertyError, match="no such file"):
        compare.entries(missing, WRITTEN, [CELL])


def test_a_garbled_library_fails():
    print("comparing with a library whose time_unit is garbled")
    with pytest.raises(LibertyError, match="time_unit is '1V'"):
        compare.entries(KIT, CASES / "garbled_header.lib", [CELL])


def test_a_written_library_without_the_cell_fails():
    print("comparing with a library that has no test_dfrtp")
    with pytest.raises(CompareError, match="no cell test_dfrtp"):
        compare.entries(KIT, CASES / "small_library.lib", [CELL])


def test_a_kit_value_of_zero_fails():
    zero = entry(0.0, 0.01)
    print("a kit value of zero")
    with pytest.raises(CompareError, match="the kit's value is zero"):
        zero.error_pct
    with pytest.raises(CompareError, match="the kit's value is zero"):
        compare.medians([entry(0.1, 0.11), zero])


def test_an_unknown_timing_type_fails():
    print("a constraint table of timing type skew_rising")
    with pytest.raises(CompareError, match="no class"):
        compare.group_of("rise_constraint", "skew_rising")
    print("a delay table keeps its class whatever the timing type")
    assert compare.group_of("cell_rise", "clear") == "delay"


PLAIN_MEDIANS = {"delay and slew": 22.6, "constraints": 20.0, "setup": 24.4, "hold": 20.0, "recovery": 20.0,
                 "removal": 20.0, "min_pulse_width": 0.0}


def table_entries(label, kind, errors):
    """Entries of one constraint table of CELL, each with the given error in percent."""
    group = compare.group_of(kind, label.split()[-1])
    return [compare.Entry(CELL, label, kind, group, (i, 0), 100.0, 100.0 + error) for i, error in enumerate(errors)]


SETUP = "CLK->D setup_rising"
HOLD = "CLK->D hold_rising"


def test_a_plain_library_within_its_bounds_is_kept_whole():
    assert compare.plain_misses(PLAIN_MEDIANS) == []
    print("a table at 25.0 % at the median still holds")
    assert compare.plain_misses({key: 25.0 for key in PLAIN_MEDIANS}) == []
    assert compare.missed_tables(table_entries(SETUP, "rise_constraint", [10.0, 25.0, -40.0])) == {}


def test_plain_delays_and_slews_just_past_their_bound_leave_the_library_out():
    medians = dict(PLAIN_MEDIANS, **{"delay and slew": 25.01})
    misses = compare.plain_misses(medians)
    print(f"delays and slews at 25.01 %: {misses}")
    assert misses == ["delays and slews 25.0 % against 25 %"]


@pytest.mark.parametrize("past, within", [((SETUP, "rise_constraint"), (SETUP, "fall_constraint")),
                                          ((SETUP, "fall_constraint"), (SETUP, "rise_constraint")),
                                          ((HOLD, "rise_constraint"), (SETUP, "rise_constraint"))])
def test_a_plain_table_just_past_its_bound_is_left_out_and_one_just_within_is_kept(past, within):
    found = table_entries(*past, [5.0, -25.01, 60.0]) + table_entries(*within, [5.0, 25.0, 60.0])
    missed = compare.missed_tables(found)
    print(f"{past} at 25.01 % and {within} at 25.0 % at the median: {missed}")
    assert list(missed) == [(CELL, *past)] and missed[(CELL, *past)] == pytest.approx(25.01)


def test_delay_tables_never_miss_as_constraint_tables():
    found = [compare.Entry(CELL, "CLK->Q rising_edge", "cell_rise", "delay", (0, 0), 100.0, 160.0)]
    assert compare.missed_tables(found) == {}


def test_plain_delays_and_slews_that_were_not_measured_leave_the_library_out():
    medians = dict(PLAIN_MEDIANS)
    del medians["delay and slew"]
    assert compare.plain_misses(medians) == ["delays and slews not measured"]


def test_the_study_leaves_out_each_plain_table_that_misses():
    from types import SimpleNamespace

    from aver import study
    from aver.plan import Arc

    grid = (0.01, 0.5, 1.5)
    arcs = [Arc("hold", "D", "CLK", "hold_rising", table, edge, grid, grid, "Q")
            for table, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall"))]
    arcs += [Arc("recovery", "RESET_B", "CLK", "recovery_rising", "rise_constraint", "rise", grid, grid, "Q"),
             Arc("delay", "Q", "CLK", "rising_edge", "cell_rise", "rise", grid, grid, "Q")]
    item = SimpleNamespace(arcs=arcs, kit_cell=SimpleNamespace(name=CELL))
    found = (table_entries(HOLD, "fall_constraint", [25.01]) + table_entries(HOLD, "rise_constraint", [25.0])
             + table_entries("CLK->RESET_B recovery_rising", "rise_constraint", [-30.0]))
    missed = study.median_tables([item], compare.missed_tables(found))
    print(f"hold fall at 25.01 %, hold rise at 25.0 % and recovery at -30 %: {[entry['arc'] for entry in missed]}")
    assert [entry["arc"] for entry in missed] == ["hold_CLK_D_fall_constraint", "recovery_CLK_RESET_B_rise_constraint"]
    assert missed[0]["table"] == ["D", "CLK", "hold_rising", "fall_constraint"]
    assert missed[0]["median"] == pytest.approx(25.01) and missed[0]["class"] == "hold"
    assert missed[0]["by"] == "kit median" and missed[1]["median"] == pytest.approx(30.0)


def test_a_plain_library_is_compared_without_the_tables_never_characterised():
    from aver import study

    removal = {"cell": CELL, "arc": "removal_CLK_RESET_B_rise_constraint", "by": "refinement",
               "table": ["RESET_B", "CLK", "removal_rising", "rise_constraint"]}
    print("a library without its removal table, which the refinement left out")
    found = study.plain_entries(KIT, CASES / "compare_written_lacks_table.lib", [CELL], [removal])
    groups = {entry.group for entry in found}
    assert "removal" not in groups and "recovery" in groups
    print("without that record the missing table fails")
    with pytest.raises(CompareError, match="lacks"):
        study.plain_entries(KIT, CASES / "compare_written_lacks_table.lib", [CELL], [])


def test_each_cells_medians_in_the_report():
    found = entries_of("compare_written.lib")
    lines = report.cell_medians(found, [CELL])
    print("\n".join(lines))
    assert f"| {CELL} | 16 | 4.5 % | 22 | 9.0 % |" in lines
    with pytest.raises(report.ReportError, match="nokit_cell"):
        report.cell_medians(found, [CELL, "nokit_cell"])
