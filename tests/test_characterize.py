"""Characterisation tests."""

import math

import pytest

import ixlo.cells.characterize as characterize
import ixlo.cells.drivers as drivers
from ixlo.cells.characterize import (
    AXIS_LIMIT,
    Bench,
    CharacterisationError,
    Estimate,
    Job,
    PointResult,
    bilinear,
    check_settled,
    dut_card,
    geometric_axis,
    internal_energy,
    midpoint_error,
    midpoint_runs,
    refinement_misses,
    split_axis,
    thresholds,
    worst_transition,
)
from ixlo.cells.drivers import driver
from ixlo.corners import corner
from ixlo.kit import liberty_header
from ixlo.spice import measures, model_lines, run, subckt_ports

COLD = corner("ss_n40C_1v60")
HOT = corner("ss_100C_1v60")


# Grid builder

def test_geometric_axis_end_points_count_and_ratio():
    print("geometric_axis: 5 ps to 5 ns in 8 points")
    axis = geometric_axis(0.005, 5.0, 8)
    assert len(axis) == 8
    assert axis[0] == 0.005 and axis[-1] == 5.0
    ratios = [b / a for a, b in zip(axis, axis[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-12)
    assert ratios[0] == pytest.approx(1000 ** (1 / 7), rel=1e-12)


def test_geometric_axis_limits():
    print("geometric_axis: 15 points allowed, 16 refused, bad ends refused")
    assert len(geometric_axis(1.0, 2.0, AXIS_LIMIT)) == 15
    with pytest.raises(ValueError, match="at most 15"):
        geometric_axis(1.0, 2.0, AXIS_LIMIT + 1)
    with pytest.raises(ValueError, match="first < last"):
        geometric_axis(2.0, 1.0, 8)
    with pytest.raises(ValueError, match="first < last"):
        geometric_axis(0.0, 1.0, 8)


def test_split_axis_caps_at_fifteen_worst_first():
    print("split_axis: room for one interval, misses in both orders")
    index = [float(k) for k in range(14)]
    assert split_axis(index, {2: 0.5, 9: 0.9}) == (sorted(index + [9.5]), True)
    assert split_axis(index, {2: 0.9, 9: 0.5}) == (sorted(index + [2.5]), True)
    full = [float(k) for k in range(15)]
    assert split_axis(full, {3: 1.0}) == (full, True)
    assert split_axis([0.0, 1.0, 4.0], {0: 0.1, 1: 0.2}) == ([0.0, 0.5, 1.0, 2.5, 4.0], False)


# Bilinear interpolation

def plane(x, y):
    return 1.0 + 2.0 * x + 3.0 * y + 0.5 * x * y


def test_bilinear_off_grid_and_last_interval():
    print("bilinear: table with distinct corners, off grid in both axes")
    index_1 = [0.1, 0.3, 1.0]
    index_2 = [0.01, 0.05, 0.2]
    values = [[plane(x, y) for y in index_2] for x in index_1]
    assert bilinear(index_1, index_2, values, 0.2, 0.03) == pytest.approx(plane(0.2, 0.03), rel=1e-12)
    assert bilinear(index_1, index_2, values, 0.7, 0.12) == pytest.approx(plane(0.7, 0.12), rel=1e-12)
    assert bilinear(index_1, index_2, values, 1.0, 0.2) == pytest.approx(plane(1.0, 0.2), rel=1e-12)

    # A table that is not a bilinear surface, centre of the last cell
    table = [[1.0, 2.0, 4.0], [3.0, 5.0, 11.0], [6.0, 9.0, 20.0]]
    assert bilinear(index_1, index_2, table, 0.65, 0.125) == pytest.approx((5.0 + 11.0 + 9.0 + 20.0) / 4)
    with pytest.raises(ValueError, match="outside"):
        bilinear(index_1, index_2, values, 1.1, 0.1)


# Refinement decision

def test_midpoint_error_relative_limit():
    print("midpoint_error: 2.5% of a 1 ns delay, just past and just under")
    assert midpoint_error(1.0, 1.0251)[2] is True
    assert midpoint_error(1.0, 1.0249)[2] is False
    assert midpoint_error(1.0, 0.9749)[2] is True


def test_midpoint_error_absolute_limit_dominates_small_delays():
    print("midpoint_error: 1 ps limit on a 20 ps delay")
    assert midpoint_error(0.02, 0.0209)[2] is False
    assert midpoint_error(0.02, 0.0211)[2] is True
    assert midpoint_error(0.02, 0.0209)[1] == 0.001


def result(value):
    return PointResult({"rise": value, "fall": value}, {"rise": value, "fall": value}, {}, {})


def synthetic(index_1, index_2, bumps):
    """A plane on the grid; the midpoint runs carry a relative bump where bumps says."""
    results = {(x, y): result(plane(x, y)) for x in index_1 for y in index_2}
    for x, y, axis, interval in midpoint_runs(index_1, index_2):
        results[(x, y)] = result(plane(x, y) * (1 + bumps.get((axis, interval), 0.0)))
    return results


def test_refinement_charges_misses_to_their_axis():
    print("refinement_misses: bumps along each axis")
    index_1 = [0.1, 0.3, 1.0]
    index_2 = [0.01, 0.05, 0.2]
    misses, _ = refinement_misses(synthetic(index_1, index_2, {}), index_1, index_2)
    assert misses == {1: {}, 2: {}}
    misses, _ = refinement_misses(synthetic(index_1, index_2, {(1, 1): 0.026}), index_1, index_2)
    assert list(misses[1]) == [1] and misses[2] == {}
    misses, _ = refinement_misses(synthetic(index_1, index_2, {(1, 1): 0.024}), index_1, index_2)
    assert misses == {1: {}, 2: {}}
    misses, _ = refinement_misses(synthetic(index_1, index_2, {(2, 0): 0.03}), index_1, index_2)
    assert misses[1] == {} and list(misses[2]) == [0]


def test_refinement_worst_in_both_orders():
    print("refinement_misses: the larger of two misses is reported, in both orders")
    index_1 = [0.1, 0.3, 1.0]
    index_2 = [0.01, 0.05, 0.2]
    misses, worst = refinement_misses(synthetic(index_1, index_2, {(1, 0): 0.05, (1, 1): 0.08}), index_1, index_2)
    assert misses[1][1] > misses[1][0]
    assert worst["cell_rise"]["index_1"] == pytest.approx(0.65)
    misses, worst = refinement_misses(synthetic(index_1, index_2, {(1, 0): 0.08, (1, 1): 0.05}), index_1, index_2)
    assert misses[1][0] > misses[1][1]
    assert worst["cell_rise"]["index_1"] == pytest.approx(0.2)


def test_refinement_small_delays_one_picosecond():
    print("refinement_misses: 20 ps delays, misses of 0.9 ps and 1.1 ps")
    index_1 = [0.1, 0.3]
    index_2 = [0.01, 0.05]
    results = {(x, y): result(0.02) for x in index_1 for y in index_2}
    for x, y, axis, interval in midpoint_runs(index_1, index_2):
        results[(x, y)] = result(0.0209 if axis == 1 else 0.0211)
    misses, _ = refinement_misses(results, index_1, index_2)
    assert misses[1] == {} and list(misses[2]) == [0]


# Deck pieces

def test_ports_connected_by_name_for_shuffled_netlist(tmp_path):
    print("X card: shuffled .subckt port order")
    netlist = tmp_path / "shuffled.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_2 A VNB Y VPWR VGND VPB\n.ends\n")
    ports = subckt_ports(netlist, "sky130_fd_sc_hd__inv_2")
    assert dut_card(ports, driver("inv_2"), netlist) == "Xdut a 0 y vdd 0 vdd sky130_fd_sc_hd__inv_2"


def test_ports_unknown_or_missing(tmp_path):
    print("X card: extra port and missing port")
    netlist = tmp_path / "odd.spice"
    with pytest.raises(CharacterisationError, match="port B of sky130_fd_sc_hd__inv_2 has no connection"):
        dut_card(["A", "B", "Y", "VPWR", "VGND", "VPB", "VNB"], driver("inv_2"), netlist)
    with pytest.raises(CharacterisationError, match="lacks ports VNB"):
        dut_card(["A", "Y", "VPWR", "VGND", "VPB"], driver("inv_2"), netlist)


def test_check_settled_one_percent():
    print("check_settled: 1% of 1.6 V, just under and just past")
    check_settled(1.6 - 0.0159, 1.6, 1.6, "point")
    check_settled(0.0159, 0.0, 1.6, "point")
    with pytest.raises(CharacterisationError, match="point: output did not settle"):
        check_settled(1.6 - 0.0161, 1.6, 1.6, "point")
    with pytest.raises(CharacterisationError, match="did not settle"):
        check_settled(0.0161, 0.0, 1.6, "point")


def test_internal_energy_definition():
    print("internal_energy: rise removes C*V^2, both remove leakage")
    rise = internal_energy(0.100, 10.0, 30.0, 2.0, 0.02, 1.6, "rise")
    assert rise == pytest.approx(0.100 - 20.0 * 2.0 * 1e-6 - 0.02 * 1.6**2)
    fall = internal_energy(0.100, 10.0, 30.0, 2.0, 0.02, 1.6, "fall")
    assert fall == pytest.approx(0.100 - 20.0 * 2.0 * 1e-6)


def test_estimate_takes_larger_neighbour():
    print("Estimate: larger of two neighbouring slews, in both orders")
    assert Estimate([0.1, 1.0], [0.05, 0.2], [2.0, 2.0]).transition(0.5, 0.1) == pytest.approx(0.4)
    assert Estimate([0.1, 1.0], [0.2, 0.05], [2.0, 2.0]).transition(0.5, 0.1) == pytest.approx(0.4)


def test_worst_transition_both_orders():
    print("worst_transition: slowest over slews and edges")
    slow_first = {(0.1, 0.2): PointResult({}, {"rise": 0.9, "fall": 0.3}, {}, {}),
                  (1.0, 0.2): PointResult({}, {"rise": 0.5, "fall": 0.7}, {}, {})}
    slow_last = {(0.1, 0.2): PointResult({}, {"rise": 0.5, "fall": 0.7}, {}, {}),
                 (1.0, 0.2): PointResult({}, {"rise": 0.3, "fall": 0.9}, {}, {})}
    assert worst_transition(slow_first, 0.2, [0.1, 1.0]) == 0.9
    assert worst_transition(slow_last, 0.2, [0.1, 1.0]) == 0.9


def test_driver_data():
    print("drivers: inv_2 and buf_8 arcs and input states")
    assert driver("sky130_fd_sc_hd__inv_2").arcs[0].timing_sense == "negative_unate"
    assert driver("buf_8").functions() == {"X": "A"}
    assert [when for when, _ in driver("buf_8").input_states()] == ["A", "!A"]
    with pytest.raises(ValueError, match="nokit"):
        driver("nokit")


# Kit header

def test_thresholds_from_kit_header():
    print("thresholds: kit header of ss_n40C_1v60")
    facts = thresholds(COLD)
    header = liberty_header(COLD)
    assert facts.max_transition == header["default_max_transition"]
    assert facts.lower_rise == header["slew_lower_threshold_pct_rise"] / 100

    # default_max_transition : 1.5000000000;
    assert facts.max_transition == 1.5


@pytest.mark.parametrize("change, message", [
    ({"slew_derate_from_library": 0.6}, "slew_derate_from_library"),
    ({"input_threshold_pct_rise": "fifty"}, "input_threshold_pct_rise = 'fifty' is not a number"),
    ({"time_unit": "1ps"}, "time_unit"),
    ({"nom_voltage": 1.8}, "nom_voltage"),
    ({"nom_temperature": 25.0}, "nom_temperature"),
])
def test_thresholds_refuse_bad_header(monkeypatch, change, message):
    print(f"thresholds: header with {change}")
    header = dict(liberty_header(COLD), **change)
    monkeypatch.setattr(characterize, "liberty_header", lambda corner: header)
    with pytest.raises(CharacterisationError, match=message):
        thresholds(COLD)


def test_thresholds_missing_key(monkeypatch):
    print("thresholds: header without output_threshold_pct_fall")
    header = dict(liberty_header(COLD))
    del header["output_threshold_pct_fall"]
    monkeypatch.setattr(characterize, "liberty_header", lambda corner: header)
    with pytest.raises(CharacterisationError, match="no output_threshold_pct_fall"):
        thresholds(COLD)


def test_missing_netlist(monkeypatch, tmp_path):
    print("Bench: extracted netlist absent")
    monkeypatch.setattr(drivers, "BUILD", tmp_path)
    with pytest.raises(CharacterisationError, match="sky130_fd_sc_hd__buf_8.spice: extracted netlist not found"):
        Bench(Job("buf_8", COLD, 0.1))


# One delay against a plain deck

PLAIN = """* plain buf_8 delay
{models}
.include "{netlist}"
.option reltol=1e-4
Vvdd vdd 0 {{vdd}}
Va a 0 pwl(0 0 {start} 0 {end} {vdd})
Xdut {ports} sky130_fd_sc_hd__buf_8
Cl x 0 20f
.control
tran 0.05p 0.6n 0 0.05p
meas tran plain_rise trig v(a) val={half} rise=1 targ v(x) val={half} rise=1
.endc
.end
"""


def test_cell_rise_against_plain_deck():
    print("buf_8 at 0.1 ns and 20 fF, ss_n40C_1v60: characterisation deck against a plain deck")
    bench = Bench(Job("buf_8", COLD, 0.1))
    bench.estimate = Estimate([0.1], [0.05], [2.0])
    point = (0.1, 0.02)
    cell_rise = bench.simulate([point], "test_point")[point].delay["rise"]

    # Plain deck with its own ramp from the 20%-80% thresholds and its own port map
    vdd = bench.vdd
    ports = subckt_ports(bench.netlist, "sky130_fd_sc_hd__buf_8")
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "A": "a", "X": "x"}
    ramp = 0.1e-9 / 0.6
    deck = PLAIN.format(
        models="\n".join(model_lines(COLD)),
        netlist=bench.netlist,
        ports=" ".join(nodes[port] for port in ports),
        start="50p",
        end=f"{50e-12 + ramp:.9g}",
        vdd=f"{vdd:g}",
        half=f"{vdd / 2:g}",
    )
    plain = measures(run(deck, "test_plain_buf_8", netlists=[bench.netlist]))["plain_rise"] * 1e9
    print(f"cell_rise {cell_rise * 1e3:.3f} ps, plain deck {plain * 1e3:.3f} ps")
    assert abs(cell_rise - plain) <= max(0.0005, 0.005 * plain)


def test_run_folders_are_per_job():
    print("Bench: run names hold cell, corner and tag")
    bench = Bench(Job("inv_2", HOT, 0.1))
    assert bench.run_name("grid") == "char_inv_2_ss_100C_1v60_AY_grid"


# Maximum capacitance search

class FakeBench:
    """A bench whose transitions follow a formula instead of ngspice."""

    label = "fake"

    def __init__(self, transition):
        self.transition = transition
        self.thresholds = type("Facts", (), {"max_transition": 1.5})()
        self.estimate = Estimate()
        self.runs = 0

    def simulate(self, points, tag):
        self.runs += 1
        return {(s, c): PointResult({}, {"rise": self.transition(s, c), "fall": 0.5 * self.transition(s, c)}, {}, {})
                for s, c in points}


def test_max_capacitance_on_a_straight_line():
    print("find_max_capacitance: linear transition, slowest at the last slew")
    bench = FakeBench(lambda s, c: 0.1 + 0.05 * s + 2.0 * c)
    load = characterize.find_max_capacitance(bench, [0.1, 1.0])
    assert 0.1 + 0.05 + 2.0 * load == pytest.approx(1.5, rel=1e-3)
    assert bench.runs == 2


def test_max_capacitance_slowest_slew_in_both_orders():
    print("find_max_capacitance: slowest transition at the first or the last slew")
    first = characterize.find_max_capacitance(FakeBench(lambda s, c: 0.3 - 0.1 * s + 2.0 * c), [0.1, 1.0])
    last = characterize.find_max_capacitance(FakeBench(lambda s, c: 0.19 + 0.1 * s + 2.0 * c), [0.1, 1.0])
    assert first == pytest.approx((1.5 - 0.29) / 2.0, rel=1e-3)
    assert last == pytest.approx((1.5 - 0.29) / 2.0, rel=1e-3)


def test_max_capacitance_round_limit(monkeypatch):
    print("find_max_capacitance: curved transition, two rounds allowed")
    monkeypatch.setattr(characterize, "SEARCH_ROUNDS", 2)
    bench = FakeBench(lambda s, c: 0.1 + 2.0 * c + 4.0 * c * c)
    with pytest.raises(CharacterisationError, match="not found within 2 rounds"):
        characterize.find_max_capacitance(bench, [0.1])


@pytest.mark.parametrize("offset, accepted", [(0.0011, False), (0.0009, True)])
def test_max_capacitance_tolerance(monkeypatch, offset, accepted):
    print(f"find_max_capacitance: a round {offset:.2%} off the target, accepted {accepted}")
    monkeypatch.setattr(characterize, "SEARCH_ROUNDS", 2)
    offsets = iter([0.0, offset * 1.5])

    class Offset(FakeBench):
        def simulate(self, points, tag):
            shift = next(offsets)
            return {(s, c): PointResult({}, {"rise": 0.1 + 2.0 * c + shift, "fall": 0.1}, {}, {}) for s, c in points}

    if accepted:
        assert characterize.find_max_capacitance(Offset(None), [0.1]) == pytest.approx(0.7)
    else:
        with pytest.raises(CharacterisationError, match="not found within 2 rounds"):
            characterize.find_max_capacitance(Offset(None), [0.1])


def test_inverter_deck_edges_and_ramp():
    print("Bench.deck: inv_2 at 0.1 ns and 20 fF")
    bench = Bench(Job("inv_2", COLD, 0.1))
    bench.estimate = Estimate([0.1], [0.05], [2.0])
    deck = bench.deck([(0.1, 0.02)])
    lines = deck.splitlines()
    assert "meas tran p0_delay_fall trig v(a) val=0.8 rise=1 targ v(y) val=0.8 fall=1" in lines
    assert "meas tran p0_delay_rise trig v(a) val=0.8 fall=1 targ v(y) val=0.8 rise=1" in lines
    assert "meas tran p0_transition_fall trig v(y) val=1.28 fall=1 targ v(y) val=0.32 fall=1" in lines
    assert "alter cload 2e-14" in lines
    pulse = next(line for line in lines if line.startswith("alter @vin_a[pulse]")).split()
    assert float(pulse[7]) == pytest.approx(0.1e-9 / 0.6, rel=1e-8)
    assert float(pulse[8]) == pytest.approx(0.1e-9 / 0.6, rel=1e-8)
    instance = next(line for line in lines if line.startswith("Xdut")).split()
    assert instance[1:-1] == ["vdd", "0", "vdd", "0", "y", "a"]


# Other arc kinds

def test_non_unate_select_arcs_take_their_sense_from_the_side_state():
    print("mux2i_2 S to Y: with A0 high and A1 low Y follows S; with A0 low and A1 high Y inverts S")
    job = Job("mux2i_2", COLD, 0.1)
    select = [arc for arc in driver("mux2i_2").arcs if arc.related_pin == "S"]
    follows, inverts = (Bench(job, arc) for arc in select)
    assert (follows.arc.when, follows.rises, follows.output_edge("rise")) == ("A0&!A1", True, "rise")
    assert (inverts.arc.when, inverts.rises, inverts.output_edge("rise")) == ("!A0&A1", False, "fall")
    assert follows.run_name("grid") != inverts.run_name("grid")
    follows.estimate = Estimate([0.1], [0.05], [2.0])
    lines = follows.deck([(0.1, 0.02)]).splitlines()
    assert "Vin_a0 a0 0 dc 1.6" in lines and "Vin_a1 a1 0 dc 0" in lines
    assert "meas tran p0_delay_rise trig v(s) val=0.8 rise=1 targ v(y) val=0.8 rise=1" in lines


def three_state_benches():
    job = Job("ebufn_2", COLD, 0.1)
    benches = [characterize.bench_for(job, arc) for arc in driver("ebufn_2").arcs]
    for bench in benches:
        bench.estimate = Estimate([0.1], [0.05], [2.0])
    return benches


def test_three_state_benches_preset_pull_and_edges():
    print("ebufn_2 TE_B to Z: every run starts enabled; an enable run turns Z off, pulls it to the far rail, releases "
          "it and enables; a disable run pulls Z through the 100 kOhm disable pull and raises TE_B")
    driving, *three_state = three_state_benches()
    assert not isinstance(driving, characterize.ThreeStateBench)
    found = {(bench.arc.timing_type, bench.arc.when): bench for bench in three_state}
    expected = {("three_state_enable", "A"): ("rise", "fall", "Bpull z 0 i=v(pull)*(v(z)-(0))"),
                ("three_state_enable", "!A"): ("fall", "fall", "Bpull z 0 i=v(pull)*(v(z)-(1.6))"),
                ("three_state_disable", "A"): ("fall", "rise", "Rpull z 0 100000"),
                ("three_state_disable", "!A"): ("rise", "rise", "Rpull z vdd 100000")}
    for key, (output_edge, input_edge, fixture) in expected.items():
        bench = found[key]
        assert (bench.edge, bench.input_edge) == (output_edge, input_edge), key
        lines = bench.deck([(0.1, 0.02)]).splitlines()
        assert fixture in lines and "Vin_te_b te_b 0 pwl(0 0 1 0)" in lines
        pwl = [line for line in lines if line.startswith("alter @vin_te_b[pwl]")][-1].split()[4:-1]
        levels = [float(value) for value in pwl[1::2]]
        times = [float(value) for value in pwl[0::2]]
        assert times == sorted(times)
        if key[0] == "three_state_enable":
            assert levels == [0, 0, 1.6, 1.6, 0, 0]
            pull = next(line for line in lines if line.startswith("alter @vpull[pwl]")).split()[4:-1]
            conductance = [float(value) for value in pull[1::2]]
            pull_times = [float(value) for value in pull[0::2]]
            assert conductance == [0, 0, 1e-3, 1e-3, 0, 0]
            assert times[2] < pull_times[1] and pull_times[4] < times[3]
        else:
            assert levels == [0, 0, 1.6, 1.6]


def test_enable_run_refuses_an_output_left_off_its_preset():
    bench = next(bench for bench in three_state_benches()
                 if bench.arc.timing_type == "three_state_enable" and bench.arc.when == "A")
    bench.leakage = {when: 1.0 for when, _ in driver("ebufn_2").input_states()}
    values = {"p0_preset": 0.0161, "p0_delay": 1e-10, "p0_transition": 1e-10, "p0_settled": 1.6, "p0_supply": -1e-14,
              "p0_input": -1e-15}
    with pytest.raises(CharacterisationError, match="not within 1% of 0 V, before the enable edge"):
        bench.point_results([(0.1, 0.02)], values.__getitem__, "here")
    values["p0_preset"] = 0.0159
    assert bench.point_results([(0.1, 0.02)], values.__getitem__, "here")[(0.1, 0.02)].delay == {"rise": 0.1}


WHEN_MUX = driver("mux2i_2")


@pytest.fixture
def plain_mux(monkeypatch):
    """mux2i_2 with data arcs that carry no `when`, as a Liberty that merges their side states would have them."""
    real = driver("mux2i_2")
    arcs = (drivers.Arc("A0", "Y", "negative_unate", (("A1", 0), ("S", 0))),
            drivers.Arc("A1", "Y", "negative_unate", (("A0", 0), ("S", 1)))) + real.arcs[4:]
    plain = drivers.Driver(real.name, real.inputs, real.outputs, arcs)
    monkeypatch.setitem(drivers.DRIVERS, "mux2i_2", plain)
    return plain


def test_side_states_of_arcs_without_when(plain_mux):
    print("A0 to Y without `when` passes A0 with S low whatever A1 holds, so both A1 levels are characterised, its own "
          "first; an arc with `when` keeps its state; ebufn_2 A to Z passes A only while TE_B is low")
    mux, buffer = plain_mux, driver("ebufn_2")
    assert characterize.side_states(mux, mux.arcs[0]) == [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))]
    assert characterize.side_states(mux, mux.arcs[2]) == [(("A0", 1), ("A1", 0))]
    assert characterize.side_states(WHEN_MUX, WHEN_MUX.arcs[1]) == [(("A1", 1), ("S", 0))]
    assert characterize.side_states(buffer, buffer.arcs[0]) == [(("TE_B", 0),)]
    assert characterize.side_states(driver("nand3_1"), driver("nand3_1").arcs[1]) == [(("A", 1), ("C", 1))]


def test_table_takes_the_slowest_side_state_at_each_point(plain_mux):
    print("two side states whose slower one swaps between grid points, in both orders")
    job = Job("mux2i_2", COLD, 0.1)
    groups = characterize.arc_groups([bench for arc in plain_mux.arcs for bench in characterize.benches_for(job, arc)])
    assert [len(group) for group in groups] == [2, 2, 1, 1]
    grid = [(0.1, 0.01), (0.1, 0.02)]

    def point(delay):
        return PointResult({"rise": delay, "fall": 1.0}, {"rise": delay / 2, "fall": 0.5}, {"rise": 0.0, "fall": 0.0},
                           {"rise": 0.002, "fall": 0.002})

    first = {grid[0]: point(3.0), grid[1]: point(5.0)}
    second = {grid[0]: point(4.0), grid[1]: point(2.0)}
    groups[0][0].leakage = {when: 1.0 for when, _ in driver("mux2i_2").input_states()}
    for results in ([first, second], [second, first]):
        arcs = [characterize.ArcResult(group, [0.1], [0.01, 0.02], results[:len(group)], 1, True, {})
                for group in groups]
        document = characterize.json_document(plain_mux, groups[0][0], arcs, 0.03)
        assert document["arcs"][0]["cell_rise"] == [[4.0, 5.0]]
        assert document["arcs"][0]["rise_transition"] == [[2.0, 2.5]]


def test_disable_run_times_a_tenth_of_the_swing_from_the_held_level():
    bench = next(bench for bench in three_state_benches()
                 if bench.arc.timing_type == "three_state_disable" and bench.arc.when == "A")
    lines = bench.deck([(0.1, 0.02)]).splitlines()
    assert "let p0_target = p0_level + -0.16" in lines
    assert "meas tran p0_delay trig v(te_b) val=0.8 rise=1 targ v(z) val=$&p0_target fall=1" in lines
    assert bench.tables == ("cell_fall",)


def test_disable_level_just_past_the_pull_limit_fails():
    print("a driven level 0.16 V from the pull's rail is refused; one just above it is kept")
    bench = next(bench for bench in three_state_benches()
                 if bench.arc.timing_type == "three_state_disable" and bench.arc.when == "A")
    bench.leakage = {}
    for level, accepted in ((0.1601, True), (0.16, False)):
        values = {"p0_level": level, "p0_delay": 1e-11, "p0_input": -1e-15}
        if accepted:
            found = bench.point_results([(0.1, 0.02)], values.__getitem__, "here")
            assert found[(0.1, 0.02)].delay == {"fall": pytest.approx(0.01)}
        else:
            with pytest.raises(CharacterisationError, match="within 10% of the swing"):
                bench.point_results([(0.1, 0.02)], values.__getitem__, "here")


def test_three_state_arcs_group_by_edge():
    driving, *three_state = three_state_benches()
    groups = characterize.arc_groups([driving, *three_state])
    assert [len(group) for group in groups] == [1, 2, 2]
    assert [group[0].arc.timing_type for group in groups] == ["combinational", "three_state_enable",
                                                             "three_state_disable"]
    with pytest.raises(CharacterisationError, match="needs one bench for each output edge"):
        characterize.arc_groups([driving, three_state[0]])


def test_json_merges_three_state_edges_and_keeps_select_whens():
    print("the document holds one enable and one disable arc of ebufn_2, each edge from its own bench")
    driving, *three_state = three_state_benches()
    grid = [(0.1, 0.02)]

    def point(bench, delay):
        if isinstance(bench, characterize.ThreeStateBench):
            transition = {bench.edge: delay / 2} if bench.enable else {}
            energy = {bench.edge: delay / 3} if bench.enable else {}
            return PointResult({bench.edge: delay}, transition, energy, {bench.input_edge: 0.004})
        return PointResult({"rise": delay, "fall": delay}, {"rise": 1, "fall": 1}, {"rise": 1, "fall": 1},
                           {"rise": 0.002, "fall": 0.002})

    groups = characterize.arc_groups([driving, *three_state])
    arcs = [characterize.ArcResult(group, [0.1], [0.02], [{grid[0]: point(bench, 1.0 + k + 10 * bench.arc.side_inputs[0][1])}
                                                        for k, bench in enumerate(group)], 1, True, {})
            for group in groups]
    driving.leakage = {when: 1.0 for when, _ in driver("ebufn_2").input_states()}
    document = characterize.json_document(driver("ebufn_2"), driving, arcs, 0.07, {"Z": 0.005})
    enable, disable = document["arcs"][1:]
    assert enable["timing_type"] == "three_state_enable" and enable["when"] is None
    assert enable["cell_rise"] == [[11.0]] and enable["cell_fall"] == [[2.0]] and enable["rise_transition"] == [[5.5]]
    assert disable["cell_fall"] == [[11.0]] and disable["cell_rise"] == [[2.0]]
    assert "rise_transition" not in disable and "rise_power" not in disable
    assert document["pins"]["Z"]["three_state"] == "(TE_B)" and document["pins"]["Z"]["capacitance"] == 0.005
    assert document["pins"]["TE_B"]["rise_capacitance"] == 0.004 and document["pins"]["A"]["capacitance"] == 0.002
    with pytest.raises(CharacterisationError, match="three-state output Z has no measured capacitance"):
        characterize.json_document(driver("ebufn_2"), driving, arcs, 0.07)


def test_load_axis_end_covers_the_heaviest_route_in_the_liberty_digits():
    print("a route of 0.39485 pF gets an axis end of 0.3948500004 pF, past its ladder's total (a few units in the "
          "last place higher); every axis end lies past its route by 1e-9 to 1e-9 plus one unit of the 10th digit, and "
          "the Liberty prints it as it is")
    from ixlo.cells.characterize import covering
    from ixlo.cells.liberty import _number

    for value in (0.39485000000000053, math.nextafter(0.39485, 0.0), 0.39485, 2.304975801, 5.0e-4):
        end = covering(value)
        printed = float(_number(end))
        print(f"  {value!r} pF: axis end {end!r}, printed {_number(end)}")
        assert printed == end and 1e-9 * value <= end - value <= 1e-9 * value + 1e-9 * end
    assert covering(0.39485) == covering(0.39485000000000053) == 0.3948500004
    assert covering(2.5) == 2.500000003
    for bad in (0.0, -0.1, math.inf, math.nan):
        with pytest.raises(ValueError, match="cannot end"):
            covering(bad)
