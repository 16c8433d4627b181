"""X cards of every caller of the one port mapping."""

import pytest

from ixlo import spice
from ixlo.bench import paths, tristate
from ixlo.cells import characterize, pull, stages
from ixlo.cells.drivers import driver
from ixlo.cells.extract import netlist_path
from ixlo.cells.structure import CellNetlist
from ixlo.corners import corner
from ixlo.delay import direct

DRIVERS = ("inv_2", "buf_8", "clkbuf_4", "nand3_1", "mux2i_2", "ebufn_2")
COLD = corner("ss_n40C_1v60")

# Cards written by each caller before the callers shared one mapping, on the extracted netlists of build/extract
EXPECTED = {
    "direct inv_2 arc 0": "Xd0 vpwr 0 vpwr 0 out in sky130_fd_sc_hd__inv_2",
    "characterize inv_2": "Xdut vdd 0 vdd 0 y a sky130_fd_sc_hd__inv_2",
    "stages inv_2 circuit 0": "Xdut vdd 0 vdd 0 y a sky130_fd_sc_hd__inv_2",
    "direct buf_8 arc 0": "Xd0 vpwr 0 0 vpwr in out sky130_fd_sc_hd__buf_8",
    "characterize buf_8": "Xdut vdd 0 0 vdd a x sky130_fd_sc_hd__buf_8",
    "stages buf_8 circuit 0": "Xdut vdd 0 0 vdd a x stage_int sky130_fd_sc_hd__buf_8__forced_0",
    "direct clkbuf_4 arc 0": "Xd0 0 vpwr in out vpwr 0 sky130_fd_sc_hd__clkbuf_4",
    "characterize clkbuf_4": "Xdut 0 vdd a x vdd 0 sky130_fd_sc_hd__clkbuf_4",
    "stages clkbuf_4 circuit 0": "Xdut 0 vdd a x vdd 0 stage_int sky130_fd_sc_hd__clkbuf_4__forced_0",
    "direct nand3_1 arc 0": "Xd0 vpwr 0 0 vpwr in vpwr out vpwr sky130_fd_sc_hd__nand3_1",
    "direct nand3_1 arc 1": "Xd0 vpwr 0 0 vpwr vpwr in out vpwr sky130_fd_sc_hd__nand3_1",
    "direct nand3_1 arc 2": "Xd0 vpwr 0 0 vpwr vpwr vpwr out in sky130_fd_sc_hd__nand3_1",
    "characterize nand3_1": "Xdut vdd 0 0 vdd a b y c sky130_fd_sc_hd__nand3_1",
    "stages nand3_1 circuit 0": "Xdut vdd 0 0 vdd a b y c sky130_fd_sc_hd__nand3_1",
    "direct mux2i_2 arc 0": "Xd0 0 vpwr vpwr 0 0 in 0 out sky130_fd_sc_hd__mux2i_2",
    "direct mux2i_2 arc 1": "Xd0 0 vpwr vpwr 0 0 in vpwr out sky130_fd_sc_hd__mux2i_2",
    "direct mux2i_2 arc 2": "Xd0 0 vpwr vpwr 0 vpwr 0 in out sky130_fd_sc_hd__mux2i_2",
    "direct mux2i_2 arc 3": "Xd0 0 vpwr vpwr 0 vpwr vpwr in out sky130_fd_sc_hd__mux2i_2",
    "direct mux2i_2 arc 4": "Xd0 0 vpwr vpwr 0 in vpwr 0 out sky130_fd_sc_hd__mux2i_2",
    "direct mux2i_2 arc 5": "Xd0 0 vpwr vpwr 0 in 0 vpwr out sky130_fd_sc_hd__mux2i_2",
    "characterize mux2i_2": "Xdut 0 vdd vdd 0 s a0 a1 y sky130_fd_sc_hd__mux2i_2",
    "stages mux2i_2 circuit 0": "Xdut 0 vdd vdd 0 s a0 a1 y sky130_fd_sc_hd__mux2i_2",
    "stages mux2i_2 circuit 1": "Xdut 0 vdd vdd 0 s a0 a1 y stage_int sky130_fd_sc_hd__mux2i_2__forced_1",
    "direct ebufn_2 arc 0": "Xd0 0 vpwr 0 vpwr in 0 out sky130_fd_sc_hd__ebufn_2",
    "direct ebufn_2 arc 1": "Xd0 0 vpwr 0 vpwr vpwr in out sky130_fd_sc_hd__ebufn_2",
    "direct ebufn_2 arc 2": "Xd0 0 vpwr 0 vpwr 0 in out sky130_fd_sc_hd__ebufn_2",
    "direct ebufn_2 arc 3": "Xd0 0 vpwr 0 vpwr vpwr in out sky130_fd_sc_hd__ebufn_2",
    "direct ebufn_2 arc 4": "Xd0 0 vpwr 0 vpwr 0 in out sky130_fd_sc_hd__ebufn_2",
    "characterize ebufn_2": "Xdut 0 vdd 0 vdd a te_b z sky130_fd_sc_hd__ebufn_2",
    "stages ebufn_2 circuit 0": "Xdut 0 vdd 0 vdd a te_b z stage_int sky130_fd_sc_hd__ebufn_2__forced_0",
    "stages ebufn_2 circuit 1": "Xdut 0 vdd 0 vdd a te_b z stage_int sky130_fd_sc_hd__ebufn_2__forced_1",
    "paths inv_buf u1": "Xu1 vpwr 0 vpwr 0 node_out node_in sky130_fd_sc_hd__inv_2",
    "paths inv_buf u2": "Xu2 vpwr 0 0 vpwr node_in node_out sky130_fd_sc_hd__buf_8",
    "paths nand_mux_ebuf u1": "Xu1 vpwr 0 0 vpwr node_in vpwr node_out vpwr sky130_fd_sc_hd__nand3_1",
    "paths nand_mux_ebuf u2": "Xu2 0 vpwr vpwr 0 0 node_in 0 node_out sky130_fd_sc_hd__mux2i_2",
    "paths nand_mux_ebuf u3": "Xu3 0 vpwr 0 vpwr node_in 0 node_out sky130_fd_sc_hd__ebufn_2",
    "tristate ebufn_2": "Xdut 0 vpwr 0 vpwr a te_b z sky130_fd_sc_hd__ebufn_2",
    "pull ebufn_2": "Xdut 0 vpwr 0 vpwr data 0 z sky130_fd_sc_hd__ebufn_2",
}


class Captured(Exception):
    pass


def written_cards(monkeypatch):
    """The cards of the six callers on the extracted netlists, under the keys of EXPECTED."""
    cards = {}
    for cell in DRIVERS:
        data = driver(cell)
        for k, arc in enumerate(data.arcs):
            cards[f"direct {cell} arc {k}"] = direct.instance(cell, data.netlist, "d0", "in", "out", arc)
        ports = spice.subckt_ports(data.netlist, data.full_name)
        cards[f"characterize {cell}"] = characterize.dut_card(ports, data, data.netlist)
        _, circuits = stages.plan(data, CellNetlist(data.netlist, data.full_name))
        decks = stages.StageDecks(data.full_name, COLD, "", data.inputs, tuple(data.functions()), circuits, [])
        for circuit in circuits:
            cards[f"stages {cell} circuit {circuit.number}"] = decks.instance(circuit)

    # Stages of both timed paths
    for timed in paths.load_paths():
        for stage in timed.stages:
            netlist = paths.subcircuit_file([netlist_path(stage.cell)], stage.cell)
            cards[f"paths {timed.name} {stage.instance}"] = paths.stage_card(stage, netlist, "node_in", "node_out")

    # Three-state bench and disable pull of ebufn_2
    data = driver("ebufn_2")
    pin = data.three_state[0][0]
    nodes = {name: name.lower() for name in data.inputs} | {pin: pin.lower()}
    cards["tristate ebufn_2"] = tristate.dut_card(data, data.netlist, nodes)

    def capture(deck, *args, **kwargs):
        cards["pull ebufn_2"] = next(line for line in deck.splitlines() if line.startswith("Xdut "))
        raise Captured

    monkeypatch.setattr(pull, "run", capture)
    with pytest.raises(Captured):
        pull.held_levels("ebufn_2", COLD)
    return cards


def test_every_caller_writes_the_same_card(monkeypatch):
    cards = written_cards(monkeypatch)
    print(f"{len(cards)} X cards from direct runs, characterisation, stage tables, timed paths, the tristate bench "
          "and the disable pull")
    assert sorted(cards) == sorted(EXPECTED)
    for key, card in cards.items():
        assert card == EXPECTED[key], key


def test_ports_must_map_both_ways():
    print("a port without a node and a node without a port are both refused, with the caller's error and context")
    ports = ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]
    assert spice.instance_card("u1", "cell", ports, {"A": "in", "Y": "out"}, "vpwr") == "Xu1 in out vpwr 0 vpwr 0 cell"
    with pytest.raises(KeyError, match="netlist.spice: port Y of cell has no connection"):
        spice.instance_card("u1", "cell", ports, {"A": "in"}, "vpwr", KeyError, "netlist.spice")
    with pytest.raises(spice.SpiceError, match="cell: ports A, Y of cell have no connection"):
        spice.instance_card("u1", "cell", ports, {}, "vdd")
    with pytest.raises(spice.SpiceError, match="lacks ports B, VNB"):
        spice.instance_card("u1", "cell", ports[:-1], {"A": "in", "Y": "out", "B": "0"}, "vdd")
