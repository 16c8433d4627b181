"""Driver cells."""

import re
from dataclasses import dataclass
from itertools import product

from ixlo.paths import BUILD

LIBRARY = "sky130_fd_sc_hd"
ROUTE_TIMING_TYPES = ("combinational", "three_state_enable")

# Arcs whose timing tables miss ngspice at both corners, by cell, related pin, pin and timing type, with the key of
# their row on signoff/pending. The Liberty writer leaves their timing groups out, and no route may name them.
WITHHELD_ARCS = {("ebufn_2", "TE_B", "Z", "three_state_enable"): "withheld:ebufn_2:TE_B_Z_three_state_enable"}


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str
    side_inputs: tuple = ()
    timing_type: str = "combinational"
    when: str | None = None

    def output_rises_with_input(self):
        if self.timing_sense == "positive_unate":
            return True
        if self.timing_sense == "negative_unate":
            return False
        raise ValueError(f"arc {self.related_pin}->{self.pin}: timing sense {self.timing_sense!r} is not unate")


@dataclass(frozen=True)
class Driver:
    name: str
    inputs: tuple
    outputs: tuple
    arcs: tuple
    three_state: tuple = ()

    @property
    def full_name(self):
        return f"{LIBRARY}__{self.name}"

    @property
    def netlist(self):
        return BUILD / "extract" / f"{self.full_name}.spice"

    def functions(self):
        return dict(self.outputs)

    def input_states(self):
        """Every input combination as (Liberty when string, {pin: level})."""
        states = []
        for levels in product((1, 0), repeat=len(self.inputs)):
            when = "&".join(pin if level else f"!{pin}" for pin, level in zip(self.inputs, levels))
            states.append((when, dict(zip(self.inputs, levels))))
        return states

    def starts_disabled(self, arc):
        """True for an arc whose input turns a three-state output on, so that the output leaves its driven-off state."""
        enable = dict(self.three_state).get(arc.pin)
        if enable is None:
            return False
        levels = dict(arc.side_inputs)
        return evaluate(enable, dict(levels, **{arc.related_pin: 0})) != evaluate(enable, dict(levels, **{arc.related_pin: 1}))

    def enabled_level(self, related_pin, pin, side):
        """The level of related_pin at which a three-state output is driven, with the other inputs at side; 0 for an
        output that is never off."""
        disabled = dict(self.three_state).get(pin)
        if disabled is None:
            return 0
        for level in (0, 1):
            if not evaluate(disabled, dict(side, **{related_pin: level})):
                return level
        raise ValueError(f"{self.name}: output {pin} is disabled at both levels of {related_pin}")

    def output_edges(self, arc):
        """The output edges that an arc times on a route: both, or the driven edge alone for an enable arc."""
        if not self.starts_disabled(arc):
            return ("rise", "fall")
        levels = dict(arc.side_inputs)
        on = self.enabled_level(arc.related_pin, arc.pin, levels)
        driven = evaluate(self.functions()[arc.pin], dict(levels, **{arc.related_pin: on}))
        return ("rise",) if driven else ("fall",)

    def output_rises(self, arc):
        """Whether the output of the arc moves up when its input rises under the arc's side state.

        A three-state arc takes the edge that enables the output, on which the
        output moves to the function's value. It counts as rising with the input
        where a rising input enables a high output or a falling input a low one.
        """
        where = f"{self.name} arc {arc.related_pin}->{arc.pin} when {arc.when}"
        levels = dict(arc.side_inputs)
        missing = set(self.inputs) - set(levels) - {arc.related_pin}
        if missing:
            raise ValueError(f"{where}: side inputs {', '.join(sorted(missing))} have no level")
        low = dict(levels, **{arc.related_pin: 0})
        high = dict(levels, **{arc.related_pin: 1})
        function = self.functions()[arc.pin]

        # Enabling edge of a three-state output
        enable = dict(self.three_state).get(arc.pin)
        if enable is not None:
            off_low, off_high = evaluate(enable, low), evaluate(enable, high)
            if off_low and off_high:
                raise ValueError(f"{where}: the output is disabled at both input levels")
            if off_low != off_high:
                driven = evaluate(function, high if off_low else low)
                return bool(driven) if off_low else not driven

        # Ordinary arc
        before, after = evaluate(function, low), evaluate(function, high)
        if before == after:
            raise ValueError(f"{where}: the output does not follow the input ({function} is {before} at both levels)")
        return after > before


# Liberty boolean functions

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


def _tokens(expression):
    tokens = []
    position = 0
    text = expression.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"function {expression!r}: cannot read {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return tokens


def evaluate(expression, levels):
    """Value (0 or 1) of a Liberty function of !, ^, &, | and parentheses at the given pin levels.

    Inversion binds first, then XOR, then AND, then OR, as in Liberty.
    """
    tokens = _tokens(expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected is not None and token != expected):
            raise ValueError(f"function {expression!r}: expected {expected or 'an operand'} at token {position + 1}")
        position += 1
        return token

    def operand():
        token = take()
        if token == "!":
            return 1 - operand()
        if token == "(":
            value = either()
            take(")")
            return value
        if token in ("0", "1"):
            return int(token)
        if token in "&|^)":
            raise ValueError(f"function {expression!r}: operator {token} where an operand belongs")
        if token not in levels:
            raise ValueError(f"function {expression!r}: pin {token} has no level")
        return 1 if levels[token] else 0

    def exclusive():
        value = operand()
        while peek() == "^":
            take()
            value ^= operand()
        return value

    def both():
        value = exclusive()
        while peek() == "&":
            take()
            value &= exclusive()
        return value

    def either():
        value = both()
        while peek() == "|":
            take()
            value |= both()
        return value

    if not tokens:
        raise ValueError("empty function")
    result = either()
    if position != len(tokens):
        raise ValueError(f"function {expression!r}: unexpected {tokens[position]!r} at token {position + 1}")
    return result


def _three_state_arcs(enable, data, output):
    """Enable and disable arcs of a low-active enable pin, with the data input held at each level."""
    arcs = []
    for kind, sense in (("three_state_enable", "negative_unate"), ("three_state_disable", "positive_unate")):
        for level, when in ((1, data), (0, f"!{data}")):
            arcs.append(Arc(enable, output, sense, ((data, level),), kind, when))
    return tuple(arcs)


# Drivers whose timing tables CI characterises afresh; every other driver is timed on the committed Liberty
SAMPLE = ("inv_2", "buf_8")

DRIVERS = {
    "inv_2": Driver("inv_2", ("A",), (("Y", "!A"),), (Arc("A", "Y", "negative_unate"),)),
    "buf_8": Driver("buf_8", ("A",), (("X", "A"),), (Arc("A", "X", "positive_unate"),)),
    "clkbuf_4": Driver("clkbuf_4", ("A",), (("X", "A"),), (Arc("A", "X", "positive_unate"),)),
    "nand3_1": Driver("nand3_1", ("A", "B", "C"), (("Y", "(!A) | (!B) | (!C)"),), (
        Arc("A", "Y", "negative_unate", (("B", 1), ("C", 1))),
        Arc("B", "Y", "negative_unate", (("A", 1), ("C", 1))),
        Arc("C", "Y", "negative_unate", (("A", 1), ("B", 1))),
    )),
    "mux2i_2": Driver("mux2i_2", ("A0", "A1", "S"), (("Y", "(!A0&!S) | (!A1&S)"),), (
        Arc("A0", "Y", "negative_unate", (("A1", 0), ("S", 0)), when="!A1&!S"),
        Arc("A0", "Y", "negative_unate", (("A1", 1), ("S", 0)), when="A1&!S"),
        Arc("A1", "Y", "negative_unate", (("A0", 0), ("S", 1)), when="!A0&S"),
        Arc("A1", "Y", "negative_unate", (("A0", 1), ("S", 1)), when="A0&S"),
        Arc("S", "Y", "non_unate", (("A0", 1), ("A1", 0)), when="A0&!A1"),
        Arc("S", "Y", "non_unate", (("A0", 0), ("A1", 1)), when="!A0&A1"),
    )),
    "ebufn_2": Driver("ebufn_2", ("A", "TE_B"), (("Z", "(A)"),), (
        Arc("A", "Z", "positive_unate", (("TE_B", 0),)),
        *_three_state_arcs("TE_B", "A", "Z"),
    ), three_state=(("Z", "(TE_B)"),)),
}


def arc_label(arc):
    return f"{arc.related_pin}->{arc.pin}" + (f" when {arc.when}" if arc.when else "")


def route_arc(cell, input_pin=None, when=None):
    """The arc of a driver that a route names by its input pin and, where the pin has several side states, its when;
    the driver's first arc where the route names neither.

    Combinational and three_state_enable arcs can drive a route. A disable arc cannot, because a disabled driver leaves
    the route floating, so an input pin with both is taken to name its enable arc.
    """
    data = driver(cell)
    if input_pin is None:
        if when is not None:
            raise ValueError(f"{data.name}: when {when!r} is given without an input pin")
        return data.arcs[0]
    if input_pin not in data.inputs:
        owners = [other.name for other in DRIVERS.values() if input_pin in other.inputs]
        elsewhere = f"; {input_pin} is an input of {', '.join(owners)}" if owners else ""
        raise ValueError(f"{data.name} has no input pin {input_pin!r} (its inputs are {', '.join(data.inputs)}){elsewhere}")
    arcs = pin_route_arcs(data, input_pin)
    states = [arc.when for arc in arcs]

    # Take the one arc of a pin without side states
    if when is None:
        if len(arcs) > 1:
            raise ValueError(f"{data.name} input {input_pin} has arcs when {' and when '.join(states)}; name one with when")
        return arcs[0]
    wanted = "".join(when.split())
    if all(state is None for state in states):
        raise ValueError(f"{data.name} input {input_pin} has no when states, so when {when!r} names no arc")
    for arc in arcs:
        if arc.when == wanted:
            return arc
    raise ValueError(f"{data.name} input {input_pin} has no arc when {when!r}; its arcs run when {' and when '.join(states)}")


def withheld_key(cell, related_pin, pin, timing_type):
    """The pending key of a withheld arc of a driver (short or full name), None for an arc that is written."""
    return WITHHELD_ARCS.get((cell.removeprefix(f"{LIBRARY}__"), related_pin, pin, timing_type))


def pin_route_arcs(data, input_pin):
    """The arcs of a driver's input pin that can drive a route."""
    return [arc for arc in data.arcs if arc.related_pin == input_pin and arc.timing_type in ROUTE_TIMING_TYPES]


def written_route_arc(cell, input_pin=None, when=None):
    """The arc of route_arc, refused where it is withheld from the Liberty. A pin whose every route arc is withheld is
    refused before its when is asked for."""
    data = driver(cell)
    of_pin = pin_route_arcs(data, input_pin)
    if of_pin and all(withheld_key(cell, arc.related_pin, arc.pin, arc.timing_type) for arc in of_pin):
        chosen = of_pin[0]
    else:
        chosen = route_arc(cell, input_pin, when)
    key = withheld_key(cell, chosen.related_pin, chosen.pin, chosen.timing_type)
    if key is None:
        return chosen
    raise ValueError(f"{data.name} {chosen.related_pin}->{chosen.pin} ({chosen.timing_type}) is withheld from the "
                     f"Liberty, because its tables miss ngspice (signoff/pending, {key}), so no route can be timed "
                     "through it")


def driver(name):
    """The driver of that short or full name; an unknown cell is an error."""
    short = name.removeprefix(f"{LIBRARY}__")
    try:
        return DRIVERS[short]
    except KeyError:
        raise ValueError(f"no driver data for cell {name!r}; Ixlo has {', '.join(DRIVERS)}") from None
