"""Flip-flop behaviour from the ff group"""

from dataclasses import dataclass

from .logic import Function

BOTH_ASSERTED = {"L": 0, "H": 1}


class FlopError(ValueError):
    pass


@dataclass
class Flop:
    """The ff group of one cell, as Liberty states it."""

    variable: str
    variable_inverted: str
    clocked_on: Function
    next_state: Function
    clear: Function | None = None
    preset: Function | None = None
    clear_preset_var1: str | None = None

    @classmethod
    def from_group(cls, variables, attributes):
        def function(name):
            text = attributes.get(name)
            return Function(text) if text else None

        for name in ("clocked_on", "next_state"):
            if not attributes.get(name):
                raise FlopError(f"ff group has no {name}")
        return cls(
            variable=variables[0],
            variable_inverted=variables[1],
            clocked_on=function("clocked_on"),
            next_state=function("next_state"),
            clear=function("clear"),
            preset=function("preset"),
            clear_preset_var1=attributes.get("clear_preset_var1"),
        )

    def clock_pins(self):
        return self.clocked_on.pins()

    def asynchronous_pins(self):
        pins = []
        for function in (self.clear, self.preset):
            if function:
                pins += [pin for pin in function.pins() if pin not in pins]
        return pins

    def forced(self, levels):
        """The state that the asynchronous pins force, or None."""
        clear = self.clear(levels) if self.clear else 0
        preset = self.preset(levels) if self.preset else 0
        if clear and preset:
            if self.clear_preset_var1 not in BOTH_ASSERTED:
                raise FlopError(f"clear and preset together give {self.clear_preset_var1!r}")
            return BOTH_ASSERTED[self.clear_preset_var1]
        if clear:
            return 0
        if preset:
            return 1
        return None

    def run(self, levels, state, events):
        """Apply pin changes in order and return the final levels and state."""
        levels = dict(levels)
        forced = self.forced(levels)
        if forced is not None and forced != state:
            raise FlopError(f"state {state} cannot stand with {levels}")
        for pin, level in events:
            clock_before = self.clocked_on(levels)
            sample = self.next_state(levels)
            levels[pin] = level
            forced = self.forced(levels)
            if forced is not None:
                state = forced
            elif self.clocked_on(levels) and not clock_before:
                state = sample
        return levels, state

    def output(self, function, state):
        """Value of an output pin whose function names the state variables."""
        return Function(function)({self.variable: state, self.variable_inverted: 1 - state})
