"""Own checks on the written libraries"""

import re
from pathlib import Path

from . import compare, study

CLASS_LIMIT_PCT = 25.0
GATE_FIGURE = re.compile(r"kit_median_error_(\w+?)_(constraints|extracted|plain)_pct")
OWN_GATES = ("class_medians", "unseen_points", "timed_paths")


class CheckError(RuntimeError):
    pass


def class_medians(corner, library, cells):
    """Median kit error of each constraint class, held to the specification's 25 %."""
    found = compare.entries(study.kit_path(corner), library, cells)
    medians = compare.medians(found)
    rows = []
    for group in compare.CONSTRAINT_CLASSES:
        if group not in medians:
            raise CheckError(f"{library}: no {group} entry to compare")
        rows.append((group, medians[group], medians[group] <= CLASS_LIMIT_PCT))
    return rows


def pending_rows(path):
    """Rows of the pending list as (key, reason); a row with no reason fails."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise CheckError(f"{path}:{number}: the row {parts[0]} gives no reason")
        rows.append((parts[0], parts[1]))
    return rows


def gates_on_pending(rows, built_corners):
    """Rows that park an accuracy gate: an own gate, or a kit median of a built corner.

    A kit median goal of a corner that has no library yet may stand there, since
    nothing can be measured for it.
    """
    parked = []
    for key, _ in rows:
        match = GATE_FIGURE.search(key)
        if match and match.group(1) in built_corners:
            parked.append(key)
        elif any(gate in key for gate in OWN_GATES):
            parked.append(key)
    return parked


def run(root, selection):
    """Every own check on the libraries of a selection; returns the count of failures."""
    root = Path(root)
    failures = 0
    for corner, cells in selection.items():
        library = root / "build" / "lib" / f"{corner}.lib"
        if not library.is_file():
            print(f"FAIL {corner}: {library.relative_to(root)} is missing")
            failures += 1
            continue
        print(f"kit median error of each constraint class at {corner} (at most {CLASS_LIMIT_PCT:.0f} %)")
        for group, value, passed in class_medians(corner, library, cells):
            print(f"  {'pass' if passed else 'FAIL'} {group:16s} {value:6.1f} %")
            failures += 0 if passed else 1
    parked = gates_on_pending(pending_rows(root / "signoff" / "pending"), set(selection))
    for key in parked:
        print(f"FAIL signoff/pending parks an accuracy gate: {key}")
    failures += len(parked)
    print(f"own checks: {failures} failed")
    return failures
