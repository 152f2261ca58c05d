"""The unseen-point gate on constraint tables"""

import dataclasses
import itertools
import json
import math
import shutil
from types import SimpleNamespace

import pytest

from aver import project, unseen
from aver.grid import probe_value
from aver.kit import KitLibrary
from aver.plan import Arc, Cell, TimingGroup
from aver.unseen import Point, UnseenError, bound, compare, gate_points, judged, unseen_values, worst

from conftest import CASES, ROOT

WRITTEN = CASES / "compare_written.lib"
CELL = "test_dfrtp"
NS = 1e-9
PS = 1e-12
KIT_GRID = (0.01, 0.5, 1.5)
REFINED = (0.01, 0.1733, 0.5, 0.8333, 1.5)
FOUR = (0.01, 0.1733, 0.5, 1.5)


def setup_arc():
    return Arc("setup", "D", "CLK", "setup_rising", "rise_constraint", "rise", (0.755,), (0.755,), "Q")


def assert_points(points, expected):
    assert len(points) == len(expected), points
    for found, wanted in zip(points, expected):
        assert found == pytest.approx(wanted), points


def point(kind, direct, error):
    return Point("arc", kind, (0.255, 0.255), direct + error, direct, "state")


def test_the_kit_midpoints():
    print("the midpoints of the first and the last interval of 0.01, 0.5, 1.5 ns")
    assert unseen_values((0.01, 0.5, 1.5)) == pytest.approx((0.255, 1.0))
    print("a single interval gives one point")
    assert unseen_values((0.01, 1.5)) == pytest.approx((0.755,))
    with pytest.raises(UnseenError):
        unseen_values((0.01,))


def test_the_points_of_a_5_x_5_grid_by_hand():
    # Midpoints of both axes: 0.09165, 0.33665, 0.66665 and 1.16665; the diagonal takes them
    # in pairs, and the kit's old points 0.255 and 1.0 stand beside them
    points, dropped = gate_points(REFINED, REFINED, KIT_GRID, KIT_GRID)
    print(f"5 x 5: {points}")
    assert_points(points, [(0.09165, 0.09165), (0.255, 0.255), (0.255, 1.0), (0.33665, 0.33665),
                                    (0.66665, 0.66665), (1.0, 0.255), (1.0, 1.0), (1.16665, 1.16665)])
    assert dropped == []


def test_the_points_of_a_5_x_4_grid_by_hand():
    # Four intervals on index_1 against three on index_2, so index_2 wraps round to its first
    # interval at the fourth cell: cells (0,0), (1,1), (2,2) and (3,0)
    points, dropped = gate_points(REFINED, FOUR, KIT_GRID, KIT_GRID)
    print(f"5 x 4: {points}")
    assert_points(points, [(0.09165, 0.09165), (0.255, 0.255), (0.255, 1.0), (0.33665, 0.33665),
                                    (0.66665, 1.0), (1.0, 0.255), (1.0, 1.0), (1.16665, 0.09165)])
    assert dropped == []
    print("the same grid turned round: index_1 wraps at the fourth cell")
    points, _ = gate_points(FOUR, REFINED, KIT_GRID, KIT_GRID)
    print(f"4 x 5: {points}")
    assert_points(points, [(0.09165, 0.09165), (0.09165, 1.16665), (0.255, 0.255), (0.255, 1.0),
                                    (0.33665, 0.33665), (1.0, 0.255), (1.0, 0.66665), (1.0, 1.0)])


def test_the_points_of_a_one_axis_grid_by_hand():
    # A pulse-width table with its bend at 0.1886 ns: midpoints 0.0993, 0.3443 and 1.0, and the
    # kit's 0.255 beside them; the kit's 1.0 is a midpoint already
    points, dropped = gate_points((0.01, 0.1886, 0.5, 1.5), None, KIT_GRID, ())
    print(f"one axis: {points}")
    assert_points(points, [(0.0993,), (0.255,), (0.3443,), (1.0,)])
    assert dropped == []
    print("the kit's own one-axis grid keeps the two old points")
    assert_points(gate_points(KIT_GRID, None, KIT_GRID, ())[0], [(0.255,), (1.0,)])


def test_a_grid_value_on_a_kit_midpoint_drops_the_kit_point():
    # index_1 holds 0.255, so both kit points at 0.255 go; its midpoints are 0.1325, 0.3775 and
    # 1.0, and index_2 is the kit's, with midpoints 0.255 and 1.0
    points, dropped = gate_points((0.01, 0.255, 0.5, 1.5), KIT_GRID, KIT_GRID, KIT_GRID)
    print(f"points {points}, dropped {dropped}")
    assert_points(points, [(0.1325, 0.255), (0.3775, 1.0), (1.0, 0.255), (1.0, 1.0)])
    assert_points([point for point, _ in dropped], [(0.255, 0.255), (0.255, 1.0)])
    assert all(what == "the grid value 0.255 of index_1" for _, what in dropped)


def test_a_probe_on_a_kit_midpoint_drops_the_kit_point():
    # The probe of (0.75, 1.5) is 0.75 + 0.75 / 3 = 1.0, the kit's last midpoint
    assert probe_value(0.75, 1.5) == pytest.approx(1.0)
    points, dropped = gate_points(KIT_GRID, (0.01, 0.5, 0.75, 1.5), KIT_GRID, KIT_GRID)
    print(f"points {points}, dropped {dropped}")
    assert_points(points, [(0.255, 0.255), (0.255, 1.125), (1.0, 0.255), (1.0, 0.625)])
    assert_points([point for point, _ in dropped], [(0.255, 1.0), (1.0, 1.0)])
    assert all(what == "the probe 1 of (0.75, 1.5) of index_2" for _, what in dropped)


def test_a_probe_that_is_not_a_neighbours_drops_the_kit_point():
    # 0.01 and 0.745 are not neighbours, and the probe between them is 0.01 + 0.735 / 3 = 0.255
    points, dropped = gate_points((0.01, 0.1733, 0.5, 0.745, 1.5), None, KIT_GRID, ())
    print(f"points {points}, dropped {dropped}")
    assert dropped == [((0.255,), "the probe 0.255 of (0.01, 0.745) of index_1")]
    assert (0.255,) not in points


def test_a_centre_on_a_probe_fails():
    # The midpoint of (0.01, 0.5) is 0.255, which is the probe of (0.01, 0.745) too
    print("a diagonal centre that a refinement probe could have searched")
    with pytest.raises(UnseenError, match="lands on the probe 0.255"):
        gate_points((0.01, 0.5, 0.745, 1.5), None, KIT_GRID, ())


@pytest.mark.parametrize("index_1, index_2, words", [
    ((0.01, 1.5, 0.5), KIT_GRID, "does not rise strictly"),
    (KIT_GRID, (0.01, 0.5, 0.5, 1.5), "does not rise strictly"),
    ((0.01,), KIT_GRID, "has no interval"),
    (KIT_GRID, (0.5,), "has no interval"),
    ((0.01, float("nan"), 1.5), KIT_GRID, "does not rise strictly"),
    ((0.01, 0.5), KIT_GRID, "does not span"),
    (KIT_GRID, None, "axes"),
])
def test_a_garbled_grid_fails(index_1, index_2, words):
    print(f"written grid {index_1} x {index_2}")
    with pytest.raises(UnseenError, match=words):
        gate_points(index_1, index_2, KIT_GRID, KIT_GRID)


def axes_from_kit():
    """Every axis of the kit's values with some of four added values."""
    added = (0.1733, 0.2822, 0.8333, 1.1)
    return [tuple(sorted(KIT_GRID + extra)) for size in range(len(added) + 1)
            for extra in itertools.combinations(added, size)]


def test_every_interval_of_both_axes_holds_a_point():
    axes = axes_from_kit()
    print(f"{len(axes) ** 2} two-axis grids and {len(axes)} one-axis grids on the kit's values")
    for index_1 in axes:
        for index_2 in axes + [None]:
            points, _ = gate_points(index_1, index_2, KIT_GRID, KIT_GRID if index_2 else ())
            for axis, along in zip((index_1, index_2), zip(*points)):
                for low, high in zip(axis[:-1], axis[1:]):
                    assert any(low < slew < high for slew in along), (index_1, index_2, low, high)
                assert all(unseen.landing(slew, axis) is None for slew in along)


def test_the_point_count_of_a_refined_arc():
    arc = dataclasses.replace(setup_arc(), index_1=REFINED, index_2=REFINED)
    cell = Cell("cell", [], {}, None, [TimingGroup("D", "CLK", "setup_rising",
                                                    {"rise_constraint": (KIT_GRID, KIT_GRID)})])
    print("8 points on the refined 5 x 5 grid, 4 on the kit's own")
    assert unseen.point_count(arc, cell) == 8
    assert unseen.point_count(dataclasses.replace(arc, index_1=KIT_GRID, index_2=KIT_GRID), cell) == 4
    with pytest.raises(UnseenError, match="no kit table"):
        unseen.point_count(dataclasses.replace(arc, table="fall_constraint"), cell)


def test_the_gate_arc_of_scattered_points():
    points = [(0.255, 1.0), (0.755, 0.755), (1.0, 0.255)]
    arc, chosen = unseen.gate_arc(setup_arc(), points)
    print(f"index_1 {arc.index_1}, index_2 {arc.index_2}, points {chosen}")
    assert arc.index_1 == (0.255, 0.755, 1.0) and arc.index_2 == (0.255, 0.755, 1.0)
    assert chosen == [(0, 2), (1, 1), (2, 0)]
    assert [(arc.index_1[i], arc.index_2[j]) for i, j in chosen] == points
    with pytest.raises(UnseenError):
        unseen.gate_arc(setup_arc(), [(0.255,)])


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


def test_the_refinement_s_tables_stay_out_beside_the_gate_s_misses():
    far = point("recovery", -20 * PS, -9 * PS)
    refused = {"cell": {"arc": {"error": 4.5 * PS, "bound": 1.5 * PS}}}
    print("a refused table stays out and its gate points are not weighed again")
    chosen = project.leave_out(refused, {"cell": [far]})
    assert chosen == {"cell": {"arc": refused["cell"]["arc"]}}
    other = dataclasses.replace(far, arc="other")
    print("a missed table beside it joins, and nothing refused and nothing missed leaves nothing out")
    assert project.leave_out(refused, {"cell": [far, other]})["cell"]["other"] is other
    assert project.leave_out({}, {"cell": [point("setup", 100 * PS, 1 * PS)]}) == {}


def test_the_worst_pick_takes_the_larger_share_in_both_orders_and_the_first_of_equal_ones():
    small, large = (3, 1.0), (2, 0.5)
    for items in ([small, large], [large, small]):
        assert project.worst(items, lambda item: item[0], lambda item: item[1]) == large
    equal = [(2, 1.0), (4, 2.0)]
    assert project.worst(equal, lambda item: item[0], lambda item: item[1]) == (2, 1.0)
    with pytest.raises(ValueError):
        project.worst([], abs, abs)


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
    library.write_text("")
    print("the record names the table, and a row whose table is written again is stale")
    assert unseen.left_out_tables(library) == {CELL: {entry["arc"]: entry}}
    assert unseen.left_out_keys(library) == {(CELL, tuple(entry["table"]))}
    listed = unseen.left_out_key("tt_025C_1v80", CELL, entry["arc"])
    stale = unseen.left_out_key("tt_025C_1v80", CELL, "hold_CLK_D_rise_constraint")
    assert unseen.stale_rows(tmp_path, {"tt_025C_1v80": [CELL]}, {listed: "", stale: ""}) == [stale]
    assert unseen.stale_rows(tmp_path, {"tt_100C_1v80": [CELL]}, {listed: "", stale: ""}) == []
    print("a row of a cell that the selection leaves out at the corner is not judged")
    other = unseen.left_out_key("tt_025C_1v80", "test_dfrtn", "hold_CLK_N_D_rise_constraint")
    assert unseen.stale_rows(tmp_path, {"tt_025C_1v80": [CELL]}, {listed: "", other: ""}) == []
    assert unseen.stale_rows(tmp_path, {"tt_025C_1v80": [CELL, "test_dfrtn"]}, {listed: "", other: ""}) == [other]


def test_a_plain_library_keeps_its_own_left_out_rows(tmp_path):
    plain = tmp_path / "build" / "lib" / "plain" / "tt_025C_1v80.lib"
    plain.parent.mkdir(parents=True)
    plain.write_text("")
    entry = {"cell": CELL, "arc": "hold_CLK_D_rise_constraint", "by": "kit median", "class": "hold", "median": 32.0,
             "table": ["D", "CLK", "hold_rising", "rise_constraint"]}
    plain.with_suffix(".json").write_text(json.dumps({"left_out_tables": [entry]}))
    listed = unseen.left_out_key("tt_025C_1v80", CELL, entry["arc"], plain=True)
    print(f"a plain row is {listed}, and its reason names the class median")
    assert listed == f"unmet:left_out:plain/tt_025C_1v80/{CELL}/{entry['arc']}"
    assert unseen.left_out_reason(entry) == "the hold class is 32.0 % from the kit's tables at the median"
    stale = unseen.left_out_key("tt_025C_1v80", CELL, "setup_CLK_D_rise_constraint", plain=True)
    extraction = unseen.left_out_key("tt_025C_1v80", CELL, "setup_CLK_D_rise_constraint")
    rows = {listed: "", stale: "", extraction: ""}
    print("plain rows are judged against the plain library alone, and the extraction's rows against their own")
    assert unseen.stale_rows(tmp_path, {"tt_025C_1v80": [CELL]}, rows, plain=True) == [stale]
    assert unseen.stale_rows(tmp_path, {"tt_025C_1v80": [CELL]}, rows) == []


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


def test_the_warm_centres_at_listed_points():
    arc, points = unseen.gate_arc(setup_arc(), [(0.755, 0.755), (0.01 + 1.49 / 4, 0.755)])
    print("only the listed points get a centre; a quarter of the way along index_1 at the middle "
          "of index_2 gives 0.2025 ns, from 0.135 and 0.405 ns along the two edges")
    values = unseen.library_values(WRITTEN, CELL, [arc], {arc.name: points})
    assert sorted(values[arc.name]) == sorted(points)
    assert values[arc.name][points[1]] == pytest.approx(0.2025 * NS, rel=1e-12)


class Searcher:
    """A characteriser's stand-in whose corner_limits gives each point the library's value
    in the first state, and records what it was asked."""

    def __init__(self, arcs):
        self.arcs = arcs
        self.kit_cell = SimpleNamespace(name=CELL)
        self.kit = SimpleNamespace(units=SimpleNamespace(time=SimpleNamespace(scale=NS)))
        self.asked = []

    def find_states(self):
        self.asked.append("states")

    def corner_limits(self, arcs, everywhere=False, warm=None, points=None):
        self.asked.append((arcs, warm, points))
        return {arc.name: {0: {point: SimpleNamespace(value=warm[arc.name][point]) for point in points[arc.name]}}
                for arc in arcs}


class Parked:
    def label(self):
        return "parked"


def test_direct_limits_searches_the_gate_points_of_the_written_grid(tmp_path, monkeypatch):
    # The written setup table has the grid (0.01, 1.5) on both axes, so its diagonal is the
    # one cell (0.755, 0.755), and the kit's grid gives 0.255 and 1.0 on both axes
    arc = dataclasses.replace(setup_arc(), index_1=KIT_GRID, index_2=KIT_GRID, states=[Parked()])
    item = Searcher([arc])
    monkeypatch.setattr(unseen, "characteriser", lambda root, corner, cell, plain, folder: item)
    found, time_unit = unseen.direct_limits(tmp_path, "tt_025C_1v80", CELL, False, WRITTEN)
    ((searched, by_point),) = found
    slews = sorted((searched.index_1[i], searched.index_2[j]) for i, j in by_point)
    print(f"searched at {slews}")
    assert slews == [(0.255, 0.255), (0.255, 1.0), (0.755, 0.755), (1.0, 0.255), (1.0, 1.0)]
    _, warm, points = item.asked[1]
    print("the search is warm from the library's value at each listed point, and at no other")
    assert sorted(points[arc.name]) == sorted(by_point) and sorted(warm[arc.name]) == sorted(by_point)
    judged_points = compare(found, WRITTEN, CELL, time_unit)
    assert [found.slews for found in judged_points] == slews and all(found.passed for found in judged_points)
    print("the centre (0.755, 0.755) ns gives the mean of the four corners, 0.27 ns")
    centre = next(found for found in judged_points if found.slews == (0.755, 0.755))
    assert centre.library == pytest.approx(0.27 * NS, rel=1e-12)


def test_direct_limits_fails_on_a_table_that_the_library_lacks(tmp_path, monkeypatch):
    arc = dataclasses.replace(setup_arc(), table="fall_constraint", edge="fall", index_1=KIT_GRID,
                              index_2=KIT_GRID, states=[Parked()])
    monkeypatch.setattr(unseen, "characteriser", lambda root, corner, cell, plain, folder: Searcher([arc]))
    with pytest.raises(UnseenError, match="no fall_constraint table"):
        unseen.direct_limits(tmp_path, "tt_025C_1v80", CELL, False, WRITTEN)
    print("and a left-out table is not searched")
    found, _ = unseen.direct_limits(tmp_path, "tt_025C_1v80", CELL, False, WRITTEN, {arc.name: {}})
    assert found == []


KIT = CASES / "compare_kit.lib"
CASE_KEY = "unmet:case:tt_025C_1v80/test_dfrtp/setup_CLK_D_rise_constraint/0.755_0.755"
CASE = """[[case]]
corner = "tt_025C_1v80"
cell = "test_dfrtp"
arc = "setup_CLK_D_rise_constraint"
variables = ["related_pin_transition", "constrained_pin_transition"]
slews = [0.755, 0.755]
found = "past its bound in a test"
"""
# The case's setup table interpolates 0.27 ns at (0.755, 0.755) ns, so a direct value of
# 0.27 / 1.05 ns leaves an error of exactly 5 % of it
AT_BOUND = 0.27 * NS / 1.05
PAST_BOUND = 0.27 * NS / 1.0501


def case_root(tmp_path, monkeypatch, text=CASE, direct=AT_BOUND):
    """A project root with the case pair's written library as tt_025C_1v80, a case file, and a
    stand-in for the ngspice search that gives every point the direct value; returns the root
    and the list of searches that it was asked for."""
    monkeypatch.setattr(unseen.project, "kit_path", lambda corner: KIT)
    monkeypatch.setattr(unseen.project, "BUILT", {"tt_025C_1v80": [CELL], "tt_100C_1v80": [CELL]})
    (tmp_path / "build" / "lib").mkdir(parents=True)
    shutil.copy(WRITTEN, tmp_path / "build" / "lib" / "tt_025C_1v80.lib")
    if text is not None:
        (tmp_path / unseen.CASES).parent.mkdir(parents=True)
        (tmp_path / unseen.CASES).write_text(text)
    arcs = {arc.name: arc for arc in (setup_arc(), dataclasses.replace(setup_arc(), kind="hold",
                                                                       timing_type="hold_rising"))}
    asked = []

    def search(root, corner, cell, slews, library):
        asked.append((corner, cell, slews))
        if direct is None:
            raise UnseenError("the stand-in search has no bracket")
        found = []
        for name, listed in slews.items():
            arc, points = unseen.gate_arc(arcs[name], listed)
            found.append((arc, {point: (direct, "parked") for point in points}))
        return found, NS

    monkeypatch.setattr(unseen, "case_search", search)
    return tmp_path, asked


SELECTION = {"tt_025C_1v80": [CELL]}


def test_a_case_at_its_bound_passes(tmp_path, monkeypatch):
    root, asked = case_root(tmp_path, monkeypatch)
    print("an error of exactly 5 % of the direct value, and no row")
    assert unseen.run_cases(root, SELECTION, {}) == 0
    assert asked == [("tt_025C_1v80", CELL, {"setup_CLK_D_rise_constraint": [(0.755, 0.755)]})]


def test_a_case_just_past_its_bound_with_its_row_is_unmet(tmp_path, monkeypatch, capsys):
    root, _ = case_root(tmp_path, monkeypatch, direct=PAST_BOUND)
    print("just past 5 %, and signoff/pending lists the case")
    assert unseen.run_cases(root, SELECTION, {CASE_KEY: "misses by 12.9 ps"}) == 0
    assert "missed setup_CLK_D_rise_constraint" in capsys.readouterr().out


def test_a_case_just_past_its_bound_without_its_row_fails(tmp_path, monkeypatch):
    root, _ = case_root(tmp_path, monkeypatch, direct=PAST_BOUND)
    print("just past 5 %, and no row; pending that can't be read holds no row either")
    assert unseen.run_cases(root, SELECTION, {}) == 1
    assert unseen.run_cases(root, SELECTION, None) == 1


def test_a_passing_case_with_its_row_fails_as_stale(tmp_path, monkeypatch):
    root, _ = case_root(tmp_path, monkeypatch)
    print("the case passes, and its row still stands")
    assert unseen.run_cases(root, SELECTION, {CASE_KEY: "misses"}) == 1


def test_a_row_that_names_no_case_fails(tmp_path, monkeypatch):
    root, _ = case_root(tmp_path, monkeypatch)
    print("a case row whose slews match no case")
    assert unseen.run_cases(root, SELECTION, {CASE_KEY.replace("0.755_0.755", "0.755_0.7"): "misses"}) == 1


def test_a_case_that_cant_be_searched_fails(tmp_path, monkeypatch):
    root, _ = case_root(tmp_path, monkeypatch, direct=None)
    print("the search fails, with and without a row")
    assert unseen.run_cases(root, SELECTION, {}) == 1
    assert unseen.run_cases(root, SELECTION, {CASE_KEY: "misses"}) == 1


def test_a_case_whose_library_is_missing_fails(tmp_path, monkeypatch):
    root, asked = case_root(tmp_path, monkeypatch)
    (root / "build" / "lib" / "tt_025C_1v80.lib").unlink()
    assert unseen.run_cases(root, SELECTION, {}) == 1
    assert asked == []


def test_a_case_on_a_left_out_table_is_not_judged(tmp_path, monkeypatch, capsys):
    root, asked = case_root(tmp_path, monkeypatch)
    record = {"left_out_tables": [{"cell": CELL, "arc": "setup_CLK_D_rise_constraint",
                                   "table": ["D", "CLK", "setup_rising", "rise_constraint"]}]}
    (root / "build" / "lib" / "tt_025C_1v80.json").write_text(json.dumps(record))
    print("the study left the case's table out: the case is not searched and does not fail")
    assert unseen.run_cases(root, SELECTION, {}) == 0
    assert asked == [] and "not judged " + CASE_KEY in capsys.readouterr().out
    print("a row for it still fails as naming no judged case")
    assert unseen.run_cases(root, SELECTION, {CASE_KEY: "misses"}) == 1


@pytest.mark.parametrize("change, words", [
    (("related_pin_transition\", \"constrained_pin_transition", "constrained_pin_transition\", "
      "\"related_pin_transition"), "has the variables"),
    (("setup_CLK_D_rise", "setup_CLK_D_fall"), "has no constraint table"),
    (("slews = [0.755, 0.755]", "slews = [0.755, 1.6]"), "outside the written grid"),
    (("slews = [0.755, 0.755]", "slews = [0.01, 0.755]"), "outside the written grid"),
])
def test_a_case_that_cant_be_compared_fails(tmp_path, monkeypatch, capsys, change, words):
    root, asked = case_root(tmp_path, monkeypatch, CASE.replace(*change))
    print(f"the case with {change[1]}")
    assert unseen.run_cases(root, SELECTION, {}) == 1
    assert words in capsys.readouterr().out
    assert asked == []


def test_cases_outside_the_selection_or_the_study(tmp_path, monkeypatch):
    text = CASE.replace("tt_025C_1v80", "tt_100C_1v80")
    root, asked = case_root(tmp_path, monkeypatch, text)
    print("a built corner that the selection leaves out is not judged")
    assert unseen.run_cases(root, SELECTION, {}) == 0
    assert asked == []
    print("a cell that the study does not build fails")
    root, asked = case_root(tmp_path / "unbuilt", monkeypatch, CASE.replace('cell = "test_dfrtp"',
                                                                           'cell = "test_dfrtn"'))
    assert unseen.run_cases(root, SELECTION, {}) == 1


def test_two_cases_are_judged_each_on_its_own(tmp_path, monkeypatch):
    hold = CASE.replace("setup_CLK", "hold_CLK")
    root, asked = case_root(tmp_path, monkeypatch, CASE + "\n" + hold, direct=PAST_BOUND)
    hold_key = CASE_KEY.replace("setup_CLK", "hold_CLK")
    print("two cases that miss: each row covers its own case alone, whichever case it names")
    assert unseen.run_cases(root, SELECTION, {CASE_KEY: "misses"}) == 1
    assert unseen.run_cases(root, SELECTION, {hold_key: "misses"}) == 1
    assert unseen.run_cases(root, SELECTION, {CASE_KEY: "misses", hold_key: "misses"}) == 0
    assert asked[0][2] == {"setup_CLK_D_rise_constraint": [(0.755, 0.755)],
                           "hold_CLK_D_rise_constraint": [(0.755, 0.755)]}


GARBLED_CASES = {
    "not TOML": "[[case]\ncorner = 1",
    "no case": "# nothing here\n",
    "a missing field": CASE.replace('found = "past its bound in a test"\n', ""),
    "an extra field": CASE + "error = 1.0\n",
    "three slews": CASE.replace("[0.755, 0.755]", "[0.755, 0.755, 0.755]"),
    "a slew as text": CASE.replace("[0.755, 0.755]", "[\"0.755\", 0.755]"),
    "a negative slew": CASE.replace("[0.755, 0.755]", "[-0.755, 0.755]"),
    "one variable for two slews": CASE.replace(", \"constrained_pin_transition\"", ""),
    "an empty arc": CASE.replace('arc = "setup_CLK_D_rise_constraint"', 'arc = ""'),
    "a case twice": CASE + "\n" + CASE,
}


@pytest.mark.parametrize("name", GARBLED_CASES)
def test_a_garbled_case_file_fails(tmp_path, monkeypatch, name):
    root, asked = case_root(tmp_path, monkeypatch, GARBLED_CASES[name])
    print(f"a case file with {name}")
    with pytest.raises(UnseenError):
        unseen.read_cases(root / unseen.CASES)
    assert unseen.run_cases(root, SELECTION, {}) == 1
    assert asked == []


def test_a_missing_case_file_fails(tmp_path, monkeypatch):
    root, _ = case_root(tmp_path, monkeypatch, text=None)
    print("no tests/cases/probe_points.toml, with a case row in pending")
    assert unseen.run_cases(root, SELECTION, {CASE_KEY: "misses"}) == 1


def test_the_project_cases_match_the_kit():
    cases = unseen.read_cases(ROOT / unseen.CASES)
    print("\n".join(case.key for case in cases))
    assert [case.key for case in cases] == [
        "unmet:case:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/setup_CLK_D_rise_constraint/0.0798_0.1155",
        "unmet:case:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/hold_CLK_D_fall_constraint/0.0798_0.1155",
        "unmet:case:tt_100C_1v80/sky130_fd_sc_hd__dfrtp_1/setup_CLK_D_rise_constraint/0.7459_0.2927",
        "unmet:case:tt_100C_1v80/sky130_fd_sc_hd__dfrtp_1/hold_CLK_D_fall_constraint/0.7459_0.2927",
    ]
    for corner in ("tt_025C_1v80", "tt_100C_1v80"):
        kit = KitLibrary.load(unseen.project.kit_path(corner))
        for case in cases:
            if case.corner == corner:
                print(f"{case.arc} at {corner}: {unseen.case_table(kit, case)}")
                assert unseen.case_table(kit, case)[:3] == ("D", "CLK", "setup_rising" if "setup" in case.arc
                                                             else "hold_rising")


def test_a_case_that_cant_be_compared_fails_alone(tmp_path, monkeypatch):
    outside = CASE.replace("setup_CLK", "hold_CLK").replace("[0.755, 0.755]", "[0.755, 1.6]")
    root, asked = case_root(tmp_path, monkeypatch, CASE + "\n" + outside)
    print("the hold case lies outside the written grid and fails; the setup case is still searched and passes")
    assert unseen.run_cases(root, SELECTION, {}) == 1
    assert asked == [("tt_025C_1v80", CELL, {"setup_CLK_D_rise_constraint": [(0.755, 0.755)]})]


def test_assess_skips_the_tables_left_out_before_it(tmp_path, monkeypatch):
    setup = dataclasses.replace(setup_arc(), index_1=KIT_GRID, index_2=KIT_GRID, states=[Parked()])
    missing = dataclasses.replace(setup, table="fall_constraint", edge="fall")
    monkeypatch.setattr(unseen, "characteriser", lambda root, corner, cell, plain, folder: Searcher([setup, missing]))
    record = {"table": [missing.pin, missing.related, missing.timing_type, missing.table]}
    print("the fall table, which the library lacks, is left out; the rise table is judged at its five points")
    found = unseen.assess(tmp_path, "tt_025C_1v80", [CELL], WRITTEN, left_out={CELL: {missing.name: record}})
    assert [point.arc for point in found[CELL]] == [setup.name] * 5
    print("without the record the missing table fails")
    with pytest.raises(UnseenError, match="no fall_constraint table"):
        unseen.assess(tmp_path, "tt_025C_1v80", [CELL], WRITTEN)


def test_the_report_lists_each_probe_case_and_fails_without_its_record(tmp_path):
    from aver import report

    print("no record of the cases fails the report")
    with pytest.raises(report.ReportError):
        report.probe_cases(tmp_path)
    path = tmp_path / unseen.CASE_RECORD
    path.parent.mkdir(parents=True)
    case = {"key": "unmet:case:tt_025C_1v80/cell/arc/0.0798_0.1155", "corner": "tt_025C_1v80", "cell": "cell",
            "arc": "setup_CLK_D_rise_constraint", "slews": [0.0798, 0.1155], "library": 80e-12, "direct": 84.5e-12,
            "bound": 4.225e-12, "passed": False, "listed": True}
    path.write_text(json.dumps({"run": "commit test", "cases": [case]}))
    lines = report.probe_cases(tmp_path)
    print(lines[-2])
    assert lines[-2] == ("| tt_025C_1v80 | setup_CLK_D_rise_constraint | 0.0798, 0.1155 | 80.00 | 84.50 | -4.50 | "
                         "4.23 | missed, listed |")
    print("a case on a left-out table is listed as not judged")
    left = {"key": case["key"], "corner": "tt_100C_1v80", "cell": "cell", "arc": "hold_CLK_D_fall_constraint",
            "slews": [0.7459, 0.2927], "judged": False}
    path.write_text(json.dumps({"run": "commit test", "cases": [case, left]}))
    assert report.probe_cases(tmp_path)[-2].endswith("| not judged, the table is left out |")
    print("a record without cases fails")
    path.write_text(json.dumps({"run": "commit test", "cases": []}))
    with pytest.raises(report.ReportError):
        report.probe_cases(tmp_path)
