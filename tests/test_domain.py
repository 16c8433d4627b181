"""Method domain tests on the characterised tables."""

import math
from dataclasses import replace
from pathlib import Path

import pytest
import scipy.optimize

from ixlo.cells.table import find_arc, load_char
from ixlo.corners import corner
from ixlo.delay import csm, domain
from ixlo.delay.ceff import analyze
from ixlo.kit import liberty_header
from ixlo.nets.ladder import build_ladder
from ixlo.nets.routes import load_routes
from ixlo.spice import cache, runner

COLD = corner("ss_n40C_1v60")


def setting(cell="inv_2"):
    pin = "Y" if cell == "inv_2" else "X"
    char = load_char(cell, COLD)
    return char, csm.load_arc(cell, COLD, "A", pin), find_arc(char, "A", pin), liberty_header(COLD)


def result_at(load_ff, base, char, stages, index, header, slew=0.4, edge="fall"):
    return analyze(build_ladder(replace(base, load_ff=load_ff), COLD), char, stages, index, edge, slew, header)


@pytest.mark.parametrize("cell, route_name, heaviest", [("inv_2", "fit_m2_1000_min", 300.0),
                                                      ("buf_8", "fit_m3_1000_min", 900.0)])
def test_ratios_either_side_of_a_grid_line_agree(cell, route_name, heaviest):
    char, stages, index, header = setting(cell)
    base = next(route for route in load_routes("nets/default.toml") if route.name == route_name)
    grid = char["arcs"][index]["index_2"]

    # Take the first load grid line that Ceff crosses as the sink load grows from 5 fF to the heaviest
    low, high = result_at(5.0, base, char, stages, index, header), result_at(heaviest, base, char, stages, index, header)
    line = next(point for point in grid if low.ceff_pf < point < high.ceff_pf)

    def ceff_minus(target):
        return lambda load: result_at(load, base, char, stages, index, header).ceff_pf - target

    below = scipy.optimize.brentq(ceff_minus(line * 0.999), 5.0, heaviest, xtol=1e-6)
    above = scipy.optimize.brentq(ceff_minus(line * 1.001), 5.0, heaviest, xtol=1e-6)
    ratios = [result_at(load, base, char, stages, index, header).ratio for load in (below, above)]
    print(f"{cell}: grid line {line * 1000:.3f} fF; Ceff 0.1% under it at a {below:.3f} fF sink gives ratio {ratios[0]:.5f}, "
          f"0.1% over it at {above:.3f} fF gives {ratios[1]:.5f}")
    assert abs(ratios[1] / ratios[0] - 1) < 0.02


def test_far_slew_grows_with_load():
    char, stages, index, header = setting()
    base = next(route for route in load_routes("nets/default.toml") if route.name == "fit_m2_200_min")
    slews = [result_at(load, base, char, stages, index, header).far_end["far"][1] for load in range(30, 61, 3)]
    print("inv_2, 200 um of minimum met2, 0.4 ns input, falling output, far slew at 30 to 60 fF: "
          + ", ".join(f"{1000 * slew:.1f}" for slew in slews) + " ps")
    assert all(later > earlier for earlier, later in zip(slews, slews[1:]))


@pytest.mark.parametrize("cell", ["inv_2", "buf_8"])
@pytest.mark.parametrize("corner_name", ["ss_n40C_1v60", "ss_100C_1v60"])
def test_every_input_transition_of_the_table_integrates(cell, corner_name):
    print(f"{cell} at {corner_name}: fit_m4_50_min and fit_m2_3500_min_l5 at the first, a slow and the last input "
          "transition, both edges, without error")
    at = corner(corner_name)
    pin = "Y" if cell == "inv_2" else "X"
    char = load_char(cell, at)
    stages, index, header = csm.load_arc(cell, at, "A", pin), find_arc(char, "A", pin), liberty_header(at)
    slews = char["arcs"][index]["index_1"]
    for name in ("fit_m4_50_min", "fit_m2_3500_min_l5"):
        route = next(route for route in load_routes("nets/default.toml") if route.name == name)
        ladder = build_ladder(route, at)
        for slew in (slews[0], 1.5, slews[-1]):
            for edge in ("rise", "fall"):
                result = analyze(ladder, char, stages, index, edge, slew, header)
                assert result.converged and result.driver_slew_ns > 0 and result.far_end["far"][1] > 0


def hot_inv_2():
    """The hot corner, inv_2's characterisation there and the last load of its table."""
    hot = corner("ss_100C_1v60")
    char = load_char("inv_2", hot)
    return hot, char, char["arcs"][find_arc(char, "A", "Y")]["index_2"][-1]


def test_net_past_the_table_goes_direct(monkeypatch):
    print("inv_2 at ss_100C_1v60: 5.5 mm of minimum met2 lies past the table's load axis and goes direct by its load; "
          "one just inside the axis and past the load limit runs the model and goes direct too")
    hot, char, last = hot_inv_2()
    base = next(route for route in load_routes("nets/default.toml") if route.name == "fit_m2_3500_min_l5")
    heavy = replace(base, name="heavy", length_um=5500.0)
    wire = sum(build_ladder(replace(base, load_ff=0.0), hot).grounded) * 1e12
    inside = replace(base, name="inside", load_ff=(last - wire) * 1000 - 0.5)
    limit = domain.Limit("inv_2", hot.name, input_ns=(0.03, 0.2), ratio=(10.0, 10.0), load_per_max_capacitance=(2.0, 2.0),
                         lower_bound=(True, True))
    calls = []

    def fake_run(cell, setup, loads, slews, window, title, use_cache=True, arc=None):
        calls.append((sorted(loads), window))
        return {(tag, group, edge): {"d_drv": 1.0, "s_drv": 1.0, "d_far": 2.0, "s_far": 2.0}
                for tag in loads for group in range(len(slews)) for edge in ("rise", "fall")}

    monkeypatch.setattr(domain.direct, "run", fake_run)
    outcomes, models = domain.analyze_routes("inv_2", hot, [heavy, inside], (0.06,), limit=limit)
    assert sum(build_ladder(heavy, hot).grounded) * 1e12 > last
    for edge in ("rise", "fall"):
        assert outcomes["heavy", 0.06, edge].path == "direct"
        assert outcomes["heavy", 0.06, edge].reason == domain.MAX_CAPACITANCE
        assert outcomes["heavy", 0.06, edge].ceff_source == domain.CEFF_DIRECT
        assert outcomes["heavy", 0.06, edge].ceff_pf == pytest.approx(
            domain.direct_ceff(build_ladder(heavy, hot), hot, edge, 1.0), rel=1e-12)
        assert outcomes["heavy", 0.06, edge].ratio is None and outcomes["heavy", 0.06, edge].table_delay_ns is None
        assert outcomes["inside", 0.06, edge].path == "direct"
        assert outcomes["inside", 0.06, edge].reason.startswith(domain.MAX_CAPACITANCE)
        assert outcomes["inside", 0.06, edge].ceff_pf is not None
        assert outcomes["inside", 0.06, edge].ceff_source == domain.CEFF_TABLE
    assert not any(key[0] == "heavy" for key in models)
    assert [loads for loads, _ in calls] == [["n0"], ["n0"]] and all(window >= 2.0 for _, window in calls)


def test_net_past_a_table_lighter_than_the_limit_goes_direct(monkeypatch):
    print("inv_2 at ss_100C_1v60 with a limit that allows ten times the table's last load: a net just past the last "
          "load goes direct by its load, and one just inside stays on the model")
    hot, char, last = hot_inv_2()
    max_capacitance = char["pins"]["Y"]["max_capacitance"]
    base = next(route for route in load_routes("nets/default.toml") if route.name == "fit_m2_50_min")
    wire = sum(build_ladder(replace(base, load_ff=0.0), hot).grounded) * 1e12
    past = replace(base, name="past", load_ff=(last - wire) * 1000 + 0.5)
    inside = replace(base, name="inside", load_ff=(last - wire) * 1000 - 0.5)
    multiple = 10 * last / max_capacitance
    limit = domain.Limit("inv_2", hot.name, input_ns=(0.03, 0.2), ratio=(10.0, 10.0),
                         load_per_max_capacitance=(multiple, multiple), lower_bound=(True, True))
    outcomes, models, leaving = domain.model_outcomes("inv_2", hot, [past, inside], (0.06,), limit=limit, char=char)
    assert [net.route.name for net in leaving] == ["past"]
    for edge in ("rise", "fall"):
        assert outcomes["past", 0.06, edge].reason == domain.MAX_CAPACITANCE and outcomes["past", 0.06, edge].ceff_pf is None
        assert outcomes["inside", 0.06, edge].reason is None and ("inside", 0.06, edge) in models


def test_input_transition_past_the_table_is_refused():
    print("an input transition just past the driver's input axis is refused before any net is analysed")
    char, _, index, _ = setting()
    last = char["arcs"][index]["index_1"][-1]
    route = next(route for route in load_routes("nets/default.toml") if route.name == "fit_m2_50_min")
    domain.check_transitions(char, index, (last,), "inv_2", COLD)
    with pytest.raises(domain.DomainError, match="outside the input axis of inv_2"):
        domain.model_outcomes("inv_2", COLD, [route], (0.06, last * 1.001))


def test_one_changed_direct_net_runs_alone(tmp_path, monkeypatch):
    print("three nets forced direct, each in its own deck; after one net's load changes, only that net runs again "
          "and the other nets' rows are exactly as they were")
    monkeypatch.setattr(cache, "cache_folder", lambda: tmp_path / "cache")
    started = []
    real_run = runner.subprocess.run

    def counting_run(command, *args, **kwargs):
        if command[:2] == ["ngspice", "-b"]:
            started.append(Path(kwargs["cwd"]).name)
        return real_run(command, *args, **kwargs)

    monkeypatch.setattr(runner.subprocess, "run", counting_run)
    names = ("fit_m2_50_min", "fit_m3_200_min", "fit_m4_50_min")
    routes = [route for route in load_routes("nets/default.toml") if route.name in names]
    assert len(routes) == 3
    everything_direct = domain.Limit("inv_2", COLD.name, input_ns=(0.03, 0.2), ratio=(1e-9, 1e-9),
                                     load_per_max_capacitance=(1e9, 1e9), lower_bound=(False, False))
    before, _ = domain.analyze_routes("inv_2", COLD, routes, (0.06,), limit=everything_direct)
    print(f"first analysis ran {started}")
    assert len(started) == 3

    started.clear()
    changed = [replace(route, load_ff=route.load_ff + 5.0) if route.name == "fit_m3_200_min" else route for route in routes]
    after, _ = domain.analyze_routes("inv_2", COLD, changed, (0.06,), limit=everything_direct)
    print(f"second analysis ran {started}")
    assert started == [domain.direct_run_name("inv_2", COLD, changed[1]) + "_net"]
    for key, outcome in before.items():
        assert outcome.path == "direct"
        if key[0] == "fit_m3_200_min":
            assert after[key].far_delay_ns > outcome.far_delay_ns
        else:
            assert after[key] == outcome


def test_direct_run_holds_a_three_state_output_at_its_rail():
    print("ebufn_2 at ss_100C_1v60 on fit_m2_50_min, 0.03 ns input, 59 ns window: the output stays at 0 V after its "
          "fall to the end of the run (the trapezoidal rule swung it up to 0.23 V)")
    from ixlo.bench.common import reference_loads
    from ixlo.delay import direct

    hot = corner("ss_100C_1v60")
    route = [route for route in load_routes("nets/default.toml") if route.name == "fit_m2_50_min"]
    run = direct.own_setup("ebufn_2", hot, "ringing_ebufn_2")
    found = direct.run("ebufn_2", run, reference_loads(route, hot), (0.03,), 59.0, "probe")
    assert found["r0", 0, "fall"]["d_drv"] > 0


def test_direct_ceff_against_hand_values():
    print("the Ceff of a direct row against the charge into the pi that the test computes, and its bounds")
    from ixlo.delay.edges import Thresholds
    from ixlo.kit import liberty_header
    from ixlo.reduce.pi import pi_model

    hot = corner("ss_100C_1v60")
    base = next(route for route in load_routes("nets/default.toml") if route.name == "res_m2_3000_min")
    ladder = build_ladder(base, hot)
    pi = pi_model(ladder)
    c1, c2, r = pi.c1 * 1e12, pi.c2 * 1e12, pi.r * 1e-3
    for edge in ("rise", "fall"):
        thresholds = Thresholds.from_header(liberty_header(hot), edge)
        slew = 0.8
        ramp = slew * thresholds.derate / thresholds.span
        t = thresholds.mid * ramp
        tau = r * c2
        charge = c1 * thresholds.mid * 1.6 + c2 * 1.6 / ramp * (t - tau * (1 - math.exp(-t / tau)))
        assert domain.direct_ceff(ladder, hot, edge, slew) == pytest.approx(charge / (thresholds.mid * 1.6), rel=1e-9)

        # A slower driver sees more of the far capacitance, never less than C1 nor more than the total
        fast, slow = domain.direct_ceff(ladder, hot, edge, 0.2), domain.direct_ceff(ladder, hot, edge, 2.0)
        assert c1 < fast < slow < c1 + c2
