"""Screen networks."""

import math
from dataclasses import dataclass, field

SIGNAL = "signal"
STRAP = "strap"
VPWR = "VPWR"
VGND = "VGND"


class NetworkError(ValueError):
    """A slice or a network that cannot be built or reduced."""


@dataclass(frozen=True)
class Conductor:
    """One wire of a slice's cross-section.

    A signal has its driver at the near end (the tap) and its far-end load; a strap (VPWR or VGND) is tied to the
    ideal supply at the tap. gap_um is the edge-to-edge spacing to the previous conductor on the same layer, or None
    for the first conductor on its layer. Widths and gaps are drawn values in um, with "min" already resolved.
    """

    name: str
    kind: str
    layer: str
    width_um: float
    gap_um: float | None
    driver: str | None = None
    load_ff: float = 0.0
    switching: bool = False


@dataclass(frozen=True)
class Slice:
    """Parallel signals and the two straps that return their current, all of one length.

    conductors lists each layer's wires from left to right, layer by layer; on the strap layer the VPWR strap is the
    first wire and the VGND strap the last. where names the file and line of the slice for messages.
    """

    name: str
    set: str
    length_um: float
    conductors: tuple
    where: str = ""

    @property
    def signals(self):
        return tuple(conductor for conductor in self.conductors if conductor.kind == SIGNAL)

    @property
    def straps(self):
        return tuple(conductor for conductor in self.conductors if conductor.kind == STRAP)

    @property
    def strap_layer(self):
        return self.straps[0].layer

    @property
    def switching_layers(self):
        """The layers that hold a switching signal, in cross-section order."""
        return tuple(dict.fromkeys(signal.layer for signal in self.signals if signal.switching))

    @property
    def activity(self):
        """The count of signals that switch in the same direction at once."""
        return sum(1 for signal in self.signals if signal.switching)


@dataclass
class Network:
    """A linear RC network whose ground is the ideal supply at the tap (both rails, as for small signals).

    Node indices run over nodes; None in a resistor or capacitor stands for ground. ports maps each driver (by signal
    name) to the node it drives; outputs maps each observed point (a signal's far end, a strap node) to its node.
    Resistances are in ohm and capacitances in F.
    """

    name: str
    nodes: list
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)

    def check(self):
        """Raise NetworkError for an element on an unknown node, a value that is not positive and finite, or a port or
        output that names no node."""
        count = len(self.nodes)
        for kind, elements in (("resistor", self.resistors), ("capacitor", self.capacitors)):
            for a, b, value in elements:
                for node in (a, b):
                    if node is not None and not 0 <= node < count:
                        raise NetworkError(f"{self.name}: {kind} on node {node}, which the network lacks")
                if a == b:
                    raise NetworkError(f"{self.name}: {kind} with both ends on node {a}")
                if not (math.isfinite(value) and value > 0):
                    raise NetworkError(f"{self.name}: {kind} between {a} and {b} has value {value!r}")
        for kind, named in (("port", self.ports), ("output", self.outputs)):
            for name, node in named.items():
                if not 0 <= node < count:
                    raise NetworkError(f"{self.name}: {kind} {name} names node {node}, which the network lacks")
        return self
