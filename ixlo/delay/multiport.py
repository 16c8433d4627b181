"""Current-source drivers on several ports."""

import math
from dataclasses import dataclass

import numpy as np
import scipy.optimize

from ixlo.cells.table import OutsideTable
from ixlo.delay.csm import (FIRST_STEPS, GROWTH, MAX_STEPS, NEWTON_ITERATIONS, NEWTON_VOLTS, ROOT_ITERATIONS,
                            SHORTEST_STEP_NS, STEP_VOLTS, Crossing, IntegrationError, integrals, quantised, rest_levels)


@dataclass
class Search(Crossing):
    """Search state of one output, with its direction and rest level."""

    rises: bool = True
    rest: float = 0.0


class Port:
    """One driver's input ramp, rest levels and Miller terms."""

    def __init__(self, name, stages, input_rises, ramp_ns, start_ns):
        if not (math.isfinite(ramp_ns) and ramp_ns > 0):
            raise IntegrationError(f"{stages.label} at port {name}: input ramp of {ramp_ns!r} ns")
        if not (math.isfinite(start_ns) and start_ns >= 0):
            raise IntegrationError(f"{stages.label} at port {name}: input starts at {start_ns!r} ns")
        if stages.starts_disabled:
            raise IntegrationError(f"{stages.label} at port {name}: a driver that starts disabled (three-state) is not "
                                   "integrated on several ports")
        self.name = name
        self.stages = stages
        self.start = start_ns
        self.ramp = ramp_ns
        self.vin_start, vin_end = (0.0, stages.vdd) if input_rises else (stages.vdd, 0.0)
        self.slope = (vin_end - self.vin_start) / ramp_ns
        self.vint, self.vout = rest_levels(stages, self.vin_start)
        self.rest = self.vout
        self.two_nodes = stages.stage_1 is not None
        self.kind = ("one_stage", "two_stage", "three_axis").index(stages.structure)

    def vin(self, t):
        return self.vin_start + self.slope * min(max(t - self.start, 0.0), self.ramp)

    def output(self, vin, vint, vout):
        """Current into the output pin and its slopes with vint and vout."""
        if self.kind == 0:
            current, slopes = self.stages.output_stage.value_and_gradient(vin, vout)
            return current, 0.0, slopes[1]
        if self.kind == 1:
            current, (slope_int, slope_out) = self.stages.output_stage.value_and_gradient(vint, vout)
            return current, slope_int, slope_out
        current, slopes = self.stages.output_stage.value_and_gradient(vin, vint, vout)
        return current, slopes[1], slopes[2]


def simulate_ports(drivers, model, levels):
    """Integrate every port's driver into a multiport current model together, from rest.

    drivers maps each port of the model to (stages, input_rises, ramp_ns, start_ns): the input ramps from one rail to
    the other over ramp_ns from start_ns (ns). Every node starts at rest: a port and the outputs of its floating part
    at the driver's rest level, and an output tied to ground (a strap node) at its rail, so that its levels are
    deviations from the rail in V. levels maps each output to (rises, volts): the voltages whose first crossing in
    that direction is wanted. Returns the crossing times in ns for each output, in the order of its levels, and the
    number of steps taken.
    """
    ports = list(model.ports)
    for port in drivers:
        if port not in model.port_coefficients:
            raise IntegrationError(f"{model.name}: a driver is given for {port!r}, which is not a port of the model")
    missing = [port for port in ports if port not in drivers]
    if missing:
        raise IntegrationError(f"{model.name}: no driver for port {', '.join(missing)}")
    grounded = [port for port in ports if port not in model.floating_ports]
    if grounded:
        raise IntegrationError(f"{model.name}: port {', '.join(grounded)} is tied to ground, so its driver has no rest")
    state = [Port(port, *drivers[port]) for port in ports]
    for driver in state:
        added = model.port_pf.get(driver.name, 0.0)
        if added != driver.stages.output_pf:
            raise IntegrationError(f"{driver.stages.label}: {model.name} carries {added!r} pF at port {driver.name}, "
                                   f"not the driver's output capacitance of {driver.stages.output_pf!r} pF")

    # Crossing searches, with each output's rest level from the driver of its part
    rests = {driver.name: driver.rest for driver in state}
    searches = {}
    for output, (rises, volts) in levels.items():
        if output not in model.output_coefficients:
            raise IntegrationError(f"{model.name}: no output {output!r} in the model")
        order = sorted(range(len(volts)), key=lambda k: volts[k], reverse=not rises)
        searches[output] = Search(np.asarray(model.output_coefficients[output]), order, [volts[k] for k in order], [],
                                  rises, rests.get(model.parts[output], 0.0))
    pending = sum(len(search.levels) for search in searches.values())

    # Port arrays, and the ramp corners the steps land on
    count = len(ports)
    rates = np.asarray(model.rates, dtype=float)
    gains = np.asarray(model.gains, dtype=float)
    pins = np.array([model.port_coefficients[port] for port in ports])
    c_io = np.array([driver.stages.input_output_pf for driver in state])
    c_in = np.array([driver.stages.input_internal_pf for driver in state])
    c_no = np.array([driver.stages.internal_output_pf for driver in state])
    c_nn = np.array([driver.stages.internal_pf for driver in state])
    rest = np.array([driver.rest for driver in state])
    two_nodes = np.array([driver.two_nodes for driver in state])
    corners = sorted({driver.start for driver in state} | {driver.start + driver.ramp for driver in state})
    starts = {}
    for driver in state:
        starts[driver.start] = min(starts.get(driver.start, math.inf), quantised(driver.ramp / FIRST_STEPS))
    finish = corners[-1]

    q = np.zeros(len(rates))
    t = 0.0
    h = quantised(min(driver.ramp for driver in state) / FIRST_STEPS)
    known = {}
    vout = np.array([driver.vout for driver in state])
    vint = np.array([driver.vint for driver in state])
    trend = (np.zeros(count), np.zeros(count), 1.0)
    start_current = np.array([driver.output(driver.vin(0.0), driver.vint, driver.vout)[0] for driver in state])
    start_internal = np.array([driver.stages.internal_current(driver.vin(0.0), driver.vint)[0] if driver.two_nodes
                               else 0.0 for driver in state])
    vin0 = np.array([driver.vin(0.0) for driver in state])
    steps = 0
    for _ in range(MAX_STEPS):
        # Land on the next ramp corner
        landing = next((corner for corner in corners if corner > t), None)
        if landing is not None and t + h > landing * (1 - 1e-12):
            h = landing - t
        else:
            landing = None
        vin1 = np.array([driver.vin(t + h) for driver in state])
        delta_in = vin1 - vin0

        # Step constants of the load, kept for each step length
        constants = known.get(h)
        if constants is None:
            decay, hold_start, hold_end = (np.array(values) for values in
                                           zip(*((math.exp(-rate * h),) + hold(rate, h) for rate in rates)))
            alpha = (pins * hold_start) @ gains
            beta = (pins * hold_end) @ gains
            constants = known[h] = (decay, hold_start, hold_end, alpha, beta)
        decay, hold_start, hold_end, alpha, beta = constants
        free = rest + pins @ (decay * q)

        # Newton on every port's step-end levels together, from a linear prediction
        trend_out, trend_int, last_h = trend
        out1 = vout + trend_out * h / last_h
        int1 = vint + trend_int * h / last_h
        current = np.zeros(count)
        slope_int = np.zeros(count)
        slope_out = np.zeros(count)
        internal = np.zeros(count)
        internal_slope = np.zeros(count)
        try:
            for _ in range(NEWTON_ITERATIONS):
                for k, driver in enumerate(state):
                    current[k], slope_int[k], slope_out[k] = driver.output(vin1[k], int1[k], out1[k])
                    if driver.two_nodes:
                        internal[k], (_, internal_slope[k]) = driver.stages.stage_1.value_and_gradient(vin1[k], int1[k])
                miller = (c_io * delta_in + c_no * (int1 - vint)) / h
                f_out = out1 - free - alpha @ (start_current + miller) - beta @ (current + miller)
                f_int = np.where(two_nodes, c_nn * (int1 - vint) - h / 2 * (start_internal + internal)
                                 - c_in * delta_in - c_no * (out1 - vout), 0.0)
                jacobian = np.block([
                    [np.eye(count) - beta * slope_out, -(alpha + beta) * (c_no / h) - beta * slope_int],
                    [np.diag(np.where(two_nodes, -c_no, 0.0)), np.diag(np.where(two_nodes, c_nn - h / 2 * internal_slope,
                                                                                1.0))]])
                change = np.linalg.solve(jacobian, np.concatenate([f_out, f_int]))
                step_out, step_int = change[:count], change[count:]
                out1 = out1 - step_out
                int1 = int1 - step_int
                if np.max(np.abs(change)) < NEWTON_VOLTS:
                    break
            else:
                worst = int(np.argmax(np.abs(step_out) + np.abs(step_int)))
                raise IntegrationError(f"{model.name}: Newton did not converge in {NEWTON_ITERATIONS} iterations at "
                                       f"{t:.6g} ns (step {h:.3g} ns, last change {np.max(np.abs(change)):.3g} V at "
                                       f"port {ports[worst]})")
        except OutsideTable as error:
            # Retry a shorter step, since a Newton iterate of a long step can leave the table where the solution does not
            if h <= SHORTEST_STEP_NS:
                raise IntegrationError(f"{model.name}: at {t:.6g} ns a stage node of port {ports[k]} "
                                       f"({state[k].stages.label}) left its table: {error}") from None
            h = quantised(h / 4)
            continue

        # Refuse a step that moves a stage node by more than the limit
        moved = max(float(np.max(np.abs(out1 - vout))), float(np.max(np.abs(np.where(two_nodes, int1 - vint, 0.0)))))
        if moved > STEP_VOLTS:
            h = quantised(h * max(0.25, 0.9 * STEP_VOLTS / moved))
            continue
        steps += 1

        # Carry the currents to the last Newton update, which moved the nodes by under NEWTON_VOLTS
        current = current - slope_int * step_int - slope_out * step_out
        internal = internal - internal_slope * step_int

        # Advance the modes with every port current held linear over the step
        miller = (c_io * delta_in + c_no * (int1 - vint)) / h
        drive_start = gains @ (start_current + miller)
        drive_end = gains @ (current + miller)
        advanced = decay * q + hold_start * drive_start + hold_end * drive_end

        # Find the crossings inside this step
        for search in searches.values():
            if len(search.times) == len(search.levels):
                continue
            end_value = search.rest + float(search.coefficients @ advanced)
            while len(search.times) < len(search.levels):
                level = search.levels[len(search.times)]
                if (end_value < level) if search.rises else (end_value > level):
                    break
                search.times.append(t + crossing_in_step(search, rates, q, drive_start, drive_end, h, level))
                pending -= 1

        trend = (out1 - vout, np.where(two_nodes, int1 - vint, 0.0), h)
        q = advanced
        t = landing if landing is not None else t + h
        vout, vint, vin0 = out1, np.where(two_nodes, int1, vint), vin1
        start_current = current
        start_internal = np.where(two_nodes, internal, 0.0)
        if pending == 0 and t >= finish:
            return {output: search.found() for output, search in searches.items()}, steps

        # Take a ramp's first steps as short as a lone driver's
        h = quantised(h * min(GROWTH, 0.9 * STEP_VOLTS / max(moved, 1e-9)))
        if landing is not None and landing in starts:
            h = min(h, starts[landing])
    raise IntegrationError(f"{model.name}: not finished in {MAX_STEPS} steps (at {t:.6g} ns)")


def hold(rate, h):
    """The weights of a step's start and end current in a mode's first-order hold over the step."""
    first, second = integrals(rate, h)
    return first - second / h, second / h


def crossing_in_step(search, rates, q, drive_start, drive_end, h, level):
    """Time into a step at which an output crosses the level, by root search on the step's exact response."""

    def offset(tau):
        values = []
        for rate, mode, start, end in zip(rates, q, drive_start, drive_end):
            first, second = integrals(rate, tau)
            values.append(math.exp(-rate * tau) * mode + start * (first - second / h) + end * second / h)
        return search.rest + float(search.coefficients @ np.array(values)) - level

    at_start = offset(0.0)
    if at_start == 0 or (at_start > 0) == (offset(h) > 0):
        return 0.0
    return scipy.optimize.brentq(offset, 0.0, h, xtol=1e-12, maxiter=ROOT_ITERATIONS)
