"""Arc plan, side states and the screen"""

import pytest

from aver import measure, spice
from aver.characterise import CharacteriseError, carried_states, corner_estimate, largest, plan_of, when_state
from aver.flop import Flop
from aver.kit import KitLibrary
from aver.plan import Arc, Cell, PlanError, TimingGroup, plan_cell, preamble

from conftest import CASES, CELL

GRID_3 = ((0.01, 0.5, 1.5), (0.01, 0.5, 1.5))
GRID_7 = ((0.01, 1.5), (0.0005, 0.17))


def arcs_of(kit):
    return {arc.name: arc for arc in plan_cell(plan_of(kit.cell(CELL)))}


def test_dfrtp_states(kit):
    arcs = arcs_of(kit)
    print("reset to Q switches from each of CLK and D, with Q high before")
    clear = arcs["delay_RESET_B_Q_cell_fall"]
    assert sorted(state.label() for state in clear.states) == [
        "CLK=0 D=0 RESET_B=1 Q0=1", "CLK=0 D=1 RESET_B=1 Q0=1",
        "CLK=1 D=0 RESET_B=1 Q0=1", "CLK=1 D=1 RESET_B=1 Q0=1"]
    print("the reset pulse width is searched from every clock and data level")
    assert len(arcs["pulse_RESET_B_RESET_B_fall_constraint"].states) == 4
    print("setup is searched with the output switching and with it holding")
    assert sorted(state.criterion for state in arcs["setup_CLK_D_rise_constraint"].states) == ["hold", "switch"]
    print("recovery and removal have one state each, with D high")
    for name in ("recovery_CLK_RESET_B_rise_constraint", "removal_CLK_RESET_B_rise_constraint"):
        (state,) = arcs[name].states
        assert dict(state.levels)["D"] == 1


def both_asynchronous_cell():
    flop = Flop.from_group(("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B",
                                            "preset": "!SET_B", "clear_preset_var1": "H"})
    timing = [TimingGroup("Q", "RESET_B", "clear", {"cell_fall": GRID_7}),
              TimingGroup("Q", "SET_B", "preset", {"cell_rise": GRID_7})]
    return Cell("both_asynchronous", ["CLK", "D", "RESET_B", "SET_B"], {"Q": "IQ"}, flop, timing)


def test_a_state_that_does_not_switch_is_left_out():
    print("with SET_B low, a falling RESET_B leaves Q high, so that state is left out")
    arcs = {arc.name: arc for arc in plan_cell(both_asynchronous_cell())}
    clear = arcs["delay_RESET_B_Q_cell_fall"]
    assert clear.states
    assert all(dict(state.levels)["SET_B"] == 1 for state in clear.states)


def test_an_arc_with_no_switching_state_fails():
    print("an arc whose output never switches fails the plan")
    flop = Flop.from_group(("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"})
    cell = Cell("never", ["CLK", "D", "RESET_B"], {"Q": "IQ"}, flop,
                [TimingGroup("Q", "RESET_B", "clear", {"cell_rise": GRID_7})])
    with pytest.raises(PlanError, match="no state"):
        plan_cell(cell)


def test_every_preamble_reaches_its_state(kit):
    cell = plan_of(kit.cell(CELL))
    for arc in plan_cell(cell):
        for state in arc.states:
            start, moves, ready = preamble(cell, state)
            assert ready > 0
    print("the ff model confirms every preamble")


def test_screen_picks_the_slowest_in_both_orders():
    corners = [(0, 0), (0, 6), (6, 0), (6, 6)]
    slow = {point: 300e-12 + k * 1e-12 for k, point in enumerate(corners)}
    fast = {point: value - 5e-12 for point, value in slow.items()}
    print("the slower state first, then second")
    assert carried_states({0: slow, 1: fast}, 0.1e-12) == [0]
    assert carried_states({0: fast, 1: slow}, 0.1e-12) == [1]


def test_screen_keeps_each_state_that_is_slowest_somewhere():
    first = {(0, 0): 2.0, (0, 6): 1.0}
    second = {(0, 0): 1.0, (0, 6): 2.0}
    print("two states, each the slowest at one corner")
    assert sorted(carried_states({0: first, 1: second}, 0.1)) == [0, 1]
    print("states within the tolerance count as one")
    assert carried_states({0: {(0, 0): 1.0}, 1: {(0, 0): 1.05}}, 0.1) == [0]
    assert carried_states({0: {(0, 0): 1.0}, 1: {(0, 0): 1.15}}, 0.1) == [1]


def test_screen_refuses_unequal_points():
    with pytest.raises(CharacteriseError):
        carried_states({0: {(0, 0): 1.0}, 1: {(0, 6): 1.0}}, 0.1)


def test_largest_per_point_in_both_orders():
    print("the larger value wins at each point, whichever state comes first")
    assert largest({0: {(0, 0): 1.0}, 1: {(0, 0): 2.0}})[(0, 0)] == (2.0, 1)
    assert largest({0: {(0, 0): 2.0}, 1: {(0, 0): 1.0}})[(0, 0)] == (2.0, 0)


def test_corner_estimate_is_bilinear():
    arc = Arc("setup", "D", "CLK", "setup_rising", "rise_constraint", "rise", *GRID_3)
    values = {(0, 0): 1.0, (0, 2): 3.0, (2, 0): 5.0, (2, 2): 11.0}
    estimate = corner_estimate(arc, values, [(1, 1)])[(1, 1)]
    u = v = 0.49 / 1.49
    hand = (1 - u) * (1 - v) * 1.0 + (1 - u) * v * 3.0 + u * (1 - v) * 5.0 + u * v * 11.0
    print(f"estimate {estimate:.6f}, by hand {hand:.6f}")
    assert estimate == pytest.approx(hand, rel=1e-12)


def test_leakage_condition_gives_the_state(kit):
    cell = plan_of(kit.cell(CELL))
    state = when_state(cell, "RESET_B&!CLK&D&Q")
    assert dict(state.levels) == {"CLK": 0, "D": 1, "RESET_B": 1}
    assert state.stored == 1
    print("a condition naming no pin fails")
    with pytest.raises(CharacteriseError):
        when_state(cell, "RESET_B&!CLK&D&NOPIN")


def test_pushout_limit_comes_from_the_kit_group():
    kit = KitLibrary.load(CASES / "degrade_library.lib")
    print("a hold group with violation_delay_degrade_pct 20 gives a pushout limit of 0.2")
    (arc,) = plan_cell(plan_of(kit.cell("test_flop")))
    assert arc.degrade == pytest.approx(0.2)
    assert spice.number(measure.pushout_limit(arc)) == "0.2"


def test_dfrtp_pushout_limit_is_the_kit_value(kit):
    print("every constraint arc of dfrtp_1 takes the kit's 10 %")
    for arc in arcs_of(kit).values():
        if arc.kind != "delay":
            assert arc.degrade == pytest.approx(0.1)
        else:
            assert arc.degrade is None


def test_a_group_without_a_pushout_limit_fails():
    kit = KitLibrary.load(CASES / "degrade_library.lib")
    print("a constraint group with no violation_delay_degrade_pct fails the plan")
    with pytest.raises(PlanError, match="test_flop_bare.*violation_delay_degrade_pct"):
        plan_cell(plan_of(kit.cell("test_flop_bare")))
    arc = Arc("hold", "D", "CK", "hold_rising", "rise_constraint", "rise", (0.1, 1.0), (0.1, 1.0), "Q")
    with pytest.raises(measure.MeasureError, match="no pushout limit"):
        measure.pushout_limit(arc)
