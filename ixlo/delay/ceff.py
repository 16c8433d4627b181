"""Effective capacitance."""

import math
from dataclasses import dataclass

from ixlo.cells.table import lookup
from ixlo.corners import corner
from ixlo.delay import farend
from ixlo.delay.edges import Thresholds, check_edge
from ixlo.delay.thevenin import Thevenin, TheveninError, fit
from ixlo.reduce.pi import Pi, pi_model

MAX_ITERATIONS = 30
TOLERANCE = 1e-3

# Half-width of the secant that gives the transition slope, as a share of Ceff. A secant keeps the slope, and so Rd,
# continuous where Ceff crosses a grid line of the table.
SECANT = 0.1
PF_PER_F = 1e12
KOHM_PER_OHM = 1e-3

TABLES = {
    "rise": ("cell_rise", "rise_transition"),
    "fall": ("cell_fall", "fall_transition"),
}


class DelayError(ValueError):
    """A net whose delay cannot be found from its driver's tables."""


@dataclass
class NetResult:
    """Delay and slew of one net through one driver arc; None throughout when Ceff did not converge."""

    ceff_pf: float | None
    driver_delay_ns: float | None
    driver_slew_ns: float | None
    far_end: dict | None
    iterations: int
    converged: bool
    pi: Pi
    thevenin: Thevenin | None
    cell: str
    corner: str
    arc: str
    output_edge: str
    input_edge: str | None
    driver_pin_ns: float | None = None
    prima_order: int | None = None


def input_edge(arc, output_edge):
    """Input edge that causes the output edge; None for a non-unate arc."""
    sense = arc["timing_sense"]
    if sense == "positive_unate":
        return output_edge
    if sense == "negative_unate":
        return "fall" if output_edge == "rise" else "rise"
    if sense == "non_unate":
        return None
    raise DelayError(f"arc {arc['related_pin']}->{arc['pin']}: unknown timing_sense {sense!r}")


def ceff_from_ramp(c1_pf, r_kohm, c2_pf, ramp_ns, level, vdd):
    """Ceff (pF) from the charge a 0-to-Vdd ramp of ramp_ns delivers into the pi up to the level crossing."""
    crossing = level * ramp_ns
    near = c1_pf * level * vdd

    # Charge C2 through R with the RC ramp response
    time_constant = r_kohm * c2_pf
    if time_constant == 0:
        far = c2_pf * level * vdd
    else:
        x = crossing / time_constant
        far = c2_pf * vdd / ramp_ns * (crossing + time_constant * math.expm1(-x))
    return (near + far) / (level * vdd)


def secant_slope(arc, name, input_slew_ns, load_pf, where):
    """Transition slope with load (ns/pF) over +-10% of the load, one-sided at the ends of the table."""
    index = arc["index_2"]
    low, high = max(load_pf * (1 - SECANT), index[0]), min(load_pf * (1 + SECANT), index[-1])
    if not high > low:
        raise DelayError(f"{where} {name}: no secant around {load_pf:.6g} pF inside the table")
    values = [lookup(arc["index_1"], index, arc[name], input_slew_ns, load, name=f"{where} {name}") for load in (low, high)]
    return (values[1] - values[0]) / (high - low)


def settled(previous, current):
    """True when Ceff moved by less than the relative tolerance."""
    return abs(current - previous) < TOLERANCE * abs(previous)


def analyze(ladder, char, arc_index, output_edge, input_slew_ns, header):
    """Ceff, driver delay and slew, and far-end delay and slew of a net driven by one arc."""
    check_edge(output_edge)
    arc = char["arcs"][arc_index]
    label = f"{arc['related_pin']}->{arc['pin']}" + (f" when {arc['when']}" if arc.get("when") else "")
    where = f"{char['cell']} {char['corner']} {label}"
    thresholds = Thresholds.from_header(header, output_edge)
    vdd = corner(char["corner"]).vdd
    pi = pi_model(ladder)
    delay_table, slew_table = TABLES[output_edge]
    c1, c2 = pi.c1 * PF_PER_F, pi.c2 * PF_PER_F
    r = pi.r * KOHM_PER_OHM

    def table(name, load):
        value = lookup(arc["index_1"], arc["index_2"], arc[name], input_slew_ns, load, name=f"{where} {name}")
        if name == slew_table and not value > 0:
            raise DelayError(f"{where} {name}: transition {value!r} ns at {load:.6g} pF is not positive")
        return value

    result = NetResult(
        ceff_pf=None, driver_delay_ns=None, driver_slew_ns=None, far_end=None, iterations=0, converged=False,
        pi=pi, thevenin=None, cell=char["cell"], corner=char["corner"], arc=label, output_edge=output_edge,
        input_edge=input_edge(arc, output_edge),
    )

    # Iterate Ceff on the driver's transition table
    ceff = c1 + c2
    for iteration in range(1, MAX_ITERATIONS + 1):
        ramp = thresholds.ramp_time(table(slew_table, ceff))
        updated = ceff_from_ramp(c1, r, c2, ramp, thresholds.mid, vdd)
        result.iterations = iteration
        done = settled(ceff, updated)
        ceff = updated
        if done:
            break
    else:
        return result

    # Read the driver at the converged Ceff
    delay = table(delay_table, ceff)
    slew = table(slew_table, ceff)
    slope = secant_slope(arc, slew_table, input_slew_ns, ceff, where)
    try:
        driver = fit(delay, slew, slope, ceff, thresholds)
    except TheveninError as error:
        raise DelayError(f"{where}: Thevenin fit at {ceff:.6g} pF: {error}") from None

    # Drive the pi for the pin and the PRIMA model for the sinks
    pin, sinks, order = farend.far_end(ladder, pi, driver, thresholds, delay)

    result.converged = True
    result.ceff_pf = ceff
    result.driver_delay_ns = delay
    result.driver_slew_ns = pin.slew(thresholds)
    result.far_end = sinks
    result.thevenin = driver
    result.driver_pin_ns = pin.mid
    result.prima_order = order
    return result
