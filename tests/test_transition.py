"""Transition tables of the clear arc against every state it covers"""

import dataclasses

import pytest

from aver import characterise, jobs, measure, netlist, project
from aver.characterise import state_key
from aver.kit import KitLibrary, kit_tables

from conftest import CELL, ROOT
from test_cell import run_side_by_side

CORNER = "tt_100C_1v80"
ARC = "delay_RESET_B_Q_cell_fall"
LOAD = 0.0255941


@pytest.fixture(scope="module")
def hot_characteriser(extracted, tmp_path_factory):
    """A characteriser of dfrtp_1 at tt_100C_1v80, with its states found."""
    kit = KitLibrary.load(project.kit_path(CORNER))
    root = tmp_path_factory.mktemp("hot")
    item = characterise.Characteriser(kit, kit.cell(CELL), project.CORNERS[CORNER], extracted, root,
                                      netlist.read(extracted, CELL).ports)
    print(f"finding the node voltages of every state of {CELL} at {CORNER}")
    item.find_states()
    return item


@pytest.mark.parametrize("slew", [1.5, 1.0])
def test_the_clear_fall_transition_holds_every_state(hot_characteriser, slew):
    # The table took the slew of the state that is slowest in delay, CLK = 0, where Q falls up
    # to 11 % faster than with CLK = 1
    item = hot_characteriser
    arc = next(arc for arc in item.arcs if arc.name == ARC)
    # Keep two loads, since ngspice takes a vector of one value for a scalar
    single = dataclasses.replace(arc, index_1=(slew,), index_2=(arc.index_2[0], LOAD))
    runs = {number: (f"clear_{slew}_{number}",) + measure.delay_deck(
                item.setting, single, state, item.nodes[state_key(state)], [(0, 1)])
            for number, state in enumerate(arc.states)}
    print(f"{ARC} at ({slew}, {LOAD}) from {len(runs)} states on {jobs.workers()} workers")
    played = run_side_by_side(item, runs)
    slews = {}
    for number, state in enumerate(arc.states):
        delay, slews[number] = measure.read_delays(played[number], single, state, [(0, 1)])[(0, 1)]
        print(f"  from {state.label()}: delay {delay * 1e12:.2f} ps, slew {slews[number] * 1e12:.2f} ps")

    # Compare the written table with the slowest edge
    table = kit_tables(ROOT / "lib" / f"{CORNER}.lib", CELL).tables[("Q", "RESET_B", "clear", "fall_transition")]
    written = table.lookup(slew, LOAD) * item.setting.time_unit
    largest = max(slews.values())
    bound = max(0.05 * largest, 2e-12)
    print(f"  written {written * 1e12:.2f} ps, largest {largest * 1e12:.2f} ps, error "
          f"{(written - largest) * 1e12:+.2f} ps against {bound * 1e12:.2f} ps")
    assert abs(written - largest) <= bound
