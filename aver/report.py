"""Reports of the last study"""

import json
from pathlib import Path

from . import compare, methods, paths, project, shift, unseen

BINS = (2, 5, 10, 25, 50, 100)
BUDGET_MINUTES = 15


class ReportError(RuntimeError):
    pass


def histogram(errors):
    """Counts of absolute errors in percent by bin, as text bars."""
    lines = []
    low = 0
    for high in BINS + (None,):
        count = sum(1 for error in errors if abs(error) >= low and (high is None or abs(error) < high))
        label = f"{low:>3}-{high:<3} %" if high is not None else f"{low:>3}+     %"
        lines.append(f"    {label} {count:4d} {'#' * count}")
        low = high
    return lines


def fresh_against_kit(root, selection, plain=None):
    lines = ["# Fresh libraries against the kit's tables", ""]
    lines += ["This report compares each written table entry with the kit's entry at the same grid point. "
              "The error is the difference over the magnitude of the kit's value. "
              "The specification bounds the median of delays and slews together at 10 % on the extraction "
              "and at 25 % on the kit's plain SPICE, and the median of all constraints at 25 % on both. "
              "The project holds each constraint class to 25 % as well.", ""]
    for corner, cells, on_plain in project.judged_libraries(selection, plain):
        library = project.library_path(root, corner, on_plain)
        record_path = library.with_suffix(".json")
        if not record_path.is_file():
            raise ReportError(f"{corner}: no study run to report; run `make study` first")
        record = json.loads(record_path.read_text())
        if record.get("left_out"):
            library = library.with_suffix(".left_out.lib")
        if not library.is_file():
            raise ReportError(f"{corner}: {library} is missing; run `make study` again")
        found = compare.entries(project.kit_path(corner), library, cells, unseen.left_out_keys(library))
        medians = compare.medians(found)
        source = "the kit's plain SPICE" if on_plain else "the capacitance-only extraction"
        title = f"{corner} on the kit's plain SPICE" if on_plain else corner
        lines += [f"## {title}", "", f"Made by `make report` from the study run of {record['run']}, "
                  f"on {source}.", ""]
        if record.get("left_out"):
            lines += [f"This library misses {'; '.join(record['left_out'])}. It is left out of the written "
                      f"set, and `signoff/pending` lists it with these figures.", ""]
        tables = record.get("left_out_tables", [])
        if tables:
            names = ", ".join(f"{entry['arc']} of {entry['cell']}" for entry in tables)
            lines += [f"The study left {names} out of this library, since each missed its refinement probes or "
                      f"its unseen points, so the comparison below lacks their entries. The report Constraints at "
                      f"the unseen points gives their errors.", ""]
        lines += ["| Class | Entries | Median error | Worst error |", "|---|---|---|---|"]
        groups = ["delay", "slew"] + list(compare.CONSTRAINT_CLASSES)
        for group in groups:
            errors = [entry.error_pct for entry in found if entry.group == group]
            if not errors:
                continue
            worst = max(errors, key=abs)
            lines.append(f"| {group} | {len(errors)} | {medians[group]:.1f} % | {worst:+.1f} % |")
        lines.append(f"| delays and slews | {sum(1 for e in found if e.group in ('delay', 'slew'))} | "
                     f"{medians['delay and slew']:.1f} % | |")
        lines.append(f"| all constraints | {sum(1 for e in found if e.group in compare.CONSTRAINT_CLASSES)} | "
                     f"{medians['constraints']:.1f} % | |")
        lines.append("")
        lines += cell_medians(found, cells)
        for title, members in (("Delays and slews", ("delay", "slew")), ("Constraints", compare.CONSTRAINT_CLASSES)):
            errors = [entry.error_pct for entry in found if entry.group in members]
            lines += [f"{title}, count of entries by absolute error:", "", "```"] + histogram(errors) + ["```", ""]
        lines += ["| Cell | Jobs | Transients | Core-minutes | Budget |", "|---|---|---|---|---|"]
        for cell in record["cells"]:
            lines.append(f"| {cell['cell']} | {cell['jobs']} | {cell['transients']} | "
                         f"{cell['core_seconds'] / 60:.1f} | {BUDGET_MINUTES} |")
        lines.append("")
        lines += bends_section(record)
        lines += states_section(record)
    return "\n".join(lines)


def cell_medians(found, cells):
    """Each cell's median errors against the kit, as a table; a cell with no entry fails."""
    lines = ["Each cell's medians, over the same entries:", "",
             "| Cell | Delays and slews | Median | Constraints | Median |", "|---|---|---|---|---|"]
    for cell in cells:
        entries = [entry for entry in found if entry.cell == cell]
        if not entries:
            raise ReportError(f"no entry of {cell} to compare with the kit")
        medians = compare.medians(entries)
        timing = sum(1 for entry in entries if entry.group in ("delay", "slew"))
        constraints = sum(1 for entry in entries if entry.group in compare.CONSTRAINT_CLASSES)
        shown = {name: f"{medians[name]:.1f} %" if name in medians else "none" for name in
                 ("delay and slew", "constraints")}
        lines.append(f"| {cell} | {timing} | {shown['delay and slew']} | {constraints} | {shown['constraints']} |")
    return lines + [""]


def point_name(point, grid):
    """A table point such as "(0, 2)" by its index values, such as "(0.01, 1.5)"."""
    indices = [int(part) for part in point.strip("()").replace("None", "").split(",") if part.strip()]
    values = [f"{grid[axis][index]:g}" for axis, index in enumerate(indices)]
    return "(" + ", ".join(values) + ")"


def bends_section(record):
    """The grid point that each pulse-width table gained at its bend."""
    lines = ["### Pulse-width bends", "",
             "Each pulse-width table gains a grid point at the least slew at which the cell works at its "
             "ramp floor, the largest over the states searched for it. The kit comparison above reads the "
             "kit's grid points only.", "",
             "| Cell | Table | State | Bend (ns) | Written grid (ns) |", "|---|---|---|---|---|"]
    count = 0
    for cell in record["cells"]:
        for arc, states in sorted(cell["bends"].items()):
            grid = ", ".join(f"{value:g}" for value in cell["grids"][arc][0])
            for state, slew in states.items():
                lines.append(f"| {cell['cell']} | {arc} | {state} | {slew:g} | {grid} |")
                count += 1
    if not count:
        lines = lines[:-2] + ["No pulse-width table of this run gained a bend point."]
    return lines + [""]


def states_section(record):
    """Each state's value at the corners of the tables that have several states."""
    lines = ["### States at the corners", "",
             "Each state is listed in both histories: parked, from its operating point, and clocked, "
             "from the end of a preamble that has just clocked its stored value in. "
             "A delay lists each state's delay. A constraint lists the limit of each searched state; "
             "a state that passed at the first state's limit shows as passing there, since its own "
             "limit is no larger. Each point is named by its index values in the library's units, ns and pF.", ""]
    for cell in record["cells"]:
        for arc, states in sorted(cell["screens"].items()):
            if len(states) < 2:
                continue
            checks = cell.get("checks", {}).get(arc, {})
            points = list(next(iter(states.values())))
            names = [point_name(point, cell["grids"][arc]) for point in points]
            lines += [f"{cell['cell']}, {arc}:", "", "| State | " + " | ".join(names) + " |",
                      "|---" * (len(points) + 1) + "|"]
            for state, values in states.items():
                cells = []
                for point in points:
                    value = values[point]
                    if value is not None:
                        cells.append(f"{value * 1e12:.1f} ps")
                    else:
                        skew, passed = checks[state][point]
                        cells.append(f"passes at {skew * 1e12:.1f} ps" if passed else "unsearched")
                lines.append(f"| {state} | " + " | ".join(cells) + " |")
            lines.append("")
    return lines


def unseen_points(root, selection, plain=None):
    """Each unseen point of each written library, from the records of the last own checks."""
    lines = ["# Constraints at the unseen points", "",
             "The unseen points of a constraint table come from its written grid. A one-axis table takes the "
             "midpoint of every interval, and a two-axis table the centres of the grid cells on one diagonal, "
             "with the shorter axis wrapping round, so that every interval of either axis holds one. Beside "
             "them stand the midpoints of the first and the last interval of each index of the kit's grid, "
             "taken together in both axes. A centre whose slew lands on a grid value or a refinement probe moves "
             "within its interval to 0.45 of it, or else to 0.55, 0.4 or 0.6, and a kit point there is dropped. A "
             "table that the refinement wrote although a probe of its last round missed half the bound is judged "
             "at further points too, at that probe's cell centre or at the midpoint of its interval on its grid "
             "line, and the report lists those apart under each cell. No point is a refinement probe, and only "
             "a further point lies on a grid value, of one axis at most. The own checks search each one "
             "directly on the netlist that the library was characterised on, over every state and history, "
             "from a bracket around the library's value that widens until it holds, and compare the library's "
             "interpolated value. The bound is 5 % of the direct value or 2 ps, "
             "whichever is larger, and 3 ps for recovery and removal within 60 ps of zero. A table whose "
             "grid was refined is listed in the report Constraint grid refinement, or for the plain library in "
             "the report Constraint grid refinement on the kit's plain SPICE.", ""]
    for corner, cells, on_plain in project.judged_libraries(selection, plain):
        library = project.library_path(root, corner, on_plain)
        record_path = library.with_suffix(".unseen.json")
        if not library.is_file():
            lines += [f"## {corner} on the kit's plain SPICE" if on_plain else f"## {corner}", "",
                      "No library is written here, so there is nothing to judge.", ""]
            continue
        if not record_path.is_file():
            raise ReportError(f"{corner}: no unseen-point record; run `make check` first")
        record = json.loads(record_path.read_text())
        source = "the kit's plain SPICE" if on_plain else "the capacitance-only extraction"
        title = f"{corner} on the kit's plain SPICE" if on_plain else corner
        lines += [f"## {title}", "", f"Made by `make check` in the run of {record['run']}, on the library "
                  f"that the study run of {record['library_run']} wrote on {source}.", ""]
        for cell in cells:
            points = record["cells"].get(cell)
            if points is None:
                raise ReportError(f"{corner}: the unseen-point record has no {cell}")
            if any(point.get("gate") not in (unseen.DIAGONAL, unseen.KIT_MIDPOINT, unseen.FURTHER)
                   for point in points):
                raise ReportError(f"{corner}: the unseen-point record of {cell} gives a point without its kind of "
                                  f"gate point; run `make check` again")
            failed = sum(1 for point in points if not point["passed"])
            further = [point for point in points if point["gate"] == unseen.FURTHER]
            lines += [f"{cell}: {len(points)} points, {failed} past their bound.", ""]
            lines += point_rows([point for point in points if point["gate"] != unseen.FURTHER])
            if further:
                lines += [f"The further points of {cell}, from the probes of the last refinement round that "
                          f"missed half the bound:", ""] + point_rows(further)
            left_out = record.get("left_out", {}).get(cell, {})
            if left_out:
                lines += ["The study left these tables out of the library, since a refinement probe of each missed "
                          "half the bound after the last round, a gate point missed the bound, the ageing change "
                          "that an aged library gives missed the change check, or, in a plain library, the table "
                          "missed its kit median. Each row gives the worst point, from the last "
                          "round of the refinement or from the library that the study wrote before it left the "
                          "table out, or the table's kit median.", "",
                          "| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |",
                          "|---|---|---|---|---|---|---|"]
                for arc, entry in sorted(left_out.items()):
                    if entry.get("by") == "kit median":
                        lines.append(f"| {arc} | its kit median, {entry['median']:.1f} % against "
                                     f"{compare.CLASS_LIMIT_PCT:.0f} % | | | | | |")
                        continue
                    slews = ", ".join(f"{slew:g}" for slew in entry["slews"])
                    if entry.get("by") == "change check":
                        lines.append(f"| {arc} | the ageing change check | {slews} | change "
                                     f"{entry['library_change'] * 1e12:+.2f} | change "
                                     f"{entry['direct_change'] * 1e12:+.2f} | {entry['error'] * 1e12:+.2f} | "
                                     f"{entry['bound'] * 1e12:.2f} |")
                        continue
                    lines.append(f"| {arc} | {entry.get('by', 'unseen points')} | {slews} | "
                                 f"{entry['library'] * 1e12:.2f} | {entry['direct'] * 1e12:.2f} | "
                                 f"{entry['error'] * 1e12:+.2f} | {entry['bound'] * 1e12:.2f} |")
                lines.append("")
    return "\n".join(lines + probe_cases(root))


def point_rows(points):
    """Judged unseen points from a record, as a table."""
    lines = ["| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |",
             "|---|---|---|---|---|---|---|"]
    for point in points:
        slews = ", ".join(f"{slew:g}" for slew in point["slews"])
        lines.append(f"| {point['arc']} | {slews} | {point['library'] * 1e12:.2f} | "
                     f"{point['direct'] * 1e12:.2f} | {(point['library'] - point['direct']) * 1e12:+.2f} | "
                     f"{point['bound'] * 1e12:.2f} | {'pass' if point['passed'] else 'FAIL'} |")
    return lines + [""]


def probe_cases(root):
    """The fixed cases of the review's probe, from the record of the last own checks."""
    path = Path(root) / unseen.CASE_RECORD
    if not path.is_file():
        raise ReportError(f"no record of the probe cases in {unseen.CASE_RECORD}; run `make check` first")
    record = json.loads(path.read_text())
    lines = ["## Fixed cases", "",
             f"Made by `make check` in the run of {record['run']}. Direct searches off the grid found these "
             f"arc-points past the bound, in a probe of the libraries at random slews or in an issue. "
             f"`tests/cases/probe_points.toml` keeps them, and each is searched as a gate point is. A case that "
             f"misses stands in `signoff/pending`.", "",
             "| Corner | Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |",
             "|---|---|---|---|---|---|---|---|"]
    if not record["cases"]:
        raise ReportError(f"{unseen.CASE_RECORD} holds no case")
    for case in record["cases"]:
        slews = ", ".join(f"{slew:g}" for slew in case["slews"])
        corner = f"{case['corner']} on the plain SPICE" if case.get("plain") else case["corner"]
        if not case.get("judged", True):
            reason = f" ({case['reason']})" if "reason" in case else ""
            lines.append(f"| {corner} | {case['arc']} | {slews} | | | | | not judged, the table is left "
                         f"out{reason} |")
            continue
        lines.append(f"| {corner} | {case['arc']} | {slews} | {case['library'] * 1e12:.2f} | "
                     f"{case['direct'] * 1e12:.2f} | {(case['library'] - case['direct']) * 1e12:+.2f} | "
                     f"{case['bound'] * 1e12:.2f} | {'pass' if case['passed'] else 'missed, listed'} |")
    return lines + [""]


def assumed_inputs(corner):
    """A sentence that names the assumed inputs that an aged corner's shift depends on,
    which every report of it must carry."""
    _, variant, _ = shift.aged_corner(corner)
    names = shift.assumed_of(variant, shift.read_inputs())
    if not names:
        return f"The shift of {corner} depends on no assumed input."
    return (f"The shift of {corner} depends on inputs that no reference document gives for this kit and that "
            f"`inputs/ageing.toml` marks as assumed: {', '.join(names)}.")


def ageing_checks(root, selection):
    """The change and direction checks of each aged library, from the records of the last own checks."""
    lines = ["# Ageing checks", "",
             "Each aged library is judged against its fresh base library twice. The change check compares the "
             "ageing change that the two libraries interpolate at every unseen point of the aged library with the "
             "change between direct searches on the aged and the fresh corner netlists, over every state and "
             "history. Its bound is 10 % of the direct change or 0.5 ps, whichever is larger. A table that either "
             "library leaves out is not judged. The direction check needs every shifted PMOS size to drive less "
             "current than the fresh one at |Vgs| = |Vds| = 1.8 V, and clock to Q at the 0.01 ns slew and the "
             "smallest load to be slower aged. The clock is the cell's own, CLK or CLK_N. A static corner takes "
             "the clock to Q transition that ends at the level where the cell's static workload parks Q, since "
             "that workload never stresses the PMOS that drive Q the other way. Every other corner takes clock "
             "to Q rise.", ""]
    aged = {corner: cells for corner, cells in selection.items() if project.is_aged(corner)}
    if not aged:
        raise ReportError("the selection holds no aged corner")
    for corner, cells in aged.items():
        library = project.library_path(root, corner)
        records = {}
        for kind in ("change", "direction"):
            path = library.with_suffix(f".{kind}.json")
            if not path.is_file():
                raise ReportError(f"{corner}: no {kind} record; run `make check` first")
            records[kind] = json.loads(path.read_text())
        change_record, direction_record = records["change"], records["direction"]
        lines += [f"## {corner}", "",
                  f"Made by `make check` in the run of {change_record['run']}, on the aged library that the study "
                  f"run of {change_record['aged_library_run']} wrote and the fresh one of "
                  f"{change_record['fresh_library_run']}.", "", assumed_inputs(corner), ""]
        for cell in cells:
            change_entry = change_record["cells"].get(cell)
            direction_entry = direction_record["cells"].get(cell)
            if change_entry is None or direction_entry is None:
                raise ReportError(f"{corner}: the ageing records have no {cell}")
            lines += direction_rows(cell, direction_entry) + change_rows(cell, change_entry)
    return "\n".join(lines)


def direction_rows(cell, entry):
    """The direction check of one cell as a table."""
    lines = [f"### Direction of {cell}", "", "| Item | Fresh | Aged | Change | Result |", "|---|---|---|---|---|"]
    if entry.get("devices_error"):
        lines.append(f"| PMOS drain currents | | | | FAIL, {entry['devices_error']} |")
    for row in entry["devices"]:
        item = f"pfet_01v8_hvt {row['width']:g} by {row['length']:g} um, dvt {row['dvt'] * 1e3:g} mV, mu {row['mu']:g}"
        if row["fresh"] is None or row["aged"] is None:
            lines.append(f"| {item} | | | | FAIL, {row['error']} |")
            continue
        lines.append(f"| {item} | {row['fresh'] * 1e6:.3f} uA | {row['aged'] * 1e6:.3f} uA | "
                     f"{(row['aged'] / row['fresh'] - 1) * 100:+.2f} % | {'pass' if row['passed'] else 'FAIL'} |")
    delay = entry["delay"]
    clock = (delay or {}).get("clock") or "clock"
    if delay is None or delay.get("fresh") is None or delay.get("aged") is None:
        reason = (delay or {}).get("error") or "no value"
        lines.append(f"| {clock} to Q | | | | FAIL, {reason} |")
    else:
        edge = "fall" if delay.get("table") == "cell_fall" else "rise"
        lines.append(f"| {clock} to Q {edge} at {delay['slew'] * 1e9:g} ns and {delay['load'] * 1e15:g} fF | "
                     f"{delay['fresh'] * 1e12:.2f} ps | {delay['aged'] * 1e12:.2f} ps | "
                     f"{(delay['aged'] - delay['fresh']) * 1e12:+.2f} ps | {'pass' if delay['passed'] else 'FAIL'} |")
    return lines + [""]


def change_rows(cell, entry):
    """The change check of one cell as tables: the judged points, then the tables left out."""
    lines = [f"### Ageing change of {cell}", ""]
    if entry.get("unjudged"):
        return lines + [f"The change could not be judged: {entry['unjudged']}.", ""]
    points = entry["points"]
    failed = sum(1 for point in points if not point["passed"])
    lines += [f"{len(points)} points, {failed} past their bound.", "",
              "| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | "
              "Bound (ps) | Result |", "|---|---|---|---|---|---|---|---|"]
    for point in points:
        slews = ", ".join(f"{slew:g}" for slew in point["slews"])
        lines.append(f"| {point['arc']} | {slews} | {point['fresh_library'] * 1e12:.2f} | "
                     f"{point['library_change'] * 1e12:+.2f} | {point['direct_change'] * 1e12:+.2f} | "
                     f"{point['error'] * 1e12:+.2f} | {point['bound'] * 1e12:.2f} | "
                     f"{'pass' if point['passed'] else 'FAIL'} |")
    lines.append("")
    for name, reason in sorted(entry.get("failed", {}).items()):
        lines += [f"{name} failed: {reason}.", ""]
    fixed = entry.get("fixed", [])
    if fixed:
        lines += ["Each table's direct change at its fixed point, the first point of the kit's grid, is searched "
                  "for the report Method differences, written tables and left-out ones alike. Nothing is judged "
                  "here.", "",
                  "| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |",
                  "|---|---|---|---|---|---|"]
        for found in fixed:
            slews = ", ".join(f"{slew:g}" for slew in found["slews"])
            lines.append(f"| {found['arc']} | {slews} | {found['fresh_direct'] * 1e12:.2f} | "
                         f"{found['aged_direct'] * 1e12:.2f} | {found['direct_change'] * 1e12:+.2f} | "
                         f"{found.get('left_out') or ''} |")
        lines.append("")
    return lines


def write(root, selection, plain=None):
    root = Path(root)
    folder = root / "reports"
    folder.mkdir(exist_ok=True)
    reports = [("fresh_vs_kit.md", fresh_against_kit(root, project.fresh_part(selection), plain)),
               ("unseen_points.md", unseen_points(root, selection, plain)),
               ("ageing_checks.md", ageing_checks(root, selection))]

    # Compare the methods only where the selection holds every aged corner of its cells
    cells = sorted({cell for corner, listed in selection.items() if project.is_aged(corner) for cell in listed})
    lacking = sorted({corner for corner in project.AGED for cell in cells if cell not in selection.get(corner, [])})
    if cells and not lacking:
        reports.append(("method_difference.md", methods.report(root, cells)))
    else:
        print(f"left reports/method_difference.md as it is: the selection lacks the aged corners "
              f"{', '.join(lacking) or ', '.join(project.AGED)}")
    for name, text in reports:
        path = folder / name
        path.write_text(text)
        print(f"wrote {path.relative_to(root)}")
    try:
        paths.write_report(root, selection, project.written_plain(root, plain))
    except paths.PathError as error:
        raise ReportError(str(error)) from error
    print(f"wrote {paths.REPORT}")
