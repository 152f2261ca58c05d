"""Command line"""

import argparse
import sys
from pathlib import Path

from . import bench, change, checks, direction, jobs, paths, project, refine, report, stepcap, study


def arguments():
    parser = argparse.ArgumentParser(prog="python -m aver", description="Characterise sky130 sequential cells.")
    parser.add_argument("command", choices=["study", "sample", "refine", "check", "change", "direction", "paths",
                                            "report", "stepcap", "bench"],
                        help="study: characterise every cell and corner built so far; sample: the CI sample; "
                             "refine: the constraint grids of every built cell and corner on the extraction, or with "
                             "--plain of the plain library on the kit's plain SPICE; "
                             "check: own checks on the written libraries; change and direction: those two own "
                             "checks alone on the aged libraries of the CI sample, or of the study with --study; paths: the reset tree's timed paths on the "
                             "CI sample against ngspice; report: the reports of the last study; "
                             "stepcap: the constraint decks' step cap against a finer one, on dfrtp_1 at tt_025C_1v80; "
                             "bench: dfrtp_1 at tt_025C_1v80 against its budget, and the in-deck search "
                             "against one deck per step")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--study", action="store_true", help="check, change and direction: every built library, not only the CI sample")
    parser.add_argument("--plain", action="store_true",
                        help="refine: the cells and corners of the plain library on the kit's plain SPICE")
    parser.add_argument("--budget", action="store_true",
                        help="bench: only the CI sample's searches and CI budget, from the records of the last "
                             "build of the CI sample, without running the bench")
    parser.add_argument("--cell", action="append", default=[], metavar="NAME",
                        help="study, refine, check --study and report: only this built cell; repeat for more")
    parser.add_argument("--corner", action="append", default=[], metavar="NAME",
                        help="study, refine, check --study and report: only this built corner; repeat for more")
    parser.add_argument("--table", action="append", default=[], metavar="ARC",
                        help="study: only this constraint table of each cell, such as "
                             "removal_CLK_RESET_B_rise_constraint, beside the delays, capacitance and leakage; "
                             "the library leaves every other constraint table out; repeat for more")
    return parser


def selection(options):
    """The cells and corners of a command, after every check of the user's settings."""
    sample = options.command in ("sample", "paths", "stepcap", "bench") or (
        options.command in ("check", "change", "direction") and not options.study)
    if sample and (options.cell or options.corner):
        raise jobs.SettingError("the CI sample is fixed; --cell and --corner apply to study, check --study "
                                "and report")
    if options.plain and options.command != "refine":
        raise jobs.SettingError("--plain applies to refine alone")
    built = project.PLAIN if options.plain else project.BUILT
    chosen = project.SAMPLE if sample else project.narrow(built, options.cell, options.corner)
    simulates = options.command in ("study", "sample", "refine", "change", "direction", "paths", "stepcap", "bench")
    if simulates:
        jobs.workers()
    project.check_kit(chosen, models=simulates)
    return chosen


def run(options):
    root = Path(options.root).resolve()
    if options.budget:
        return budget(options, root)
    chosen = selection(options)
    plain = project.selected_plain(chosen)
    if options.table and options.command != "study":
        raise jobs.SettingError("--table narrows a study alone")
    if options.table:
        study.check_tables(chosen, options.table)
        study.run(chosen, root, tables=options.table)
    elif options.command in ("study", "sample"):
        study.run(chosen, root)
        if plain:
            study.run(plain, root, plain=True)
    elif options.command == "refine":
        fresh = project.fresh_part(chosen)
        if not fresh:
            raise jobs.SettingError("refine probes the fresh corners, whose grids the aged corners take; "
                                    "name a fresh corner")
        refine.run(root, fresh, options.plain)
    elif options.command == "paths":
        return 1 if paths.run(root, chosen, project.written_plain(root, plain)) else 0
    elif options.command == "check":
        return 1 if checks.run(root, chosen, plain) else 0
    elif options.command in ("change", "direction"):
        aged = {corner: cells for corner, cells in chosen.items() if project.is_aged(corner)}
        if not aged:
            raise jobs.SettingError(f"{options.command} judges aged corners, and the selection has none")
        return 1 if (change if options.command == "change" else direction).run(root, aged) else 0
    elif options.command == "stepcap":
        stepcap.write(root, stepcap.CORNER, stepcap.CELL)
    elif options.command == "bench":
        bench.write(root, bench.CORNER, bench.CELL)
    else:
        report.write(root, chosen, plain)
    return 0


def budget(options, root):
    """Write the CI sample's part of the bench report, which reads records and runs nothing."""
    if options.command != "bench":
        raise jobs.SettingError("--budget applies to bench alone")
    if options.cell or options.corner or options.study:
        raise jobs.SettingError("bench --budget reads the fixed CI sample; it takes no --cell, --corner or --study")
    try:
        bench.write_budget(root)
    except bench.BenchError as error:
        print(f"python -m aver bench --budget: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


def guarded(action, name):
    """Run an action, turning a wrong setting or an interrupt into one line and an exit status."""
    try:
        return action()
    except jobs.SettingError as error:
        print(f"{name}: {error}", file=sys.stderr, flush=True)
        return 2
    except KeyboardInterrupt:
        done = jobs.PROGRESS
        print(f"interrupted: kept {done.done} finished jobs ({done.run} run, {done.cached} cached) "
              f"for the next run", file=sys.stderr, flush=True)
        return 130


def main(argv=None):
    options = arguments().parse_args(argv)
    return guarded(lambda: run(options), f"python -m aver {options.command}")


if __name__ == "__main__":
    sys.exit(main())
