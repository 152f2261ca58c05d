"""Job runs, their failures and their cache"""

import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from aver import jobs, spice

from conftest import CASES

GOOD = """* a divider
v1 a 0 1.8
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
echo "aver value"
print half
echo "aver done"
.endc
.end
"""


def test_a_job_runs_and_is_cached(tmp_path):
    job = jobs.Job("divider", tmp_path / "divider", GOOD)
    print("first run")
    name, records, seconds, cached = jobs.execute(job)
    assert not cached
    assert records[0]["half"] == pytest.approx(0.9)
    print("second run takes the cached records")
    assert jobs.execute(job)[3]
    print("a changed deck runs again")
    changed = jobs.Job("divider", tmp_path / "divider", GOOD.replace("r2 b 0 1k", "r2 b 0 3k"))
    name, records, seconds, cached = jobs.execute(changed)
    assert not cached
    assert records[0]["half"] == pytest.approx(1.35)


# A deck that holds a vector of 4 million doubles, 32 MB, besides ngspice's own memory, waits half a
# second so that its peak is read while it runs, and prints its own high-water mark at its end
LARGE = GOOD.replace("let half = v(b)", "let large = vector(4000000)\nshell sleep 0.5\nshell sh own_peak.sh\n"
                     "let half = v(b)")


def test_the_peak_memory_of_a_run_agrees_with_its_own_count(tmp_path):
    # Hold 150 MB in this process, which a count taken when the run is reaped would add to the run's
    held = bytearray(150 * 2 ** 20)
    held[:: 4096] = b"x" * len(held[:: 4096])
    job = jobs.Job("large", tmp_path / "large", LARGE, {"own_peak.sh": (CASES / "own_peak.sh").read_text()})
    jobs.execute(job)
    peak = json.loads((tmp_path / "large" / "result.json").read_text())["peak_bytes"]
    lines = [line for line in (tmp_path / "large" / "deck.log").read_text().splitlines() if line.startswith("VmHWM:")]
    assert len(lines) == 1, lines
    own = int(lines[0].split()[1]) * 1024
    print(f"peak {peak / 2 ** 20:.1f} MB read while the run ran, {own / 2 ** 20:.1f} MB from the run itself, "
          f"beside {len(held) / 2 ** 20:.0f} MB held here")
    assert peak > 32 * 2 ** 20
    assert abs(peak - own) <= 0.05 * own


def test_a_run_too_short_to_read_has_no_peak(tmp_path):
    job = jobs.Job("divider", tmp_path / "divider", GOOD)
    jobs.execute(job)
    peak = json.loads((tmp_path / "divider" / "result.json").read_text())["peak_bytes"]
    print(f"a divider's run, which ends within {spice.PEAK_POLL} s, records {peak}")
    assert peak is None


def test_a_job_takes_a_shared_folder_result_without_writing_there(tmp_path):
    print("another run's folder holds the same job")
    jobs.execute(jobs.Job("divider", tmp_path / "other" / "divider", GOOD))
    before = (tmp_path / "other" / "divider" / "result.json").read_text()
    job = jobs.Job("divider", tmp_path / "own" / "divider", GOOD, shared=(tmp_path / "other" / "divider",))
    name, records, seconds, cached = jobs.execute(job)
    assert cached and records[0]["half"] == pytest.approx(0.9)
    assert not (tmp_path / "own" / "divider").exists()
    assert (tmp_path / "other" / "divider" / "result.json").read_text() == before
    print("a shared result of another deck is not taken, and the job runs in its own folder")
    changed = jobs.Job("divider", tmp_path / "own" / "divider", GOOD.replace("r2 b 0 1k", "r2 b 0 3k"),
                       shared=(tmp_path / "other" / "divider",))
    name, records, seconds, cached = jobs.execute(changed)
    assert not cached and records[0]["half"] == pytest.approx(1.35)
    assert (tmp_path / "own" / "divider" / "result.json").is_file()


def test_a_job_that_writes_files_takes_no_shared_result(tmp_path):
    # The other folder holds the named output too, so only the rule keeps the job from taking it
    print("a job whose caller reads a file from its folder runs there, although another folder holds it")
    jobs.execute(jobs.Job("divider", tmp_path / "other" / "divider", GOOD))
    job = jobs.Job("divider", tmp_path / "own" / "divider", GOOD, outputs=("result.json",),
                   shared=(tmp_path / "other" / "divider",))
    assert jobs.cached(job) is None
    assert jobs.cached(jobs.Job("divider", tmp_path / "own" / "divider", GOOD,
                                shared=(tmp_path / "other" / "divider",))) is not None


def test_a_key_is_the_same_wherever_the_project_lies(tmp_path):
    keys = {}
    for where in ("first", "second"):
        root = tmp_path / where
        netlist = root / "build" / "cell.sp"
        netlist.parent.mkdir(parents=True)
        netlist.write_text("* a cell\n")
        deck = GOOD.replace("* a divider", f'* a divider\n.include "{netlist}"')
        keys[where] = jobs.Job("divider", root / "run", deck, inputs=(netlist,), root=root).key()
        keys[where + " without its root"] = jobs.Job("divider", root / "run", deck, inputs=(netlist,)).key()
    print("a deck and an input under two roots give one key, and two keys without the root")
    assert keys["first"] == keys["second"]
    assert keys["first without its root"] != keys["second without its root"]
    print("a changed input under one root changes its key")
    (tmp_path / "second" / "build" / "cell.sp").write_text("* another cell\n")
    netlist = tmp_path / "second" / "build" / "cell.sp"
    deck = GOOD.replace("* a divider", f'* a divider\n.include "{netlist}"')
    assert jobs.Job("divider", tmp_path / "second" / "run", deck, inputs=(netlist,),
                    root=tmp_path / "second").key() != keys["first"]


def test_an_error_line_fails_the_job(tmp_path):
    print("a measure of a missing node prints an Error line")
    deck = GOOD.replace("let half = v(b)", "meas op missing find v(nowhere)\nlet half = v(b)")
    with pytest.raises(spice.SpiceError, match="deck.sp failed, see .*deck.log"):
        jobs.execute(jobs.Job("broken", tmp_path / "broken", deck))


def test_a_deck_that_stops_short_fails(tmp_path):
    print("a deck without its closing record fails")
    with pytest.raises(spice.SpiceError, match="did not reach its end"):
        jobs.execute(jobs.Job("short", tmp_path / "short", GOOD.replace('echo "aver done"\n', "")))


def test_a_damaged_cache_runs_again(tmp_path):
    job = jobs.Job("divider", tmp_path / "divider", GOOD)
    jobs.execute(job)
    (tmp_path / "divider" / "result.json").write_text("{not json")
    print("a garbled result file is run again")
    assert not jobs.execute(job)[3]
    saved = json.loads((tmp_path / "divider" / "result.json").read_text())
    assert saved["key"] == job.key()


def test_missing_template_value_fails():
    print("a template value left out fails the rendering")
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.render("{{present}} {{absent}}", present=1)


FOREVER = """* a transient that outlasts any test
v1 a 0 pulse(0 1.8 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.options interp
.control
tran 1m 1000 0 1n
echo "aver done"
.endc
.end
"""

# Two quick jobs finish first on two workers, then two endless ones run and two wait
POOL = """import sys
from pathlib import Path
from aver import jobs
from aver.__main__ import guarded
sys.path.insert(0, {tests!r})
from test_jobs import pool_jobs
batch = pool_jobs(Path({folder!r}))
sys.exit(guarded(lambda: jobs.run_all(batch, "pool"), "pool"))
"""


def pool_jobs(folder):
    quick = [jobs.Job(f"quick{number}", folder / f"quick{number}", GOOD) for number in range(2)]
    long = [jobs.Job(f"long{number}", folder / f"long{number}", FOREVER) for number in range(4)]
    return quick + long


def session_processes(session):
    """Names of the live processes of a session, from /proc."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            text = (entry / "stat").read_text()
        except OSError:
            continue
        fields = text[text.rfind(")") + 2:].split()
        if fields[0] != "Z" and int(fields[3]) == session:
            found.append(text[text.find("(") + 1:text.rfind(")")])
    return found


@pytest.mark.parametrize("target", ["group", "python"])
def test_an_interrupt_stops_the_pool(tmp_path, target):
    script = tmp_path / "pool.py"
    script.write_text(POOL.format(tests=str(Path(__file__).parent), folder=str(tmp_path / "runs")))
    environment = dict(os.environ, AVER_WORKERS="2")
    print("starting a pool of two quick and four endless ngspice jobs on two workers")
    # A shell starts a background job with SIGINT ignored, and the pool would inherit that
    process = subprocess.Popen([sys.executable, str(script)], cwd=tmp_path, env=environment, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, start_new_session=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))

    # Wait for the quick results and the two long runs
    deadline = time.monotonic() + 60
    while time.monotonic() < deadline:
        finished = all((tmp_path / "runs" / f"quick{number}" / "result.json").is_file() for number in range(2))
        if finished and session_processes(process.pid).count("ngspice") == 2:
            break
        assert process.poll() is None, process.communicate()
        time.sleep(0.05)
    else:
        process.kill()
        pytest.fail(f"the pool did not reach its two long runs: {process.communicate()}")

    # Send SIGINT as a terminal would, or to the Python process alone
    print(f"sending SIGINT to the {target}")
    sent = time.monotonic()
    if target == "group":
        os.killpg(process.pid, signal.SIGINT)
    else:
        os.kill(process.pid, signal.SIGINT)
    try:
        stdout, stderr = process.communicate(timeout=30)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        pytest.fail("the pool went on for 30 s after SIGINT")
    seconds = time.monotonic() - sent
    print(f"exit status {process.returncode} after {seconds:.2f} s")
    print(f"stderr: {stderr.strip()}")
    assert seconds < 5
    assert process.returncode == 130
    assert stderr.splitlines() == ["interrupted: kept 2 finished jobs (2 run, 0 cached) for the next run"]
    left = session_processes(process.pid)
    print(f"processes left in its session: {left}")
    assert left == []

    print("the quick jobs are cached and the long ones are not")
    batch = pool_jobs(tmp_path / "runs")
    for job in batch[:2]:
        assert jobs.cached(job) is not None
    for job in batch[2:]:
        assert jobs.cached(job) is None
        assert not (job.folder / "result.json").exists()


def test_a_failed_job_stops_the_pool(tmp_path, monkeypatch):
    monkeypatch.setenv("AVER_WORKERS", "2")
    broken = GOOD.replace("let half = v(b)", "meas op missing find v(nowhere)\nlet half = v(b)")
    batch = [jobs.Job("broken", tmp_path / "broken", broken)]
    batch += [jobs.Job(f"long{number}", tmp_path / f"long{number}", FOREVER) for number in range(2)]
    print("a failed job ends the pool at once, killing the endless one beside it")
    started = time.monotonic()
    with pytest.raises(spice.SpiceError, match="broken"):
        jobs.run_all(batch, "failing")
    print(f"failed after {time.monotonic() - started:.2f} s")
    assert time.monotonic() - started < 10
    assert not spice._RUNNING


def test_a_half_written_folder_runs_again(tmp_path):
    job = jobs.Job("divider", tmp_path / "divider", GOOD)
    jobs.execute(job)
    print("a folder left by a killed run holds its deck and log but no result")
    (tmp_path / "divider" / "result.json").rename(tmp_path / "divider" / "result.json.partial")
    assert jobs.cached(job) is None
    assert not jobs.execute(job)[3]
    assert jobs.cached(job) is not None
    assert not (tmp_path / "divider" / "result.json.partial").exists()


@pytest.mark.parametrize("text", ["three", "0", "-1", "2.5"])
def test_a_wrong_worker_count_fails(monkeypatch, text):
    print(f"AVER_WORKERS={text} fails in one line")
    monkeypatch.setenv("AVER_WORKERS", text)
    with pytest.raises(jobs.SettingError, match=f"AVER_WORKERS={text} "):
        jobs.workers()


def test_the_worker_count(monkeypatch):
    monkeypatch.setenv("AVER_WORKERS", "3")
    assert jobs.workers() == 3
    print("without AVER_WORKERS the pool takes the cores this process may use")
    monkeypatch.delenv("AVER_WORKERS")
    assert jobs.workers() == len(os.sched_getaffinity(0))


def test_progress_counts_cached_jobs_without_core_time():
    progress = jobs.Progress(expected=100, seconds_per_transient=0.5, workers=2)
    print(progress.line())
    assert progress.left() == pytest.approx(25.0)
    progress.add([{"record": "trial"}] * 10, 8.0, False)
    progress.add([{"record": "trial"}] * 30, 0.0, True)
    progress.add([{"record": "leakage"}], 1.0, False)
    print(progress.line())
    assert (progress.done, progress.run, progress.cached) == (3, 2, 1)
    assert progress.transients == 40
    assert progress.core_seconds == pytest.approx(9.0)
    print("a tenth of the transients run moves the rate a tenth of the way from 0.5 s to the measured 0.9 s")
    assert progress.rate() == pytest.approx(0.54)
    assert progress.left() == pytest.approx(60 * 0.54 / 2)
    assert "40 of about 100 transients" in progress.line()
    progress.add([{"record": "trial"}] * 70, 10.0, False)
    print(progress.line())
    assert progress.line().endswith("past the estimate")


def test_a_batch_starts_its_heaviest_jobs_first(tmp_path, monkeypatch):
    started = []
    monkeypatch.setattr(jobs, "execute", lambda job: started.append(job.name) or (job.name, [], 0.0, True))
    for order in (("light", "heavy", "middle"), ("heavy", "middle", "light")):
        started.clear()
        weights = {"light": 1, "middle": 4, "heavy": 21}
        batch = [jobs.Job(name, tmp_path / name, GOOD, weight=weights[name]) for name in order]
        jobs.run_all(batch, "weights", count=1)
        print(f"listed {order}, started {started}")
        assert started == ["heavy", "middle", "light"]
