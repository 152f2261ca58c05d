"""Constraint grid refinement"""

import json
from types import SimpleNamespace

import pytest

from aver import grid, refine, study
from aver.characterise import CharacteriseError, refined
from aver.plan import Arc
from aver.grid import GridError, intervals, probe_value, read_grids, read_left_out, write_grids
from aver.refine import AXIS_LIMIT, Probe, RefineError, insert_missed, judge, wanted_probes
from aver.table import Table

PS = 1e-12
KIT = (0.01, 0.5, 1.5)


def recovery_arc():
    return Arc("recovery", "RESET_B", "CLK", "recovery_rising", "rise_constraint", "rise", KIT, KIT, "Q")


def probe(kind, direct, error, where="axis_1", slews=(0.1733, 0.01), cell=(0, 0)):
    return Probe("arc", kind, where, slews, cell, direct + error, direct)


def test_probes_sit_a_third_into_each_interval():
    print("probes of the kit grid: 0.1733 and 0.8333 ns, never the midpoints 0.255 and 1.0 ns")
    assert [probe_value(low, high) for low, high in intervals(KIT)] == [0.1733, 0.8333]
    print("an interval too narrow for a rounded probe fails")
    with pytest.raises(GridError):
        probe_value(0.01, 0.01001)


def test_the_first_round_probes_every_interval_and_cell():
    found = wanted_probes(KIT, KIT)
    print(f"{len(found)} probes on the kit's 3 x 3 grid")
    assert sorted(found) == sorted(
        [("axis_1", (x, y), (i, min(j, 1))) for i, x in enumerate((0.1733, 0.8333)) for j, y in enumerate(KIT)]
        + [("axis_2", (x, y), (min(i, 1), j)) for j, y in enumerate((0.1733, 0.8333)) for i, x in enumerate(KIT)]
        + [("cell", (x, y), (i, j)) for i, x in enumerate((0.1733, 0.8333)) for j, y in enumerate((0.1733, 0.8333))])


def test_a_later_round_probes_only_beside_new_values():
    index_1 = (0.01, 0.1733, 0.5, 1.5)
    found = wanted_probes(index_1, KIT, {0.1733}, set())
    print("a new value 0.1733 on axis 1: its two intervals on every line, the new line's intervals, two cells each")
    assert sorted(found) == sorted(
        [("axis_1", (x, y), (i, min(j, 1))) for i, x in ((0, 0.0644), (1, 0.2822)) for j, y in enumerate(KIT)]
        + [("axis_2", (0.1733, y), (1, j)) for j, y in enumerate((0.1733, 0.8333))]
        + [("cell", (x, y), (i, j)) for i, x in ((0, 0.0644), (1, 0.2822)) for j, y in enumerate((0.1733, 0.8333))])
    print("nothing new, nothing probed")
    assert wanted_probes(index_1, KIT, set(), set()) == []


def test_half_the_unseen_bound_per_axis_and_just_past_it():
    print("setup at 100 ps: half of 5 ps; recovery within 60 ps of zero: half of 3 ps")
    for kind, direct, limit in (("setup", 100 * PS, 2.5 * PS), ("recovery", -20 * PS, 1.5 * PS),
                                ("hold", 10 * PS, 1 * PS)):
        for sign in (1, -1):
            assert probe(kind, direct, sign * limit).passed
            assert not probe(kind, direct, sign * limit * 1.01).passed


def test_judge_interpolates_off_the_grid_in_both_axes_and_the_last_interval():
    arc = recovery_arc()
    rows = [[(100 * i + 7 * j + 3 * i * j) * PS for j in range(3)] for i in range(3)]
    table = Table(KIT, KIT, rows)
    probes = [("cell", (0.8333, 0.8333), (1, 1)), ("axis_1", (0.8333, 1.5), (1, 1)), ("axis_2", (0.5, 0.1733), (1, 0))]
    direct = {slews: 0.0 for _, slews, _ in probes}
    found = judge(arc, probes, direct, table)
    share = (0.8333 - 0.5) / 1.0
    print("a cell probe in the last interval of both axes, by hand")
    low = (1 - share) * rows[1][1] + share * rows[2][1]
    high = (1 - share) * rows[1][2] + share * rows[2][2]
    assert found[0].table == pytest.approx((1 - share) * low + share * high)
    print("an axis 1 probe on the last grid line of axis 2")
    assert found[1].table == pytest.approx((1 - share) * rows[1][2] + share * rows[2][2])
    first = (0.1733 - 0.01) / 0.49
    assert found[2].table == pytest.approx((1 - first) * rows[1][0] + first * rows[1][1])
    print("an unsearched probe fails")
    with pytest.raises(RefineError):
        judge(arc, probes, {}, table)


def test_a_missed_edge_probe_joins_its_axis():
    grid = (KIT, KIT)
    probes = [probe("recovery", 200 * PS, 10 * PS, "axis_2", (0.5, 0.8333), (1, 1)),
              probe("recovery", 200 * PS, 1 * PS)]
    grown, added, blocked = insert_missed(grid, probes, {})
    print(f"grid {grown}, new values {added}")
    assert grown == (KIT, (0.01, 0.5, 0.8333, 1.5))
    assert added == (set(), {0.8333}) and blocked == []
    print("no miss, no new value")
    assert insert_missed(grid, probes[1:], {}) == (grid, (set(), set()), [])


def test_a_cell_probe_that_alone_misses_joins_the_axis_whose_edges_missed_more():
    grid = (KIT, KIT)
    alone = probe("setup", 100 * PS, 6 * PS, "cell", (0.1733, 0.8333), (0, 1))
    edge_1 = probe("setup", 100 * PS, 2.0 * PS, "axis_1", (0.1733, 0.5), (0, 1))
    edge_2 = probe("setup", 100 * PS, -2.4 * PS, "axis_2", (0.01, 0.8333), (0, 1))
    for first, second, axis in ((edge_1, edge_2, 1), (edge_2, edge_1, 1)):
        latest = {(item.where, item.slews): item for item in (first, second)}
        grown, added, _ = insert_missed(grid, [alone, first, second], latest)
        print(f"edges within the bound, axis 2's nearer it: the cell's slew joins axis 2: {added}")
        assert added == (set(), {0.8333}) and grown == (KIT, (0.01, 0.5, 0.8333, 1.5))
    edge_1 = probe("setup", 100 * PS, 2.45 * PS, "axis_1", (0.1733, 0.5), (0, 1))
    latest = {(item.where, item.slews): item for item in (edge_1, edge_2)}
    grown, added, _ = insert_missed(grid, [alone, edge_1, edge_2], latest)
    print(f"axis 1's edge nearer its bound: {added}")
    assert added == ({0.1733}, set())
    print("a cell probe whose edge missed adds nothing of its own")
    edge_1 = probe("setup", 100 * PS, 3 * PS, "axis_1", (0.1733, 0.5), (0, 1))
    grown, added, _ = insert_missed(grid, [alone, edge_1], {})
    assert added == ({0.1733}, set())


def test_an_axis_stops_at_its_limit():
    index = (0.01, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1.0)
    grid = (index, KIT)
    probes = [probe("setup", 100 * PS, 10 * PS, "axis_1", (value, 0.01)) for value in (0.0233, 1.1667)]
    grown, added, blocked = insert_missed(grid, probes, {})
    print(f"8 values and two misses: one joins, {blocked} is blocked")
    assert len(grown[0]) == AXIS_LIMIT == 9
    assert added == ({0.0233}, set()) and blocked == [1.1667]


def report_record(probes, left_out=None, gates=None):
    return {"run": "commit test", "corner": "tt_025C_1v80", "cell": "cell",
            "grids": {"arc": [list(KIT), list(KIT)]}, "final": {"arc": [list(KIT), list(KIT)]},
            "left_out": left_out or {}, "gates": gates or {}, "switches": {"arc": [1.1]},
            "rounds": [{"round": 1, "probes": [refine.probe_record(item) for item in probes]}]}


def test_the_report_picks_the_worst_probe_in_both_orders(tmp_path):
    near = probe("setup", 100 * PS, 2 * PS)
    past = probe("setup", 20 * PS, -1.5 * PS, "cell", (0.1733, 0.1733))
    for order in ([near, past], [past, near]):
        folder = tmp_path / str(len(list(tmp_path.iterdir())))
        (folder / refine.RECORDS).mkdir(parents=True)
        record = report_record(order, gates={"arc": [[0.255, 0.255]]})
        (folder / refine.RECORDS / "tt_025C_1v80.cell.json").write_text(json.dumps(record))
        refine.write_report(folder)
        text = (folder / refine.REPORT).read_text()
        print([line for line in text.splitlines() if line.startswith("| tt_025C_1v80 |")])
        assert "| tt_025C_1v80 | 1 | 1 | 2 | 1 | arc cell at (0.1733, 0.1733) ns: -1.50 ps against 1.00 ps |" in text
        assert ("| tt_025C_1v80 | arc | 1 | 2 | 2 | 1 | 0.75, arc cell at (0.1733, 0.1733) ns: -1.50 ps against "
                "2.00 ps | written, 1 further gate points |") in text
        assert "| tt_025C_1v80 | arc | 1.1 |" in text and "| tt_025C_1v80 | arc | (0.255, 0.255) |" in text
    print("no record, a round without probes, or a record without its final grids fails")
    with pytest.raises(RefineError):
        refine.write_report(tmp_path / "none")
    del record["final"]
    (folder / refine.RECORDS / "tt_025C_1v80.cell.json").write_text(json.dumps(record))
    with pytest.raises(RefineError):
        refine.write_report(folder)
    record = report_record([near])
    record["rounds"].append({"round": 2, "probes": []})
    (folder / refine.RECORDS / "tt_025C_1v80.cell.json").write_text(json.dumps(record))
    with pytest.raises(RefineError):
        refine.write_report(folder)


def test_grids_read_back_and_garbled_files_fail(tmp_path):
    print("no file: every table keeps the kit's grid")
    assert read_grids(tmp_path) == {}
    grids = {"tt_025C_1v80": {"cell": {"arc": (KIT, (0.01, 0.1733, 0.5, 1.5))}}}
    write_grids(tmp_path, grids)
    assert read_grids(tmp_path) == grids
    path = tmp_path / grid.GRIDS
    text = path.read_text()
    for garbled in (text.replace("index_2", "index_3"), text.replace("[0.01, 0.5", "[0.01, 0.5,,"),
                    text + text[text.index("[[grid]]"):]):
        path.write_text(garbled)
        with pytest.raises(GridError):
            read_grids(tmp_path)
        print("garbled grids fail")


def test_the_plain_grids_keep_a_file_of_their_own(tmp_path):
    extracted = {"tt_025C_1v80": {"cell": {"arc": (KIT, (0.01, 0.1733, 0.5, 1.5))}}}
    plain = {"tt_025C_1v80": {"cell": {"arc": ((0.01, 0.0644, 0.5, 1.5), KIT)}}}
    gates = {"tt_025C_1v80": {"cell": {"arc": [(0.0372, 0.255)]}}}
    write_grids(tmp_path, extracted)
    write_grids(tmp_path, plain, gates=gates, plain=True)
    print("each netlist's grids and gate points read back from its own file")
    assert read_grids(tmp_path) == extracted and read_grids(tmp_path, plain=True) == plain
    assert grid.read_gate_points(tmp_path, plain=True) == gates and grid.read_gate_points(tmp_path) == {}
    assert "refine --plain" in (tmp_path / grid.PLAIN_GRIDS).read_text().splitlines()[0]
    print("a garbled plain file fails its own reader alone")
    (tmp_path / grid.PLAIN_GRIDS).write_text("[[grid]]\ncorner = ")
    with pytest.raises(GridError):
        read_grids(tmp_path, plain=True)
    assert read_grids(tmp_path) == extracted


def test_left_out_tables_read_back_and_garbled_rows_fail(tmp_path):
    grids = {"tt_025C_1v80": {"cell": {"arc": (KIT, (0.01, 0.1733, 0.5, 1.5))}}}
    left_out = {"tt_025C_1v80": {"cell": {"arc": {"slews": [0.2822, 1.5], "table": -1e-11, "direct": -1.9e-11,
                                                  "error": 9e-12, "bound": 1.5e-12}}}}
    write_grids(tmp_path, grids, left_out)
    print("a left-out table reads back beside the grids")
    assert read_left_out(tmp_path) == left_out and read_grids(tmp_path) == grids
    path = tmp_path / grid.GRIDS
    text = path.read_text()
    for garbled in (text.replace("bound = ", "limit = "), text.replace("slews = [0.2822, 1.5]", 'slews = ["a"]'),
                    text + text[text.index("[[left_out]]"):]):
        path.write_text(garbled)
        with pytest.raises(GridError):
            read_left_out(tmp_path)
        print("a garbled left-out row fails")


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


def test_the_study_leaves_out_what_the_refinement_could_not_bring_within_its_bound(tmp_path):
    arc = recovery_arc()
    left_out = {"tt_025C_1v80": {"cell": {arc.name: {"slews": [0.2822, 1.5], "table": -1e-11, "direct": -1.9e-11,
                                                     "error": 9e-12, "bound": 1.5e-12}}}}
    write_grids(tmp_path, {}, left_out)
    item = SimpleNamespace(left_out={arc.name: arc}, kit_cell=SimpleNamespace(name="cell"))
    (entry,) = study.refused_tables(tmp_path, "tt_025C_1v80", [item])
    print(f"the study's record of the left-out table: {entry}")
    assert entry["table"] == ["RESET_B", "CLK", "recovery_rising", "rise_constraint"]
    assert entry["error"] == 9e-12 and entry["by"] == "refinement"
    print("another corner and the plain library, whose grid file lists nothing, leave nothing out")
    assert study.refused_tables(tmp_path, "tt_100C_1v80", [item]) == []
    assert study.refused_tables(tmp_path, "tt_025C_1v80", [item], plain=True) == []
    print("a left-out arc that the characteriser does not leave out fails")
    with pytest.raises(CharacteriseError):
        study.refused_tables(tmp_path, "tt_025C_1v80", [SimpleNamespace(left_out={}, kit_cell=item.kit_cell)])
    print("the plain grid file leaves the table out of the plain library alone")
    (tmp_path / grid.GRIDS).unlink()
    write_grids(tmp_path, {}, left_out, plain=True)
    assert study.refused_tables(tmp_path, "tt_025C_1v80", [item]) == []
    (entry,) = study.refused_tables(tmp_path, "tt_025C_1v80", [item], plain=True)
    assert entry["error"] == 9e-12 and entry["by"] == "refinement"


def probe_at(where, slews, error, direct=100 * PS, cell=(0, 0)):
    return Probe("setup", "setup", where, slews, cell, direct + error, direct)


def test_a_table_is_left_out_only_past_the_whole_bound_in_both_orders():
    index = (0.01, 0.5, 1.5)
    between = probe_at("axis_1", (0.1733, 0.01), 3.5 * PS)
    within = probe_at("cell", (0.1733, 0.1733), 1 * PS)
    past = probe_at("cell", (0.8333, 0.8333), 5.06 * PS, cell=(1, 1))
    print("half the bound is 2.5 ps and the whole 5 ps: a probe at 3.5 ps leaves the table written")
    for order in ([between, within], [within, between]):
        worst, points = refine.outcome(order, index, index)
        assert worst is None and points == [(0.255, 0.01)]
    print("a probe just past the whole bound leaves it out, whichever comes first")
    for order in ([between, past, within], [past, within, between]):
        worst, points = refine.outcome(order, index, index)
        assert worst is past and points == []
    print("a probe at the whole bound itself is within it")
    assert refine.outcome([probe_at("axis_1", (0.1733, 0.01), 5 * PS)], index, index)[0] is None


def test_the_further_gate_points_of_a_written_table():
    index_1 = (0.01, 0.1733, 0.5, 1.5)
    index_2 = (0.01, 0.5, 1.5)
    probes = [probe_at("cell", (0.2822, 0.8333), 2.6 * PS, cell=(1, 1)),
              probe_at("axis_2", (0.5, 0.1733), -2.51 * PS, cell=(1, 0)),
              probe_at("axis_1", (0.0644, 1.5), 2.49 * PS, cell=(0, 1))]
    points = refine.further_gate_points(probes, index_1, index_2)
    print(f"a cell probe past half the bound gives its cell's centre, an edge probe its interval's midpoint: {points}")
    assert points == [(0.33665, 1.0), (0.5, 0.255)]
    print("a probe just within half the bound adds nothing")
    assert refine.further_gate_points(probes[2:], index_1, index_2) == []


def test_a_split_interval_no_longer_judges_the_table():
    early = probe_at("axis_1", (0.1733, 0.01), 4 * PS)
    late = probe_at("cell", (0.2822, 0.1733), 1 * PS, cell=(1, 0))
    index_1 = (0.01, 0.1733, 0.5, 1.5)
    print("the probe at 0.1733 stood in (0.01, 0.5); once 0.1733 is a grid value it no longer judges the table")
    assert refine.standing([early, late], index_1, KIT) == [late]
    assert refine.standing([early], KIT, KIT) == [early]
    print("a table that nothing judges fails")
    with pytest.raises(RefineError):
        refine.outcome([early], index_1, KIT)


def test_a_full_axis_hands_a_cell_probe_to_the_other():
    full = (0.01, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1.0, 1.5)
    alone = probe("setup", 100 * PS, 6 * PS, "cell", (0.0233, 0.1733), (0, 0))
    edge_1 = probe("setup", 100 * PS, 2.4 * PS, "axis_1", (0.0233, 0.5), (0, 0))
    latest = {(edge_1.where, edge_1.slews): edge_1}
    grown, added, blocked = insert_missed((full, KIT), [alone, edge_1], latest)
    print(f"axis 1 is full, so the cell's slew joins axis 2: {added}")
    assert added == (set(), {0.1733}) and grown == (full, (0.01, 0.1733, 0.5, 1.5)) and blocked == []
    print("with both axes full the table stays as it is")
    grown, added, blocked = insert_missed((full, full), [probe("setup", 100 * PS, 6 * PS, "cell", (0.0233, 0.0233),
                                                               (0, 0)), edge_1], latest)
    assert grown == (full, full) and added == (set(), set()) and blocked == [0.0233]


def test_the_history_switch_is_found_within_a_hundredth_of_its_interval():
    low, high = 0.8333, 1.5

    def limits(slew):
        return {"parked": 100 - 40 * slew, "clocked": 30 + 30 * slew}

    def worst_at(listed):
        return [max(limits(slew).items(), key=lambda item: item[1])[0] for _, _, slew in listed]

    crossing = 70 / 70
    (found,) = refine.bisect_switches([(2, 0.1733, low, high, "parked")], worst_at)
    print(f"the histories cross at {crossing} ns, the bisection gives {found:.4f} ns")
    assert abs(found - crossing) <= refine.SWITCH_SHARE * (high - low)
    print("a line whose histories do not change adds nothing")
    worst = {(i, j): "clocked" for i in range(3) for j in range(3)}
    assert refine.switch_lines(KIT, KIT, worst) == []
    worst[(1, 2)] = "parked"
    print(f"one point of another history: {refine.switch_lines(KIT, KIT, worst)}")
    assert refine.switch_lines(KIT, KIT, worst) == [(1, 1.5, 0.01, 0.5, "clocked"), (1, 1.5, 0.5, 1.5, "parked"),
                                                    (2, 0.5, 0.5, 1.5, "clocked")]
    print("a grid point without its history fails, as does a history that names neither")
    del worst[(0, 0)]
    with pytest.raises(RefineError):
        refine.switch_lines(KIT, KIT, worst)
    with pytest.raises(RefineError):
        refine.bisect_switches([(2, 0.1733, low, high, "parked")], lambda listed: ["nokit"])
    with pytest.raises(RefineError):
        refine.history("D=1 CLK=0 Q0=0")
    assert refine.history("D=1 CLK=0 Q0=0, clocked") == "clocked"


def test_the_switch_value_is_the_median_of_the_crossings():
    print("three lines cross at 1.0, 1.2 and 1.1 ns: the axis gains 1.1 ns")
    assert refine.switch_value([1.0, 1.2, 1.1], KIT) == 1.1
    print("a median on a grid value adds nothing, nor do no crossings")
    assert refine.switch_value([0.49999, 0.5, 0.6], KIT) is None
    assert refine.switch_value([], KIT) is None


def test_a_pulse_width_table_is_probed_beside_its_bend():
    index = (0.01, 0.1886, 0.5, 1.5)
    found = refine.wanted_pulse_probes(index, {0.1886})
    print(f"the bend at 0.1886 ns: probes {found}")
    assert found == [("axis_1", (0.0695,), (0,)), ("axis_1", (0.2924,), (1,))]
    just_past = Probe("pulse", "pulse", "axis_1", (0.0695,), (0,), 300 * PS * 1.0251, 300 * PS)
    just_within = Probe("pulse", "pulse", "axis_1", (0.0695,), (0,), 300 * PS * 1.0249, 300 * PS)
    print("a probe just past half of 5 % gains the table a value, one just within does not")
    grown, added, _ = insert_missed(((0.01, 0.5, 1.5), ()), [just_past], {})
    assert grown == ((0.01, 0.0695, 0.5, 1.5), ()) and added == ({0.0695}, set())
    grown, added, _ = insert_missed(((0.01, 0.5, 1.5), ()), [just_within], {})
    assert grown == ((0.01, 0.5, 1.5), ()) and added == (set(), set())


def test_gate_rows_read_back_and_garbled_rows_fail(tmp_path):
    gates = {"tt_025C_1v80": {"cell": {"arc": [(0.0372, 0.255), (0.33665, 1.0)]}}}
    write_grids(tmp_path, {}, {}, gates)
    print("the further gate points read back")
    assert grid.read_gate_points(tmp_path) == gates
    path = tmp_path / grid.GRIDS
    text = path.read_text()
    for garbled in (text.replace("[0.0372, 0.255]", "[0.0372]"), text.replace("[0.0372, 0.255]", '["0.0372", 0.255]'),
                    text.replace("[0.0372, 0.255]", "[true, 0.255]"),
                    text.replace("points = [[0.0372, 0.255], [0.33665, 1]]", "points = []"),
                    text + text[text.index("[[gate]]"):]):
        path.write_text(garbled)
        with pytest.raises(GridError):
            grid.read_gate_points(tmp_path)
        print("a garbled gate row fails")


def test_the_refinement_sizes_its_windows_before_dropping_the_delay_arcs(extracted, tmp_path):
    print("the refinement's characteriser keeps only constraint tables but sizes its trial windows on the delay arcs")
    item = refine.characteriser(tmp_path, "tt_025C_1v80", "sky130_fd_sc_hd__dfrtp_1", extracted, {},
                                tmp_path / "tables")
    kinds = sorted({arc.kind for arc in item.arcs})
    print(f"  kept kinds {kinds}, window floor {item.setting.window_floor * 1e12:.0f} ps")
    assert "delay" not in kinds and "pulse" in kinds
    assert item.setting.window_floor > 300e-12
    assert all(arc.index_2 or arc.kind == "pulse" for arc in item.arcs)


def test_a_history_switch_value_counts_against_the_axis_limit():
    index = (0.01, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1.5)
    probes = [probe("setup", 100 * PS, 10 * PS, "axis_1", (0.0233, 0.01))]
    print("8 values and one miss: the miss joins")
    assert len(insert_missed((index, KIT), probes, {})[0][0]) == AXIS_LIMIT
    print("8 values, a switch value reserved and one miss: the miss is blocked, so the axis ends at 9")
    grown, added, blocked = insert_missed((index, KIT), probes, {}, (1, 0))
    assert grown == (index, KIT) and added == (set(), set()) and blocked == [0.0233]


def test_a_narrowed_study_leaves_out_every_other_constraint_table():
    arcs = [recovery_arc(), Arc("removal", "RESET_B", "CLK", "removal_rising", "rise_constraint", "rise", KIT, KIT,
                                "Q"), Arc("delay", "Q", "CLK", "rising_edge", "cell_rise", "rise", KIT, KIT, "Q")]
    names = [arc.name for arc in arcs]
    print(f"narrowed to {names[1]}: the study leaves out {study.narrowed(arcs, [names[1]], 'cell')}")
    assert study.narrowed(arcs, [names[1]], "cell") == [names[0]]
    print("a delay arc or an unknown table to narrow to fails")
    for wrong in (names[2], "nokit_constraint"):
        with pytest.raises(CharacteriseError):
            study.narrowed(arcs, [wrong], "cell")
    item = SimpleNamespace(left_out={names[0]: arcs[0]}, kit_cell=SimpleNamespace(name="cell"))
    (entry,) = study.narrowed_tables([item], [])
    print(f"its record: {entry}")
    assert entry["by"] == "narrowed" and entry["table"] == ["RESET_B", "CLK", "recovery_rising", "rise_constraint"]
    print("a table that the refinement left out keeps the refinement's record")
    assert study.narrowed_tables([item], [{"arc": names[0], "cell": "cell"}]) == []
