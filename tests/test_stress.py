"""Workloads and stress duties, with the stress analysis of dfrtp_1"""

import numpy as np
import pytest

from aver import netlist, project, shift, spice, stress
from aver.stress import StressError

from conftest import CASES, CELL

VDD = 1.8
THRESHOLD = VDD / 2
LATER_CELLS = ("sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__dfbbp_1", "sky130_fd_sc_hd__sdfrtp_1")
FALLING = "sky130_fd_sc_hd__dfrtn_1"
PRESET = "sky130_fd_sc_hd__dfstp_4"


@pytest.fixture(scope="module")
def pins(kit):
    return stress.pins_of(kit.cell(CELL))


@pytest.fixture(scope="module")
def workloads(pins):
    print("reading inputs/workloads.toml")
    return stress.read_workloads(CELL, pins)


@pytest.fixture(scope="module")
def analysed(pins, extracted, tmp_path_factory):
    root = tmp_path_factory.mktemp("stress")
    return root, stress.analyse(root, CELL, extracted, pins, "a test run")


@pytest.fixture(scope="module")
def new_workloads(kit):
    found = {}
    for cell in (FALLING, PRESET):
        print(f"reading the workloads of {cell} in inputs/workloads.toml")
        found[cell] = stress.read_workloads(cell, stress.pins_of(kit.cell(cell)))
    return found


def crossings(points, level):
    """Times at which a PWL waveform passes a level, with the direction of each pass."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0), "rise" if v1 > v0 else "fall"))
    return found


def level_at(points, times):
    """A PWL waveform's volts at the given times; past its last point it holds that point's level."""
    return np.interp(times, [time for time, _ in points], [volts for _, volts in points])


def clock_pmos(subcircuit):
    """The clock inverter's PMOS: the one PMOS whose gate is CLK."""
    found = [device for device in subcircuit.devices if device.model == shift.PMOS and device.nets[1] == "CLK"]
    assert len(found) == 1, f"{len(found)} PMOS have CLK at the gate"
    return found[0]


# workloads
def test_the_workloads_of_dfrtp_1(workloads):
    static, toggle = workloads["static"], workloads["toggle"]
    for workload in (static, toggle):
        print(f"  {workload.name}: {workload.cycles} cycles of {workload.period * 1e9:g} ns, clock {workload.clock} "
              f"inactive at {workload.inactive}, duty {workload.duty}, pins {workload.pins}, "
              f"outputs {workload.expected}")
        assert (workload.period, workload.cycles, workload.clock, workload.inactive) == (10e-9, 20, "CLK", 0)
        assert workload.pins["RESET_B"] == stress.Pattern(1)
    assert static.duty is None and toggle.duty == 0.5
    assert static.pins["D"] == stress.Pattern(0) and static.expected == {"Q": 0}
    assert toggle.pins["D"] == stress.Pattern(0, 2)


def test_the_toggle_stimulus(workloads):
    points = stress.pin_points(workloads["toggle"], VDD)
    clock = crossings(points["CLK"], THRESHOLD)
    print(f"  CLK passes {THRESHOLD} V {len(clock)} times, first at {clock[0][0] * 1e9:g} ns")
    expected = [(time * 1e-9, direction) for cycle in range(21)
                for time, direction in ((10 * cycle + 5, "rise"), (10 * cycle + 10, "fall"))]
    assert [direction for _, direction in clock] == [direction for _, direction in expected]
    assert [time for time, _ in clock] == pytest.approx([time for time, _ in expected], abs=1e-15)
    data = [time for time, _ in crossings(points["D"], THRESHOLD)]
    print(f"  D moves at {', '.join(f'{time * 1e9:g}' for time in data)} ns")
    assert data == pytest.approx([(10 * cycle + 2.5) * 1e-9 for cycle in range(2, 21, 2)], abs=1e-15)
    print("  RESET_B stays high")
    assert crossings(points["RESET_B"], THRESHOLD) == [] and points["RESET_B"][0][1] == VDD


def test_the_static_stimulus_stores_d_in_the_lead_in_cycle(workloads):
    points = stress.pin_points(workloads["static"], VDD)
    clock = crossings(points["CLK"], THRESHOLD)
    print(f"  CLK passes {THRESHOLD} V at {[f'{time * 1e9:g} ns' for time, _ in clock]} and then holds low")
    assert [direction for _, direction in clock] == ["rise", "fall"] and points["CLK"][-1][1] == 0
    assert [time for time, _ in clock] == pytest.approx([2.5e-9, 5e-9], abs=1e-15)
    assert crossings(points["D"], THRESHOLD) == [] and points["D"][0][1] == 0


def test_later_cells_use_the_same_form(kit):
    for cell in LATER_CELLS:
        found = stress.read_workloads(cell, stress.pins_of(kit.cell(cell)), CASES / "workload_later_cells.toml")
        toggle = found["toggle"]
        clock = crossings(stress.pin_points(toggle, VDD)[toggle.clock], THRESHOLD)
        print(f"  {cell}: clock {toggle.clock} starts at {toggle.inactive}, first passes {clock[0]}, "
              f"pins {sorted(toggle.pins)}")
        assert clock[0][0] == pytest.approx(5e-9, abs=1e-15)
        assert clock[0][1] == ("fall" if toggle.inactive else "rise")
    assert found["static"].pins["SCE"] == stress.Pattern(0)


@pytest.mark.parametrize("case, message", [
    ("workload_missing_pin.toml", r"workload_missing_pin.toml: sky130_fd_sc_hd__dfrtp_1.static: no level for "
                                  r"the pin RESET_B"),
    ("workload_garbled_period.toml", r"workload_garbled_period.toml: sky130_fd_sc_hd__dfrtp_1.toggle: cannot "
                                     r"read the period '10 nx'"),
    ("workload_negative_period.toml", r"workload_negative_period.toml: sky130_fd_sc_hd__dfrtp_1.toggle: the "
                                      r"period '-10 ns' is not positive"),
    ("workload_unknown_pin.toml", r"workload_unknown_pin.toml: sky130_fd_sc_hd__dfrtp_1.toggle: "
                                  r"sky130_fd_sc_hd__dfrtp_1 has no input pin SCE"),
    ("workload_few_cycles.toml", r"workload_few_cycles.toml: sky130_fd_sc_hd__dfrtp_1.static: cycles = 12 "
                                 r"is not a whole number of at least 20"),
    ("workload_clock_duty.toml", r"workload_clock_duty.toml: sky130_fd_sc_hd__dfrtp_1.toggle: the clock's "
                                 r"duty 1.0 lies outside \(0, 1\)"),
])
def test_a_wrong_workload_fails(pins, case, message):
    print(f"  reading {case}")
    with pytest.raises(StressError, match=message) as raised:
        stress.read_workloads(CELL, pins, CASES / case)
    print(f"  {raised.value}")
    assert "\n" not in str(raised.value)


# dfrtn_1 and dfstp_4
def test_the_static_workload_of_dfrtn_1_parks_clk_n_high(kit, new_workloads):
    static = new_workloads[FALLING]["static"]
    print(f"  the kit clocks {FALLING} on {kit.cell(FALLING).ff.clocked_on}; the static workload holds "
          f"{static.clock} at {static.inactive}")
    assert kit.cell(FALLING).ff.clocked_on == "!CLK_N"
    assert (static.clock, static.inactive, static.duty) == ("CLK_N", 1, None)
    assert static.pins == {"D": stress.Pattern(0), "RESET_B": stress.Pattern(1)} and static.expected == {"Q": 0}

    # Check the lead-in pulse
    points = stress.pin_points(static, VDD)["CLK_N"]
    clock = crossings(points, THRESHOLD)
    print(f"  CLK_N passes {THRESHOLD} V at {[(f'{time * 1e9:g} ns', way) for time, way in clock]}")
    assert [way for _, way in clock] == ["fall", "rise"]
    assert [time for time, _ in clock] == pytest.approx([2.5e-9, 5e-9], abs=1e-15)

    # Check every cycle of the duty
    for cycle in range(1, static.cycles + 1):
        times = np.linspace(cycle * static.period, (cycle + 1) * static.period, 101)
        assert np.all(level_at(points, times) == VDD), f"CLK_N leaves VDD in cycle {cycle}"
    print(f"  CLK_N stays at {VDD} V over cycles 1 to {static.cycles}")


def test_the_toggle_workload_of_dfrtn_1_ends_each_cycle_low(new_workloads):
    toggle = new_workloads[FALLING]["toggle"]
    assert (toggle.clock, toggle.inactive, toggle.duty) == ("CLK_N", 1, 0.5)
    points = stress.pin_points(toggle, VDD)

    # Check that each cycle falls to 0 and ends there
    # Sample a whole ramp clear of each edge, since the PWL times carry rounding
    period = toggle.period
    for cycle in range(toggle.cycles + 1):
        inactive = np.linspace(cycle * period + stress.EDGE, (cycle + 0.5) * period - stress.EDGE, 51)
        active = np.linspace((cycle + 0.5) * period + stress.EDGE, (cycle + 1) * period - stress.EDGE, 51)
        assert np.all(level_at(points["CLK_N"], inactive) == VDD), f"CLK_N is not high early in cycle {cycle}"
        assert np.all(level_at(points["CLK_N"], active) == 0), f"CLK_N is not low late in cycle {cycle}"
    clock = crossings(points["CLK_N"], THRESHOLD)
    print(f"  CLK_N passes {THRESHOLD} V {len(clock)} times, first {clock[0][1]}ing at {clock[0][0] * 1e9:g} ns")
    assert [way for _, way in clock] == ["fall", "rise"] * (toggle.cycles + 1)

    # Check that D moves away from both clock edges
    data = [time for time, _ in crossings(points["D"], THRESHOLD)]
    gap = min(abs(moved - edge) for moved in data for edge, _ in clock)
    print(f"  D moves {len(data)} times, at least {gap * 1e9:g} ns from a CLK_N edge")
    assert len(data) == 10 and gap == pytest.approx(period / 4, abs=1e-15)


def test_the_workloads_of_dfstp_4_hold_set_b_high(kit, new_workloads):
    print(f"  the kit presets {PRESET} on {kit.cell(PRESET).ff.preset}")
    assert kit.cell(PRESET).ff.preset == "!SET_B"
    for name, workload in new_workloads[PRESET].items():
        points = stress.pin_points(workload, VDD)["SET_B"]
        print(f"  {name}: clock {workload.clock} inactive at {workload.inactive}, duty {workload.duty}, "
              f"SET_B {workload.pins['SET_B']}, PWL points {points}")
        assert (workload.clock, workload.inactive) == ("CLK", 0)
        assert workload.pins["SET_B"] == stress.Pattern(1) and points == [(0.0, VDD)]
    assert new_workloads[PRESET]["static"].expected == {"Q": 0}
    assert new_workloads[PRESET]["toggle"].pins["D"] == stress.Pattern(0, 2)


def test_a_dfstp_4_workload_with_a_reset_fails(kit, tmp_path):
    path = tmp_path / "workloads.toml"
    path.write_text("".join(f"""[{PRESET}.{name}]
period = "10 ns"
cycles = 20
clock = {{ pin = "CLK", inactive = 0{duty} }}
data = {{ D = 0 }}
asynchronous = {{ RESET_B = 1 }}
""" for name, duty in (("static", ""), ("toggle", ", duty = 0.5"))))
    print(f"  reading a {PRESET} workload that holds RESET_B, as dfrtp_1's does")
    with pytest.raises(StressError, match=rf"{PRESET}.static: {PRESET} has no input pin RESET_B") as raised:
        stress.read_workloads(PRESET, stress.pins_of(kit.cell(PRESET)), path)
    print(f"  {raised.value}")


@pytest.mark.parametrize("cell, clock, asynchronous", [(FALLING, "clk_n", "reset_b"), (PRESET, "clk", "set_b")])
def test_the_deck_drives_each_new_cells_pins(kit, new_workloads, cell, clock, asynchronous):
    source = spice.kit_root() / project.KIT_SPICE
    subcircuit = netlist.read(source, cell)
    static = new_workloads[cell]["static"]
    deck, nodes = stress.stress_deck(static, subcircuit, source)
    print(f"  {cell}: {len(deck.splitlines())} deck lines, {len(nodes)} saved nodes")
    for pin in (clock, asynchronous, "d"):
        assert f"v{pin} {pin} 0 pwl(0 0 1 0)" in deck.splitlines()
        assert f"alter @v{pin}[pwl] = pwl_{pin}" in deck.splitlines()
    assert f"let pwl_{clock}[1] = {spice.number(static.inactive * VDD)}" in deck.splitlines()
    assert f"let pwl_{asynchronous}[1] = {spice.number(VDD)}" in deck.splitlines()
    assert nodes["Q"] == "q" and f"xdut {' '.join(port.lower() for port in subcircuit.ports)} {cell}" in deck


# duty
@pytest.mark.parametrize("high, low", [("source", "drain"), ("drain", "source")])
def test_the_duty_just_past_the_threshold(high, low):
    times = np.linspace(0, 10e-9, 11)
    ends = {high: np.full(11, VDD), low: np.full(11, 0.3)}
    for offset, duty in ((-1e-3, 1.0), (1e-3, 0.0)):
        gate = np.full(11, VDD - THRESHOLD + offset)
        found = stress.stress_duty(times, gate, ends["source"], ends["drain"], VDD, 0, 10e-9)
        print(f"  {high} at {VDD} V, {low} at 0.3 V, gate {offset * 1e3:+g} mV off {VDD - THRESHOLD} V: "
              f"duty {found}")
        assert found == duty


@pytest.mark.parametrize("high, low", [("source", "drain"), ("drain", "source")])
def test_the_duty_of_a_falling_gate(high, low):
    # The gate falls from VDD to 0 over 10 ns and passes VDD/2 below VDD at 5 ns; the lower
    # terminal would put the crossing below 0 V, where the gate never goes
    times = np.linspace(0, 10e-9, 101)
    gate = VDD * (1 - times / 10e-9)
    ends = {high: np.full(101, VDD), low: np.full(101, 0.3)}
    for start, end, by_hand in ((0, 10e-9, 0.5), (2.5e-9, 10e-9, 5 / 7.5), (0, 5e-9, 0.0), (5e-9, 7.5e-9, 1.0)):
        found = stress.stress_duty(times, gate, ends["source"], ends["drain"], VDD, start, end)
        print(f"  {high} above {low}, {start * 1e9:g} to {end * 1e9:g} ns: duty {found:.12f}, {by_hand:.12f} by hand")
        assert found == pytest.approx(by_hand, abs=1e-12)


def test_a_window_outside_the_waveform_fails():
    times = np.linspace(0, 10e-9, 11)
    flat = np.zeros(11)
    print("  a window to 20 ns on a waveform to 10 ns")
    with pytest.raises(StressError, match="lies outside the waveform"):
        stress.stress_duty(times, flat, flat, flat, VDD, 0, 20e-9)


def test_an_unread_node_fails(tmp_path):
    path = tmp_path / stress.DATA
    path.write_text(" time v(clk) v(xdut.a_27_47)\n 0 0 1.8\n 1e-9 1.8 0\n")
    print("  a data file without v(xdut.a_193_47)")
    with pytest.raises(StressError, match=r"no column of the nodes \['a_193_47'\]"):
        stress.read_waveforms(path, {"CLK": "clk", "a_27_47": "xdut.a_27_47", "a_193_47": "xdut.a_193_47"})
    print("  the same file with every node it holds reads")
    times, volts = stress.read_waveforms(path, {"CLK": "clk", "a_27_47": "xdut.a_27_47"})
    assert list(times) == [0, 1e-9] and list(volts["a_27_47"]) == [1.8, 0]


def test_a_duty_above_one_fails():
    print("  reading stress_duty_above_one.json")
    with pytest.raises(StressError, match=r"duty 1.2 of X7 lies outside \[0, 1\]"):
        stress.read_duties(CASES / "stress_duty_above_one.json")


# analysis
def test_the_clock_inverters_pmos_by_hand(analysed, extracted):
    _, found = analysed
    device = clock_pmos(netlist.read(extracted, CELL))
    toggle = found["toggle"].of(device.name)
    static = found["static"].of(device.name)
    # CLK spends half of every cycle below VDD/2, and the source sits at VPWR
    print(f"  {device.name}, gate CLK: duty {toggle:.5f} toggling against 0.5 by hand, {static:.5f} static "
          f"against 1 by hand, since CLK is held low")
    assert toggle == pytest.approx(0.5, abs=0.005)
    assert static == pytest.approx(1.0, abs=1e-6)


def test_every_static_duty_is_0_or_1(analysed):
    _, found = analysed
    for device in found["static"].devices:
        print(f"  {device.instance}, gate {device.nets[1]}, w {device.width}: duty {device.duty:.6f}")
        assert min(device.duty, 1 - device.duty) < 1e-3


def test_the_duties_are_written_for_every_pmos(analysed, extracted):
    root, found = analysed
    subcircuit = netlist.read(extracted, CELL)
    pmos = [device.name for device in subcircuit.devices if device.model == shift.PMOS]
    for name, duties in found.items():
        path = stress.duties_path(root, name, CELL)
        print(f"  {name}: {len(duties.devices)} PMOS of {len(subcircuit.devices)} devices in {path.name}, "
              f"run {duties.run}")
        assert stress.read_duties(path) == duties
        assert [device.instance for device in duties.devices] == pmos
        assert duties.run == "a test run" and duties.corner == "tt_100C_1v80"
        assert all(0 <= device.duty <= 1 for device in duties.devices)


def test_q_follows_d_under_toggling(analysed, workloads):
    root, _ = analysed
    workload = workloads["toggle"]
    times, volts = stress.read_waveforms(stress.run_folder(root, "toggle", CELL) / stress.DATA, {"Q": "q"})
    start, end = workload.window()
    inside = (times >= start) & (times <= end)
    low, high = float(volts["Q"][inside].min()), float(volts["Q"][inside].max())
    print(f"  Q spans {low:.3f} to {high:.3f} V over the cycles of the duty")
    assert low < 0.1 * VDD and high > 0.9 * VDD


@pytest.mark.parametrize("cell", [CELL, "sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__dfstp_4"])
def test_each_workload_agrees_with_the_kits_ff_group(kit, cell):
    kit_cell = kit.cell(cell)
    print(f"holding the workloads of {cell} to \"{kit_cell.ff.clocked_on}\"")
    stress.check_against_kit(stress.read_workloads(cell, stress.pins_of(kit_cell)), kit_cell)


@pytest.mark.parametrize("change, message", [
    (("clock = { pin = \"CLK_N\", inactive = 1 }", "clock = { pin = \"CLK_N\", inactive = 0 }"), "rests CLK_N at 0"),
    (("asynchronous = { RESET_B = 1 }\noutputs", "asynchronous = { RESET_B = 0 }\noutputs"), "must hold deasserted"),
])
def test_a_workload_against_the_kits_ff_group_fails(kit, tmp_path, change, message):
    cell = "sky130_fd_sc_hd__dfrtn_1"
    kit_cell = kit.cell(cell)
    text = stress.WORKLOADS.read_text()
    start = text.index(f"[{cell}.static]")
    garbled = text[:start] + text[start:].replace(*change, 1)
    assert garbled != text
    path = tmp_path / "workloads.toml"
    path.write_text(garbled)
    print(f"a static workload of {cell} changed to {change[1]!r}")
    with pytest.raises(StressError, match=message):
        stress.check_against_kit(stress.read_workloads(cell, stress.pins_of(kit_cell), path), kit_cell)


def test_a_workload_on_another_clock_fails(kit):
    kit_cell = kit.cell("sky130_fd_sc_hd__dfrtn_1")
    workloads = stress.read_workloads(CELL, stress.pins_of(kit.cell(CELL)))
    print("dfrtp_1's workloads held to dfrtn_1's ff group")
    with pytest.raises(StressError, match="clocks on CLK"):
        stress.check_against_kit(workloads, kit_cell)
