"""The bend search of pulse-width tables, driven by a trial of known law"""

import numpy as np
import pytest

from aver import measure, spice
from aver.characterise import CharacteriseError, insert_slew, widest
from aver.kit import DriverWaveform
from aver.measure import MeasureError
from aver.plan import Arc, Event, State

from conftest import CASES
from test_search import stand_in

GRID = (0.01, 0.5, 1.5)
STATE = State((("CLK", 0), ("D", 1), ("RESET_B", 1)), 0, 0, 1, "switch")


def pulse_arc(index_1=GRID):
    arc = Arc("pulse", "CLK", "CLK", "min_pulse_width", "rise_constraint", "rise", index_1, (), "Q", degrade=0.1)
    arc.events = (Event("CLK", 1, "anchor", "constrained"), Event("CLK", 0, "after", "constrained"))
    return arc


def bend(tmp_path, limit_seconds, limit=measure.STEP_LIMIT, low=0.01, high=1.5):
    """Run one bend search whose floor trials pass from a pulse of limit_seconds up."""
    setting = stand_in()
    arc = pulse_arc()
    trial = spice.render((CASES / "analytic_trial").read_text(), push=spice.number(limit_seconds),
                         pass_fail=spice.number(limit_seconds))
    deck, scripts = measure.bend_deck(setting, arc, STATE, "", low, high, trial=trial, limit=limit)
    records = spice.run(tmp_path / "run", deck, scripts)
    found = measure.read_bend(records, arc, STATE, setting, low, high, limit=limit)
    print(f"  bend at {found.slew:.4f} ns after {found.steps} steps")
    return found


def test_bend_lies_within_its_stop(tmp_path):
    # the stand-in's full ramp is slew / 0.6, so a 300.05 ps floor is reached at 180.03 ps of slew
    print("a cell that works from a 300.05 ps pulse reaches its floor at a slew of 0.18003 ns")
    found = bend(tmp_path, 300.05e-12)
    assert 0 < found.slew - 0.18003 <= 0.0002
    assert found.low < 0.18003
    assert found.steps == 13


def test_bend_at_its_step_limit(tmp_path):
    print("a bend search that needs exactly its 13 steps ends")
    assert bend(tmp_path, 300.05e-12, limit=13).steps == 13


def test_bend_just_past_its_step_limit(tmp_path):
    print("a bend search with one step fewer than it needs fails")
    with pytest.raises(spice.SpiceError, match="step limit"):
        bend(tmp_path, 300.05e-12, limit=12)


def floor_trial(skew, passed, reference=0):
    return dict(record="trial", skew=skew, push_ok=passed, pf_ok=passed, reference=reference, ready_ok=1)


def read(trials, **result):
    values = dict(record="bend", failed=0, k_low=1799, k_high=1801, nstep=len(trials) // 2)
    values.update(result)
    return measure.read_bend(trials + [values], pulse_arc(), STATE, stand_in(), 0.01, 1.5)


def pair(skew, passed):
    return [floor_trial(5e-9, 1, reference=1), floor_trial(skew, passed)]


def test_reader_accepts_a_clean_bend():
    print("a 0.2 ps bracket with failing trials below and passing ones above is accepted")
    found = read(pair(1.2e-9, 1) + pair(0.29e-9, 0) + pair(0.3002e-9, 1))
    assert found.slew == pytest.approx(0.1801)


def test_reader_refuses_a_wide_bracket():
    print("a bracket of 0.3 ps is refused")
    with pytest.raises(MeasureError, match="does not hold"):
        read(pair(0.3002e-9, 1), k_low=1798)


def test_reader_refuses_unordered_trials():
    print("a failing floor trial above a passing one is refused")
    with pytest.raises(MeasureError, match="either side"):
        read(pair(0.28e-9, 1) + pair(0.29e-9, 0))


def test_reader_refuses_a_missing_result():
    print("a bend search without its result fails")
    with pytest.raises(MeasureError, match="0 results"):
        measure.read_bend(pair(0.3e-9, 1), pulse_arc(), STATE, stand_in(), 0.01, 1.5)


def test_reader_refuses_a_failed_reference():
    print("a reference pulse that fails is refused")
    trials = [floor_trial(5e-9, 0, reference=1), floor_trial(0.3e-9, 1)]
    with pytest.raises(MeasureError, match="reference"):
        read(trials)


@pytest.mark.parametrize("order", [1, -1])
def test_the_widest_bend_of_a_table_wins(order):
    clock, reset = pulse_arc(), pulse_arc()
    reset.pin = reset.related = "RESET_B"
    bends = [(clock, 0.1048), (clock, 0.0883), (reset, 0.2907), (reset, 0.1972)][::order]
    print(f"bends of two tables in {'given' if order == 1 else 'reversed'} order")
    found = {arc.name: slew for arc, slew in widest(bends)}
    assert found == {clock.name: 0.1048, reset.name: 0.2907}


def test_a_bend_moves_the_later_points():
    arc = pulse_arc()
    searched = {0: {(0, None): "first", (1, None): "middle", (2, None): "last"}}
    print("a bend at 0.2 ns becomes the second point, and the others move along")
    assert insert_slew(arc, 0.2, [searched]) == (1, None)
    assert arc.index_1 == (0.01, 0.2, 0.5, 1.5)
    assert searched == {0: {(0, None): "first", (2, None): "middle", (3, None): "last"}}
    print("a bend on a grid point adds nothing")
    assert insert_slew(arc, 0.5, [searched]) is None
    assert arc.index_1 == (0.01, 0.2, 0.5, 1.5)


def test_a_bend_on_a_two_axis_table_fails():
    arc = pulse_arc()
    arc.index_2 = GRID
    with pytest.raises(CharacteriseError, match="one-axis"):
        insert_slew(arc, 0.2, [])


def test_a_bent_floor_fails():
    setting = stand_in()
    print("a driver whose full ramp is not a straight line in slew fails the bend search")
    setting.driver = DriverWaveform("ramp", "driver_waveform_template", np.array([0.01, 0.5, 1.5]),
                                    np.array([0.0, 0.5, 1.0]),
                                    np.array([[0.0, 0.01 / 1.2, 0.01 / 0.6], [0.0, 0.5, 1.0], [0.0, 1.25, 2.5]]))
    with pytest.raises(MeasureError, match="straight line"):
        measure.floor_line(setting, pulse_arc())


def test_a_slew_off_the_grain_fails():
    print("a table slew that is no whole count of 0.1 ps grains fails")
    with pytest.raises(MeasureError, match="grain"):
        measure.grains(stand_in(), 0.01005, "a made-up table")
