"""Arcs of a route: analysis rows, direct-run stimulus and the model against direct runs."""

from dataclasses import replace

import pytest

from ixlo import analysis
from ixlo.cells.drivers import driver, route_arc
from ixlo.corners import corner
from ixlo.delay import direct, domain
from ixlo.nets.analysed import route_ladder
from ixlo.nets.routes import load_routes

COLD = corner("ss_n40C_1v60")
LEVELS = {"low_rise": 0.2, "high_rise": 0.8}


def routes_with_arcs():
    base = [route for route in load_routes("nets/default.toml") if route.set == "resistive"][:2]
    return [replace(base[0], name="select", drivers=("mux2i_2",), input_pin="S", when="!A0&A1"),
            replace(base[1], name="enable", drivers=("ebufn_2",), input_pin="TE_B", when="A"),
            replace(base[1], name="data", drivers=("ebufn_2", "mux2i_2"))]


def fake_model_outcomes(cell, corner, routes, slews_ns, *args, arc=None, **kwargs):
    """Every case on the model, with the input pin's letter count as driver delay so that rows show their arc."""
    outcomes = {}
    for route in routes:
        for slew in slews_ns:
            for edge in driver(cell).output_edges(arc):
                outcomes[route.name, slew, edge] = domain.Outcome(route.name, slew, edge, "model", None, 0.1, 0.01, 0.1,
                                                                  0.1, len(arc.related_pin), 0.2, 0.3, 0.4)
    return outcomes, {}, []


# Analysis rows

def test_rows_follow_each_routes_arc(monkeypatch):
    print("a route through mux2i_2's S arc and one through ebufn_2's enable give rows of their arcs; the enable arc "
          "times one output edge; a route without an arc takes the first arc or the one chosen for its driver")
    monkeypatch.setattr(domain, "model_outcomes", fake_model_outcomes)
    rows = analysis.analyze_all(routes_with_arcs(), ("ebufn_2", "mux2i_2"), (COLD,), (0.06,), 1, lambda _: None,
                                chosen={"mux2i_2": ("S", "A0&!A1")})
    found = [(row["driver"], row["route"], row["arc"], row["output_edge"], row["driver_delay_ns"]) for row in rows]
    print("\n".join(map(str, found)))
    assert found == [
        ("ebufn_2", "enable", "TE_B->Z when A", "rise", 4),
        ("ebufn_2", "data", "A->Z", "rise", 1),
        ("ebufn_2", "data", "A->Z", "fall", 1),
        ("mux2i_2", "select", "S->Y when !A0&A1", "rise", 1),
        ("mux2i_2", "select", "S->Y when !A0&A1", "fall", 1),
        ("mux2i_2", "data", "S->Y when A0&!A1", "rise", 1),
        ("mux2i_2", "data", "S->Y when A0&!A1", "fall", 1),
    ]


# Direct-run stimulus

def test_select_arc_is_wired_with_its_side_inputs(tmp_path):
    print("mux2i_2 S when !A0&A1: A0 tied low, A1 high, S on the ramp")
    netlist = tmp_path / "mux.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__mux2i_2 A0 A1 S VGND VNB VPB VPWR Y\n.ends\n")
    card = direct.instance("mux2i_2", netlist, "x", "in0", "out", route_arc("mux2i_2", "S", "!A0&A1"))
    assert card == "Xx 0 vpwr in0 0 0 vpwr vpwr out sky130_fd_sc_hd__mux2i_2"


def test_output_edges_of_each_arc_kind():
    assert direct.output_edges("inv_2") == {"rise": "fall", "fall": "rise"}
    assert direct.output_edges("mux2i_2", route_arc("mux2i_2", "S", "A0&!A1")) == {"rise": "rise", "fall": "fall"}
    assert direct.output_edges("mux2i_2", route_arc("mux2i_2", "S", "!A0&A1")) == {"rise": "fall", "fall": "rise"}
    assert direct.output_edges("ebufn_2", route_arc("ebufn_2", "TE_B", "A")) == {"fall": "rise"}
    assert direct.output_edges("ebufn_2", route_arc("ebufn_2", "TE_B", "!A")) == {"fall": "fall"}


def test_enable_stimulus_turns_off_pulls_and_enables():
    print("TE_B starts low (on), turns the driver off with a 50 ps edge, a 1 kOhm pull holds Z at the rail opposite "
          "its driven level, and TE_B falls with its ramp after the pull lets go")
    level = dict(LEVELS, low_fall=0.2, high_fall=0.8)
    timed = direct.enable_stimulus("en", "pl", "z", "fall", 1.6, 0.06, 2.0, 1.5, 1.6, level)
    print("\n".join(timed["cards"]))
    source, pull, current = timed["cards"]
    assert source == "Ven en 0 pwl(0n 0 0.2n 0 0.25n 1.6 2n 1.6 2.1n 0 4.1n 0 4.2n 1.6)"
    assert pull == "Vpl pl 0 pwl(0n 0 0.35n 0 0.4n 0.001 1.85n 0.001 1.9n 0)"
    assert current == "Bpl z 0 i=v(pl)*(v(z)-(0))"
    assert timed["enable"] == pytest.approx(2.0) and timed["end"] == pytest.approx(2.0 + 0.2 + 4.0)
    rising = direct.enable_stimulus("en", "pl", "z", "rise", 0.0, 0.06, 2.0, 1.5, 1.6, level)
    assert rising["cards"][0].startswith("Ven en 0 pwl(0n 1.6 0.2n 1.6 0.25n 0 ")
    assert rising["cards"][2] == "Bpl z 0 i=v(pl)*(v(z)-(1.6))"


def test_enable_pull_time_against_hand_values():
    print("a light route takes the characteriser's 1.5 ns; 3 mm of minimum met2 with 20 fF takes 8 times 1 kOhm over "
          "its total capacitance plus 10 fF, and its wire's Elmore delay")
    from ixlo.reduce.moments import voltage_moments

    routes = {route.name: route for route in load_routes("nets/default.toml")}
    assert direct.enable_pull_ns(route_ladder(routes["fit_m3_50_min"], COLD)) == 1.5
    ladder = route_ladder(routes["res_m2_3000_min"], COLD)
    total_pf = sum(ladder.grounded) * 1e12
    elmore_ns = -float(voltage_moments(ladder, 1)[1][ladder.sinks["far"]]) * 1e9
    hand = 8 * (1e3 * (total_pf + 0.01) * 1e-3 + elmore_ns)
    print(f"  res_m2_3000_min: {total_pf * 1000:.1f} fF, Elmore {elmore_ns * 1000:.0f} ps, pull {hand:.3f} ns")
    assert direct.enable_pull_ns(ladder) == pytest.approx(hand, rel=1e-12) and hand > 2.0


def test_enable_run_without_a_pull_time_fails(tmp_path):
    netlist = tmp_path / "ebuf.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z\n.ends\n")
    setup = direct.Setup(COLD, tmp_path / "h", netlist, "t")
    loads = {"r0": ((lambda group: ""), "r0g{group}_in", None, route_arc("ebufn_2", "TE_B", "A"))}
    with pytest.raises(direct.DirectError, match="r0 runs an enable arc without a pull time"):
        direct.run("ebufn_2", setup, loads, (0.06,), 2.0, "probe")


# Model against direct runs

@pytest.mark.parametrize("when", ["A0&!A1", "!A0&A1"])
def test_select_arc_model_matches_a_direct_run(when):
    print(f"mux2i_2 S->Y when {when} on unseen_m3_120_w3 at 0.06 ns, ss_n40C_1v60: the model within 5% or 2 ps of a "
          "direct ngspice run")
    route = next(route for route in load_routes("nets/default.toml") if route.name == "unseen_m3_120_w3")
    arc = route_arc("mux2i_2", "S", when)
    outcomes, models, _ = domain.model_outcomes("mux2i_2", COLD, [route], (0.06,), limit=domain.UNLIMITED, arc=arc)
    net = domain.Leaving(route, route_ladder(route, COLD), [sum(model.far_end["far"]) for model in models.values()], arc)
    found = domain.direct_net("mux2i_2", COLD, net, (0.06,))
    for edge in ("rise", "fall"):
        got, ref = outcomes[route.name, 0.06, edge], found[0.06, edge]
        for quantity, mine, theirs in (("driver delay", got.driver_delay_ns, ref["d_drv"]),
                                       ("driver slew", got.driver_slew_ns, ref["s_drv"]),
                                       ("far delay", got.far_delay_ns, ref["d_far"]),
                                       ("far slew", got.far_slew_ns, ref["s_far"])):
            print(f"  {edge} {quantity}: Ixlo {mine * 1000:.2f} ps, ngspice {theirs * 1000:.2f} ps")
            assert abs(mine - theirs) <= 0.05 * max(theirs, 0.040)


def test_two_select_states_give_different_delays():
    print("the same route through mux2i_2's S arc in its two states: Y follows S in one and inverts it in the other, "
          "so the delays of one output edge differ")
    route = next(route for route in load_routes("nets/default.toml") if route.name == "unseen_m3_120_w3")
    delays = []
    for when in ("A0&!A1", "!A0&A1"):
        outcomes, _, _ = domain.model_outcomes("mux2i_2", COLD, [route], (0.06,), limit=domain.UNLIMITED,
                                               arc=route_arc("mux2i_2", "S", when))
        delays.append(outcomes[route.name, 0.06, "fall"].driver_delay_ns)
    print(f"  fall delays {delays[0] * 1000:.2f} ps and {delays[1] * 1000:.2f} ps")
    assert abs(delays[0] - delays[1]) > 0.1 * max(delays)


# Tables and names of an arc

def test_enable_arc_takes_the_liberty_arc_without_when():
    print("the Liberty writes the enable arc once without when; the disable arc beside it is never taken, and a data "
          "arc with a missing when is not looked up elsewhere")
    from ixlo.cells.table import CharError

    char = {"cell": "ebufn_2", "arcs": [
        {"related_pin": "A", "pin": "Z", "when": None, "timing_type": "combinational"},
        {"related_pin": "TE_B", "pin": "Z", "when": None, "timing_type": "three_state_disable"},
        {"related_pin": "TE_B", "pin": "Z", "when": None, "timing_type": "three_state_enable"},
    ]}
    assert domain.arc_index(char, route_arc("ebufn_2", "TE_B", "A")) == 2
    assert domain.arc_index(char, route_arc("ebufn_2", "TE_B", "!A")) == 2
    char["arcs"].append({"related_pin": "TE_B", "pin": "Z", "when": "!A", "timing_type": "three_state_enable"})
    assert domain.arc_index(char, route_arc("ebufn_2", "TE_B", "!A")) == 3
    mux = {"cell": "mux2i_2", "arcs": [{"related_pin": "S", "pin": "Y", "when": None, "timing_type": "combinational"}]}
    with pytest.raises(CharError, match="no arc S->Y when A0&!A1"):
        domain.arc_index(mux, route_arc("mux2i_2", "S", "A0&!A1"))


def test_direct_runs_of_two_arcs_on_one_route_have_their_own_names():
    route = load_routes("nets/default.toml")[0]
    names = {domain.direct_run_name("mux2i_2", COLD, route, arc) for arc in
             (None, driver("mux2i_2").arcs[0], route_arc("mux2i_2", "S", "A0&!A1"), route_arc("mux2i_2", "S", "!A0&A1"))}
    print("\n".join(sorted(names)))
    assert len(names) == 3


def test_enable_stages_start_with_the_driver_off():
    from ixlo.delay import csm

    assert csm.load_arc("ebufn_2", COLD, "TE_B", "Z", "A").starts_disabled
    assert not csm.load_arc("ebufn_2", COLD, "A", "Z").starts_disabled
    assert not csm.load_arc("mux2i_2", COLD, "S", "Y", "A0&!A1").starts_disabled


def test_delay_bench_refuses_a_withheld_further_arc(monkeypatch):
    print("the delay bench takes its further arcs through the same refusal as route files, so ebufn_2's TE_B cannot be "
          "put back among them while its enable arc is withheld")
    from ixlo.bench import delay

    assert [arc.related_pin for arc, _, _ in delay.bench_arcs("mux2i_2")] == ["A0", "S", "S"]
    monkeypatch.setitem(delay.FURTHER_ARCS, "ebufn_2", (("TE_B", "A"),))
    with pytest.raises(ValueError, match="withheld:ebufn_2:TE_B_Z_three_state_enable"):
        delay.bench_arcs("ebufn_2")
