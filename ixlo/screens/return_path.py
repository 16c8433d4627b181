"""Return-path screen."""

from fractions import Fraction
from typing import NamedTuple

from ixlo.kit import metal, resistance_scale
from ixlo.screens.network import NetworkError


class TwoX(NamedTuple):
    ratio: Fraction
    passes: bool


def exact(value):
    """The rational number that a float's shortest decimal text spells."""
    return Fraction(repr(float(value)))


def conductance(conductor, corner):
    """A wire's conductance per unit length (width over corner-scaled sheet resistance), exactly."""
    sheet = exact(metal(conductor.layer).sheet_res) * exact(resistance_scale(conductor.layer, corner.temp))
    return exact(conductor.width_um) / sheet


def two_x(slice, corner):
    """The 2X rule: the return conductance over the activity, over the smallest signal conductance, and whether that
    ratio is at least 1.

    Every input (widths, sheet resistances, corner scales) is turned into the rational number that its decimal text
    spells, and the ratio takes only sums, products and quotients of those, so no step rounds. A slice written at a
    ratio of exactly 1.02, 0.98 or 1 lands on that value. Binary floating point can miss it by a unit in the last place
    either way (straps of 0.4 um and 0.8 um over four 0.3 um signals give 1.0000000000000002), which would decide a
    slice at the limit by rounding.
    """
    if slice.activity == 0:
        raise NetworkError(f"{slice.where}: no switching signal, so the 2X rule has no activity to divide by")
    returned = sum(conductance(strap, corner) for strap in slice.straps)
    weakest = min(conductance(signal, corner) for signal in slice.signals)
    ratio = returned / slice.activity / weakest
    return TwoX(ratio, ratio >= 1)
