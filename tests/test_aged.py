"""Aged corners in the study"""

import json

import pytest

from aver import characterise, jobs, netlist, project, shift, spice, study
from aver.characterise import CharacteriseError
from aver.measure import Corner

from conftest import CELL

BASE = "tt_100C_1v80"
AGED = "tt_100C_1v80_vth_10y"
PS = 1e-12


def test_each_aged_corner_stands_on_its_base():
    print(f"  aged corners: {', '.join(project.AGED)}")
    assert set(project.AGED) == {f"{BASE}_{variant}_{years}y" for variant in ("vth", "vthmu", "static", "toggle", "togglerec")
                                 for years in (1, 10)}
    for name, corner in project.AGED.items():
        print(f"  {name}: {corner.process}, {corner.vdd} V, {corner.temp} C on {project.base_corner(name)}")
        assert project.base_corner(name) == BASE and project.is_aged(name)
        assert (corner.process, corner.vdd, corner.temp) == (project.CORNERS[BASE].process, 1.8, 100.0)
        assert project.kit_path(name) == project.kit_path(BASE)
    print("  a fresh corner is its own base, and an unknown one fails")
    assert project.base_corner(BASE) == BASE and not project.is_aged(BASE)
    with pytest.raises(jobs.SettingError, match="nokit"):
        project.base_corner("nokit_100C_1v80_vth_10y")


def test_every_aged_corner_follows_its_base_in_the_study():
    for selection in (project.BUILT, project.SAMPLE):
        order = list(selection)
        for name in order:
            if project.is_aged(name):
                print(f"  {name} after {project.base_corner(name)}")
                assert order.index(project.base_corner(name)) < order.index(name)
    print("  the fresh part of the sample leaves the aged corner out")
    assert project.fresh_part(project.SAMPLE) == {name: cells for name, cells in project.SAMPLE.items()
                                                  if name != AGED}


def test_every_refined_grid_is_taken_from_the_base_corner():
    two_axis = {"recovery_CLK_RESET_B_rise_constraint": ((0.01, 0.5, 1.5), (0.01, 0.2, 1.5))}
    grids = {BASE: {CELL: two_axis}}
    print("  the two-axis grids of the base corner pass to its aged corners")
    assert study.base_grids(grids, BASE, CELL) == two_axis
    assert study.base_grids({}, BASE, CELL) is None
    print("  a refined pulse-width grid passes too, without a bend, which each corner adds from its own run")
    pulse = {"pulse_CLK_CLK_rise_constraint": ((0.01, 0.0413, 0.5, 1.5), ())}
    grids[BASE][CELL] = two_axis | pulse
    assert study.base_grids(grids, BASE, CELL) == two_axis | pulse


def record_summary():
    """A fresh record of one two-axis table whose corners all differ, and a one-axis table."""
    values = {(0, 0): 100.0, (0, 1): 130.0, (0, 2): 190.0, (1, 0): 60.0, (1, 1): 80.0, (1, 2): 150.0}
    pulse = {(0, None): 300.0, (1, None): 425.0, (2, None): 2500.0}
    return {"constraints": {"recovery": {str(point): [value * PS, "parked", False] for point, value in values.items()},
                            "pulse": {str(point): [value * PS, "parked", True] for point, value in pulse.items()}},
            "grids": {"recovery": [[0.01, 1.5], [0.01, 0.5, 1.5]], "pulse": [[0.01, 0.255, 1.5], []]}}


def test_a_fresh_record_interpolates_off_its_grid():
    tables = characterise.fresh_tables(record_summary())
    # At (1.0, 1.2) ns: 0.66443 of the way along index_1 and 0.7 of the last interval of index_2, so
    # 0.33557 x (0.3 x 130 + 0.7 x 190) + 0.66443 x (0.3 x 80 + 0.7 x 150) = 143.4295 ps
    found = tables["recovery"].lookup(1.0, 1.2)
    u = (1.0 - 0.01) / 1.49
    expected = (1 - u) * (0.3 * 130 + 0.7 * 190) + u * (0.3 * 80 + 0.7 * 150)
    print(f"  recovery at (1.0, 1.2) ns: {found / PS:.4f} ps against {expected:.4f} ps by hand")
    assert found == pytest.approx(expected * PS, rel=1e-12)
    assert expected == pytest.approx(143.4295, abs=1e-4)
    print("  the one-axis table in its last interval")
    assert tables["pulse"].lookup(1.0) == pytest.approx((425 + (2500 - 425) * (0.745 / 1.245)) * PS)


def test_a_garbled_fresh_record_fails(tmp_path):
    print("  no record of the base corner")
    with pytest.raises(CharacteriseError, match="before its aged corners"):
        study.fresh_record(tmp_path, BASE, CELL)
    record = project.library_path(tmp_path, BASE).with_suffix(".json")
    record.parent.mkdir(parents=True)
    print("  a record without the cell")
    record.write_text(json.dumps({"cells": [{"cell": "other"}]}))
    with pytest.raises(CharacteriseError, match="holds 0 records"):
        study.fresh_record(tmp_path, BASE, CELL)
    print("  a record whose table lacks a point")
    summary = record_summary()
    del summary["constraints"]["recovery"][str((1, 2))]
    record.write_text(json.dumps({"cells": [summary | {"cell": CELL}]}))
    with pytest.raises(KeyError):
        study.fresh_record(tmp_path, BASE, CELL)


def test_an_aged_search_starts_around_the_fresh_value(characteriser):
    arcs = [arc for arc in characteriser.arcs if arc.kind != "delay"]
    print("  a fresh corner starts cold")
    assert characteriser.fresh_brackets(arcs) == (None, None)
    fresh = {arc.name: characterise.fresh_tables(record_summary())["recovery" if arc.index_2 else "pulse"]
             for arc in arcs}
    characteriser.fresh = fresh
    try:
        warm, widths = characteriser.fresh_brackets(arcs)
        for arc in arcs:
            for point in arc.corners():
                slews = characterise.slews_of(arc, point)
                assert warm[arc.name][point] == fresh[arc.name].lookup(*slews)
                assert widths[arc.name][point] == 50 * PS
        print(f"  {len(arcs)} tables start 50 ps either side of the fresh value at each corner")
        characteriser.fresh = {name: table for name, table in fresh.items() if name != arcs[0].name}
        with pytest.raises(CharacteriseError, match=arcs[0].name):
            characteriser.fresh_brackets(arcs)
    finally:
        characteriser.fresh = None


def test_the_leakage_jobs_take_the_shift(kit, extracted, characteriser, tmp_path):
    table = shift.variant_table(netlist.read(extracted, CELL), "vth", 10, shift.read_inputs())
    corner = Corner(AGED, "tt", 1.8, 100.0)
    aged = characterise.Characteriser(kit, kit.cell(CELL), corner, extracted, tmp_path,
                                      netlist.read(extracted, CELL).ports, shift=table)
    fresh = characterise.Characteriser(kit, kit.cell(CELL), Corner(BASE, "tt", 1.8, 100.0), extracted, tmp_path,
                                       netlist.read(extracted, CELL).ports)
    for item in (aged, fresh):
        item.nodes = characteriser.nodes
    (when, _, job), *_ = aged.leakage_jobs()
    (_, _, fresh_job), *_ = fresh.leakage_jobs()
    print(f"  the leakage deck of {when} alters every transistor before its operating point")
    assert job.deck.count("alter @m.xdut.") == 2 * len(table.entries)
    assert job.deck.index("alter @m.xdut.") < job.deck.index("\nop\n")
    assert "alter" not in fresh_job.deck
    found = {name: [record for record in spice.run(tmp_path / name, run.deck) if record["record"] == "leakage"]
             for name, run in (("aged", job), ("fresh", fresh_job))}
    aged_power, fresh_power = found["aged"][0]["power"], found["fresh"][0]["power"]
    print(f"  leakage when {when}: fresh {fresh_power * 1e12:.3f} pW, aged {aged_power * 1e12:.3f} pW")
    assert 0 < aged_power < fresh_power
