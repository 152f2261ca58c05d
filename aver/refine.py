"""Constraint grid refinement"""

import dataclasses
import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import characterise, netlist, study, unseen
from .kit import KitLibrary

GRIDS = Path("inputs") / "constraint_grids.toml"
REPORT = Path("reports") / "grid_refinement.md"
RECORDS = Path("build") / "refine"

# A probe sits a third of the way into its interval, off the unseen points at the midpoints
PROBE_SHARE = 1 / 3
PROBE_DIGITS = 4
ROUNDS = 1

# Each axis gets half of the unseen-point bound, since an unseen point lies inside both axes
AXIS_SHARE = 0.5


class RefineError(RuntimeError):
    pass


def read_grids(root):
    """The refined grids of inputs/constraint_grids.toml: {corner: {cell: {arc: (index_1, index_2)}}}.

    A missing file means no table is refined; a garbled one fails.
    """
    path = Path(root) / GRIDS
    if not path.is_file():
        return {}
    try:
        rows = tomllib.loads(path.read_text()).get("grid", [])
    except tomllib.TOMLDecodeError as error:
        raise RefineError(f"{path}: {error}") from error
    grids = {}
    for number, row in enumerate(rows, 1):
        try:
            corner, cell, arc = row["corner"], row["cell"], row["arc"]
            index_1 = tuple(float(value) for value in row["index_1"])
            index_2 = tuple(float(value) for value in row["index_2"])
        except (KeyError, TypeError, ValueError) as error:
            raise RefineError(f"{path}: grid {number} lacks or garbles {error}") from error
        if arc in grids.get(corner, {}).get(cell, {}):
            raise RefineError(f"{path}: grid {number} repeats {arc} of {cell} at {corner}")
        grids.setdefault(corner, {}).setdefault(cell, {})[arc] = (index_1, index_2)
    return grids


def write_grids(root, grids):
    """Write every refined grid, in a stable order."""
    lines = ["# Constraint grids refined by python -m aver refine (aver/refine.py). Generated: rerun",
             "# the refinement rather than editing. A table not listed keeps the kit's grid.", ""]
    for corner in sorted(grids):
        for cell in sorted(grids[corner]):
            for arc in sorted(grids[corner][cell]):
                index_1, index_2 = grids[corner][cell][arc]
                lines += ["[[grid]]", f'corner = "{corner}"', f'cell = "{cell}"', f'arc = "{arc}"',
                          f"index_1 = [{', '.join(f'{value:g}' for value in index_1)}]",
                          f"index_2 = [{', '.join(f'{value:g}' for value in index_2)}]", ""]
    path = Path(root) / GRIDS
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def probe_value(low, high):
    """The probe of an interval, rounded; it never lands on an unseen point or a grid value."""
    value = round(low + PROBE_SHARE * (high - low), PROBE_DIGITS)
    if not low < value < high or math.isclose(value, (low + high) / 2, rel_tol=1e-6):
        raise RefineError(f"the probe of ({low:g}, {high:g}) falls at {value:g}")
    return value


def intervals(index):
    return list(zip(index[:-1], index[1:]))


def line_value(index, values, at):
    """Linear interpolation along one axis between the two grid values around at."""
    for (low, high), (below, above) in zip(intervals(index), zip(values[:-1], values[1:])):
        if low < at < high:
            share = (at - low) / (high - low)
            return below + share * (above - below)
    raise RefineError(f"{at:g} lies inside no interval of {index}")


@dataclass
class Probe:
    """A direct search off the grid against the table along one axis, in seconds."""

    arc: str
    kind: str
    axis: int
    at: float
    other: float
    table: float
    direct: float

    @property
    def error(self):
        return self.table - self.direct

    @property
    def bound(self):
        return AXIS_SHARE * unseen.bound(self.kind, self.direct)

    @property
    def passed(self):
        return abs(self.error) <= self.bound * (1 + 1e-9)


def probe_arc(arc, axis, values):
    """The arc with the probes on one axis and the grid on the other."""
    if axis == 1:
        return dataclasses.replace(arc, index_1=tuple(values))
    return dataclasses.replace(arc, index_2=tuple(values))


def judge(arc, axis, probed, merged, table):
    """Each probe of an arc on one axis against its table.

    probed is the probe arc, merged {point: (direct value, state)} on its grid, and
    table {point: value} on the arc's grid.
    """
    probes = []
    for (i, j), (direct, _) in sorted(merged.items()):
        if axis == 1:
            at, other = probed.index_1[i], arc.index_2[j]
            line = [table[(row, j)] for row in range(len(arc.index_1))]
            interpolated = line_value(arc.index_1, line, at)
        else:
            at, other = probed.index_2[j], arc.index_1[i]
            line = [table[(i, column)] for column in range(len(arc.index_2))]
            interpolated = line_value(arc.index_2, line, at)
        probes.append(Probe(arc.name, arc.kind, axis, float(at), float(other), float(interpolated), float(direct)))
    return probes


def characteriser(root, corner_name, cell, path, grids):
    kit = KitLibrary.load(study.kit_path(corner_name))
    return characterise.Characteriser(kit, kit.cell(cell), study.CORNERS[corner_name], path, root,
                                      netlist.read(path, cell).ports, grids=grids)


def refine_cell(root, corner_name, cell, grids):
    """Refine the two-axis constraint tables of one cell at one corner; returns the probes
    of every round as [(round, [Probe])] and updates grids, {arc: (index_1, index_2)}, in place."""
    root = Path(root)
    rounds = []
    wanted = None
    path = study.fresh_netlist(cell, corner_name, root)
    for number in range(1, ROUNDS + 1):
        item = characteriser(root, corner_name, cell, path, dict(grids))
        item.find_states()
        item.constraints()
        tables = {name: {point: value for point, (value, _, _) in points.items()}
                  for name, points in item.result.constraints.items()}
        arcs = [arc for arc in item.arcs if arc.kind != "delay" and arc.index_2]
        found = []
        for axis in (1, 2):
            probed_arcs = []
            for arc in arcs:
                index = arc.index_1 if axis == 1 else arc.index_2
                spans = intervals(index) if wanted is None else wanted.get((arc.name, axis), [])
                if not spans:
                    continue
                values = [probe_value(low, high) for low, high in spans]
                probed = probe_arc(arc, axis, values)
                probed_arcs.append((arc, probed))
            if not probed_arcs:
                continue
            item.folder = root / "build" / "runs" / "refine" / corner_name / cell / f"round_{number}_axis_{axis}"
            searched = item.corner_limits([probed for _, probed in probed_arcs], everywhere=True)
            for arc, probed in probed_arcs:
                by_state = {state: {point: search.value for point, search in by_point.items()}
                            for state, by_point in searched[probed.name].items() if by_point}
                merged = characterise.largest(by_state)
                if set(merged) != set(probed.points()):
                    raise RefineError(f"{arc.name}: probes {sorted(set(probed.points()) - set(merged))} unsearched")
                found += judge(arc, axis, probed, merged, tables[arc.name])
        rounds.append((number, found))
        wanted = insert_missed(grids, {arc.name: arc for arc in arcs}, found)
        for probe in found:
            print(f"  round {number} {'pass' if probe.passed else 'miss'} {probe.arc} axis {probe.axis} at "
                  f"{probe.at:g} ns (other axis {probe.other:g} ns): table {probe.table * 1e12:.1f} ps, direct "
                  f"{probe.direct * 1e12:.1f} ps, error {probe.error * 1e12:+.1f} ps against "
                  f"{probe.bound * 1e12:.1f} ps", flush=True)
        if not wanted:
            break
    return rounds


def insert_missed(grids, arcs, probes):
    """Insert each missed probe into its axis; returns the new intervals to probe next,
    {(arc, axis): [(low, high)]}."""
    missed = {}
    for probe in probes:
        if not probe.passed:
            missed.setdefault((probe.arc, probe.axis), set()).add(probe.at)
    wanted = {}
    for (name, axis), values in sorted(missed.items()):
        arc = arcs[name]
        index_1, index_2 = grids.get(name, (arc.index_1, arc.index_2))
        index = index_1 if axis == 1 else index_2
        grown = tuple(sorted(set(index) | values))
        grids[name] = (grown, index_2) if axis == 1 else (index_1, grown)
        spans = [(low, high) for low, high in intervals(grown) if low in values or high in values]
        wanted[(name, axis)] = spans
    return wanted


def run(root, selection):
    """Refine every two-axis constraint table of a selection's extraction libraries, and
    write the grids, a record per cell and corner, and the report.

    Two runs on different corners may go side by side, since each merges its own
    cells into the grids file when it ends.
    """
    root = Path(root)
    read_grids(root)
    for corner, cells in selection.items():
        for cell in cells:
            print(f"refining the constraint grids of {cell} at {corner}, up to {ROUNDS} rounds", flush=True)
            own = {}
            rounds = refine_cell(root, corner, cell, own)
            grids = read_grids(root)
            grids.setdefault(corner, {})[cell] = own
            write_grids(root, grids)
            record = {"run": study.run_name(root), "corner": corner, "cell": cell,
                      "grids": {arc: list(map(list, grid)) for arc, grid in own.items()},
                      "rounds": [{"round": number, "probes": [dataclasses.asdict(probe) | {"bound": float(probe.bound),
                                                                                         "passed": bool(probe.passed)}
                                                              for probe in probes]} for number, probes in rounds]}
            path = root / RECORDS / f"{corner}.{cell}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(record, indent=1))
            unmet = sum(1 for probe in rounds[-1][1] if not probe.passed)
            print(f"refined {cell} at {corner}: {len(own)} tables gained points; {unmet} probes of the last round "
                  f"still miss", flush=True)
    write_report(root)
    print(f"wrote {GRIDS} and {REPORT}", flush=True)


def write_report(root):
    """reports/grid_refinement.md from the records of the refinement runs."""
    root = Path(root)
    records = [json.loads(path.read_text()) for path in sorted((root / RECORDS).glob("*.json"))]
    if not records:
        raise RefineError(f"no refinement record in {RECORDS}; run python -m aver refine first")
    runs = "; ".join(f"{record['cell']} at {record['corner']}, the run of {record['run']}" for record in records)
    lines = ["# Constraint grid refinement", "",
             f"This report was written by `python -m aver refine` from its runs of {runs}.", "",
             "A constraint table starts from the kit's grid. The refinement searches each two-axis table "
             "directly at probes a third of the way into each interval of one axis, on every grid line of "
             "the other axis, and compares the table's linear interpolation there. Where a probe misses by "
             "more than half of the unseen-point bound, the probe's slew joins that axis. The refinement runs "
             f"{'one round' if ROUNDS == 1 else f'{ROUNDS} rounds, each probing the intervals beside the last points'}"
             ", and the points that its last round adds are not probed again. The probes never fall on the unseen "
             "points, which sit at interval midpoints, and the unseen-point gate never feeds the refinement. "
             "One-axis pulse-width tables are not refined here, since they gain their bend point instead.", "",
             "## Grids", "",
             "| Corner | Arc | index_1 (ns) | index_2 (ns) |", "|---|---|---|---|"]
    for cell in records:
        for arc, (index_1, index_2) in sorted(cell["grids"].items()):
            lines.append(f"| {cell['corner']} | {arc} | {', '.join(f'{v:g}' for v in index_1)} | "
                         f"{', '.join(f'{v:g}' for v in index_2)} |")
        if not cell["grids"]:
            lines.append(f"| {cell['corner']} | every table keeps the kit's grid | | |")
    lines += ["", "## Probes", "",
              "| Corner | Round | Probes | Missed | Worst error against its bound |", "|---|---|---|---|---|"]
    for cell in records:
        for round_ in cell["rounds"]:
            probes = round_["probes"]
            worst = max(probes, key=lambda probe: abs(probe["table"] - probe["direct"]) / probe["bound"])
            lines.append(f"| {cell['corner']} | {round_['round']} | {len(probes)} | "
                         f"{sum(1 for probe in probes if not probe['passed'])} | {worst['arc']} axis "
                         f"{worst['axis']} at {worst['at']:g} ns: {(worst['table'] - worst['direct']) * 1e12:+.1f} "
                         f"ps against {worst['bound'] * 1e12:.1f} ps |")
    lines += ["", "## Probes of each table and axis", "",
              "| Corner | Arc | Axis | Probes | Missed | Worst error against its bound |", "|---|---|---|---|---|---|"]
    for cell in records:
        probes = [probe for round_ in cell["rounds"] for probe in round_["probes"]]
        for arc, axis in sorted({(probe["arc"], probe["axis"]) for probe in probes}):
            own = [probe for probe in probes if probe["arc"] == arc and probe["axis"] == axis]
            worst = max(own, key=lambda probe: abs(probe["table"] - probe["direct"]) / probe["bound"])
            lines.append(f"| {cell['corner']} | {arc} | {axis} | {len(own)} | "
                         f"{sum(1 for probe in own if not probe['passed'])} | "
                         f"{(worst['table'] - worst['direct']) * 1e12:+.1f} ps against {worst['bound'] * 1e12:.1f} ps "
                         f"at {worst['at']:g} ns, other axis {worst['other']:g} ns |")
    path = Path(root) / REPORT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
