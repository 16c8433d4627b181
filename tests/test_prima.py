"""PRIMA far-end model."""

import math
import re

import numpy as np
import pytest
import scipy.linalg
import scipy.optimize

from ixlo.corners import corner
from ixlo.delay.farend import driver_edge, sink_edges
from ixlo.delay.edges import Thresholds
from ixlo.delay.thevenin import Thevenin
from ixlo.nets.ladder import Ladder
from ixlo.reduce.moments import LadderError
from ixlo.reduce.pi import pi_model
from ixlo.reduce.prima import ModalModel, ModelError, krylov_basis, mna, modal, ramp_lags, reduce
from ixlo.spice import run

LEVELS = (0.5, 0.2, 0.8)
HEADER = {
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
    "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}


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
    """Full ladder behind Rd, solved with matrix exponentials (kohm, pF, ns)."""

    def __init__(self, ladder, rd_ohm, start, ramp):
        conductance, capacitance, source, _ = mna(ladder, rd_ohm)
        self.size = len(capacitance)
        self.a = -conductance.toarray() / capacitance[:, None]
        self.b = source / capacitance
        self.start, self.ramp = start, ramp
        n = self.size
        self.rising = np.zeros((n + 2, n + 2))
        self.rising[:n, :n] = self.a
        self.rising[:n, n] = self.b
        self.rising[n, n + 1] = 1.0 / ramp
        self.settling = np.zeros((n + 1, n + 1))
        self.settling[:n, :n] = self.a
        self.settling[:n, n] = self.b
        self.at_end = self.state(start + ramp)

    def state(self, t):
        n = self.size
        if t <= self.start:
            return np.zeros(n)
        if t <= self.start + self.ramp:
            initial = np.zeros(n + 2)
            initial[n + 1] = 1.0
            return (scipy.linalg.expm(self.rising * (t - self.start)) @ initial)[:n]
        initial = np.append(self.at_end, 1.0)
        return (scipy.linalg.expm(self.settling * (t - self.start - self.ramp)) @ initial)[:n]

    def sample(self, stop):
        self.times = np.linspace(self.start, stop, 201)
        self.samples = np.array([self.state(t) for t in self.times])

    def crossing(self, node, level):
        k = int(np.flatnonzero(self.samples[:, node] >= level)[0])
        return scipy.optimize.brentq(lambda t: self.state(t)[node] - level, self.times[k - 1], self.times[k],
                                     xtol=1e-13)


@pytest.mark.parametrize("rd_ohm", [2000.0, 150.0])
def test_order_four_against_dense_solution(rd_ohm):
    ladder = route()
    start, ramp = 0.1, 0.2
    model = reduce(ladder, rd_ohm, outputs={"driver": 0, "far": 50})
    dense = Dense(ladder, rd_ohm, start, ramp)
    assert model.order == 4
    dense.sample(start + ramp + 5 * (rd_ohm + 1800.0) * 1e-3 * 0.305)
    source_mid = start + ramp / 2

    for output, node in (("far", 50), ("driver", 0)):
        reduced = [model.crossing(output, level, start, ramp) for level in LEVELS]
        full = [dense.crossing(node, level) for level in LEVELS]
        delay_error = abs(reduced[0] - full[0]) / (full[0] - source_mid)
        slew_error = abs((reduced[2] - reduced[1]) - (full[2] - full[1])) / (full[2] - full[1])
        print(f"Rd {rd_ohm} ohm, {output}: 50% {reduced[0]:.6f} ns (dense {full[0]:.6f}), "
              f"20-80 {reduced[2] - reduced[1]:.6f} ns (dense {full[2] - full[1]:.6f}), "
              f"delay error {delay_error:.2e}, slew error {slew_error:.2e}")
        assert delay_error < 0.005
        assert slew_error < 0.005


def test_full_order_is_exact():
    ladder = route(count=3)
    start, ramp = 0.0, 0.05
    model = reduce(ladder, 500.0, outputs={"far": 3}, order=10)
    dense = Dense(ladder, 500.0, start, ramp)
    print(f"order {model.order} on {len(ladder.nodes)} nodes")
    assert model.order == 4
    for t in (0.01, 0.05, 0.3, 1.0):
        assert model.value("far", t, start, ramp)[0] == pytest.approx(dense.state(t)[3], rel=1e-9, abs=1e-12)


def test_krylov_basis_is_orthonormal():
    conductance, capacitance, source, _ = mna(route(), 800.0)
    basis = krylov_basis(conductance, capacitance, source, 4)
    assert basis.shape == (51, 4)
    assert basis.T @ basis == pytest.approx(np.eye(4), abs=1e-12)


def test_closed_krylov_space_stops_early():
    print("one node: the Krylov space closes after one vector")
    ladder = Ladder(nodes=["in"], resistors=[], grounded=[20e-15], sinks={"far": 0}, segments=[], name="one")
    model = reduce(ladder, 1000.0)
    assert model.order == 1
    assert model.time_constants == pytest.approx([0.02], rel=1e-12)


def test_ramp_lags():
    delays = np.array([-0.1, 0.0, 0.05, 0.2, 0.7])
    ramp, tau = 0.2, 0.1
    lags = ramp_lags(delays, ramp, [tau, 0.0])

    # Written out from the ramp response of v' = (u - v) / tau
    expected = []
    for s in delays:
        def response(x):
            return x - tau * (1 - math.exp(-x / tau)) if x > 0 else 0.0
        expected.append((response(s) - response(s - ramp)) / ramp)
    assert lags[:, 0] == pytest.approx(expected, rel=1e-12, abs=1e-15)
    assert lags[:, 1] == pytest.approx(np.clip(delays / ramp, 0, 1), abs=1e-15)

    step = ramp_lags(delays, 0.0, [tau])[:, 0]
    assert step == pytest.approx([0.0, 0.0] + [1 - math.exp(-s / tau) for s in delays[2:]], rel=1e-12)


@pytest.mark.parametrize("change, rd_ohm, message", [
    (lambda ladder: None, 0.0, "source resistance 0.0 ohm must be positive"),
    (lambda ladder: ladder.grounded.__setitem__(7, -1e-15), 100.0, "node n7 has negative capacitance"),
])
def test_bad_model_raises(change, rd_ohm, message):
    ladder = route(count=10)
    change(ladder)
    with pytest.raises(ModelError, match=message):
        reduce(ladder, rd_ohm)


def test_shorted_nodes_merge():
    print("zero-ohm resistors merge nodes 4 to 6")
    ladder = route(count=10)
    ladder.resistors[4] = (4, 5, 0.0)
    ladder.resistors[5] = (5, 6, 0.0)
    _, capacitance, _, node_map = mna(ladder, 100.0)
    assert node_map == [0, 1, 2, 3, 4, 4, 4, 5, 6, 7, 8]
    assert capacitance[4] == pytest.approx(sum(ladder.grounded[4:7]) * 1e12, rel=1e-12)
    model = reduce(ladder, 100.0, outputs={"four": 4, "six": 6}, order=10)
    assert model.order == 9
    assert model.residues["four"] == pytest.approx(model.residues["six"], rel=1e-12)


@pytest.mark.parametrize("excess, fits", [(0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_settling_limit(excess, fits):
    print(f"output gain off by {excess:+.1e}")
    one = np.eye(1)
    if fits:
        assert modal(one, one, np.ones(1), {"out": np.array([1.0 + excess])}).order == 1
    else:
        with pytest.raises(ModelError, match="settles at .* of the source, not 1"):
            modal(one, one, np.ones(1), {"out": np.array([1.0 + excess])})


def test_output_that_never_crosses_raises():
    model = ModalModel(time_constants=np.array([0.1]), residues={"out": np.array([0.4])}, name="weak")
    assert model.crossing("out", 0.3, 0.0, 0.1) > 0
    with pytest.raises(ModelError, match="weak: output out never reaches 0.5"):
        model.crossing("out", 0.5, 0.0, 0.1)


def test_bad_output_raises():
    with pytest.raises(LadderError, match="output far names node 99"):
        reduce(route(count=10), 100.0, outputs={"far": 99})
    model = reduce(route(count=10), 100.0)
    with pytest.raises(ModelError, match="fraction 1.0"):
        model.crossing("far", 1.0, 0.0, 0.1)
    with pytest.raises(ModelError, match="no output 'near'"):
        model.crossing("near", 0.5, 0.0, 0.1)


# Second simulation

def deck(ladder, rd_ohm, start, ramp, vdd):
    far = ladder.sinks["far"]
    lines = [
        "* far-end response of a ladder behind a ramp source and Rd",
        f"vsrc src 0 pwl(0 0 {start * 1e-9:.12g} 0 {(start + ramp) * 1e-9:.12g} {vdd:.12g})",
        f"rd src n0 {rd_ohm:.12g}",
    ]
    lines += [f"r{k} n{a} n{b} {ohm:.12g}" for k, (a, b, ohm) in enumerate(ladder.resistors)]
    lines += [f"c{k} n{k} 0 {farad:.12g}" for k, farad in enumerate(ladder.grounded) if farad > 0]
    lines += [
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".tran 0.05p 4n 0 0.05p",
        f".meas tran pin_mid when v(n0)={0.5 * vdd:.12g} rise=1",
        f".meas tran far_mid when v(n{far})={0.5 * vdd:.12g} rise=1",
        f".meas tran far_early when v(n{far})={0.2 * vdd:.12g} rise=1",
        f".meas tran far_late when v(n{far})={0.8 * vdd:.12g} rise=1",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measured(log_text, names=("pin_mid", "far_mid", "far_early", "far_late")):
    """The value of each named measure, found on exactly one line of the log."""
    values = {}
    for name in names:
        lines = [line for line in log_text.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
        assert len(lines) == 1, f"ngspice log holds {len(lines)} lines for measure {name}"
        match = re.match(rf"^\s*{name}\s*=\s*(\S+)", lines[0])
        values[name] = float(match.group(1))
        assert math.isfinite(values[name]), f"measure {name}: {lines[0].strip()}"
    return values


def test_far_end_against_ngspice():
    ladder = route()
    vdd = corner("ss_100C_1v60").vdd
    driver = Thevenin(rd_ohm=1500.0, ramp_ns=0.25, start_ns=0.1, load_pf=0.2, elasticity=0.5)
    thresholds = Thresholds.from_header(HEADER, "rise")
    print(f"ngspice: {ladder.name} behind {driver.rd_ohm} ohm, {driver.ramp_ns} ns ramp")

    values = measured(run(deck(ladder, driver.rd_ohm, driver.start_ns, driver.ramp_ns, vdd), "test_prima_far_end"))
    spice_delay = (values["far_mid"] - values["pin_mid"]) * 1e9
    spice_slew = (values["far_late"] - values["far_early"]) * 1e9

    # Reduced model of the far end, with the pin from the whole ladder and from the pi
    sinks, order = sink_edges(ladder, driver, thresholds)
    far = sinks["far"]
    pin_ladder = reduce(ladder, driver.rd_ohm, outputs={"in": 0}).crossing("in", 0.5, driver.start_ns, driver.ramp_ns)
    pin_pi = driver_edge(pi_model(ladder), driver, thresholds).mid
    for label, pin in (("ladder pin", pin_ladder), ("pi pin", pin_pi)):
        delay = far.mid - pin
        print(f"{label}: far-end delay {delay:.6f} ns (ngspice {spice_delay:.6f}), "
              f"error {abs(delay - spice_delay) / spice_delay:.2e}")
        assert delay == pytest.approx(spice_delay, rel=0.01)
    slew = far.late - far.early
    print(f"far-end slew {slew:.6f} ns (ngspice {spice_slew:.6f}), error {abs(slew - spice_slew) / spice_slew:.2e}")
    assert slew == pytest.approx(spice_slew, rel=0.01)
