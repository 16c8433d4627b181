"""Thevenin driver fit."""

import math
from pathlib import Path

import numpy as np
import pytest
import scipy.integrate
import scipy.optimize

from ixlo.cells.table import load_char, lookup, slope_2
from ixlo.delay.edges import HeaderError, Thresholds
from ixlo.delay.thevenin import SMALL_RAMP, TheveninError, fit, slew_elasticity, unit_crossing
from ixlo.kit import liberty_header

CASES = Path(__file__).resolve().parent / "cases" / "delay"
CORNER = "ss_100C_1v60"

# Unequal thresholds and a derate, so that a mix-up of rise and fall shows
SKEWED = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 45.0, "output_threshold_pct_fall": 55.0,
    "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
    "slew_lower_threshold_pct_fall": 30.0, "slew_upper_threshold_pct_fall": 70.0,
    "slew_derate_from_library": 0.8,
}


def simulate(start, ramp, time_constant, levels):
    """Crossing times of a unit ramp through one RC lag, by an ODE solve."""
    def rate(segment):
        def derivative(t, v):
            u = min(max((t - start) / ramp, 0.0), 1.0) if segment == 0 else 1.0
            return [(u - v[0]) / time_constant]
        return derivative

    pieces = []
    first = scipy.integrate.solve_ivp(rate(0), (start, start + ramp), [0.0], method="DOP853", rtol=1e-11,
                                      atol=1e-14, dense_output=True)
    pieces.append(first)
    stop = start + ramp + 40 * time_constant
    second = scipy.integrate.solve_ivp(rate(1), (start + ramp, stop), first.y[:, -1], method="DOP853",
                                       rtol=1e-11, atol=1e-14, dense_output=True)
    pieces.append(second)

    times = []
    for level in levels:
        for piece in pieces:
            low, high = piece.t[0], piece.t[-1]
            if (piece.sol(low)[0] - level) * (piece.sol(high)[0] - level) <= 0:
                times.append(scipy.optimize.brentq(lambda t: piece.sol(t)[0] - level, low, high, xtol=1e-15))
                break
        else:
            raise AssertionError(f"level {level} never crossed")
    return times


def table_point(char, edge, slew, load):
    arc = char["arcs"][0]
    delay_table, slew_table = ("cell_rise", "rise_transition") if edge == "rise" else ("cell_fall", "fall_transition")
    return (
        lookup(arc["index_1"], arc["index_2"], arc[delay_table], slew, load),
        lookup(arc["index_1"], arc["index_2"], arc[slew_table], slew, load),
        slope_2(arc["index_1"], arc["index_2"], arc[slew_table], slew, load),
    )


@pytest.mark.parametrize("header_name", ["kit", "skewed"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slew, load", [(0.2, 0.05), (0.04, 0.004), (3.7, 2.9)])
def test_fit_reproduces_table_into_lumped_load(header_name, edge, slew, load):
    header = liberty_header(CORNER) if header_name == "kit" else SKEWED
    thresholds = Thresholds.from_header(header, edge)
    char = load_char("buf_8", CORNER, root=CASES)
    delay, transition, slope = table_point(char, edge, slew, load)
    driver = fit(delay, transition, slope, load, thresholds)
    print(f"{header_name} {edge} at {slew} ns, {load} pF: {driver}")

    # Drive the lumped load and compare with the table
    time_constant = driver.rd_ohm * 1e-3 * load
    mid, early, late = simulate(driver.start_ns, driver.ramp_ns, time_constant,
                                (thresholds.mid, thresholds.early, thresholds.late))
    assert mid == pytest.approx(delay, rel=1e-3)
    assert (late - early) / thresholds.derate == pytest.approx(transition, rel=1e-3)
    assert driver.rd_ohm > 0 and driver.ramp_ns > 0


def ideal_slew(rd_ohm, ramp, load, thresholds):
    _, early, late = simulate(0.0, ramp, rd_ohm * 1e-3 * load, (thresholds.mid, thresholds.early, thresholds.late))
    return (late - early) / thresholds.derate


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fit_recovers_ideal_source(edge):
    thresholds = Thresholds.from_header(SKEWED, edge)
    rd_ohm, ramp, start, load = 1800.0, 0.15, 0.07, 0.06
    print(f"ideal source {rd_ohm} ohm, {ramp} ns ramp into {load} pF")

    # Tabulate the ideal source's delay, transition and transition slope
    mid, early, late = simulate(start, ramp, rd_ohm * 1e-3 * load, (thresholds.mid, thresholds.early, thresholds.late))
    transition = (late - early) / thresholds.derate
    step = load * 1e-4
    slope = (ideal_slew(rd_ohm, ramp, load + step, thresholds)
             - ideal_slew(rd_ohm, ramp, load - step, thresholds)) / (2 * step)

    driver = fit(mid, transition, slope, load, thresholds)
    print(f"fitted {driver}")
    assert driver.rd_ohm == pytest.approx(rd_ohm, rel=1e-4)
    assert driver.ramp_ns == pytest.approx(ramp, rel=1e-4)
    assert driver.start_ns == pytest.approx(start, rel=1e-4)


@pytest.mark.parametrize("elasticity, fits", [
    (math.nextafter(1.0, 0.0), True),
    (1.0, False),
    (1.0001, False),
    (1e-6, True),
    (0.0, False),
    (-0.2, False),
])
def test_fit_limits(elasticity, fits):
    thresholds = Thresholds.from_header(SKEWED, "rise")
    transition, load = 0.3, 0.1
    slope = elasticity * transition / load
    print(f"elasticity {elasticity!r}: fit expected {fits}")
    if fits:
        driver = fit(0.4, transition, slope, load, thresholds)
        assert driver.rd_ohm > 0 and driver.elasticity == pytest.approx(elasticity, rel=1e-12)
    else:
        with pytest.raises(TheveninError, match="needs it in \\(0, 1\\)"):
            fit(0.4, transition, slope, load, thresholds)


@pytest.mark.parametrize("transition, load, message", [
    (0.3, 0.0, "load 0.0 pF must be positive"),
    (0.3, float("nan"), "load nan pF must be positive"),
    (0.0, 0.1, "transition 0.0 ns must be positive"),
])
def test_fit_bad_point(transition, load, message):
    thresholds = Thresholds.from_header(SKEWED, "fall")
    with pytest.raises(TheveninError, match=message):
        fit(0.4, transition, 1.0, load, thresholds)


@pytest.mark.parametrize("fraction", [0.1, 0.5, 0.9])
@pytest.mark.parametrize("ramp", [1e-3, 0.05, 0.7, 3.0, 40.0])
def test_unit_crossing_and_slope(fraction, ramp):
    time, rate = unit_crossing(fraction, ramp)
    exact = simulate(0.0, ramp, 1.0, (fraction,))[0]
    step = ramp * 1e-5
    numeric = (unit_crossing(fraction, ramp + step)[0] - unit_crossing(fraction, ramp - step)[0]) / (2 * step)
    print(f"ramp {ramp}, level {fraction}: {time} (ODE {exact}), slope {rate} (difference {numeric})")
    assert time == pytest.approx(exact, rel=1e-8)
    assert rate == pytest.approx(numeric, rel=1e-5, abs=1e-8)


@pytest.mark.parametrize("fraction", [0.1, 0.9])
def test_unit_crossing_short_ramp(fraction):
    print(f"level {fraction} on both sides of the short-ramp series limit {SMALL_RAMP}")
    below = unit_crossing(fraction, math.nextafter(SMALL_RAMP, 0.0))
    above = unit_crossing(fraction, SMALL_RAMP)
    assert below == pytest.approx(above, rel=1e-9)
    assert unit_crossing(fraction, 1e-9)[1] == pytest.approx(0.5, rel=1e-8)
    assert unit_crossing(fraction, 0.0) == pytest.approx((-math.log(1 - fraction), 0.5), rel=1e-15)


def test_elasticity_falls_from_one_to_zero():
    thresholds = Thresholds.from_header(SKEWED, "rise")
    values = [slew_elasticity(thresholds, ramp) for ramp in np.linspace(0.0, 60.0, 601)]
    print(f"elasticity from {values[0]} to {values[-1]}")
    assert values[0] == 1.0 and values[-1] < 1e-3
    assert all(later <= earlier for earlier, later in zip(values, values[1:]))


@pytest.mark.parametrize("key, value, message", [
    ("slew_upper_threshold_pct_rise", 100.0, "lies outside"),
    ("slew_lower_threshold_pct_rise", 95.0, "not lower < upper"),
    ("output_threshold_pct_rise", "half", "not a number"),
    ("slew_derate_from_library", 0.0, "must be positive"),
])
def test_bad_header(key, value, message):
    header = dict(SKEWED, **{key: value})
    with pytest.raises(HeaderError, match=message):
        Thresholds.from_header(header, "rise")


def test_header_missing_key():
    header = dict(SKEWED)
    del header["slew_lower_threshold_pct_fall"]
    with pytest.raises(HeaderError, match="no slew_lower_threshold_pct_fall"):
        Thresholds.from_header(header, "fall")


def test_fall_thresholds_mirror():
    rise = Thresholds.from_header(SKEWED, "rise")
    fall = Thresholds.from_header(SKEWED, "fall")
    print(f"rise {rise}, fall {fall}")
    assert (rise.mid, rise.early, rise.late) == pytest.approx((0.45, 0.1, 0.9))
    assert (fall.mid, fall.early, fall.late) == pytest.approx((0.45, 0.3, 0.7))
