"""The in-deck bisection, driven by a trial of known law"""

import numpy as np
import pytest

from aver import characterise, measure, spice
from aver.flop import Flop
from aver.kit import DriverWaveform
from aver.measure import Corner, MeasureError, Setting
from aver.plan import Arc, Cell, Event, State
from aver.stimulus import Thresholds

from conftest import CASES

STOP = measure.STOP
GRID = (0.01, 0.5, 1.5)


def stand_in():
    flop = Flop.from_group(("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"})
    cell = Cell("stand_in", ["CLK", "D", "RESET_B"], {"Q": "IQ"}, flop, [])
    driver = DriverWaveform("ramp", "driver_waveform_template", np.array([0.01, 1.5]), np.array([0.0, 0.5, 1.0]),
                            np.array([[0.0, 0.01 / 1.2, 0.01 / 0.6], [0.0, 1.25, 2.5]]))
    setting = Setting(cell=cell, netlist=str(CASES / "resistor_cell.sp"),
                      ports=["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
                      corner=Corner("tt_025C_1v80", "tt", 1.8, 25.0), thresholds=Thresholds(), driver=driver,
                      models="* the stand-in cell needs no device model")
    return setting


def setup_arc():
    arc = Arc("setup", "D", "CLK", "setup_rising", "rise_constraint", "rise", GRID, GRID, "Q", degrade=0.1)
    arc.events = (Event("D", 1, "before", "constrained"), Event("CLK", 1, "anchor", "related"))
    return arc


STATE = State((("CLK", 0), ("D", 0), ("RESET_B", 1)), 0, 0, 1, "switch")


def search(tmp_path, push, pass_fail, cold=None, warm=None, point=(1, 1), pf_offset=None, widths=None):
    """Run one search whose trials pass above the given limits."""
    setting = stand_in()
    arc = setup_arc()
    trial = spice.render((CASES / "analytic_trial").read_text(), push=spice.number(push),
                         pass_fail=spice.number(pass_fail))
    pass_fail_warm = {point: pf_offset} if pf_offset is not None else None
    deck, scripts = measure.constraint_deck(setting, arc, STATE, "", [point], warm=warm, trial=trial, cold=cold,
                                            pass_fail=pass_fail_warm, widths=widths)
    records = spice.run(tmp_path / "run", deck, scripts)
    found = measure.read_searches(records, arc, STATE, [point])[point]
    print(f"  limit {found.value * 1e12:.4f} ps, pass-fail {found.pass_fail * 1e12:.4f} ps, {found.steps} steps, "
          f"{found.doublings} doublings")
    return found


def test_stop_at_its_bound(tmp_path):
    print("a bracket of 0.2 ps times 2^14 stops after 14 halvings")
    found = search(tmp_path, 1.7e-9, 1.7e-9, cold=(0.0, STOP * 2 ** 14))
    assert found.steps == 2 + 14
    assert found.high - found.low <= STOP
    assert 0 <= found.value - 1.7e-9 <= STOP


def test_stop_just_past_its_bound(tmp_path):
    print("a bracket just over 0.2 ps times 2^14 takes one more halving")
    found = search(tmp_path, 1.7e-9, 1.7e-9, cold=(0.0, STOP * 2 ** 14 * (1 + 1e-6)))
    assert found.steps == 2 + 15
    assert found.high - found.low <= STOP


def test_count_limit_at_its_bound(tmp_path):
    print("a search that needs exactly 40 steps ends")
    found = search(tmp_path, 3.3e-9, 3.3e-9, cold=(0.0, STOP * 2 ** 38))
    assert found.steps == 40


def test_count_limit_just_past(tmp_path):
    print("a search that needs 41 steps fails")
    with pytest.raises(spice.SpiceError, match="step limit"):
        search(tmp_path, 3.3e-9, 3.3e-9, cold=(0.0, STOP * 2 ** 38 * (1 + 1e-6)))


def test_no_bracket_when_the_high_end_fails(tmp_path):
    print("a limit above the cold bracket fails the search")
    with pytest.raises(spice.SpiceError, match="high end fails"):
        search(tmp_path, 3e-9, 3e-9)


def test_no_bracket_when_the_low_end_passes(tmp_path):
    print("a limit below the cold bracket fails the search")
    with pytest.raises(spice.SpiceError, match="low end passes"):
        search(tmp_path, -2e-9, -2e-9)


@pytest.mark.parametrize("push, pass_fail", [(150e-12, 100e-12), (100e-12, 150e-12)])
def test_limits_in_both_orders(tmp_path, push, pass_fail):
    print(f"pushout limit {push * 1e12:.0f} ps, pass-fail limit {pass_fail * 1e12:.0f} ps")
    found = search(tmp_path, push, pass_fail)
    written = max(push, pass_fail)
    assert 0 <= found.value - written <= STOP
    assert 0 <= found.pass_fail - pass_fail <= measure.PASS_FAIL_STOP
    assert found.value >= found.pass_fail


def test_warm_bracket_doubles_until_it_holds(tmp_path):
    # From 533 and 527 ps, the low end moves to 530 ps less 6, 12, 24, 48, 96, 192, 384 and 768 ps,
    # and -238 ps is the first to fail
    print("a warm bracket at the floor, 400 ps above the limit, widens by doubling")
    found = search(tmp_path, 130e-12, 120e-12, warm={(1, 1): 530e-12})
    assert 0 <= found.value - 130e-12 <= STOP
    assert found.doublings == 8


def test_a_missed_estimate_doubles_and_finds_the_cold_limit(tmp_path):
    # From 135 ps the high end moves to 140, 150 and 170 ps, and 170 ps is the first to pass
    print("an estimate 21.3 ps below the limit, with a half-width of 5 ps")
    push = 151.3e-12
    cold = search(tmp_path / "cold", push, 100e-12)
    found = search(tmp_path / "warm", push, 100e-12, warm={(1, 1): 130e-12}, widths={(1, 1): 5e-12})
    assert cold.doublings == 0
    assert found.doublings == 3
    assert 0 <= found.value - push <= STOP and 0 <= cold.value - push <= STOP
    assert abs(found.value - cold.value) <= STOP
    assert found.steps < cold.steps


def test_a_bracket_that_holds_does_not_double(tmp_path):
    print("an estimate 4 ps above the limit, with a half-width of 5 ps")
    found = search(tmp_path, 151.3e-12, 100e-12, warm={(1, 1): 155.3e-12}, widths={(1, 1): 5e-12})
    assert found.doublings == 0
    assert 0 <= found.value - 151.3e-12 <= STOP


def test_the_floor_of_the_half_width():
    floor = measure.WARM_FLOOR
    print(f"a half-width is half the expected miss, and at least {floor * 1e12:g} ps")
    assert measure.half_width(2 * floor * (1 - 1e-6)) == floor
    assert measure.half_width(2 * floor * (1 + 1e-6)) == pytest.approx(floor * (1 + 1e-6), rel=1e-12)
    assert measure.half_width(2 * floor * (1 + 1e-6)) > floor
    assert measure.half_width(0.0) == floor
    with pytest.raises(MeasureError, match="no bracket"):
        measure.half_width(float("nan"))


def test_a_deck_refuses_a_half_width_below_the_floor():
    print("a warm point whose half-width lies just below the floor is refused")
    setting, arc = stand_in(), setup_arc()
    below = measure.WARM_FLOOR * (1 - 1e-6)
    with pytest.raises(MeasureError, match="below the floor"):
        measure.constraint_deck(setting, arc, STATE, "", [(1, 1)], warm={(1, 1): 0.0}, widths={(1, 1): below},
                                trial="* none")
    deck, _ = measure.constraint_deck(setting, arc, STATE, "", [(1, 1)], warm={(1, 1): 0.0}, trial="* none")
    assert f"let warm_width = {spice.number(measure.WARM_FLOOR)}" in deck


REFINED = (0.01, 0.1733, 0.5, 0.8333, 1.5)
# Limits in ps at the kit's grid points, rows on index_1 and columns on index_2
KIT_LIMITS = {(0, 0): 112.0, (0, 2): 420.0, (0, 4): 668.0,
              (2, 0): 40.0, (2, 2): 250.0, (2, 4): 600.0,
              (4, 0): -58.0, (4, 2): 150.0, (4, 4): 476.0}


def refined_arc():
    arc = setup_arc()
    arc.index_1 = arc.index_2 = REFINED
    return arc


def test_inner_points_on_the_kit_grid_come_first():
    arc = refined_arc()
    on_kit, added = characterise.inner_passes(arc, (GRID, GRID))
    print(f"{len(on_kit)} inner points on the kit's grid, then {len(added)} that the refined grid adds")
    assert on_kit == [(0, 2), (2, 0), (2, 2), (2, 4), (4, 2)]
    assert len(added) == 16 and not set(added) & set(on_kit + arc.corners())
    assert characterise.inner_passes(setup_arc(), (GRID, GRID)) == ([(0, 1), (1, 0), (1, 1), (1, 2), (2, 1)], [])


def test_an_aged_one_axis_table_splits_its_inner_points():
    arc = Arc("pulse", "CLK", "CLK", "min_pulse_width", "rise_constraint", "rise", (0.01, 0.2, 0.5, 1.5), (), "Q",
              degrade=0.1)
    print("a fresh one-axis table takes every inner point in the first pass, an aged one its kit points alone")
    assert characterise.inner_passes(arc, (GRID, ())) == ([(1, None), (2, None)], [])
    assert characterise.inner_passes(arc, (GRID, ()), split=True) == ([(2, None)], [(1, None)])
    assert characterise.kit_points(arc, (GRID, ())) == [(0, None), (2, None), (3, None)]
    print("a two-axis table splits alike either way")
    refined = refined_arc()
    assert characterise.inner_passes(refined, (GRID, GRID), split=True) == characterise.inner_passes(
        refined, (GRID, GRID))


def limit(value, pass_fail):
    return measure.Search(value=value, low=value - STOP, high=value, pass_fail=pass_fail, pass_fail_low=None,
                          reference=3e-10, steps=8, doublings=0, at_floor=False, trials=[])


def test_the_largest_corner_limit_carries_its_own_pass_fail():
    arc = setup_arc()
    first = {point: limit(100e-12, 90e-12) for point in arc.corners()}
    worse = {(0, 0): limit(104e-12, 80e-12), (1, 1): limit(500e-12, 400e-12)}
    for order in ((0, 1), (1, 0)):
        by_state = {number: (first, worse)[number] for number in order}
        print(f"states in the order {order}: the worse state holds corner (0, 0), and an inner point is no corner")
        values, pass_fail = characterise.corner_largest(arc, by_state)
        assert values == {point: 100e-12 for point in arc.corners()} | {(0, 0): 104e-12}
        assert pass_fail == {point: 90e-12 for point in arc.corners()} | {(0, 0): 80e-12}
    print("a state's own limits stand over the largest, and the corners fill in the rest")
    values, pass_fail = characterise.known_limits(arc, {0: first, 1: worse}, 0)
    assert values == {point: 100e-12 for point in arc.corners()}
    values, _ = characterise.known_limits(arc, {0: first, 1: worse}, 1)
    assert values == {point: 100e-12 for point in arc.corners()} | {(0, 0): 104e-12, (1, 1): 500e-12}


def test_the_half_width_from_the_spread_at_one_point():
    arc = refined_arc()
    values = {point: value * 1e-12 for point, value in KIT_LIMITS.items()}
    rows, columns = characterise.kit_lines(arc, (GRID, GRID))
    centres, widths = characterise.refined_estimates(arc, values, rows, columns, [(1, 3)])

    # Interpolate in the kit's cell from (0, 2) to (2, 4), and across the whole table from the corners
    u, v = (0.1733 - 0.01) / (0.5 - 0.01), (0.8333 - 0.5) / (1.5 - 0.5)
    fine = (1 - u) * (1 - v) * 420 + (1 - u) * v * 668 + u * (1 - v) * 250 + u * v * 600
    u, v = (0.1733 - 0.01) / 1.49, (0.8333 - 0.01) / 1.49
    coarse = (1 - u) * (1 - v) * 112 + (1 - u) * v * 668 + u * (1 - v) * -58 + u * v * 476
    width = max(3.0, 0.5 * abs(fine - coarse) / 2)
    print(f"centre {centres[(1, 3)] * 1e12:.3f} ps against {fine:.3f} ps by hand, corners' estimate "
          f"{coarse:.3f} ps, half-width {widths[(1, 3)] * 1e12:.3f} ps against {width:.3f} ps")
    assert width > 3.0
    assert centres[(1, 3)] == pytest.approx(fine * 1e-12, rel=1e-9)
    assert widths[(1, 3)] == pytest.approx(width * 1e-12, rel=1e-9)


def test_the_half_width_at_the_floor_where_the_kit_points_agree_with_the_corners():
    # The kit's points lie on the corners' plane but for 1 ps at the centre, so no spread reaches 12 ps
    arc = refined_arc()
    plane = {(i, j): (100 + 50 * REFINED[i] + 200 * REFINED[j]) * 1e-12 for i, j in KIT_LIMITS}
    plane[(2, 2)] += 1e-12
    rows, columns = characterise.kit_lines(arc, (GRID, GRID))
    _, widths = characterise.refined_estimates(arc, plane, rows, columns, [(1, 1), (3, 3)])
    print(f"half-widths {', '.join(f'{width * 1e12:.3f}' for width in widths.values())} ps")
    assert all(width == measure.WARM_FLOOR for width in widths.values())


@pytest.mark.parametrize("offset", [49e-12, 51e-12, -250e-12, 450e-12])
def test_a_warm_pass_fail_offset_finds_the_same_limit(tmp_path, offset):
    print(f"pass-fail limit 100 ps below a pushout limit of 150 ps, offset {offset * 1e12:.0f} ps")
    cold = search(tmp_path / "cold", 150e-12, 100e-12, warm={(1, 1): 140e-12})
    found = search(tmp_path / "warm", 150e-12, 100e-12, warm={(1, 1): 140e-12}, pf_offset=offset)
    assert 0 <= found.value - 150e-12 <= STOP
    assert found.value == cold.value
    assert 0 <= found.pass_fail - 100e-12 <= measure.PASS_FAIL_STOP
    assert found.pass_fail_low < 100e-12


def test_a_close_pass_fail_offset_saves_steps(tmp_path):
    cold = search(tmp_path / "cold", 150e-12, 0.0, warm={(1, 1): 140e-12})
    found = search(tmp_path / "warm", 150e-12, 0.0, warm={(1, 1): 140e-12}, pf_offset=cold.value - 3e-12)
    print(f"pass-fail 150 ps below the pushout limit: {cold.steps} steps cold, {found.steps} from a centre 3 ps off")
    assert found.steps < cold.steps
    assert 0 <= found.pass_fail <= measure.PASS_FAIL_STOP


# A centre 1.1 ps above the limit passes on both sides, and the trial a stop below the lower side fails.
# One 1.1 ps below it fails at its upper side, and the climb of 2 ps from there passes, which closes a
# bracket of the stop.
@pytest.mark.parametrize("miss, steps", [(0.9e-12, 2), (-0.9e-12, 2), (1.1e-12, 3), (-1.1e-12, 2)])
def test_a_pass_fail_centre_within_half_the_stop_takes_two_trials(tmp_path, miss, steps):
    # Every pushout trial of these searches lies above 130 ps, so the trials below it are the pass-fail search's
    plain = search(tmp_path / "plain", 150e-12, 100e-12, warm={(1, 1): 140e-12})
    found = search(tmp_path / "warm", 150e-12, 100e-12, warm={(1, 1): 140e-12},
                   pf_offset=plain.value - (100e-12 + miss))
    print(f"a pass-fail centre {miss * 1e12:+.1f} ps from the limit: {found.steps} steps in all")
    assert 0 <= found.pass_fail - 100e-12 <= measure.PASS_FAIL_STOP
    assert found.pass_fail_low < 100e-12
    assert found.value == plain.value
    assert len([trial for trial in found.trials if trial[0] < 130e-12]) == steps


def test_a_warm_pass_fail_search_ignores_a_failing_trial_far_below(tmp_path):
    # The pushout bracket starts at 90 and 210 ps, and its lower end does not settle, so the pass-fail
    # bracket holds a failing trial at 90 ps before the pass-fail search starts. A centre at the limit
    # must end in its two trials, 101 and 99 ps, rather than climb from 90 ps.
    arc = setup_arc()
    trial = spice.render((CASES / "analytic_trial").read_text(), push=spice.number(150e-12),
                         pass_fail=spice.number(100e-12))
    plain, _ = pushout_search(tmp_path / "plain", trial, 150e-12, width=60e-12)
    deck, scripts = measure.constraint_deck(stand_in(), arc, STATE, "", [(1, 1)], warm={(1, 1): 150e-12},
                                            trial=trial, widths={(1, 1): 60e-12},
                                            pass_fail={(1, 1): plain.value - 100e-12})
    records = spice.run(tmp_path / "warm", deck, scripts)
    found = measure.read_searches(records, arc, STATE, [(1, 1)])[(1, 1)]
    result = [record for record in records if record["record"] == "result"][0]
    after = [skew for skew, _, _ in found.trials[int(result["pushout_steps"]):]]
    print(f"  pass-fail trials at {', '.join(f'{skew * 1e12:.2f}' for skew in after)} ps")
    assert len(after) == 2
    assert 0 <= found.pass_fail - 100e-12 <= measure.PASS_FAIL_STOP


def test_a_pass_fail_centre_far_below_climbs_by_doubling(tmp_path):
    found = search(tmp_path / "warm", 150e-12, 100e-12, warm={(1, 1): 140e-12}, pf_offset=70e-12)
    below = [trial[0] for trial in found.trials if trial[0] < 130e-12]
    print(f"a centre 20 ps below the pass-fail limit: trials at {', '.join(f'{skew * 1e12:.1f}' for skew in below)} ps")
    assert 0 <= found.pass_fail - 100e-12 <= measure.PASS_FAIL_STOP
    assert found.pass_fail_low < 100e-12
    assert len(below) <= 9


# Narrowing on the margin

def pushout_search(tmp_path, trial, warm, width=measure.WARM_FLOOR):
    """One warm search by a stand-in trial; returns its Search and the steps it took to its
    pushout limit."""
    arc = setup_arc()
    deck, scripts = measure.constraint_deck(stand_in(), arc, STATE, "", [(1, 1)], warm={(1, 1): warm}, trial=trial,
                                            widths={(1, 1): width})
    records = spice.run(tmp_path / "run", deck, scripts)
    found = measure.read_searches(records, arc, STATE, [(1, 1)])[(1, 1)]
    result = [record for record in records if record["record"] == "result"][0]
    pushout = int(result["pushout_steps"])
    print(f"  limit {found.value * 1e12:.4f} ps after {pushout} pushout steps, {found.doublings} doublings")
    return found, pushout


def smooth_law(push, tau, bend):
    return spice.render((CASES / "smooth_trial").read_text(), push=spice.number(push), pass_fail="0",
                        tau=spice.number(tau), bend=spice.number(bend))


def test_a_straight_margin_ends_in_two_trials_after_the_ends(tmp_path):
    # The margin is exactly (150 ps - skew) / 3 ps, so the first trial lands 0.06 ps above the limit
    # and the second 0.06 ps below it
    print("a margin straight in the skew, from a bracket 1.3 ps off centre")
    found, pushout = pushout_search(tmp_path, smooth_law(150e-12, 3e-12, 0), 151.3e-12)
    assert pushout == 4
    assert 0 <= found.value - 150e-12 <= STOP
    assert found.high - found.low == pytest.approx(2 * measure.LEAN * STOP, rel=1e-6)


@pytest.mark.parametrize("bend", [0.1, 0.3])
def test_a_bent_margin_ends_sooner_than_halving(tmp_path, bend):
    # Halving a 6 ps bracket to the stop takes five trials after the two ends
    print(f"a margin bent by {bend} in its log")
    found, pushout = pushout_search(tmp_path, smooth_law(150e-12, 2e-12, bend), 148.1e-12)
    assert pushout < 2 + 5
    assert 0 <= found.value - 150e-12 <= STOP


def test_a_strongly_bent_margin_is_halved_at_least_every_third_trial(tmp_path):
    # Its log runs from -0.85 to 8.45 across the bracket, so each interpolation lands above the limit and
    # the search takes more trials than halving would. The guard bounds it: five halvings from 6 ps, each
    # after at most two trials that narrowed too little.
    print("a margin bent by 1.0 in its log")
    found, pushout = pushout_search(tmp_path, smooth_law(150e-12, 2e-12, 1.0), 148.1e-12)
    assert pushout <= 2 + 3 * 5
    assert 0 <= found.value - 150e-12 <= STOP


def test_a_bracket_without_a_margin_halves(tmp_path):
    print("a step in the delay gives no margin, so the bracket halves: 2 ends and 5 halvings")
    trial = spice.render((CASES / "analytic_trial").read_text(), push=spice.number(150e-12),
                         pass_fail=spice.number(100e-12))
    found, pushout = pushout_search(tmp_path, trial, 151.3e-12)
    assert pushout == 2 + 5
    assert 0 <= found.value - 150e-12 <= STOP


LOW, HIGH = 100e-12, 110e-12


@pytest.mark.parametrize("moved_high, lean", [(False, 1), (True, -1)])
def test_the_aim_leans_toward_the_end_that_lagged(moved_high, lean):
    # The margin falls from 1 to -3 across the bracket, so it crosses zero a quarter of the way up
    skew = measure.narrowing_skew(LOW, HIGH, 1.0, -3.0, moved_high, False)
    print(f"  aim {skew * 1e12:.3f} ps with the high end {'moved' if moved_high else 'lagging'}")
    assert skew == pytest.approx(102.5e-12 + lean * measure.LEAN * STOP, rel=1e-12)


@pytest.mark.parametrize("margins, edge", [((1e-3, -30.0), LOW), ((30.0, -1e-3), HIGH)])
def test_the_aim_stays_inside_the_bracket(margins, edge):
    skew = measure.narrowing_skew(LOW, HIGH, *margins, False, False)
    print(f"  margins {margins}: aim {skew * 1e12:.3f} ps")
    assert abs(skew - edge) == pytest.approx(measure.EDGE * (HIGH - LOW), rel=1e-9)


@pytest.mark.parametrize("margin_low, margin_high, halve", [
    (None, -1.0, False), (1.0, None, False), (1.0, -1.0, True), (-1.0, 1.0, False), (0.5, 0.5, False),
])
def test_the_aim_halves_without_a_falling_margin(margin_low, margin_high, halve):
    skew = measure.narrowing_skew(LOW, HIGH, margin_low, margin_high, False, halve)
    assert skew == pytest.approx((LOW + HIGH) / 2, rel=1e-12)


def judged(trials, **result):
    defaults = dict(failed=0, at_floor=0, lo=1e-12, hi=1.2e-12, nstep=len(trials) - 1, doublings=0)
    defaults.update(result)
    return measure.judge_search(defaults, trials, "a made-up search")


def trial(skew, push, pass_fail, reference=0):
    return dict(skew=skew, push_ok=push, pf_ok=pass_fail, reference=reference, ready_ok=1, delay=3e-10)


def test_judge_accepts_a_clean_search():
    print("a bracket of 0.2 ps whose high end passes is accepted")
    found = judged([trial(5e-9, 1, 1, 1), trial(1e-12, 0, 0), trial(1.2e-12, 1, 1)])
    assert found.value == 1.2e-12


@pytest.mark.parametrize("doublings", [0.5, -1, float("nan"), None, 2])
def test_judge_refuses_a_doubling_count_that_is_no_whole_count_of_its_steps(doublings):
    print(f"a doubling count of {doublings} in 2 steps is refused")
    with pytest.raises(MeasureError, match="doubling"):
        judged([trial(5e-9, 1, 1, 1), trial(1e-12, 0, 0), trial(1.2e-12, 1, 1)], doublings=doublings)


def test_judge_refuses_a_wide_bracket():
    print("a bracket wider than the stop is refused")
    with pytest.raises(MeasureError, match="wider"):
        judged([trial(5e-9, 1, 1, 1), trial(1e-12, 0, 0), trial(1.3e-12, 1, 1)], hi=1.3e-12)


def test_judge_refuses_a_search_where_no_trial_settles():
    print("a record whose trials all pass the pushout criterion without settling is refused")
    with pytest.raises(MeasureError, match="no trial settles"):
        judged([trial(5e-9, 1, 1, 1), trial(1e-12, 0, 0), trial(1.2e-12, 1, 0)])


def test_judge_refuses_a_value_on_the_failing_side():
    print("a written value below a failing pass-fail trial is refused")
    with pytest.raises(MeasureError, match="not ordered|failing side"):
        judged([trial(5e-9, 1, 1, 1), trial(1e-12, 0, 1), trial(1.2e-12, 1, 1), trial(2e-12, 1, 0)])


def test_garbled_record_fails():
    print("a value that is no number fails the reading of a log")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.records("aver trial\nskew = 1.0e-x\n")


def test_missing_record_fails():
    print("a search without its result fails")
    arc = setup_arc()
    with pytest.raises(MeasureError, match="searches"):
        measure.read_searches([{"record": "trial"}], arc, STATE, [(1, 1)])


def test_a_warm_pass_fail_trial_stays_below_the_pushout_bracket(tmp_path):
    # A removal search at tt_100C_1v80_static_1y put its warm pass-fail trial between the ends of its
    # finished pushout bracket, where it passed below the written value and the search was refused
    plain = search(tmp_path / "plain", 150e-12, 150e-12, warm={(1, 1): 140e-12})
    inside = (plain.low + plain.high) / 2
    centre = inside - measure.PASS_FAIL_WARM_WIDTH
    print(f"pushout bracket ({plain.low * 1e12:.4f}, {plain.high * 1e12:.4f}) ps; a pass-fail centre whose upper "
          f"trial would land at {inside * 1e12:.4f} ps")
    found = search(tmp_path / "warm", 150e-12, 150e-12, warm={(1, 1): 140e-12}, pf_offset=plain.value - centre)
    assert found.value == plain.value
    assert 0 <= found.pass_fail - 150e-12 <= measure.PASS_FAIL_STOP


def test_the_slowest_probed_edge_sizes_the_window():
    edges = [(0.30e-9, 0.05e-9), (0.55e-9, 0.06e-9), (0.40e-9, 0.30e-9)]
    print("the edge of the largest delay plus slew wins, in both orders")
    for order in (edges, edges[::-1]):
        assert measure.settle_window(order) == pytest.approx(measure.WINDOW_SHARE * 0.70e-9, rel=1e-12)


@pytest.mark.parametrize("edges", [[], [(0.3e-9, float("nan"))], [(0.0, 0.05e-9)], [(0.3e-9, -0.01e-9)]])
def test_no_edge_or_a_garbled_one_sizes_no_window(edges):
    print(f"probed edges {edges}")
    with pytest.raises(MeasureError):
        measure.settle_window(edges)


def test_a_floor_just_past_the_default_window_lengthens_every_trial():
    setting = stand_in()
    load = 0.02e-12
    print("a floor just below the default keeps it, so the decks stay as they were")
    setting.window_floor = measure.CONSTRAINT_WINDOW * (1 - 1e-6)
    assert setting.constraint_window() == measure.CONSTRAINT_WINDOW
    assert setting.delay_window(load) == pytest.approx(measure.DELAY_WINDOW + measure.DELAY_WINDOW_PER_FARAD * load)
    print("a floor just above it takes its place")
    setting.window_floor = measure.CONSTRAINT_WINDOW * (1 + 1e-6)
    assert setting.constraint_window() == setting.window_floor
    assert setting.delay_window(load) == pytest.approx(setting.window_floor + measure.DELAY_WINDOW_PER_FARAD * load)
    assert f"let window = {spice.number(setting.window_floor)}" in measure.constraint_deck(
        setting, setup_arc(), STATE, "", [(0, 0)])[0]


def searches_of(tmp_path, arc, points, sweep=False):
    """One deck of arc at points by the known law; returns its records and its reads."""
    setting = stand_in()
    trial = spice.render((CASES / "analytic_trial").read_text(), push=spice.number(150e-12),
                         pass_fail=spice.number(100e-12))
    if sweep:
        skews = {point: [140e-12, 160e-12] for point in points}
        deck, _ = measure.sweep_deck(setting, arc, STATE, "", skews)
        records = spice.run(tmp_path, deck, {"trial": trial})
        return records, measure.read_sweep(records, arc, skews, "a made-up sweep")
    deck, scripts = measure.constraint_deck(setting, arc, STATE, "", points, trial=trial)
    records = spice.run(tmp_path, deck, scripts)
    return records, measure.read_searches(records, arc, STATE, points)


def launched_by_d():
    arc = setup_arc()
    arc.events = (Event("D", 1, "anchor", "constrained"), Event("CLK", 1, "before", "related"))
    return arc


@pytest.mark.parametrize("sweep", [False, True])
@pytest.mark.parametrize("make, sharing, apart", [
    (setup_arc, [(1, 0), (1, 2)], [(0, 1), (2, 1)]),
    (launched_by_d, [(0, 1), (2, 1)], [(1, 0), (1, 2)]),
])
def test_points_of_one_launching_slew_share_one_reference(tmp_path, make, sharing, apart, sweep):
    arc = make()
    pin = next(event.pin for event in arc.events if event.place == "anchor")
    for points, references in ((sharing, 1), (apart, 2)):
        records, found = searches_of(tmp_path / f"{points[1]}", arc, points, sweep)
        taken = sum(1 for record in records if record["record"] == "trial" and record["reference"])
        print(f"{pin} launches; {'a sweep' if sweep else 'searches'} at {points}: {taken} reference trials")
        assert taken == references
        if not sweep:
            assert all(search.reference == 300e-12 for search in found.values())
            assert all(0 <= search.value - 150e-12 <= STOP for search in found.values())
        else:
            assert all(pairs == [(140e-12, False), (160e-12, True)] for pairs in found.values())


def test_a_pulse_width_takes_a_reference_at_every_point():
    arc = Arc("pulse", "CLK", "CLK", "min_pulse_width", "rise_constraint", "rise", GRID, (), "Q")
    print("a pulse width's points never share a reference")
    assert measure.shared_references(arc, [(0, None), (1, None), (2, None)]) == [False] * 3


def shared_search(**result):
    return dict(failed=0, at_floor=0, lo=1e-12, hi=1.2e-12, nstep=2, doublings=0, dref=3e-10, shared_reference=1) | result


def test_judge_takes_the_shared_reference():
    print("a point that takes the reference of the point before has no reference trial of its own")
    found = measure.judge_search(shared_search(), [trial(1e-12, 0, 0), trial(1.2e-12, 1, 1)], "a made-up search",
                                 shared=3e-10)
    assert found.reference == 3e-10
    print("its result line, printed to six digits, may round the shared reference")
    found = measure.judge_search(shared_search(dref=3.47367e-10), [trial(1e-12, 0, 0), trial(1.2e-12, 1, 1)],
                                 "a made-up search", shared=3.473666665e-10)
    assert found.reference == 3.473666665e-10


@pytest.mark.parametrize("result, trials, shared, message", [
    ({}, [trial(5e-9, 1, 1, 1), trial(1e-12, 0, 0), trial(1.2e-12, 1, 1)], 3e-10, "reference trials"),
    ({"dref": 3e-10 * (1 + 2 * measure.RESULT_PRECISION)}, [trial(1e-12, 0, 0), trial(1.2e-12, 1, 1)], 3e-10,
     "reference delay"),
    ({}, [trial(1e-12, 0, 0), trial(1.2e-12, 1, 1)], None, "against its plan"),
    ({"shared_reference": 0}, [trial(5e-9, 1, 1, 1), trial(1e-12, 0, 0), trial(1.2e-12, 1, 1)], 3e-10,
     "against its plan"),
])
def test_judge_refuses_a_reference_against_its_plan(result, trials, shared, message):
    print(f"a search that fails with '{message}'")
    fields = shared_search(**result)
    with pytest.raises(MeasureError, match=message):
        measure.judge_search(fields, trials, "a made-up search", shared=shared)
