"""Timed paths: OpenSTA against ngspice on the reset tree"""

import json
import shutil

import pytest

from aver import paths, project
from aver.kit import kit_tables
from aver.paths import Outcome, PathError, Sample, TimedPath

from conftest import CASES, CELL, CORNER, ROOT

FIXTURE = ROOT / "tests" / "fixtures" / "reset_tree_opensta.txt"
LIBRARY = ROOT / "lib" / f"{CORNER.name}.lib"

# The library that the fixture's OpenSTA log was timed on, a study run's library with its recovery table
FIXTURE_LIBRARY = CASES / "paths_fixture_library.lib"
PATH = TimedPath("stage_3_reg/CLK", "stage_4_reg/D", "rise")
RELEASE = paths.PATHS[0]

# Three rising edges release the reset and assert it again before any stage of the shift
# register has switched, which keeps the one ngspice run of these tests short
SHORT_EDGES = 3


def report_at(arrival, launch=0.0):
    """A reported path that arrives at a time after its launch, in ns."""
    pins = [paths.Pin("stage_3_reg/CLK", "sky130_fd_sc_hd__dfrtp_1", "rise", None, 0.1, 0.0, launch),
            paths.Pin("stage_4_reg/D", "sky130_fd_sc_hd__dfrtp_1", "rise", None, 0.05, 0.0, arrival)]
    return paths.PathReport("stage_3_reg", "stage_4_reg", "clk", "max", pins, arrival, "setup", 0.1, 0.0, 1.0)


def outcome_at(error):
    return Outcome(f"path at {error} %", "rise", 0.0, 1.0, 0.05, 1.0 + error / 100, 0.05, 1, error, 0.0,
                   abs(error) <= paths.BOUND_PCT)


@pytest.fixture(scope="module")
def played(extracted, tmp_path_factory):
    """One short run of the committed library, played back on the extraction."""
    folder = tmp_path_factory.mktemp("timed")
    netlists = folder / "netlists"
    netlists.mkdir()
    shutil.copy(extracted, netlists / f"{CELL}.sp")
    item = paths.Judged(CORNER.name, CORNER.name, LIBRARY, netlists, folder / "build" / "paths" / CORNER.name)
    print(f"mapping, timing and playing back {paths.DESIGN} on {LIBRARY.name} for {SHORT_EDGES} clock edges")
    record = paths.judge_library(ROOT, item, edges=SHORT_EDGES)
    print(f"judged in {record['seconds']:.0f} s")
    return record


def test_an_error_of_exactly_the_bound_passes():
    # 0.0625 ns over a path delay of 0.625 ns is 10 % exactly in binary floating point
    for arrival in (0.6875, 0.5625):
        outcome = paths.judge(PATH, report_at(0.625), [Sample(0.0, arrival, 0.05)], 1.0)
        print(f"ngspice {arrival} ns against OpenSTA 0.625 ns: {outcome.error_pct:+.6f} %")
        assert outcome.error_pct == pytest.approx(10.0 if arrival > 0.625 else -10.0, abs=0)
        assert outcome.passed


def test_an_error_just_past_the_bound_fails():
    for arrival in (0.6875 + 1e-9, 0.5625 - 1e-9):
        outcome = paths.judge(PATH, report_at(0.625), [Sample(0.0, arrival, 0.05)], 1.0)
        print(f"ngspice {arrival} ns against OpenSTA 0.625 ns: {outcome.error_pct:+.9f} %")
        assert not outcome.passed


def test_the_error_is_over_the_path_delay_after_the_launch():
    outcome = paths.judge(PATH, report_at(1.3, launch=1.0), [Sample(0.0, 0.33, 0.05)], 1.0)
    print(f"launch 1 ns, OpenSTA 1.3 ns, ngspice {outcome.spice_arrival} ns: {outcome.error_pct:+.3f} %")
    assert outcome.error_pct == pytest.approx(10.0)


def test_the_sample_with_the_largest_error_counts():
    found = [Sample(0.0, 0.62, 0.05), Sample(4.0, 0.60, 0.05), Sample(8.0, 0.63, 0.05)]
    outcome = paths.judge(PATH, report_at(0.625), found, 1.0)
    print(f"three switchings: ngspice {outcome.spice_arrival} ns, {outcome.error_pct:+.2f} %")
    assert outcome.spice_arrival == pytest.approx(0.60)
    assert outcome.samples == 3


@pytest.mark.parametrize("order", ["smaller first", "larger first"])
def test_worst_path_in_either_order(order):
    outcomes = [outcome_at(4.0), outcome_at(-7.0)]
    if order == "larger first":
        outcomes.reverse()
    chosen = paths.worst(outcomes)
    print(f"{order}: worst {chosen.path}")
    assert chosen.error_pct == -7.0


def test_a_path_that_failed_is_the_worst():
    failed = Outcome("silent path", "rise", 0.0, 1.0, 0.05, problem="the path does not switch in ngspice")
    for outcomes in ([outcome_at(9.0), failed], [failed, outcome_at(9.0)]):
        assert paths.worst(outcomes) is failed


def test_the_fixture_report_reads():
    timing = paths.read_timing(FIXTURE.read_text(), str(FIXTURE))
    print(f"{len(timing.paths)} paths, {len(timing.pulse_widths)} pulse-width checks, "
          f"{len(timing.bound)} bound instances")
    assert len(timing.paths) == len(paths.PATHS)
    assert set(timing.checks) == set(paths.CHECKS)
    assert all(width.pin.endswith("/CLK") for width in timing.pulse_widths)
    for path, report in zip(paths.PATHS, timing.paths):
        paths.match_path(path, report, path.name)


@pytest.mark.parametrize("section", ["units", "hold", "removal", "min_pulse_width", "path 10", "sdf"])
def test_a_missing_report_section_fails(section):
    lines = FIXTURE.read_text().splitlines()
    start = lines.index(f"aver section {section}")
    end = next(number for number in range(start + 1, len(lines))
               if lines[number].startswith(("aver section", "aver done")))
    text = "\n".join(lines[:start] + lines[end:])
    with pytest.raises(PathError, match=f"has no {section} section") as raised:
        paths.read_timing(text, "without a section")
    print(raised.value)


def test_a_path_report_without_a_path_fails():
    lines = FIXTURE.read_text().splitlines()
    start = lines.index("aver section recovery")
    end = lines.index("aver section removal")
    text = "\n".join(lines[:start + 1] + ["No paths found."] + lines[end:])
    with pytest.raises(PathError) as raised:
        paths.read_timing(text, "no recovery path")
    print(raised.value)


@pytest.mark.parametrize("line", ["   0.029056    0.2605x5    0.498808    0.498808 ^ stage_1_reg/Q (cell)",
                                  "Something OpenSTA never prints"])
def test_an_unparsed_line_fails(line):
    lines = FIXTURE.read_text().splitlines()
    at = lines.index("aver section path 0") + 10
    text = "\n".join(lines[:at] + [line] + lines[at:])
    with pytest.raises(PathError, match="cannot read") as raised:
        paths.read_timing(text, "garbled")
    print(raised.value)


def test_a_warning_fails():
    text = FIXTURE.read_text().replace("aver section read\n", "aver section read\nWarning 1140: library already exists.\n")
    with pytest.raises(PathError, match="Warning") as raised:
        paths.read_timing(text, "warned")
    print(raised.value)


def test_a_script_that_stops_early_fails():
    text = FIXTURE.read_text().replace("aver done", "")
    with pytest.raises(PathError, match="end of its script"):
        paths.read_timing(text, "stopped")


def test_a_path_timed_with_other_tables_fails():
    # The fixture was timed on the committed library; the kit's tables of the same cell stand
    # for a library that OpenSTA took its numbers from while it linked the written one
    timing = paths.read_timing(FIXTURE.read_text(), str(FIXTURE))
    looked = paths.check_tables(timing.paths[0], FIXTURE_LIBRARY, "written")
    print(f"{len(looked)} lookups match {FIXTURE_LIBRARY.name}")
    with pytest.raises(PathError, match="the written table gives") as raised:
        paths.check_tables(timing.paths[0], project.kit_path(CORNER.name), "kit")
    print(raised.value)


@pytest.mark.parametrize("slew, load", [(2.0, None), (None, 0.2), (0.005, None)])
def test_a_lookup_off_the_grid_fails(slew, load):
    timing = paths.read_timing(FIXTURE.read_text(), str(FIXTURE))
    report = timing.paths[0]
    report.pins[0].slew = slew or report.pins[0].slew
    report.pins[1].capacitance = load or report.pins[1].capacitance
    with pytest.raises(PathError, match="lies outside") as raised:
        paths.check_tables(report, FIXTURE_LIBRARY, "off the grid")
    print(raised.value)


@pytest.mark.parametrize("case", ["paths_generic_flop.json", "paths_foreign_flop.json"])
def test_a_flop_outside_the_written_library_fails(case):
    with pytest.raises(PathError) as raised:
        paths.mapped_design(CASES / case, LIBRARY)
    print(f"{case}: {raised.value}")


def test_a_constraint_line_that_is_not_understood_fails(tmp_path):
    text = (ROOT / "sta" / "reset_tree.sdc").read_text() + "set_max_fanout 4 [current_design]\n"
    (tmp_path / "garbled.sdc").write_text(text)
    with pytest.raises(PathError, match="cannot read"):
        paths.read_constraints(tmp_path / "garbled.sdc")


def test_a_path_that_does_not_switch_fails(played):
    outcomes = [Outcome(**outcome) for outcome in played["outcomes"]]
    failures = paths.tell("short run", outcomes)
    silent = [outcome for outcome in outcomes if "stage_4_reg/D" in outcome.path]
    assert silent and all(outcome.problem == "the path does not switch in ngspice" for outcome in silent)
    assert all(not outcome.passed for outcome in silent)
    assert failures >= len(silent)
    released = outcomes[0]
    print(f"{released.path} switched {released.samples} times")
    assert released.samples == 1 and released.spice_arrival is not None


def test_arrival_matches_a_hand_sum_of_the_clock_to_q_table(played):
    values = kit_tables(LIBRARY, CELL)
    table = values.tables[("Q", "CLK", "rising_edge", "cell_rise")]
    constraints = paths.read_constraints(ROOT / "sta" / "reset_tree.sdc")
    loads = [instance for instance in played["instances"].values()
             if instance["pins"]["RESET_B"] == played["instances"]["sync_second_reg"]["pins"]["Q"]]
    load = len(loads) * values.capacitance["RESET_B"]["rise_capacitance"]
    hand = 0.0 + table.lookup(constraints.clock_transition, load)
    released = Outcome(**played["outcomes"][0])
    print(f"{len(loads)} reset pins of {load:.6f} pF at a clock transition of {constraints.clock_transition} ns: "
          f"hand sum {hand:.5f} ns, OpenSTA {released.sta_arrival:.5f} ns")
    assert released.path == RELEASE.name
    assert len(loads) == 8
    assert released.sta_arrival == pytest.approx(hand, rel=0.01)


def test_the_report_names_its_run(played, tmp_path):
    folder = tmp_path / "build" / "paths" / CORNER.name
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps(played))
    (tmp_path / "sta").mkdir()
    shutil.copy(ROOT / "sta" / "reset_tree.sdc", tmp_path / "sta")
    written = paths.write_report(tmp_path, [CORNER.name])
    text = written.read_text()
    print(f"wrote {written.relative_to(tmp_path)}, {len(text.splitlines())} lines")
    assert played["run"] in text
    assert "min_pulse_width on clock pins only" in text


def test_a_report_without_a_run_fails(tmp_path):
    (tmp_path / "sta").mkdir()
    shutil.copy(ROOT / "sta" / "reset_tree.sdc", tmp_path / "sta")
    with pytest.raises(PathError, match="no timed-path run"):
        paths.write_report(tmp_path, project.SAMPLE)


def test_a_pulse_width_report_without_its_note_fails():
    lines = [line for line in FIXTURE.read_text().splitlines() if not line.startswith("aver note")]
    with pytest.raises(PathError, match="clock pins only") as raised:
        paths.read_timing("\n".join(lines), "no note")
    print(raised.value)


def test_a_check_that_the_library_lacks_must_report_no_path():
    text = FIXTURE.read_text()
    start = text.index("aver section recovery")
    end = text.index("aver section removal")
    emptied = text[:start] + "aver section recovery\nNo paths found.\n\n" + text[end:]
    print("a library that defines recovery must report a recovery path")
    with pytest.raises(PathError):
        paths.read_timing(emptied, "a case")
    print("a library without recovery must report none, nor a recovery check at a reset pin")
    with pytest.raises(PathError, match="defines no recovery"):
        paths.read_timing(text, "a case", checks=("setup", "hold", "removal"))
    with pytest.raises(PathError, match="constrained path where no check was expected"):
        paths.read_timing(emptied, "a case", checks=("setup", "hold", "removal"))


UNCONSTRAINED_REPORT = """Startpoint: sync_second_reg (rising edge-triggered flip-flop clocked by clk)
Endpoint: stage_1_reg/RESET_B (internal pin)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.100000    0.000000    0.000000 ^ sync_second_reg/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.030337    0.335591    0.567170    0.567170 ^ sync_second_reg/Q (sky130_fd_sc_hd__dfrtp_1)
               0.335591    0.000000    0.567170 ^ stage_1_reg/RESET_B (sky130_fd_sc_hd__dfrtp_1)
                                       0.567170   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)
"""


def test_a_path_into_a_pin_without_its_check_reports_its_arrival_alone():
    lines = list(enumerate(UNCONSTRAINED_REPORT.splitlines(), start=1))
    print("a reset pin whose recovery table is left out gives the arrival with no check")
    report = paths.path_report(lines, "a case", "path 0", unconstrained=True)
    assert report.check is None and report.arrival == pytest.approx(0.567170)
    assert [pin.pin for pin in report.pins] == ["sync_second_reg/CLK", "sync_second_reg/Q", "stage_1_reg/RESET_B"]
    print("the same report where a check was expected fails, and a checked path where none was fails")
    with pytest.raises(PathError):
        paths.path_report(lines, "a case", "path 0")
    text = FIXTURE.read_text()
    start = text.index("aver section path 9\n") + len("aver section path 9\n")
    checked = text[start:text.index("aver section path 10")]
    with pytest.raises(PathError, match="constrained path"):
        paths.path_report(list(enumerate(checked.splitlines(), start=1)), "a case", "path 9", unconstrained=True)


ARRIVALS = ROOT / "tests" / "fixtures" / "reset_tree_opensta_arrivals.txt"


def test_a_reset_pin_without_recovery_or_removal_is_timed_by_its_arrival_alone():
    reset = paths.PATHS[0]
    print("RESET_B with removal, or with neither check, and a D pin with none")
    assert not paths.arrival_only(reset, ("removal",)) and paths.arrival_only(reset, ("setup",))
    assert not paths.arrival_only(paths.PATHS[8], ())
    print("a plain library with setup on a falling D alone, read from a verbatim OpenSTA log")
    timing = paths.read_timing(ARRIVALS.read_text(), str(ARRIVALS), checks=("setup",), edges={("setup", "fall")})
    first = timing.paths[0]
    assert first.kind == "arrival" and first.launch == 0.0
    assert first.arrival == pytest.approx(0.311290) and first.pins[-1].slew == pytest.approx(0.169367)
    print("the rising D, which has no setup table, is unconstrained, and the falling D is checked")
    assert timing.paths[8].check is None and timing.paths[9].check == "setup"


@pytest.mark.parametrize("change", [
    ("(clk ^) r 0.311290:0.311290", "(clk ^) r 0.311290"),
    ("stage_1_reg/RESET_B ^ 0.169367", "stage_2_reg/RESET_B ^ 0.169367"),
    ("aver note the library defines no check at stage_1_reg/RESET_B", "the library defines no check"),
])
def test_a_garbled_arrival_section_fails(change):
    text = ARRIVALS.read_text()
    assert change[0] in text
    with pytest.raises(PathError):
        paths.read_timing(text.replace(change[0], change[1], 1), "garbled", checks=("setup",),
                          edges={("setup", "fall")})
    print(f"{change[0]!r} garbled fails")
