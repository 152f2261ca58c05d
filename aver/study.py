"""The study: cells and corners built so far"""

import dataclasses
import json
import time
from pathlib import Path

from . import change, characterise, compare, grid, jobs, netlist, project, unseen
from .kit import KitLibrary
from .libwriter import write_library
from .plan import plan_cell

# Expected core seconds per transient and transients per search, from runs of the CI sample. The
# searches and the other states' points are rounded up from the CI run of commit 654bd71, where a
# cold search took 16.0, a warm one 7.9, and another state 4.7 at a table corner and 2.2 at an unseen point.
SECONDS_PER_TRANSIENT = 0.3
TRANSIENTS_PER_COLD_SEARCH = 16
TRANSIENTS_PER_WARM_SEARCH = 9
TRANSIENTS_PER_OTHER_STATE_CORNER = 5
TRANSIENTS_PER_OTHER_STATE_POINT = 3
TRANSIENTS_PER_BEND = 26


def estimate(characterisers, further=None):
    """Count searches and transients before a run starts.

    Each state of a delay arc takes one window probe. A constraint table is searched
    cold at its corners in one state and warm at its inner points in one state; every
    other state and history costs a trial at each corner and at each gate point, with
    the warm searches of those that fail there. A pulse-width table adds one bend search and one searched point. The gate
    points of each table, with its further ones from further, {cell: {arc: [point]}},
    are searched warm from the library's value. Every state runs one preamble in each
    history that some run starts from, and the parked ones one capacitance run per
    input.
    """
    searches = transients = 0
    for item in characterisers:
        transients += len(item.started_states())
        transients += sum(len(arc.states) for arc in item.arcs if arc.kind == "delay")
        transients += len(characterise.every_state(item.cell)) * len(item.cell.inputs)
        for arc in item.arcs:
            states = len(arc.states)
            corners = len(arc.corners())
            if arc.kind == "delay":
                transients += len(arc.points()) + (corners * states if states > 1 else 0)
                continue
            searches += len(arc.points()) + corners
            transients += (corners * TRANSIENTS_PER_COLD_SEARCH + len(arc.points()) * TRANSIENTS_PER_WARM_SEARCH
                           + (states - 1) * corners * TRANSIENTS_PER_OTHER_STATE_CORNER)
            if arc.kind == "pulse":
                searches += 1
                transients += TRANSIENTS_PER_BEND + TRANSIENTS_PER_WARM_SEARCH

            # Count the gate points that judge the written table
            own = (further or {}).get(item.kit_cell.name, {}).get(arc.name)
            unseen_points = unseen.point_count(arc, item.cell, own)
            searches += unseen_points
            transients += unseen_points * (TRANSIENTS_PER_WARM_SEARCH + (states - 1) * TRANSIENTS_PER_OTHER_STATE_POINT)
    return searches, transients


def narrowed(arcs, tables, cell):
    """The constraint tables of a cell's planned arcs that a study narrowed to tables leaves
    out; every name in tables must be a constraint table of the cell."""
    names = {arc.name for arc in arcs if arc.kind != "delay"}
    unknown = sorted(set(tables) - names)
    if unknown:
        raise characterise.CharacteriseError(f"{cell} has no constraint table {', '.join(unknown)} to narrow to")
    return sorted(names - set(tables))


def check_tables(selection, tables):
    """Fail on a table to narrow to that some cell of the selection does not have."""
    for corner_name, cells in selection.items():
        kit = KitLibrary.load(project.kit_path(corner_name))
        for cell in cells:
            try:
                narrowed(plan_cell(characterise.plan_of(kit.cell(cell))), tables, cell)
            except characterise.CharacteriseError as error:
                raise jobs.SettingError(str(error)) from error


def run(selection, root, plain=False, tables=None):
    """Characterise each (corner, cells) of a selection and write one library per corner,
    on the extraction or, with plain, on the kit's plain SPICE. With tables, each
    library holds only those constraint tables beside the delays, capacitance and
    leakage, as a planted fault's build needs."""
    root = Path(root)
    source = "the kit's plain SPICE" if plain else "the capacitance-only extraction"

    # Extract and count first
    grids = grid.read_grids(root, plain)
    refused = grid.read_left_out(root, plain)
    gates = grid.read_gate_points(root, plain)
    prepared = []
    expected = 0
    for corner_name, cells in selection.items():
        corner = project.CORNERS[corner_name]
        base = project.base_corner(corner_name)
        kit = KitLibrary.load(project.kit_path(corner_name))
        items = []
        for cell in cells:
            leave_out = set(refused.get(base, {}).get(cell, {}))
            if tables:
                leave_out |= set(narrowed(plan_cell(characterise.plan_of(kit.cell(cell))), tables, cell))
            shift = None
            if plain:
                path = project.plain_netlist(cell, corner_name, root)
            else:
                path = project.extraction(cell, root)
                _, table = project.corner_netlist(cell, corner_name, root, path)
                if project.is_aged(corner_name):
                    shift = table
            subcircuit = netlist.read(path, cell)
            folder = root / "build" / "runs" / ("plain" if plain else "") / corner_name / cell
            items.append(characterise.Characteriser(kit, kit.cell(cell), corner, path, root, subcircuit.ports,
                                                    folder=folder, grids=base_grids(grids, base, cell),
                                                    left_out=leave_out, shift=shift))
        searches, transients = estimate(items, gates.get(base, {}))
        print(f"{corner_name} on {source}: {len(items)} cells, about {searches} searches and {transients} transients, "
              f"about {transients * SECONDS_PER_TRANSIENT / 3600:.2f} core-hours on {jobs.workers()} workers",
              flush=True)
        prepared.append((corner_name, cells, kit, items))
        expected += transients
    if len(prepared) > 1:
        print(f"in all: about {expected} transients, about {expected * SECONDS_PER_TRANSIENT / 3600:.2f} "
              f"core-hours", flush=True)
    jobs.track(expected, SECONDS_PER_TRANSIENT)

    # Characterise and write
    written = []
    for corner_name, cells, kit, items in prepared:
        started = time.monotonic()
        models = []
        summaries = []
        for item in items:
            # Start an aged corner from its base corner's values, which this run may have just written
            if project.is_aged(corner_name):
                start_from_base(root, corner_name, item)
            result = item.characterise()
            models.append(characterise.cell_model(kit, item.kit_cell, result))
            summaries.append(summary(result))
            print(f"{result.cell} at {corner_name} on {source}: {result.jobs} jobs, {result.transients} transients, "
                  f"{result.core_seconds / 60:.1f} core-minutes", flush=True)
        library = project.library_path(root, corner_name, plain)
        library.parent.mkdir(parents=True, exist_ok=True)
        left_out = library.with_suffix(".left_out.lib")
        for path in (library, left_out):
            path.unlink(missing_ok=True)
        banner = (f"/* Written by aver-reset (python -m aver) from its own ngspice runs of {', '.join(cells)} "
                  f"at {corner_name} on {source}. Do not edit: rerun the study. */\n")
        library.write_text(banner + write_library(kit, project.LIBRARY_NAME.format(corner=corner_name), models))

        # Leave out a plain library whose delays and slews miss, keeping it aside for the report. The
        # comparison skips the tables that were never characterised.
        left_by_refinement = refused_tables(root, project.base_corner(corner_name), items, plain)
        misses = []
        by_median = []
        if plain:
            found = plain_entries(kit, library, cells, left_by_refinement + narrowed_tables(items, left_by_refinement))
            misses = compare.plain_misses(compare.medians(found))
            if misses:
                library.rename(left_out)
                print(f"left out {library.relative_to(root)}, which misses {'; '.join(misses)}; "
                      f"kept as {left_out.relative_to(root)} for the report", flush=True)
            else:
                by_median = median_tables(items, compare.missed_tables(found))

        # Record each constraint table of a plain library that misses its kit median, and each table that
        # the refinement could not bring within its bound, which is never characterised
        refined_out = [] if misses else left_by_refinement
        left_out_tables = by_median + refined_out + narrowed_tables(items, refined_out)
        absent = {}
        for entry in left_out_tables:
            absent.setdefault(entry["cell"], {})[entry["arc"]] = entry
        for entry in by_median:
            print(f"left out {entry['arc']} of {entry['cell']} at {corner_name} on {source}: the table is "
                  f"{entry['median']:.1f} % from the kit's table at the median, against "
                  f"{compare.CLASS_LIMIT_PCT:.0f} %", flush=True)
        for entry in refined_out:
            print(f"left out {entry['arc']} of {entry['cell']} at {corner_name}: after its last round of refinement "
                  f"the table is {entry['error'] * 1e12:+.2f} ps from a direct search against "
                  f"{entry['bound'] * 1e12:.2f} ps at ({', '.join(f'{slew:g}' for slew in entry['slews'])}) ns",
                  flush=True)
        if by_median:
            models = [without_tables(model, absent.get(model.name, {})) for model in models]
            library.write_text(banner + write_library(kit, project.LIBRARY_NAME.format(corner=corner_name), models))

        # Write the record before the gate, whose searches start from its states and offsets
        write_record(root, library, corner_name, misses, left_out_tables, time.monotonic() - started, summaries)

        # Judge a written library's unseen points, and leave out each table that misses one
        if not misses:
            chosen = unseen.tables_to_leave_out(root, corner_name, cells, library, plain, absent)
            missed = {cell: {arc: point for arc, point in arcs.items() if arc not in absent.get(cell, {})}
                      for cell, arcs in chosen.items()}
            missed = {cell: arcs for cell, arcs in missed.items() if arcs}
            if missed:
                models = [without_tables(model, missed.get(model.name, {})) for model in models]
                library.write_text(banner + write_library(kit, project.LIBRARY_NAME.format(corner=corner_name), models))
            for cell, arcs in missed.items():
                for arc, point in sorted(arcs.items()):
                    left_out_tables.append(dataclasses.asdict(point) | {
                        "cell": cell, "bound": point.bound, "error": point.error, "by": "unseen points"})
                    print(f"left out {arc} of {cell} at {corner_name}: error {point.error * 1e12:+.2f} ps "
                          f"against {point.bound * 1e12:.2f} ps at its unseen point "
                          f"({', '.join(f'{slew:g}' for slew in point.slews)}) ns", flush=True)
        # Hold an aged library's ageing change to direct searches, and leave out each table that misses a point
        if project.is_aged(corner_name) and not plain:
            held = {}
            for entry in left_out_tables:
                held.setdefault(entry["cell"], {})[entry["arc"]] = entry
            changed = change.tables_to_leave_out(root, corner_name, cells, library, held)
            if changed:
                models = [without_tables(model, changed.get(model.name, {})) for model in models]
                library.write_text(banner + write_library(kit, project.LIBRARY_NAME.format(corner=corner_name), models))
            for cell, arcs in changed.items():
                for arc, entry in sorted(arcs.items()):
                    left_out_tables.append(entry)
                    print(f"left out {arc} of {cell} at {corner_name}: its ageing change is "
                          f"{entry['library_change'] * 1e12:+.2f} ps in the libraries and "
                          f"{entry['direct_change'] * 1e12:+.2f} ps directly, an error of {entry['error'] * 1e12:+.2f} "
                          f"ps against {entry['bound'] * 1e12:.2f} ps at ({', '.join(f'{slew:g}' for slew in entry['slews'])}) "
                          f"ns", flush=True)
        write_record(root, library, corner_name, misses, left_out_tables, time.monotonic() - started, summaries)
        if not misses:
            print(f"wrote {library.relative_to(root)}", flush=True)
            written.append(library)
    return written


def plain_entries(kit, library, cells, never):
    """The entries of a plain library beside the kit's, without the tables that the records
    of never, each with its cell and table key, left uncharacterised."""
    skipped = frozenset((entry["cell"], tuple(entry["table"])) for entry in never)
    return compare.entries(kit, library, cells, skipped)


def write_record(root, library, corner_name, misses, left_out_tables, seconds, summaries):
    """Write a library's study record beside it."""
    library.with_suffix(".json").write_text(json.dumps({
        "corner": corner_name, "run": project.run_name(root), "left_out": misses,
        "left_out_tables": left_out_tables, "seconds": seconds, "cells": summaries}, indent=1))


def base_grids(grids, base, cell):
    """The refined grids of a cell at its base corner. A refined pulse-width grid holds no
    bend, so an aged corner takes it and adds the bend of its own run."""
    return grids.get(base, {}).get(cell) or None


def start_from_base(root, corner_name, item):
    """Give an aged corner's characteriser its base corner's tables, the gaps of its other
    states above the first at the table corners and every state's pass-fail offsets at
    the kit's points, from the base corner's study record."""
    base = project.base_corner(corner_name)
    item.fresh = fresh_record(root, base, item.kit_cell.name)
    arcs = [arc for arc in item.arcs if arc.kind != "delay"]
    library = project.library_path(root, base)
    item.gaps = unseen.record_gaps(library, item.kit_cell.name, arcs, {arc.name: arc.corners() for arc in arcs},
                                   characterise.first_states(arcs))
    item.offsets = unseen.record_offsets(library, item.kit_cell.name, arcs,
                                         {arc.name: characterise.kit_points(arc, item.kit_grids[arc.name])
                                          for arc in arcs})


def fresh_record(root, base, cell):
    """{arc name: Table in seconds} of a cell's constraint tables in the record of its fresh
    base corner's last study, which an aged corner's searches start from."""
    record = project.library_path(root, base).with_suffix(".json")
    if not record.is_file():
        raise characterise.CharacteriseError(f"{record.relative_to(root)} is missing; characterise {base} "
                                             f"before its aged corners")
    summaries = [entry for entry in json.loads(record.read_text()).get("cells", []) if entry.get("cell") == cell]
    if len(summaries) != 1:
        raise characterise.CharacteriseError(f"{record.relative_to(root)} holds {len(summaries)} records of {cell}")
    return characterise.fresh_tables(summaries[0])


def median_tables(items, missed):
    """The records of the constraint tables of the characterisers of items that missed lists,
    {(cell, group name, table kind): median in percent}, each with its table key and class."""
    found = []
    for item in items:
        for arc in item.arcs:
            key = (item.kit_cell.name, compare.table_label(arc.related, arc.pin, arc.timing_type), arc.table)
            if arc.kind != "delay" and key in missed:
                found.append({"arc": arc.name, "kind": arc.kind, "class": compare.group_of(arc.table, arc.timing_type),
                              "median": missed[key], "table": [arc.pin, arc.related, arc.timing_type, arc.table],
                              "cell": item.kit_cell.name, "by": "kit median"})
    return found


def refused_tables(root, corner, items, plain=False):
    """The records of the tables that the refinement left out at a corner, on the extraction
    or with plain on the kit's plain SPICE, which the characterisers of items hold in their
    left_out, with each table's key."""
    refused = grid.read_left_out(root, plain).get(corner, {})
    found = []
    for item in items:
        arcs = item.left_out
        for name, entry in sorted(refused.get(item.kit_cell.name, {}).items()):
            if name not in arcs:
                raise characterise.CharacteriseError(f"{grid.grids_file(plain)} leaves out {name}, which the "
                                                     f"characteriser of {item.kit_cell.name} does not leave out")
            arc = arcs[name]
            found.append({"arc": name, "kind": arc.kind, "slews": entry["slews"], "library": entry["table"],
                          "direct": entry["direct"], "state": "", "table": [arc.pin, arc.related, arc.timing_type,
                                                                         arc.table],
                          "cell": item.kit_cell.name, "bound": entry["bound"], "error": entry["error"],
                          "by": "refinement"})
    return found


def narrowed_tables(items, refined_out):
    """The records of the tables that a narrowed study leaves out beside those that the
    refinement left out."""
    found = []
    for item in items:
        refused = {entry["arc"] for entry in refined_out if entry["cell"] == item.kit_cell.name}
        for name, arc in sorted(item.left_out.items()):
            if name not in refused:
                found.append({"arc": name, "kind": arc.kind, "cell": item.kit_cell.name, "by": "narrowed",
                              "table": [arc.pin, arc.related, arc.timing_type, arc.table]})
    return found


def without_tables(model, missed):
    """A cell model without the tables of missed, {arc name: record with its table key};
    a timing group that loses every table goes too."""
    keys = {tuple(entry["table"]) if isinstance(entry, dict) else entry.table for entry in missed.values()}
    for pin in model.pins:
        kept = []
        for timing in pin.timing:
            timing.tables = {kind: table for kind, table in timing.tables.items()
                             if (pin.name, timing.related_pin, timing.timing_type, kind) not in keys}
            if timing.tables:
                kept.append(timing)
        pin.timing = kept
    return model


def summary(result):
    """What the reports need of one cell, with points as strings."""
    def keyed(table):
        return {arc: {str(point): value for point, value in points.items()} for arc, points in table.items()}

    searches = {arc: {state: {str(point): {"value": search.value, "pass_fail": search.pass_fail,
                                           "reference": search.reference, "steps": search.steps,
                                           "doublings": search.doublings, "at_floor": search.at_floor}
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
        "bends": result.bends,
        "grids": result.grids,
        "capacitance": result.capacitance,
        "leakage": result.leakage,
        "transients": result.transients,
        "core_seconds": result.core_seconds,
        "jobs": result.jobs,
    }
