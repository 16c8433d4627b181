"""Pi model."""

from dataclasses import dataclass

from ixlo.nets.ladder import Ladder
from ixlo.reduce.moments import admittance_moments


class PiError(ValueError):
    """Moments that no pi model with positive elements can match."""


@dataclass(frozen=True)
class Pi:
    c1: float
    r: float
    c2: float

    @property
    def total(self):
        return self.c1 + self.c2


def pi_model(ladder):
    """Near capacitance C1 (F), resistance R (ohm) and far capacitance C2 (F) matching y1, y2, y3."""
    y1, y2, y3 = admittance_moments(ladder)
    name = getattr(ladder, "name", "ladder")
    if not y1 > 0:
        raise PiError(f"{name}: total capacitance y1 = {y1:.6g} F is not positive")

    # Treat a load with no resistance in front of any capacitance as exactly lumped
    if y2 == 0.0 and y3 == 0.0:
        return Pi(c1=y1, r=0.0, c2=0.0)

    if not y2 < 0:
        raise PiError(f"{name}: y2 = {y2:.6g} must be negative for an RC tree")
    if not y3 > 0:
        raise PiError(f"{name}: y3 = {y3:.6g} must be positive for an RC tree")
    c2 = y2 * y2 / y3
    r = -y3 * y3 / y2 ** 3
    c1 = y1 - c2
    if c1 < 0:
        raise PiError(f"{name}: near capacitance C1 = {c1:.6g} F is negative (y1 {y1:.6g}, C2 {c2:.6g})")
    return Pi(c1=c1, r=r, c2=c2)


def pi_ladder(pi, name="pi"):
    """The pi as a ladder: near node with C1, R, far node with C2; a lumped pi gives one node."""
    if pi.r == 0.0 or pi.c2 == 0.0:
        return lumped_ladder(pi.c1 + pi.c2, name)
    return Ladder(
        nodes=["near", "far"],
        resistors=[(0, 1, pi.r)],
        grounded=[pi.c1, pi.c2],
        sinks={"far": 1},
        segments=[],
        name=name,
    )


def lumped_ladder(capacitance, name="lumped"):
    """A single node carrying the whole capacitance (F)."""
    return Ladder(nodes=["near"], resistors=[], grounded=[capacitance], sinks={"far": 0}, segments=[], name=name)
