"""Inductance screen tests."""

import math

import pytest

from ixlo.corners import corner
from ixlo.delay.domain import Outcome
from ixlo.nets.routes import Route
from ixlo.screens import inductance_report as report
from ixlo.screens.inductance import C0, InductanceError, Line, bounds, flagged, line_of, slope_margin

COLD = corner("ss_n40C_1v60")
HOT = corner("ss_100C_1v60")
EPSILON_0 = 8.8541878188e-12
STEP = 1e-9


def hand_line(resistance, capacitance, permittivity=3.9):
    return Line(resistance, capacitance, permittivity / (C0 * C0 * capacitance), permittivity)


def route(name, layer, width_um, length_um, load_ff, **shape):
    return Route(name=name, set="drawn" if shape else "fit", layer=layer, width_um=width_um, length_um=length_um,
                 load_ff=load_ff, drivers=None, source="test", line=0, **shape)


# Bounds

def test_bounds_just_inside_and_just_outside():
    print("a line whose window is open is flagged just inside each bound and not just outside (1e-9 relative); a "
          "line whose lower bound lies past its upper one is flagged nowhere, in either order of the two lines")
    transition = 5e-12
    open_line = hand_line(1e5, 1e-10)
    closed_line = hand_line(1e6, 1e-10)
    lower, upper = bounds(transition, open_line)
    assert lower < upper
    assert flagged(lower * (1 + STEP), transition, open_line)
    assert not flagged(lower * (1 - STEP), transition, open_line)
    assert flagged(upper * (1 - STEP), transition, open_line)
    assert not flagged(upper * (1 + STEP), transition, open_line)

    closed_lower, closed_upper = bounds(transition, closed_line)
    assert closed_upper < closed_lower
    for length in (closed_lower, closed_upper):
        assert not flagged(length * (1 + STEP), transition, closed_line)
        assert not flagged(length * (1 - STEP), transition, closed_line)

    # Judge one route on both lines, in both orders
    length_um = lower * (1 + STEP) * 1e6
    for lines in ([("a", length_um, open_line), ("b", 0.0, closed_line)],
                  [("b", 0.0, closed_line), ("a", length_um, open_line)]):
        judged = report.judge(length_um, transition, lines, 0.0)
        print(f"  order {lines[0][0]}, {lines[1][0]}: flagged {judged.flagged}, margin {judged.margin:.6g}")
        assert judged.flagged
        assert judged.margin == pytest.approx(min(slope_margin(transition, total, line) for total, (_, _, line)
                                                  in zip(judged.total_capacitance, lines)), rel=1e-12)


# Per-length values

@pytest.mark.parametrize("at, scale", [(COLD, 0.756527890), (HOT, 1.235887890)])
def test_minimum_met3_in_si_units(at, scale):
    print(f"minimum-width met3 at {at.name}: C, L and R per metre against a hand calculation from the tech file's "
          "12.37 aF/um^2, 40.99 aF/um, 2.7861 um and 0.047 ohm/sq")
    capacitance = (12.37e-18 * 0.30 + 2 * 40.99e-18) * 1e6
    permittivity = 12.37e-18 * 1e12 * 2.7861e-6 / EPSILON_0
    inductance = permittivity / (C0 ** 2 * capacitance)
    resistance = 0.047 * scale / 0.30 * 1e6
    line = line_of("met3", 0.30, at)
    print(f"  C {line.capacitance:.6e} F/m (hand {capacitance:.6e}), L {line.inductance:.6e} H/m "
          f"(hand {inductance:.6e}), R {line.resistance:.6e} ohm/m (hand {resistance:.6e}), "
          f"sqrt(LC) {line.flight * 1e9:.4f} ps/mm")
    assert line.capacitance == pytest.approx(capacitance, rel=1e-6)
    assert line.inductance == pytest.approx(inductance, rel=1e-6)
    assert line.resistance == pytest.approx(resistance, rel=1e-6)
    assert line.flight * 1e9 == pytest.approx(6.58, abs=0.01)


# Refused inputs

@pytest.mark.parametrize("layer, width_um, expected", [("met3", 0.0, "width of the met3 line"),
                                                       ("met9", 0.3, "layer 'met9'")])
def test_undefined_line_is_refused(layer, width_um, expected):
    print(f"a route on {layer} of width {width_um} um has no defined C, and the screen stops with an error that "
          "names the route")
    case = report.route_cases([route("bad_route", layer, width_um, 1000, 10)], ["buf_8"])[0]
    with pytest.raises(InductanceError, match=rf"bad_route: .*{expected}"):
        report.route_lines(case, COLD)


def test_garbled_results_file_is_refused(tmp_path):
    print("a results.csv without the driver_slew_ns column stops the screen rather than being passed over")
    from ixlo.report import provenance

    (tmp_path / "results.csv").write_text("corner,driver,route\nss_n40C_1v60,buf_8,r\n")
    provenance.write(tmp_path / "provenance.json", {
        "date": "2026-12-21 06:30 UTC", "commit": "0123abc", "ngspice": "ngspice-45", "magic": "8.3.629",
        "kit": "sky130A", "driver_extraction": "Magic ngspice(hrhc)", "wire_extraction": "tech-file ladders",
        "route_files": [{"path": "nets/default.toml", "sha256": "5d4d0d8bffc7c496"}]})
    with pytest.raises(InductanceError, match="lacks the columns .*driver_slew_ns"):
        report.read_results(tmp_path, [])
    (tmp_path / "provenance.json").write_text('{"route_files": []}\n')
    with pytest.raises(InductanceError, match="provenance.json: no date"):
        report.read_results(tmp_path, [])


def test_net_without_transition_is_undecided():
    print("a net whose analysis gave no driver slew is reported as undecided, with no margin, never as unflagged")
    case = report.route_cases([route("r", "met3", "min", 1000, 10)], ["buf_8"])[0]
    rows = report.case_rows([case], [COLD], {("r", "buf_8", COLD.name): report.Transition(None, None, "model",
                                                                                        "not converged")})
    assert [row["verdict"] for row in rows] == ["undecided: not converged"]
    assert rows[0]["margin"] == ""


# Driver pin against far end

R19_LENGTH_UM = 5000


def analysed(driver_slews, far_slews):
    """A stand-in for the analysis, with an ideal ramp at the driver pin and another at the far end."""
    def analyze_routes(cell, at, routes, slews_ns, arc=None, **_):
        outcomes = {}
        for net in routes:
            for slew in slews_ns:
                for edge in ("rise", "fall"):
                    outcomes[net.name, slew, edge] = Outcome(net.name, slew, edge, "model", None, None, None, None,
                                                             None, None, driver_slews[edge], None, far_slews[edge])
        return outcomes, {}
    return analyze_routes


def test_transition_is_read_at_the_driver_pin(monkeypatch):
    print("on the 5 mm minimum met4 route of the R19 case driven by buf_8, the screen takes the slower edge of the "
          "driver pin's transitions, not the far end's")
    import ixlo.delay.domain as domain

    case = report.route_cases([route("m4_5mm", "met4", "min", R19_LENGTH_UM, 5)], ["buf_8"])
    monkeypatch.setattr(domain, "analyze_routes", analysed({"rise": 0.30, "fall": 0.32}, {"rise": 0.90, "fall": 0.95}))
    found = report.driver_transitions(case, [COLD], (0.06,), log=lambda message: None)
    transition = found["m4_5mm", "buf_8", COLD.name]
    print(f"  tr {transition.transition_ns} ns from the {transition.source}")
    assert transition.transition_ns == 0.32


def test_far_end_transition_against_the_driver_pin():
    print("with the driver pin's transition just inside the lower bound and the far end's just outside it, the lower "
          "side of the inequality holds for the first and not the second")
    for at in (COLD, HOT):
        line = line_of("met4", 0.30, at)
        length_m = R19_LENGTH_UM * 1e-6

        # Place the driver pin just inside the lower bound and the far end just past it
        driver_pin = 2 * line.flight * length_m * (1 - 1e-6)
        far_end = 2 * line.flight * length_m * (1 + 1e-6)
        lower_pin, upper = bounds(driver_pin, line)
        lower_far, _ = bounds(far_end, line)
        print(f"  {at.name}: 5 mm, driver pin {driver_pin * 1e12:.6f} ps gives a lower bound of {lower_pin * 1e3:.6f} "
              f"mm, far end {far_end * 1e12:.6f} ps {lower_far * 1e3:.6f} mm; the upper bound is {upper * 1e3:.3f} mm")
        assert lower_pin < length_m < lower_far

        # A 5 mm minimum met4 route lies past its upper bound, so neither transition flags it
        assert upper < length_m
        assert not flagged(length_m, driver_pin, line) and not flagged(length_m, far_end, line)

        # Inside the window the swap decides the verdict
        short_m = upper / 2
        pin_short = 2 * line.flight * short_m * (1 - 1e-6)
        far_short = 2 * line.flight * short_m * (1 + 1e-6)
        print(f"  {at.name}: {short_m * 1e3:.3f} mm, flagged on the driver pin's {pin_short * 1e12:.6f} ps, not on the "
              f"far end's {far_short * 1e12:.6f} ps")
        assert flagged(short_m, pin_short, line)
        assert not flagged(short_m, far_short, line)


# Multi-layer rule and margin

def test_route_on_two_layers_is_judged_on_its_whole_length():
    print("1.4 mm of minimum met3 and met4, 0.5 mm of it on met4, in both orders: the met4 line holds the inequality "
          "over the whole length though its own leg lies below the lower bound, and the met3 line lies past its upper "
          "bound, so the route is flagged through met4 alone")
    for first, second, via_at in (("met3", "met4", 900), ("met4", "met3", 500)):
        shaped = route(f"{first}_{second}", first, "min", 1400, 10, via_at_um=via_at, via_layer=second)
        lines = {layer: (length, line) for layer, length, line in
                 report.route_lines(report.route_cases([shaped], ["buf_8"])[0], COLD)}
        assert lines["met4"][0] == pytest.approx(500) and lines["met3"][0] == pytest.approx(900)
        met4, met3 = lines["met4"][1], lines["met3"][1]
        transition = 2 * met4.flight * 1000e-6
        (lower4, upper4), (lower3, upper3) = bounds(transition, met4), bounds(transition, met3)
        print(f"  {first} first: met4 {lower4 * 1e3:.4f} to {upper4 * 1e3:.4f} mm, met3 {lower3 * 1e3:.4f} to "
              f"{upper3 * 1e3:.4f} mm")
        assert 500e-6 < lower4 < 1400e-6 < upper4
        assert 900e-6 < lower3 and upper3 < 1400e-6
        judged = report.judge(1400, transition, report.route_lines(report.route_cases([shaped], ["buf_8"])[0], COLD),
                              10)
        order = [layer for layer, _, _ in report.route_lines(report.route_cases([shaped], ["buf_8"])[0], COLD)]
        assert order == [first, second]
        assert judged.flagged
        assert dict(zip(order, judged.inside)) == {"met4": True, "met3": False}

        # Check that each line's margin stays at or below its lower bound over the length
        for (layer, _, line), total in zip(report.route_lines(report.route_cases([shaped], ["buf_8"])[0], COLD),
                                           judged.total_capacitance):
            assert slope_margin(transition, total, line) <= bounds(transition, line)[0] / 1400e-6


def test_margin_against_a_hand_calculation():
    print("1 mm of minimum met3 with 10 fF and a 200 ps transition: the margin is the slope over twice the line "
          "impedance, from the formula in the test")
    case = report.route_cases([route("m3_1mm", "met3", "min", 1000, 10)], ["buf_8"])[0]
    lines = report.route_lines(case, COLD)
    capacitance = (12.37e-18 * 0.30 + 2 * 40.99e-18) * 1e6
    permittivity = 12.37e-18 * 1e12 * 2.7861e-6 / EPSILON_0
    impedance = math.sqrt(permittivity) / (C0 * capacitance)
    total = capacitance * 1e-3 + 10e-15
    margin = 200e-12 / total / (2 * impedance)
    judged = report.judge(1000, 200e-12, lines, 10)
    print(f"  net {total * 1e15:.3f} fF, Z0 {impedance:.3f} ohm, margin {judged.margin:.4f} (hand {margin:.4f})")
    assert judged.total_capacitance[0] == pytest.approx(total, rel=1e-6)
    assert judged.margin == pytest.approx(margin, rel=1e-6)
    assert not judged.flagged


def test_slice_signals_couple_to_straps_alone():
    print("in a slice, the outer signals take sidewall capacitance to the strap beside them, the inner ones none, "
          "because their neighbours switch; met2 signals under met3 straps take none")
    from ixlo.kit import metal
    from ixlo.nets.slices import load_slices
    from ixlo.paths import ROOT

    slices = {found.name: found for found in load_slices(ROOT / "nets" / "slices.toml")}
    strap = metal("met3").coupling_per_um(0.30)
    cases = {case.name: case for case in report.slice_cases([slices["m3_buf8_1mm_r102"], slices["m2m3_buf8_1mm"]])}
    expected = {"m3_buf8_1mm_r102.s1": strap, "m3_buf8_1mm_r102.s2": 0.0, "m3_buf8_1mm_r102.s3": 0.0,
                "m3_buf8_1mm_r102.s4": strap, "m2m3_buf8_1mm.s5": 0.0, "m2m3_buf8_1mm.s8": 0.0}
    for name, coupling in expected.items():
        print(f"  {name}: {cases[name].coupling_f_per_um * 1e18:.3f} aF/um")
        assert cases[name].coupling_f_per_um == pytest.approx(coupling, rel=1e-12)
    line = report.route_lines(cases["m3_buf8_1mm_r102.s1"], COLD)[0][2]
    assert line.capacitance == pytest.approx((12.37e-18 * 0.30 + 2 * 40.99e-18 + strap) * 1e6, rel=1e-9)
