"""Current-source driver."""

import math
from dataclasses import dataclass
from operator import mul

import scipy.optimize

from ixlo.cells.drivers import driver
from ixlo.cells.stages import find_stage_arc, load_stages, stage_table
from ixlo.cells.table import OutsideTable

STEP_VOLTS = 0.016
MAX_STEPS = 20000
NEWTON_ITERATIONS = 20
NEWTON_VOLTS = 1e-7
FIRST_STEPS = 50
GROWTH = 2.0
STEP_GRID = 8
SHORTEST_STEP_NS = 1e-6
ROOT_ITERATIONS = 200
STRUCTURES = ("one_stage", "two_stage", "three_axis")


class IntegrationError(ValueError):
    """A net whose driver waveform cannot be integrated; it gets no number."""


@dataclass(frozen=True)
class Stages:
    """The stages of one arc at one corner; tables in V and mA, capacitances in pF.

    output_stage is indexed (vin, vout), (vint, vout) or (vin, vint, vout) by structure; stage_1 is (vin, vint).
    Each table has value_and_gradient(*volts) -> (mA, partial derivatives in mA/V).
    """

    structure: str
    output_stage: object
    stage_1: object | None
    output_pf: float
    internal_pf: float
    input_output_pf: float
    input_internal_pf: float
    internal_output_pf: float
    output_rises: bool
    vdd: float
    axis_ends: tuple
    label: str
    starts_disabled: bool = False

    def __post_init__(self):
        if self.structure not in STRUCTURES:
            raise IntegrationError(f"{self.label}: unknown stage structure {self.structure!r}")
        if (self.stage_1 is None) != (self.structure == "one_stage"):
            raise IntegrationError(f"{self.label}: a {self.structure} arc {'needs a' if self.stage_1 is None else 'has no'} "
                                   "first stage")

    def output_current(self, vin, vint, vout):
        """Current into the output pin and its slopes with vint and vout."""
        if self.structure == "one_stage":
            value, (_, slope_out) = self.output_stage.value_and_gradient(vin, vout)
            return value, 0.0, slope_out
        if self.structure == "two_stage":
            value, (slope_int, slope_out) = self.output_stage.value_and_gradient(vint, vout)
            return value, slope_int, slope_out
        value, (_, slope_int, slope_out) = self.output_stage.value_and_gradient(vin, vint, vout)
        return value, slope_int, slope_out

    def internal_current(self, vin, vint):
        """Current into the internal node and its slope with vint."""
        value, (_, slope_int) = self.stage_1.value_and_gradient(vin, vint)
        return value, slope_int


def load_arc(cell, corner, related_pin, pin, when=None, root=None):
    """The stages of one arc of a cell at a corner, from its characterisation file."""
    stages = load_stages(cell, corner, **({} if root is None else {"root": root}))
    arc = find_stage_arc(stages, related_pin, pin, when)
    output = stage_table(stages, arc, "output_stage")
    first = stage_table(stages, arc, "stage_1") if arc["stage_1"] is not None else None
    capacitance = arc["capacitance"]
    label = f"{cell} {corner.name} {related_pin}->{pin}" + (f" when {when}" if when else "")

    # Start a three-state output that the input turns on from its driven-off state
    data = driver(cell)
    starts_disabled = any(data.starts_disabled(known) for known in data.arcs
                          if (known.related_pin, known.pin, known.when) == (related_pin, pin, when))
    return Stages(arc["structure"], output, first, capacitance["output"], capacitance["internal"] or 0.0,
                  capacitance["input_output"], capacitance["input_internal"] or 0.0,
                  capacitance["internal_output"] or 0.0, arc["output_rises"], stages["vdd"], (output.first, output.last),
                  label, starts_disabled)


def zero_of(function, low, high, where):
    """The voltage in [low, high] where a table current is zero."""
    at_low, at_high = function(low), function(high)
    if at_low == 0:
        return low
    if at_high == 0:
        return high
    if (at_low > 0) == (at_high > 0):
        raise IntegrationError(f"{where}: the current keeps one sign ({at_low:.4g} and {at_high:.4g} mA) over "
                               f"{low:g} to {high:g} V, so the node has no rest level")
    return scipy.optimize.brentq(function, low, high, xtol=1e-12, maxiter=ROOT_ITERATIONS)


def rest_levels(stages, vin, output_preset=None):
    """Internal and output levels at which the cell draws no current with the input at vin; a driver-off output takes
    output_preset instead, because it draws no current anywhere and has no rest level of its own."""
    low, high = stages.axis_ends
    vint = 0.0
    if stages.stage_1 is not None:
        vint = zero_of(lambda v: stages.internal_current(vin, v)[0], low, high, f"{stages.label}, internal node")
    if output_preset is not None:
        return vint, output_preset
    vout = zero_of(lambda v: stages.output_current(vin, vint, v)[0], low, high, f"{stages.label}, output")
    return vint, vout


def integrals(rate, tau):
    """A = integral of exp(-rate (tau - s)) ds and B = integral of exp(-rate (tau - s)) s ds, over 0 to tau."""
    if rate == 0.0:
        return tau, tau * tau / 2
    x = rate * tau
    first = -math.expm1(-x) / rate
    if x < 1e-4:
        second = tau * tau * (0.5 - x / 6 + x * x / 24)
    else:
        second = tau * tau * (x + math.expm1(-x)) / (x * x)
    return first, second


def mode_values(load, q, start, end, h, tau):
    """Modes tau into a step of length h whose drive current runs linearly from start to end (mA)."""
    values = []
    for rate, gain, level in zip(load.rates, load.gains, q):
        first, second = integrals(rate, tau)
        values.append(math.exp(-rate * tau) * level + gain * (start * (first - second / h) + end * second / h))
    return values


@dataclass
class Crossing:
    """Search state of one output: its levels in the order they are met, and the times found so far."""

    coefficients: list
    order: list
    levels: list
    times: list

    def found(self):
        """The times in the order the levels were asked for."""
        times = [0.0] * len(self.order)
        for position, time in zip(self.order, self.times):
            times[position] = time
        return times


def quantised(h):
    """The step length rounded down to a power of two in eighths, so that the load's step constants repeat."""
    return 2.0 ** (math.floor(STEP_GRID * math.log2(h)) / STEP_GRID)


def simulate(stages, load, input_rises, ramp_ns, levels, trace=None):
    """Integrate the driver into a current-driven load model from rest, or, for an input that turns a three-state
    output on, from the driver-off state with the output and the whole load at the rail opposite the driven level.

    The input ramps from one rail to the other over ramp_ns from time 0. levels maps each output of the load model
    to the voltages whose first crossing in the output's direction is wanted. Returns the crossing times in ns, in
    the order of the levels, and the number of steps taken. A list given as trace receives (time, vin, vint, vout)
    at the start and at the end of every accepted step.
    """
    if load.node_pf != stages.output_pf:
        raise IntegrationError(f"{stages.label}: {load.name} carries {load.node_pf!r} pF at its driving node, not the "
                               f"driver's output capacitance of {stages.output_pf!r} pF")
    vdd = stages.vdd
    rising = stages.output_rises == input_rises
    vin_start, vin_end = (0.0, vdd) if input_rises else (vdd, 0.0)
    vint, vout = rest_levels(stages, vin_start, (0.0 if rising else vdd) if stages.starts_disabled else None)
    initial = vout
    slope_in = (vin_end - vin_start) / ramp_ns
    rates, gains = list(load.rates), list(load.gains)
    pin = list(load.coefficients["driver"])
    count = len(rates)

    searches = {}
    for output, volts in levels.items():
        if output not in load.coefficients:
            raise IntegrationError(f"{load.name}: no output {output!r} in the load model")
        order = sorted(range(len(volts)), key=lambda k: volts[k], reverse=not rising)
        searches[output] = Crossing(list(load.coefficients[output]), order, [volts[k] for k in order], [])
    pending = sum(len(search.levels) for search in searches.values())

    # Miller terms that do not change within a step
    c_io, c_in, c_no, c_nn = stages.input_output_pf, stages.input_internal_pf, stages.internal_output_pf, stages.internal_pf
    two_nodes = stages.stage_1 is not None
    kind = STRUCTURES.index(stages.structure)
    output_table = stages.output_stage.value_and_gradient
    internal_table = stages.stage_1.value_and_gradient if two_nodes else None

    q = [0.0] * count
    t = 0.0
    h = quantised(ramp_ns / FIRST_STEPS)
    known = {}
    previous = (0.0, 0.0, 1.0)
    start_current = stages.output_current(vin_start, vint, vout)[0]
    start_internal = stages.internal_current(vin_start, vint)[0] if two_nodes else 0.0
    steps = 0
    if trace is not None:
        trace.append((0.0, vin_start, vint, vout))
    for _ in range(MAX_STEPS):
        # Land on the end of the input ramp
        if t < ramp_ns and t + h > ramp_ns * (1 - 1e-12):
            h = ramp_ns - t
        vin0 = vin_start + slope_in * min(t, ramp_ns)
        vin1 = vin_start + slope_in * min(t + h, ramp_ns)
        delta_in = vin1 - vin0

        # Step constants of the load, kept for each step length
        constants = known.get(h)
        if constants is None:
            decay, hold_start, hold_end = [], [], []
            for rate in rates:
                first, second = integrals(rate, h)
                decay.append(math.exp(-rate * h))
                hold_start.append(first - second / h)
                hold_end.append(second / h)
            alpha = sum(pin[k] * gains[k] * hold_start[k] for k in range(count))
            beta = sum(pin[k] * gains[k] * hold_end[k] for k in range(count))
            constants = known[h] = (decay, hold_start, hold_end, [p * d for p, d in zip(pin, decay)], alpha, beta)
        decay, hold_start, hold_end, pin_decay, alpha, beta = constants
        free = initial + sum(map(mul, pin_decay, q))

        # Newton on the step-end levels, from a linear prediction
        trend_out, trend_int, last_h = previous
        out1 = vout + trend_out * h / last_h
        int1 = vint + trend_int * h / last_h
        try:
            for iteration in range(NEWTON_ITERATIONS):
                if kind == 0:
                    current, slopes = output_table(vin1, out1)
                    slope_int, slope_out = 0.0, slopes[1]
                elif kind == 1:
                    current, (slope_int, slope_out) = output_table(int1, out1)
                else:
                    current, slopes = output_table(vin1, int1, out1)
                    slope_int, slope_out = slopes[1], slopes[2]
                miller = (c_io * delta_in + c_no * (int1 - vint)) / h
                f_out = out1 - free - alpha * (start_current + miller) - beta * (current + miller)
                j_oo = 1.0 - beta * slope_out
                if two_nodes:
                    internal, (_, internal_slope) = internal_table(vin1, int1)
                    f_int = c_nn * (int1 - vint) - h / 2 * (start_internal + internal) - c_in * delta_in - c_no * (out1 - vout)
                    j_oi = -(alpha + beta) * c_no / h - beta * slope_int
                    j_io = -c_no
                    j_ii = c_nn - h / 2 * internal_slope
                    determinant = j_oo * j_ii - j_oi * j_io
                    step_out = (f_out * j_ii - j_oi * f_int) / determinant
                    step_int = (j_oo * f_int - j_io * f_out) / determinant
                else:
                    step_out, step_int = f_out / j_oo, 0.0
                out1 -= step_out
                int1 -= step_int
                if abs(step_out) < NEWTON_VOLTS and abs(step_int) < NEWTON_VOLTS:
                    break
            else:
                raise IntegrationError(f"{stages.label}: Newton did not converge in {NEWTON_ITERATIONS} iterations "
                                       f"at {t:.6g} ns (step {h:.3g} ns, last change {abs(step_out):.3g} V)")
        except OutsideTable as error:
            # Retry a shorter step, since a Newton iterate of a long step can leave the table where the solution does not
            if h <= SHORTEST_STEP_NS:
                raise IntegrationError(f"{stages.label}: at {t:.6g} ns a stage node left its table: {error}") from None
            h = quantised(h / 4)
            continue

        # Refuse a step that moves a stage node by more than the limit
        change = max(abs(out1 - vout), abs(int1 - vint))
        if change > STEP_VOLTS:
            h = quantised(h * max(0.25, 0.9 * STEP_VOLTS / change))
            continue
        steps += 1

        # Carry the currents to the last Newton update, which moved the nodes by under NEWTON_VOLTS
        current -= slope_int * step_int + slope_out * step_out
        if two_nodes:
            internal -= internal_slope * step_int

        # Advance the modes with the drive current held linear over the step
        miller = (c_io * delta_in + c_no * (int1 - vint)) / h
        drive_start, drive_end = start_current + miller, current + miller
        advanced = [decay[k] * q[k] + gains[k] * (drive_start * hold_start[k] + drive_end * hold_end[k])
                    for k in range(count)]

        # Find the crossings inside this step
        for search in searches.values():
            if len(search.times) == len(search.levels):
                continue
            end_value = initial + sum(map(mul, search.coefficients, advanced))
            while len(search.times) < len(search.levels):
                level = search.levels[len(search.times)]
                if (end_value < level) if rising else (end_value > level):
                    break
                search.times.append(t + crossing_in_step(search.coefficients, load, q, drive_start, drive_end, h,
                                                         initial, level))
                pending -= 1

        if trace is not None:
            trace.append((t + h, vin1, int1, out1))
        previous = (out1 - vout, int1 - vint, h)
        q = advanced
        t += h
        vout, vint = out1, int1
        start_current = current
        if two_nodes:
            start_internal = internal
        if pending == 0 and t >= ramp_ns:
            return {output: search.found() for output, search in searches.items()}, steps
        h = quantised(h * min(GROWTH, 0.9 * STEP_VOLTS / max(change, 1e-9)))
    raise IntegrationError(f"{stages.label}: {load.name} not finished in {MAX_STEPS} steps (at {t:.6g} ns)")


def crossing_in_step(coefficients, load, q, start, end, h, initial, level):
    """Time into a step at which an output crosses the level, by root search on the step's exact response."""

    def offset(tau):
        return initial + sum(c * m for c, m in zip(coefficients, mode_values(load, q, start, end, h, tau))) - level

    at_start = offset(0.0)
    if at_start == 0 or (at_start > 0) == (offset(h) > 0):
        return 0.0
    return scipy.optimize.brentq(offset, 0.0, h, xtol=1e-12, maxiter=ROOT_ITERATIONS)
