"""The in-deck bisection, driven by a trial of known law"""

import numpy as np
import pytest

from aver import measure, spice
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


def search(tmp_path, push, pass_fail, cold=None, warm=None, point=(1, 1), pf_centre=None):
    """Run one search whose trials pass above the given limits."""
    setting = stand_in()
    arc = setup_arc()
    trial = spice.render((CASES / "analytic_trial").read_text(), push=spice.number(push),
                         pass_fail=spice.number(pass_fail))
    pass_fail_warm = {point: pf_centre} if pf_centre is not None else None
    deck, scripts = measure.constraint_deck(setting, arc, STATE, "", [point], warm=warm, trial=trial, cold=cold,
                                            pass_fail=pass_fail_warm)
    records = spice.run(tmp_path / "run", deck, scripts)
    found = measure.read_searches(records, arc, STATE, [point])[point]
    print(f"  limit {found.value * 1e12:.4f} ps, pass-fail {found.pass_fail * 1e12:.4f} ps, {found.steps} steps")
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
    print("a warm bracket 400 ps off the limit widens by doubling")
    found = search(tmp_path, 130e-12, 120e-12, warm={(1, 1): 530e-12})
    assert 0 <= found.value - 130e-12 <= STOP
    assert found.steps < 20


@pytest.mark.parametrize("centre", [101e-12, 99e-12, 400e-12, -300e-12])
def test_a_warm_pass_fail_centre_finds_the_same_limit(tmp_path, centre):
    print(f"pass-fail limit 100 ps below a pushout limit of 150 ps, centre {centre * 1e12:.0f} ps")
    cold = search(tmp_path / "cold", 150e-12, 100e-12, warm={(1, 1): 140e-12})
    found = search(tmp_path / "warm", 150e-12, 100e-12, warm={(1, 1): 140e-12}, pf_centre=centre)
    assert 0 <= found.value - 150e-12 <= STOP
    assert found.value == cold.value
    assert 0 <= found.pass_fail - 100e-12 <= measure.PASS_FAIL_STOP
    assert found.pass_fail_low < 100e-12


def test_a_close_pass_fail_centre_saves_steps(tmp_path):
    cold = search(tmp_path / "cold", 150e-12, 0.0, warm={(1, 1): 140e-12})
    found = search(tmp_path / "warm", 150e-12, 0.0, warm={(1, 1): 140e-12}, pf_centre=3e-12)
    print(f"pass-fail 150 ps below the pushout limit: {cold.steps} steps cold, {found.steps} from a centre 3 ps off")
    assert found.steps < cold.steps
    assert 0 <= found.pass_fail <= measure.PASS_FAIL_STOP


def judged(trials, **result):
    defaults = dict(failed=0, at_floor=0, lo=1e-12, hi=1.2e-12, nstep=len(trials) - 1)
    defaults.update(result)
    return measure.judge_search(defaults, trials, "a made-up search")


def trial(skew, push, pass_fail, reference=0):
    return dict(skew=skew, push_ok=push, pf_ok=pass_fail, reference=reference, ready_ok=1, delay=3e-10)


def test_judge_accepts_a_clean_search():
    print("a bracket of 0.2 ps whose high end passes is accepted")
    found = judged([trial(5e-9, 1, 1, 1), trial(1e-12, 0, 0), trial(1.2e-12, 1, 1)])
    assert found.value == 1.2e-12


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
