"""Preset recovery and the setup histories of dfstp_4"""

import time

from aver import characterise, measure, spice
from aver.characterise import state_key
from aver.kit import kit_tables

SWEEP_STEP = 2e-12
SWEEP_SPAN = 20e-12
POINT = (0, 0)


def test_preset_recovery_agrees_with_a_skew_sweep(kit, preset_characteriser):
    item = preset_characteriser
    arc = next(arc for arc in item.arcs if arc.name == "recovery_CLK_SET_B_rise_constraint")
    state = next(state for state in arc.states if state.criterion == "switch" and state.history == "parked")
    nodes = item.nodes[state_key(state)]
    slews = f"({arc.index_1[POINT[0]]:g}, {arc.index_2[POINT[1]]:g})"
    started = time.monotonic()

    # Bisect the limit
    print(f"{arc.name} at {slews} ns from {state.label()} by bisection")
    deck, scripts = measure.constraint_deck(item.setting, arc, state, nodes, [POINT])
    records = spice.run(item.folder / "preset_recovery_bisection", deck, scripts)
    found = measure.read_searches(records, arc, state, [POINT])[POINT]
    value = found.value
    print(f"  {value * 1e12:.2f} ps in {found.steps} steps, {time.monotonic() - started:.1f} s")

    # Sweep the skew on whole 2 ps steps around the kit's value, so the sweep owes nothing to the bisection
    kit_value = kit_tables(kit, item.kit_cell.name).tables[(arc.pin, arc.related, arc.timing_type, arc.table)]
    centre = round(float(kit_value.values[POINT]) * kit.units.time.scale / SWEEP_STEP) * SWEEP_STEP
    print(f"  the kit gives {float(kit_value.values[POINT]):g} ns there")
    skews = [centre - SWEEP_SPAN + k * SWEEP_STEP for k in range(round(2 * SWEEP_SPAN / SWEEP_STEP) + 1)]
    print(f"  sweeping {skews[0] * 1e12:.1f} to {skews[-1] * 1e12:.1f} ps in {len(skews)} steps of 2 ps")
    deck, scripts = measure.sweep_deck(item.setting, arc, state, nodes, {POINT: skews})
    records = spice.run(item.folder / "preset_recovery_sweep", deck, scripts)
    pairs = measure.read_sweep(records, arc, {POINT: skews}, "preset recovery sweep")[POINT]
    for skew, passed in pairs:
        print(f"    {skew * 1e12:8.2f} ps {'passes' if passed else 'fails'}")
    swept = measure.least_passing(pairs, "preset recovery sweep")
    print(f"  the sweep passes from {swept * 1e12:.2f} ps, {time.monotonic() - started:.1f} s in all")
    assert abs(swept - value) <= SWEEP_STEP


def test_the_four_times_output_lengthens_the_trial_window(characteriser, preset_characteriser):
    # The output of dfstp_4 takes about 570 ps to cross its middle at 25C, so the default window would
    # end its reference trials before the output settles
    for item in (characteriser, preset_characteriser):
        print(f"{item.kit_cell.name}: window floor {item.setting.window_floor * 1e12:.0f} ps")
    assert characteriser.setting.constraint_window() == measure.CONSTRAINT_WINDOW
    assert preset_characteriser.setting.constraint_window() > measure.CONSTRAINT_WINDOW


SETUP_POINT = (0, 0)


def test_the_falling_d_setup_keeps_the_larger_history_in_both_orders(preset_characteriser):
    # At (0.01, 0.01) ns the study of commit 5dc8b55 wrote 65.7 ps from the clocked history of Q0=1,
    # against 60.1 ps parked
    item = preset_characteriser
    arc = next(arc for arc in item.arcs if arc.kind == "setup" and arc.edge == "fall")
    found = {}
    for history in ("parked", "clocked"):
        number, state = next((number, state) for number, state in enumerate(arc.states)
                             if state.history == history and state.criterion == "switch")
        deck, scripts = measure.constraint_deck(item.setting, arc, state, item.nodes[state_key(state)], [SETUP_POINT])
        records = spice.run(item.folder / f"preset_setup_{history}", deck, scripts)
        found[number] = measure.read_searches(records, arc, state, [SETUP_POINT])[SETUP_POINT].value
        print(f"  {arc.name} at (0.01, 0.01) ns from {state.label()}: {found[number] * 1e12:.2f} ps")
    parked, clocked = found
    assert found[clocked] > found[parked]
    for order in ((parked, clocked), (clocked, parked)):
        merged = characterise.largest({number: {SETUP_POINT: found[number]} for number in order})
        print(f"  states in the order {order}: keeps state {merged[SETUP_POINT][1]}")
        assert merged[SETUP_POINT] == (found[clocked], clocked)
