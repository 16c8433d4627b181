"""Multiport reduction and integration."""

import math

import numpy as np
import pytest
import scipy.integrate
import scipy.optimize

from ixlo.cells.stages import StageTable
from ixlo.delay.csm import IntegrationError, Stages, simulate
from ixlo.delay.multiport import simulate_ports
from ixlo.nets.ladder import Ladder
from ixlo.reduce import multiport
from ixlo.reduce.multiport import reduce_network
from ixlo.reduce.prima import reduce
from ixlo.screens.network import Network, NetworkError
from test_csm import ramp_rc_crossing

VDD = 1.6
FIRST, STEP, COUNT = -0.4, 0.04, 61
FF = 1e-15
RAMP = 1e-3


def stage_table(function, axes=2, first=FIRST, count=COUNT):
    """A stage table sampled from a function of the node voltages (V to mA)."""
    axis = first + STEP * np.arange(count)
    return StageTable(first, STEP, count, function(*np.meshgrid(*([axis] * axes), indexing="ij")))


def conductance_driver(r_kohm, rises=True, output_pf=0.0, input_output_pf=0.0, first=FIRST, count=COUNT):
    """One stage that pulls its output through r_kohm toward the rail its input goes to (or the other one)."""
    if rises:
        current = stage_table(lambda vin, vout: (vin - vout) / r_kohm, first=first, count=count)
    else:
        current = stage_table(lambda vin, vout: (VDD - vin - vout) / r_kohm, first=first, count=count)
    return Stages("one_stage", current, None, output_pf, 0.0, input_output_pf, 0.0, 0.0, rises, VDD,
                  (first, first + STEP * (count - 1)), f"{r_kohm:g} kohm toward the rail")


def slice_network(segments=8, tied=True):
    """Two coupled RC lines (ports A and B) between two strap ladders tied to ground at the tap.

    Each line's area capacitance is split between the straps and its sidewall goes to its neighbour; a tied line also
    has a 20 kohm resistor from its far end to the nearer strap, so that nothing floats.
    """
    names, resistors, capacitors = [], [], []
    for wire in ("vpwr", "a", "b", "vgnd"):
        names += [f"{wire}{k}" for k in range(segments + 1)]
    node = {name: index for index, name in enumerate(names)}
    for wire, ohm in (("vpwr", 4.0), ("a", 90.0), ("b", 60.0), ("vgnd", 5.0)):
        for k in range(segments):
            resistors.append((node[f"{wire}{k}"], node[f"{wire}{k + 1}"], ohm))
    resistors += [(node["vpwr0"], None, 0.5), (node["vgnd0"], None, 0.7)]
    for k in range(segments + 1):
        for wire, farad in (("a", 3 * FF), ("b", 4 * FF)):
            capacitors += [(node[f"{wire}{k}"], node[f"vpwr{k}"], farad / 2), (node[f"{wire}{k}"], node[f"vgnd{k}"], farad / 2)]
        capacitors += [(node[f"a{k}"], node[f"b{k}"], 2 * FF), (node[f"vpwr{k}"], None, 1 * FF),
                       (node[f"vgnd{k}"], None, 1.5 * FF)]
    far = segments
    capacitors += [(node[f"a{far}"], node[f"vpwr{far}"], 5 * FF), (node[f"b{far}"], node[f"vgnd{far}"], 5 * FF)]
    if tied:
        resistors += [(node[f"a{far}"], node[f"vpwr{far}"], 20000.0), (node[f"b{far}"], node[f"vgnd{far}"], 20000.0)]
    return Network("slice", names, resistors, capacitors, {"A": node["a0"], "B": node["b0"]},
                   {"a far": node[f"a{far}"], "b far": node[f"b{far}"], "vpwr far": node[f"vpwr{far}"],
                    "vgnd far": node[f"vgnd{far}"]})


def dense(network, port_pf=None):
    """Conductance (1/kohm), capacitance (pF) and incidence matrices of the network, stamped afresh."""
    count = len(network.nodes)
    conductance, capacitance = np.zeros((count, count)), np.zeros((count, count))
    for matrix, elements, scale in ((conductance, network.resistors, None), (capacitance, network.capacitors, 1e12)):
        for a, b, value in elements:
            admittance = 1e3 / value if scale is None else value * scale
            for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if i is not None and j is not None:
                    matrix[i, j] += sign * admittance
    incidence = np.zeros((count, len(network.ports)))
    for column, (port, node) in enumerate(network.ports.items()):
        incidence[node, column] = 1.0
        capacitance[node, node] += (port_pf or {}).get(port, 0.0)
    return conductance, capacitance, incidence


def observed(network, model):
    """The model's coefficient rows and the node of each port and output."""
    rows = [model.port_coefficients[port] for port in network.ports]
    rows += [model.output_coefficients[output] for output in network.outputs]
    return np.array(rows), list(network.ports.values()) + list(network.outputs.values())


# Reduction

def test_moments_of_a_tied_slice():
    network = slice_network()
    port_pf = {"A": 0.004, "B": 0.002}
    model = reduce_network(network, order=4, port_pf=port_pf)
    conductance, capacitance, incidence = dense(network, port_pf)
    m0 = np.linalg.solve(conductance, incidence)
    m1 = -np.linalg.solve(conductance, capacitance @ m0)
    rows, nodes = observed(network, model)
    model_m0 = (rows / model.rates) @ model.gains
    model_m1 = -(rows / model.rates ** 2) @ model.gains
    print(f"{model.order} modes, every rate positive: {bool(np.all(model.rates > 0))}; m0 and m1 at "
          f"{len(nodes)} ports and outputs from {len(network.ports)} ports within 1e-6")
    assert np.all(model.rates > 0)
    assert model_m0 == pytest.approx(m0[nodes], rel=1e-6)
    assert model_m1 == pytest.approx(m1[nodes], rel=1e-6)


def test_moments_of_floating_lines():
    network = slice_network(tied=False)
    model = reduce_network(network, order=4)
    conductance, capacitance, incidence = dense(network)

    # The lines float, so the response is a rise of each line plus offsets C-orthogonal to the lines
    count = len(network.nodes)
    lines = np.array([[name.startswith(wire) for name in network.nodes] for wire in ("a", "b")], dtype=float).T
    rise = lines @ np.linalg.solve(lines.T @ capacitance @ lines, lines.T @ incidence)
    bordered = np.block([[conductance, capacitance @ lines], [lines.T @ capacitance, np.zeros((2, 2))]])
    m0 = np.linalg.solve(bordered, np.vstack([incidence - capacitance @ rise, np.zeros((2, 2))]))[:count]
    m1 = np.linalg.solve(bordered, np.vstack([-capacitance @ m0, np.zeros((2, 2))]))[:count]
    rows, nodes = observed(network, model)
    slow = model.rates == 0
    rates = np.where(slow, 1.0, model.rates)
    print(f"{model.order} modes, {int(np.sum(slow))} at rate zero; the lines' rise, m0 and m1 within 1e-6")
    assert int(np.sum(slow)) == 2
    assert (rows * slow) @ model.gains == pytest.approx(rise[nodes], rel=1e-6, abs=1e-9 * np.max(np.abs(rise)))
    assert (rows * ~slow / rates) @ model.gains == pytest.approx(m0[nodes], rel=1e-6)
    assert -(rows * ~slow / rates ** 2) @ model.gains == pytest.approx(m1[nodes], rel=1e-6)
    assert model.parts == {"a far": "A", "b far": "B", "vpwr far": None, "vgnd far": None}


def test_floating_part_without_a_port_is_refused():
    network = slice_network(tied=False)
    print("line B floats with its port taken away: refused; with its port, or tied to ground, accepted")
    del network.ports["B"]
    with pytest.raises(NetworkError, match="b0 has no path to ground and no port"):
        reduce_network(network)
    network.resistors.append((network.nodes.index("b8"), network.nodes.index("vgnd8"), 20000.0))
    assert reduce_network(network).floating_ports == ("A",)


def test_model_that_misses_the_direct_current_response_is_refused(monkeypatch):
    print("a basis of random vectors in place of the Krylov basis: the model's DC offset is refused")
    generator = np.random.default_rng(7)
    monkeypatch.setattr(multiport, "krylov_basis",
                        lambda moments, incidence, order: np.linalg.qr(generator.normal(size=(moments.count, 8)))[0])
    with pytest.raises(NetworkError, match="the model's DC offset at .* misses the network's"):
        reduce_network(slice_network())


@pytest.mark.parametrize("fault, message", [
    ("two ports", "ports A and B drive one floating part"),
    ("negative capacitance", "has value"),
    ("unknown port capacitance", "not a port"),
    ("unknown node", "which the network lacks"),
])
def test_garbled_network_is_refused(fault, message):
    print(f"{fault}: refused")
    network = slice_network(tied=False)
    port_pf = {}
    if fault == "two ports":
        network.ports["B"] = network.nodes.index("a3")
    elif fault == "negative capacitance":
        network.capacitors[0] = (*network.capacitors[0][:2], -1 * FF)
    elif fault == "unknown port capacitance":
        port_pf = {"C": 0.001}
    else:
        network.outputs["far away"] = len(network.nodes)
    with pytest.raises(NetworkError, match=message):
        reduce_network(network, port_pf=port_pf)


# Integration

def line(count=20):
    """A uniform floating RC line of 1800 ohm and 300 fF with a 5 fF load at its far node."""
    grounded = [0.0] * (count + 1)
    for k in range(count):
        grounded[k] += 0.15e-12 / count
        grounded[k + 1] += 0.15e-12 / count
    grounded[-1] += 5 * FF
    return Ladder(nodes=["in"] + [f"n{k}" for k in range(1, count)] + ["far"],
                  resistors=[(k, k + 1, 1800.0 / count) for k in range(count)], grounded=grounded,
                  sinks={"far": count}, segments=[20.0] * count, name=f"line of {count}")


def two_stages():
    """Two linear inverting stages with Miller capacitances across both."""
    first = stage_table(lambda vin, vint: (VDD - vin - vint) / 4.0)
    second = stage_table(lambda vint, vout: (VDD - vint - vout) / 1.0)
    return Stages("two_stage", second, first, 0.003, 0.012, 0.001, 0.001, 0.002, True, VDD, (FIRST, FIRST + 2.4),
                  "two linear inverters")


@pytest.mark.parametrize("stages", [conductance_driver(2.0, output_pf=0.004, input_output_pf=0.003), two_stages()],
                         ids=["one stage", "two stages"])
def test_one_port_equals_the_single_port_integrator(stages):
    ladder = line()
    load = reduce(ladder, order=4, node_pf=stages.output_pf)
    network = Network(ladder.name, list(ladder.nodes), list(ladder.resistors),
                      [(k, None, farad) for k, farad in enumerate(ladder.grounded)], {"driver": 0},
                      {"near": 0, "far": ladder.sinks["far"]})
    model = reduce_network(network, order=4, port_pf={"driver": stages.output_pf})
    for input_rises in (True, False):
        rising = stages.output_rises == input_rises
        single, single_steps = simulate(stages, load, input_rises, 0.1, {"driver": [0.5 * VDD],
                                                                        "far": [0.5 * VDD, 0.2 * VDD]})
        times, steps = simulate_ports({"driver": (stages, input_rises, 0.1, 0.0)}, model,
                                      {"near": (rising, [0.5 * VDD]), "far": (rising, [0.5 * VDD, 0.2 * VDD])})
        miss = max(abs(a - b) for a, b in zip(single["driver"] + single["far"], times["near"] + times["far"]))
        print(f"{stages.label}, input {'rising' if input_rises else 'falling'}: far 50% at {times['far'][0]:.6f} ns in "
              f"{steps} steps, single-port {single['far'][0]:.6f} ns in {single_steps} steps, largest miss "
              f"{miss:.2e} ns")
        assert miss <= 1e-6


def pair(coupling_farad):
    """Two nodes of 50 and 80 fF to ground, coupled by coupling_farad, each its own port and output."""
    capacitors = [(0, None, 50 * FF), (1, None, 80 * FF)] + ([(0, 1, coupling_farad)] if coupling_farad else [])
    return Network("pair", ["a", "b"], [], capacitors, {"A": 0, "B": 1}, {"a": 0, "b": 1})


def ramp_response(rate, t):
    """Integral of exp(-rate (t - s)) r(s) ds over 0 to t, for the unit input ramp r of length RAMP."""
    if t <= RAMP:
        return (t - -math.expm1(-rate * t) / rate) / (rate * RAMP)
    at_end = ramp_response(rate, RAMP)
    return at_end * math.exp(-rate * (t - RAMP)) - math.expm1(-rate * (t - RAMP)) / rate


def pair_crossings(g, c, swings, level):
    """Hand value of each node's crossing of level (in its own direction) for the two-node RC system
    c v' = diag(g) (u - v), where u ramps by swings over RAMP from rest.

    The rates solve det(diag(g) - rate c) = 0, a quadratic. Each mode z, scaled so that z' c z = 1, is driven by
    z' diag(g) swings.
    """
    a = c[0, 0] * c[1, 1] - c[0, 1] ** 2
    b = g[0] * c[1, 1] + g[1] * c[0, 0]
    root = math.sqrt(b * b - 4 * a * g[0] * g[1])
    modes = []
    for rate in ((b - root) / (2 * a), (b + root) / (2 * a)):
        # Take the null vector from the row of diag(g) - rate c that does not vanish
        z = max(np.array([rate * c[0, 1], g[0] - rate * c[0, 0]]), np.array([g[1] - rate * c[1, 1], rate * c[0, 1]]),
                key=np.linalg.norm)
        z /= math.sqrt(z @ c @ z)
        modes.append((rate, z, z @ (g * swings)))

    def deviation(node, t):
        return sum(z[node] * drive * ramp_response(rate, t) for rate, z, drive in modes)

    times = []
    for node in (0, 1):
        target = level * swings[node]
        offset = lambda t: (deviation(node, t) - target) * np.sign(swings[node])  # noqa: E731
        grid = np.linspace(0, 5.0, 50001)[1:]
        first = next(t for t in grid if offset(t) >= 0)
        times.append(scipy.optimize.brentq(offset, first - 1e-4, first, xtol=1e-15))
    return times


@pytest.mark.parametrize("directions", [(True, True), (True, False), (False, True)])
@pytest.mark.parametrize("coupling_ff", [30.0, 0.0])
def test_two_ports_against_hand_value(directions, coupling_ff):
    resistances = (2.0, 3.0)
    drivers = {port: (conductance_driver(r_kohm), rises, RAMP, 0.0)
               for port, r_kohm, rises in zip(("A", "B"), resistances, directions)}
    model = reduce_network(pair(coupling_ff * FF))
    levels = {output: (rises, [0.5 * VDD]) for output, rises in zip(("a", "b"), directions)}
    times, steps = simulate_ports(drivers, model, levels)

    conductance = np.array([1 / r for r in resistances])
    capacitance = np.array([[0.05, 0.0], [0.0, 0.08]]) + coupling_ff * 1e-3 * np.array([[1, -1], [-1, 1]])
    swings = np.array([VDD if rises else -VDD for rises in directions])
    hand = pair_crossings(conductance, capacitance, swings, 0.5)
    if not coupling_ff:
        # Without coupling each node is its own RC
        lone = [ramp_rc_crossing(r * c, RAMP, 0.5) for r, c in zip(resistances, (0.05, 0.08))]
        assert hand == pytest.approx(lone, abs=1e-9)
        hand = lone
    misses = [abs(times[output][0] - value) for output, value in zip(("a", "b"), hand)]
    print(f"{coupling_ff:g} fF coupling, outputs {'rise' if directions[0] else 'fall'} and "
          f"{'rise' if directions[1] else 'fall'}: 50% at {times['a'][0]:.6f} and {times['b'][0]:.6f} ns in {steps} "
          f"steps, hand {hand[0]:.6f} and {hand[1]:.6f} ns, misses {misses[0] * 1e3:.4f} and {misses[1] * 1e3:.4f} ps")
    assert max(misses) <= 1e-4


def test_a_late_driver_lands_on_its_ramp():
    model = reduce_network(pair(0.0))
    drivers = {"A": (conductance_driver(2.0), True, 0.05, 0.0), "B": (conductance_driver(3.0), True, 0.2, 0.5)}
    times, _ = simulate_ports(drivers, model, {"a": (True, [0.5 * VDD]), "b": (True, [0.5 * VDD])})
    expected = [ramp_rc_crossing(0.1, 0.05, 0.5), 0.5 + ramp_rc_crossing(0.24, 0.2, 0.5)]
    print(f"B starts 0.5 ns after A: 50% at {times['a'][0]:.6f} and {times['b'][0]:.6f} ns, hand {expected[0]:.6f} "
          f"and {expected[1]:.6f} ns")
    assert [times["a"][0], times["b"][0]] == pytest.approx(expected, abs=1e-4)


def test_a_node_that_leaves_its_table_is_an_error():
    print("a driver table that ends at 1.0 V while its output must reach 1.6 V: an error that names the port")
    model = reduce_network(pair(30 * FF))
    short = conductance_driver(3.0, first=FIRST, count=36)
    drivers = {"A": (conductance_driver(2.0), True, RAMP, 0.0), "B": (short, True, RAMP, 0.0)}
    with pytest.raises(IntegrationError, match="stage node of port B .* left its table"):
        simulate_ports(drivers, model, {"a": (True, [0.5 * VDD]), "b": (True, [0.9 * VDD])})


@pytest.mark.parametrize("fault, message", [
    ("missing driver", "no driver for port B"),
    ("unknown port", "not a port of the model"),
    ("unknown output", "no output 'c'"),
    ("output capacitance", "carries 0.0 pF at port A"),
    ("three-state", "starts disabled"),
    ("tied port", "tied to ground"),
])
def test_refused_drivers(fault, message):
    print(f"{fault}: refused")
    network = pair(30 * FF)
    stages = {"A": conductance_driver(2.0), "B": conductance_driver(3.0)}
    levels = {"a": (True, [0.8])}
    if fault == "output capacitance":
        stages["A"] = conductance_driver(2.0, output_pf=0.001)
    elif fault == "three-state":
        stages["A"] = Stages(**{**stages["A"].__dict__, "starts_disabled": True})
    elif fault == "unknown output":
        levels["c"] = (True, [0.8])
    elif fault == "tied port":
        network.resistors.append((1, None, 1000.0))
    drivers = {port: (value, True, RAMP, 0.0) for port, value in stages.items()}
    if fault == "missing driver":
        del drivers["B"]
    elif fault == "unknown port":
        drivers["C"] = drivers["A"]
    with pytest.raises(IntegrationError, match=message):
        simulate_ports(drivers, reduce_network(network), levels)


def test_lines_and_straps_against_ode():
    network = slice_network(tied=False)
    model = reduce_network(network, order=40)
    resistances, ramp = {"A": 1.0, "B": 1.5}, 0.05
    drivers = {port: (conductance_driver(r_kohm), True, ramp, 0.0) for port, r_kohm in resistances.items()}
    conductance, capacitance, incidence = dense(network)
    nodes = network.outputs

    # C v' = -G v + B i, with each driver pulling its port toward its ramp
    elastance = np.linalg.inv(capacitance)
    pulls = np.array([incidence[:, column] / r_kohm for column, r_kohm in enumerate(resistances.values())]).T
    system = elastance @ (conductance + pulls @ incidence.T)
    drive = elastance @ pulls.sum(axis=1)

    def derivative(t, v):
        return drive * VDD * min(t / ramp, 1.0) - system @ v

    solution = scipy.integrate.solve_ivp(derivative, (0.0, 1.0), np.zeros(len(network.nodes)), method="Radau",
                                         rtol=1e-10, atol=1e-13, dense_output=True, jac=-system)
    grid = np.linspace(0.0, 1.0, 10001)
    bounce = solution.sol(grid)[nodes["vgnd far"]]
    level = 0.5 * float(np.max(bounce))

    def first_crossing(node, volts):
        values = solution.sol(grid)[node] - volts
        k = int(np.argmax(values >= 0))
        return scipy.optimize.brentq(lambda t: solution.sol(t)[node] - volts, grid[k - 1], grid[k], xtol=1e-13)

    expected = {"a far": first_crossing(nodes["a far"], 0.5 * VDD), "b far": first_crossing(nodes["b far"], 0.5 * VDD),
                "vgnd far": first_crossing(nodes["vgnd far"], level)}
    times, steps = simulate_ports(drivers, model, {"a far": (True, [0.5 * VDD]), "b far": (True, [0.5 * VDD]),
                                                   "vgnd far": (True, [level])})
    for output, value in expected.items():
        print(f"{output}: {'bounce of ' + format(level * 1e3, '.3f') + ' mV' if output == 'vgnd far' else '50%'} at "
              f"{times[output][0]:.6f} ns, scipy {value:.6f} ns")
    print(f"{model.order} modes, {steps} steps")
    assert [times[output][0] for output in expected] == pytest.approx(list(expected.values()), rel=1e-3)
