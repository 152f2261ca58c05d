"""The search with one deck per step, driven by trials of known law"""

import json
import math

import pytest

from aver import bench, measure, project, spice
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
                "push_ok": int(passed), "pf_ok": int(settled), "margin": 0, "margin_ok": 0}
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
             "slew": 0, "glitch": 0, "qend": 1.8, "ready_ok": 1, "push_ok": 1, "pf_ok": 1, "margin": -0.5,
             "margin_ok": 1}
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
    (record(margin=math.inf), "no usable margin"),
    (record(margin_ok=2), "no usable margin_ok"),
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
    return bench.Found(measure.Search(value, value - STOP, value, value, None, DREF, 17, 0, False, []), 1, 1.0)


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


@pytest.mark.parametrize("push, pass_fail, law", [
    (150e-12, 100e-12, "step"), (100e-12, 150e-12, "step"), (151.37e-12, 100e-12, "smooth"),
])
def test_both_methods_give_one_limit_on_a_trial_of_known_law(tmp_path, push, pass_fail, law):
    # ngspice runs the stand-in trials of the search tests, with no transient and no model. The smooth
    # law gives a margin, so both searches interpolate, and the per-step one reads it from the log.
    print(f"pushout limit {push * 1e12:.2f} ps, pass-fail limit {pass_fail * 1e12:.0f} ps, {law} law, both methods")
    if law == "step":
        trial = spice.render((CASES / "analytic_trial").read_text(), push=spice.number(push),
                             pass_fail=spice.number(pass_fail))
    else:
        trial = spice.render((CASES / "smooth_trial").read_text(), push=spice.number(push),
                             pass_fail=spice.number(pass_fail), tau=spice.number(20e-12), bend="0.3")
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


# The CI sample's records

CORNER = next(iter(project.SAMPLE))
CELL = project.SAMPLE[CORNER][0]
AGED_CORNER = next(corner for corner in project.SAMPLE if project.is_aged(corner))


def searched_records(transients, pushout, doublings, warm):
    """The records of one search: its trials, the reference first, and its result."""
    trials = [{"record": "trial", "reference": 1}] + [{"record": "trial", "reference": 0}] * (transients - 1)
    return trials + [{"record": "result", "nstep": transients - 1, "pushout_steps": pushout - 1,
                      "doublings": doublings, "warm": warm}]


def checked_records(points):
    return [{"record": "trial", "reference": reference, "point": point} for point in range(points)
            for reference in (1, 0)]


def shared_records(transients, pushout, doublings, warm):
    """The records of one search that takes the reference of the point before: its steps alone."""
    return ([{"record": "trial", "reference": 0}] * transients
            + [{"record": "result", "nstep": transients, "pushout_steps": pushout, "doublings": doublings,
                "warm": warm, "shared_reference": 1}])


def job(folder, records, seconds=1.0, peak=40 * 2 ** 20):
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps({"key": "made up", "records": records, "seconds": seconds,
                                                    "peak_bytes": peak}))


def sample_runs(runs, corner_searches, inner_searches):
    """A run folder of the CI sample's first library with every kind of job, and jobs that are no search."""
    cell = runs / CORNER / CELL
    job(cell / "setup.s0.corners", sum((searched_records(*search, 0) for search in corner_searches), []))
    job(cell / "setup.s0.kit.inner", sum((searched_records(*search, 1) for search in inner_searches), []))
    job(cell / "setup.s1.check", checked_records(4))
    job(cell / "setup.s1.worse", searched_records(12, 9, 3, 1))
    job(cell / "states", [{"record": "state"}] * 6)
    gate = runs / bench.UNSEEN / CORNER / CELL
    job(gate / "setup.s0.corners", searched_records(8, 6, 1, 1) + searched_records(10, 8, 2, 1))
    job(gate / "setup.s1.check", checked_records(2))
    job(runs / "refine" / CORNER / CELL / "round_1" / "setup.s0.corners", searched_records(30, 20, 0, 0))
    aged = runs / AGED_CORNER / CELL
    job(aged / "setup.s0.corners", searched_records(13, 11, 0, 1))
    job(aged / "setup.s0.kit.inner", searched_records(12, 10, 1, 1))
    job(aged / "setup.s0.refined.inner", searched_records(7, 5, 0, 1))


# (transients, up to the pushout limit, doublings) of each search
FEW = [(9, 7, 1), (11, 9, 2)]
MANY = [(20, 16, 0)]


@pytest.mark.parametrize("corner_searches, inner_searches", [(MANY, FEW), (FEW, MANY)])
def test_the_searches_are_counted_by_kind(tmp_path, corner_searches, inner_searches):
    print(f"corner searches {corner_searches}, inner searches {inner_searches}")
    sample_runs(tmp_path, corner_searches, inner_searches)
    tallies, starts = bench.search_costs(tmp_path)
    for kind, tally in tallies.items():
        print(f"  {kind}: {tally}")
    assert tallies["corner"] == bench.Tally(jobs=1, points=len(corner_searches), searches=len(corner_searches),
                                            transients=sum(search[0] for search in corner_searches),
                                            doublings=sum(search[2] for search in corner_searches))
    assert tallies["inner"] == bench.Tally(jobs=2, points=len(inner_searches) + 1, searches=len(inner_searches) + 1,
                                           transients=sum(search[0] for search in inner_searches) + 7,
                                           doublings=sum(search[2] for search in inner_searches))
    assert tallies["aged"] == bench.Tally(jobs=2, points=2, searches=2, transients=13 + 12, doublings=1)
    assert starts[("aged", True)].pushout == 11 + 10
    assert starts[("corner", False)].pushout == sum(search[1] for search in corner_searches)
    assert starts[("inner", True)].pass_fail == sum(search[0] - search[1] for search in inner_searches) + 7 - 5
    assert tallies["other"] == bench.Tally(jobs=2, points=4, searches=1, transients=8 + 12, doublings=3)
    assert tallies["unseen"] == bench.Tally(jobs=1, points=2, searches=2, transients=18, doublings=3)
    assert tallies["unseen other"] == bench.Tally(jobs=1, points=2, searches=0, transients=4, doublings=0)


@pytest.mark.parametrize("change, message", [
    ({"doublings": 1.5}, "not a whole number"),
    ({"pushout_steps": None}, "not a whole number"),
    ({"nstep": 7}, "transients for 7 steps"),
    ({"doublings": 15}, "with 15 doublings"),
])
def test_a_garbled_search_record_fails(tmp_path, change, message):
    sample_runs(tmp_path, MANY, FEW)
    path = tmp_path / CORNER / CELL / "setup.s0.corners" / "result.json"
    saved = json.loads(path.read_text())
    saved["records"][-1].update(change)
    path.write_text(json.dumps(saved))
    print(f"a corner search whose result holds {change} fails")
    with pytest.raises(BenchError, match=message):
        bench.search_costs(tmp_path)


@pytest.mark.parametrize("corner, name, kind", [
    (CORNER, "setup.s0.kit.inner", "inner"), (AGED_CORNER, "setup.s0.corners", "aged"),
])
def test_a_kind_without_a_job_fails(tmp_path, corner, name, kind):
    sample_runs(tmp_path, MANY, FEW)
    (tmp_path / corner / CELL / name / "result.json").unlink()
    if kind == "inner":
        (tmp_path / AGED_CORNER / CELL / "setup.s0.refined.inner" / "result.json").unlink()
    else:
        (tmp_path / AGED_CORNER / CELL / "setup.s0.kit.inner" / "result.json").unlink()
    print(f"a run folder without {kind} searches fails")
    with pytest.raises(BenchError, match=f"no point of {kind}"):
        bench.search_costs(tmp_path)


TIMES = "tests\t1500\nsample\t1380\ncheck\t240\nsignoff\t60\n"


def test_the_ci_times_are_read(tmp_path):
    path = tmp_path / "ci_times.tsv"
    path.write_text(TIMES)
    assert bench.read_ci_times(path) == {"tests": 1500, "sample": 1380, "check": 240, "signoff": 60}


def test_missing_ci_times_fail(tmp_path):
    print("a CI budget without build/ci_times.tsv fails")
    with pytest.raises(BenchError, match="missing"):
        bench.read_ci_times(tmp_path / "ci_times.tsv")


@pytest.mark.parametrize("text, message", [
    (TIMES.replace("tests\t1500", "tests 1500"), "line 1"),
    (TIMES.replace("1380", "1380.5"), "line 2"),
    (TIMES.replace("240", "-240"), "line 3"),
    (TIMES.replace("signoff", "sign-off"), "line 4"),
    (TIMES + "\n", "line 5"),
    (TIMES + "check\t20\n", "stands twice"),
    (TIMES.replace("check\t240\n", ""), "lacks the stage check"),
    ("", "lacks the stage tests"),
])
def test_garbled_ci_times_fail(tmp_path, text, message):
    path = tmp_path / "ci_times.tsv"
    path.write_text(text)
    print(f"a garbled build/ci_times.tsv fails: {text!r}")
    with pytest.raises(BenchError, match=message):
        bench.read_ci_times(path)


def sample_root(root):
    """A project root with the records of a whole CI sample, the plain library left out."""
    runs = root / "build" / "runs"
    sample_runs(runs, MANY, FEW)
    for corner, cells, plain in project.judged_libraries(project.SAMPLE, project.selected_plain(project.SAMPLE)):
        record = project.library_path(root, corner, plain).with_suffix(".json")
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(json.dumps({"corner": corner, "run": "commit made up", "left_out": ["a bound"] if plain else [],
                                      "cells": [{"cell": cell, "core_seconds": 690.0} for cell in cells]}))
        for cell in cells:
            if not plain:
                job(runs / bench.UNSEEN / corner / cell / "states", [], seconds=15.0)
    (root / bench.CI_TIMES).write_text(TIMES)


def test_the_ci_budget_from_the_sample_records(tmp_path):
    sample_root(tmp_path)
    text = bench.sample_report(tmp_path)
    print(text)
    libraries = len(project.judged_libraries(project.SAMPLE, project.selected_plain(project.SAMPLE)))
    assert text.count(f"| {CELL} | 11.5 | 15 |") == libraries
    assert "| not run, since the study left the library out |" in text
    assert "| CI | the longer of tests and sample, then check and signoff | 30.0 |" in text
    assert "within it" in text
    assert "peaked at 40.0 MB of resident memory against a budget of 100 MB a worker, which is within it" in text


MB = 2 ** 20


@pytest.mark.parametrize("peaks", [(30 * MB, 100 * MB + 1), (100 * MB + 1, 30 * MB)])
def test_the_largest_run_of_the_sample_sets_the_peak(tmp_path, peaks):
    sample_runs(tmp_path, MANY, FEW)
    cell = tmp_path / CORNER / CELL
    for name, peak in zip(("first", "second"), peaks):
        job(cell / f"setup.s0.{name}", [], peak=peak)
    job(tmp_path / "refine" / CORNER / CELL / "round_2" / "larger", [], peak=500 * MB)
    peak, folder = bench.peak_memory(tmp_path)
    print(f"peaks {[value / MB for value in peaks]} MB: the largest is {peak / MB:.6f} MB in {folder.name}")
    assert peak == 100 * MB + 1 and folder.name == f"setup.s0.{('first', 'second')[peaks.index(peak)]}"


@pytest.mark.parametrize("peak, message", [(None, "no peak memory"), (0, "no peak memory in bytes"),
                                           (1.5, "no peak memory in bytes"), (True, "no peak memory in bytes")])
def test_a_missing_or_garbled_peak_fails(tmp_path, peak, message):
    sample_runs(tmp_path, MANY, FEW)
    path = tmp_path / CORNER / CELL / "setup.s0.corners" / "result.json"
    saved = json.loads(path.read_text())
    if peak is None:
        del saved["peak_bytes"]
    else:
        saved["peak_bytes"] = peak
    path.write_text(json.dumps(saved))
    print(f"a job whose peak memory is {peak!r} fails")
    with pytest.raises(BenchError, match=message):
        bench.peak_memory(tmp_path)


@pytest.mark.parametrize("missing, message", [("record", "is missing"), ("gate", "holds no job"),
                                              ("times", "ci_times.tsv is missing")])
def test_the_ci_budget_fails_without_an_input(tmp_path, missing, message):
    sample_root(tmp_path)
    corner = list(project.SAMPLE)[-1]
    cell = project.SAMPLE[corner][0]
    path = {"record": project.library_path(tmp_path, corner).with_suffix(".json"),
            "gate": tmp_path / "build" / "runs" / bench.UNSEEN / corner / cell / "states" / "result.json",
            "times": tmp_path / bench.CI_TIMES}[missing]
    path.unlink()
    print(f"the CI budget without {path.relative_to(tmp_path)} fails")
    with pytest.raises(BenchError, match=message):
        bench.sample_report(tmp_path)


def test_each_part_of_the_report_keeps_the_other(tmp_path):
    path = tmp_path / bench.REPORT
    path.parent.mkdir()
    path.write_text("# Benchmark of one cell at one corner\n\nMade by `make bench`.\n\n## One cell at one corner\n")
    print("the CI sample's part goes after the bench's part of an older report, and a new bench part keeps it")
    bench.splice(tmp_path, sample_part=f"{bench.SAMPLE_HEADING}\n\nfirst\n")
    bench.splice(tmp_path, sample_part=f"{bench.SAMPLE_HEADING}\n\nsecond\n")
    text = path.read_text()
    assert text.startswith(f"{bench.TITLE}\n\n{bench.INTRO}\n\nMade by `make bench`.")
    assert "second" in text and "first" not in text
    bench.splice(tmp_path, bench_part="## One cell at one corner\n\nagain\n")
    text = path.read_text()
    assert "again" in text and "Made by" not in text and text.endswith("second\n")
    assert text.count(bench.INTRO) == 1


def test_a_shared_reference_is_counted_once(tmp_path):
    print("two searches of one launching slew take one reference, and a check of two such points three trials")
    cell = tmp_path / CORNER / CELL
    job(cell / "setup.s0.kit.inner", searched_records(10, 8, 1, 1) + shared_records(9, 7, 1, 1))
    job(cell / "setup.s1.check", [{"record": "trial", "reference": 1, "point": 0},
                                  {"record": "trial", "reference": 0, "point": 0},
                                  {"record": "trial", "reference": 0, "point": 1}])
    found = bench.searches_of(bench.job_records(cell / "setup.s0.kit.inner" / "result.json"), "a made-up job")
    assert [(search.transients, search.pushout) for search in found] == [(10, 8), (9, 7)]
    print("a search without its reference trial that does not say it shares one fails")
    job(cell / "setup.s0.corners", shared_records(9, 7, 1, 1)[:-1] + [{"record": "result", "nstep": 9,
                                                                       "pushout_steps": 7, "doublings": 1,
                                                                       "warm": 1}])
    with pytest.raises(bench.BenchError, match="ran 9 transients for 9 steps"):
        bench.searches_of(bench.job_records(cell / "setup.s0.corners" / "result.json"), "a made-up job")

