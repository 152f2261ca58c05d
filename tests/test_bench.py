"""The search with one deck per step, driven by trials of known law"""

import math

import pytest

from aver import bench, measure, spice
from aver.bench import BenchError, Step

from conftest import CASES
from test_search import STATE, setup_arc, stand_in

STOP = measure.STOP
DREF = 300e-12


def law(push, pass_fail):
    """A trial that passes the pushout criterion from push up and settles from pass_fail up."""
    def trial(step):
        settled = step.skew >= pass_fail
        delay = DREF if step.reference or step.skew >= push else 400e-12
        passed = settled and (step.reference or delay <= step.dref * 1.1)
        return {"record": "trial", "point": 4, "nstep": step.nstep, "reference": int(step.reference),
                "skew": step.skew, "delay": delay, "slew": 0, "glitch": 0, "qend": settled, "ready_ok": 1,
                "push_ok": int(passed), "pf_ok": int(settled)}
    return trial


def searched(trial, low=measure.COLD_LOW, high=measure.COLD_HIGH, limit=measure.STEP_LIMIT):
    """One bisection whose trials a function gives, judged as the in-deck search is."""
    run = lambda asked: {key: trial(step) for key, step in asked.items()}
    result, trials = bench.drive({"point": bench.bisection(low, high, limit=limit)}, run)["point"]
    found = measure.judge_search(result, trials, "a made-up search", limit=limit)
    print(f"  limit {found.value * 1e12:.4f} ps, pass-fail {found.pass_fail * 1e12:.4f} ps, {found.steps} steps")
    return found


@pytest.mark.parametrize("push, pass_fail", [(123.4e-12, 100e-12), (100e-12, 123.4e-12), (-80e-12, -80e-12)])
def test_the_bisection_finds_a_known_limit(push, pass_fail):
    print(f"pushout limit {push * 1e12:.1f} ps, pass-fail limit {pass_fail * 1e12:.1f} ps, from the cold bracket")
    found = searched(law(push, pass_fail))
    written = max(push, pass_fail)
    assert 0 <= found.value - written <= STOP
    assert found.high - found.low <= STOP
    assert 0 <= found.pass_fail - pass_fail <= measure.PASS_FAIL_STOP
    assert found.reference == DREF
    # the cold bracket of 4 ns halves 15 times to 0.2 ps, after its two ends
    assert found.steps >= 2 + 15


def test_the_bisection_asks_the_trials_of_the_search_script():
    print("the first trials are the reference at 5 ns, the high end, the low end and the middle")
    asked = []

    def trial(step):
        asked.append(step)
        return law(123.4e-12, 100e-12)(step)

    searched(trial)
    assert asked[0] == Step(measure.REFERENCE_SKEW, True, 0, 0.0)
    assert [step.skew for step in asked[1:4]] == [measure.COLD_HIGH, measure.COLD_LOW,
                                                  (measure.COLD_LOW + measure.COLD_HIGH) / 2]
    assert [step.nstep for step in asked[1:]] == list(range(len(asked) - 1))
    assert all(step.dref == DREF and not step.reference for step in asked[1:])


def test_a_failing_reference_fails():
    def trial(step):
        found = law(100e-12, 100e-12)(step)
        return dict(found, push_ok=0) if step.reference else found

    with pytest.raises(BenchError, match="reference trial fails"):
        searched(trial)


def test_no_bracket_when_the_high_end_fails():
    print("a limit above the cold bracket fails the search")
    with pytest.raises(BenchError, match="high end fails"):
        searched(law(3e-9, 3e-9))


def test_no_bracket_when_the_low_end_passes():
    print("a limit below the cold bracket fails the search")
    with pytest.raises(BenchError, match="low end passes"):
        searched(law(-2e-9, -2e-9))


def test_the_step_limit_at_its_bound():
    print("a search that needs exactly 40 steps ends")
    assert searched(law(3.3e-9, 3.3e-9), 0.0, STOP * 2 ** 38).steps == 40


def test_the_step_limit_just_past_its_bound():
    print("a search that needs 41 steps fails")
    with pytest.raises(BenchError, match="step limit"):
        searched(law(3.3e-9, 3.3e-9), 0.0, STOP * 2 ** 38 * (1 + 1e-6))


def test_the_pass_fail_search_at_the_step_limit():
    print("a pass-fail search that runs out of steps fails")
    with pytest.raises(BenchError, match="pass-fail"):
        searched(law(123.4e-12, 100e-12), limit=18)


STEP = Step(50e-12, False, 3, DREF)


def record(**changed):
    found = {"record": "trial", "point": 4, "nstep": 3, "reference": 0, "skew": 50e-12, "delay": DREF,
             "slew": 0, "glitch": 0, "qend": 1.8, "ready_ok": 1, "push_ok": 1, "pf_ok": 1}
    found.update(changed)
    return [{"record": "done"}, found]


def test_a_clean_record_is_read():
    found = bench.read_step(record(skew=50.0000000001e-12), STEP, "a step")
    assert found["skew"] == STEP.skew and found["push_ok"] == 1


@pytest.mark.parametrize("records, message", [
    ([], "0 trial records"),
    ([{"record": "done"}], "0 trial records"),
    (record() + record(), "2 trial records"),
    ([{key: value for key, value in record()[1].items() if key != "push_ok"}], "lacks push_ok"),
    (record(delay=math.nan), "no usable delay"),
    (record(pf_ok=0.5), "no usable pf_ok"),
    (record(skew=60e-12), "another trial"),
    (record(nstep=4), "another trial"),
    (record(reference=1), "another trial"),
    (record(ready_ok=0), "did not start"),
])
def test_a_missing_or_garbled_record_fails(records, message):
    with pytest.raises(BenchError, match=message):
        bench.read_step(records, STEP, "a step")


def test_a_garbled_log_line_fails():
    print("a value that is no number fails when the log is read")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        bench.read_step(spice.records("aver trial\npush_ok = yes\n"), STEP, "a step")


def test_searches_side_by_side_end_apart():
    print("two searches run in rounds; the shorter one ends first and a missing trial fails")
    rounds = []

    def run(asked):
        rounds.append(sorted(asked))
        return {key: law(100e-12, 100e-12)(step) for key, step in asked.items()}

    found = bench.drive({"wide": bench.bisection(-1.5e-9, 2.5e-9), "narrow": bench.bisection(0.0, 0.2e-9)}, run)
    assert set(found) == {"wide", "narrow"}
    assert len(found["narrow"][1]) < len(found["wide"][1]) == len(rounds)
    assert rounds[-1] == ["wide"]
    with pytest.raises(BenchError, match="no trial record for narrow"):
        bench.drive({"wide": bench.bisection(-1.5e-9, 2.5e-9), "narrow": bench.bisection(0.0, 0.2e-9)},
                    lambda asked: {"wide": law(100e-12, 100e-12)(asked["wide"])})


def found_at(value):
    return bench.Found(measure.Search(value, value - STOP, value, value, None, DREF, 17, False, []), 1, 1.0)


def test_limits_that_differ_by_the_stop_agree_and_just_past_do_not():
    deck = {"a": found_at(100e-12)}
    assert bench.disagreements(deck, {"a": found_at(100e-12 + STOP)}) == []
    assert bench.disagreements(deck, {"a": found_at(100e-12 - STOP * 1.01)}) == ["a"]
    with pytest.raises(BenchError, match="same points"):
        bench.disagreements(deck, {"b": found_at(100e-12)})


def test_same_trials_to_the_digits_of_a_log():
    first = found_at(100e-12).search
    first.trials = [(1.23456789012345e-10, True, True), (-1.5e-9, False, False)]
    second = found_at(100e-12).search
    second.trials = [(1.23456789012e-10, True, True), (-1.5e-9, False, False)]
    assert bench.same_trials(first, second)
    second.trials = [(1.23456789012e-10, True, True), (-1.5e-9, False, True)]
    assert not bench.same_trials(first, second)
    second.trials = [(1.23456789012e-10, True, True)]
    assert not bench.same_trials(first, second)


def test_the_per_step_search_refuses_a_pulse_width(tmp_path):
    arc = setup_arc()
    arc.kind = "pulse"
    with pytest.raises(BenchError, match="pulse"):
        bench.per_step(stand_in(), [bench.Plan(arc, STATE, (1, None), "")], tmp_path)


@pytest.mark.parametrize("push, pass_fail", [(150e-12, 100e-12), (100e-12, 150e-12)])
def test_both_methods_give_one_limit_on_a_trial_of_known_law(tmp_path, push, pass_fail):
    # ngspice runs the stand-in trial of the search tests, with no transient and no model
    print(f"pushout limit {push * 1e12:.0f} ps, pass-fail limit {pass_fail * 1e12:.0f} ps, both methods")
    trial = spice.render((CASES / "analytic_trial").read_text(), push=spice.number(push),
                         pass_fail=spice.number(pass_fail))
    plans = [bench.Plan(setup_arc(), STATE, (1, 1), "", trial)]
    setting = stand_in()
    deck = bench.in_deck(setting, plans, tmp_path / "in_deck")[plans[0].key]
    step = bench.per_step(setting, plans, tmp_path / "per_step")[plans[0].key]
    print(f"  in-deck {deck.search.value * 1e12:.4f} ps in {deck.search.steps} steps, "
          f"per-step {step.search.value * 1e12:.4f} ps in {step.search.steps} steps and {step.runs} runs")
    # the in-deck search's values come from its log, printed to 12 digits
    assert step.search.value == pytest.approx(deck.search.value, rel=1e-9)
    assert step.search.pass_fail == pytest.approx(deck.search.pass_fail, rel=1e-9)
    assert bench.same_trials(deck.search, step.search)
    assert step.runs == step.search.steps + 1 and deck.runs == 1
    assert deck.core_seconds > 0 and step.core_seconds > 0
    assert bench.disagreements({"a": deck}, {"a": step}) == []
