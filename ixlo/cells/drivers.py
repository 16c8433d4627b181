"""Driver cells."""

from dataclasses import dataclass
from itertools import product

from ixlo.paths import BUILD

LIBRARY = "sky130_fd_sc_hd"
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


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


DRIVERS = {
    "inv_2": Driver("inv_2", ("A",), (("Y", "!A"),), (Arc("A", "Y", "negative_unate"),)),
    "buf_8": Driver("buf_8", ("A",), (("X", "A"),), (Arc("A", "X", "positive_unate"),)),
}


def driver(name):
    """The driver of that short or full name; an unknown cell is an error."""
    short = name.removeprefix(f"{LIBRARY}__")
    try:
        return DRIVERS[short]
    except KeyError:
        raise ValueError(f"no driver data for cell {name!r}; Ixlo has {', '.join(DRIVERS)}") from None
