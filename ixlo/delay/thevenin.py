"""Thevenin driver."""

import math
from dataclasses import dataclass

import scipy.optimize

DOUBLINGS = 80
ROOT_ITERATIONS = 200
SMALL_RAMP = 1e-6


class TheveninError(ValueError):
    """A driver table point that no ramp source behind a positive resistance reproduces."""


@dataclass(frozen=True)
class Thevenin:
    """Saturated ramp from 0 to Vdd over ramp_ns, starting start_ns after the input's
    threshold crossing, behind rd_ohm; fitted into load_pf."""

    rd_ohm: float
    ramp_ns: float
    start_ns: float
    load_pf: float
    elasticity: float


def _root(function, low, high, scale):
    root, report = scipy.optimize.brentq(
        function, low, high, xtol=scale * 1e-14, rtol=1e-14, maxiter=ROOT_ITERATIONS,
        full_output=True, disp=False,
    )
    if not report.converged:
        raise TheveninError(f"root search on [{low:.6g}, {high:.6g}] did not converge")
    return root


def unit_crossing(fraction, ramp):
    """Crossing time of a unit lag (time constant 1) driven by a unit ramp of that length,
    and its derivative with respect to the ramp length."""
    end_level = 1 + math.expm1(-ramp) / ramp if ramp > 0 else 0.0

    # Crossing while the ramp still rises
    if ramp > 0 and fraction <= end_level:
        target = fraction * ramp
        time = _root(lambda u: u + math.expm1(-u) - target, 0.0, ramp, ramp)
        return time, fraction / -math.expm1(-time)

    # Crossing in the exponential tail
    if ramp == 0:
        return -math.log1p(-fraction), 0.5
    if ramp > 1:
        growth = ramp + math.log1p(-math.exp(-ramp)) - math.log(ramp)
    else:
        growth = math.log(math.expm1(ramp) / ramp)
    if ramp < SMALL_RAMP:
        derivative = 0.5 + ramp / 12
    else:
        derivative = -1 / math.expm1(-ramp) - 1 / ramp
    return growth - math.log1p(-fraction), derivative


def unit_slew(thresholds, ramp):
    """Slew crossing interval of a unit lag and its derivative with respect to the ramp length."""
    early, early_rate = unit_crossing(thresholds.early, ramp)
    late, late_rate = unit_crossing(thresholds.late, ramp)
    return late - early, late_rate - early_rate


def slew_elasticity(thresholds, ramp):
    """d ln(slew) / d ln(load) of the source into a lumped load, for a ramp of that many time constants."""
    slew, rate = unit_slew(thresholds, ramp)
    return 1 - ramp * rate / slew


def fit(delay_ns, slew_ns, slew_slope, load_pf, thresholds):
    """Ramp source behind Rd that reproduces the table's delay and transition into load_pf.

    The third condition is the table's transition slope with load (slew_slope, ns/pF) at
    that point: the fitted source, unchanged, must give the same slope into a lumped load.
    """
    if not (math.isfinite(load_pf) and load_pf > 0):
        raise TheveninError(f"load {load_pf!r} pF must be positive")
    if not (math.isfinite(slew_ns) and slew_ns > 0):
        raise TheveninError(f"table transition {slew_ns!r} ns must be positive")
    elasticity = load_pf * slew_slope / slew_ns
    if not 0 < elasticity < 1:
        raise TheveninError(
            f"transition {slew_ns:.6g} ns with slope {slew_slope:.6g} ns/pF at {load_pf:.6g} pF gives "
            f"d ln(slew)/d ln(load) = {elasticity:.6g}; a ramp behind a positive resistance needs it in (0, 1)"
        )

    # Bracket the ramp length in time constants
    high = 1.0
    for _ in range(DOUBLINGS):
        if slew_elasticity(thresholds, high) < elasticity:
            break
        high *= 2
    else:
        raise TheveninError(f"no ramp length gives slew elasticity {elasticity:.6g}")
    ramp = _root(lambda a: slew_elasticity(thresholds, a) - elasticity, 0.0, high, high)

    # Scale to the table's transition and anchor at the table's delay
    slew_units, _ = unit_slew(thresholds, ramp)
    time_constant = thresholds.derate * slew_ns / slew_units
    middle, _ = unit_crossing(thresholds.mid, ramp)
    return Thevenin(
        rd_ohm=time_constant / load_pf * 1e3,
        ramp_ns=ramp * time_constant,
        start_ns=delay_ns - middle * time_constant,
        load_pf=load_pf,
        elasticity=elasticity,
    )
