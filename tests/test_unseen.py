"""The unseen-point gate on constraint tables"""

import dataclasses
import json
import math

import pytest

from aver import unseen
from aver.plan import Arc
from aver.unseen import Point, UnseenError, bound, compare, judged, unseen_values, worst

from conftest import CASES

WRITTEN = CASES / "compare_written.lib"
CELL = "test_dfrtp"
NS = 1e-9
PS = 1e-12


def setup_arc():
    return Arc("setup", "D", "CLK", "setup_rising", "rise_constraint", "rise", (0.755,), (0.755,), "Q")


def point(kind, direct, error):
    return Point("arc", kind, (0.255, 0.255), direct + error, direct, "state")


def test_unseen_values_of_the_kit_grid():
    print("the midpoints of the first and the last interval of 0.01, 0.5, 1.5 ns")
    assert unseen_values((0.01, 0.5, 1.5)) == pytest.approx((0.255, 1.0))
    print("a single interval gives one point")
    assert unseen_values((0.01, 1.5)) == pytest.approx((0.755,))
    with pytest.raises(UnseenError):
        unseen_values((0.01,))


@pytest.mark.parametrize("kind, direct, limit", [
    ("setup", 100 * PS, 5 * PS),
    ("setup", 20 * PS, 2 * PS),
    ("hold", -100 * PS, 5 * PS),
    ("recovery", 50 * PS, 3 * PS),
    ("removal", -60 * PS, 3 * PS),
    ("recovery", 100 * PS, 5 * PS),
    ("min_pulse_width", 300 * PS, 15 * PS),
])
def test_each_bound_and_just_past_it(kind, direct, limit):
    print(f"{kind} at {direct / PS:g} ps: bound {limit / PS:g} ps")
    assert bound(kind, direct) == pytest.approx(limit)
    for sign in (1, -1):
        assert point(kind, direct, sign * limit).passed
        assert not point(kind, direct, sign * limit * 1.01).passed


def test_recovery_just_outside_60_ps_takes_the_share():
    print("recovery at 61 ps leaves the absolute bound for the larger of 5 % and 2 ps")
    assert bound("recovery", 61 * PS) == pytest.approx(3.05 * PS)
    assert bound("recovery", 45 * PS) == pytest.approx(3 * PS)


def test_the_worst_point_in_both_orders():
    near = point("setup", 100 * PS, 4 * PS)
    past = point("setup", 20 * PS, -2.5 * PS)
    print("the point past its bound wins, whichever comes first")
    assert worst([near, past]) is past
    assert worst([past, near]) is past
    with pytest.raises(UnseenError):
        worst([])


def test_the_library_value_by_hand():
    # The case's setup table holds 0.11, 0.16, 0.39 and 0.42 ns at its four corners, so at the
    # middle of both axes bilinear interpolation gives their mean, 0.27 ns
    arc = setup_arc()
    (found,) = compare([(arc, {(0, 0): (0.27 * NS, "state")})], WRITTEN, CELL, NS)
    print(f"library {found.library / PS:.3f} ps, direct {found.direct / PS:.3f} ps")
    assert found.library == pytest.approx(0.27 * NS, rel=1e-12)
    assert found.passed
    print("a direct run 2 % off still passes, one 6 % off fails")
    (close,) = compare([(arc, {(0, 0): (0.27 * NS / 1.02, "state")})], WRITTEN, CELL, NS)
    (far,) = compare([(arc, {(0, 0): (0.27 * NS / 1.06, "state")})], WRITTEN, CELL, NS)
    assert close.passed and not far.passed


def test_a_missing_table_fails():
    arc = Arc("setup", "D", "CLK", "setup_rising", "fall_constraint", "fall", (0.755,), (0.755,), "Q")
    with pytest.raises(UnseenError, match="no fall_constraint table"):
        compare([(arc, {(0, 0): (0.1 * NS, "state")})], WRITTEN, CELL, NS)


def test_a_point_on_the_written_grid_fails():
    arc = Arc("setup", "D", "CLK", "setup_rising", "rise_constraint", "rise", (0.01,), (0.755,), "Q")
    print("a table that holds the unseen slew as a grid value can't be judged there")
    with pytest.raises(UnseenError, match="not unseen"):
        compare([(arc, {(0, 0): (0.27 * NS, "state")})], WRITTEN, CELL, NS)


@pytest.mark.parametrize("library", ["missing.lib", "garbled_header.lib", "missing_semicolon.lib"])
def test_a_missing_or_garbled_library_fails(library):
    with pytest.raises(UnseenError):
        compare([(setup_arc(), {(0, 0): (0.27 * NS, "state")})], CASES / library, CELL, NS)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.27"])
def test_a_value_that_is_not_a_number_fails(value):
    with pytest.raises(UnseenError):
        judged(setup_arc(), (0.755, 0.755), 0.27 * NS, value, "state")


def test_run_counts_a_missing_library(tmp_path):
    (tmp_path / "build" / "lib").mkdir(parents=True)
    print("a corner whose library is missing fails the gate once per cell")
    assert unseen.run(tmp_path, {"tt_025C_1v80": ["sky130_fd_sc_hd__dfrtp_1"]}) == 1


def test_the_worst_point_of_each_missed_table_in_both_orders():
    near = point("recovery", -20 * PS, 4 * PS)
    far = point("recovery", -20 * PS, -9 * PS)
    held = point("setup", 100 * PS, 1 * PS)
    for order in ([near, far, held], [far, near, held]):
        missed = unseen.missed_tables({"cell": order})
        print(f"missed {[(arc, found.error / PS) for arc, found in missed['cell'].items()]}")
        assert list(missed["cell"]) == ["arc"]
        assert missed["cell"]["arc"] is far
    print("a table whose points all hold is kept")
    assert unseen.missed_tables({"cell": [held]}) == {}


def test_a_left_out_table_is_not_judged_and_must_be_absent():
    arc = setup_arc()
    found = [(arc, {(0, 0): (0.1 * NS, "state")})]
    print("a left-out arc is skipped, and one that is still written fails")
    missing = dataclasses.replace(arc, table="fall_constraint", edge="fall")
    record = {"table": [missing.pin, missing.related, missing.timing_type, missing.table]}
    assert compare([(missing, {(0, 0): (0.1 * NS, "state")})], WRITTEN, CELL, NS, {missing.name: record}) == []
    with pytest.raises(UnseenError, match="left out but is written"):
        compare(found, WRITTEN, CELL, NS, {arc.name: {"table": [arc.pin, arc.related, arc.timing_type, arc.table]}})


def test_left_out_tables_read_from_the_study_record(tmp_path):
    library = tmp_path / "build" / "lib" / "tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    entry = {"cell": CELL, "arc": "recovery_CLK_RESET_B_rise_constraint", "error": 8.8e-12, "bound": 3e-12,
             "slews": [0.255, 1.0], "table": ["RESET_B", "CLK", "recovery_rising", "rise_constraint"]}
    library.with_suffix(".json").write_text(json.dumps({"left_out_tables": [entry]}))
    print("the record names the table, and a row whose table is written again is stale")
    assert unseen.left_out_tables(library) == {CELL: {entry["arc"]: entry}}
    assert unseen.left_out_keys(library) == {(CELL, tuple(entry["table"]))}
    listed = unseen.left_out_key("tt_025C_1v80", CELL, entry["arc"])
    stale = unseen.left_out_key("tt_025C_1v80", CELL, "hold_CLK_D_rise_constraint")
    assert unseen.stale_rows(tmp_path, {"tt_025C_1v80": [CELL]}, {listed: "", stale: ""}) == [stale]
    assert unseen.stale_rows(tmp_path, {"tt_100C_1v80": [CELL]}, {listed: "", stale: ""}) == []


def test_a_missed_table_leaves_its_model_and_an_emptied_group_goes():
    from aver.libwriter import CellModel, PinModel, TimingModel
    from aver.study import without_tables
    recovery = TimingModel("CLK", "recovery_rising", {"rise_constraint": ("vio", None)})
    hold = TimingModel("CLK", "hold_rising", {"rise_constraint": ("vio", None), "fall_constraint": ("vio", None)})
    model = CellModel("cell", 1.0, None, [], None, [], [PinModel("RESET_B", "input", timing=[recovery]),
                                                        PinModel("D", "input", timing=[hold])])
    missed = {"recovery": Point("recovery", "recovery", (0.255, 1.0), 0.0, 0.0, "state",
                                ("RESET_B", "CLK", "recovery_rising", "rise_constraint")),
              "hold": Point("hold", "hold", (1.0, 0.255), 0.0, 0.0, "state",
                            ("D", "CLK", "hold_rising", "rise_constraint"))}
    without_tables(model, missed)
    print("RESET_B loses its recovery group; D keeps its hold group with the fall table alone")
    assert model.pins[0].timing == []
    assert list(model.pins[1].timing[0].tables) == ["fall_constraint"]


def test_the_warm_centres_are_the_library_values_by_hand():
    arc = setup_arc()
    print("the case's setup table gives 0.27 ns at the middle of both axes, the mean of its corners")
    values = unseen.library_values(WRITTEN, CELL, [arc])
    assert values[arc.name][(0, 0)] == pytest.approx(0.27 * NS, rel=1e-12)
    print("a table that the library lacks gets no centre, and a garbled library fails")
    lacking = dataclasses.replace(arc, table="fall_constraint", edge="fall")
    assert unseen.library_values(WRITTEN, CELL, [lacking]) == {}
    with pytest.raises(UnseenError):
        unseen.library_values(CASES / "garbled_header.lib", CELL, [arc])
