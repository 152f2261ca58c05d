"""Jobs: one ngspice run in its own folder"""

import hashlib
import json
import os
import shutil
import signal
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed, wait
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

FORMAT = 2
TRANSIENT_RECORDS = ("trial", "capacitance", "state")
KILL_CHECK_SECONDS = 0.1


class SettingError(ValueError):
    """A setting of the user's that the run cannot start with."""


@dataclass
class Job:
    """One deck with its scripts; its records are cached by the hash of its inputs."""

    name: str
    folder: Path
    deck: str
    scripts: dict = field(default_factory=dict)
    inputs: tuple = ()  # files whose contents the deck reads
    outputs: tuple = ()  # files the deck writes and the caller reads
    weight: int = 1  # searches or runs in the deck, which orders a batch longest first
    shared: tuple = ()  # other runs' folders of this job, read for a cached result and never written
    root: Path | None = None  # the project's root, which the key leaves out of every path

    def key(self):
        digest = hashlib.sha256()
        digest.update(f"format {FORMAT}\n".encode())
        digest.update(self.portable(self.deck).encode())
        for name in sorted(self.scripts):
            digest.update(name.encode())
            digest.update(self.portable(self.scripts[name]).encode())
        for path in self.inputs:
            digest.update(self.portable(str(path)).encode())
            digest.update(file_digest(path).encode())
        return digest.hexdigest()

    def portable(self, text):
        """text with the project's root named alike wherever the project lies.

        Sign-off plants each fault in a copy of the project and its build, and a key
        that held the root would run every job of the copy again.
        """
        if self.root is None:
            return text
        return text.replace(f"{Path(self.root).resolve()}/", "<root>/")


_DIGESTS = {}


def file_digest(path):
    path = Path(path)
    stat = path.stat()
    tag = (str(path.resolve()), stat.st_size, stat.st_mtime_ns)
    if tag not in _DIGESTS:
        _DIGESTS[tag] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _DIGESTS[tag]


def cached(job):
    """The saved result of a job with the same key, in its own folder or else in a shared one.

    A job that writes files for its caller takes its own folder's result only, since
    the caller reads those files there.
    """
    key = job.key()
    for folder in (job.folder, *(() if job.outputs else job.shared)):
        saved = saved_result(Path(folder), job, key)
        if saved is not None:
            return saved
    return None


def saved_result(folder, job, key):
    result = folder / "result.json"
    if not result.is_file():
        return None
    try:
        saved = json.loads(result.read_text())
    except json.JSONDecodeError:
        return None
    if saved.get("key") != key:
        return None
    if any(not (folder / name).is_file() for name in job.outputs):
        return None
    return saved


def execute(job):
    """Run one job, or take its cached records; returns (name, records, seconds, cached)."""
    saved = cached(job)
    if saved is not None:
        return job.name, saved["records"], saved["seconds"], True
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    start = time.monotonic()
    usage = {}
    records = spice.run(folder, job.deck, job.scripts, usage)
    seconds = time.monotonic() - start

    # Write the result whole and last, so that a killed job never looks cached
    partial = folder / "result.json.partial"
    partial.write_text(json.dumps({"key": job.key(), "records": records, "seconds": seconds,
                                   "peak_bytes": usage["peak_bytes"]}))
    os.replace(partial, folder / "result.json")
    return job.name, records, seconds, False


def workers():
    """The pool's size: AVER_WORKERS, or the cores this process may use."""
    text = os.environ.get("AVER_WORKERS", "").strip()
    if not text:
        return max(1, len(os.sched_getaffinity(0)))
    if not text.isdigit() or int(text) < 1:
        raise SettingError(f"AVER_WORKERS={text} is not a whole number of workers of 1 or more")
    return int(text)


def transients(records):
    return sum(1 for record in records if record["record"] in TRANSIENT_RECORDS)


def duration(seconds):
    if seconds < 90:
        return f"{seconds:.0f} s"
    if seconds < 90 * 60:
        return f"{seconds / 60:.0f} min"
    return f"{seconds / 3600:.1f} h"


@dataclass
class Progress:
    """Jobs done over a whole run, against the transients expected when it started."""

    expected: int = 0
    seconds_per_transient: float = 0.0  # the estimate's core seconds
    workers: int = 1
    run: int = 0
    cached: int = 0
    transients: int = 0
    run_transients: int = 0
    core_seconds: float = 0.0

    @property
    def done(self):
        return self.run + self.cached

    def add(self, records, seconds, was_cached):
        count = transients(records)
        self.transients += count
        if was_cached:
            self.cached += 1
            return
        self.run += 1
        self.run_transients += count
        self.core_seconds += seconds

    def rate(self):
        """Core seconds per transient, moving from the estimate to the measured rate as the run goes on.

        The first jobs of a cell are short delay and capacitance runs, so their rate alone
        would promise far too little time for the constraint searches that follow.
        """
        if not self.run_transients:
            return self.seconds_per_transient
        weight = min(self.run_transients / self.expected, 1.0) if self.expected else 1.0
        measured = self.core_seconds / self.run_transients
        return (1 - weight) * self.seconds_per_transient + weight * measured

    def left(self):
        """Wall seconds left, with every worker busy."""
        return max(self.expected - self.transients, 0) * self.rate() / self.workers

    def line(self):
        text = (f"  overall: {self.done} jobs done ({self.run} run, {self.cached} cached), "
                f"{self.core_seconds / 60:.1f} core-minutes")
        if not self.expected:
            return text
        text += f", {self.transients} of about {self.expected} transients"
        if self.transients >= self.expected:
            return text + ", past the estimate"
        return text + f", about {duration(self.left())} left"


PROGRESS = Progress()


def track(expected, seconds_per_transient):
    """Start counting a run's progress against its expected transients."""
    global PROGRESS
    PROGRESS = Progress(expected, seconds_per_transient, workers())
    return PROGRESS


class Stop:
    """The stop of one pool: set by an interrupt or a failed job, read by the workers."""

    def __init__(self):
        self.stopping = False
        self.interrupted = False

    def interrupt(self, signum, frame):
        # Kill the running jobs here rather than raise, so that the main thread is never
        # left half way through the pool's cleanup; it wakes as their jobs fail.
        self.interrupted = True
        self.stopping = True
        spice.kill_running()

    def execute(self, job):
        if self.stopping:
            return None
        return execute(job)

    def halt(self, futures):
        """Cancel the queued jobs and kill the running ones until every job has ended."""
        self.stopping = True
        for future in futures:
            future.cancel()
        while not all(future.done() for future in futures):
            spice.kill_running()
            wait(futures, timeout=KILL_CHECK_SECONDS)


def run_all(jobs, label, count=None):
    """Run jobs on a thread pool, one ngspice process each, printing a line per job.

    An interrupt kills every running ngspice process, keeps the finished jobs for
    the cache and raises KeyboardInterrupt once every job has ended.
    """
    if not jobs:
        return {}
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise ValueError(f"{label}: two jobs share a name")
    count = count or workers()
    results = {}
    started = time.monotonic()
    stop = Stop()

    # Take over Ctrl-C
    handled = (threading.current_thread() is threading.main_thread()
               and signal.getsignal(signal.SIGINT) is signal.default_int_handler)
    if handled:
        signal.signal(signal.SIGINT, stop.interrupt)
    pool = ThreadPoolExecutor(max_workers=min(count, len(jobs)))
    # Start the heaviest jobs first, so that a light one ends the batch rather than a heavy one
    futures = [pool.submit(stop.execute, job) for job in sorted(jobs, key=lambda job: -job.weight)]
    failure = None
    try:
        for future in as_completed(futures):
            if stop.interrupted:
                break
            name, records, seconds, was_cached = future.result()
            results[name] = records
            PROGRESS.add(records, seconds, was_cached)
            note = "cached" if was_cached else f"{seconds:.1f} s"
            print(f"  [{label} {len(results)}/{len(jobs)}] {name}: {note}", flush=True)
            print(PROGRESS.line(), flush=True)
    except Exception as error:
        failure = error
    finally:
        stop.halt(futures)
        pool.shutdown()
        if handled:
            signal.signal(signal.SIGINT, signal.default_int_handler)

    # Count the jobs that ended meanwhile
    for future in futures:
        if not future.cancelled() and future.exception() is None and future.result() is not None:
            name, records, seconds, was_cached = future.result()
            if name not in results:
                results[name] = records
                PROGRESS.add(records, seconds, was_cached)

    # Report an interrupt before a failure, since the interrupt may have killed the failed job
    if stop.interrupted:
        raise KeyboardInterrupt
    if failure is not None:
        raise failure
    print(f"  {label}: {len(jobs)} jobs in {time.monotonic() - started:.0f} s", flush=True)
    return results


def core_seconds(folders):
    """Core time spent in the runs of these job folders, cached or not."""
    total = 0.0
    for folder in folders:
        result = Path(folder) / "result.json"
        if result.is_file():
            total += json.loads(result.read_text()).get("seconds", 0.0)
    return total
