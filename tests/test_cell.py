"""Measurements on the extraction of dfrtp_1"""

import dataclasses
from concurrent.futures import ThreadPoolExecutor

import pytest

from aver import characterise, jobs, measure, netlist, spice, stimulus
from aver.characterise import state_key
from aver.kit import kit_tables
from aver.plan import State
from aver.table import Table

from conftest import CELL, CORNER, ROOT

SWEEP_STEP = 2e-12


@pytest.fixture(scope="module")
def sample():
    print("reading the committed sample library")
    return kit_tables(ROOT / "lib" / "tt_025C_1v80.lib", CELL).tables


def arc_named(item, name):
    return next(arc for arc in item.arcs if arc.name == name)


def run_side_by_side(item, runs):
    """Run {key: (folder name, deck, scripts)} on the pool's workers; returns {key: records}."""
    with ThreadPoolExecutor(jobs.workers()) as pool:
        found = pool.map(lambda key: spice.run(item.folder / runs[key][0], *runs[key][1:]), runs)
        return dict(zip(runs, found))


def twins(arc):
    """The first switching state of an arc, parked and clocked."""
    parked = next(state for state in arc.states if state.criterion == "switch" and state.history == "parked")
    return parked, dataclasses.replace(parked, history="clocked")


def test_ramp_floor_at_the_slowest_slew(characteriser):
    item = characteriser
    runs = {}
    for name in ("pulse_CLK_CLK_rise_constraint", "pulse_CLK_CLK_fall_constraint",
                 "pulse_RESET_B_RESET_B_fall_constraint"):
        arc = arc_named(item, name)
        for number, state in enumerate(arc.states):
            runs[(name, number)] = (f"floor_{name}_{number}",) + measure.constraint_deck(
                item.setting, arc, state, item.nodes[state_key(state)], [(2, None)])
    print(f"{len(runs)} searches at the 1.5 ns slew on {jobs.workers()} workers")
    for (name, number), records in run_side_by_side(item, runs).items():
        arc = arc_named(item, name)
        state = arc.states[number]
        ramp = item.setting.ramp(arc.index_1[-1])
        found = measure.read_searches(records, arc, state, [(2, None)])[(2, None)]
        print(f"{arc.name} from {state.label()}: {found.value * 1e12:.1f} ps, ramp floor {ramp * 1e12:.1f} ps")
        assert found.at_floor
        assert found.value == pytest.approx(ramp, abs=1e-15)


@pytest.mark.parametrize("name", ["delay_CLK_Q_cell_rise", "delay_CLK_Q_cell_fall", "delay_RESET_B_Q_cell_fall"])
def test_step_cap_converges(characteriser, name):
    item = characteriser
    arc = arc_named(item, name)
    state = arc.states[-1]
    results = {}
    for factor in (1, 5):
        print(f"{name} from {state.label()} at the corners, step cap divided by {factor}")
        item.setting.step_factor = factor
        try:
            deck, scripts = measure.delay_deck(item.setting, arc, state, item.nodes[state_key(state)], arc.corners())
            records = spice.run(item.folder / f"converge_{name}_{factor}", deck, scripts)
        finally:
            item.setting.step_factor = 1
        results[factor] = measure.read_delays(records, arc, state, arc.corners())
    for point in arc.corners():
        (delay, slew), (fine_delay, fine_slew) = results[1][point], results[5][point]
        print(f"  {point}: delay {delay * 1e12:.3f} against {fine_delay * 1e12:.3f} ps, "
              f"slew {slew * 1e12:.3f} against {fine_slew * 1e12:.3f} ps")
        assert abs(delay - fine_delay) <= 0.1e-12
        assert abs(slew - fine_slew) <= 0.005 * fine_slew


@pytest.mark.parametrize("name", ["setup_CLK_D_fall_constraint", "recovery_CLK_RESET_B_rise_constraint"])
def test_constraint_step_cap_converges(characteriser, name):
    # The corners hold the fastest and the slowest ramps of both pins, and the two where one
    # pin's ramp is fast and the other's slow, where a 5 ps cap moved these tables most
    item = characteriser
    arc = arc_named(item, name)
    _, state = twins(arc)
    points = arc.corners()

    # Search each corner at the cap, then at a fifth of it from a bracket around the first limit
    results = {}
    for factor in (1, 5):
        item.setting.step_factor = factor
        try:
            warm = {point: found.value for point, found in results[1].items()} if factor == 5 else None
            runs = {point: (f"constraint_converge_{name}_{factor}_{point[0]}_{point[1]}",)
                    + measure.constraint_deck(item.setting, arc, state, item.nodes[state_key(state)], [point],
                                              warm=warm, pass_fail=pass_fails(results.get(1)))
                    for point in points}
        finally:
            item.setting.step_factor = 1
        print(f"{name} from {state.label()} at the table's corners, step cap "
              f"{measure.CONSTRAINT_STEP_CAP / factor * 1e12:g} ps, {len(runs)} runs on {jobs.workers()} workers")
        results[factor] = {point: measure.read_searches(found, arc, state, [point])[point]
                           for point, found in run_side_by_side(item, runs).items()}
    for point in points:
        value, fine = results[1][point].value, results[5][point].value
        print(f"  {point}: {value * 1e12:.3f} against {fine * 1e12:.3f} ps")
        assert abs(value - fine) <= measure.STOP * (1 + 1e-9)


def pass_fails(found):
    """The pass-fail limit of each search, as centres for the next searches."""
    return {point: search.pass_fail for point, search in found.items()} if found else None


def test_a_warm_search_that_misses_finds_the_cold_limit(characteriser):
    # The floor's bracket of 3 ps doubles to 6, 12 and 24 ps above a centre 20 ps below the limit
    item = characteriser
    arc = arc_named(item, "setup_CLK_D_fall_constraint")
    state, _ = twins(arc)
    point = (0, 0)
    nodes = item.nodes[state_key(state)]
    print(f"{arc.name} at {point} from {state.label()}, cold")
    deck, scripts = measure.constraint_deck(item.setting, arc, state, nodes, [point])
    cold = measure.read_searches(spice.run(item.folder / "miss_cold", deck, scripts), arc, state, [point])[point]
    centre = cold.value - 20e-12
    print(f"  {cold.value * 1e12:.2f} ps in {cold.steps} steps; warm from {centre * 1e12:.2f} ps")
    deck, scripts = measure.constraint_deck(item.setting, arc, state, nodes, [point], warm={point: centre})
    warm = measure.read_searches(spice.run(item.folder / "miss_warm", deck, scripts), arc, state, [point])[point]
    print(f"  {warm.value * 1e12:.2f} ps in {warm.steps} steps after {warm.doublings} doublings")
    assert cold.doublings == 0 and warm.doublings == 3
    assert abs(warm.value - cold.value) <= measure.STOP * (1 + 1e-9)
    assert warm.steps < cold.steps


def test_recovery_agrees_with_a_skew_sweep(characteriser):
    item = characteriser
    arc = arc_named(item, "recovery_CLK_RESET_B_rise_constraint")
    state = arc.states[0]
    point = (1, 1)
    nodes = item.nodes[state_key(state)]
    print(f"recovery at {point} by bisection")
    deck, scripts = measure.constraint_deck(item.setting, arc, state, nodes, [point])
    found = measure.read_searches(spice.run(item.folder / "recovery_bisection", deck, scripts), arc, state, [point])
    value = found[point].value
    skews = [value - 20e-12 + k * SWEEP_STEP for k in range(21)]
    print(f"  {value * 1e12:.2f} ps; sweeping {skews[0] * 1e12:.1f} to {skews[-1] * 1e12:.1f} ps in 2 ps steps")
    deck, scripts = measure.sweep_deck(item.setting, arc, state, nodes, {point: skews})
    records = spice.run(item.folder / "recovery_sweep", deck, scripts)
    pairs = measure.read_sweep(records, arc, {point: skews}, "recovery sweep")[point]
    swept = measure.least_passing(pairs, "recovery sweep")
    print(f"  the sweep passes from {swept * 1e12:.2f} ps")
    assert abs(swept - value) <= SWEEP_STEP


def test_a_state_that_does_not_switch_is_refused(characteriser):
    item = characteriser
    arc = arc_named(item, "delay_CLK_Q_cell_rise")
    state = State((("CLK", 0), ("D", 0), ("RESET_B", 1)), 0, 0, 1, "switch")
    print(f"{arc.name} from {state.label()}, where the output stays low")
    deck, scripts = measure.delay_deck(item.setting, arc, state, item.nodes[state_key(state)], [(0, 0)])
    records = spice.run(item.folder / "no_switch", deck, scripts)
    with pytest.raises(measure.MeasureError, match="did not switch"):
        measure.read_delays(records, arc, state, [(0, 0)])


def test_model_subset_matches_the_kit_library(characteriser):
    item = characteriser
    arc = arc_named(item, "delay_CLK_Q_cell_rise")
    state = arc.states[0]
    found = {}
    for label, models in (("subset", ""), ("whole", spice.full_library_lines(item.corner.process))):
        print(f"{arc.name} at the first point with the {label} model set")
        item.setting.models = models
        try:
            deck, scripts = measure.delay_deck(item.setting, arc, state, item.nodes[state_key(state)], [(0, 0)])
            records = spice.run(item.folder / f"models_{label}", deck, scripts)
        finally:
            item.setting.models = ""
        found[label] = measure.read_delays(records, arc, state, [(0, 0)])[(0, 0)]
        print(f"  delay {found[label][0] * 1e12:.6f} ps")
    assert found["subset"] == found["whole"]


PULSE_ARCS = ("pulse_CLK_CLK_rise_constraint", "pulse_CLK_CLK_fall_constraint",
              "pulse_RESET_B_RESET_B_fall_constraint")


def test_pulse_width_between_the_first_two_slews(characteriser, sample):
    # On the kit's three slews alone the CLK fall_constraint table interpolated 0.536 ns here,
    # where a direct run stops at the ramp floor of 0.425 ns
    item = characteriser
    slew = 0.255
    ramp = item.setting.ramp(slew)
    arcs = {name: dataclasses.replace(arc_named(item, name), index_1=(slew,)) for name in PULSE_ARCS}
    runs = {(name, number): (f"direct_{name}_{number}",) + measure.constraint_deck(
                item.setting, arc, state, item.nodes[state_key(state)], [(0, None)])
            for name, arc in arcs.items() for number, state in enumerate(arc.states)}
    print(f"{len(runs)} searches at {slew} ns on {jobs.workers()} workers")
    played = run_side_by_side(item, runs)
    for name, arc in arcs.items():
        values = []
        for number, state in enumerate(arc.states):
            found = measure.read_searches(played[(name, number)], arc, state, [(0, None)])[(0, None)]
            print(f"{name} from {state.label()} at {slew} ns: {found.value * 1e12:.1f} ps"
                  f"{', the ramp floor' if found.at_floor else ''}")
            assert found.value >= ramp - 1e-15
            values.append(found.value)
        key = (arc.pin, arc.related, arc.timing_type, arc.table)
        if key not in sample:
            row = f"unmet:left_out:tt_025C_1v80/{CELL}/{name}"
            print(f"  the sample leaves {name} out, and signoff/pending must list {row}")
            assert row in (ROOT / "signoff" / "pending").read_text().split()
            continue
        table = sample[key]
        written = table.lookup(slew) * item.setting.time_unit
        direct = max(values)
        three = Table([table.index_1[0], 0.5], None, [table.lookup(table.index_1[0]), table.lookup(0.5)])
        print(f"  library {written * 1e12:.1f} ps on its grid {[float(value) for value in table.index_1]}, "
              f"{three.lookup(slew) * 1e3:.1f} ps on the kit's slews alone, direct {direct * 1e12:.1f} ps")
        assert abs(written - direct) <= max(0.05 * abs(direct), 2e-12)


def test_bend_of_the_clock_low_pulse(characteriser):
    item = characteriser
    arc = arc_named(item, "pulse_CLK_CLK_fall_constraint")
    state = arc.states[0]
    print(f"{arc.name} from {state.label()}: the least slew that works at the ramp floor")
    deck, scripts = measure.bend_deck(item.setting, arc, state, item.nodes[state_key(state)],
                                      arc.index_1[0], arc.index_1[-1])
    found = measure.read_bend(spice.run(item.folder / "bend_clock_low", deck, scripts), arc, state,
                              item.setting, arc.index_1[0], arc.index_1[-1])
    print(f"  {found.slew:.4f} ns after {found.steps} steps")
    assert arc.index_1[0] < found.slew < 0.255
    assert (found.slew - found.low) * item.setting.time_unit <= measure.BEND_STOP * (1 + 1e-9)

    # Check the bend with the ordinary search on both sides of it
    for slew, at_floor in ((found.slew, True), (found.low, False)):
        single = dataclasses.replace(arc, index_1=(slew,))
        deck, scripts = measure.constraint_deck(item.setting, single, state, item.nodes[state_key(state)],
                                                [(0, None)])
        records = spice.run(item.folder / f"bend_check_{slew}", deck, scripts)
        search = measure.read_searches(records, single, state, [(0, None)])[(0, None)]
        ramp = item.setting.ramp(slew)
        print(f"  search at {slew:.4f} ns: {search.value * 1e12:.2f} ps, ramp floor {ramp * 1e12:.2f} ps")
        assert search.at_floor == at_floor
        assert search.value >= ramp - 1e-15


def test_setup_on_a_falling_d_from_each_history(characteriser):
    # From its operating point the cell writes 95.9 ps here; after a clock pulse that loads Q,
    # an undriven node keeps that pulse's charge and the cell needs about 112 ps
    item = characteriser
    arc = arc_named(item, "setup_CLK_D_fall_constraint")
    found = {}
    for state in twins(arc):
        deck, scripts = measure.constraint_deck(item.setting, arc, state, item.nodes[state_key(state)], [(0, 0)])
        records = spice.run(item.folder / f"history_{state.history}", deck, scripts)
        found[state.history] = measure.read_searches(records, arc, state, [(0, 0)])[(0, 0)].value
        print(f"{arc.name} at (0.01, 0.01) ns from {state.label()}: {found[state.history] * 1e12:.2f} ps")
    assert found["clocked"] >= found["parked"] + 10e-12


def test_a_clocked_preamble_that_misses_its_state_fails(characteriser, monkeypatch):
    item = characteriser
    arc = arc_named(item, "setup_CLK_D_fall_constraint")
    _, clocked = twins(arc)
    other = dataclasses.replace(clocked, stored=1 - clocked.stored, start=1 - clocked.start)
    print(f"the preamble of {other.label()} run for {clocked.label()}")
    original = stimulus.preamble
    monkeypatch.setattr(stimulus, "preamble", lambda cell, state: original(cell, other))
    deck, scripts = measure.state_deck(item.setting, [(clocked, arc.output)])
    records = spice.run(item.folder / "missed_history", deck, scripts)
    with pytest.raises(measure.MeasureError, match="misses state .*clocked"):
        measure.read_states(records, item.folder / "missed_history", [(clocked, arc.output)])


def test_a_clocked_state_starts_from_initial_conditions(characteriser):
    item = characteriser
    parked, clocked = twins(arc_named(item, "setup_CLK_D_fall_constraint"))
    lines = {state.history: item.nodes[state_key(state)].splitlines() for state in (parked, clocked)}
    print(f"{len(lines['parked'])} .nodeset lines and {len(lines['clocked'])} .ic lines")
    assert lines["parked"] and all(line.startswith(".nodeset v(") for line in lines["parked"])
    assert lines["clocked"] and all(line.startswith(".ic v(") for line in lines["clocked"])


@pytest.mark.parametrize("name", ["setup_CLK_D_fall_constraint", "recovery_CLK_RESET_B_rise_constraint"])
def test_a_clocked_start_agrees_with_its_preamble_run_in_the_trial(characteriser, name):
    # The second simulation runs the clocked preamble inside every trial, from its forced start
    item = characteriser
    arc = arc_named(item, name)
    _, state = twins(arc)
    point = arc.corners()[0]
    found = {}
    for way, nodes, trial in (
            ("initial conditions", item.nodes[state_key(state)], None),
            ("preamble in the trial", "", stimulus.trial_script(item.cell, arc, state, item.setting.thresholds,
                                                                item.corner.vdd, with_preamble=True))):
        deck, scripts = measure.constraint_deck(item.setting, arc, state, nodes, [point], trial=trial)
        records = spice.run(item.folder / f"second_{name}_{way.replace(' ', '_')}", deck, scripts)
        found[way] = measure.read_searches(records, arc, state, [point])[point].value
        print(f"{name} at {point} from {state.label()}, {way}: {found[way] * 1e12:.2f} ps")
    assert abs(found["initial conditions"] - found["preamble in the trial"]) <= 1e-12


def test_a_left_out_table_is_never_characterised_or_written(kit, extracted, tmp_path):
    name = "recovery_CLK_RESET_B_rise_constraint"
    ports = netlist.read(extracted, CELL).ports
    item = characterise.Characteriser(kit, kit.cell(CELL), CORNER, extracted, tmp_path, ports, left_out={name})
    print(f"{name} is left out of the characteriser's {len(item.arcs)} arcs")
    assert name not in {arc.name for arc in item.arcs} and set(item.left_out) == {name}

    # Fill every other table with a made-up value
    result = item.result
    for arc in item.arcs:
        result.grids[arc.name] = (arc.index_1, arc.index_2)
        if arc.kind == "delay":
            result.delays[arc.name] = {point: (100e-12, 50e-12, "state") for point in arc.points()}
        else:
            result.constraints[arc.name] = {point: (10e-12, "state", False) for point in arc.points()}
    result.capacitance = {pin: (1e-15, 1e-15) for pin in item.cell.inputs}
    result.leakage = {when: 1e-12 for when in kit.cell(CELL).leakage_when}
    model = characterise.cell_model(kit, kit.cell(CELL), result)
    kinds = {(pin.name, timing.timing_type) for pin in model.pins for timing in pin.timing}
    print("the recovery group goes, its removal neighbour stays")
    assert ("RESET_B", "recovery_rising") not in kinds and ("RESET_B", "removal_rising") in kinds

    print("a table to leave out that the cell lacks fails")
    with pytest.raises(characterise.CharacteriseError):
        characterise.Characteriser(kit, kit.cell(CELL), CORNER, extracted, tmp_path, ports,
                                   left_out={"recovery_CLK_nokit_rise_constraint"})
