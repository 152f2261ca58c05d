"""Aged corners in the study"""

import copy
import json
from types import SimpleNamespace

import pytest

from aver import characterise, jobs, measure, netlist, project, shift, spice, study
from aver.characterise import CharacteriseError
from aver.measure import Corner
from aver.plan import Arc
from aver.table import Table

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


def test_an_aged_corner_starts_its_other_states_from_the_gaps_of_its_base(characteriser, tmp_path):
    arc = next(arc for arc in characteriser.arcs if arc.kind == "setup" and len(arc.states) > 1)
    first = characterise.first_states([arc])[arc.name]
    other = next(number for number in range(len(arc.states)) if number != first)
    labels = [state.label() for state in arc.states]
    corners = arc.corners()
    own = {point: (100 + 30 * k) * PS for k, point in enumerate(arc.points())}
    above = {point: own[point] + (12 + 7 * k) * PS for k, point in enumerate(corners)}
    summary = {"cell": CELL, "grids": {arc.name: [list(arc.index_1), list(arc.index_2)]},
               "constraints": {arc.name: {str(point): [value, labels[first], False] for point, value in own.items()}},
               "searches": {arc.name: {labels[n]: {str(point): {"value": value, "pass_fail": value - 5 * PS}
                                                   for point, value in values.items()}
                                       for n, values in ((first, own), (other, above))}}}
    record = project.library_path(tmp_path, BASE).with_suffix(".json")
    record.parent.mkdir(parents=True)
    record.write_text(json.dumps({"cells": [summary]}))
    try:
        study.start_from_base(tmp_path, AGED, characteriser)
        gaps, widths = characteriser.gaps[arc.name][other]
        offsets = characteriser.offsets[arc.name]
    finally:
        characteriser.fresh = characteriser.gaps = characteriser.offsets = None
    print(f"  gaps of {labels[other]} at the corners: {[round(gaps[point] / PS, 3) for point in corners]} ps")
    assert gaps == {point: pytest.approx(above[point] - own[point], rel=1e-9) for point in corners}
    spread = max(above[point] - own[point] for point in corners) - min(above[point] - own[point] for point in corners)
    assert all(width == pytest.approx(measure.half_width(spread), rel=1e-9) for width in widths.values())
    assert spread == pytest.approx(21 * PS, rel=1e-9)
    print("  both states take their pass-fail offsets at each of the kit's points from the base record")
    assert set(offsets) == {first, other}
    kit = characterise.kit_points(arc, characteriser.kit_grids[arc.name])
    assert set(offsets[first]) == set(kit) and all(value == pytest.approx(5 * PS) for value in offsets[first].values())


def fresh_on_grid(arc):
    """A fresh Table on an arc's own grid whose values all differ."""
    if arc.index_2:
        rows = [[(100 + 40 * i - 25 * j + 3 * i * j) * PS for j in range(len(arc.index_2))]
                for i in range(len(arc.index_1))]
        return Table(arc.index_1, arc.index_2, rows)
    return Table(arc.index_1, None, [(300 - 20 * i + 7 * i * i) * PS for i in range(len(arc.index_1))])


def test_an_aged_search_starts_around_the_fresh_value(characteriser):
    arcs = [arc for arc in characteriser.arcs if arc.kind != "delay"]
    print("  a fresh corner starts cold")
    assert characteriser.fresh_brackets(arcs) == (None, None)
    fresh = {arc.name: fresh_on_grid(arc) for arc in arcs}
    characteriser.fresh = fresh
    try:
        warm, widths = characteriser.fresh_brackets(arcs)
        for arc in arcs:
            on_kit = characterise.kit_points(arc, characteriser.kit_grids[arc.name])
            assert len(on_kit) == (9 if arc.index_2 else 3) and set(arc.corners()) <= set(on_kit)
            assert set(warm[arc.name]) == set(widths[arc.name]) == set(on_kit)
            for point in on_kit:
                assert warm[arc.name][point] == fresh[arc.name].lookup(*characterise.slews_of(arc, point))
                assert widths[arc.name][point] == 50 * PS
        print(f"  {len(arcs)} tables start 50 ps either side of the fresh value at each of the kit's points")
        characteriser.fresh = {name: table for name, table in fresh.items() if name != arcs[0].name}
        with pytest.raises(CharacteriseError, match=arcs[0].name):
            characteriser.fresh_brackets(arcs)
    finally:
        characteriser.fresh = None


KIT = (0.01, 0.5, 1.5)
REFINED_1 = (0.01, 0.1733, 0.5, 0.8333, 1.5)
REFINED_2 = (0.01, 0.5, 0.8333, 1.5)
# Fresh limits in ps on the 5 x 4 grid, rows on index_1, and the ageing change at the kit's nine points
FRESH = [[112.0, 420.0, 520.0, 668.0],
         [80.0, 330.0, 430.0, 640.0],
         [40.0, 250.0, 360.0, 600.0],
         [-5.0, 205.0, 300.0, 540.0],
         [-58.0, 150.0, 260.0, 476.0]]
CHANGE = {(0, 0): 2.0, (0, 1): 3.5, (0, 3): 5.0,
          (2, 0): 1.2, (2, 1): 2.6, (2, 3): 4.1,
          (4, 0): 0.7, (4, 1): 1.9, (4, 3): 6.3}


def refined_setup():
    return Arc("setup", "D", "CLK", "setup_rising", "rise_constraint", "rise", REFINED_1, REFINED_2, "Q", degrade=0.1)


def fresh_table(index_1=REFINED_1):
    return Table(index_1, REFINED_2, [[value * PS for value in row] for row in FRESH])


def aged_values():
    return {(i, j): (FRESH[i][j] + change) * PS for (i, j), change in CHANGE.items()}


def test_an_added_point_starts_from_the_fresh_value_and_the_interpolated_change():
    arc = refined_setup()
    print("  the kit's 3 x 3 points of a table refined to 5 x 4")
    assert characterise.kit_points(arc, (KIT, KIT)) == sorted(CHANGE)
    centres, widths = characterise.aged_brackets(arc, fresh_table(), (KIT, KIT), [(3, 2), (2, 1), (4, 3)],
                                                 aged_values())

    # At (0.8333, 0.8333) ns, a third of the way into the last interval on each axis:
    # 0.4445 x 2.6 + 0.2222 x 1.9 + 0.2222 x 4.1 + 0.1111 x 6.3 = 3.1888 ps of change on 300 ps
    u = v = (0.8333 - 0.5) / (1.5 - 0.5)
    change = (1 - u) * (1 - v) * 2.6 + u * (1 - v) * 1.9 + (1 - u) * v * 4.1 + u * v * 6.3
    print(f"  (0.8333, 0.8333) ns: centre {centres[(3, 2)] / PS:.4f} ps against {300 + change:.4f} ps by hand, "
          f"half-width {widths[(3, 2)] / PS:g} ps")
    assert change == pytest.approx(3.1888, abs=1e-4)
    assert centres[(3, 2)] == pytest.approx((300 + change) * PS, rel=1e-12)
    assert widths[(3, 2)] == measure.WARM_FLOOR == characterise.AGED_CHANGE_HALF_WIDTH

    print("  a kit point, inner or corner, starts 50 ps either side of the fresh value alone")
    assert (centres[(2, 1)], widths[(2, 1)]) == (250 * PS, 50 * PS)
    assert (centres[(4, 3)], widths[(4, 3)]) == (476 * PS, 50 * PS)


def test_an_added_point_on_one_kit_line_interpolates_along_the_other():
    arc = refined_setup()
    centres, _ = characterise.aged_brackets(arc, fresh_table(), (KIT, KIT), [(1, 1)], aged_values())
    share = (0.1733 - 0.01) / (0.5 - 0.01)
    expected = 330 + (1 - share) * 3.5 + share * 2.6
    print(f"  (0.1733, 0.5) ns: centre {centres[(1, 1)] / PS:.4f} ps against {expected:.4f} ps by hand")
    assert centres[(1, 1)] == pytest.approx(expected * PS, rel=1e-12)


def test_a_bend_looks_up_the_fresh_table_between_its_points():
    # The fresh table holds its own bend at 0.2553 ns and the aged one at 0.3 ns
    arc = Arc("pulse", "CLK", "CLK", "min_pulse_width", "rise_constraint", "rise", (0.01, 0.3, 0.5, 1.5), (), "Q",
              degrade=0.1)
    fresh = Table((0.01, 0.2553, 0.5, 1.5), None, [310 * PS, 260 * PS, 420 * PS, 1250 * PS])
    aged = {(0, None): 318 * PS, (2, None): 421 * PS, (3, None): 1250 * PS}
    centres, widths = characterise.aged_brackets(arc, fresh, (KIT, ()), arc.points(), aged)
    base = 260 + (420 - 260) * (0.3 - 0.2553) / (0.5 - 0.2553)
    change = 8 + (1 - 8) * (0.3 - 0.01) / (0.5 - 0.01)
    print(f"  bend at 0.3 ns: centre {centres[(1, None)] / PS:.4f} ps against {base:.4f} + {change:.4f} ps by hand")
    assert centres[(1, None)] == pytest.approx((base + change) * PS, rel=1e-12)
    assert widths[(1, None)] == measure.WARM_FLOOR
    print("  the kit's three slews start 50 ps either side of the fresh value")
    assert {point: centres[point] for point in aged} == {(0, None): 310 * PS, (2, None): 420 * PS,
                                                         (3, None): 1250 * PS}
    assert all(widths[point] == 50 * PS for point in aged)


def test_a_missing_fresh_or_aged_value_fails():
    arc = refined_setup()
    print("  a fresh table on the kit's grid holds no value at an added point")
    kit_only = Table(KIT, KIT, [[FRESH[i][j] * PS for j in (0, 1, 3)] for i in (0, 2, 4)])
    with pytest.raises(CharacteriseError, match="holds no value"):
        characterise.aged_brackets(arc, kit_only, (KIT, KIT), [(3, 2)], aged_values())
    print("  a fresh slew just past the rounding of a grid value fails, and one just inside it passes")
    with pytest.raises(CharacteriseError, match="holds no value"):
        characterise.aged_brackets(arc, fresh_table((0.01, 0.1733, 0.5, 0.8333 * (1 + 2e-9), 1.5)), (KIT, KIT),
                                   [(3, 2)], aged_values())
    characterise.aged_brackets(arc, fresh_table((0.01, 0.1733, 0.5, 0.8333 * (1 + 0.5e-9), 1.5)), (KIT, KIT),
                               [(3, 2)], aged_values())
    print("  a one-axis fresh table for a two-axis aged one")
    with pytest.raises(CharacteriseError, match="1 axes"):
        characterise.aged_brackets(arc, Table(KIT, None, [1e-12, 2e-12, 3e-12]), (KIT, KIT), [(0, 0)])
    print("  a kit point without its aged value, or with one that is no number")
    aged = aged_values()
    del aged[(2, 3)]
    with pytest.raises(CharacteriseError, match=r"\(2, 3\)"):
        characterise.aged_brackets(arc, fresh_table(), (KIT, KIT), [(3, 2)], aged)
    with pytest.raises(CharacteriseError, match="kit's points"):
        characterise.aged_brackets(arc, fresh_table(), (KIT, KIT), [(3, 2)])
    aged = aged_values() | {(4, 1): float("nan")}
    with pytest.raises(CharacteriseError, match="not finite"):
        characterise.aged_brackets(arc, fresh_table(), (KIT, KIT), [(3, 2)], aged)


def test_a_state_starts_its_added_points_from_its_own_kit_limits(characteriser):
    # The state was not searched at the corner (4, 3), where another state holds 482.3 ps. At (0, 3) the
    # other state holds more than the state's own 673 ps, and the state's own limit stands
    arc = copy.deepcopy(next(arc for arc in characteriser.arcs if arc.index_2 and arc.kind == "setup"))
    arc.index_1, arc.index_2 = REFINED_1, REFINED_2
    own = {point: value for point, value in aged_values().items() if point != (4, 3)}
    other = {(4, 3): 482.3 * PS, (0, 3): 690 * PS}
    searched = {arc.name: {0: {point: found(value) for point, value in own.items()},
                           1: {point: found(value) for point, value in other.items()}}}
    characteriser.fresh = {arc.name: fresh_table()}
    try:
        centres, widths = characteriser.added_brackets(arc, 0, [(3, 2), (1, 2)], searched)
    finally:
        characteriser.fresh = None
    u = v = (0.8333 - 0.5) / (1.5 - 0.5)
    lower = (1 - u) * (1 - v) * 2.6 + u * (1 - v) * 1.9 + (1 - u) * v * 4.1 + u * v * 6.3
    u = (0.1733 - 0.01) / (0.5 - 0.01)
    upper = (1 - u) * (1 - v) * 3.5 + u * (1 - v) * 2.6 + (1 - u) * v * 5.0 + u * v * 4.1
    print(f"  centres {centres[(3, 2)] / PS:.4f} and {centres[(1, 2)] / PS:.4f} ps against {300 + lower:.4f} "
          f"and {430 + upper:.4f} ps by hand")
    assert centres[(3, 2)] == pytest.approx((300 + lower) * PS, rel=1e-12)
    assert centres[(1, 2)] == pytest.approx((430 + upper) * PS, rel=1e-12)
    assert widths == {(3, 2): measure.WARM_FLOOR, (1, 2): measure.WARM_FLOOR}


def found(value):
    return measure.Search(value=value, low=value - 0.1 * PS, high=value, pass_fail=value - 5 * PS,
                          pass_fail_low=None, reference=3e-10, steps=8, doublings=0, at_floor=False, trials=[])


BEND = 0.3
REFINED_ARC = "setup_CLK_D_rise_constraint"


class Recorded(characterise.Characteriser):
    """A characteriser whose searches find a known law at once and keep the bracket that
    each would start from, as (arc name, tag, {point: (centre, half-width, slews)})."""

    def record(self, law):
        self.law = law
        self.started = []

    def corner_limits(self, arcs, everywhere=False, warm=None, points=None, widths=None, gaps=None, offsets=None):
        searched = {arc.name: {number: {} for number in range(len(arc.states))} for arc in arcs}
        for arc in arcs:
            first = next((n for n, state in enumerate(arc.states) if state.criterion == "switch"), 0)
            job = self.constraint_job(arc, first, arc.states[first], arc.corners(), "corners",
                                      (warm or {}).get(arc.name), widths=(widths or {}).get(arc.name))
            self.read_constraint_records([(arc, first, arc.corners(), job)], {}, searched)
        return searched

    def constraint_job(self, arc, number, state, points, tag, warm=None, pass_fail=None, widths=None):
        self.started.append((arc.name, tag, {point: ((warm or {}).get(point), (widths or {}).get(point),
                                                     characterise.slews_of(arc, point)) for point in points}))
        return SimpleNamespace(name=f"{arc.name}.s{number}.{tag}")

    def bend_jobs(self, arc, keep, searched):
        return [(arc, keep[0], SimpleNamespace(name=f"{arc.name}.bend"))] if arc.kind == "pulse" else []

    def read_bends(self, bends, records):
        return [(arc, BEND) for arc, _, _ in bends]

    def run(self, batch, label):
        return {}

    def read_constraint_records(self, batch, records, searched):
        for arc, number, points, _ in batch:
            searched[arc.name][number].update({point: found(self.law(arc.name, characterise.slews_of(arc, point)))
                                               for point in points})


def recorded(kit, extracted, tmp_path, fresh):
    """A Recorded characteriser with one refined two-axis table, whose limits are the fresh
    tables plus a change that is bilinear in the slews, which interpolation finds exactly."""
    item = Recorded(kit, kit.cell(CELL), Corner(AGED, "tt", 1.8, 100.0), extracted, tmp_path,
                    netlist.read(extracted, CELL).ports, grids={REFINED_ARC: (REFINED_1, REFINED_2)})
    tables = {arc.name: (Table((0.01, 0.2553, 0.5, 1.5), None, [310 * PS, 260 * PS, 420 * PS, 1250 * PS])
                         if arc.kind == "pulse" else fresh_on_grid(arc))
              for arc in item.arcs if arc.kind != "delay"}

    def law(name, slews):
        return tables[name].lookup(*slews) + (2 + 3 * slews[0] + 1.5 * sum(slews[1:]) * slews[0]) * PS

    item.record(law)
    item.fresh = tables if fresh else None
    return item, tables


def test_each_pass_of_an_aged_corner_starts_from_the_fresh_tables(kit, extracted, tmp_path):
    item, tables = recorded(kit, extracted, tmp_path, fresh=True)
    item.constraints()
    tags = {}
    for name, tag, started in item.started:
        tags.setdefault(tag, set()).add(name)
        for point, (centre, width, slews) in started.items():
            where = f"{name} {tag} at {slews} ns"
            if tag in ("corners", "kit.inner"):
                assert centre == tables[name].lookup(*slews) and width == 50 * PS, where
            else:
                assert centre == pytest.approx(item.law(name, slews), rel=1e-9, abs=1e-18), where
                assert width == measure.WARM_FLOOR, where
    print(f"  {', '.join(f'{tag} in {len(names)} tables' for tag, names in tags.items())}; the kit's points "
          f"start 50 ps around the fresh value, the others 3 ps around the fresh value plus the change")
    pulses = {arc.name for arc in item.arcs if arc.kind == "pulse"}
    assert tags["refined.inner"] == {REFINED_ARC} and tags["bend"] == pulses
    assert pulses < tags["kit.inner"] and tags["corners"] == tags["kit.inner"] == set(tables)
    for arc in item.arcs:
        if arc.kind != "delay":
            assert len(item.result.constraints[arc.name]) == len(arc.points())
            assert arc.kind != "pulse" or characterise.on_grid(BEND, arc.index_1)


def test_a_fresh_corner_keeps_its_brackets(kit, extracted, tmp_path):
    item, _ = recorded(kit, extracted, tmp_path, fresh=False)
    item.constraints()
    print("  cold corners and bends, the corners' estimate at the kit's inner points of two-axis tables")
    for name, tag, started in item.started:
        arc = next(arc for arc in item.arcs if arc.name == name)
        for point, (centre, width, slews) in started.items():
            where = f"{name} {tag} at {slews} ns"
            if tag in ("corners", "bend") or (tag == "kit.inner" and arc.kind == "pulse"):
                assert (centre, width) == (None, None), where
            elif tag == "kit.inner":
                assert width == measure.half_width(characterise.CORNER_MISS), where
            else:
                assert width >= measure.WARM_FLOOR and centre is not None, where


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
