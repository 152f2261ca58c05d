"""Jobs: one ngspice run in its own folder"""

import hashlib
import json
import os
import shutil
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

FORMAT = 1


@dataclass
class Job:
    """One deck with its scripts; its records are cached by the hash of its inputs."""

    name: str
    folder: Path
    deck: str
    scripts: dict = field(default_factory=dict)
    inputs: tuple = ()  # files whose contents the deck reads
    outputs: tuple = ()  # files the deck writes and the caller reads

    def key(self):
        digest = hashlib.sha256()
        digest.update(f"format {FORMAT}\n".encode())
        digest.update(self.deck.encode())
        for name in sorted(self.scripts):
            digest.update(name.encode())
            digest.update(self.scripts[name].encode())
        for path in self.inputs:
            digest.update(str(path).encode())
            digest.update(file_digest(path).encode())
        return digest.hexdigest()


_DIGESTS = {}


def file_digest(path):
    path = Path(path)
    stat = path.stat()
    tag = (str(path.resolve()), stat.st_size, stat.st_mtime_ns)
    if tag not in _DIGESTS:
        _DIGESTS[tag] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _DIGESTS[tag]


def cached(job):
    result = Path(job.folder) / "result.json"
    if not result.is_file():
        return None
    try:
        saved = json.loads(result.read_text())
    except json.JSONDecodeError:
        return None
    if saved.get("key") != job.key():
        return None
    if any(not (Path(job.folder) / name).is_file() for name in job.outputs):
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
    records = spice.run(folder, job.deck, job.scripts)
    seconds = time.monotonic() - start
    (folder / "result.json").write_text(json.dumps({"key": job.key(), "records": records, "seconds": seconds}))
    return job.name, records, seconds, False


def workers():
    count = os.environ.get("AVER_WORKERS")
    if count:
        return max(1, int(count))
    return max(1, len(os.sched_getaffinity(0)))


def run_all(jobs, label, count=None):
    """Run jobs on a process pool, one ngspice thread each, printing a line per job."""
    if not jobs:
        return {}
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise ValueError(f"{label}: two jobs share a name")
    count = count or workers()
    results = {}
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=min(count, len(jobs))) as pool:
        futures = [pool.submit(execute, job) for job in jobs]
        for done, future in enumerate(as_completed(futures), start=1):
            name, records, seconds, was_cached = future.result()
            results[name] = records
            note = "cached" if was_cached else f"{seconds:.1f} s"
            print(f"  [{label} {done}/{len(jobs)}] {name}: {note}", flush=True)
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
