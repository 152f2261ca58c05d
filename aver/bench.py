"""Benchmark: one cell at one corner against its budget, and the in-deck search
against a search that runs one deck per step"""

import contextlib
import json
import math
import os
import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from . import characterise, grid, jobs, measure, project, spice, study
from .kit import KitLibrary
from .netlist import read
from .stimulus import trial_script

CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = "tt_025C_1v80"
BUDGET_SECONDS = 15 * 60
# The bench's own root, cleared before every run so that no job comes from an earlier one
FOLDER = Path("build") / "bench"
# The folders that `signoff extract` reads from its working folder, linked into the bench's root
LINKED = ("signoff", "spec")
# Constraint points of the comparison: (table, point), each searched from its first switching parked state
POINTS = (
    ("setup_CLK_D_rise_constraint", (0, 0)),
    ("recovery_CLK_RESET_B_rise_constraint", (1, 1)),
    ("hold_CLK_D_fall_constraint", (2, 2)),
)
# What a trial prints that the per-step search reads
TRIAL_VALUES = ("point", "nstep", "reference", "skew", "delay", "ready_ok", "push_ok", "pf_ok", "margin", "margin_ok")
FLAGS = ("reference", "ready_ok", "push_ok", "pf_ok", "margin_ok")


class BenchError(RuntimeError):
    pass


# The search with one deck per step

@dataclass(frozen=True)
class Step:
    """One trial that a per-step search asks for."""

    skew: float
    reference: bool
    nstep: int  # steps taken before this trial
    dref: float  # the reference trial's delay; 0 in the reference trial itself


def bisection(low, high, stop=measure.STOP, pf_stop=measure.PASS_FAIL_STOP, limit=measure.STEP_LIMIT):
    """The search of the search script from a cold bracket, one trial at a time.

    A generator: it yields each Step and is sent back that trial's record, and it
    returns the result record and the trials in the form that measure.judge_search
    reads. Like the script, it takes the reference trial first, then brackets and
    narrows to the pushout limit, with the rule of measure.narrowing_skew, until the
    bracket is no wider than stop, then bisects to the pass-fail limit at pf_stop, and it fails where the script fails: a failing
    reference, a bracket that does not hold, or a step past the limit.
    """
    trials = []
    reference = yield Step(measure.REFERENCE_SKEW, True, 0, 0.0)
    trials.append(reference)
    if not reference["push_ok"]:
        raise BenchError("the reference trial fails at a skew of 5 ns")
    dref = reference["delay"]
    lo, hi = low, high
    nstep = 0

    found = yield from _step(trials, hi, nstep, dref)
    nstep += 1
    if not found["push_ok"]:
        raise BenchError("no bracket: the trial at the high end fails")
    margin_hi = margin_of(found)
    found = yield from _step(trials, lo, nstep, dref)
    nstep += 1
    if found["push_ok"]:
        raise BenchError("no bracket: the trial at the low end passes")
    margin_lo = margin_of(found)

    moved_high = False
    widths = [hi - lo]
    halve = False
    while hi - lo > stop * (1 + measure.ROUNDING):
        if nstep >= limit:
            raise BenchError("the search ends after the step limit short of its stop")
        skew = measure.narrowing_skew(lo, hi, margin_lo, margin_hi, moved_high, halve, stop)
        found = yield from _step(trials, skew, nstep, dref)
        nstep += 1
        moved_high = bool(found["push_ok"])
        if moved_high:
            hi, margin_hi = skew, margin_of(found)
        else:
            lo, margin_lo = skew, margin_of(found)
        widths.append(hi - lo)
        halve = len(widths) >= 3 and hi - lo > measure.GUARD * widths[-3]

    # The pass-fail bracket: below the least trial that settles, doubling until one does not
    pushout_steps = nstep
    pf_lo, pf_hi = pass_fail_bracket(trials)
    if pf_hi is None:
        raise BenchError("no trial settles")
    width = 2 * (hi - lo) + pf_stop
    while pf_lo is None:
        if nstep >= limit:
            raise BenchError("no pass-fail bracket within the step limit")
        yield from _step(trials, pf_hi - width, nstep, dref)
        nstep += 1
        pf_lo, pf_hi = pass_fail_bracket(trials)
        width = 2 * width
    while pf_hi - pf_lo > pf_stop * (1 + measure.ROUNDING):
        if nstep >= limit:
            raise BenchError("the pass-fail search ends after the step limit")
        yield from _step(trials, (pf_lo + pf_hi) / 2, nstep, dref)
        nstep += 1
        pf_lo, pf_hi = pass_fail_bracket(trials)

    result = {"record": "result", "failed": 0, "warm": 0, "at_floor": 0, "lo": lo, "hi": hi, "pf_lo": pf_lo,
              "pf_lo_set": 1, "pf_hi": pf_hi, "pf_hi_set": 1, "dref": dref, "nstep": nstep,
              "pushout_steps": pushout_steps, "doublings": 0}
    return result, trials


def margin_of(record):
    """A trial's margin as the search script reads it, or None where it gave none."""
    return record["margin"] if record["margin_ok"] else None


def _step(trials, skew, nstep, dref):
    found = yield Step(skew, False, nstep, dref)
    trials.append(found)
    return found


def pass_fail_bracket(trials):
    """The greatest skew that does not settle and the least that does, as the record script keeps them."""
    counted = [trial for trial in trials if not trial["reference"]]
    failing = [trial["skew"] for trial in counted if not trial["pf_ok"]]
    passing = [trial["skew"] for trial in counted if trial["pf_ok"]]
    return (max(failing) if failing else None), (min(passing) if passing else None)


def drive(searches, run):
    """Run several searches side by side, one step each per round.

    searches maps a key to a bisection; run takes {key: Step} and returns
    {key: trial record}. Returns {key: (result, trials)}.
    """
    asked = {key: next(search) for key, search in searches.items()}
    done = {}
    while asked:
        found = run(asked)
        missing = [key for key in asked if key not in found]
        if missing:
            raise BenchError(f"no trial record for {', '.join(str(key) for key in missing)}")
        following = {}
        for key in asked:
            try:
                following[key] = searches[key].send(found[key])
            except StopIteration as end:
                done[key] = end.value
            except BenchError as error:
                raise BenchError(f"{key}: {error}") from None
        asked = following
    return done


def exact(value):
    """A number in a deck with every digit of its double."""
    return f"{value:.17g}"


def step_deck(setting, arc, state, nodes, point, step, trial=None):
    """One trial at one skew of one point: the deck of a single step.

    trial, when given, stands in for the rendered trial script, as in measure.constraint_deck.
    """
    scripts = {"trial": trial or trial_script(setting.cell, arc, state, setting.thresholds, setting.corner.vdd)}
    lines = [
        f"let degrade = {spice.number(measure.pushout_limit(arc))}",
        measure.point_lines(setting, arc, point),
        f"let nstep = {step.nstep}",
        f"let reference = {1 if step.reference else 0}",
        f"let dref = {exact(step.dref)}",
        f"let skew = {exact(step.skew)}",
        "trial",
    ]
    what = "reference" if step.reference else f"step {step.nstep + 1}"
    title = f"{what} of {arc.name} of {setting.cell.name} at {setting.corner.name} from {state.label()}"
    deck = setting.circuit(title, arc.output, setting.load(), nodes)
    return deck + measure.control(setting, "\n".join(lines)), scripts


def read_step(records, step, where):
    """The record of the one trial of a step's deck, with the skew that was asked for."""
    trials = [record for record in records if record["record"] == "trial"]
    if len(trials) != 1:
        raise BenchError(f"{where}: {len(trials)} trial records from a deck of one trial")
    record = trials[0]
    missing = [name for name in TRIAL_VALUES if name not in record]
    if missing:
        raise BenchError(f"{where}: the trial record lacks {', '.join(missing)}")
    garbled = [name for name in TRIAL_VALUES if not math.isfinite(record[name])]
    garbled += [name for name in FLAGS if record[name] not in (0, 1) and name not in garbled]
    if garbled:
        raise BenchError(f"{where}: the trial record holds no usable {', '.join(garbled)}")
    if (bool(record["reference"]) != step.reference or record["nstep"] != step.nstep
            or abs(record["skew"] - step.skew) > 1e-9 * abs(step.skew) + 1e-21):
        raise BenchError(f"{where}: the record is of another trial")
    if not record["ready_ok"]:
        raise BenchError(f"{where}: the trial did not start from its state")
    return dict(record, skew=step.skew)


@dataclass
class Plan:
    """One constraint point to search from one state."""

    arc: object  # plan.Arc
    state: object  # plan.State
    point: tuple
    nodes: str
    trial: str | None = None  # a stand-in for the trial script

    @property
    def key(self):
        return f"{self.arc.name}.{'_'.join(str(index) for index in self.point if index is not None)}"

    def where(self):
        return f"{self.arc.name} from {self.state.label()} at point {self.point}"


@dataclass
class Found:
    """One method's search of one point."""

    search: measure.Search
    runs: int  # ngspice runs
    core_seconds: float


def per_step(setting, plans, folder):
    """Search each point with a new deck for every step; {key: Found}.

    The reference trial runs once per point, in a deck of its own, and each step's
    deck is given its delay. The searches run side by side, a round of jobs at a time.
    """
    by_key = {plan.key: plan for plan in plans}
    for plan in plans:
        if plan.arc.kind == "pulse":
            raise BenchError(f"{plan.arc.name}: the per-step search takes no ramp floor, so no pulse width")
    folders = {key: [] for key in by_key}
    rounds = [0]

    def run(asked):
        rounds[0] += 1
        batch = {}
        for key, step in asked.items():
            plan = by_key[key]
            deck, scripts = step_deck(setting, plan.arc, plan.state, plan.nodes, plan.point, step, plan.trial)
            name = f"{key}.{'reference' if step.reference else f'step{step.nstep + 1:02d}'}"
            job = jobs.Job(name, Path(folder) / key / name.rsplit(".", 1)[1], deck, scripts,
                           inputs=(Path(setting.netlist),))
            folders[key].append(job.folder)
            batch[key] = job
        records = jobs.run_all(list(batch.values()), f"per-step searches, round {rounds[0]}")
        return {key: read_step(records[job.name], asked[key], f"{by_key[key].where()}, {job.name}")
                for key, job in batch.items()}

    searches = {key: bisection(measure.COLD_LOW, measure.COLD_HIGH) for key in by_key}
    ended = drive(searches, run)
    found = {}
    for key, (result, trials) in ended.items():
        search = measure.judge_search(result, trials, by_key[key].where())
        found[key] = Found(search, len(folders[key]), jobs.core_seconds(folders[key]))
    return found


def in_deck(setting, plans, folder):
    """Search each point with the project's constraint deck, one job per point; {key: Found}."""
    batch = {}
    for plan in plans:
        deck, scripts = measure.constraint_deck(setting, plan.arc, plan.state, plan.nodes, [plan.point],
                                                trial=plan.trial)
        batch[plan.key] = jobs.Job(plan.key, Path(folder) / plan.key, deck, scripts,
                                   inputs=(Path(setting.netlist),))
    records = jobs.run_all(list(batch.values()), "in-deck searches")
    found = {}
    for plan in plans:
        job = batch[plan.key]
        search = measure.read_searches(records[job.name], plan.arc, plan.state, [plan.point])[plan.point]
        found[plan.key] = Found(search, 1, jobs.core_seconds([job.folder]))
    return found


def disagreements(deck_found, step_found, stop=measure.STOP):
    """The keys whose two limits differ by more than the stop."""
    if set(deck_found) != set(step_found):
        raise BenchError("the two methods did not search the same points")
    return [key for key in deck_found
            if not abs(deck_found[key].search.value - step_found[key].search.value) <= stop * (1 + 1e-9)]


def same_trials(first, second):
    """Whether two searches ran trials at the same skews, to the 12 digits of a log, with the same verdicts."""
    if len(first.trials) != len(second.trials):
        return False
    return all(a[1:] == b[1:] and abs(a[0] - b[0]) <= 1e-9 * abs(b[0]) + 1e-21
               for a, b in zip(first.trials, second.trials))


def first_switching_parked(arc):
    """The state that the comparison searches an arc from."""
    for state in arc.states:
        if state.criterion == "switch" and state.history == "parked":
            return state
    raise BenchError(f"{arc.name} has no switching parked state")


# The bench

def prepare(root):
    """Clear the bench's root and link into it what `signoff extract` reads."""
    bench = root / FOLDER
    for name in LINKED:
        if not (root / name).is_dir():
            raise BenchError(f"{root / name} is missing; signoff extract reads it")
    if bench.is_symlink() or bench.is_file():
        raise BenchError(f"{bench} is not a folder of the bench's own")
    if bench.exists():
        print(f"clearing {bench.relative_to(root)}", flush=True)
        shutil.rmtree(bench)
    bench.mkdir(parents=True)
    for name in LINKED:
        (bench / name).symlink_to(root / name, target_is_directory=True)
    return bench


@dataclass
class CellRun:
    jobs: int
    transients: int
    core_seconds: float
    wall_seconds: float
    cached: int
    expected_transients: int
    extraction_seconds: float


def characterise_cell(bench, corner_name, cell, grids=None):
    """A whole characterisation of one cell at one corner in the bench's root, on the
    refined constraint grids that the study uses."""
    corner = project.CORNERS[corner_name]
    kit = KitLibrary.load(project.kit_path(corner_name))
    started = time.monotonic()
    # signoff writes its work folder under the folder it runs in, so run it in the bench's root
    with contextlib.chdir(bench):
        path = project.fresh_netlist(cell, corner_name, bench)
    extraction = time.monotonic() - started
    item = characterise.Characteriser(kit, kit.cell(cell), corner, path, bench, read(path, cell).ports,
                                      grids=grids)
    searches, transients = study.estimate([item])
    print(f"{cell} at {corner_name}: about {searches} searches and {transients} transients on "
          f"{jobs.workers()} workers", flush=True)
    progress = jobs.track(transients, study.SECONDS_PER_TRANSIENT)
    started = time.monotonic()
    result = item.characterise()
    wall = time.monotonic() - started
    print(f"{cell} at {corner_name}: {result.jobs} jobs, {result.transients} transients, "
          f"{result.core_seconds / 60:.1f} core-minutes", flush=True)
    return item, CellRun(result.jobs, result.transients, result.core_seconds, wall, progress.cached,
                         transients, extraction)


def compare(item, folder):
    """The three points by both methods, from the states that the characterisation found."""
    arcs = {arc.name: arc for arc in item.arcs}
    plans = []
    for name, point in POINTS:
        if name not in arcs:
            raise BenchError(f"{item.cell.name} has no table {name}")
        arc = arcs[name]
        if point not in arc.points():
            raise BenchError(f"{name} has no point {point}")
        state = first_switching_parked(arc)
        plans.append(Plan(arc, state, point, item.nodes[characterise.state_key(state)]))
    progress = jobs.track(0, study.SECONDS_PER_TRANSIENT)
    deck_found = in_deck(item.setting, plans, Path(folder) / "in_deck")
    step_found = per_step(item.setting, plans, Path(folder) / "per_step")
    return plans, deck_found, step_found, progress.cached


def seconds_text(value):
    return f"{value:.1f}"


def report(run, cell, corner, workers, loads, cell_run, plans, deck_found, step_found, cached):
    """The bench's part of reports/bench.md."""
    budget_met = cell_run.core_seconds <= BUDGET_SECONDS
    cache_line = ("No job was taken from a cache." if cell_run.cached + cached == 0 else
                  f"{cell_run.cached + cached} jobs were taken from a cache, and their core time is that of "
                  f"the run that made them.")
    lines = [
        "## One cell at one corner",
        "",
        f"Made by `make bench` from the run of {run}, on {cell} at {corner} with {workers} workers. "
        f"The bench clears its own root, `build/bench/`, first and runs every job there. {cache_line} "
        f"A core-second is the wall time of one ngspice run, which uses one thread, so a run on a busy "
        f"machine counts longer: the load average over one minute was {loads[0]:.1f} when the bench "
        f"started and {loads[1]:.1f} when it ended, on {os.cpu_count()} cores.",
        "",
        f"A whole characterisation, as `python -m aver study` runs it for each cell, of the cell's netlist that `signoff extract` "
        f"wrote for the bench in {cell_run.extraction_seconds:.0f} s, which the core time leaves out. "
        f"Before the first job the study's estimate gave {cell_run.expected_transients} transients.",
        "",
        "| Cell and corner | Jobs | Transients | Core-minutes | Budget, core-minutes | Within budget "
        "| Wall minutes |",
        "|---|---|---|---|---|---|---|",
        f"| {cell} at {corner} | {cell_run.jobs} | {cell_run.transients} | {cell_run.core_seconds / 60:.1f} "
        f"| {BUDGET_SECONDS / 60:g} | {'yes' if budget_met else 'no'} | {cell_run.wall_seconds / 60:.1f} |",
        "",
        "## In-deck search against one deck per step",
        "",
        f"Each point is searched from its table's first switching parked state, with the start lines "
        f"that the characterisation found, in the cold bracket of {measure.COLD_LOW * 1e9:g} to "
        f"{measure.COLD_HIGH * 1e9:g} ns, to the pushout limit at a stop of {measure.STOP * 1e12:g} ps and "
        f"then to the pass-fail limit at {measure.PASS_FAIL_STOP * 1e12:g} ps, in at most "
        f"{measure.STEP_LIMIT} steps, with the same trial script. The in-deck search is the project's "
        f"constraint deck, one ngspice job per point that loads the models once and runs the reference "
        f"trial and every step in its `.control` loop. The per-step search takes each step in Python, by "
        f"the same rule, and runs a new deck for every trial: the reference trial at {measure.REFERENCE_SKEW * 1e9:g} ns once per "
        f"point in a deck of its own, whose delay each step's deck is given, and one trial at one skew in "
        f"each step's deck. A run is one ngspice process; steps leave out the reference trial. The ratio "
        f"is the per-step search's core-seconds over the in-deck search's.",
        "",
        "| Table | Point | In-deck limit, ps | Per-step limit, ps | In-deck steps | Per-step steps "
        "| In-deck runs | Per-step runs | In-deck core-seconds | Per-step core-seconds | Ratio |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    deck_total = step_total = 0.0
    for plan in plans:
        deck, step = deck_found[plan.key], step_found[plan.key]
        deck_total += deck.core_seconds
        step_total += step.core_seconds
        i, j = plan.point
        where = (f"({i}, {j}): {plan.arc.index_1[i]:g} and {plan.arc.index_2[j]:g} ns"
                 if j is not None else f"({i}): {plan.arc.index_1[i]:g} ns")
        lines.append(
            f"| {plan.arc.name} | {where} | {deck.search.value * 1e12:.2f} | {step.search.value * 1e12:.2f} "
            f"| {deck.search.steps} | {step.search.steps} | {deck.runs} | {step.runs} "
            f"| {seconds_text(deck.core_seconds)} | {seconds_text(step.core_seconds)} "
            f"| {ratio_text(step.core_seconds, deck.core_seconds)} |")
    lines.append(
        f"| all three | | | | {sum(found.search.steps for found in deck_found.values())} "
        f"| {sum(found.search.steps for found in step_found.values())} "
        f"| {sum(found.runs for found in deck_found.values())} | {sum(found.runs for found in step_found.values())} "
        f"| {seconds_text(deck_total)} | {seconds_text(step_total)} | {ratio_text(step_total, deck_total)} |")
    lines.append("")
    differing = disagreements(deck_found, step_found)
    if differing:
        lines.append(f"The two limits differ by more than {measure.STOP * 1e12:g} ps at "
                     f"{', '.join(differing)}, so the bench fails.")
    else:
        largest = max(abs(deck_found[key].search.value - step_found[key].search.value) for key in deck_found)
        lines.append(f"The two limits differ by at most {largest * 1e12:.3f} ps, within the "
                     f"{measure.STOP * 1e12:g} ps stop. Over the three points the per-step search took "
                     f"{ratio_text(step_total, deck_total)} times the core time of the in-deck search.")
    parted = [plan.key for plan in plans
              if not same_trials(deck_found[plan.key].search, step_found[plan.key].search)]
    if parted:
        lines.append(f"The two searches ran different trials at {', '.join(parted)}.")
    else:
        lines.append("At every point the two searches ran their trials at the same skews, with the same "
                     "verdicts.")
    lines.append("")
    return "\n".join(lines)


def ratio_text(numerator, denominator):
    if not denominator > 0:
        raise BenchError("a search took no core time")
    return f"{numerator / denominator:.1f}"


def write(root, corner, cell):
    """Run the bench on one cell at one corner and write reports/bench.md."""
    root = Path(root).resolve()
    workers = jobs.workers()
    project.check_kit({corner: [cell]})
    start_load = os.getloadavg()[0]
    run = project.run_name(root)
    bench = prepare(root)
    item, cell_run = characterise_cell(bench, corner, cell, grid.read_grids(root).get(corner, {}).get(cell))
    plans, deck_found, step_found, cached = compare(item, bench / "searches")
    loads = (start_load, os.getloadavg()[0])
    text = report(run, cell, corner, workers, loads, cell_run, plans, deck_found, step_found, cached)
    path = splice(root, bench_part=text)
    print(text)
    print(f"wrote the bench's sections of {path.relative_to(root)}", flush=True)
    differing = disagreements(deck_found, step_found)
    if differing:
        raise BenchError(f"the in-deck and per-step limits differ by more than {measure.STOP * 1e12:g} ps "
                         f"at {', '.join(differing)}")
    write_budget(root)


# The CI sample's searches and the CI budget

REPORT = Path("reports") / "bench.md"
TITLE = "# Benchmarks"
INTRO = ("`make bench` writes every section of this report. `python -m aver bench --budget` writes the last "
         "two alone, from the records that the last build of the CI sample left in `build/`, without running "
         "the bench again. Each part names the run that it comes from.")
SAMPLE_HEADING = "## Searches of the CI sample"
CI_TIMES = Path("build") / "ci_times.tsv"
CI_STAGES = ("tests", "sample", "check", "signoff")
CI_CORES = 2
CI_BUDGET_SECONDS = 45 * 60
WORKER_MEMORY_BUDGET = 100 * 2 ** 20
UNSEEN_BUDGET_SECONDS = 5 * 60
UNSEEN = "unseen"
# Transients a search up to its pushout limit, the reference trial included, and after it. The
# architecture's budgets set 2 for the pass-fail limit after a warm search; a cold one keeps 4.
WARM_BUDGET = 8
COLD_BUDGET = 18
AGED_BUDGET = 12
PASS_FAIL_BUDGET = 2
COLD_PASS_FAIL_BUDGET = 4
# The kind of search of each tag that ends a job's name
TAGS = {"corners": "corner", "inner": "inner", "check": "other", "worse": "other"}
# The tags of an aged corner's searches at the kit's points, which start 50 ps either side of the fresh value
AGED_TAGS = ("corners", "kit.inner")
KINDS = {
    "corner": "Table corners, first state",
    "inner": "Inner points, kept states",
    "aged": "Kit points of an aged corner, kept states",
    "other": "Other states at the table corners",
    "unseen": "Unseen points, first state",
    "unseen other": "Other states at the unseen points",
}


@dataclass
class Tally:
    """The jobs of one kind of search and what they ran."""

    jobs: int = 0
    points: int = 0  # points searched, or for the other states points tried
    searches: int = 0
    transients: int = 0
    doublings: int = 0


@dataclass
class Starts:
    """The searches of one kind from one kind of bracket."""

    searches: int = 0
    pushout: int = 0  # transients up to the pushout limit, the reference trial included
    pass_fail: int = 0
    doublings: int = 0


@dataclass(frozen=True)
class Searched:
    """What one search of a job's records ran."""

    warm: bool
    transients: int
    pushout: int
    doublings: int


def sample_job(runs, folder):
    """Where a job folder under the run folder belongs to the CI sample, whether it is one
    of the gate's jobs and the name of its job, or None for a job that belongs to no
    library of the CI sample or its unseen points."""
    parts = Path(folder).relative_to(runs).parts
    gate = parts[:1] == (UNSEEN,)
    parts = parts[1:] if gate else parts
    plain = parts[:1] == ("plain",)
    parts = parts[1:] if plain else parts
    corners = project.PLAIN if plain else project.SAMPLE
    if len(parts) != 3 or parts[0] not in corners or parts[1] not in corners[parts[0]]:
        return None
    return gate, parts[0], parts[2]


def job_kind(runs, folder):
    """The kind of search of a job folder under the run folder, or None for a job that
    belongs to no library of the CI sample or its unseen points."""
    found = sample_job(runs, folder)
    if found is None:
        return None
    gate, corner, name = found
    kind = TAGS.get(name.rsplit(".", 1)[-1])
    if gate and kind is not None:
        return {"corner": "unseen", "other": "unseen other"}.get(kind)
    if project.is_aged(corner) and name.split(".", 2)[-1] in AGED_TAGS:
        return "aged"
    return kind


def peak_memory(runs):
    """The largest peak resident memory in bytes of one ngspice run of the CI sample, and its job folder."""
    runs = Path(runs)
    largest = None
    for path in sorted(runs.rglob("result.json")):
        if sample_job(runs, path.parent) is None:
            continue
        try:
            peak = json.loads(path.read_text())["peak_bytes"]
        except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
            raise BenchError(f"{path}: no peak memory: {error}") from None
        if isinstance(peak, bool) or not isinstance(peak, int) or peak <= 0:
            raise BenchError(f"{path}: {peak!r} is no peak memory in bytes")
        if largest is None or peak > largest[0]:
            largest = (peak, path.parent)
    if largest is None:
        raise BenchError(f"{runs} holds no job of the CI sample")
    return largest


def job_records(path):
    """The records of a job's result.json."""
    try:
        records = json.loads(Path(path).read_text())["records"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no job records: {error}") from None
    if not isinstance(records, list) or not all(isinstance(record, dict) and "record" in record
                                                for record in records):
        raise BenchError(f"{path}: the job records are garbled")
    return records


def searches_of(records, where):
    """Each search of a job's records, whose transients must be its steps and its reference
    trial, or its steps alone where it takes the reference of the point before."""
    found = []
    count = 0
    for record in records:
        if record["record"] in jobs.TRANSIENT_RECORDS:
            count += 1
        if record["record"] != "result":
            continue
        try:
            steps = measure.whole_count(record.get("nstep"), "the step count")
            pushout = measure.whole_count(record.get("pushout_steps"), "the pushout step count")
            doublings = measure.whole_count(record.get("doublings"), "the doubling count")
            warm = measure.whole_count(record.get("warm"), "the warm flag")
            shared = measure.whole_count(record.get("shared_reference", 0), "the shared reference flag")
        except measure.MeasureError as error:
            raise BenchError(f"{where}: search {len(found) + 1}: {error}") from None
        own = 0 if shared else 1
        if count != steps + own or pushout > steps or warm > 1 or shared > 1 or doublings >= max(pushout, 1):
            raise BenchError(f"{where}: search {len(found) + 1} ran {count} transients for {steps} steps, "
                             f"{pushout} of them to the pushout limit, with {doublings} doublings")
        found.append(Searched(bool(warm), count, pushout + own, doublings))
        count = 0
    if count or not found:
        raise BenchError(f"{where}: {count} transients after {len(found)} searches")
    return found


def search_costs(runs):
    """Per kind, the jobs, points, transients and doublings of the CI sample's searches
    under a run folder, and per kind and start, the transients of each part of a search.

    Returns ({kind: Tally}, {(kind, warm): Starts}); a kind that has no job fails.
    """
    runs = Path(runs)
    if not runs.is_dir():
        raise BenchError(f"{runs} is missing; build the CI sample first")
    tallies = {}
    starts = {}
    for path in sorted(runs.rglob("result.json")):
        kind = job_kind(runs, path.parent)
        if kind is None:
            continue
        records = job_records(path)
        tag = path.parent.name.rsplit(".", 1)[-1]
        tally = tallies.setdefault(kind, Tally())
        tally.jobs += 1
        tally.transients += jobs.transients(records)

        # Count a check's points by the points of its trials, since points of one launching slew share a reference
        if tag == "check":
            tally.points += len({record.get("point") for record in records if record["record"] == "trial"})
            continue

        # Count each search, where a worse search adds to the point that its check counted
        found = searches_of(records, path)
        tally.searches += len(found)
        tally.doublings += sum(search.doublings for search in found)
        if tag != "worse":
            tally.points += len(found)
        for search in found:
            start = starts.setdefault((kind, search.warm), Starts())
            start.searches += 1
            start.pushout += search.pushout
            start.pass_fail += search.transients - search.pushout
            start.doublings += search.doublings
    missing = [kind for kind in KINDS if not tallies.get(kind, Tally()).points]
    if missing:
        raise BenchError(f"{runs} holds no point of {', '.join(missing)} searches of the CI sample")
    return tallies, starts


def read_ci_times(path):
    """The wall seconds of each CI stage from the file that .ci/run writes: {stage: seconds}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; .ci/run writes it as the CI runs")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise BenchError(f"{path}: not text: {error}") from None
    times = {}
    for number, line in enumerate(lines, 1):
        fields = line.split("\t")
        if len(fields) != 2 or fields[0] not in CI_STAGES or not re.fullmatch("[0-9]+", fields[1]):
            raise BenchError(f"{path}, line {number}: {line!r} is not a CI stage, a tab and whole seconds")
        if fields[0] in times:
            raise BenchError(f"{path}, line {number}: the stage {fields[0]} stands twice")
        times[fields[0]] = int(fields[1])
    missing = [stage for stage in CI_STAGES if stage not in times]
    if missing:
        raise BenchError(f"{path} lacks the stage {', '.join(missing)}")
    return times


@dataclass
class LibraryCost:
    """One cell of one library of the CI sample."""

    corner: str
    cell: str
    plain: bool
    run: str
    core_seconds: float
    unseen_seconds: float | None  # None where the study left the library out, so the gate never ran


def seconds_of(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise BenchError(f"{where}: {value!r} is no time in seconds")
    return float(value)


def gate_seconds(folder):
    """Core seconds of the gate's jobs of one cell in one library."""
    found = sorted(Path(folder).glob("*/result.json"))
    if not found:
        raise BenchError(f"{folder} holds no job; the study runs the unseen points of every library that it writes")
    total = 0.0
    for path in found:
        try:
            total += seconds_of(json.loads(path.read_text())["seconds"], str(path))
        except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
            raise BenchError(f"{path}: no run time: {error}") from None
    return total


def library_costs(root):
    """Each cell of each library of the CI sample with its core time, from the study's records."""
    root = Path(root)
    costs = []
    for corner, cells, plain in project.judged_libraries(project.SAMPLE, project.selected_plain(project.SAMPLE)):
        path = project.library_path(root, corner, plain).with_suffix(".json")
        if not path.is_file():
            raise BenchError(f"{path} is missing; build the CI sample first")
        try:
            record = json.loads(path.read_text())
            run, left_out = record["run"], record["left_out"]
            by_cell = {entry["cell"]: entry for entry in record["cells"]}
        except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
            raise BenchError(f"{path}: the study's record is garbled: {error}") from None
        if not isinstance(left_out, list) or not isinstance(run, str):
            raise BenchError(f"{path}: the study's record is garbled")
        for cell in cells:
            if cell not in by_cell:
                raise BenchError(f"{path} has no record of {cell}")
            seconds = seconds_of(by_cell[cell].get("core_seconds"), f"{path}, core seconds of {cell}")
            if not seconds > 0:
                raise BenchError(f"{path} records no core time for {cell}")
            gate = root / "build" / "runs" / UNSEEN / ("plain" if plain else "") / corner / cell
            costs.append(LibraryCost(corner, cell, plain, run, seconds, None if left_out else gate_seconds(gate)))
    return costs


def budget(kind, warm):
    """Transients that a search of a kind may take up to its pushout limit, the reference included."""
    if not warm:
        return COLD_BUDGET
    return AGED_BUDGET if kind == "aged" else WARM_BUDGET


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def within(met):
    return "yes" if met else "no"


def sample_report(root):
    """The CI sample's part of reports/bench.md, from its records in build/."""
    root = Path(root)
    tallies, starts = search_costs(root / "build" / "runs")
    peak, peak_folder = peak_memory(root / "build" / "runs")
    costs = library_costs(root)
    times = read_ci_times(root / CI_TIMES)
    runs = sorted({cost.run for cost in costs})

    # Count the searches by kind
    lines = [
        SAMPLE_HEADING,
        "",
        f"Counted by `python -m aver bench --budget` from the job records under `build/runs/` that the study "
        f"run of {' and '.join(runs)} left for the libraries of the CI sample and their unseen points. A point "
        f"is one searched point. For the other states it is one trial at the first state's limit, with the search that "
        f"follows where the state fails there. Transients count every trial, the reference trial at "
        f"{measure.REFERENCE_SKEW * 1e9:g} ns included, which a point shares with the point before it in its "
        f"deck where both have one launching slew. A doubling is one widening of a warm bracket whose end "
        f"did not hold.",
        "",
        "| Kind | Jobs | Points | Searches | Transients | Transients a point | Doublings |",
        "|---|---|---|---|---|---|---|",
    ]
    for kind, label in KINDS.items():
        tally = tallies[kind]
        lines.append(f"| {label} | {tally.jobs} | {tally.points} | {tally.searches} | {tally.transients} "
                     f"| {tally.transients / tally.points:.1f} | {tally.doublings} |")

    # Split each search at its pushout limit
    lines += [
        "",
        f"A warm search may take {WARM_BUDGET} transients up to its pushout limit, the reference trial "
        f"included, and {PASS_FAIL_BUDGET} more for its pass-fail limit, on average over its kind. A search at "
        f"the kit's points of an aged corner, from {characterise.AGED_HALF_WIDTH * 1e12:g} ps either side of the "
        f"fresh value, may take {AGED_BUDGET} and {PASS_FAIL_BUDGET}, and a cold search {COLD_BUDGET} and "
        f"{COLD_PASS_FAIL_BUDGET}.",
        "",
        "| Kind | Bracket | Searches | Transients a search to the pushout limit | Pass-fail transients "
        "a search | Doublings a search | Within budget |",
        "|---|---|---|---|---|---|---|",
    ]
    for kind, label in KINDS.items():
        for warm in (False, True):
            start = starts.get((kind, warm))
            if start is None:
                continue
            pushout = start.pushout / start.searches
            pass_fail = start.pass_fail / start.searches
            met = pushout <= budget(kind, warm) and pass_fail <= (PASS_FAIL_BUDGET if warm else COLD_PASS_FAIL_BUDGET)
            lines.append(f"| {label} | {'warm' if warm else 'cold'} | {start.searches} | {pushout:.1f} "
                         f"| {pass_fail:.1f} | {start.doublings / start.searches:.2f} | {within(met)} |")

    # Budget each cell of each library and its unseen points
    lines += [
        "",
        "## CI budget",
        "",
        f"The CI runs on {CI_CORES} cores and may take {CI_BUDGET_SECONDS / 60:g} minutes of wall time. Each "
        f"cell at each corner may take {BUDGET_SECONDS / 60:g} core-minutes for its characterisation and "
        f"{UNSEEN_BUDGET_SECONDS / 60:g} for its unseen points. The core-minutes come from the study's records "
        f"in `build/lib/` and the unseen points' jobs under `build/runs/unseen/`, and the wall minutes of each "
        f"CI stage from `{CI_TIMES}`, which `.ci/run` writes.",
        "",
        "| Library | Cell | Characterisation, core-minutes | Budget | Unseen points, core-minutes | Budget "
        "| Within budget |",
        "|---|---|---|---|---|---|---|",
    ]
    for cost in costs:
        source = "the kit's plain SPICE" if cost.plain else "the extraction"
        met = cost.core_seconds <= BUDGET_SECONDS
        if cost.unseen_seconds is None:
            unseen_text = "not run, since the study left the library out"
        else:
            unseen_text = minutes(cost.unseen_seconds)
            met = met and cost.unseen_seconds <= UNSEEN_BUDGET_SECONDS
        lines.append(f"| {cost.corner} on {source} | {cost.cell} | {minutes(cost.core_seconds)} "
                     f"| {BUDGET_SECONDS / 60:g} | {unseen_text} | {UNSEEN_BUDGET_SECONDS / 60:g} | {within(met)} |")
    characterisation = sum(cost.core_seconds for cost in costs)
    gate = sum(cost.unseen_seconds or 0.0 for cost in costs)
    lines.append(f"| The CI sample | | {minutes(characterisation)} | | {minutes(gate)} | | |")

    # Budget the wall time of the CI stages
    total = max(times["tests"], times["sample"]) + times["check"] + times["signoff"]
    lines += [
        "",
        "| CI stage | What it runs | Wall minutes |",
        "|---|---|---|",
        f"| tests | `make test`, beside the sample build | {minutes(times['tests'])} |",
        f"| sample | `make sample`, the libraries above with their unseen points | {minutes(times['sample'])} |",
        f"| check | `make check`, the own checks with the timed paths | {minutes(times['check'])} |",
        f"| signoff | `signoff run` on `signoff/sample.toml` and `signoff/plain.toml` | {minutes(times['signoff'])} |",
        f"| CI | the longer of tests and sample, then check and signoff | {minutes(total)} |",
        "",
        f"The CI stages took {minutes(total)} minutes against a budget of {CI_BUDGET_SECONDS / 60:g}, which is "
        f"{'within' if total <= CI_BUDGET_SECONDS else 'past'} it. The set-up before the first stage is left "
        f"out. On {CI_CORES} cores the sample's {minutes(characterisation + gate)} core-minutes need at least "
        f"{minutes((characterisation + gate) / CI_CORES)} minutes of its {minutes(times['sample'])}.",
        "",
        f"The largest ngspice run of the CI sample, {peak_folder.relative_to(root / 'build' / 'runs')}, "
        f"peaked at {peak / 2 ** 20:.1f} MB of resident memory against a budget of "
        f"{WORKER_MEMORY_BUDGET / 2 ** 20:g} MB a worker, which is {'within' if peak <= WORKER_MEMORY_BUDGET else 'past'} "
        f"it. `spice.run` reads each run's high-water mark from `/proc` every {spice.PEAK_POLL:g} s while it runs.",
        "",
    ]
    return "\n".join(lines)


def splice(root, bench_part=None, sample_part=None):
    """Write reports/bench.md from the bench's part and the CI sample's part, keeping
    from the file the part that is not given; returns the report's path."""
    path = Path(root) / REPORT
    old = path.read_text() if path.is_file() else ""
    head = f"{TITLE}\n\n{INTRO}\n"
    if old.startswith(head):
        old = old[len(head):]
    elif old.startswith("# "):
        old = old.partition("\n")[2]
    at = old.find(SAMPLE_HEADING)
    kept_bench, kept_sample = (old[:at], old[at:]) if at >= 0 else (old, "")
    parts = [TITLE, INTRO, kept_bench if bench_part is None else bench_part,
             kept_sample if sample_part is None else sample_part]
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n\n".join(part.strip("\n") for part in parts if part.strip()) + "\n")
    return path


def write_budget(root):
    """Write the CI sample's sections of reports/bench.md from its records in build/."""
    root = Path(root).resolve()
    print("counting the CI sample's searches and its budget from build/", flush=True)
    text = sample_report(root)
    path = splice(root, sample_part=text)
    print(text)
    print(f"wrote the CI sample's sections of {path.relative_to(root)}", flush=True)
