"""Constraint grid refinement"""

import json

import pytest

from aver import refine
from aver.characterise import CharacteriseError, refined
from aver.plan import Arc
from aver.refine import Probe, RefineError, insert_missed, judge, line_value, probe_arc, probe_value, read_grids

PS = 1e-12
KIT = (0.01, 0.5, 1.5)


def recovery_arc():
    return Arc("recovery", "RESET_B", "CLK", "recovery_rising", "rise_constraint", "rise", KIT, KIT, "Q")


def probe(kind, direct, error, axis=1, at=0.1733):
    return Probe("arc", kind, axis, at, 0.01, direct + error, direct)


def test_probes_sit_a_third_into_each_interval():
    print("probes of the kit grid: 0.1733 and 0.8333 ns, never the midpoints 0.255 and 1.0 ns")
    assert [probe_value(low, high) for low, high in refine.intervals(KIT)] == [0.1733, 0.8333]
    print("an interval too narrow for a rounded probe fails")
    with pytest.raises(RefineError):
        probe_value(0.01, 0.01001)


def test_line_value_off_the_grid_and_in_the_last_interval():
    values = [10.0, 40.0, 100.0]
    print("0.8333 ns lies a third into the last interval, about 60")
    assert line_value(KIT, values, 0.8333) == pytest.approx(40 + 60 * (0.8333 - 0.5) / 1.0)
    assert line_value(KIT, values, 0.1733) == pytest.approx(10 + 30 * (0.1733 - 0.01) / 0.49)
    print("a slew on a grid value or outside the grid fails")
    for at in (0.5, 1.6, 0.0):
        with pytest.raises(RefineError):
            line_value(KIT, values, at)


def test_half_the_unseen_bound_per_axis_and_just_past_it():
    print("setup at 100 ps: half of 5 ps; recovery within 60 ps of zero: half of 3 ps")
    for kind, direct, limit in (("setup", 100 * PS, 2.5 * PS), ("recovery", -20 * PS, 1.5 * PS),
                                ("hold", 10 * PS, 1 * PS)):
        for sign in (1, -1):
            assert probe(kind, direct, sign * limit).passed
            assert not probe(kind, direct, sign * limit * 1.01).passed


def test_judge_on_a_table_whose_corners_all_differ():
    arc = recovery_arc()
    table = {(i, j): (100 * i + 7 * j + i * j) * PS for i in range(3) for j in range(3)}
    probed = probe_arc(arc, 1, [0.1733, 0.8333])
    merged = {(i, j): (0.0, "state") for i in range(2) for j in range(3)}
    found = judge(arc, 1, probed, merged, table)
    print("axis 1 probes in the last interval on the last grid line of axis 2")
    last = next(item for item in found if item.at == 0.8333 and item.other == 1.5)
    share = (0.8333 - 0.5) / 1.0
    assert last.table == pytest.approx(((1 - share) * (100 + 14 + 2) + share * (200 + 14 + 4)) * PS)
    print("axis 2 probes in the first interval on the middle grid line of axis 1")
    probed = probe_arc(arc, 2, [0.1733, 0.8333])
    merged = {(i, j): (0.0, "state") for i in range(3) for j in range(2)}
    found = judge(arc, 2, probed, merged, table)
    first = next(item for item in found if item.at == 0.1733 and item.other == 0.5)
    share = (0.1733 - 0.01) / 0.49
    assert first.table == pytest.approx(((1 - share) * 100 + share * (100 + 7 + 1)) * PS)


def test_a_missed_probe_joins_its_axis_and_opens_two_intervals():
    arc = recovery_arc()
    grids = {}
    probes = [probe("recovery", 200 * PS, 10 * PS, axis=2, at=0.8333), probe("recovery", 200 * PS, 1 * PS, axis=1)]
    wanted = insert_missed(grids, {"arc": arc}, probes)
    print(f"grids {grids}, next probes {wanted}")
    assert grids == {"arc": (KIT, (0.01, 0.5, 0.8333, 1.5))}
    assert wanted == {("arc", 2): [(0.5, 0.8333), (0.8333, 1.5)]}
    print("no miss, no new point")
    assert insert_missed({}, {"arc": arc}, probes[1:]) == {}


def test_the_report_picks_the_worst_probe_in_both_orders(tmp_path):
    near = probe("setup", 100 * PS, 2 * PS)
    past = probe("setup", 20 * PS, -1.5 * PS)
    for order in ([near, past], [past, near]):
        folder = tmp_path / str(len(list(tmp_path.iterdir())))
        (folder / refine.RECORDS).mkdir(parents=True)
        record = {"run": "commit test", "corner": "tt_025C_1v80", "cell": "cell", "grids": {},
                  "rounds": [{"round": 1, "probes": [vars(item) | {"bound": item.bound, "passed": item.passed}
                                                     for item in order]}]}
        (folder / refine.RECORDS / "tt_025C_1v80.cell.json").write_text(json.dumps(record))
        refine.write_report(folder)
        text = (folder / refine.REPORT).read_text()
        print([line for line in text.splitlines() if line.startswith("| tt_025C_1v80 | 1 |")])
        assert "-1.5 ps against 1.0 ps" in text
    with pytest.raises(RefineError):
        refine.write_report(tmp_path / "none")


def test_grids_read_back_and_garbled_files_fail(tmp_path):
    print("no file: every table keeps the kit's grid")
    assert read_grids(tmp_path) == {}
    grids = {"tt_025C_1v80": {"cell": {"arc": (KIT, (0.01, 0.1733, 0.5, 1.5))}}}
    refine.write_grids(tmp_path, grids)
    assert read_grids(tmp_path) == grids
    path = tmp_path / refine.GRIDS
    text = path.read_text()
    for garbled in (text.replace("index_2", "index_3"), text.replace("[0.01, 0.5", "[0.01, 0.5,,"),
                    text + text[text.index("[[grid]]"):]):
        path.write_text(garbled)
        with pytest.raises(RefineError):
            read_grids(tmp_path)
        print("garbled grids fail")


def test_a_refined_grid_must_keep_the_kit_grid():
    arc = recovery_arc()
    (done,) = refined([arc], {arc.name: (KIT, (0.01, 0.1733, 0.5, 1.5))})
    assert done.index_2 == (0.01, 0.1733, 0.5, 1.5)
    print("a grid that drops a kit value, moves an end, falls back or names no arc fails")
    for grid in ((KIT, (0.01, 0.1733, 1.5)), (KIT, (0.01, 0.5, 1.6)), (KIT, (0.01, 0.5, 0.1733, 1.5))):
        with pytest.raises(CharacteriseError):
            refined([recovery_arc()], {arc.name: grid})
    with pytest.raises(CharacteriseError):
        refined([recovery_arc()], {"nokit_arc": (KIT, KIT)})
