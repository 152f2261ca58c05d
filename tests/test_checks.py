"""Own checks: class medians and the pending list"""

import math
import shutil

import pytest

from aver import checks, compare, project
from aver.checks import CheckError
from aver.liberty import LibertyError

from conftest import CASES, ROOT

KIT = CASES / "compare_kit.lib"
WRITTEN = CASES / "compare_written.lib"
CELL = "test_dfrtp"
BUILT = {"tt_025C_1v80"}
GATE = "aging:goals:kit_median_error_tt_025C_1v80_constraints_pct"
UNBUILT_MEDIAN = "aging:goals:kit_median_error_tt_100C_1v80_constraints_pct"
ORDINARY = "aging:liberty:tt_100C_1v80/present"


@pytest.fixture(autouse=True)
def gates(monkeypatch):
    """Stand in for the unseen-point gate, its probe cases and the timed-path gate, which need
    a built sample and have their own tests, and record what they were asked to judge."""
    asked = []
    monkeypatch.setattr(checks.unseen, "run", lambda root, selection, plain=False, pending=None: asked.append(
        ("unseen", dict(selection), plain)) or 0)
    monkeypatch.setattr(checks.unseen, "run_cases", lambda root, selection, pending=None, plain=None: asked.append(
        ("cases", dict(selection), dict(plain or {}))) or 0)
    monkeypatch.setattr(checks.paths, "run", lambda root, corners, plain=(): asked.append(
        ("paths", list(corners), list(plain))) or 0)
    return asked


def test_run_adds_the_failures_of_both_gates_and_the_cases(tmp_path, monkeypatch, gates):
    monkeypatch.setattr(project, "kit_path", lambda corner: KIT)
    root = project_root(tmp_path, "pending_plain_left_out")
    monkeypatch.setattr(checks.unseen, "run", lambda root, selection, plain=False, pending=None: 2)
    monkeypatch.setattr(checks.unseen, "run_cases", lambda root, selection, pending=None, plain=None: 3)
    monkeypatch.setattr(checks.paths, "run", lambda root, corners, plain=(): 1)
    print("recovery past its bound, two unseen points, three probe cases and one timed path past theirs")
    assert checks.run(root, {"tt_025C_1v80": [CELL]}) == 7


def test_run_asks_both_gates_for_each_written_library(tmp_path, monkeypatch, gates):
    monkeypatch.setattr(project, "kit_path", lambda corner: KIT)
    root = project_root(tmp_path, "pending_plain_left_out")
    print("the left-out plain library is judged by neither gate, and the cases once for both")
    checks.run(root, {"tt_025C_1v80": [CELL]}, {"tt_025C_1v80": [CELL]})
    print(gates)
    assert gates == [("unseen", {"tt_025C_1v80": [CELL]}, False),
                     ("cases", {"tt_025C_1v80": [CELL]}, {"tt_025C_1v80": [CELL]}),
                     ("paths", ["tt_025C_1v80"], [])]


def test_run_hands_the_pending_rows_to_the_cases(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "kit_path", lambda corner: KIT)
    root = project_root(tmp_path, "pending_plain_left_out")
    handed = []
    monkeypatch.setattr(checks.unseen, "run_cases",
                        lambda root, selection, pending=None, plain=None: handed.append(pending) or 0)
    checks.run(root, {"tt_025C_1v80": [CELL]})
    print(f"{len(handed[0])} rows handed to the cases")
    assert handed[0] == dict(checks.pending_rows(root / "signoff" / "pending"))
    print("a pending list that can't be read hands none")
    shutil.copy(CASES / "pending_garbled", root / "signoff" / "pending")
    checks.run(root, {"tt_025C_1v80": [CELL]})
    assert handed[1] is None


def test_a_case_row_is_well_formed_and_parks_no_gate():
    key = "unmet:case:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/setup_CLK_D_rise_constraint/0.0798_0.1155"
    print(f"row {key}")
    assert checks.pending_row(f"{key}  misses by 3.1 ps", "a case:7") == (key, "misses by 3.1 ps")
    assert checks.gates_on_pending([(key, "misses by 3.1 ps")], BUILT) == []


def medians_at(value, group=None):
    """Every constraint class at 10 %, and one class at the given value."""
    medians = {name: 10.0 for name in compare.CONSTRAINT_CLASSES}
    medians[group or "recovery"] = value
    return medians


@pytest.mark.parametrize("group", compare.CONSTRAINT_CLASSES)
def test_a_class_median_at_the_limit_passes(group):
    print(f"{group} median at exactly {checks.CLASS_LIMIT_PCT} %")
    judged = {name: passed for name, _, passed in checks.judge_classes(medians_at(25.0, group), "a case")}
    assert all(judged.values())


@pytest.mark.parametrize("group", compare.CONSTRAINT_CLASSES)
def test_a_class_median_just_past_the_limit_fails(group):
    value = math.nextafter(checks.CLASS_LIMIT_PCT, math.inf)
    print(f"{group} median at {value!r} %")
    judged = {name: passed for name, _, passed in checks.judge_classes(medians_at(value, group), "a case")}
    assert [name for name, passed in judged.items() if not passed] == [group]


def test_a_median_that_is_not_a_number_fails():
    print("a recovery median of nan")
    judged = {name: passed for name, _, passed in checks.judge_classes(medians_at(math.nan), "a case")}
    assert judged["recovery"] is False


def test_a_missing_class_fails():
    medians = medians_at(10.0)
    del medians["removal"]
    print("medians with no removal class")
    with pytest.raises(CheckError, match="no removal entry"):
        checks.judge_classes(medians, "a case")


def test_class_medians_of_the_case_pair():
    # Errors in percent of the kit's magnitude, as compare_written.lib lists them:
    #   setup     +10 -20 +30  +5   sorted 5 10 20 30, median (10 + 20) / 2 = 15
    #   hold       +2  -4  +6 -50   sorted 2 4 6 50, median (4 + 6) / 2 = 5
    #   recovery  -25 +35 +45 -15   sorted 15 25 35 45, median (25 + 35) / 2 = 30, past 25
    #   removal   -12  +1  -3  +8   sorted 1 3 8 12, median (3 + 8) / 2 = 5.5
    #   min_pulse_width, CLK +2 +4 0 and RESET_B -6 +10 +20, sorted 0 2 4 6 10 20,
    #   median (4 + 6) / 2 = 5
    judged = checks.class_medians("tt_025C_1v80", WRITTEN, [CELL], kit=KIT)
    for group, value, passed in judged:
        print(f"  {'pass' if passed else 'FAIL'} {group:16s} {value:6.2f} %")
    expected = {"setup": 15.0, "hold": 5.0, "recovery": 30.0, "removal": 5.5, "min_pulse_width": 5.0}
    assert [group for group, _, _ in judged] == list(compare.CONSTRAINT_CLASSES)
    for group, value, passed in judged:
        assert value == pytest.approx(expected[group], rel=1e-9)
        assert passed == (group != "recovery")


def test_class_medians_of_a_missing_library_fail(tmp_path):
    print("a written library that does not exist")
    with pytest.raises(LibertyError, match="no such file"):
        checks.class_medians("tt_025C_1v80", tmp_path / "nokit.lib", [CELL], kit=KIT)


def test_the_project_pending_list_reads():
    path = ROOT / "signoff" / "pending"
    rows = checks.pending_rows(path)
    print(f"{len(rows)} rows in signoff/pending")
    assert rows
    for selection in (project.BUILT, project.SAMPLE):
        assert checks.gates_on_pending(rows, set(selection)) == []


@pytest.mark.parametrize("name, line, words", [
    ("pending_no_reason", 4, "gives no reason"),
    ("pending_garbled", 3, "is not NAME:CHECK or NAME:CHECK:ITEM"),
    ("pending_twice", 3, "stands twice, first at line 2"),
])
def test_a_bad_pending_row_fails_with_its_line(name, line, words):
    path = CASES / name
    print(f"reading {name}, expecting line {line}")
    with pytest.raises(CheckError) as caught:
        checks.pending_rows(path)
    print(caught.value)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert words in str(caught.value)


def test_a_missing_pending_list_fails(tmp_path):
    print("reading a pending list that does not exist")
    with pytest.raises(CheckError, match="is missing"):
        checks.pending_rows(tmp_path / "pending")


@pytest.mark.parametrize("text", [
    "aging  a key of one field",
    "aging:  an empty check",
    ":liberty  an empty name",
    "aging::tt_100C_1v80/present  an empty check between two fields",
    "aging:liberty:  an empty item",
    "aging:liberty:tt_100C_1v80:present  four fields",
    "aging:liberty:tt_100C_1v80/present,x  a comma",
    "aging:liberty:tt_100C_1v80=present  an equals sign",
    "aging:lib*erty:tt_100C_1v80/present  a wildcard in the check",
    "aging;liberty;tt_100C_1v80/present  semicolons for colons",
    "\"aging:liberty\"  a quoted key",
])
def test_a_garbled_key_fails(text):
    print(f"row {text!r}")
    with pytest.raises(CheckError, match="a case:7: the key .* is not NAME:CHECK"):
        checks.pending_row(text, "a case:7")


@pytest.mark.parametrize("text", [
    "aging:liberty  two fields",
    "aging:liberty:sky130_fd_sc_hd__dfrtn_1/tt_025C_1v80/present  three fields",
    "*:goals:kit_median_error_*_constraints_pct  wildcards in the name and the item",
    "unbuilt:check:yosys-mapping.v2  dots and dashes",
])
def test_a_well_formed_key_reads(text):
    print(f"row {text!r}")
    key, reason = checks.pending_row(text, "a case:7")
    assert text == f"{key}  {reason}"


@pytest.mark.parametrize("gate", [
    "unbuilt:check:class_medians",
    "unbuilt:gate:unseen_points",
    "aging:timed_paths",
    GATE,
    "sample:goals:kit_median_error_tt_025C_1v80_constraints_pct",
    "*:goals:kit_median_error_tt_025C_1v80_constraints_pct",
    "aging:goals:kit_median_error_tt_*_constraints_pct",
    "aging:goals",
    "aging:reference",
])
def test_a_gate_row_is_flagged_in_both_orders(gate):
    for rows in ([(gate, "a reason"), (UNBUILT_MEDIAN, "a reason"), (ORDINARY, "a reason")],
                 [(ORDINARY, "a reason"), (UNBUILT_MEDIAN, "a reason"), (gate, "a reason")]):
        print(f"rows {[key for key, _ in rows]}")
        assert checks.gates_on_pending(rows, BUILT) == [gate]


def test_an_unbuilt_corner_median_stands():
    rows = [(UNBUILT_MEDIAN, "a reason"), (ORDINARY, "a reason")]
    print("the kit median of tt_100C_1v80 with tt_025C_1v80 built")
    assert checks.gates_on_pending(rows, BUILT) == []
    assert checks.gates_on_pending(rows[::-1], BUILT) == []
    print("the same rows once tt_100C_1v80 is built")
    assert checks.gates_on_pending(rows, BUILT | {"tt_100C_1v80"}) == [UNBUILT_MEDIAN]
    assert checks.gates_on_pending(rows[::-1], BUILT | {"tt_100C_1v80"}) == [UNBUILT_MEDIAN]


def project_root(tmp_path, pending):
    """A project root with the case pair's written library as tt_025C_1v80 and a pending list."""
    (tmp_path / "build" / "lib").mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    shutil.copy(WRITTEN, tmp_path / "build" / "lib" / "tt_025C_1v80.lib")
    shutil.copy(CASES / pending, tmp_path / "signoff" / "pending")
    return tmp_path


def test_run_counts_each_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "kit_path", lambda corner: KIT)
    root = project_root(tmp_path, "pending_parks_a_gate")
    selection = {"tt_025C_1v80": [CELL], "tt_100C_1v80": [CELL]}
    print("recovery past its bound, a missing library and a parked gate")
    assert checks.run(root, selection) == 3


def test_run_fails_on_a_garbled_pending_list(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "kit_path", lambda corner: KIT)
    root = project_root(tmp_path, "pending_garbled")
    print("recovery past its bound and a pending list that can't be read")
    assert checks.run(root, {"tt_025C_1v80": [CELL]}) == 2


def test_run_fails_where_the_written_library_lacks_a_table(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "kit_path", lambda corner: KIT)
    root = project_root(tmp_path, "pending_parks_a_gate")
    shutil.copy(CASES / "compare_written_lacks_table.lib", root / "build" / "lib" / "tt_025C_1v80.lib")
    print("a written library that lacks the kit's removal table, and a parked gate")
    assert checks.run(root, {"tt_025C_1v80": [CELL]}) == 2


def test_run_holds_the_pending_list_to_every_built_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "kit_path", lambda corner: KIT)
    monkeypatch.setattr(project, "BUILT", {"tt_025C_1v80": [CELL], "tt_100C_1v80": [CELL]})
    root = project_root(tmp_path, "pending_parks_a_gate")
    print("a run narrowed to tt_100C_1v80, whose library is missing, with tt_025C_1v80's median parked")
    assert checks.run(root, {"tt_100C_1v80": [CELL]}) == 2


def test_run_judges_the_plain_library_apart(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "kit_path", lambda corner: KIT)
    root = project_root(tmp_path, "pending_parks_a_gate")
    print("the extraction's recovery past its bound, a missing plain library and a parked gate")
    assert checks.run(root, {"tt_025C_1v80": [CELL]}, {"tt_025C_1v80": [CELL]}) == 3
    print("the same plain library in place: its recovery is past its bound too")
    (root / "build" / "lib" / "plain").mkdir()
    shutil.copy(WRITTEN, root / "build" / "lib" / "plain" / "tt_025C_1v80.lib")
    assert checks.run(root, {"tt_025C_1v80": [CELL]}, {"tt_025C_1v80": [CELL]}) == 3


def left_out_root(tmp_path, pending, record):
    root = project_root(tmp_path, pending)
    (root / "build" / "lib" / "plain").mkdir()
    (root / "build" / "lib" / "plain" / "tt_025C_1v80.json").write_text(record)
    return root


LEFT_OUT = '{"corner": "tt_025C_1v80", "left_out": ["constraints 32.0 % against 25 %"]}'


def test_a_left_out_plain_library_listed_in_pending_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "kit_path", lambda corner: KIT)
    root = left_out_root(tmp_path, "pending_plain_left_out", LEFT_OUT)
    print("the extraction's recovery past its bound; the left-out plain library and its goal are listed")
    assert checks.run(root, {"tt_025C_1v80": [CELL]}, {"tt_025C_1v80": [CELL]}) == 1


@pytest.mark.parametrize("record", [
    '{"corner": "tt_025C_1v80", "left_out": []}',
    '{"corner": "tt_025C_1v80"',
    '["left_out"]',
])
def test_a_plain_library_missing_without_a_left_out_record_fails(tmp_path, monkeypatch, record):
    monkeypatch.setattr(project, "kit_path", lambda corner: KIT)
    root = left_out_root(tmp_path, "pending_plain_left_out", record)
    assert checks.run(root, {"tt_025C_1v80": [CELL]}, {"tt_025C_1v80": [CELL]}) == 2


def test_a_left_out_plain_library_without_its_row_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "kit_path", lambda corner: KIT)
    root = left_out_root(tmp_path, "pending_parks_a_gate", LEFT_OUT)
    print("recovery past its bound, a parked gate, and a left-out plain library that no row lists")
    assert checks.run(root, {"tt_025C_1v80": [CELL]}, {"tt_025C_1v80": [CELL]}) == 3


def test_a_written_plain_library_with_its_left_out_row_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "kit_path", lambda corner: KIT)
    root = left_out_root(tmp_path, "pending_plain_left_out", LEFT_OUT)
    shutil.copy(WRITTEN, root / "build" / "lib" / "plain" / "tt_025C_1v80.lib")
    print("recovery past its bound on both libraries, and a row that still lists the written plain library")
    assert checks.run(root, {"tt_025C_1v80": [CELL]}, {"tt_025C_1v80": [CELL]}) == 3



def test_a_class_whose_every_table_is_left_out_is_not_judged():
    medians = {name: 10.0 for name in compare.CONSTRAINT_CLASSES if name != "recovery"}
    print("recovery has no entry; it passes only where the study left its tables out")
    judged = checks.judge_classes(medians, "a case", {"recovery"})
    assert ("recovery", None, True) in judged
    with pytest.raises(CheckError, match="no recovery entry"):
        checks.judge_classes(medians, "a case", {"hold"})
