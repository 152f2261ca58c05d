"""Arc plan, side states and the screen"""

import dataclasses
import re

import pytest

from aver import measure, spice
from aver.characterise import (CellResult, CharacteriseError, carried_edges, carried_states, cell_model,
                               corner_estimate, largest, plan_of, when_state, worst_edges)
from aver.flop import Flop, FlopError
from aver.kit import TABLE_KINDS, KitLibrary
from aver.plan import Arc, Cell, Event, PlanError, TimingGroup, plan_cell, preamble
from aver.stimulus import pin_vector, start_lines, stimulus_lines

from conftest import CASES, CELL, FALLING_CELL, PRESET_CELL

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


def test_screen_carries_the_state_with_the_slowest_edge_in_both_orders():
    # The clear arc of dfrtp_1 at tt_100C_1v80: CLK = 0 is slower by 1.5 ps, CLK = 1 falls 18 ps more slowly
    corner = (6, 4)
    low_clock = ({corner: 769.38e-12}, {corner: 159.40e-12})
    high_clock = ({corner: 767.91e-12}, {corner: 177.72e-12})
    print("the state slowest in delay first, the one with the slowest edge after it, in both orders")
    assert carried_edges({0: low_clock[0], 1: high_clock[0]}, {0: low_clock[1], 1: high_clock[1]}, 0.1e-12) == [0, 1]
    assert carried_edges({0: high_clock[0], 1: low_clock[0]}, {0: high_clock[1], 1: low_clock[1]}, 0.1e-12) == [1, 0]
    print("a state slowest in both is carried alone")
    assert carried_edges({0: low_clock[0], 1: high_clock[0]}, {0: high_clock[1], 1: low_clock[1]}, 0.1e-12) == [0]


def test_each_delay_table_takes_its_own_worst_state_in_both_orders():
    point = (6, 4)
    low_clock = {point: (769.38e-12, 159.40e-12)}
    high_clock = {point: (767.91e-12, 177.72e-12)}
    print("the larger delay and the larger slew, each from its own state, whichever comes first")
    assert worst_edges({0: low_clock, 1: high_clock})[point] == (769.38e-12, 177.72e-12, 0, 1)
    assert worst_edges({0: high_clock, 1: low_clock})[point] == (769.38e-12, 177.72e-12, 1, 0)
    print("one state slowest in both")
    faster = {point: (700e-12, 150e-12)}
    assert worst_edges({0: faster, 1: high_clock})[point] == (767.91e-12, 177.72e-12, 1, 1)
    assert worst_edges({0: high_clock, 1: faster})[point] == (767.91e-12, 177.72e-12, 0, 0)
    print("states measured at other points, or none, fail")
    with pytest.raises(CharacteriseError):
        worst_edges({0: low_clock, 1: {(6, 5): (767.91e-12, 177.72e-12)}})
    with pytest.raises(CharacteriseError):
        worst_edges({})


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


NEW_CELLS = (FALLING_CELL, PRESET_CELL)
TRANSITION_OF = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}


def new_arcs(kit, name):
    return {arc.name: arc for arc in plan_cell(plan_of(kit.cell(name)))}


def planned_tables(arcs):
    """{(pin, related pin, timing type, table kind): (index_1, index_2, pushout limit)} of every
    table that the arcs give; a delay arc gives its transition table as well."""
    tables = {}
    for arc in arcs:
        kinds = [arc.table, TRANSITION_OF[arc.table]] if arc.kind == "delay" else [arc.table]
        for kind in kinds:
            key = (arc.pin, arc.related, arc.timing_type, kind)
            assert key not in tables, f"two arcs give {key}"
            tables[key] = (tuple(float(value) for value in arc.index_1),
                           tuple(float(value) for value in arc.index_2), arc.degrade)
    return tables


def kit_groups(kit_cell):
    """The same view of every table in the kit cell's timing groups."""
    tables = {}
    for group in kit_cell.timing:
        degrade = None if group.violation_delay_degrade_pct is None else group.violation_delay_degrade_pct / 100
        for kind, grid in group.tables.items():
            key = (group.pin, group.related_pin, group.timing_type, kind)
            assert key not in tables, f"the kit gives {key} twice"
            index_2 = () if grid.index_2 is None else tuple(float(value) for value in grid.index_2)
            tables[key] = (tuple(float(value) for value in grid.index_1), index_2, degrade)
    return tables


@pytest.mark.parametrize("name", NEW_CELLS)
def test_the_plan_holds_every_kit_table_on_its_grid(kit, name):
    kit_cell = kit.cell(name)
    arcs = plan_cell(plan_of(kit_cell))
    print(f"{name}: {len(arcs)} arcs against {len(kit_cell.timing)} kit timing groups")
    planned, wanted = planned_tables(arcs), kit_groups(kit_cell)
    assert {kind for *_, kind in wanted} == set(TABLE_KINDS)

    # Compare both ways
    missing = sorted(set(wanted) - set(planned))
    extra = sorted(set(planned) - set(wanted))
    moved = sorted(key for key in set(wanted) & set(planned) if wanted[key] != planned[key])
    for label, keys in (("missing from the plan", missing), ("not in the kit", extra), ("off the kit's grid", moved)):
        for key in keys:
            print(f"  {label}: {key}")
    print(f"  {len(wanted)} kit tables, {len(planned)} planned")
    assert not missing and not extra and not moved
    assert len({arc.name for arc in arcs}) == len(arcs)


def pwl_points(lines, pin):
    """The (time, level) points of one pin's PWL vector in a trial's stimulus lines."""
    vector = re.escape(pin_vector(pin))
    entries = dict(re.findall(rf"^let {vector}\[(\d+)\] = (.+)$", lines, re.MULTILINE))
    values = [entries[str(index)] for index in range(len(entries))]
    return list(zip(values[0::2], values[1::2]))


def test_dfrtn_arcs_are_on_the_fall_of_clk_n(kit):
    arcs = new_arcs(kit, FALLING_CELL)
    fall = Event("CLK_N", 0, "anchor", "related")
    print("CLK_N to Q switches Q both ways on the fall of CLK_N")
    for table in ("cell_rise", "cell_fall"):
        arc = arcs[f"delay_CLK_N_Q_{table}"]
        assert arc.timing_type == "falling_edge"
        assert arc.events == (fall,)

    print("setup and hold of D lie before and after that fall")
    for kind, place in (("setup", "before"), ("hold", "after")):
        for table, level in (("rise_constraint", 1), ("fall_constraint", 0)):
            arc = arcs[f"{kind}_CLK_N_D_{table}"]
            assert arc.timing_type == f"{kind}_falling"
            assert arc.events == (Event("D", level, place, "constrained"), fall)

    print("recovery and removal release RESET_B with a rise before and after it")
    for kind, place in (("recovery", "before"), ("removal", "after")):
        arc = arcs[f"{kind}_CLK_N_RESET_B_rise_constraint"]
        assert arc.timing_type == f"{kind}_falling"
        assert arc.events == (Event("RESET_B", 1, place, "constrained"), fall)
        assert all(dict(state.levels)["RESET_B"] == 0 for state in arc.states)

    print("every clocked arc starts with CLK_N high")
    clocked = [arc for arc in arcs.values() if fall in arc.events]
    assert len(clocked) == 8
    assert all(dict(state.levels)["CLK_N"] == 1 for arc in clocked for state in arc.states)

    print("the high pulse of CLK_N ends on its fall, the low pulse starts on it")
    high, low = arcs["pulse_CLK_N_CLK_N_rise_constraint"], arcs["pulse_CLK_N_CLK_N_fall_constraint"]
    assert high.timing_type == low.timing_type == "min_pulse_width"
    assert high.events == (Event("CLK_N", 1, "before", "constrained"), Event("CLK_N", 0, "anchor", "constrained"))
    assert low.events == (Event("CLK_N", 0, "anchor", "constrained"), Event("CLK_N", 1, "after", "constrained"))

    print("the pulse width of RESET_B is on its low level only")
    reset = arcs["pulse_RESET_B_RESET_B_fall_constraint"]
    assert reset.timing_type == "min_pulse_width"
    assert reset.events == (Event("RESET_B", 0, "anchor", "constrained"),
                            Event("RESET_B", 1, "after", "constrained"))
    assert "pulse_RESET_B_RESET_B_rise_constraint" not in arcs


def test_dfrtn_stimuli_clock_on_the_fall_of_clk_n(kit):
    cell = plan_of(kit.cell(FALLING_CELL))
    arcs = plan_cell(cell)
    high, low = spice.number(1.8), spice.number(0)
    falling = [("0", high), ("anchor - ramp_related / 2", high), ("anchor + ramp_related / 2", low)]
    clocked = [arc for arc in arcs if arc.related == "CLK_N" and arc.kind != "pulse"]
    print(f"CLK_N falls at the anchor in every trial of {len(clocked)} arcs")
    assert len(clocked) == 8
    for arc in clocked:
        for state in arc.states:
            assert pwl_points(stimulus_lines(cell, arc, state, 1.8), "CLK_N") == falling, arc.name

    print("a clocked preamble loads its value with a low pulse of CLK_N and leaves CLK_N high")
    arc = next(arc for arc in arcs if arc.name == "delay_CLK_N_Q_cell_rise")
    state = next(state for state in arc.states if state.history == "clocked")
    start, moves, _ = preamble(cell, state)
    assert start["CLK_N"] == 1
    assert [(pin, level) for _, pin, level in moves if pin == "CLK_N"] == [("CLK_N", 0), ("CLK_N", 1)]


def test_dfstp_presets_on_a_low_set_b(kit):
    arcs = new_arcs(kit, PRESET_CELL)
    print("SET_B to Q is a preset group that only raises Q")
    arc = arcs["delay_SET_B_Q_cell_rise"]
    assert arc.timing_type == "preset"
    assert arc.events == (Event("SET_B", 0, "anchor", "related"),)
    assert arc.states and all((state.start, state.expected) == (0, 1) for state in arc.states)
    assert all(dict(state.levels)["SET_B"] == 1 for state in arc.states)
    assert "delay_SET_B_Q_cell_fall" not in arcs

    print("recovery and removal release SET_B with a rise before and after the rise of CLK")
    clock = Event("CLK", 1, "anchor", "related")
    for kind, place, expected in (("recovery", "before", 0), ("removal", "after", 1)):
        arc = arcs[f"{kind}_CLK_SET_B_rise_constraint"]
        assert arc.timing_type == f"{kind}_rising"
        assert arc.events == (Event("SET_B", 1, place, "constrained"), clock)
        assert arc.states
        for state in arc.states:
            assert dict(state.levels)["SET_B"] == 0 and dict(state.levels)["CLK"] == 0
            assert (state.stored, state.expected) == (1, expected)
        assert f"{kind}_CLK_SET_B_fall_constraint" not in arcs

    print("the pulse width of SET_B is on its low level only")
    arc = arcs["pulse_SET_B_SET_B_fall_constraint"]
    assert arc.timing_type == "min_pulse_width"
    assert arc.events == (Event("SET_B", 0, "anchor", "constrained"), Event("SET_B", 1, "after", "constrained"))
    assert arc.states and all((state.start, state.expected) == (0, 1) for state in arc.states)
    assert "pulse_SET_B_SET_B_rise_constraint" not in arcs


def test_dfstp_takes_the_larger_load_grid(kit):
    largest_load = {name: max(arc.index_2[-1] for arc in new_arcs(kit, name).values() if arc.kind == "delay")
                    for name in (CELL, PRESET_CELL)}
    print(f"largest load {largest_load[PRESET_CELL]} pF against {largest_load[CELL]} pF of {CELL}")
    assert largest_load[PRESET_CELL] > 3 * largest_load[CELL]


@pytest.mark.parametrize("name", NEW_CELLS)
def test_every_preamble_of_a_new_cell_reaches_its_state(kit, name):
    cell = plan_of(kit.cell(name))
    count = 0
    for arc in plan_cell(cell):
        for state in arc.states:
            _, _, ready = preamble(cell, state)
            assert ready > 0
            count += 1
    print(f"the ff model confirms {count} preambles of {name}")


def regrouped(kit_cell, timing_type, related_pin, change):
    """A copy of a kit cell with change applied to its one timing group of timing_type on related_pin."""
    found = [group for group in kit_cell.timing if (group.timing_type, group.related_pin) == (timing_type, related_pin)]
    assert len(found) == 1, f"{kit_cell.name} has {len(found)} {timing_type} groups on {related_pin}"
    pins = {name: dataclasses.replace(pin, timing=[change(group) if group is found[0] else group
                                                   for group in pin.timing])
            for name, pin in kit_cell.pins.items()}
    return dataclasses.replace(kit_cell, pins=pins)


def swapped_table(timing_type, related_pin, old, new):
    """A garble that gives one timing group's old table the kind new."""
    def garble(kit_cell):
        def change(group):
            assert old in group.tables
            return dataclasses.replace(group, tables={new if kind == old else kind: grid
                                                      for kind, grid in group.tables.items()})
        return regrouped(kit_cell, timing_type, related_pin, change)
    return garble


def without_pushout_limit(kit_cell):
    return regrouped(kit_cell, "hold_falling", "CLK_N",
                     lambda group: dataclasses.replace(group, violation_delay_degrade_pct=None))


def clocked_on(text):
    return lambda kit_cell: dataclasses.replace(kit_cell, ff=dataclasses.replace(kit_cell.ff, clocked_on=text))


GARBLED = {
    "a recovery table that does not release SET_B": (
        PRESET_CELL, swapped_table("recovery_rising", "CLK", "rise_constraint", "fall_constraint"),
        PlanError, "does not release"),
    "a high pulse width of SET_B, which never presets": (
        PRESET_CELL, swapped_table("min_pulse_width", "SET_B", "fall_constraint", "rise_constraint"),
        PlanError, "no state"),
    "a hold group without its pushout limit": (
        FALLING_CELL, without_pushout_limit, PlanError, "violation_delay_degrade_pct"),
    "a clock that names no pin": (FALLING_CELL, clocked_on("!CLKN"), PlanError, "CLK_N"),
    "an ff group without clocked_on": (FALLING_CELL, clocked_on(""), FlopError, "clocked_on"),
    "no ff group": (FALLING_CELL, lambda kit_cell: dataclasses.replace(kit_cell, ff=None),
                    CharacteriseError, "no ff group"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_a_garbled_new_cell_fails_the_plan(kit, case):
    name, garble, error, message = GARBLED[case]
    print(f"{name} with {case}")
    with pytest.raises(error, match=message):
        plan_cell(plan_of(garble(kit.cell(name))))


def made_up_result(kit_cell):
    """A result of the cell's plan with a made-up value in every table."""
    cell = plan_of(kit_cell)
    result = CellResult(kit_cell.name, "tt_025C_1v80")
    for arc in plan_cell(cell):
        result.grids[arc.name] = (arc.index_1, arc.index_2)
        if arc.kind == "delay":
            result.delays[arc.name] = {point: (100e-12, 50e-12, "state") for point in arc.points()}
        else:
            result.constraints[arc.name] = {point: (10e-12, "state", False) for point in arc.points()}
    result.capacitance = {pin: (1e-15, 1e-15) for pin in cell.inputs}
    result.leakage = {when: 1e-12 for when in kit_cell.leakage_when}
    return result


def test_a_group_of_an_unknown_timing_type_is_never_written(kit):
    kit_cell = kit.cell(FALLING_CELL)
    print(f"{FALLING_CELL} writes every kit group from a full result")
    model = cell_model(kit, kit_cell, made_up_result(kit_cell))
    assert sum(len(pin.timing) for pin in model.pins) == len(kit_cell.timing)

    print("with recovery_falling misspelt, writing the cell fails")
    garbled = regrouped(kit_cell, "recovery_falling", "CLK_N",
                        lambda group: dataclasses.replace(group, timing_type="recovery_faling"))
    with pytest.raises((CharacteriseError, PlanError), match="recovery_faling"):
        cell_model(kit, garbled, made_up_result(garbled))


def test_the_plan_refuses_a_group_of_an_unknown_timing_type(kit):
    kit_cell = kit.cell(FALLING_CELL)
    garbled = regrouped(kit_cell, "recovery_falling", "CLK_N",
                        lambda group: dataclasses.replace(group, timing_type="recovery_faling"))
    print("with recovery_falling misspelt, the plan fails before any run")
    with pytest.raises(PlanError, match="recovery_faling"):
        plan_cell(plan_of(garbled))
