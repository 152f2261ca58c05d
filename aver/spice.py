"""ngspice decks, runs and records"""

import os
import re
import subprocess
import threading
from pathlib import Path

DECKS = Path(__file__).parent / "decks"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
RECORD = re.compile(r"^aver (\w+)\s*$")
VALUE = re.compile(r"^(?:\w+\.)?(\w+) = (\S+)\s*$")
ERROR = re.compile(r"^\s*(?:Error|ERROR)\b|^aver error|fatal error|no such vector|no such variable", re.IGNORECASE)

# The FET models of one process corner: the kit's combined .lib section without the
# models of devices that no standard cell uses, which keeps each job's load short.
MODEL_FILES = (
    "libs.tech/combined/continuous/parameters_fet_{process}.spice",
    "libs.tech/combined/continuous/parameters_res_nom.spice",
    "libs.tech/combined/continuous/parameters_cap_nom.spice",
    "libs.tech/combined/continuous/models_global.spice",
    "libs.tech/combined/continuous/models_fet.spice",
    "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__{process}.pm3.spice",
    "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice",
)
# Seconds between readings of a run's peak memory; a peak in its last such interval is missed
PEAK_POLL = 0.1
SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")


class SpiceError(RuntimeError):
    pass


# Running ngspice processes, so that an interrupt can kill them
_RUNNING = set()
_RUNNING_LOCK = threading.Lock()


def kill_running():
    """Kill every ngspice process that run() has started and that has not ended."""
    with _RUNNING_LOCK:
        for process in _RUNNING:
            process.kill()


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise SpiceError(f"no kit at {path}")
    return path


def model_files(process):
    root = kit_root()
    files = [root / name.format(process=process) for name in MODEL_FILES]
    for path in files:
        if not path.is_file():
            raise SpiceError(f"model file {path} is missing")
    return files


def model_lines(process):
    lines = [f".param {switch}" for switch in SWITCHES]
    lines += [f'.include "{path}"' for path in model_files(process)]
    return "\n".join(lines)


def full_library_lines(process):
    return f'.lib "{kit_root() / "libs.tech/combined/sky130.lib.spice"}" {process}'


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"deck template {name} is missing")
    return path.read_text()


def render(text, **values):
    def replace(match):
        key = match.group(1)
        if key not in values:
            raise SpiceError(f"template value {key} is missing")
        return str(values[key])

    return PLACEHOLDER.sub(replace, text)


def number(value):
    return f"{value:.12g}"


def largest_of(terms):
    """A nutmeg expression for the largest of several expressions, which nutmeg lacks."""
    return _fold(terms, "+")


def smallest_of(terms):
    """A nutmeg expression for the smallest of several expressions."""
    return _fold(terms, "-")


def _fold(terms, sign):
    result = terms[0]
    for term in terms[1:]:
        result = f"(({result}) + ({term}) {sign} abs(({result}) - ({term}))) / 2"
    return result


def high_water(pid):
    """The peak resident memory in bytes of a running process, or 0 where it has ended."""
    try:
        status = Path(f"/proc/{pid}/status").read_text()
    except OSError:
        return 0
    for line in status.splitlines():
        if line.startswith("VmHWM:"):
            return int(line.split()[1]) * 1024
    return 0


def run(folder, deck, scripts=None, usage=None):
    """Write a deck and its command scripts into a run folder and run ngspice there. usage,
    a dict where given, takes the run's peak resident memory in bytes as "peak_bytes",
    read every PEAK_POLL seconds while it runs, or None for a run too short to read."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (scripts or {}).items():
        (folder / name).write_text(text)
    deck_path = folder / "deck.sp"
    log_path = folder / "deck.log"
    deck_path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-n", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        with _RUNNING_LOCK:
            _RUNNING.add(process)
        # Read the run's high-water mark of resident memory while it runs. The kernel's own count at
        # reaping also holds the memory of this process, which the child shares until it starts ngspice.
        peak = None
        try:
            while True:
                try:
                    returncode = process.wait(timeout=PEAK_POLL)
                    break
                except subprocess.TimeoutExpired:
                    peak = max(peak or 0, high_water(process.pid))
        finally:
            with _RUNNING_LOCK:
                _RUNNING.discard(process)
    if usage is not None:
        usage["peak_bytes"] = peak or None
    text = log_path.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if returncode != 0:
        problems.append(f"ngspice exit status {returncode}")
    if "aver done" not in text:
        problems.append("the deck did not reach its end")
    if problems:
        shown = "; ".join(problems[:5])
        raise SpiceError(f"{deck_path} failed, see {log_path}: {shown}")
    return records(text, log_path)


def records(text, source="log"):
    """Records that the decks print: an 'aver NAME' line, then 'name = value' lines."""
    found = []
    current = None
    for line in text.splitlines():
        match = RECORD.match(line)
        if match:
            current = {"record": match.group(1)}
            found.append(current)
            continue
        match = VALUE.match(line)
        if match and current is not None:
            try:
                current[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{source}: cannot read {line.strip()!r}")
            continue
        current = None
    return found
