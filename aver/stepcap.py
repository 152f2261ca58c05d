"""Step cap of the constraint decks"""

import dataclasses
import math
from pathlib import Path

from . import characterise, jobs, measure, project
from .kit import KitLibrary
from .netlist import read

CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = "tt_025C_1v80"
CAPS = (10e-12, 5e-12, 4e-12, 3e-12, 2e-12)
FINER = 5


class StepCapError(RuntimeError):
    pass


def worst_move(coarse, fine, where):
    """The largest difference between two runs of the same points."""
    if not coarse or set(coarse) != set(fine):
        raise StepCapError(f"{where}: the two runs do not hold the same points")
    moves = [abs(coarse[point] - fine[point]) for point in coarse]
    if not all(math.isfinite(move) for move in moves):
        raise StepCapError(f"{where}: a result is not a number")
    return max(moves)


def largest_passing(moves, stop):
    """The largest cap whose worst move is within the stop; moves maps a cap to its worst move."""
    if not moves:
        raise StepCapError("no cap was run")
    passing = [cap for cap, move in moves.items() if move <= stop * (1 + 1e-9)]
    if not passing:
        raise StepCapError(f"no cap keeps every result within {stop * 1e12:g} ps")
    return max(passing)


def compared_states(arc):
    """The first switching parked state of an arc and its clocked twin."""
    number = next((n for n, state in enumerate(arc.states) if state.criterion == "switch"), 0)
    parked = arc.states[number]
    return [parked, dataclasses.replace(parked, history="clocked")]


def run(root, corner_name, cell):
    """Search every constraint table's corners at each cap and at a fifth of it."""
    root = Path(root)
    corner = project.CORNERS[corner_name]
    kit = KitLibrary.load(project.kit_path(corner_name))
    path = project.fresh_netlist(cell, corner_name, root)
    item = characterise.Characteriser(kit, kit.cell(cell), corner, path, root, read(path, cell).ports)
    item.folder = root / "build" / "runs" / "step_cap" / corner_name / cell
    item.find_states()

    # Write one job per table, state and step, each step once
    steps = sorted({femtoseconds(step) for cap in CAPS for step in (cap, cap / FINER)})
    planned = []
    for arc in item.arcs:
        if arc.kind == "delay":
            continue
        for state in compared_states(arc):
            for step in steps:
                item.setting.step_factor = measure.CONSTRAINT_STEP_CAP / (step * 1e-15)
                deck, scripts = measure.constraint_deck(item.setting, arc, state,
                                                        item.nodes[characterise.state_key(state)], arc.corners())
                job = item.job(f"{arc.name}.{state.history}.{step}fs", deck, scripts)
                planned.append((arc, state, step, job))
    item.setting.step_factor = 1
    records = item.run([entry[-1] for entry in planned], "constraint corners at each step cap")

    # Read every search and its core time
    found = {}
    seconds = {}
    for arc, state, step, job in planned:
        searches = measure.read_searches(records[job.name], arc, state, arc.corners())
        found[(arc.name, state.label(), step)] = {point: search.value for point, search in searches.items()}
        seconds[step] = seconds.get(step, 0.0) + jobs.core_seconds([job.folder])

    # Compare each cap with a fifth of it
    rows = []
    worst = {}
    for arc in item.arcs:
        if arc.kind == "delay":
            continue
        for state in compared_states(arc):
            for cap in CAPS:
                coarse, fine = femtoseconds(cap), femtoseconds(cap / FINER)
                move = worst_move(found[(arc.name, state.label(), coarse)], found[(arc.name, state.label(), fine)],
                                  f"{arc.name} from {state.label()} at {cap * 1e12:g} ps")
                rows.append((arc.name, state.label(), cap, move))
                worst[cap] = max(worst.get(cap, 0.0), move)
    return rows, worst, {cap: (seconds[femtoseconds(cap)], seconds[femtoseconds(cap / FINER)]) for cap in CAPS}


def femtoseconds(step):
    """A step as a whole count of femtoseconds, so that equal steps share one job."""
    return round(step * 1e15)


def write(root, corner_name, cell):
    root = Path(root)
    rows, worst, seconds = run(root, corner_name, cell)
    chosen = largest_passing(worst, measure.STOP)
    lines = ["# Step cap of the constraint decks", "",
             f"Made by `make stepcap` from the run of {project.run_name(root)}, on {cell} at {corner_name}. "
             f"Every constraint table is searched at its corners from its first switching state in both "
             f"histories, once at each cap and once at a fifth of it. A move is the largest difference "
             f"between the two at any corner, given in ps under the cap of its column. A search's precision "
             f"is its stop of {measure.STOP * 1e12:g} ps, so a cap passes when no table moves by more than "
             f"that.", ""]
    caps = sorted(worst, reverse=True)
    lines += ["| Table | State | " + " | ".join(f"{cap * 1e12:g} ps" for cap in caps) + " |",
              "|---|---|" + "---|" * len(caps)]
    moves = {(name, label, cap): move for name, label, cap, move in rows}
    for name, label in dict.fromkeys((name, label) for name, label, _, _ in rows):
        lines.append(f"| {name} | {label} | " + " | ".join(f"{moves[(name, label, cap)] * 1e12:.3f}" for cap in caps)
                     + " |")
    lines.append("| worst | | " + " | ".join(f"{worst[cap] * 1e12:.3f}" for cap in caps) + " |")
    lines += ["", "| Cap | Core-seconds at the cap | Core-seconds at a fifth of it |", "|---|---|---|"]
    for cap in caps:
        lines.append(f"| {cap * 1e12:g} ps | {seconds[cap][0]:.0f} | {seconds[cap][1]:.0f} |")
    lines += ["", f"The largest cap that passes is {chosen * 1e12:g} ps, and the constraint decks use "
              f"{measure.CONSTRAINT_STEP_CAP * 1e12:g} ps.", ""]
    path = root / "reports" / "step_cap.md"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines))
    print(f"wrote {path.relative_to(root)}")
    if abs(chosen - measure.CONSTRAINT_STEP_CAP) > 1e-18:
        raise StepCapError(f"the largest passing cap is {chosen * 1e12:g} ps, but the decks use "
                           f"{measure.CONSTRAINT_STEP_CAP * 1e12:g} ps")
