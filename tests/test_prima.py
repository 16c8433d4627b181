"""PRIMA model of a current-driven ladder."""

import math
import re

import numpy as np
import pytest
import scipy.linalg

from ixlo.delay.csm import mode_values
from ixlo.nets.ladder import Ladder
from ixlo.reduce.moments import LadderError
from ixlo.reduce.prima import ModelError, krylov_basis, reduce, system
from ixlo.spice import run

FF = 1e-15


def route(count=50, total_ohm=1800.0, wire_farad=0.3e-12, load_farad=5e-15):
    """A uniform RC line in pi sections with a load at the far node."""
    grounded = [0.0] * (count + 1)
    for k in range(count):
        grounded[k] += wire_farad / count / 2
        grounded[k + 1] += wire_farad / count / 2
    grounded[-1] += load_farad
    return Ladder(nodes=["in"] + [f"n{k}" for k in range(1, count)] + ["far"],
                  resistors=[(k, k + 1, total_ohm / count) for k in range(count)], grounded=grounded,
                  sinks={"far": count}, segments=[20.0] * count, name=f"line of {count}")


class Dense:
    """Every mode of the full ladder, from its own matrices (kohm, pF, ns, mA)."""

    def __init__(self, ladder, node_pf=0.0):
        count = len(ladder.nodes)
        conductance = np.zeros((count, count))
        for a, b, ohm in ladder.resistors:
            g = 1 / (ohm * 1e-3)
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g
        capacitance = np.diag(np.asarray(ladder.grounded) * 1e12)
        capacitance[0, 0] += node_pf
        self.rates, self.vectors = scipy.linalg.eigh(conductance, capacitance)
        self.rates[0] = 0.0
        self.gains = self.vectors[0]

    def voltage(self, node, times, current_ma, until_ns):
        """Node voltage at the times under a constant current that stops at until_ns."""
        values = []
        for t in times:
            on = min(t, until_ns)
            total = 0.0
            for rate, gain, row in zip(self.rates, self.gains, self.vectors[node]):
                if rate == 0:
                    mode = gain * current_ma * on
                else:
                    mode = gain * current_ma * -math.expm1(-rate * on) / rate * math.exp(-rate * (t - on))
                total += row * mode
            values.append(total)
        return np.array(values)


def response(model, output, times, current_ma, until_ns):
    """The model's output under the same current, stepped with the integrator's own update."""
    q = [0.0] * model.order
    values, t = [], 0.0
    for time in times:
        for end, level in ((min(time, until_ns), current_ma), (time, 0.0)):
            if end > t:
                q = mode_values(model, q, level, level, end - t, end - t)
                t = end
        values.append(sum(c * m for c, m in zip(model.coefficients[output], q)))
    return np.array(values)


@pytest.mark.parametrize("total_ohm, node_pf", [(1800.0, 0.003), (150.0, 0.0)])
def test_order_four_against_every_mode(total_ohm, node_pf):
    print("a 1 mA current step for 0.2 ns; order 4 has five modes, the first carrying the total charge")
    ladder = route(total_ohm=total_ohm)
    model = reduce(ladder, node_pf=node_pf)
    dense = Dense(ladder, node_pf)
    times = np.linspace(0.0, 2.0, 401)
    assert model.order == 5
    for output, node in (("driver", 0), ("far", 50)):
        reduced = response(model, output, times, 1.0, 0.2)
        full = dense.voltage(node, times, 1.0, 0.2)
        error = np.max(np.abs(reduced - full)) / full[-1]
        print(f"{total_ohm} ohm, {output}: final {full[-1]:.6f} V, worst error {error:.2e} of it")
        assert error < 0.005


def test_full_order_is_exact():
    ladder = route(count=3)
    model = reduce(ladder, outputs={"far": 3}, order=10)
    dense = Dense(ladder)
    print(f"order {model.order} on {len(ladder.nodes)} nodes")
    assert model.order == 4
    times = [0.001, 0.01, 0.05, 0.3, 1.0]
    assert response(model, "far", times, 0.5, 0.03) == pytest.approx(dense.voltage(3, times, 0.5, 0.03), rel=1e-9)


def test_total_charge_sets_the_final_level():
    print("a 1 mA current for 0.1 ns into 0.305 pF plus 2 fF at the pin ends at 0.1 pC / 0.307 pF everywhere")
    ladder = route()
    model = reduce(ladder, node_pf=0.002)
    assert model.total_pf == pytest.approx(sum(ladder.grounded) * 1e12 + 0.002, rel=1e-12)
    for output in ("driver", "far"):
        assert response(model, output, [50.0], 1.0, 0.1)[0] == pytest.approx(0.1 / model.total_pf, rel=1e-9)


def test_krylov_basis_is_orthonormal_and_holds_the_uniform_vector():
    conductance, capacitance, _ = system(route())
    basis = krylov_basis(conductance, capacitance, 4)
    assert basis.shape == (51, 5)
    assert basis.T @ basis == pytest.approx(np.eye(5), abs=1e-12)
    uniform = np.ones(51) / math.sqrt(51)
    assert np.linalg.norm(basis @ (basis.T @ uniform) - uniform) < 1e-12


@pytest.mark.parametrize("nodes, order", [(1, 1), (2, 2)])
def test_closed_krylov_space_stops_early(nodes, order):
    print(f"{nodes} nodes: the Krylov space closes after {order} vectors")
    ladder = route(count=nodes - 1, total_ohm=100.0) if nodes > 1 else Ladder(
        nodes=["in"], resistors=[], grounded=[20 * FF], sinks={"far": 0}, segments=[], name="one")
    model = reduce(ladder, order=4)
    assert model.order == order
    assert model.rates[0] == 0.0


@pytest.mark.parametrize("change, node_pf, message", [
    (lambda ladder: None, -1e-6, "must not be negative"),
    (lambda ladder: ladder.grounded.__setitem__(7, -1e-15), 0.0, "node n7 has negative capacitance"),
    (lambda ladder: ladder.grounded.__init__([0.0] * 11), 0.0, "no capacitance"),
])
def test_bad_model_raises(change, node_pf, message):
    ladder = route(count=10)
    change(ladder)
    with pytest.raises(ModelError, match=message):
        reduce(ladder, node_pf=node_pf)


def test_shorted_nodes_merge():
    print("zero-ohm resistors merge nodes 4 to 6")
    ladder = route(count=10)
    ladder.resistors[4] = (4, 5, 0.0)
    ladder.resistors[5] = (5, 6, 0.0)
    _, capacitance, node_map = system(ladder)
    assert node_map == [0, 1, 2, 3, 4, 4, 4, 5, 6, 7, 8]
    assert capacitance[4] == pytest.approx(sum(ladder.grounded[4:7]) * 1e12, rel=1e-12)
    model = reduce(ladder, outputs={"four": 4, "six": 6}, order=10)
    assert model.order == 9
    assert model.coefficients["four"] == pytest.approx(model.coefficients["six"], rel=1e-12)


def test_bad_output_raises():
    with pytest.raises(LadderError, match="output far names node 99"):
        reduce(route(count=10), outputs={"far": 99})
    with pytest.raises(ModelError, match="no outputs"):
        reduce(route(count=10), outputs={})


# Second simulation

def deck(ladder, current_ma, until_ns, level):
    far = ladder.sinks["far"]
    lines = [
        "* far end of a ladder charged by a current pulse at its driving node",
        f"isrc 0 n0 pwl(0 0 1f {current_ma * 1e-3:.12g} {until_ns * 1e-9:.12g} {current_ma * 1e-3:.12g} "
        f"{until_ns * 1e-9 + 1e-15:.12g} 0)",
    ]
    lines += [f"r{k} n{a} n{b} {ohm:.12g}" for k, (a, b, ohm) in enumerate(ladder.resistors)]
    lines += [f"c{k} n{k} 0 {farad:.12g}" for k, farad in enumerate(ladder.grounded) if farad > 0]
    lines += [
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".tran 0.05p 2n 0 0.05p uic",
        f".meas tran pin_mid when v(n0)={level:.12g} rise=1",
        f".meas tran far_mid when v(n{far})={level:.12g} rise=1",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measured(log_text, names=("pin_mid", "far_mid")):
    """The value of each named measure, found on exactly one line of the log."""
    values = {}
    for name in names:
        lines = [line for line in log_text.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
        assert len(lines) == 1, f"ngspice log holds {len(lines)} lines for measure {name}"
        values[name] = float(re.match(rf"^\s*{name}\s*=\s*(\S+)", lines[0]).group(1))
    return values


def test_far_end_against_ngspice():
    ladder = route()
    current, until, level = 2.0, 0.2, 0.8
    print(f"ngspice: {ladder.name} charged by {current} mA for {until} ns; times of {level} V at the pin and far end")
    values = measured(run(deck(ladder, current, until, level), "test_prima_current"))
    model = reduce(ladder)
    times = np.linspace(0.0, 2.0, 20001)
    for output, name in (("driver", "pin_mid"), ("far", "far_mid")):
        voltage = response(model, output, times, current, until)
        k = int(np.flatnonzero(voltage >= level)[0])
        crossing = times[k - 1] + (level - voltage[k - 1]) / (voltage[k] - voltage[k - 1]) * (times[k] - times[k - 1])
        spice = values[name] * 1e9
        print(f"{output}: {crossing:.6f} ns, ngspice {spice:.6f} ns")
        assert crossing == pytest.approx(spice, rel=0.01)
