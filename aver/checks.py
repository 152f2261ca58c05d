"""Own checks on the written libraries"""

import json
import re
from fnmatch import fnmatchcase
from pathlib import Path

from . import change, compare, direction, paths, project, unseen
from .liberty import LibertyError

CLASS_LIMIT_PCT = compare.CLASS_LIMIT_PCT
GATE_FIGURE = re.compile(r"kit_median_error_(\w+?)_(constraints|extracted|plain)_pct")
OWN_GATES = ("class_medians", "unseen_points", "timed_paths")
GATE_CHECKS = ("reference",)
PLAIN_NAME = "plain"
PENDING_KEY = re.compile(r"[A-Za-z0-9_.*/-]+:[A-Za-z0-9_.-]+(:[A-Za-z0-9_.*/-]+)?")


class CheckError(RuntimeError):
    pass


def class_medians(corner, library, cells, kit=None):
    """Median kit error of each constraint class, held to the specification's 25 %.

    The kit's library of the corner is the default; a test passes its own.
    """
    left_out = unseen.left_out_keys(library)
    found = compare.entries(kit if kit is not None else project.kit_path(corner), library, cells, left_out)
    groups = {compare.group_of(kind, timing_type) for _, (_, _, timing_type, kind) in left_out}
    return judge_classes(compare.medians(found), library, groups)


def judge_classes(medians, where, left_out=()):
    """Each constraint class with its median and whether it lies within the bound, or None
    for a class of left_out whose every table the study left out; any other missing class fails."""
    rows = []
    for group in compare.CONSTRAINT_CLASSES:
        if group not in medians:
            if group in left_out:
                rows.append((group, None, True))
                continue
            raise CheckError(f"{where}: no {group} entry to compare")
        rows.append((group, medians[group], medians[group] <= CLASS_LIMIT_PCT))
    return rows


def pending_rows(path):
    """Rows of the pending list as (key, reason); a garbled row, or a key that stands twice, fails."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise CheckError(f"{path}: not text: {error}") from None
    rows = []
    seen = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, reason = pending_row(text, f"{path}:{number}")
        if key in seen:
            raise CheckError(f"{path}:{number}: the row {key} stands twice, first at line {seen[key]}")
        seen[key] = number
        rows.append((key, reason))
    return rows


def pending_row(text, where):
    """One row as (key, reason).

    A key is NAME:CHECK or NAME:CHECK:ITEM of letters, digits and _ . - /, with *
    allowed in NAME and ITEM as signoff allows it; anything else is garbled.
    """
    parts = text.split(None, 1)
    key = parts[0]
    if not PENDING_KEY.fullmatch(key):
        raise CheckError(f"{where}: the key {key} is not NAME:CHECK or NAME:CHECK:ITEM")
    if len(parts) < 2:
        raise CheckError(f"{where}: the row {key} gives no reason")
    return key, parts[1]


def gates_on_pending(rows, built_corners):
    """Rows that park an accuracy gate: an own gate, the reference check, or a kit median of a built corner.

    A kit median goal of a corner that has no library yet may stand there, since
    nothing can be measured for it. A wildcard item, or a row of the whole goals
    check, parks every figure that it matches.
    """
    figures = [f"kit_median_error_{corner}_constraints_pct" for corner in built_corners]
    parked = []
    for key, _ in rows:
        parts = key.split(":")
        match = GATE_FIGURE.search(key)
        if any(gate in key for gate in OWN_GATES):
            parked.append(key)
        elif match and match.group(1) in built_corners:
            parked.append(key)
        elif len(parts) > 1 and parts[1] in GATE_CHECKS:
            parked.append(key)
        elif len(parts) > 1 and parts[1] == "goals" and figures and (
                len(parts) == 2 or any(fnmatchcase(figure, parts[2]) for figure in figures)):
            parked.append(key)
    return parked


def left_out_and_listed(library, corner, pending):
    """Why a plain library was left out, where its study record says so and a pending row lists it."""
    record = library.with_suffix(".json")
    if not record.is_file():
        return ""
    try:
        misses = json.loads(record.read_text()).get("left_out")
    except (json.JSONDecodeError, UnicodeDecodeError, AttributeError):
        return ""
    key = f"{PLAIN_NAME}:liberty:{corner}/present"
    if not misses or pending is None or key not in dict(pending):
        return ""
    return f"misses {'; '.join(misses)}, and signoff/pending lists {key}"


def run(root, selection, plain=None):
    """Every own check on the libraries of a selection, the fixed probe cases included,
    and on the plain libraries of plain; returns the count of failures.

    A check that can't run counts as a failure. The pending list is held against
    every built corner, not only the selection's, since a narrowed run must not let
    another corner's kit median stand there.
    """
    root = Path(root)
    failures = 0
    try:
        pending = pending_rows(root / "signoff" / "pending")
    except CheckError as error:
        print(f"FAIL the pending list can't be read: {error}")
        failures += 1
        pending = None
    for corner, cells, on_plain in project.judged_libraries(selection, plain):
        library = project.library_path(root, corner, on_plain)
        if on_plain and not library.is_file():
            listed = left_out_and_listed(library, corner, pending)
            print(f"{'left out' if listed else 'FAIL'} {corner} on the kit's plain SPICE: {listed or 'no library'}")
            failures += 0 if listed else 1
            continue
        if not library.is_file():
            print(f"FAIL {corner}: {library.relative_to(root)} is missing")
            failures += 1
            continue
        stale = f"{PLAIN_NAME}:liberty:{corner}/present"
        if on_plain and pending is not None and stale in dict(pending):
            print(f"FAIL {corner} on the kit's plain SPICE: the library is written, so remove {stale} "
                  f"from signoff/pending")
            failures += 1
        source = " on the kit's plain SPICE" if on_plain else ""
        if project.is_aged(corner):
            print(f"{corner} is aged, so its constraints are not compared with the kit's fresh tables; the "
                  f"unseen-point, change and direction checks judge them")
            failures += unseen.run(root, {corner: cells}, False, dict(pending) if pending is not None else None)
            continue
        print(f"kit median error of each constraint class at {corner}{source} (at most {CLASS_LIMIT_PCT:.0f} %)")
        try:
            judged = class_medians(corner, library, cells)
        except (CheckError, compare.CompareError, LibertyError, KeyError) as error:
            print(f"FAIL {corner}: the class medians can't be judged: {error}")
            failures += 1
            continue
        for group, value, passed in judged:
            if value is None:
                print(f"  left out {group}: the study left every table of the class out, and the unseen-point "
                      f"check below holds each to its row in signoff/pending")
                continue
            print(f"  {'pass' if passed else 'FAIL'} {group:16s} {value:6.1f} %")
            failures += 0 if passed else 1
        failures += unseen.run(root, {corner: cells}, on_plain, dict(pending) if pending is not None else None)
    aged = {corner: cells for corner, cells in selection.items() if project.is_aged(corner)}
    if aged:
        failures += change.run(root, aged)
        failures += direction.run(root, aged)
    failures += unseen.run_cases(root, selection, dict(pending) if pending is not None else None, plain)
    failures += paths.run(root, selection, project.written_plain(root, plain))
    if pending is not None:
        for key in gates_on_pending(pending, set(project.BUILT) | set(selection)):
            print(f"FAIL signoff/pending parks an accuracy gate: {key}")
            failures += 1
    print(f"own checks: {failures} failed")
    return failures
