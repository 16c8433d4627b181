"""Route nets in OpenSTA."""

import math
import re
from dataclasses import replace

import pytest

from ixlo.cells.drivers import DRIVERS, driver
from ixlo.cells.liberty_reader import read_liberty
from ixlo.corners import CORNERS
from ixlo.nets.ladder import build_ladder
from ixlo.nets.routes import Route, load_routes
from ixlo.nets.sta_nets import (MARKER, NetLoad, StaNet, StaNetsError, net_capacitances, parse_net_capacitances,
                                write_sta_nets)
from ixlo.paths import ROOT
from ixlo.sta import StaError

HOT = CORNERS["ss_100C_1v60"]
CELLS = ("inv_2", "buf_8")
INSTANCE = re.compile(r"\s*(sky130_fd_sc_hd__\w+) (\w+_drv) \((.*)\);\Z")


def route(name, length_um=200.0, load_ff=90.0, drivers=None):
    return Route(name=name, set="fit", layer="met2", width_um="min", length_um=length_um,
                 load_ff=load_ff, drivers=drivers, source="test", line=1)


def instances(path):
    """{instance: (cell, {pin: net})} of a written netlist."""
    found = {}
    for line in path.read_text().splitlines():
        match = INSTANCE.match(line)
        if match:
            cell, name, pins = match.groups()
            found[name] = (cell, dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins)))
    return found


def spef_nets(path):
    """{net: (*D_NET total, [(node, pF) of *CAP])} of a written SPEF."""
    names, nets = {}, {}
    net, section = None, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES"):
            section = words[0]
        elif words[0] == "*D_NET":
            net = nets.setdefault(names[words[1]], (float(words[2]), []))
            section = None
        elif words[0] == "*END":
            net = None
        elif section == "*NAME_MAP":
            names[words[0]] = words[1]
        elif section == "*CAP" and net is not None:
            head, colon, tail = words[1].partition(":")
            net[1].append((names[head] + colon + tail, float(words[2])))
    return nets


# OpenSTA against the ladders

def output_pin_capacitance(library, cell):
    """The Liberty capacitance of a driver's output pin in pF, 0 where the pin has none."""
    group = library.one("cell", driver(cell).full_name)
    (pin, _), = driver(cell).outputs
    simple = group.one("pin", pin).simple
    return float(simple["capacitance"]) if "capacitance" in simple else 0.0


def test_opensta_wire_matches_ladder_at_both_corners(tmp_path):
    """The SPEF's wire capacitance equals the ladder; OpenSTA adds the Liberty pins of the net, which for a three-state
    driver hold its own output pin (ebufn_2's Z), so the total is the ladder plus that pin."""
    routes = load_routes("nets/default.toml")
    cells = tuple(DRIVERS)
    for corner in CORNERS.values():
        print(f"checking OpenSTA wire and pin capacitance of {len(routes)} routes at {corner.name} "
              f"for {', '.join(cells)} against the ladders and the Liberty's output pins")
        liberty = ROOT / "lib" / f"ixlo_{corner.name}.lib"
        library = read_liberty(liberty)
        pins = {cell: output_pin_capacitance(library, cell) for cell in cells}
        written = write_sta_nets(routes, cells, corner, tmp_path / corner.name)
        ladders = {route.name: build_ladder(route, corner) for route in routes}
        expected = sum(1 for route in routes for cell in cells if route.drivers is None or cell in route.drivers)
        assert len(written.nets) == expected

        found = net_capacitances(liberty, written, run_root=tmp_path / "runs")
        assert set(found) == {net.net for net in written.nets}
        for net in written.nets:
            ladder_pf = sum(ladders[net.route].grounded) * 1e12
            load = found[net.net]
            assert math.isclose(net.total_pf, ladder_pf, rel_tol=1e-12), net
            assert math.isclose(load.wire_pf, ladder_pf, rel_tol=1e-3), \
                f"{net.net}: OpenSTA wire {load.wire_pf} pF, ladder {ladder_pf} pF"
            assert math.isclose(load.pin_pf, pins[net.cell], rel_tol=1e-6, abs_tol=1e-9), \
                f"{net.net}: OpenSTA pins {load.pin_pf} pF, Liberty output pin of {net.cell} {pins[net.cell]} pF"
            assert math.isclose(load.total_pf, ladder_pf + pins[net.cell], rel_tol=1e-3), net.net
        worst = max(abs(found[net.net].wire_pf / net.total_pf - 1) for net in written.nets)
        print(f"  {len(found)} nets agree, worst relative wire difference {worst:.2e}; output pins "
              + ", ".join(f"{cell} {value * 1000:.3f} fF" for cell, value in pins.items()))


def test_output_pin_capacitance_reads_the_three_state_pin():
    print("checking that ebufn_2's Z carries its capacitance and inv_2's Y none, in the committed Liberty")
    library = read_liberty(ROOT / "lib" / f"ixlo_{HOT.name}.lib")
    assert output_pin_capacitance(library, "inv_2") == 0.0
    assert 0.001 < output_pin_capacitance(library, "ebufn_2") < 0.02


# Netlist and SPEF

def test_route_for_buf_8_alone_gets_no_inv_2(tmp_path):
    print("checking that a route naming buf_8 alone gets a buf_8 instance and no inv_2 instance")
    written = write_sta_nets([route("heavy", drivers=("buf_8",))], CELLS, HOT, tmp_path)
    assert [(net.net, net.cell) for net in written.nets] == [("heavy__buf_8", "buf_8")]
    assert {name: cell for name, (cell, _) in instances(written.verilog).items()} == \
        {"heavy__buf_8_drv": "sky130_fd_sc_hd__buf_8"}
    assert "inv_2" not in written.verilog.read_text()


def test_every_driver_has_its_own_instance(tmp_path):
    print("checking one instance, input port and far-end port per route and driver")
    routes = [route("first"), route("second", length_um=1000.0)]
    written = write_sta_nets(routes, CELLS, HOT, tmp_path)
    found = instances(written.verilog)
    text = written.verilog.read_text()
    assert text.startswith("// Generated by ixlo nets")

    assert len(written.nets) == 4 and len(found) == 4
    for net in written.nets:
        cell, pins = found[f"{net.route}__{net.cell}_drv"]
        output = "Y" if net.cell == "inv_2" else "X"
        assert cell == f"sky130_fd_sc_hd__{net.cell}"
        assert pins == {"A": f"{net.net}_in", output: net.net}
        assert f"  input {net.net}_in;" in text and f"  output {net.net}_far;" in text
        assert f"  assign {net.net}_far = {net.net};" in text


def test_side_inputs_are_tied_to_the_arc_state(tmp_path):
    print("checking that side inputs are tied to the levels of the first arc")
    written = write_sta_nets([route("tied")], ("nand3_1", "mux2i_2", "ebufn_2"), HOT, tmp_path)
    found = instances(written.verilog)
    assert found["tied__nand3_1_drv"][1] == {"A": "tied__nand3_1_in", "B": "1'b1", "C": "1'b1", "Y": "tied__nand3_1"}
    assert found["tied__mux2i_2_drv"][1] == {"A0": "tied__mux2i_2_in", "A1": "1'b0", "S": "1'b0", "Y": "tied__mux2i_2"}
    assert found["tied__ebufn_2_drv"][1] == {"A": "tied__ebufn_2_in", "TE_B": "1'b0", "Z": "tied__ebufn_2"}


def test_instances_follow_the_routes_arc(tmp_path):
    print("a route through mux2i_2's S arc and one through ebufn_2's enable are wired for those arcs; a route without "
          "an arc takes the arc chosen for its driver")
    from dataclasses import replace

    select = replace(route("select", drivers=("mux2i_2",)), input_pin="S", when="!A0&A1")
    enable = replace(route("enable", drivers=("ebufn_2",)), input_pin="TE_B", when="!A")
    plain = route("plain", drivers=("nand3_1",))
    written = write_sta_nets([select, enable, plain], ("nand3_1", "mux2i_2", "ebufn_2"), HOT, tmp_path,
                             {"nand3_1": ("C", None)})
    found = instances(written.verilog)
    assert found["select__mux2i_2_drv"][1] == {"A0": "1'b0", "A1": "1'b1", "S": "select__mux2i_2_in", "Y": "select__mux2i_2"}
    assert found["enable__ebufn_2_drv"][1] == {"A": "1'b0", "TE_B": "enable__ebufn_2_in", "Z": "enable__ebufn_2"}
    assert found["plain__nand3_1_drv"][1] == {"A": "1'b1", "B": "1'b1", "C": "plain__nand3_1_in", "Y": "plain__nand3_1"}


def test_far_end_load_is_in_the_spef(tmp_path):
    print("checking that each SPEF net's total and far-end node keep the route's load")
    probe = route("loaded", load_ff=90.0)
    ladder = build_ladder(probe, HOT)
    written = write_sta_nets([probe], CELLS, HOT, tmp_path)
    nets = spef_nets(written.spef)
    assert sorted(nets) == ["loaded__buf_8", "loaded__inv_2"]
    for name, (total, caps) in nets.items():
        assert math.isclose(total * 1e-12, sum(ladder.grounded), rel_tol=1e-9)
        assert math.isclose(sum(pf for _, pf in caps) * 1e-12, sum(ladder.grounded), rel_tol=1e-9)
        assert caps[-1][0] == f"{name}_far"
        assert math.isclose(caps[-1][1] * 1e-12, ladder.grounded[-1], rel_tol=1e-9)
        assert caps[-1][1] * 1e-12 > 90e-15


def test_clashing_names_are_refused(tmp_path):
    print("checking that two route and driver pairs with one net name are refused")
    with pytest.raises(StaNetsError, match="is also used by route"):
        write_sta_nets([route("a"), route("a")], ("inv_2",), HOT, tmp_path)


def test_route_names_that_look_like_ports_or_instances_read_cleanly(tmp_path):
    print("routes a, far_a, in_a, d_a, a_far and a_in: no name meets another, and OpenSTA's totals match the ladders")
    names = ("a", "far_a", "in_a", "d_a", "a_far", "a_in", "a_drv")
    written = write_sta_nets([route(name, load_ff=10.0 * k) for k, name in enumerate(names)], CELLS, HOT, tmp_path)
    found = net_capacitances(ROOT / "lib" / f"ixlo_{HOT.name}.lib", written, run_root=tmp_path / "runs")
    assert len(found) == len(names) * len(CELLS)
    for net in written.nets:
        assert found[net.net].total_pf == pytest.approx(net.total_pf, rel=1e-3), net.net
    with pytest.raises(StaNetsError, match="no route is analysed"):
        write_sta_nets([route("a", drivers=("buf_8",))], ("inv_2",), HOT, tmp_path)


# Failures of the OpenSTA run

def test_missing_net_fails(tmp_path):
    print("checking that a net missing from the output or from the design fails")
    output = "\n".join(["ixlo sta liberty read", "ixlo sta linked ixlo_routes", "ixlo sta spef read",
                        "ixlo net a__inv_2 pin_pf 0 wire_pf 0.02 total_pf 0.02", MARKER])
    assert parse_net_capacitances(output, ["a__inv_2"]) == {"a__inv_2": NetLoad(0.0, 0.02, 0.02)}
    with pytest.raises(StaError, match="no capacitance for 1 nets: b__inv_2"):
        parse_net_capacitances(output, ["a__inv_2", "b__inv_2"])

    # Ask OpenSTA for a net the design does not hold
    written = write_sta_nets([route("a")], ("inv_2",), HOT, tmp_path)
    extra = replace(written, nets=written.nets + (StaNet("b__inv_2", "b", "inv_2", 0.02),))
    with pytest.raises(StaError, match="no net b__inv_2"):
        net_capacitances(ROOT / "lib" / f"ixlo_{HOT.name}.lib", extra, run_root=tmp_path / "runs")


def test_unparsed_and_repeated_lines_fail():
    print("checking that an unparsed, repeated or unrequested line fails")
    line = "ixlo net a__inv_2 pin_pf 0 wire_pf 0.02 total_pf 0.02"
    cases = {
        "unparsed line": [line, "Warning: something", MARKER],
        "reported twice": [line, line, MARKER],
        "was not asked for": [line, line.replace("a__", "c__"), MARKER],
        "not a number": [line.replace("total_pf 0.02", "total_pf 0.01-0.02"), MARKER],
    }
    for words, lines in cases.items():
        with pytest.raises(StaError, match=words):
            parse_net_capacitances("\n".join(lines), ["a__inv_2"])


def test_drawn_routes_read_cleanly_at_both_corners(tmp_path):
    """OpenSTA reads the SPEF of every drawn route with no warning, and its wire capacitance is Magic's split ladder."""
    from ixlo.nets.analysed import route_ladder

    routes = load_routes("nets/drawn.toml")
    cells = tuple(DRIVERS)
    for corner in CORNERS.values():
        print(f"checking OpenSTA on the SPEF of {len(routes)} drawn routes at {corner.name} for {', '.join(cells)}")
        liberty = ROOT / "lib" / f"ixlo_{corner.name}.lib"
        written = write_sta_nets(routes, cells, corner, tmp_path / corner.name)
        found = net_capacitances(liberty, written, run_root=tmp_path / "runs")
        for net in written.nets:
            ladder_pf = sum(route_ladder(next(r for r in routes if r.name == net.route), corner).grounded) * 1e12
            assert math.isclose(found[net.net].wire_pf, ladder_pf, rel_tol=1e-3), net.net
        print(f"  {len(found)} nets read with no warning")
