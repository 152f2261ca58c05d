"""Trial scripts: stimulus and output measures"""

import re
from dataclasses import dataclass

from . import spice
from .plan import PREAMBLE_RAMP, preamble

TIME_OF_PLACE = {"anchor": "anchor", "before": "t_before", "after": "t_after"}
OFFSET_OF_PLACE = {"anchor": "0", "before": "(0 - skew)", "after": "skew"}
RAMP_OF_SLEW = {"related": "ramp_related", "constrained": "ramp_constrained"}
PREAMBLE_STEP = 5e-12
NODE = re.compile(r"^\.ic v\((\S+)\) = (\S+)\s*$")


@dataclass
class Thresholds:
    """Library thresholds as fractions of the swing."""

    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    slew_lower_rise: float = 0.2
    slew_upper_rise: float = 0.8
    slew_lower_fall: float = 0.2
    slew_upper_fall: float = 0.8
    slew_derate: float = 1.0


def pin_source(pin):
    return f"v{pin.lower()}"


def pin_vector(pin):
    return f"pwl_{pin.lower()}"


def vector_lines(pin, points):
    vector = pin_vector(pin)
    lines = [f"let {vector} = vector({2 * len(points)})"]
    for index, (time, value) in enumerate(points):
        lines.append(f"let {vector}[{2 * index}] = {time}")
        lines.append(f"let {vector}[{2 * index + 1}] = {value}")
    lines.append(f"alter @{pin_source(pin)}[pwl] = {vector}")
    return lines


def preamble_points(pin, start, moves, vdd):
    """PWL points of one pin through a preamble, and the level where it ends."""
    level = start[pin]
    points = [("0", spice.number(level * vdd))]
    for time, moved, new in moves:
        if moved != pin:
            continue
        points.append((spice.number(time - PREAMBLE_RAMP / 2), spice.number(level * vdd)))
        points.append((spice.number(time + PREAMBLE_RAMP / 2), spice.number(new * vdd)))
        level = new
    return points, level


def preamble_lines(cell, state, vdd):
    """PWL vectors of the slow edges that bring the cell into a state."""
    start, moves, ready = preamble(cell, state)
    lines = []
    for pin in cell.inputs:
        lines += vector_lines(pin, preamble_points(pin, start, moves, vdd)[0])
    return "\n".join(lines), ready


def stimulus_lines(cell, arc, state, vdd, lead_in=None):
    """PWL vectors of one trial: the state's levels, then the test edges.

    lead_in, a preamble's start levels and moves, runs that preamble first.
    """
    levels = dict(state.levels)
    lines = []
    for pin in cell.inputs:
        if lead_in:
            points, level = preamble_points(pin, *lead_in, vdd)
        else:
            level = levels[pin]
            points = [("0", spice.number(level * vdd))]
        previous_end = None
        for event in arc.events:
            if event.pin != pin:
                continue
            centre = TIME_OF_PLACE[event.place]
            ramp = RAMP_OF_SLEW[event.slew]
            begin = f"{centre} - {ramp} / 2"
            if previous_end is not None:
                # A pulse at its ramp floor has no flat top; keep the PWL times increasing
                begin = spice.largest_of([begin, f"{previous_end} + 1e-15"])
            end = f"{centre} + {ramp} / 2"
            points.append((begin, spice.number(level * vdd)))
            points.append((end, spice.number(event.level * vdd)))
            previous_end = f"({end})"
            level = event.level
        lines += vector_lines(pin, points)
    return "\n".join(lines)


def layout_lines(arc):
    """How far the test edges reach before and after the anchor, for any skew."""
    lead = [f"{RAMP_OF_SLEW[event.slew]} / 2 - {OFFSET_OF_PLACE[event.place]}" for event in arc.events]
    tail = [f"{OFFSET_OF_PLACE[event.place]} + {RAMP_OF_SLEW[event.slew]} / 2" for event in arc.events]
    return f"let lead = {spice.largest_of(lead)}\nlet tail = {spice.largest_of(tail)}"


def output_levels(state, vdd):
    return spice.number(state.start * vdd), spice.number(state.expected * vdd)


def measure_lines(arc, state, thresholds, vdd, with_slew):
    start_level, expected_level = output_levels(state, vdd)
    if state.criterion == "hold":
        return spice.render(spice.template("hold.meas"), output=arc.output, start_level=start_level)
    rising = state.expected > state.start
    middle = (thresholds.output_rise if rising else thresholds.output_fall) * vdd
    slew = ""
    if with_slew:
        low = (thresholds.slew_lower_rise if rising else thresholds.slew_lower_fall) * vdd
        high = (thresholds.slew_upper_rise if rising else thresholds.slew_upper_fall) * vdd
        slew = spice.render(spice.template("slew.meas"), output=arc.output, low=spice.number(low),
                            high=spice.number(high), direction="rise" if rising else "fall",
                            derate=spice.number(thresholds.slew_derate)).rstrip("\n")
    if rising:
        reached = f"vecmax(v({arc.output}) * after)"
    else:
        reached = f"vecmin(v({arc.output}) + {spice.number(vdd)} * (1 - after))"
    return spice.render(spice.template("switch.meas"), output=arc.output, reached=reached,
                        beyond="gt" if rising else "lt", middle=spice.number(middle),
                        direction="rise" if rising else "fall", slew=slew)


def trial_script(cell, arc, state, thresholds, vdd, with_slew=False, with_preamble=False):
    """One trial from the state's start lines, or, with_preamble, from the forced start
    of its preamble, which then runs inside every trial."""
    start_level, expected_level = output_levels(state, vdd)
    lead_in = None
    ready = ""
    if with_preamble:
        start, moves, at = preamble(cell, state)
        lead_in = (start, moves)
        ready = f"let t_ready = {spice.number(at)}"
    return spice.render(
        spice.template("trial"),
        arc=arc.name,
        state=state.label(),
        ready=ready,
        layout=layout_lines(arc),
        stimulus=stimulus_lines(cell, arc, state, vdd, lead_in),
        output=arc.output,
        start_level=start_level,
        expected_level=expected_level,
        measures=measure_lines(arc, state, thresholds, vdd, with_slew),
    )


def preamble_script(cell, state, output, vdd, nodes):
    stimulus, ready = preamble_lines(cell, state, vdd)
    return spice.render(
        spice.template("preamble"),
        state=state.label(),
        stimulus=stimulus,
        step=spice.number(PREAMBLE_STEP),
        ready=spice.number(ready),
        output=output,
        start_level=spice.number(state.start * vdd),
        nodes=nodes,
    )


def start_lines(text, output, history):
    """Lines that start a trial in a state, from the node voltages that wrnodev wrote.

    A parked state gets .nodeset lines, which only guide ngspice to the state's
    operating point. A clocked state gets .ic lines, which ngspice holds while it
    finds the operating point and then releases, so that every node of the cell
    starts at the preamble's voltage and every device agrees with it.
    """
    keyword = {"parked": ".nodeset", "clocked": ".ic"}.get(history)
    if keyword is None:
        raise ValueError(f"no history named {history}")
    lines = []
    for line in text.splitlines():
        match = NODE.match(line)
        if not match:
            continue
        node, value = match.groups()
        if node.startswith("xdut.") or node == output.lower():
            lines.append(f"{keyword} v({node})={value}")
    if not lines:
        raise ValueError("the node file holds no node of the cell")
    return "\n".join(lines)
