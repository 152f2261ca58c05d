"""Ageing change check"""

import json
import shutil

import pytest

from aver import change, unseen
from aver.change import Point, change_bound
from aver.plan import Arc

from conftest import CASES

FRESH = CASES / "change_fresh.lib"
AGED = CASES / "change_aged.lib"
CELL = "test_dfrtp"
CORNER = "tt_100C_1v80_vth_10y"
BASE = "tt_100C_1v80"
SELECTION = {CORNER: [CELL]}
NS = 1e-9
PS = 1e-12

# An off-grid point in the last interval of both axes: 0.7 of the way along index_1 and 0.4 along index_2
SLEWS = (1.2, 0.9)


def point(direct_change, error, fresh=300 * PS):
    """A point whose changes give the error asked for."""
    return Point("arc", "setup", SLEWS, fresh, fresh + direct_change + error, fresh, fresh + direct_change)


def arc(kind="setup"):
    return Arc(kind, "D", "CLK", f"{kind}_rising", "rise_constraint", "rise", (0.01, 0.5, 1.5), (0.01, 0.5, 1.5), "Q")


def found(kind, slews, value):
    """A search's result at the listed slews, each with value, or with value(slews) for a function."""
    searched, points = unseen.gate_arc(arc(kind), slews)
    return searched, {place: (value(listed) if callable(value) else value, "parked")
                      for place, listed in zip(points, slews)}


def fixture_change(slews):
    """The setup table's change from change_fresh.lib to change_aged.lib at slews, in s."""
    key = ("D", "CLK", "setup_rising", "rise_constraint")
    aged, fresh = (unseen.written_tables(library, CELL)[0][key] for library in (AGED, FRESH))
    return (aged.lookup(*slews) - fresh.lookup(*slews)) * NS


@pytest.mark.parametrize("direct_change, limit", [
    (0.0, 0.5 * PS),
    (3 * PS, 0.5 * PS),
    (-4.9 * PS, 0.5 * PS),
    (5 * PS, 0.5 * PS),
    (6.2 * PS, 0.62 * PS),
    (-20 * PS, 2 * PS),
])
def test_each_bound_and_just_past_it(direct_change, limit):
    print(f"direct change {direct_change / PS:+g} ps: bound {limit / PS:g} ps")
    assert change_bound(direct_change) == pytest.approx(limit)
    for sign in (1, -1):
        assert point(direct_change, sign * limit * 0.99).passed
        assert not point(direct_change, sign * limit * 1.01).passed


def test_the_floor_meets_the_share_at_5_ps():
    print("below 5 ps the 0.5 ps floor holds; above it 10 % of the direct change")
    assert change_bound(4.9 * PS) == pytest.approx(0.5 * PS)
    assert change_bound(5.1 * PS) == pytest.approx(0.51 * PS)


def test_an_unaged_library_fails():
    print("a library change of zero where the direct runs moved by 6.2 ps")
    unaged = point(6.2 * PS, -6.2 * PS)
    assert unaged.library_change == 0 and not unaged.passed
    print("a library change of the wrong sign fails too")
    assert not point(6.2 * PS, -12.4 * PS).passed


def test_the_changes_and_the_error_by_hand():
    found_point = Point("arc", "setup", SLEWS, 300 * PS, 307 * PS, 301 * PS, 307.5 * PS)
    print(f"library change {found_point.library_change / PS:+.2f} ps, direct change "
          f"{found_point.direct_change / PS:+.2f} ps, error {found_point.error / PS:+.2f} ps")
    assert found_point.library_change == pytest.approx(7 * PS)
    assert found_point.direct_change == pytest.approx(6.5 * PS)
    assert found_point.error == pytest.approx(0.5 * PS)
    assert found_point.bound == pytest.approx(0.65 * PS) and found_point.passed


def test_the_worst_point_in_both_orders():
    near = point(20 * PS, 1.8 * PS)
    past = point(1 * PS, -0.6 * PS)
    print("0.6 ps against 0.5 ps outweighs 1.8 ps against 2 ps, whichever comes first")
    assert change.worst([near, past]) is past
    assert change.worst([past, near]) is past
    print("and the worst of (cell, point) pairs names the cell")
    assert change.worst([("a", near), ("b", past)], lambda item: item[1]) == ("b", past)
    assert change.worst([("b", past), ("a", near)], lambda item: item[1]) == ("b", past)
    with pytest.raises(ValueError):
        change.worst([])


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "0.3", True])
def test_a_value_that_is_not_a_number_fails(value):
    with pytest.raises(change.ChangeError, match="not a number"):
        change.judged("arc", "setup", SLEWS, (300 * PS, 306 * PS), (300 * PS, value))


def test_the_library_change_off_the_grid_by_hand():
    # The last cell of the setup tables has the corners (0.5, 0.5), (0.5, 1.5), (1.5, 0.5) and
    # (1.5, 1.5) ns. Fresh they hold 0.240, 0.310, 0.420 and 0.480 ns, aged 3.6, 5.2, 6.2 and
    # 8.4 ps more. At (1.2, 0.9) ns the weights are 0.3 x 0.6, 0.3 x 0.4, 0.7 x 0.6 and 0.7 x 0.4:
    # fresh 0.18 x 0.240 + 0.12 x 0.310 + 0.42 x 0.420 + 0.28 x 0.480 = 0.3912 ns, and the
    # change 0.18 x 3.6 + 0.12 x 5.2 + 0.42 x 6.2 + 0.28 x 8.4 = 6.228 ps
    fresh_written = unseen.written_tables(FRESH, CELL)
    aged_written = unseen.written_tables(AGED, CELL)
    aged_found = [found("setup", [SLEWS], 396.2 * PS)]
    fresh_found = [found("setup", [SLEWS], 390.0 * PS)]
    (judged,) = change.judge(aged_found, fresh_found, aged_written, fresh_written)
    print(f"fresh {judged.fresh_library / PS:.3f} ps, aged {judged.aged_library / PS:.3f} ps, library change "
          f"{judged.library_change / PS:+.4f} ps, direct change {judged.direct_change / PS:+.4f} ps")
    assert judged.slews == SLEWS
    assert judged.fresh_library == pytest.approx(391.2 * PS, abs=1e-6 * PS)
    assert judged.library_change == pytest.approx(6.228 * PS, abs=1e-6 * PS)
    assert judged.direct_change == pytest.approx(6.2 * PS, abs=1e-6 * PS)
    print("an error of 0.028 ps against 10 % of 6.2 ps passes")
    assert judged.error == pytest.approx(0.028 * PS, abs=1e-6 * PS)
    assert judged.bound == pytest.approx(0.62 * PS) and judged.passed


def test_a_point_searched_fresh_but_not_aged_fails():
    written = unseen.written_tables(AGED, CELL)
    aged_found = [found("setup", [(0.255, 0.255)], 200 * PS)]
    fresh_found = [found("setup", [SLEWS], 390 * PS)]
    print("the fresh search gave a point that the aged one lacks")
    with pytest.raises(change.ChangeError, match="searched fresh but not aged"):
        change.judge(aged_found, fresh_found, written, written)


def echoed(capsys):
    """What a run printed, printed again so that it shows among the test's progress."""
    out = capsys.readouterr().out
    print(out, end="")
    return out


def change_root(tmp_path, monkeypatch, aged=AGED, fresh=FRESH, offset=0.0, record=None):
    """A project root with an aged and a fresh library, and stand-ins for both ngspice
    searches. The fresh search gives every point 390 ps, and the aged search adds the change
    of the fixture libraries there and offset. Returns the root and the searches asked for."""
    folder = tmp_path / "build" / "lib"
    folder.mkdir(parents=True)
    for source, corner in ((aged, CORNER), (fresh, BASE)):
        if source is not None:
            shutil.copy(source, folder / f"{corner}.lib")
    if record is not None:
        (folder / f"{BASE}.json").write_text(json.dumps({"run": "a fixture run", "left_out_tables": record}))
    asked = []

    def direct_limits(root, corner, cell, plain, library, left_out):
        asked.append(("aged", corner, cell, library.name))
        searched = [found(kind, [SLEWS, (0.255, 1.0)], lambda slews: 390 * PS + fixture_change(slews) + offset)
                    for kind in ("hold", "setup") if arc(kind).name not in left_out]
        gates = {name: {SLEWS: unseen.FURTHER, (0.255, 1.0): unseen.KIT_MIDPOINT}
                 for name in (arc(kind).name for kind in ("hold", "setup")) if name not in left_out}
        return searched, NS, gates

    def fresh_search(root, base, cell, slews, library, folder=None):
        asked.append(("fresh", base, cell, slews))
        return [found(name.split("_")[0], listed, 390 * PS) for name, listed in slews.items()], NS

    def fixed_changes(root, corner, cell, left_out):
        asked.append(("fixed", corner, cell, sorted(left_out)))
        return []

    monkeypatch.setattr(unseen, "direct_limits", direct_limits)
    monkeypatch.setattr(change, "fresh_search", fresh_search)
    monkeypatch.setattr(change, "fixed_changes", fixed_changes)
    return tmp_path, asked


HOLD_RECORD = [{"cell": CELL, "arc": "hold_CLK_D_rise_constraint", "kind": "hold", "slews": [0.255, 1.0],
                "error": 4.1e-12, "bound": 1.5e-12, "table": ["D", "CLK", "hold_rising", "rise_constraint"],
                "by": "refinement"}]


def test_a_table_that_the_fresh_library_lacks_without_a_record_fails(tmp_path, monkeypatch, capsys):
    root, asked = change_root(tmp_path, monkeypatch)
    print("the fresh library has no hold table, and its record does not leave it out")
    assert change.run(root, SELECTION) == 1
    out = echoed(capsys)
    assert "FAIL hold_CLK_D_rise_constraint" in out and "ageing change check: 1 failed" in out
    print("the fresh search skips the hold table")
    fresh = [entry for entry in asked if entry[0] == "fresh"]
    assert fresh == [("fresh", BASE, CELL, {"setup_CLK_D_rise_constraint": [(0.255, 1.0), SLEWS]})]


def test_a_table_that_the_fresh_library_leaves_out_is_not_judged(tmp_path, monkeypatch, capsys):
    root, _ = change_root(tmp_path, monkeypatch, record=HOLD_RECORD)
    print("the fresh library's record leaves the hold table out")
    assert change.run(root, SELECTION) == 0
    out = echoed(capsys)
    assert "not judged hold_CLK_D_rise_constraint: the study left it out of build/lib/tt_100C_1v80.lib " \
           "(error +4.10 ps against 1.50 ps at (0.255, 1) ns)" in out
    assert "FAIL" not in out and "ageing change check: 0 failed" in out


def test_an_unaged_library_fails_the_run_at_every_point(tmp_path, monkeypatch, capsys):
    # The fresh library stands in for the aged one, so the library change is zero at both points
    # while the direct runs moved by 3.75 and 6.228 ps
    root, _ = change_root(tmp_path, monkeypatch, aged=FRESH, record=HOLD_RECORD)
    print("the aged library is the fresh one under the aged name")
    assert change.run(root, SELECTION) == 2
    assert echoed(capsys).count("FAIL setup_CLK_D_rise_constraint") == 2


@pytest.mark.parametrize("aged, fresh, words", [
    (None, FRESH, "build/lib/tt_100C_1v80_vth_10y.lib is missing"),
    (AGED, None, "build/lib/tt_100C_1v80.lib is missing"),
    (CASES / "garbled_header.lib", FRESH, "garbled_header"),
    (AGED, CASES / "missing_semicolon.lib", "tt_100C_1v80.lib"),
])
def test_a_missing_or_garbled_library_fails(tmp_path, monkeypatch, capsys, aged, fresh, words):
    root, asked = change_root(tmp_path, monkeypatch, aged=aged, fresh=fresh)
    print(f"aged {aged.name if aged else 'missing'}, fresh {fresh.name if fresh else 'missing'}")
    assert change.run(root, SELECTION) == 1
    out = echoed(capsys)
    assert "the ageing change can't be judged" in out and words in out
    print("and nothing is searched")
    assert asked == []


def test_a_search_that_fails_counts_as_a_failure(tmp_path, monkeypatch, capsys):
    root, _ = change_root(tmp_path, monkeypatch, record=HOLD_RECORD)

    def fails(root, base, cell, slews, library, folder=None):
        raise unseen.UnseenError("build/netlists/tt_100C_1v80/test_dfrtp.sp is missing; build the library first")

    monkeypatch.setattr(change, "fresh_search", fails)
    print("the fresh netlist is missing")
    assert change.run(root, SELECTION) == 1
    assert "test_dfrtp.sp is missing" in echoed(capsys)


def test_a_point_that_the_fresh_search_drops_fails(tmp_path, monkeypatch, capsys):
    root, _ = change_root(tmp_path, monkeypatch, record=HOLD_RECORD)

    def drops(root, base, cell, slews, library, folder=None):
        return [found(name.split("_")[0], listed[:1], 390 * PS) for name, listed in slews.items()], NS

    monkeypatch.setattr(change, "fresh_search", drops)
    print("the fresh search gives one of the two setup points")
    assert change.run(root, SELECTION) == 1
    assert "the fresh search gave no value of setup_CLK_D_rise_constraint at (1.2, 0.9) ns" in echoed(capsys)


def test_a_cell_with_no_judged_point_fails(tmp_path, monkeypatch):
    setup = dict(HOLD_RECORD[0], arc="setup_CLK_D_rise_constraint",
                 table=["D", "CLK", "setup_rising", "rise_constraint"])
    root, _ = change_root(tmp_path, monkeypatch, record=HOLD_RECORD + [setup])
    print("the fresh library's record leaves both tables out, so nothing is judged")
    assert change.run(root, SELECTION) == 1


def test_the_record_of_a_run(tmp_path, monkeypatch, capsys):
    root, _ = change_root(tmp_path, monkeypatch, record=HOLD_RECORD, offset=0.1 * PS)
    assert change.run(root, SELECTION | {BASE: [CELL]}) == 0
    out = echoed(capsys)
    record = json.loads((root / "build" / "lib" / f"{CORNER}.change.json").read_text())
    print(f"record keys {sorted(record)}")
    assert record["aged_library"] == f"build/lib/{CORNER}.lib" and record["fresh_library"] == f"build/lib/{BASE}.lib"
    assert record["fresh_library_run"] == "a fixture run" and record["run"].startswith("commit ")
    entry = record["cells"][CELL]
    assert list(entry["not_judged"]) == ["hold_CLK_D_rise_constraint"] and entry["failed"] == {}
    assert [found["slews"] for found in entry["points"]] == [[0.255, 1.0], list(SLEWS)]
    first = entry["points"][0]
    for name in ("arc", "kind", "fresh_library", "aged_library", "fresh_direct", "aged_direct", "library_change",
                 "direct_change", "error", "bound", "passed"):
        assert name in first
    # At (0.255, 1) ns the weights are a quarter each, so the change is the mean of 2.3, 3.9, 3.6
    # and 5.2 ps, 3.75 ps
    assert first["library_change"] == pytest.approx(3.75 * PS, abs=1e-6 * PS)
    assert first["direct_change"] == pytest.approx(3.85 * PS, abs=1e-6 * PS)
    print("both errors are -0.1 ps, and the worst is the one against the 0.5 ps floor")
    assert record["worst"]["cell"] == CELL and record["worst"]["slews"] == [0.255, 1.0]
    assert record["worst"]["error"] == pytest.approx(-0.1 * PS, abs=1e-6 * PS)
    assert f"worst ageing change at {CORNER}" in out
    print("the fresh corner of the selection is skipped and writes no record")
    assert not (root / "build" / "lib" / f"{BASE}.change.json").exists()


def test_a_selection_with_no_aged_corner_judges_nothing(tmp_path, capsys):
    assert change.run(tmp_path, {BASE: [CELL]}) == 0
    assert "no aged corner in this selection" in echoed(capsys)


def test_every_table_gets_its_direct_change_at_its_fixed_point(monkeypatch):
    asked = []

    def corner_search(root, corner, cell, slews, library, folder=None):
        asked.append((corner, slews, library))
        return [found(name.split("_")[0], listed, 112.5 * PS) for name, listed in slews.items()], NS

    def fresh_search(root, base, cell, slews, library, folder=None):
        asked.append((base, slews, library))
        return [found(name.split("_")[0], listed, 100.0 * PS) for name, listed in slews.items()], NS

    planned = {item.name: item for item in (arc("recovery"), arc("setup"))}
    monkeypatch.setattr(change, "planned_arcs", lambda root, corner, cell: planned)
    monkeypatch.setattr(change, "corner_search", corner_search)
    monkeypatch.setattr(change, "fresh_search", fresh_search)
    left_out = {arc("recovery").name: "left out by the refinement"}
    found_changes = change.fixed_changes("root", CORNER, CELL, left_out)
    for entry in found_changes:
        print(f"  {change.direct_line(entry)}")
    print("the point is the first point of the kit's grid, searched cold at both corners")
    slews = {name: [(0.01, 0.01)] for name in sorted(planned)}
    assert asked == [(CORNER, slews, None), (BASE, slews, None)]
    assert [entry["slews"] for entry in found_changes] == [[0.01, 0.01], [0.01, 0.01]]
    print("the change is aged minus fresh, 112.5 - 100 ps, and the left-out table carries its reason")
    assert all(entry["direct_change"] == pytest.approx(12.5 * PS) for entry in found_changes)
    assert [entry["left_out"] for entry in found_changes] == ["left out by the refinement", None]


def planned(root, corner, cell):
    return {arc(kind).name: arc(kind) for kind in ("hold", "setup")}


def test_the_study_leaves_out_a_table_past_its_change_bound(tmp_path, monkeypatch):
    monkeypatch.setattr(change, "planned_arcs", planned)
    library = tmp_path / "build" / "lib" / f"{CORNER}.lib"
    fresh_out = {CELL: {}}
    print("the aged searches agree with the libraries' change, so nothing is left out")
    root, _ = change_root(tmp_path, monkeypatch, record=HOLD_RECORD)
    assert change.tables_to_leave_out(root, CORNER, [CELL], library, fresh_out) == {}

    print("2 ps more aged change than the libraries give leaves the setup table out with its worst point")
    root, _ = change_root(tmp_path / "offset", monkeypatch, record=HOLD_RECORD, offset=2 * PS)
    found = change.tables_to_leave_out(root, CORNER, [CELL], root / "build" / "lib" / f"{CORNER}.lib", fresh_out)
    entry = found[CELL]["setup_CLK_D_rise_constraint"]
    print(f"  {entry['error'] / PS:+.2f} ps against {entry['bound'] / PS:.2f} ps at {entry['slews']}")
    assert list(found[CELL]) == ["setup_CLK_D_rise_constraint"]
    assert entry["by"] == "change check" and entry["table"] == ["D", "CLK", "setup_rising", "rise_constraint"]
    assert entry["error"] == pytest.approx(-2 * PS, abs=1e-15) and not entry["passed"]
    assert unseen.left_out_reason(entry).startswith("error -2.00 ps against")


def test_a_table_the_study_already_left_out_is_not_judged_again(tmp_path, monkeypatch):
    monkeypatch.setattr(change, "planned_arcs", planned)
    root, asked = change_root(tmp_path, monkeypatch, record=HOLD_RECORD, offset=2 * PS)
    library = root / "build" / "lib" / f"{CORNER}.lib"
    held = {CELL: {"setup_CLK_D_rise_constraint": {"error": 3e-12, "bound": 2e-12, "slews": [0.255, 1.0]}}}
    print("the unseen-point gate left the setup table out before the change check")
    assert change.tables_to_leave_out(root, CORNER, [CELL], library, held) == {}
    assert [entry for entry in asked if entry[0] == "fresh"] == [("fresh", BASE, CELL, {})]


def test_a_table_the_base_library_lacks_unrecorded_stops_the_study(tmp_path, monkeypatch):
    monkeypatch.setattr(change, "planned_arcs", planned)
    root, _ = change_root(tmp_path, monkeypatch)
    print("the fresh library lacks the hold table and its record does not say why")
    with pytest.raises(change.ChangeError, match="hold_CLK_D_rise_constraint"):
        change.tables_to_leave_out(root, CORNER, [CELL], root / "build" / "lib" / f"{CORNER}.lib", {CELL: {}})
