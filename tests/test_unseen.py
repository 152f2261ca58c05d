"""The unseen-point gate on constraint tables"""

import dataclasses
import itertools
import json
import math
import shutil
from types import SimpleNamespace

import pytest

from aver import characterise, grid, measure, project, unseen
from aver.grid import probe_value
from aver.kit import KitLibrary
from aver.plan import Arc, Cell, TimingGroup
from aver.unseen import (DIAGONAL, FURTHER, KIT_MIDPOINT, Point, UnseenError, bound, compare, gate_points, judged,
                         unseen_values, worst)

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
    return Point("arc", kind, (0.255, 0.255), direct + error, direct, "state", KIT_MIDPOINT)


def centre_gates(arc, slews):
    """The gate kinds of a search at the listed points, each a diagonal centre."""
    return {arc.name: {tuple(point): DIAGONAL for point in slews}}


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
    gate = gate_points(REFINED, REFINED, KIT_GRID, KIT_GRID)
    print(f"5 x 5: {gate.points}")
    assert_points(gate.points, [(0.09165, 0.09165), (0.255, 0.255), (0.255, 1.0), (0.33665, 0.33665),
                                (0.66665, 0.66665), (1.0, 0.255), (1.0, 1.0), (1.16665, 1.16665)])
    assert gate.dropped == [] and gate.moved == [] and gate.further == []
    print("the centres are diagonal points and the rest kit midpoints")
    assert_points(gate.diagonal, [(0.09165, 0.09165), (0.33665, 0.33665), (0.66665, 0.66665), (1.16665, 1.16665)])
    assert sorted(gate.kinds.values()) == [DIAGONAL] * 4 + [KIT_MIDPOINT] * 4


def test_the_points_of_a_5_x_4_grid_by_hand():
    # Four intervals on index_1 against three on index_2, so index_2 wraps round to its first
    # interval at the fourth cell: cells (0,0), (1,1), (2,2) and (3,0)
    gate = gate_points(REFINED, FOUR, KIT_GRID, KIT_GRID)
    print(f"5 x 4: {gate.points}")
    assert_points(gate.points, [(0.09165, 0.09165), (0.255, 0.255), (0.255, 1.0), (0.33665, 0.33665),
                                (0.66665, 1.0), (1.0, 0.255), (1.0, 1.0), (1.16665, 0.09165)])
    assert gate.dropped == []
    print("the same grid turned round: index_1 wraps at the fourth cell")
    gate = gate_points(FOUR, REFINED, KIT_GRID, KIT_GRID)
    print(f"4 x 5: {gate.points}")
    assert_points(gate.points, [(0.09165, 0.09165), (0.09165, 1.16665), (0.255, 0.255), (0.255, 1.0),
                                (0.33665, 0.33665), (1.0, 0.255), (1.0, 0.66665), (1.0, 1.0)])


def test_the_points_of_a_one_axis_grid_by_hand():
    # A pulse-width table with its bend at 0.1886 ns: midpoints 0.0993, 0.3443 and 1.0, and the
    # kit's 0.255 beside them; the kit's 1.0 is a midpoint already
    gate = gate_points((0.01, 0.1886, 0.5, 1.5), None, KIT_GRID, ())
    print(f"one axis: {gate.points}")
    assert_points(gate.points, [(0.0993,), (0.255,), (0.3443,), (1.0,)])
    assert gate.dropped == []
    print("the kit's own one-axis grid keeps the two old points")
    assert_points(gate_points(KIT_GRID, None, KIT_GRID, ()).points, [(0.255,), (1.0,)])


def test_a_grid_value_on_a_kit_midpoint_drops_the_kit_point():
    # index_1 holds 0.255, so both kit points at 0.255 go; its midpoints are 0.1325, 0.3775 and
    # 1.0, and index_2 is the kit's, with midpoints 0.255 and 1.0
    gate = gate_points((0.01, 0.255, 0.5, 1.5), KIT_GRID, KIT_GRID, KIT_GRID)
    print(f"points {gate.points}, dropped {gate.dropped}")
    assert_points(gate.points, [(0.1325, 0.255), (0.3775, 1.0), (1.0, 0.255), (1.0, 1.0)])
    assert_points([point for point, _ in gate.dropped], [(0.255, 0.255), (0.255, 1.0)])
    assert all(what == "the grid value 0.255 of index_1" for _, what in gate.dropped)


def test_a_probe_on_a_kit_midpoint_drops_the_kit_point():
    # The probe of (0.75, 1.5) is 0.75 + 0.75 / 3 = 1.0, the kit's last midpoint
    assert probe_value(0.75, 1.5) == pytest.approx(1.0)
    gate = gate_points(KIT_GRID, (0.01, 0.5, 0.75, 1.5), KIT_GRID, KIT_GRID)
    print(f"points {gate.points}, dropped {gate.dropped}")
    assert_points(gate.points, [(0.255, 0.255), (0.255, 1.125), (1.0, 0.255), (1.0, 0.625)])
    assert_points([point for point, _ in gate.dropped], [(0.255, 1.0), (1.0, 1.0)])
    assert all(what == "the probe 1 of (0.75, 1.5) of index_2" for _, what in gate.dropped)


def test_a_probe_that_is_not_a_neighbours_drops_the_kit_point():
    # 0.01 and 0.745 are not neighbours, and the probe between them is 0.01 + 0.735 / 3 = 0.255
    gate = gate_points((0.01, 0.1733, 0.5, 0.745, 1.5), None, KIT_GRID, ())
    print(f"points {gate.points}, dropped {gate.dropped}")
    assert gate.dropped == [((0.255,), "the probe 0.255 of (0.01, 0.745) of index_1")]
    assert (0.255,) not in gate.points


def test_a_centre_on_a_probe_moves_within_its_interval():
    # The midpoint of (0.01, 0.5) is 0.255, which is the probe of (0.01, 0.745) too, so the
    # centre moves to 0.45 of its interval, 0.01 + 0.45 x 0.49 = 0.2305
    print("a one-axis centre that a refinement probe could have searched")
    gate = gate_points((0.01, 0.5, 0.745, 1.5), None, KIT_GRID, ())
    print(f"points {gate.points}, moved {gate.moved}")
    assert_points(gate.points, [(0.2305,), (0.6225,), (1.0,), (1.1225,)])
    assert gate.moved == [(DIAGONAL, (0.255,), (0.2305,), "the probe 0.255 of (0.01, 0.745) of index_1")]
    assert gate.kinds[(0.2305,)] == DIAGONAL


# Refined grids of setup on a rising D of dfrtp_1 at tt_100C_1v80
MOVED_INDEX_1 = (0.01, 0.0644, 0.1007, 0.1733, 0.2822, 0.5, 0.8333, 1.0555, 1.5)
MOVED_INDEX_2 = (0.01, 0.0644, 0.1007, 0.1733, 0.2822, 0.5, 0.8333, 1.5)


def test_a_diagonal_centre_on_an_earlier_probe_moves_on_each_axis():
    # The cell (0.1007, 0.1733) on both axes has its centre at 0.137 ns, the probe of (0.0644,
    # 0.2822), 0.0644 + 0.2178 / 3. Both slews move to 0.1007 + 0.45 x 0.0726 = 0.13337 ns
    assert probe_value(0.0644, 0.2822) == pytest.approx(0.137)
    gate = gate_points(MOVED_INDEX_1, MOVED_INDEX_2, KIT_GRID, KIT_GRID)
    print(f"diagonal {gate.diagonal}")
    print(f"moved {gate.moved}")
    assert (0.13337, 0.13337) in gate.points and gate.kinds[(0.13337, 0.13337)] == DIAGONAL
    assert not any(abs(slew - 0.137) < 1e-9 for point in gate.points for slew in point)
    ((kind, centre, moved, what),) = gate.moved
    assert kind == DIAGONAL and centre == pytest.approx((0.137, 0.137)) and moved == (0.13337, 0.13337)
    assert what == "the probe 0.137 of (0.0644, 0.2822) of index_1 and the probe 0.137 of (0.0644, 0.2822) of index_2"
    print("the other seven centres and the four kit points stay, and no point lands on anything")
    assert len(gate.diagonal) == 8 and len(gate.kit) == 4 and gate.dropped == []
    for point in gate.points:
        assert all(unseen.landing(slew, axis) is None for slew, axis in zip(point, (MOVED_INDEX_1, MOVED_INDEX_2)))


def shares_axis(landed):
    """An axis whose interval (0.1, 0.2) has its midpoint and its first landed shares of
    0.45, 0.55, 0.4 and 0.6 on probes: each added value b puts the probe of (0.1, b) at
    (0.2 + b) / 3."""
    added = (0.25, 0.235, 0.265, 0.22, 0.28)[:landed + 1]
    return tuple(sorted((0.01, 0.1, 0.2, 0.5, 1.5) + added))


@pytest.mark.parametrize("landed, moved", [(0, 0.145), (1, 0.155), (2, 0.14), (3, 0.16)])
def test_a_centre_takes_the_first_share_that_lands_on_nothing(landed, moved):
    axis = shares_axis(landed)
    print(f"axis {axis}: the centre 0.15 and {landed} shares land, so the centre moves to {moved}")
    gate = gate_points(axis, axis, KIT_GRID, KIT_GRID)
    ((_, centre, placed, _),) = gate.moved
    assert centre == pytest.approx((0.15, 0.15)) and placed == (moved, moved)


def test_a_centre_fails_where_every_share_lands():
    axis = shares_axis(4)
    print(f"axis {axis}: the centre 0.15 and all four shares of (0.1, 0.2) land on probes")
    with pytest.raises(UnseenError, match=r"the centre \(0.15, 0.15\) ns lands on the probe 0.15 of \(0.1, 0.25\)"):
        gate_points(axis, axis, KIT_GRID, KIT_GRID)
    print("and so does a one-axis table on the same grid")
    with pytest.raises(UnseenError, match=r"the centre \(0.15\) ns .* 0.45, 0.55, 0.4, 0.6 of its interval"):
        gate_points(axis, None, KIT_GRID, ())


def test_further_points_stand_apart_from_the_diagonal_and_the_kit():
    # On the refined 5 x 5 grid, the last round's cell probe in (0.1733, 0.5) x (0.5, 0.8333)
    # gives the further point at that cell's centre, and its edge probe in (0.8333, 1.5) on the
    # grid line 0.5 of index_2 the point at the interval's midpoint on that line
    cell_centre, edge_midpoint = (0.33665, 0.66665), (1.16665, 0.5)
    gate = gate_points(REFINED, REFINED, KIT_GRID, KIT_GRID, [edge_midpoint, cell_centre])
    print(f"points {gate.points}, further {gate.further}")
    assert_points(gate.further, [cell_centre, edge_midpoint])
    assert len(gate.points) == 8 and len(gate.searched) == 10
    assert not any(point in gate.points for point in gate.further)
    assert [gate.kinds[point] for point in gate.further] == [FURTHER, FURTHER]
    print("the further points come out in the same order whichever order they are given in")
    assert gate_points(REFINED, REFINED, KIT_GRID, KIT_GRID, [cell_centre, edge_midpoint]) == gate
    print("a further point at a diagonal centre or a kit point, or given twice, is judged once")
    gate = gate_points(REFINED, REFINED, KIT_GRID, KIT_GRID,
                       [cell_centre, (0.33665, 0.33665), (1.0, 0.255), cell_centre])
    assert gate.further == [cell_centre]
    assert gate.merged == [((0.33665, 0.33665), DIAGONAL), ((1.0, 0.255), KIT_MIDPOINT)]
    assert gate.kinds[(0.33665, 0.33665)] == DIAGONAL and gate.kinds[(1.0, 0.255)] == KIT_MIDPOINT
    print("no further point leaves the gate as it was")
    assert gate_points(REFINED, REFINED, KIT_GRID, KIT_GRID, []) == gate_points(REFINED, REFINED, KIT_GRID, KIT_GRID)


def test_a_further_point_on_a_probe_moves():
    # On the setup grid of dfrtp_1 at tt_100C_1v80 the midpoint 0.137 of (0.1007, 0.1733) is
    # the probe of (0.0644, 0.2822), so it moves to 0.13337 on either axis; the grid value
    # 0.5 of index_2 stays
    edge, cell = (0.137, 0.5), (0.22775, 0.137)
    gate = gate_points(MOVED_INDEX_1, MOVED_INDEX_2, KIT_GRID, KIT_GRID, [edge, cell])
    print(f"further {gate.further}")
    assert gate.further == [(0.13337, 0.5), (0.22775, 0.13337)]
    moved = [(kind, point, placed) for kind, point, placed, _ in gate.moved if kind == FURTHER]
    assert moved == [(FURTHER, edge, (0.13337, 0.5)), (FURTHER, cell, (0.22775, 0.13337))]


def test_a_further_point_just_off_a_grid_value():
    # Within half a probe's grain of 0.5 the slew is on the grid line; just past it the point
    # lies inside the cell (0.1733, 0.5) x (0.5, 0.8333) on both axes
    on = gate_points(REFINED, REFINED, KIT_GRID, KIT_GRID, [(0.33665, 0.50004)])
    off = gate_points(REFINED, REFINED, KIT_GRID, KIT_GRID, [(0.33665, 0.50006)])
    print(f"0.50004 gives {on.further}, 0.50006 gives {off.further}")
    assert on.further == [(0.33665, 0.5)] and off.further == [(0.33665, 0.50006)]
    print("within half a grain past the last grid value the point is on it, and just past that it is outside")
    assert gate_points(REFINED, REFINED, KIT_GRID, KIT_GRID, [(1.50004, 0.66665)]).further == [(1.5, 0.66665)]
    with pytest.raises(UnseenError, match="outside the written index_1"):
        gate_points(REFINED, REFINED, KIT_GRID, KIT_GRID, [(1.50006, 0.66665)])


@pytest.mark.parametrize("point, words", [
    ((0.1733, 0.5), "grid values of both axes"),
    ((0.01, 1.5), "grid values of both axes"),
    ((1.6, 0.5), "outside the written index_1"),
    ((0.3, 0.005), "outside the written index_2"),
    ((0.3,), "not two slews"),
    ((0.3, 0.4, 0.6), "not two slews"),
    (("0.3", 0.4), "not two slews"),
    ((math.nan, 0.4), "not two slews"),
    ((True, 0.4), "not two slews"),
    (0.3, "not two slews"),
])
def test_a_garbled_or_misplaced_further_point_fails(point, words):
    print(f"the further point {point!r}")
    with pytest.raises(UnseenError, match=words):
        gate_points(REFINED, REFINED, KIT_GRID, KIT_GRID, [point])


def test_a_one_axis_table_takes_no_further_point():
    print("a pulse-width table given a further point")
    with pytest.raises(UnseenError, match="one-axis table takes no further"):
        gate_points(REFINED, None, KIT_GRID, (), [(0.33665,)])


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
            points = gate_points(index_1, index_2, KIT_GRID, KIT_GRID if index_2 else ()).points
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
    print("two further points add two, and one at a diagonal centre adds none")
    assert unseen.point_count(arc, cell, [(0.33665, 0.66665), (1.16665, 0.5)]) == 10
    assert unseen.point_count(arc, cell, [(0.33665, 0.66665), (0.33665, 0.33665)]) == 9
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
    (found,) = compare([(arc, {(0, 0): (0.27 * NS, "state")})], WRITTEN, CELL, NS, gates=centre_gates(arc, [(0.755, 0.755)]))
    print(f"library {found.library / PS:.3f} ps, direct {found.direct / PS:.3f} ps")
    assert found.library == pytest.approx(0.27 * NS, rel=1e-12)
    assert found.passed and found.gate == DIAGONAL
    print("a direct run 2 % off still passes, one 6 % off fails")
    (close,) = compare([(arc, {(0, 0): (0.27 * NS / 1.02, "state")})], WRITTEN, CELL, NS, gates=centre_gates(arc, [(0.755, 0.755)]))
    (far,) = compare([(arc, {(0, 0): (0.27 * NS / 1.06, "state")})], WRITTEN, CELL, NS, gates=centre_gates(arc, [(0.755, 0.755)]))
    assert close.passed and not far.passed


def test_a_missing_table_fails():
    arc = Arc("setup", "D", "CLK", "setup_rising", "fall_constraint", "fall", (0.755,), (0.755,), "Q")
    with pytest.raises(UnseenError, match="no fall_constraint table"):
        compare([(arc, {(0, 0): (0.1 * NS, "state")})], WRITTEN, CELL, NS, gates=centre_gates(arc, [(0.755, 0.755)]))


def test_a_point_on_the_written_grid_fails():
    arc = Arc("setup", "D", "CLK", "setup_rising", "rise_constraint", "rise", (0.01,), (0.755,), "Q")
    print("a table that holds the unseen slew as a grid value can't be judged there")
    with pytest.raises(UnseenError, match="not unseen"):
        compare([(arc, {(0, 0): (0.27 * NS, "state")})], WRITTEN, CELL, NS, gates=centre_gates(arc, [(0.01, 0.755)]))


def test_a_further_point_on_one_grid_line_is_judged():
    # At index_2 = 0.01 the setup table holds 0.11 and 0.39 ns at the two ends of index_1, so
    # halfway along its edge it gives 0.25 ns
    edge = dataclasses.replace(setup_arc(), index_1=(0.755,), index_2=(0.01,))
    found = [(edge, {(0, 0): (0.25 * NS, "state")})]
    (point,) = compare(found, WRITTEN, CELL, NS, gates={edge.name: {(0.755, 0.01): FURTHER}})
    print(f"further point on the grid line 0.01 ns: library {point.library / PS:.3f} ps, kind {point.gate}")
    assert point.library == pytest.approx(0.25 * NS, rel=1e-12) and point.gate == FURTHER and point.passed
    print("the same point as a diagonal centre is not unseen")
    with pytest.raises(UnseenError, match="not unseen"):
        compare(found, WRITTEN, CELL, NS, gates={edge.name: {(0.755, 0.01): DIAGONAL}})
    print("a further point on grid values of both axes is not unseen either")
    corner = dataclasses.replace(setup_arc(), index_1=(1.5,), index_2=(0.01,))
    with pytest.raises(UnseenError, match="not unseen"):
        compare([(corner, {(0, 0): (0.39 * NS, "state")})], WRITTEN, CELL, NS,
                gates={corner.name: {(1.5, 0.01): FURTHER}})


def test_a_point_without_its_gate_kind_fails():
    arc = setup_arc()
    found = [(arc, {(0, 0): (0.27 * NS, "state")})]
    print("a searched point that the gate kinds lack, and a kind that is no gate kind")
    with pytest.raises(UnseenError, match="is no gate point"):
        compare(found, WRITTEN, CELL, NS, gates=centre_gates(arc, [(0.755, 0.7)]))
    with pytest.raises(UnseenError, match="no kind of gate point"):
        compare(found, WRITTEN, CELL, NS, gates={arc.name: {(0.755, 0.755): "probe"}})


@pytest.mark.parametrize("library", ["missing.lib", "garbled_header.lib", "missing_semicolon.lib"])
def test_a_missing_or_garbled_library_fails(library):
    with pytest.raises(UnseenError):
        compare([(setup_arc(), {(0, 0): (0.27 * NS, "state")})], CASES / library, CELL, NS,
                gates=centre_gates(setup_arc(), [(0.755, 0.755)]))


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.27"])
def test_a_value_that_is_not_a_number_fails(value):
    with pytest.raises(UnseenError):
        judged(setup_arc(), (0.755, 0.755), 0.27 * NS, value, "state", DIAGONAL)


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
    assert compare([(missing, {(0, 0): (0.1 * NS, "state")})], WRITTEN, CELL, NS, {missing.name: record},
                   gates=centre_gates(missing, [(0.755, 0.755)])) == []
    with pytest.raises(UnseenError, match="left out but is written"):
        compare(found, WRITTEN, CELL, NS, {arc.name: {"table": [arc.pin, arc.related, arc.timing_type, arc.table]}},
                gates=centre_gates(arc, [(0.755, 0.755)]))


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
    print(f"a plain row is {listed}, and its reason names the table's kit median")
    assert listed == f"unmet:left_out:plain/tt_025C_1v80/{CELL}/{entry['arc']}"
    assert unseen.left_out_reason(entry) == "the table is 32.0 % from the kit's table at the median"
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
    missed = {"recovery": Point("recovery", "recovery", (0.255, 1.0), 0.0, 0.0, "state", KIT_MIDPOINT,
                                ("RESET_B", "CLK", "recovery_rising", "rise_constraint")),
              "hold": Point("hold", "hold", (1.0, 0.255), 0.0, 0.0, "state", KIT_MIDPOINT,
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

    def corner_limits(self, arcs, everywhere=False, warm=None, points=None, first=None, pass_fail=None,
                      gaps=None, offsets=None):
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
    found, time_unit, gates = unseen.direct_limits(tmp_path, "tt_025C_1v80", CELL, False, WRITTEN)
    ((searched, by_point),) = found
    slews = sorted((searched.index_1[i], searched.index_2[j]) for i, j in by_point)
    print(f"searched at {slews}")
    assert slews == [(0.255, 0.255), (0.255, 1.0), (0.755, 0.755), (1.0, 0.255), (1.0, 1.0)]
    _, warm, points = item.asked[1]
    print("the search is warm from the library's value at each listed point, and at no other")
    assert sorted(points[arc.name]) == sorted(by_point) and sorted(warm[arc.name]) == sorted(by_point)
    judged_points = compare(found, WRITTEN, CELL, time_unit, gates=gates)
    print("the centre is a diagonal point and the four others kit midpoints")
    assert sorted(point.gate for point in judged_points) == [DIAGONAL] + [KIT_MIDPOINT] * 4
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
    found, _, gates = unseen.direct_limits(tmp_path, "tt_025C_1v80", CELL, False, WRITTEN, {arc.name: {}})
    assert found == [] and gates == {}


SETUP = "setup_CLK_D_rise_constraint"
# Edge points on the grid lines 0.01 of index_2 and of index_1, where the setup table gives
# (0.11 + 0.39) / 2 = 0.25 ns and (0.11 + 0.16) / 2 = 0.135 ns, and the table's one diagonal centre
EDGES = [(0.755, 0.01), (0.01, 0.755)]
FURTHER_ROWS = EDGES + [(0.755, 0.755)]


def gate_root(tmp_path, monkeypatch, rows, corner="tt_025C_1v80", arc_name=SETUP):
    """A project root whose constraint grids give an arc of the test cell at a corner the
    further points rows, with a stand-in characteriser of the setup arc on the kit's grid;
    returns the root and the stand-in."""
    grid.write_grids(tmp_path, {}, gates={corner: {CELL: {arc_name: rows}}})
    arc = dataclasses.replace(setup_arc(), index_1=KIT_GRID, index_2=KIT_GRID, states=[Parked()])
    item = Searcher([arc])
    monkeypatch.setattr(unseen, "characteriser", lambda root, corner, cell, plain, folder: item)
    return tmp_path, item


def searched_slews(found):
    return sorted(characterise.slews_of(arc, point) for arc, by_point in found for point in by_point)


def test_the_plain_library_takes_the_further_points_of_its_own_grid_file(tmp_path, monkeypatch):
    root, _ = gate_root(tmp_path, monkeypatch, FURTHER_ROWS)
    print("the extraction's further points do not judge the plain library")
    found, _, _ = unseen.direct_limits(root, "tt_025C_1v80", CELL, True, WRITTEN)
    assert (0.755, 0.01) not in searched_slews(found)
    print("the plain grid file's own further points do")
    grid.write_grids(root, {}, gates={"tt_025C_1v80": {CELL: {SETUP: EDGES}}}, plain=True)
    found, _, gates = unseen.direct_limits(root, "tt_025C_1v80", CELL, True, WRITTEN)
    assert {(0.755, 0.01), (0.01, 0.755)} <= set(searched_slews(found))


def test_direct_limits_judges_the_further_points_apart(tmp_path, monkeypatch, capsys):
    root, _ = gate_root(tmp_path, monkeypatch, FURTHER_ROWS)
    found, time_unit, gates = unseen.direct_limits(root, "tt_025C_1v80", CELL, False, WRITTEN)
    out = capsys.readouterr().out
    print(out, end="")
    print(f"searched at {searched_slews(found)}")
    assert searched_slews(found) == [(0.01, 0.755), (0.255, 0.255), (0.255, 1.0), (0.755, 0.01), (0.755, 0.755),
                                     (1.0, 0.255), (1.0, 1.0)]
    assert "added the further point (0.755, 0.01) ns of setup_CLK_D_rise_constraint" in out
    assert "the further point (0.755, 0.755) ns of setup_CLK_D_rise_constraint is a diagonal centre already" in out
    print("each edge point is judged as a further point against the written table")
    judged_points = {point.slews: point for point in compare(found, WRITTEN, CELL, time_unit, gates=gates)}
    assert [judged_points[point].gate for point in EDGES] == [FURTHER, FURTHER]
    assert judged_points[EDGES[0]].library == pytest.approx(0.25 * NS, rel=1e-12)
    assert judged_points[EDGES[1]].library == pytest.approx(0.135 * NS, rel=1e-12)
    assert judged_points[(0.755, 0.755)].gate == DIAGONAL
    assert all(point.passed for point in judged_points.values())


@pytest.mark.parametrize("rows_at, corner, plain, count", [
    ("tt_025C_1v80", "tt_025C_1v80", False, 7),
    ("tt_100C_1v80", "tt_100C_1v80_vth_10y", False, 7),
    ("tt_100C_1v80", "tt_025C_1v80", False, 5),
    ("tt_100C_1v80_vth_10y", "tt_100C_1v80_vth_10y", False, 5),
    ("tt_025C_1v80", "tt_025C_1v80", True, 5),
])
def test_the_further_points_come_from_the_base_corner_and_never_to_plain(tmp_path, monkeypatch, rows_at, corner,
                                                                          plain, count):
    root, _ = gate_root(tmp_path, monkeypatch, FURTHER_ROWS, rows_at)
    found, _, gates = unseen.direct_limits(root, corner, CELL, plain, WRITTEN)
    print(f"rows of {rows_at}, gate at {corner}{' on plain SPICE' if plain else ''}: {len(searched_slews(found))} "
          f"points")
    assert len(searched_slews(found)) == count == len(gates[SETUP])


def test_further_points_of_a_left_out_or_unknown_table(tmp_path, monkeypatch):
    root, item = gate_root(tmp_path, monkeypatch, FURTHER_ROWS)
    print("a left-out table's further points are not searched")
    found, _, gates = unseen.direct_limits(root, "tt_025C_1v80", CELL, False, WRITTEN, {SETUP: {}})
    assert found == [] and gates == {}
    print("further points of a table that the cell lacks fail")
    root, _ = gate_root(tmp_path / "unknown", monkeypatch, FURTHER_ROWS, arc_name="setup_CLK_D_fall_constraint")
    with pytest.raises(UnseenError, match="setup_CLK_D_fall_constraint, which test_dfrtp lacks"):
        unseen.direct_limits(root, "tt_025C_1v80", CELL, False, WRITTEN)
    print("a further point on grid values of both axes fails the table")
    root, _ = gate_root(tmp_path / "corner", monkeypatch, [(1.5, 0.01)])
    with pytest.raises(UnseenError, match="setup_CLK_D_rise_constraint: the further point .* both axes"):
        unseen.direct_limits(root, "tt_025C_1v80", CELL, False, WRITTEN)


GATE_ROW = """[[gate]]
corner = "tt_025C_1v80"
cell = "test_dfrtp"
arc = "setup_CLK_D_rise_constraint"
"""


@pytest.mark.parametrize("points", ["points = [[0.755]]", "points = []", "points = [0.755, 0.01]",
                                    "points = [[0.755, 0.01, 0.5]]", ""])
def test_a_garbled_gate_row_fails(tmp_path, monkeypatch, points):
    root, _ = gate_root(tmp_path, monkeypatch, EDGES)
    (root / grid.GRIDS).write_text(GATE_ROW + points + "\n")
    print(f"a gate row with {points or 'no points'}")
    with pytest.raises(UnseenError, match="gate 1 lacks or garbles"):
        unseen.direct_limits(root, "tt_025C_1v80", CELL, False, WRITTEN)
    print("and the gate counts it as a failure")
    shutil.copy(WRITTEN, (root / "build" / "lib").mkdir(parents=True) or root / "build" / "lib" / "tt_025C_1v80.lib")
    assert unseen.run(root, SELECTION) == 1


def test_the_gate_records_and_reports_the_further_points_apart(tmp_path, monkeypatch):
    from aver import report

    root, _ = gate_root(tmp_path, monkeypatch, FURTHER_ROWS)
    (root / "build" / "lib").mkdir(parents=True)
    shutil.copy(WRITTEN, root / "build" / "lib" / "tt_025C_1v80.lib")
    assert unseen.run(root, SELECTION) == 0
    record = json.loads((root / "build" / "lib" / "tt_025C_1v80.unseen.json").read_text())
    kinds = {tuple(point["slews"]): point["gate"] for point in record["cells"][CELL]}
    print(f"recorded kinds {kinds}")
    assert kinds == {(0.01, 0.755): FURTHER, (0.255, 0.255): KIT_MIDPOINT, (0.255, 1.0): KIT_MIDPOINT,
                     (0.755, 0.01): FURTHER, (0.755, 0.755): DIAGONAL, (1.0, 0.255): KIT_MIDPOINT,
                     (1.0, 1.0): KIT_MIDPOINT}
    (root / unseen.CASE_RECORD).write_text(json.dumps({"run": "commit test", "cases": [
        {"key": CASE_KEY, "corner": "tt_025C_1v80", "arc": SETUP, "slews": [0.755, 0.755], "judged": False}]}))
    text = report.unseen_points(root, SELECTION)
    print(text)
    main, further = text.split(f"The further points of {CELL}")
    assert f"{CELL}: 7 points, 0 past their bound." in main
    assert "| setup_CLK_D_rise_constraint | 0.755, 0.755 | 270.00 |" in main
    assert "| 0.755, 0.01 |" not in main and "| 0.01, 0.755 |" not in main
    further = further.split("## Fixed cases")[0]
    assert further.count("| setup_CLK_D_rise_constraint |") == 2
    assert "| setup_CLK_D_rise_constraint | 0.01, 0.755 | 135.00 | 135.00 | +0.00 | 6.75 | pass |" in further
    assert "| setup_CLK_D_rise_constraint | 0.755, 0.01 | 250.00 | 250.00 | +0.00 | 12.50 | pass |" in further


def unseen_record(points):
    return {"corner": "tt_025C_1v80", "run": "commit test", "library_run": "commit study", "cells": {CELL: points},
            "left_out": {}}


def recorded_point(slews, gate, library=100e-12, direct=101e-12):
    found = {"arc": SETUP, "kind": "setup", "slews": list(slews), "library": library, "direct": direct,
             "state": "parked", "table": ["D", "CLK", "setup_rising", "rise_constraint"], "bound": 5.05e-12,
             "passed": abs(library - direct) <= 5.05e-12}
    return found if gate is None else found | {"gate": gate}


def report_root(tmp_path, points):
    library = tmp_path / "build" / "lib" / "tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    library.write_text("")
    library.with_suffix(".unseen.json").write_text(json.dumps(unseen_record(points)))
    (tmp_path / unseen.CASE_RECORD).write_text(json.dumps({"run": "commit test", "cases": [
        {"key": CASE_KEY, "corner": "tt_025C_1v80", "arc": SETUP, "slews": [0.755, 0.755], "judged": False}]}))
    return tmp_path


def test_the_report_lists_the_further_points_apart_from_a_small_record(tmp_path):
    from aver import report

    root = report_root(tmp_path, [recorded_point((0.2, 0.2), DIAGONAL), recorded_point((0.255, 1.0), KIT_MIDPOINT),
                                  recorded_point((0.5, 0.3), FURTHER, direct=110e-12)])
    text = report.unseen_points(root, SELECTION)
    print(text)
    assert f"{CELL}: 3 points, 1 past their bound." in text
    main, further = text.split(f"The further points of {CELL}")
    assert "| 0.2, 0.2 |" in main and "| 0.255, 1 |" in main and "| 0.5, 0.3 |" not in main
    assert "| setup_CLK_D_rise_constraint | 0.5, 0.3 | 100.00 | 110.00 | -10.00 | 5.05 | FAIL |" in further
    print("a cell without further points has no such table")
    root = report_root(tmp_path / "plain", [recorded_point((0.2, 0.2), DIAGONAL)])
    assert "The further points" not in report.unseen_points(root, SELECTION)


@pytest.mark.parametrize("gate", [None, "probe"])
def test_the_report_fails_on_a_point_without_its_gate_kind(tmp_path, gate):
    from aver import report

    root = report_root(tmp_path, [recorded_point((0.2, 0.2), DIAGONAL), recorded_point((0.5, 0.3), gate)])
    print(f"a record with a point of kind {gate}, as a record from before the kinds gives")
    with pytest.raises(report.ReportError, match="without its kind of gate point; run `make check` again"):
        report.unseen_points(root, SELECTION)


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
    monkeypatch.setattr(unseen.project, "PLAIN", {"tt_025C_1v80": [CELL]})
    (tmp_path / "build" / "lib" / "plain").mkdir(parents=True)
    shutil.copy(WRITTEN, tmp_path / "build" / "lib" / "tt_025C_1v80.lib")
    shutil.copy(WRITTEN, tmp_path / "build" / "lib" / "plain" / "tt_025C_1v80.lib")
    if text is not None:
        (tmp_path / unseen.CASES).parent.mkdir(parents=True)
        (tmp_path / unseen.CASES).write_text(text)
    arcs = {arc.name: arc for arc in (setup_arc(), dataclasses.replace(setup_arc(), kind="hold",
                                                                       timing_type="hold_rising"))}
    asked = []

    def search(root, corner, cell, slews, library, plain=False):
        asked.append((corner, cell, slews) + (("plain", library.parent.name),) * plain)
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


def case_results(root):
    return json.loads((root / unseen.CASE_RECORD).read_text())["cases"]


def test_a_case_at_its_bound_passes(tmp_path, monkeypatch):
    root, asked = case_root(tmp_path, monkeypatch)
    print("an error of exactly 5 % of the direct value, and no row")
    assert unseen.run_cases(root, SELECTION, {}) == 0
    assert asked == [("tt_025C_1v80", CELL, {"setup_CLK_D_rise_constraint": [(0.755, 0.755)]})]
    print("the case is judged against the written table, which gives 0.27 ns there")
    (result,) = case_results(root)
    assert result["judged"] and result["passed"] and result["gate"] == unseen.CASE
    assert result["library"] == pytest.approx(0.27 * NS, rel=1e-12)
    assert result["table"] == ["D", "CLK", "setup_rising", "rise_constraint"]


def test_a_case_just_past_its_bound_with_its_row_is_unmet(tmp_path, monkeypatch, capsys):
    root, _ = case_root(tmp_path, monkeypatch, direct=PAST_BOUND)
    print("just past 5 %, and signoff/pending lists the case")
    assert unseen.run_cases(root, SELECTION, {CASE_KEY: "misses by 12.9 ps"}) == 0
    assert "missed setup_CLK_D_rise_constraint" in capsys.readouterr().out
    (result,) = case_results(root)
    print(f"recorded as judged, missed and listed: error {(result['library'] - result['direct']) / PS:+.4f} ps")
    assert result["judged"] and result["listed"] and not result["passed"]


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


SETUP_GROUP = """            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("0.11, 0.16", \\
                        "0.39, 0.42");
                }
                timing_type : "setup_rising";
            }
"""
SETUP_LEFT_OUT = {"cell": CELL, "arc": "setup_CLK_D_rise_constraint", "slews": [0.755, 0.755], "error": 13.5e-12,
                  "bound": 12.9e-12, "table": ["D", "CLK", "setup_rising", "rise_constraint"], "by": "unseen points"}


def leave_out_setup(root, written=False):
    """Record the case's setup table as left out of the library, and drop it from the
    library unless written."""
    library = root / "build" / "lib" / "tt_025C_1v80.lib"
    if not written:
        text = library.read_text()
        assert SETUP_GROUP in text
        library.write_text(text.replace(SETUP_GROUP, ""))
    library.with_suffix(".json").write_text(json.dumps({"left_out_tables": [SETUP_LEFT_OUT]}))


def test_a_case_on_a_left_out_table_is_not_judged(tmp_path, monkeypatch, capsys):
    root, asked = case_root(tmp_path, monkeypatch)
    leave_out_setup(root)
    print("the study left the case's table out: the case is not searched and does not fail")
    assert unseen.run_cases(root, SELECTION, {}) == 0
    out = capsys.readouterr().out
    print(out, end="")
    assert asked == [] and "not judged " + CASE_KEY in out
    assert "(error +13.50 ps against 12.90 ps at (0.755, 0.755) ns)" in out
    print("the record names it as not judged, with the reason, and gives no result")
    (result,) = case_results(root)
    assert result["judged"] is False and result["reason"] == "error +13.50 ps against 12.90 ps at (0.755, 0.755) ns"
    assert "passed" not in result
    print("a row for it still fails as naming no judged case")
    assert unseen.run_cases(root, SELECTION, {CASE_KEY: "misses"}) == 1


def test_a_case_on_a_table_left_out_but_written_fails(tmp_path, monkeypatch, capsys):
    root, asked = case_root(tmp_path, monkeypatch)
    leave_out_setup(root, written=True)
    print("the record leaves the case's table out, but the library still writes it")
    assert unseen.run_cases(root, SELECTION, {}) == 1
    assert asked == [] and "which its record leaves out" in capsys.readouterr().out
    print("a left-out record without its reason fails too")
    leave_out_setup(root)
    entry = {name: value for name, value in SETUP_LEFT_OUT.items() if name != "error"}
    (root / "build" / "lib" / "tt_025C_1v80.json").write_text(json.dumps({"left_out_tables": [entry]}))
    assert unseen.run_cases(root, SELECTION, {}) == 1
    print("and so does a record that is not JSON")
    (root / "build" / "lib" / "tt_025C_1v80.json").write_text("{")
    assert unseen.run_cases(root, SELECTION, {}) == 1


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


PLAIN_CASE = CASE + "plain = true\n"
PLAIN_CASE_KEY = CASE_KEY.replace("case:tt_025C_1v80", "case:plain/tt_025C_1v80")


def test_a_plain_case_is_judged_on_the_plain_library(tmp_path, monkeypatch, capsys):
    root, asked = case_root(tmp_path, monkeypatch, PLAIN_CASE, direct=PAST_BOUND)
    print("a case of the plain library, just past its bound, without its row and with it")
    assert unseen.run_cases(root, SELECTION, {}, plain=SELECTION) == 1
    assert unseen.run_cases(root, SELECTION, {PLAIN_CASE_KEY: "misses"}, plain=SELECTION) == 0
    print("searched on the plain SPICE against build/lib/plain/, and recorded as plain")
    assert asked == [("tt_025C_1v80", CELL, {"setup_CLK_D_rise_constraint": [(0.755, 0.755)]}, ("plain", "plain"))] * 2
    (result,) = case_results(root)
    assert result["plain"] and result["listed"] and not result["passed"]
    print("the extraction's row does not cover the plain case")
    assert unseen.run_cases(root, SELECTION, {CASE_KEY: "misses"}, plain=SELECTION) == 2


def test_a_plain_case_outside_the_plain_selection_is_not_judged(tmp_path, monkeypatch, capsys):
    root, asked = case_root(tmp_path, monkeypatch, PLAIN_CASE)
    print("a selection without plain libraries leaves the plain case unjudged")
    assert unseen.run_cases(root, SELECTION, {}) == 0
    assert asked == [] and "not judged " + PLAIN_CASE_KEY in capsys.readouterr().out
    print("a plain case of a corner that has no plain library fails")
    root, asked = case_root(tmp_path / "hot", monkeypatch, PLAIN_CASE.replace("tt_025C_1v80", "tt_100C_1v80"))
    assert unseen.run_cases(root, SELECTION, {}, plain=SELECTION) == 1
    assert asked == []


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
    "plain as text": CASE + "plain = \"yes\"\n",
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
        "unmet:case:plain/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/setup_CLK_D_fall_constraint/0.157_0.0115",
    ]
    for corner in ("tt_025C_1v80", "tt_100C_1v80"):
        kit = KitLibrary.load(unseen.project.kit_path(corner))
        for case in cases:
            if case.corner == corner:
                print(f"{case.arc} at {corner}: {unseen.case_table(kit, case)}")
                assert unseen.case_table(kit, case)[:3] == ("D", "CLK", "setup_rising" if "setup" in case.arc
                                                             else "hold_rising")


def test_a_case_on_a_written_grid_value_fails_alone(tmp_path, monkeypatch, capsys):
    # The written library gains the grid value 0.755 on index_2 of its hold table
    on_grid = CASE.replace("setup_CLK", "hold_CLK")
    root, asked = case_root(tmp_path, monkeypatch, CASE + "\n" + on_grid)
    library = root / "build" / "lib" / "tt_025C_1v80.lib"
    hold = """                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("-0.049, -0.104", \\
                        "0.053, 0.05");"""
    text = library.read_text()
    assert hold in text
    library.write_text(text.replace(hold, """                    index_1("0.01, 1.5");
                    index_2("0.01, 0.755, 1.5");
                    values("-0.049, -0.07, -0.104", \\
                        "0.053, 0.05, 0.05");"""))
    print("the hold case sits on a grid value of its written table and fails; the setup case is still judged")
    assert unseen.run_cases(root, SELECTION, {}) == 1
    assert "the slew 0.755 ns is a grid value of the written table" in capsys.readouterr().out
    assert asked == [("tt_025C_1v80", CELL, {"setup_CLK_D_rise_constraint": [(0.755, 0.755)]})]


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
    print("and with the reason where the record gives it")
    left["reason"] = "error +13.50 ps against 12.90 ps at (0.7459, 0.2927) ns"
    path.write_text(json.dumps({"run": "commit test", "cases": [case, left]}))
    assert report.probe_cases(tmp_path)[-2].endswith(
        "| not judged, the table is left out (error +13.50 ps against 12.90 ps at (0.7459, 0.2927) ns) |")
    print("a record without cases fails")
    path.write_text(json.dumps({"run": "commit test", "cases": []}))
    with pytest.raises(report.ReportError):
        report.probe_cases(tmp_path)


class Named:
    def __init__(self, name):
        self.name = name

    def label(self):
        return self.name


SETUP_NAME = setup_arc().name
# Offsets in ps on the kit's grid, every corner different
OFFSETS = [[10.0, 14.0, 30.0], [12.0, 20.0, 41.0], [15.0, 27.0, 55.0]]


def study_record(path, winners, label="clocked", offsets=OFFSETS, cell=CELL):
    """A study record whose setup table is held by the states of winners, {point: label},
    and whose state label was searched at every point with the offsets given."""
    searches = {str((i, j)): {"value": 500e-12, "pass_fail": 500e-12 - offsets[i][j] * 1e-12}
                for i in range(3) for j in range(3) if offsets[i][j] is not None}
    summary = {"cell": cell, "grids": {SETUP_NAME: [list(KIT_GRID), list(KIT_GRID)]},
               "constraints": {SETUP_NAME: {str(point): [500e-12, state, False] for point, state in winners.items()}},
               "searches": {SETUP_NAME: {label: searches}}}
    path.with_suffix(".json").write_text(json.dumps({"cells": [summary]}))
    return path


def gate_setup(states):
    arc = dataclasses.replace(setup_arc(), index_1=(0.255, 1.0), index_2=(0.255, 1.0), states=states)
    return arc, {arc.name: [(0, 0), (0, 1), (1, 1)]}


def test_the_gate_starts_from_the_state_that_holds_most_of_the_table(tmp_path):
    library = tmp_path / "written.lib"
    for states in ([Named("parked"), Named("clocked")], [Named("clocked"), Named("parked")]):
        arc, points = gate_setup(states)
        labels = [state.label() for state in states]
        for most, fewer in (("clocked", "parked"), ("parked", "clocked")):
            winners = {(i, j): most for i in range(3) for j in range(3)} | {(0, 0): fewer, (2, 2): fewer}
            study_record(library, winners, label=most)
            first, _ = unseen.record_starts(library, CELL, [arc], points)
            print(f"states {labels}: {most} holds 7 of 9 points and starts the gate")
            assert first == {arc.name: labels.index(most)}
        print(f"states {labels}: a tie goes to the earlier state")
        study_record(library, {(0, 0): "parked", (0, 1): "clocked"})
        first, _ = unseen.record_starts(library, CELL, [arc], points)
        assert first == {arc.name: 0}


def test_the_gate_offsets_interpolate_off_the_grid_and_in_the_last_interval(tmp_path):
    library = study_record(tmp_path / "written.lib", {(1, 1): "clocked"})
    arc, points = gate_setup([Named("parked"), Named("clocked")])
    _, offsets = unseen.record_starts(library, CELL, [arc], points)

    # Interpolate by hand in the first cell at (0.255, 0.255) and in the last one at (1.0, 1.0)
    def by_hand(i, j, u, v):
        grid = OFFSETS
        return ((1 - u) * (1 - v) * grid[i][j] + (1 - u) * v * grid[i][j + 1] + u * (1 - v) * grid[i + 1][j]
                + u * v * grid[i + 1][j + 1])

    first, last = (0.255 - 0.01) / 0.49, (1.0 - 0.5) / 1.0
    expected = {(0, 0): by_hand(0, 0, first, first), (0, 1): by_hand(0, 1, first, last),
                (1, 1): by_hand(1, 1, last, last)}
    for point, value in expected.items():
        print(f"offset at {characterise.slews_of(arc, point)} ns: {offsets[arc.name][point] * 1e12:.4f} ps "
              f"against {value:.4f} ps by hand")
        assert offsets[arc.name][point] == pytest.approx(value * 1e-12, rel=1e-9)


def test_a_state_searched_at_part_of_the_grid_gives_no_offsets(tmp_path):
    gaps = [row[:] for row in OFFSETS]
    gaps[2][2] = None
    library = study_record(tmp_path / "written.lib", {(1, 1): "clocked"}, offsets=gaps)
    arc, points = gate_setup([Named("parked"), Named("clocked")])
    first, offsets = unseen.record_starts(library, CELL, [arc], points)
    print("the state still starts the gate, with a cold pass-fail search")
    assert first == {arc.name: 1} and offsets == {}


def test_a_library_without_its_record_starts_from_the_first_state(tmp_path, capsys):
    arc, points = gate_setup([Named("parked"), Named("clocked")])
    assert unseen.record_starts(tmp_path / "written.lib", CELL, [arc], points) == ({}, {})
    assert "written.json is missing" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    ("{", "can't be read"),
    (json.dumps({"cells": []}), "0 records"),
    (json.dumps({"cells": [{"cell": CELL, "constraints": {SETUP_NAME: {"(0, 0)": [1e-10, "nostate", False]}}}]}),
     "no state of the plan"),
    (json.dumps({"cells": [{"cell": CELL, "grids": {SETUP_NAME: [list(KIT_GRID), list(KIT_GRID)]},
                            "constraints": {SETUP_NAME: {"(0, 0)": [1e-10, "parked", False]}},
                            "searches": {SETUP_NAME: {"parked": {"(0, x)": {"value": 1e-10, "pass_fail": 0}}}}}]}),
     "can't be read"),
])
def test_a_garbled_record_fails_the_gate_starts(tmp_path, text, message):
    print(f"a record that fails with '{message}'")
    (tmp_path / "written.json").write_text(text)
    arc, points = gate_setup([Named("parked"), Named("clocked")])
    with pytest.raises(UnseenError, match=message):
        unseen.record_starts(tmp_path / "written.lib", CELL, [arc], points)


def test_the_run_folder_of_a_cell_on_a_corner(tmp_path):
    print("the gate's runs of a cell lie under build/runs/unseen/<corner>/, and a plain library's under plain/")
    assert unseen.run_folder(tmp_path, "tt_100C_1v80", CELL, False, unseen.GATE_FOLDER) == (
        tmp_path / "build" / "runs" / "unseen" / "tt_100C_1v80" / CELL)
    assert unseen.run_folder(tmp_path, "tt_025C_1v80", CELL, True, "change") == (
        tmp_path / "build" / "runs" / "change" / "plain" / "tt_025C_1v80" / CELL)


# Other states' gaps above the first state

def gap_record(path, own, other, grids=(KIT_GRID, KIT_GRID)):
    """A study record of the setup table with the first state "parked" searched at the points
    of own and the state "clocked" at those of other, {(i, j): value in ps}."""
    def searches(values):
        return {str(point): {"value": value * 1e-12, "pass_fail": (value - 5) * 1e-12} for point, value in values.items()}
    summary = {"cell": CELL, "grids": {SETUP_NAME: [list(axis) for axis in grids]},
               "constraints": {SETUP_NAME: {"(0, 0)": [1e-10, "parked", False]}},
               "searches": {SETUP_NAME: {"parked": searches(own), "clocked": searches(other)}}}
    path.with_suffix(".json").write_text(json.dumps({"cells": [summary]}))
    return path


FIRST = {(i, j): 100.0 + 10 * i + j for i in range(3) for j in range(3)}


@pytest.mark.parametrize("near, far", [((0, 0), (2, 2)), ((2, 2), (0, 0))])
def test_a_gap_comes_from_the_nearest_grid_point_of_the_state(tmp_path, near, far):
    # The gate point (0.255, 0.255) ns lies half a step from (0, 0) on each axis, and the one at
    # (1.0, 1.0) ns half a step from (2, 2)
    library = gap_record(tmp_path / "written.lib", FIRST, {(0, 0): FIRST[(0, 0)] + 40, (2, 2): FIRST[(2, 2)] + 90})
    arc, points = gate_setup([Named("parked"), Named("clocked")])
    points = {arc.name: [(0, 0), (1, 1)]}
    gaps = unseen.record_gaps(library, CELL, [arc], points, {arc.name: 0})
    at, widths = gaps[arc.name][1]
    print(f"gaps {at[(0, 0)] * 1e12:.2f} and {at[(1, 1)] * 1e12:.2f} ps, half-width {widths[(0, 0)] * 1e12:.2f} ps")
    assert at[(0, 0)] == pytest.approx(40e-12, rel=1e-9) and at[(1, 1)] == pytest.approx(90e-12, rel=1e-9)
    assert widths == {(0, 0): pytest.approx(25e-12, rel=1e-9), (1, 1): pytest.approx(25e-12, rel=1e-9)}
    assert 0 not in gaps[arc.name]


def test_a_gap_that_does_not_vary_keeps_the_floor(tmp_path):
    library = gap_record(tmp_path / "written.lib", FIRST, {(1, 1): FIRST[(1, 1)] + 4, (2, 1): FIRST[(2, 1)] + 5})
    arc, points = gate_setup([Named("parked"), Named("clocked")])
    at, widths = unseen.record_gaps(library, CELL, [arc], points, {arc.name: 0})[arc.name][1]
    print(f"gaps {sorted(round(value * 1e12, 2) for value in at.values())} ps spread by 1 ps")
    assert set(widths.values()) == {measure.WARM_FLOOR}


def test_nearest_picks_the_closer_point_in_both_orders():
    grids = (KIT_GRID, KIT_GRID)
    for order in ([(0, 1), (2, 1)], [(2, 1), (0, 1)]):
        assert unseen.nearest((0.4, 0.5), order, grids) == (0, 1)
        assert unseen.nearest((0.6, 0.5), order, grids) == (2, 1)
    print("a point just past the middle of the second interval goes to its far end")
    assert unseen.grid_position(1.0 + 1e-9, KIT_GRID) > 1.5
    assert unseen.nearest((1.0 + 1e-6, 0.5), [(1, 1), (2, 1)], grids) == (2, 1)
    assert unseen.nearest((1.0 - 1e-6, 0.5), [(1, 1), (2, 1)], grids) == (1, 1)


def test_no_gap_without_a_record_or_a_search_of_the_state(tmp_path):
    arc, points = gate_setup([Named("parked"), Named("clocked")])
    assert unseen.record_gaps(tmp_path / "written.lib", CELL, [arc], points, {arc.name: 0}) == {}
    library = gap_record(tmp_path / "written.lib", FIRST, {})
    assert unseen.record_gaps(library, CELL, [arc], points, {arc.name: 0}) == {}


@pytest.mark.parametrize("value, message", [("x", "can't be read"), (float("nan"), "not finite")])
def test_a_garbled_gap_record_fails(tmp_path, value, message):
    library = gap_record(tmp_path / "written.lib", FIRST, {(1, 1): 150.0})
    saved = json.loads(library.with_suffix(".json").read_text())
    saved["cells"][0]["searches"][SETUP_NAME]["clocked"]["(1, 1)"]["value"] = value
    library.with_suffix(".json").write_text(json.dumps(saved))
    arc, points = gate_setup([Named("parked"), Named("clocked")])
    print(f"a gap record whose value is {value!r} fails")
    with pytest.raises(UnseenError, match=message):
        unseen.record_gaps(library, CELL, [arc], points, {arc.name: 0})


class Worse(characterise.Characteriser):
    """A characteriser whose first state finds 100 ps at every point and whose second state
    fails there; it keeps the bracket that each search starts from."""

    def __init__(self):
        self.started = []
        self.pass_fail = []
        self.result = SimpleNamespace(checks={})

    def constraint_job(self, arc, number, state, points, tag, warm=None, pass_fail=None, widths=None):
        self.started.append((number, tag, warm, widths))
        self.pass_fail.append(pass_fail)
        return SimpleNamespace(name=f"{number}.{tag}")

    def sweep_job(self, arc, number, state, skews, tag):
        return SimpleNamespace(name=f"{number}.{tag}")

    def run(self, batch, label):
        return {job.name: [] for job in batch}

    def read_constraint_records(self, batch, records, searched):
        for arc, number, points, _ in batch:
            searched[arc.name][number].update({point: SimpleNamespace(value=100e-12, pass_fail=95e-12)
                                               for point in points})


def failing_gate(monkeypatch):
    """A gate arc of two switching states whose second fails at the first state's limit everywhere."""
    states = [Named("parked"), Named("clocked")]
    for state in states:
        state.criterion = "switch"
    arc, points = gate_setup(states)
    monkeypatch.setattr(measure, "read_sweep",
                        lambda records, arc, skews, where: {point: [(skew[0], False)] for point, skew in skews.items()})
    return arc, points


def test_a_state_that_fails_starts_above_the_limit_by_its_gap(monkeypatch):
    arc, points = failing_gate(monkeypatch)
    gaps = {arc.name: {1: ({(0, 0): 40e-12, (0, 1): -5e-12, (1, 1): 0.0},
                           {(0, 0): 25e-12, (0, 1): 25e-12, (1, 1): 25e-12})}}
    item = Worse()
    item.corner_limits([arc], points=points, first={arc.name: 0}, gaps=gaps)
    number, tag, warm, widths = item.started[-1]
    print(f"the second state starts at {({point: round(value * 1e12, 2) for point, value in warm.items()})} ps")
    assert (number, tag) == (1, "worse")
    assert warm == {(0, 0): pytest.approx(140e-12), (0, 1): 100e-12, (1, 1): 100e-12}
    assert widths == {(0, 0): 25e-12}
    print("without offsets of its own, the second state takes the first state's pass-fail offsets")
    assert item.pass_fail == [None, {point: pytest.approx(5e-12) for point in points[arc.name]}]


def test_each_state_takes_its_own_pass_fail_offsets(monkeypatch):
    arc, points = failing_gate(monkeypatch)
    first = {point: 3e-12 + k * 1e-12 for k, point in enumerate(points[arc.name])}
    second = {point: 20e-12 + k * 1e-12 for k, point in enumerate(points[arc.name])}
    item = Worse()
    item.corner_limits([arc], points=points, first={arc.name: 0}, offsets={arc.name: {0: first, 1: second}})
    print(f"offsets {item.pass_fail}")
    assert item.pass_fail == [first, second]
    print("a pass-fail estimate that the caller gives comes before the record's")
    item = Worse()
    given = {point: 7e-12 for point in points[arc.name]}
    item.corner_limits([arc], points=points, first={arc.name: 0}, pass_fail={arc.name: given},
                       offsets={arc.name: {0: first, 1: second}})
    assert item.pass_fail == [given, second]


def test_a_state_takes_the_offset_of_its_nearest_searched_point(tmp_path):
    own = {(i, j): 100.0 + 10 * i + j for i in range(3) for j in range(3)}
    library = gap_record(tmp_path / "written.lib", own, {(0, 2): 160.0, (2, 0): 170.0})
    saved = json.loads(library.with_suffix(".json").read_text())
    saved["cells"][0]["searches"][SETUP_NAME]["clocked"]["(2, 0)"]["pass_fail"] = 150e-12
    library.with_suffix(".json").write_text(json.dumps(saved))
    arc, _ = gate_setup([Named("parked"), Named("clocked")])
    points = {arc.name: [(0, 1), (1, 0)]}
    offsets = unseen.record_offsets(library, CELL, [arc], points)
    print(f"offsets of the second state {offsets[arc.name][1]}")
    assert offsets[arc.name][0] == {(0, 1): pytest.approx(5e-12), (1, 0): pytest.approx(5e-12)}
    assert offsets[arc.name][1] == {(0, 1): pytest.approx(5e-12), (1, 0): pytest.approx(20e-12)}
    print("a state that the record searched nowhere gets no offsets")
    library = gap_record(tmp_path / "written.lib", own, {})
    assert 1 not in unseen.record_offsets(library, CELL, [arc], points)[arc.name]
    saved = json.loads(library.with_suffix(".json").read_text())
    saved["cells"][0]["searches"][SETUP_NAME]["parked"]["(1, 1)"]["pass_fail"] = "x"
    library.with_suffix(".json").write_text(json.dumps(saved))
    print("a garbled pass-fail limit fails")
    with pytest.raises(UnseenError, match="can't be read"):
        unseen.record_offsets(library, CELL, [arc], points)
