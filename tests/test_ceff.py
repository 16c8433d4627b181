"""Effective capacitance and net delay."""

import copy
from pathlib import Path

import numpy as np
import pytest
import scipy.integrate

from ixlo.cells.stages import StageTable
from ixlo.cells.table import OutsideTable, load_char, lookup
from ixlo.corners import corner
from ixlo.delay import ceff as ceff_module
from ixlo.delay.ceff import MAX_ITERATIONS, DelayError, analyze as analyze_net, ceff_from_ramp, input_edge, settled
from ixlo.delay.csm import Stages
from ixlo.delay.edges import HeaderError
from ixlo.kit import liberty_header
from ixlo.nets.ladder import Ladder
from ixlo.reduce.pi import lumped_ladder, pi_ladder, pi_model

CASES = Path(__file__).resolve().parent / "cases" / "delay"
CORNER = "ss_100C_1v60"
FF = 1e-15


@pytest.fixture(scope="module")
def char():
    return load_char("buf_8", corner(CORNER), root=CASES)


@pytest.fixture(scope="module")
def header():
    return liberty_header(corner(CORNER))


def linear_stages(r_kohm=1.9, output_pf=0.01, rises=True):
    """A buffer-like stage that pulls the output towards the input through r_kohm, near the drive of the test table."""
    axis = -0.4 + 0.04 * np.arange(61)
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    table = StageTable(-0.4, 0.04, 61, (vin if rises else 1.6 - vin) / r_kohm - vout / r_kohm)
    return Stages("one_stage", table, None, output_pf, 0.0, 0.0, 0.0, 0.0, rises, 1.6, (-0.4, 2.0), "linear buffer")


STAGES = linear_stages()


def analyze(ladder, char, arc_index, output_edge, slew, header, **options):
    return analyze_net(ladder, char, STAGES, arc_index, output_edge, slew, header, **options)


def line(count, total_ohm, wire_farad, load_farad=5 * FF):
    grounded = [0.0] * (count + 1)
    for k in range(count):
        grounded[k] += wire_farad / count / 2
        grounded[k + 1] += wire_farad / count / 2
    grounded[-1] += load_farad
    return Ladder(nodes=[f"n{k}" for k in range(count + 1)],
                  resistors=[(k, k + 1, total_ohm / count) for k in range(count)], grounded=grounded,
                  sinks={"far": count}, segments=[20.0] * count, name=f"line {total_ohm:g} ohm")


# Ceff against lumped loads

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_lumped_load(char, header, edge):
    result = analyze(lumped_ladder(80 * FF), char, 0, edge, 0.1, header)
    print(f"{edge}: Ceff {result.ceff_pf} pF after {result.iterations} iterations")
    assert result.converged and result.iterations == 1
    assert result.ceff_pf == pytest.approx(0.08, rel=1e-3)

    # Read the driver at the load itself, where the anchor ties the model to the table exactly
    arc = char["arcs"][0]
    delay_table, slew_table = ("cell_rise", "rise_transition") if edge == "rise" else ("cell_fall", "fall_transition")
    for anchor in ("total", "ceff"):
        result = analyze(lumped_ladder(80 * FF), char, 0, edge, 0.1, header, anchor=anchor)
        table_delay = lookup(arc["index_1"], arc["index_2"], arc[delay_table], 0.1, 0.08)
        table_slew = lookup(arc["index_1"], arc["index_2"], arc[slew_table], 0.1, 0.08)
        print(f"  anchor {anchor} at {result.anchor_pf:.6f} pF: delay {result.driver_delay_ns:.6f} ns "
              f"(table {table_delay:.6f}), slew {result.driver_slew_ns:.6f} ns (table {table_slew:.6f})")
        assert result.driver_delay_ns == pytest.approx(table_delay, rel=2e-3)
        assert result.driver_slew_ns == pytest.approx(table_slew, rel=2e-3)
        assert result.far_end["far"][0] == pytest.approx(result.driver_delay_ns, rel=1e-12)
    assert result.table_delay_ns == lookup(arc["index_1"], arc["index_2"], arc[delay_table], 0.1, result.ceff_pf)


def test_no_resistance_and_tiny_resistance(char, header):
    for ohm in (0.0, 1e-3):
        ladder = line(40, ohm, 200 * FF)
        result = analyze(ladder, char, 0, "rise", 0.1, header)
        print(f"{ohm} ohm: Ceff {result.ceff_pf:.6f} pF of {sum(ladder.grounded) * 1e12:.6f} pF")
        assert result.converged
        assert result.ceff_pf == pytest.approx(sum(ladder.grounded) * 1e12, rel=1e-3)


def test_resistive_pi_shields(char, header):
    ladder = line(100, 2000.0, 300 * FF)
    result = analyze(ladder, char, 0, "rise", 0.1, header)
    pi = result.pi
    print(f"pi {pi}: Ceff {result.ceff_pf:.6f} pF in {result.iterations} iterations")
    assert pi.c1 * 1e12 < result.ceff_pf < pi.total * 1e12


@pytest.mark.parametrize("first, second", [(300.0, 3000.0), (3000.0, 300.0)])
def test_ceff_rises_as_resistance_falls(char, header, first, second):
    results = {ohm: analyze(line(100, ohm, 300 * FF), char, 0, "fall", 0.2, header) for ohm in (first, second)}
    print({ohm: round(result.ceff_pf, 6) for ohm, result in results.items()})
    low, high = min(first, second), max(first, second)
    assert results[low].ceff_pf > results[high].ceff_pf


def test_charge_formula_against_integral():
    c1, r, c2, ramp, level, vdd = 0.03, 1.7, 0.11, 0.35, 0.5, 1.6
    crossing = level * ramp

    # Integrate the current into C1 and through R into C2 up to the ramp's level crossing
    def far_voltage(t):
        solution = scipy.integrate.solve_ivp(lambda s, v: [(vdd * s / ramp - v[0]) / (r * c2)], (0, t), [0.0],
                                             method="DOP853", rtol=1e-12, atol=1e-15)
        return solution.y[0, -1]

    charge = c1 * level * vdd + c2 * far_voltage(crossing)
    expected = charge / (level * vdd)
    print(f"Ceff {ceff_from_ramp(c1, r, c2, ramp, level, vdd)} pF, integral gives {expected} pF")
    assert ceff_from_ramp(c1, r, c2, ramp, level, vdd) == pytest.approx(expected, rel=1e-9)
    assert ceff_from_ramp(c1, 0.0, c2, ramp, level, vdd) == pytest.approx(c1 + c2, rel=1e-15)


# Limits

@pytest.mark.parametrize("current, expected", [
    (1.000999, True), (1.001001, False), (0.999001, True), (0.998999, False),
])
def test_convergence_bound(current, expected):
    print(f"1.0 -> {current}: settled {expected}")
    assert settled(1.0, current) is expected


def sequence_patch(monkeypatch, steps):
    """Make every Ceff update grow by 1% for `steps` updates, then hold."""
    updates = []

    def fake(c1, r, c2, ramp, level, vdd):
        start = c1 + c2
        grown = start * 1.01 ** min(len(updates) + 1, steps)
        updates.append(grown)
        return grown
    monkeypatch.setattr(ceff_module, "ceff_from_ramp", fake)
    return updates


def test_converges_on_last_iteration(monkeypatch, char, header):
    sequence_patch(monkeypatch, MAX_ITERATIONS - 1)
    result = analyze(line(20, 500.0, 50 * FF), char, 0, "rise", 0.1, header)
    print(f"converged {result.converged} after {result.iterations} iterations")
    assert result.converged and result.iterations == MAX_ITERATIONS
    assert result.driver_delay_ns is not None


def test_no_convergence_gives_no_delay(monkeypatch, char, header):
    sequence_patch(monkeypatch, MAX_ITERATIONS)
    result = analyze(line(20, 500.0, 50 * FF), char, 0, "rise", 0.1, header)
    print(f"converged {result.converged} after {result.iterations} iterations")
    assert not result.converged and result.iterations == MAX_ITERATIONS
    assert result.ceff_pf is None and result.driver_delay_ns is None and result.driver_slew_ns is None
    assert result.far_end is None and result.table_delay_ns is None


# Edges and errors

def test_far_end_is_later_and_slower(char, header):
    result = analyze(line(100, 2000.0, 300 * FF), char, 0, "rise", 0.1, header)
    delay, slew = result.far_end["far"]
    print(f"driver {result.driver_delay_ns:.4f} ns / {result.driver_slew_ns:.4f} ns, far end {delay:.4f} / {slew:.4f}")
    assert delay > result.driver_delay_ns and slew > result.driver_slew_ns


def test_anchor_shifts_delays_and_scales_the_driver_slew_and_its_share_of_the_far_end(char, header):
    print("the anchor's shift moves the driver and far-end delays alike; its scale touches the driver's share only")
    result = analyze(line(100, 2000.0, 300 * FF), char, 0, "rise", 0.1, header)
    driver_delay, driver_slew = result.unanchored["driver"]
    far_delay, far_slew = result.unanchored["far"]
    assert result.anchor == "total" and result.anchor_pf == pytest.approx(0.305, rel=1e-9)
    assert result.driver_delay_ns == pytest.approx(driver_delay + result.shift_ns, rel=1e-12)
    assert result.far_end["far"][0] == pytest.approx(far_delay + result.shift_ns, rel=1e-12)
    assert result.driver_slew_ns == pytest.approx(driver_slew * result.scale, rel=1e-12)
    expected = (far_slew**2 - driver_slew**2 + result.driver_slew_ns**2) ** 0.5
    assert result.far_end["far"][1] == pytest.approx(expected, rel=1e-12)
    assert result.scale != 1.0 and result.shift_ns != 0.0


@pytest.mark.parametrize("far, driver, scale, expected", [
    (5.0, 3.0, 2.0, 52**0.5),
    (3.0, 3.0, 1.1, 3.3),
    (100.0, 1.0, 1.5, (10000 + 1.25) ** 0.5),
])
def test_far_slew_hand_values(far, driver, scale, expected):
    print(f"far {far}, driver {driver}, scale {scale}: {ceff_module.far_slew(far, driver, scale, 'x'):.9f}")
    assert ceff_module.far_slew(far, driver, scale, "x") == pytest.approx(expected, rel=1e-12)


def test_far_slew_with_no_wire_share_fails():
    with pytest.raises(DelayError, match="leaves no wire share"):
        ceff_module.far_slew(1.0, 2.0, 0.5, "x")


def test_anchors_differ_on_a_resistive_net(char, header):
    ladder = line(100, 2000.0, 300 * FF)
    total = analyze(ladder, char, 0, "rise", 0.1, header, anchor="total")
    at_ceff = analyze(ladder, char, 0, "rise", 0.1, header, anchor="ceff")
    print(f"anchor at {total.anchor_pf:.4f} pF: {total.driver_delay_ns:.5f} ns; at Ceff {at_ceff.anchor_pf:.4f} pF: "
          f"{at_ceff.driver_delay_ns:.5f} ns")
    assert at_ceff.anchor_pf == pytest.approx(at_ceff.ceff_pf, rel=1e-12) and at_ceff.anchor_pf < total.anchor_pf
    assert at_ceff.driver_delay_ns != total.driver_delay_ns
    with pytest.raises(DelayError, match="anchor 'near' must be one of total, ceff"):
        analyze(ladder, char, 0, "rise", 0.1, header, anchor="near")


def test_pi_ladder_gives_the_same_ceff(char, header):
    ladder = line(100, 2000.0, 300 * FF)
    direct = analyze(ladder, char, 0, "fall", 0.1, header)
    again = analyze(pi_ladder(pi_model(ladder)), char, 0, "fall", 0.1, header)
    assert again.ceff_pf == pytest.approx(direct.ceff_pf, rel=1e-12)
    assert again.ratio == pytest.approx(direct.ratio, rel=1e-9)


@pytest.mark.parametrize("rises, output_edge, expected", [
    (True, "rise", "rise"), (True, "fall", "fall"), (False, "rise", "fall"), (False, "fall", "rise"),
])
def test_input_edge_follows_the_stage(rises, output_edge, expected):
    assert input_edge(rises, output_edge) == expected


def test_ratio_is_pi_resistance_over_the_delay_secant(char, header):
    print("the ratio's driver resistance is the secant of the delay table over 10% either side of Ceff")
    ladder = line(100, 2000.0, 300 * FF)
    result = analyze(ladder, char, 0, "rise", 0.1, header)
    arc = char["arcs"][0]
    low, high = (lookup(arc["index_1"], arc["index_2"], arc["cell_rise"], 0.1, result.ceff_pf * factor)
                 for factor in (0.9, 1.1))
    secant_ohm = (high - low) / (0.2 * result.ceff_pf) * 1000
    assert result.rd_ohm == pytest.approx(secant_ohm, rel=1e-12)
    assert result.ratio == pytest.approx(result.pi.r / secant_ohm, rel=1e-12)


def test_errors(char, header):
    ladder = line(20, 500.0, 50 * FF)
    with pytest.raises(ValueError, match="edge 'up'"):
        analyze(ladder, char, 0, "up", 0.1, header)
    with pytest.raises(OutsideTable, match="index_1 5.1 lies outside"):
        analyze(ladder, char, 0, "rise", 5.1, header)
    with pytest.raises(OutsideTable, match="index_2 .* lies outside"):
        analyze(lumped_ladder(0.1 * FF), char, 0, "rise", 0.1, header)
    with pytest.raises(HeaderError, match="no output_threshold_pct_fall"):
        analyze(ladder, char, 0, "fall", 0.1, {key: value for key, value in header.items()
                                                if key != "output_threshold_pct_fall"})
    unknown = dict(char, corner="nokit")
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        analyze(ladder, unknown, 0, "rise", 0.1, header)


def test_non_positive_transition_raises(char, header):
    changed = copy.deepcopy(char)
    changed["arcs"][0]["rise_transition"] = [[0.0] * len(row) for row in changed["arcs"][0]["rise_transition"]]
    with pytest.raises(DelayError, match="rise_transition: transition 0.0 ns .* is not positive"):
        analyze(line(20, 500.0, 50 * FF), changed, 0, "rise", 0.1, header)


def test_delay_that_does_not_grow_with_load_raises(char, header):
    print("a delay table that is flat in load gives no driver resistance")
    changed = copy.deepcopy(char)
    arc = changed["arcs"][0]
    arc["cell_fall"] = [[0.1 for _ in arc["index_2"]] for _ in arc["index_1"]]
    with pytest.raises(DelayError, match="cell_fall: delay does not grow with load"):
        analyze(line(20, 500.0, 50 * FF), changed, 0, "fall", 0.1, header)


def test_vdd_from_corner(char):
    print(f"{CORNER}: {corner(CORNER).vdd} V")
    assert corner(char["corner"]).vdd == corner(CORNER).vdd
