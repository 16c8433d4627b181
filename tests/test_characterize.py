"""Characterisation tests."""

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
    connections,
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
from ixlo.kit import liberty_header
from ixlo.spice import measures, model_lines, run, subckt_ports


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
    print("connections: shuffled .subckt port order")
    netlist = tmp_path / "shuffled.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_2 A VNB Y VPWR VGND VPB\n.ends\n")
    ports = subckt_ports(netlist, "sky130_fd_sc_hd__inv_2")
    assert connections(ports, driver("inv_2"), netlist) == ["a", "0", "y", "vdd", "0", "vdd"]


def test_ports_unknown_or_missing(tmp_path):
    print("connections: extra port and missing port")
    netlist = tmp_path / "odd.spice"
    with pytest.raises(CharacterisationError, match="port B of sky130_fd_sc_hd__inv_2 has no connection"):
        connections(["A", "B", "Y", "VPWR", "VGND", "VPB", "VNB"], driver("inv_2"), netlist)
    with pytest.raises(CharacterisationError, match="lacks ports VNB"):
        connections(["A", "Y", "VPWR", "VGND", "VPB"], driver("inv_2"), netlist)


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
    facts = thresholds("ss_n40C_1v60", 1.6, -40.0)
    header = liberty_header("ss_n40C_1v60")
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
    header = dict(liberty_header("ss_n40C_1v60"), **change)
    monkeypatch.setattr(characterize, "liberty_header", lambda name: header)
    with pytest.raises(CharacterisationError, match=message):
        thresholds("ss_n40C_1v60", 1.6, -40.0)


def test_thresholds_missing_key(monkeypatch):
    print("thresholds: header without output_threshold_pct_fall")
    header = dict(liberty_header("ss_n40C_1v60"))
    del header["output_threshold_pct_fall"]
    monkeypatch.setattr(characterize, "liberty_header", lambda name: header)
    with pytest.raises(CharacterisationError, match="no output_threshold_pct_fall"):
        thresholds("ss_n40C_1v60", 1.6, -40.0)


def test_missing_netlist(monkeypatch, tmp_path):
    print("Bench: extracted netlist absent")
    monkeypatch.setattr(drivers, "BUILD", tmp_path)
    with pytest.raises(CharacterisationError, match="sky130_fd_sc_hd__buf_8.spice: extracted netlist not found"):
        Bench(Job("buf_8", "ss_n40C_1v60", 0.1))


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
    bench = Bench(Job("buf_8", "ss_n40C_1v60", 0.1))
    bench.estimate = Estimate([0.1], [0.05], [2.0])
    point = (0.1, 0.02)
    cell_rise = bench.simulate([point], "test_point")[point].delay["rise"]

    # Plain deck with its own ramp from the 20%-80% thresholds and its own port map
    vdd = bench.vdd
    ports = subckt_ports(bench.netlist, "sky130_fd_sc_hd__buf_8")
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "A": "a", "X": "x"}
    ramp = 0.1e-9 / 0.6
    deck = PLAIN.format(
        models="\n".join(model_lines("ss_n40C_1v60")),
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
    bench = Bench(Job("inv_2", "ss_100C_1v60", 0.1))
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
    bench = Bench(Job("inv_2", "ss_n40C_1v60", 0.1))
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
