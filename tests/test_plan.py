"""Arc plan, side states and the screen"""

import dataclasses

import pytest

from aver import measure, spice
from aver.characterise import CharacteriseError, carried_states, corner_estimate, largest, plan_of, when_state
from aver.flop import Flop
from aver.kit import KitLibrary
from aver.plan import Arc, Cell, PlanError, TimingGroup, plan_cell, preamble
from aver.stimulus import start_lines

from conftest import CASES, CELL

GRID_3 = ((0.01, 0.5, 1.5), (0.01, 0.5, 1.5))
GRID_7 = ((0.01, 1.5), (0.0005, 0.17))


def arcs_of(kit):
    return {arc.name: arc for arc in plan_cell(plan_of(kit.cell(CELL)))}


def test_dfrtp_states(kit):
    arcs = arcs_of(kit)
    print("reset to Q switches from each of CLK and D, with Q high before")
    clear = arcs["delay_RESET_B_Q_cell_fall"]
    levels = ["CLK=0 D=0 RESET_B=1 Q0=1", "CLK=0 D=1 RESET_B=1 Q0=1",
              "CLK=1 D=0 RESET_B=1 Q0=1", "CLK=1 D=1 RESET_B=1 Q0=1"]
    assert [state.label() for state in clear.states] == (
        [f"{label}, parked" for label in levels] + [f"{label}, clocked" for label in levels])
    print("the reset pulse width is searched from every clock and data level, in both histories")
    assert len(arcs["pulse_RESET_B_RESET_B_fall_constraint"].states) == 8
    print("setup is searched with the output switching and with it holding")
    assert sorted(state.criterion for state in arcs["setup_CLK_D_rise_constraint"].states) == [
        "hold", "hold", "switch", "switch"]
    print("recovery and removal have one state each, with D high, parked and clocked")
    for name in ("recovery_CLK_RESET_B_rise_constraint", "removal_CLK_RESET_B_rise_constraint"):
        parked, clocked = arcs[name].states
        assert dict(parked.levels)["D"] == 1
        assert (parked.history, clocked.history) == ("parked", "clocked")
        assert dataclasses.replace(clocked, history="parked") == parked


def clock_moves(cell, state):
    _, moves, _ = preamble(cell, state)
    return [(pin, level) for _, pin, level in moves if pin == "CLK"]


def test_a_clocked_preamble_loads_its_value_with_a_clock_pulse(kit):
    cell = plan_of(kit.cell(CELL))
    arc = arcs_of(kit)["setup_CLK_D_fall_constraint"]
    print("Q0=0 is forced by the reset, so the parked preamble never clocks it")
    held = next(state for state in arc.states if state.start == 0 and state.history == "parked")
    assert clock_moves(cell, held) == []
    print("the clocked preamble clocks the 0 in and leaves CLK low")
    clocked = dataclasses.replace(held, history="clocked")
    assert clock_moves(cell, clocked) == [("CLK", 1), ("CLK", 0)]
    _, moves, _ = preamble(cell, clocked)
    print("  and sets D to its level only after the clock pulse")
    assert [pin for _, pin, _ in moves][-1] == "D"


def test_an_unknown_history_fails(kit):
    cell = plan_of(kit.cell(CELL))
    state = dataclasses.replace(arcs_of(kit)["setup_CLK_D_fall_constraint"].states[0], history="frozen")
    with pytest.raises(PlanError, match="no history named frozen"):
        preamble(cell, state)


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


def test_the_larger_history_wins_in_both_orders(kit):
    arc = arcs_of(kit)["setup_CLK_D_fall_constraint"]
    parked = next(n for n, state in enumerate(arc.states) if state.criterion == "switch")
    clocked = arc.states.index(dataclasses.replace(arc.states[parked], history="clocked"))
    print(f"{arc.states[parked].label()} against {arc.states[clocked].label()} at one point")
    lower, higher = {(0, 0): 95.9e-12}, {(0, 0): 111.9e-12}
    assert largest({parked: lower, clocked: higher})[(0, 0)] == (111.9e-12, clocked)
    assert largest({parked: higher, clocked: lower})[(0, 0)] == (111.9e-12, parked)
    print("the same with the clocked state listed first")
    assert largest({clocked: lower, parked: higher})[(0, 0)] == (111.9e-12, parked)
    assert largest({clocked: higher, parked: lower})[(0, 0)] == (111.9e-12, clocked)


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


NODE_FILE = """* Intermediate Transient Solution
.ic v(vpwr) = 1.8
.ic v(clk) = 0
.ic v(xdut.a_639_47) = -0.183764
.ic v(q) = 1.8
"""


def test_start_lines_of_each_history():
    print("a parked state is guided to its operating point, a clocked one held at the preamble's end")
    assert start_lines(NODE_FILE, "Q", "parked") == ".nodeset v(xdut.a_639_47)=-0.183764\n.nodeset v(q)=1.8"
    assert start_lines(NODE_FILE, "Q", "clocked") == ".ic v(xdut.a_639_47)=-0.183764\n.ic v(q)=1.8"


@pytest.mark.parametrize("text, history", [
    ("", "clocked"),
    ("* Intermediate Transient Solution\n.ic v(vpwr) = 1.8\n", "clocked"),
    (".ic v(xdut.a_639_47) -0.183764\n", "parked"),
    (NODE_FILE, "frozen"),
])
def test_a_missing_or_garbled_node_file_fails(text, history):
    with pytest.raises(ValueError):
        start_lines(text, "Q", history)
