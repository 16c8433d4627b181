"""Current-source driver integration."""

import math

import numpy as np
import pytest
import scipy.integrate
import scipy.optimize

from ixlo.cells.stages import StageTable
from ixlo.delay import csm
from ixlo.delay.csm import IntegrationError, Stages, rest_levels, simulate
from ixlo.nets.ladder import Ladder
from ixlo.reduce.pi import lumped_ladder
from ixlo.reduce.prima import reduce

VDD = 1.6
FIRST, STEP, COUNT = -0.4, 0.04, 61
AXIS = FIRST + STEP * np.arange(COUNT)
FF = 1e-15


def table(function, axes=2):
    """A stage table sampled from a function of the node voltages (V to mA)."""
    grids = np.meshgrid(*([AXIS] * axes), indexing="ij")
    return StageTable(FIRST, STEP, COUNT, function(*grids))


def linear_stage(r_kohm, c_io_pf=0.0, output_pf=0.0, rises=True, gain=1.0):
    """One stage that pulls the output towards the input (or its complement) through r_kohm."""
    if rises:
        current = table(lambda vin, vout: (gain * vin - vout) / r_kohm)
    else:
        current = table(lambda vin, vout: (VDD - gain * vin - vout) / r_kohm)
    return Stages("one_stage", current, None, output_pf, 0.0, c_io_pf, 0.0, 0.0, rises, VDD, (FIRST, AXIS[-1]), "linear")


def lumped(farad, stages=None):
    """A lumped load with the stages' output capacitance at its node."""
    return reduce(lumped_ladder(farad), outputs={"driver": 0}, node_pf=stages.output_pf if stages else 0.0)


def ramp_rc_crossing(tau, ramp, level):
    """Hand value: time at which an RC lag driven by a 0-to-1 ramp of length ramp reaches level."""

    def value(t):
        if t <= ramp:
            return (t - tau * -math.expm1(-t / tau)) / ramp
        return 1 - tau / ramp * math.expm1(ramp / tau) * math.exp(-t / tau)

    return scipy.optimize.brentq(lambda t: value(t) - level, 1e-9, 50 * (tau + ramp), xtol=1e-15)


# Hand values

@pytest.mark.parametrize("ramp", [0.05, 0.5])
def test_linear_stage_into_capacitor_against_hand_value(ramp):
    r_kohm, c_pf = 2.0, 0.05
    stages = linear_stage(r_kohm)
    times, steps = simulate(stages, lumped(c_pf * 1e-12), True, ramp, {"driver": [0.5 * VDD]})
    hand = ramp_rc_crossing(r_kohm * c_pf, ramp, 0.5)
    print(f"ramp {ramp} ns into 2 kohm and 50 fF: 50% at {times['driver'][0]:.6f} ns in {steps} steps, hand {hand:.6f} ns")
    assert times["driver"][0] == pytest.approx(hand, rel=1e-3)


def test_falling_output_and_level_order():
    print("an inverting linear stage: the output falls and the levels come back in the order asked")
    stages = linear_stage(2.0, rises=False)
    levels = [0.5 * VDD, 0.8 * VDD, 0.2 * VDD]
    times, _ = simulate(stages, lumped(50 * FF), True, 0.05, {"driver": levels})
    hands = [ramp_rc_crossing(0.1, 0.05, 1 - level / VDD) for level in levels]
    assert times["driver"] == pytest.approx(hands, rel=1e-3)
    assert times["driver"][1] < times["driver"][0] < times["driver"][2]


def ode_crossing(derivative, state, level, index, stop):
    """Time at which one state of an ODE reaches level, from scipy's own integrator."""
    event = lambda t, y: y[index] - level  # noqa: E731
    event.terminal = True
    solution = scipy.integrate.solve_ivp(derivative, (0.0, stop), state, method="Radau", rtol=1e-10, atol=1e-13,
                                         events=event, max_step=stop / 2000)
    return solution.t_events[0][0]


def test_miller_capacitance_against_ode():
    r_kohm, c_pf, miller_pf, ramp = 2.0, 0.04, 0.01, 0.2
    stages = linear_stage(r_kohm, c_io_pf=miller_pf, output_pf=miller_pf)
    times, _ = simulate(stages, lumped(c_pf * 1e-12, stages), True, ramp, {"driver": [0.5 * VDD]})

    # C dv/dt = (vin - v) / R + Cm d(vin - v)/dt, with the Miller capacitance counted at the output too
    def derivative(t, y):
        slope = VDD / ramp if t < ramp else 0.0
        vin = VDD * min(t / ramp, 1.0)
        return [((vin - y[0]) / r_kohm + miller_pf * slope) / (c_pf + miller_pf)]

    expected = ode_crossing(derivative, [0.0], 0.5 * VDD, 0, 5.0)
    print(f"Miller 10 fF: 50% at {times['driver'][0]:.6f} ns, scipy {expected:.6f} ns")
    assert times["driver"][0] == pytest.approx(expected, rel=1e-3)


def test_two_stages_against_ode():
    r1, c_int, r2, c_out, miller, ramp = 4.0, 0.01, 1.0, 0.08, 0.002, 0.1
    first = table(lambda vin, vint: (VDD - vin - vint) / r1)
    second = table(lambda vint, vout: (VDD - vint - vout) / r2)
    stages = Stages("two_stage", second, first, miller, c_int + miller, 0.0, 0.0, miller, True, VDD, (FIRST, AXIS[-1]),
                    "two linear inverters")
    times, _ = simulate(stages, lumped(c_out * 1e-12, stages), True, ramp, {"driver": [0.5 * VDD]})

    def derivative(t, y):
        vin = VDD * min(t / ramp, 1.0)
        i1, i2 = (VDD - vin - y[0]) / r1, (VDD - y[0] - y[1]) / r2
        # [c_int + Cm, -Cm; -Cm, c_out + Cm] v' = [i1; i2]
        matrix = np.array([[c_int + miller, -miller], [-miller, c_out + miller]])
        return list(np.linalg.solve(matrix, [i1, i2]))

    expected = ode_crossing(derivative, [VDD, 0.0], 0.5 * VDD, 1, 10.0)
    print(f"two inverting stages with a Miller capacitance between them: 50% at {times['driver'][0]:.6f} ns, "
          f"scipy {expected:.6f} ns")
    assert times["driver"][0] == pytest.approx(expected, rel=1e-3)


def test_three_axis_stage_against_ode():
    r1, c_int, r2, c_out, ramp = 3.0, 0.01, 1.5, 0.05, 0.1
    first = table(lambda vin, vint: (VDD - vin - vint) / r1)
    second = table(lambda vin, vint, vout: (0.5 * vin + 0.5 * (VDD - vint) - vout) / r2, axes=3)
    stages = Stages("three_axis", second, first, 0.0, c_int, 0.0, 0.0, 0.0, True, VDD, (FIRST, AXIS[-1]), "three axes")
    times, _ = simulate(stages, lumped(c_out * 1e-12), True, ramp, {"driver": [0.5 * VDD]})

    def derivative(t, y):
        vin = VDD * min(t / ramp, 1.0)
        return [(VDD - vin - y[0]) / r1 / c_int, (0.5 * vin + 0.5 * (VDD - y[0]) - y[1]) / r2 / c_out]

    expected = ode_crossing(derivative, [VDD, 0.0], 0.5 * VDD, 1, 10.0)
    print(f"output stage gated by the input and the internal node: 50% at {times['driver'][0]:.6f} ns, "
          f"scipy {expected:.6f} ns")
    assert times["driver"][0] == pytest.approx(expected, rel=1e-3)


def test_far_end_of_a_ladder_against_ode():
    count, total_ohm, wire_farad = 10, 2000.0, 100 * FF
    grounded = [wire_farad / count] * (count + 1)
    grounded[0] = grounded[-1] = wire_farad / count / 2
    ladder = Ladder(nodes=[f"n{k}" for k in range(count + 1)], resistors=[(k, k + 1, total_ohm / count) for k in range(count)],
                    grounded=grounded, sinks={"far": count}, segments=[1.0] * count, name="ten sections")
    stages = linear_stage(1.0)
    load = reduce(ladder, order=count)
    times, _ = simulate(stages, load, True, 0.1, {"driver": [0.5 * VDD], "far": [0.5 * VDD]})

    conductance = 1 / (total_ohm / count * 1e-3)
    capacitance = np.array(grounded) * 1e12

    def derivative(t, y):
        vin = VDD * min(t / 0.1, 1.0)
        current = np.zeros(count + 1)
        current[0] = (vin - y[0]) / 1.0
        for k in range(count):
            flow = (y[k] - y[k + 1]) * conductance
            current[k] -= flow
            current[k + 1] += flow
        return current / capacitance

    for output, index in (("driver", 0), ("far", count)):
        expected = ode_crossing(derivative, [0.0] * (count + 1), 0.5 * VDD, index, 10.0)
        print(f"{output}: 50% at {times[output][0]:.6f} ns, scipy {expected:.6f} ns")
        assert times[output][0] == pytest.approx(expected, rel=1e-3)


# Limits

def test_steps_move_the_pin_by_at_most_sixteen_millivolts():
    trace = []
    simulate(linear_stage(2.0), lumped(50 * FF), True, 0.05, {"driver": [0.8 * VDD]}, trace=trace)
    changes = [abs(later[3] - earlier[3]) for earlier, later in zip(trace, trace[1:])]
    print(f"{len(changes)} steps, largest pin change {1000 * max(changes):.3f} mV")
    assert max(changes) <= csm.STEP_VOLTS
    assert len(changes) >= 0.8 * VDD / csm.STEP_VOLTS


def test_step_count_limit(monkeypatch):
    stages, load = linear_stage(2.0), lumped(50 * FF)
    _, steps = simulate(stages, load, True, 0.05, {"driver": [0.5 * VDD]})

    # Find the fewest attempts that finish; refused steps count as attempts too
    for limit in range(steps, 10 * steps):
        monkeypatch.setattr(csm, "MAX_STEPS", limit)
        try:
            simulate(stages, load, True, 0.05, {"driver": [0.5 * VDD]})
        except IntegrationError as error:
            assert f"not finished in {limit} steps" in str(error)
            continue
        break
    print(f"the case takes {steps} accepted steps and finishes with a limit of {limit} attempts")
    assert limit < 10 * steps - 1
    monkeypatch.setattr(csm, "MAX_STEPS", limit - 1)
    with pytest.raises(IntegrationError, match=f"not finished in {limit - 1} steps"):
        simulate(stages, load, True, 0.05, {"driver": [0.5 * VDD]})


def test_newton_that_does_not_converge_gives_no_number(monkeypatch):
    print("a square-law stage needs several Newton iterations; one fewer than needed is an error")
    square = table(lambda vin, vout: 0.5 * np.maximum(vin - 0.4, 0.0) ** 2 - 0.3 * np.maximum(vout, 0.0) * vout / VDD)
    stages = Stages("one_stage", square, None, 0.002, 0.0, 0.0, 0.0, 0.0, True, VDD, (FIRST, AXIS[-1]), "square law")
    load = lumped(30 * FF, stages)
    for limit in range(1, csm.NEWTON_ITERATIONS + 1):
        monkeypatch.setattr(csm, "NEWTON_ITERATIONS", limit)
        try:
            simulate(stages, load, True, 0.1, {"driver": [0.3]})
        except IntegrationError as error:
            assert "Newton did not converge" in str(error)
            continue
        break
    print(f"converges with {limit} iterations")
    assert 1 < limit < 20
    monkeypatch.setattr(csm, "NEWTON_ITERATIONS", limit - 1)
    with pytest.raises(IntegrationError, match=f"Newton did not converge in {limit - 1} iterations"):
        simulate(stages, load, True, 0.1, {"driver": [0.3]})


def test_pin_past_the_table_is_an_error():
    print("a stage that pulls the output 10 mV past the end of the table's axis leaves the table on its way up")
    stages = linear_stage(2.0, gain=(AXIS[-1] + 0.01) / VDD)
    with pytest.raises(IntegrationError, match="left its table"):
        simulate(stages, lumped(50 * FF), True, 0.05, {"driver": [AXIS[-1] + 0.005]})


def test_node_with_no_rest_level_is_an_error():
    stages = Stages("one_stage", table(lambda vin, vout: 0 * vin + 1.0 + 0 * vout), None, 0.0, 0.0, 0.0, 0.0, 0.0, True,
                    VDD, (FIRST, AXIS[-1]), "always charging")
    with pytest.raises(IntegrationError, match="no rest level"):
        rest_levels(stages, 0.0)


@pytest.mark.parametrize("structure, first, message", [
    ("one_stage", "table", "has no first stage"),
    ("two_stage", None, "needs a first stage"),
    ("four_stage", None, "unknown stage structure"),
])
def test_structure_and_stages_must_agree(structure, first, message):
    current = table(lambda vin, vout: vin - vout)
    with pytest.raises(IntegrationError, match=message):
        Stages(structure, current, current if first else None, 0.0, 0.0, 0.0, 0.0, 0.0, True, VDD, (FIRST, AXIS[-1]), "x")


def test_load_without_the_output_capacitance_is_an_error():
    stages = linear_stage(2.0, output_pf=0.003)
    with pytest.raises(IntegrationError, match="not the driver's output capacitance"):
        simulate(stages, lumped(50 * FF), True, 0.05, {"driver": [0.5 * VDD]})


def test_unknown_output_is_an_error():
    with pytest.raises(IntegrationError, match="no output 'far'"):
        simulate(linear_stage(2.0), lumped(50 * FF), True, 0.05, {"far": [0.5 * VDD]})


def test_enable_from_the_driver_off_state_against_ode():
    print("a three-state stage whose conductance grows as its enable input falls: the output starts at 0 V with the "
          "driver off and rises; 50% crossing against scipy's integrator")
    r_kohm, c_pf, ramp = 2.0, 0.05, 0.2
    current = table(lambda vin, vout: (VDD - vout) / r_kohm * np.clip(1 - vin / VDD, 0.0, 1.0))
    stages = Stages("one_stage", current, None, 0.0, 0.0, 0.0, 0.0, 0.0, False, VDD, (FIRST, AXIS[-1]), "enable",
                    starts_disabled=True)
    trace = []
    times, _ = simulate(stages, lumped(c_pf * 1e-12), False, ramp, {"driver": [0.5 * VDD]}, trace)
    assert trace[0][3] == 0.0

    def derivative(t, y):
        vin = VDD * max(1 - t / ramp, 0.0)
        return [(VDD - y[0]) / r_kohm * (1 - vin / VDD) / c_pf]

    expected = ode_crossing(derivative, [0.0], 0.5 * VDD, 0, 10.0)
    print(f"50% at {times['driver'][0]:.6f} ns, scipy {expected:.6f} ns")
    assert times["driver"][0] == pytest.approx(expected, rel=1e-3)

    # Without the preset the driver-off output has no level of its own
    assert rest_levels(stages, VDD)[1] != 0.0
