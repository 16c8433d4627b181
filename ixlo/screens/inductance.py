"""Inductance screen."""

import math
from dataclasses import dataclass

from ixlo.kit import KitError, metal, resistance_scale

# Speed of light in vacuum (m/s)
C0 = 299792458.0
M_PER_UM = 1e-6


class InductanceError(ValueError):
    """A line whose inductance or flag cannot be found."""


@dataclass(frozen=True)
class Line:
    """Per-length values of a uniform line (SI units: ohm/m, F/m, H/m) and its relative permittivity."""

    resistance: float
    capacitance: float
    inductance: float
    permittivity: float

    @property
    def flight(self):
        """sqrt(LC), the flight time per unit length (s/m)."""
        return math.sqrt(self.inductance * self.capacitance)

    @property
    def impedance(self):
        """sqrt(L/C), the lossless line impedance (ohm)."""
        return math.sqrt(self.inductance / self.capacitance)


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise InductanceError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def line_of(layer, width_um, corner, coupling_f_per_um=0.0):
    """The line of a wire of that width on that layer at the corner.

    C is the capacitance per unit length to every quiet conductor: ground area and fringe, and coupling_f_per_um of
    sidewall to quiet neighbours and straps. L follows from the lossless-line relation L = er / (c0^2 C), with er the
    tech file's dielectric constant of the layer (area capacitance times height over the permittivity of free space).
    R is the sheet resistance scaled to the corner over the width.
    """
    try:
        kit = metal(layer)
    except (KitError, KeyError, ValueError) as error:
        raise InductanceError(f"layer {layer!r}: {error}") from None
    width = positive(width_um, f"width of the {layer} line (um)")
    if isinstance(coupling_f_per_um, bool) or not (math.isfinite(coupling_f_per_um) and coupling_f_per_um >= 0):
        raise InductanceError(f"sidewall capacitance {coupling_f_per_um!r} F/um must not be negative")
    capacitance = (kit.area_cap * width + 2 * kit.fringe_cap + coupling_f_per_um) / M_PER_UM
    resistance = kit.sheet_res * resistance_scale(layer, corner.temp) / width / M_PER_UM
    permittivity = positive(kit.dielectric_constant, f"dielectric constant of {layer}")
    return Line(resistance, positive(capacitance, f"capacitance of the {layer} line"),
                permittivity / (C0 * C0 * capacitance), permittivity)


def bounds(transition_s, line):
    """The two-sided length inequality: tr / (2 sqrt(LC)) < l < (2 / R) sqrt(L / C), as (lower, upper) in m."""
    transition = positive(transition_s, "transition (s)")
    return transition / (2 * line.flight), 2 / line.resistance * line.impedance


def flagged(length_m, transition_s, line):
    """True where the line's length lies strictly between the two bounds, so that its inductance matters."""
    lower, upper = bounds(transition_s, line)
    return lower < positive(length_m, "length (m)") < upper


def slope_margin(transition_s, total_capacitance_f, line):
    """The driver's transition slope (its transition over the net's whole capacitance, in ohm) over twice the line
    impedance. The lower bound lies past the line's own length wherever this exceeds 1, for a net whose capacitance is
    the line's, so it is the factor by which an unflagged net misses."""
    slope = positive(transition_s, "transition (s)") / positive(total_capacitance_f, "net capacitance (F)")
    return slope / (2 * line.impedance)
