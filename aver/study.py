"""The study: cells and corners built so far"""

import json
import os
import subprocess
import time
from datetime import datetime, timezone
from pathlib import Path

from . import characterise, jobs, netlist
from .kit import KitLibrary
from .libwriter import write_library
from .measure import Corner

KIT_LIBRARY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
EXTRACT_CONFIGURATION = "signoff/aging.toml"
LIBRARY_NAME = "aver_reset__{corner}"

# Fresh corners: name, process, supply, temperature
CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.8, 25.0),
}

# What the study builds so far, corner by corner
BUILT = {
    "tt_025C_1v80": ["sky130_fd_sc_hd__dfrtp_1"],
}

# The fixed CI sample
SAMPLE = {
    "tt_025C_1v80": ["sky130_fd_sc_hd__dfrtp_1"],
}

# Expected core seconds per transient and transients per search, from the study run of
# dfrtp_1 at tt_025C_1v80 on two cores
SECONDS_PER_TRANSIENT = 0.5
TRANSIENTS_PER_SEARCH = 19


def kit_path(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return Path(root) / os.environ.get("PDK", "sky130A") / KIT_LIBRARY.format(corner=corner)


def fresh_netlist(cell, corner, root):
    """The capacitance-only extraction of a kit cell, copied as the fresh corner netlist."""
    extracted = netlist.extract(root / EXTRACT_CONFIGURATION, cell, root / "build" / "extracted")
    return netlist.corner_netlist(extracted, corner, cell, root)


def estimate(characterisers):
    """Count searches and transients before a run starts.

    A constraint table is searched at its corners in one state and at its inner
    points in one state; every other state costs two transients a corner.
    """
    searches = transients = 0
    for item in characterisers:
        for arc in item.arcs:
            states = len(arc.states)
            corners = len(arc.corners())
            if arc.kind == "delay":
                transients += len(arc.points()) + (corners * states if states > 1 else 0)
            else:
                searches += len(arc.points())
                transients += len(arc.points()) * TRANSIENTS_PER_SEARCH + (states - 1) * corners * 2
    return searches, transients


def run(selection, root):
    """Characterise each (corner, cells) of a selection and write one library per corner."""
    root = Path(root)
    written = []
    for corner_name, cells in selection.items():
        corner = CORNERS[corner_name]
        kit = KitLibrary.load(kit_path(corner_name))
        items = []
        for cell in cells:
            path = fresh_netlist(cell, corner_name, root)
            subcircuit = netlist.read(path, cell)
            items.append(characterise.Characteriser(kit, kit.cell(cell), corner, path, root, subcircuit.ports))
        searches, transients = estimate(items)
        print(f"{corner_name}: {len(items)} cells, about {searches} searches and {transients} transients, "
              f"about {transients * SECONDS_PER_TRANSIENT / 3600:.2f} core-hours on {jobs.workers()} workers",
              flush=True)
        started = time.monotonic()
        models = []
        summaries = []
        for item in items:
            result = item.characterise()
            models.append(characterise.cell_model(kit, item.kit_cell, result))
            summaries.append(summary(result))
            print(f"{result.cell} at {corner_name}: {result.jobs} jobs, {result.transients} transients, "
                  f"{result.core_seconds / 60:.1f} core-minutes", flush=True)
        library = root / "build" / "lib" / f"{corner_name}.lib"
        library.parent.mkdir(parents=True, exist_ok=True)
        banner = (f"/* Written by aver-reset (python -m aver) from its own ngspice runs of {', '.join(cells)} "
                  f"at {corner_name}. Do not edit: rerun the study. */\n")
        library.write_text(banner + write_library(kit, LIBRARY_NAME.format(corner=corner_name), models))
        record = root / "build" / "lib" / f"{corner_name}.json"
        record.write_text(json.dumps({"corner": corner_name, "run": run_name(root),
                                      "seconds": time.monotonic() - started, "cells": summaries}, indent=1))
        print(f"wrote {library.relative_to(root)}", flush=True)
        written.append(library)
    return written


def run_name(root):
    """The commit and time of a run, which the reports name."""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no commit"
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"commit {commit}, {stamp}"


def summary(result):
    """What the reports need of one cell, with points as strings."""
    def keyed(table):
        return {arc: {str(point): value for point, value in points.items()} for arc, points in table.items()}

    searches = {arc: {state: {str(point): {"value": search.value, "pass_fail": search.pass_fail,
                                           "reference": search.reference, "steps": search.steps,
                                           "at_floor": search.at_floor}
                              for point, search in points.items()}
                      for state, points in states.items()}
                for arc, states in result.searches.items()}
    return {
        "cell": result.cell,
        "corner": result.corner,
        "delays": keyed(result.delays),
        "constraints": keyed(result.constraints),
        "screens": {arc: {state: {str(point): value for point, value in points.items()}
                          for state, points in states.items()} for arc, states in result.screens.items()},
        "searches": searches,
        "checks": {arc: {state: {str(point): pair for point, pair in points.items()}
                         for state, points in states.items()} for arc, states in result.checks.items()},
        "capacitance": result.capacitance,
        "leakage": result.leakage,
        "transients": result.transients,
        "core_seconds": result.core_seconds,
        "jobs": result.jobs,
    }
