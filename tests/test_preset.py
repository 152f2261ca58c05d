"""Preset recovery of dfstp_4"""

import time

from aver import measure, spice
from aver.characterise import state_key

SWEEP_STEP = 2e-12
SWEEP_SPAN = 10e-12
POINT = (0, 0)


def test_preset_recovery_agrees_with_a_skew_sweep(preset_characteriser):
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

    # Sweep the skew around it
    skews = [value - SWEEP_SPAN + k * SWEEP_STEP for k in range(round(2 * SWEEP_SPAN / SWEEP_STEP) + 1)]
    print(f"  sweeping {skews[0] * 1e12:.1f} to {skews[-1] * 1e12:.1f} ps in {len(skews)} steps of 2 ps")
    deck, scripts = measure.sweep_deck(item.setting, arc, state, nodes, {POINT: skews})
    records = spice.run(item.folder / "preset_recovery_sweep", deck, scripts)
    pairs = measure.read_sweep(records, arc, {POINT: skews}, "preset recovery sweep")[POINT]
    for skew, passed in pairs:
        print(f"    {skew * 1e12:8.2f} ps {'passes' if passed else 'fails'}")
    swept = measure.least_passing(pairs, "preset recovery sweep")
    print(f"  the sweep passes from {swept * 1e12:.2f} ps, {time.monotonic() - started:.1f} s in all")
    assert abs(swept - value) <= SWEEP_STEP
