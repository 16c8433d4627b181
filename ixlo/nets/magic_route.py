"""Magic netlist of a drawn route."""

from dataclasses import dataclass


class MagicRouteError(ValueError):
    """A Magic netlist of a drawn route that cannot be read as one path from driver to receiver."""


@dataclass(frozen=True)
class Run:
    """One resistor of the route net in Magic's netlist, with the nodes in order from the driver.

    layer is the metal of a straight run (met1 to met4), or the cut of a contact or via (mcon, via, via2, via3), whose
    length_um is 0.
    """

    name: str
    near: str
    far: str
    ohms: float
    layer: str
    length_um: float


@dataclass(frozen=True)
class MagicRoute:
    """The route net of one drawn route at Magic's nominal values.

    runs form one path from near (the driver's output pin) to far (the receiver's input pin). grounded holds every
    capacitance of the route net in F, by node, with coupling to the other nets of the layout taken to ground.
    The far-end load of the route description is not in it.
    """

    route: str
    source: str
    near: str
    far: str
    runs: tuple
    grounded: dict

    @property
    def total_ohms(self):
        return sum(run.ohms for run in self.runs)

    @property
    def total_farads(self):
        return sum(self.grounded.values())
