"""Method-difference table"""

import math
import shutil

import pytest

from aver import methods, project
from aver.kit import kit_tables
from aver.methods import MethodError, Row

from conftest import CASES

PS = 1e-12
CELL = "sky130_fd_sc_hd__dfrtp_1"


def test_the_largest_disagreement_in_both_orders():
    changes = {"vth": 3.0 * PS, "vthmu": 4.5 * PS, "static": -1.2 * PS, "toggle": 2.0 * PS}
    for order in (list(changes), list(reversed(changes))):
        spread, differs = methods.disagreement({variant: changes[variant] for variant in order})
        print(f"  {order}: largest disagreement {spread / PS:.2f} ps, sign differs {differs}")
        assert spread == pytest.approx(5.7 * PS) and differs


@pytest.mark.parametrize("low, differs", [(-0.49 * PS, False), (-0.51 * PS, True)])
def test_a_sign_counts_only_past_the_floor(low, differs):
    print(f"  +3 ps against {low / PS:+.2f} ps: sign differs {differs}")
    assert methods.disagreement({"vth": 3 * PS, "static": low})[1] is differs
    assert methods.disagreement({"static": low, "vth": 3 * PS})[1] is differs
    print("  and the same just past the floor on the other side")
    assert methods.disagreement({"vth": -3 * PS, "static": -low})[1] is differs


@pytest.mark.parametrize("changes", [{"vth": 1e-12}, {}, {"vth": 1e-12, "static": math.nan},
                                     {"vth": 1e-12, "static": None}])
def test_too_few_or_garbled_changes_fail(changes):
    print(f"  {changes}")
    with pytest.raises(MethodError):
        methods.disagreement(changes)


def fixed(arc, fresh, aged, slews=(0.01, 0.01)):
    return {"arc": arc, "kind": arc.split("_")[0], "slews": list(slews), "fresh_direct": fresh * PS,
            "aged_direct": aged * PS, "direct_change": (aged - fresh) * PS, "left_out": None}


def record(corner, entries):
    return {"corner": corner, "run": "a fixture run", "cells": {CELL: {"fixed": entries}}}


def test_constraint_rows_from_each_variants_record():
    records = {"vth": record("tt_100C_1v80_vth_10y", [fixed("recovery", -226.44, -231.68)]),
               "static": record("tt_100C_1v80_static_10y", [fixed("recovery", -226.44, -224.0)])}
    (row,) = methods.constraint_rows(records, CELL)
    print(f"  recovery: fresh {row.fresh / PS:.2f} ps, changes "
          f"{ {variant: round(change / PS, 2) for variant, change in row.changes.items()} }")
    assert row.fresh == pytest.approx(-226.44 * PS)
    assert row.changes["vth"] == pytest.approx(-5.24 * PS) and row.changes["static"] == pytest.approx(2.44 * PS)
    print("  -5.24 against +2.44 ps: 7.68 ps apart, of opposite signs")
    assert row.spread == pytest.approx(7.68 * PS) and row.sign_differs


def test_records_that_disagree_or_lack_a_table_fail():
    base = record("tt_100C_1v80_vth_10y", [fixed("recovery", -226.44, -231.68)])
    print("  another fresh value in one record")
    other = record("tt_100C_1v80_static_10y", [fixed("recovery", -220.0, -224.0)])
    with pytest.raises(MethodError, match="disagree"):
        methods.constraint_rows({"vth": base, "static": other}, CELL)
    print("  another point in one record")
    moved = record("tt_100C_1v80_static_10y", [fixed("recovery", -226.44, -224.0, (0.5, 0.5))])
    with pytest.raises(MethodError, match="disagree"):
        methods.constraint_rows({"vth": base, "static": moved}, CELL)
    print("  a table that one record lacks")
    lacking = record("tt_100C_1v80_static_10y", [fixed("removal", 400.0, 410.0)])
    with pytest.raises(MethodError, match="lacks a fixed point"):
        methods.constraint_rows({"vth": base, "static": lacking}, CELL)
    print("  a record without fixed points")
    with pytest.raises(MethodError, match="no fixed points"):
        methods.constraint_rows({"vth": base, "static": record("tt_100C_1v80_static_10y", [])}, CELL)


def test_each_lifetime_holds_every_variant():
    for years in project.LIFETIMES:
        found = methods.variants_at(years)
        print(f"  {years} years: {', '.join(found)}")
        assert list(found) == list(project.AGED_VARIANTS)
    with pytest.raises(MethodError, match="no aged corner"):
        methods.variants_at(5)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MethodError, match="is missing"):
        methods.read_record(tmp_path, "tt_100C_1v80_vth_10y")
    path = project.library_path(tmp_path, "tt_100C_1v80_vth_10y").with_suffix(".change.json")
    path.parent.mkdir(parents=True)
    path.write_text("{ not json")
    with pytest.raises(MethodError, match="garbled"):
        methods.read_record(tmp_path, "tt_100C_1v80_vth_10y")


def test_a_row_of_equal_changes():
    row = Row("removal", (0.01, 0.01), 300 * PS, {"vth": 9 * PS, "vthmu": 9 * PS})
    print("  equal changes disagree by nothing")
    assert row.spread == 0 and not row.sign_differs


def test_runs_are_named_once_per_commit():
    runs = ["commit 1bbc3d5, 2026-12-20 23:40 UTC", "commit 1bbc3d5, 2026-12-20 23:33 UTC"]
    print(f"  {methods.runs_named(runs)}")
    assert methods.runs_named(runs) == "the run of commit 1bbc3d5, 2026-12-20 23:33 UTC to 2026-12-20 23:40 UTC"
    assert methods.runs_named(runs[:1]) == "the run of commit 1bbc3d5, 2026-12-20 23:40 UTC"
    mixed = runs[:1] + ["commit 7b632c0, 2026-12-20 23:03 UTC"]
    assert methods.runs_named(mixed) == "the runs of " + " and ".join(mixed)


@pytest.mark.parametrize("cell, arcs", [
    (CELL, [("CLK to Q rise", ("Q", "CLK", "rising_edge", "cell_rise")),
            ("CLK to Q fall", ("Q", "CLK", "rising_edge", "cell_fall")),
            ("RESET_B to Q fall", ("Q", "RESET_B", "clear", "cell_fall"))]),
    ("sky130_fd_sc_hd__dfrtn_1", [("CLK_N to Q rise", ("Q", "CLK_N", "falling_edge", "cell_rise")),
                                  ("CLK_N to Q fall", ("Q", "CLK_N", "falling_edge", "cell_fall")),
                                  ("RESET_B to Q fall", ("Q", "RESET_B", "clear", "cell_fall"))]),
    ("sky130_fd_sc_hd__dfstp_4", [("CLK to Q rise", ("Q", "CLK", "rising_edge", "cell_rise")),
                                  ("CLK to Q fall", ("Q", "CLK", "rising_edge", "cell_fall")),
                                  ("SET_B to Q rise", ("Q", "SET_B", "preset", "cell_rise"))]),
])
def test_the_delay_arcs_of_each_cell(kit, cell, arcs):
    found = methods.delay_arcs(kit.cell(cell))
    print(f"  {cell}: {', '.join(name for name, _ in found)}")
    assert list(found) == arcs
    print("  every arc has its table in the kit")
    tables = kit_tables(kit, cell).tables
    assert all(key in tables for _, key in found)


def test_a_base_library_without_an_arc_fails_rather_than_drops_its_row(tmp_path):
    # The direction fixture's dfrtp_1 has CLK to Q but no RESET_B to Q; its ff group still clears on RESET_B
    corners = methods.variants_at(10)
    for corner in (project.AGED_BASE, *corners.values()):
        path = project.library_path(tmp_path, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "direction_fresh.lib", path)
    print(f"  {', '.join(name for name, _ in methods.cell_arcs(CASES / 'direction_fresh.lib', CELL))}")
    with pytest.raises(MethodError, match="has no cell_fall of Q related to RESET_B"):
        methods.delay_rows(tmp_path, corners, CELL)
    print("  a cell with no clocked arc fails")
    unclocked = tmp_path / "unclocked.lib"
    unclocked.write_text((CASES / "direction_fresh.lib").read_text().replace('"rising_edge"', '"combinational"'))
    with pytest.raises(MethodError, match="has no clocked arc to Q"):
        methods.cell_arcs(unclocked, CELL)
