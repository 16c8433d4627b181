"""Stage structure tests."""

from pathlib import Path

import pytest

from ixlo.cells.drivers import DRIVERS, driver
from ixlo.cells.structure import FORCED_PORT, CellNetlist, StructureError, find_structure, forced_subckt

CASES = Path(__file__).resolve().parent / "cases" / "stages"

# Structure and first-stage gate of every arc of the six drivers
EXPECTED = {
    ("buf_8", "A", "X", None): ("two_stage", "A"),
    ("clkbuf_4", "A", "X", None): ("two_stage", "A"),
    ("inv_2", "A", "Y", None): ("one_stage", None),
    ("nand3_1", "A", "Y", None): ("one_stage", None),
    ("nand3_1", "B", "Y", None): ("one_stage", None),
    ("nand3_1", "C", "Y", None): ("one_stage", None),
    ("mux2i_2", "A0", "Y", "!A1&!S"): ("one_stage", None),
    ("mux2i_2", "A0", "Y", "A1&!S"): ("one_stage", None),
    ("mux2i_2", "A1", "Y", "!A0&S"): ("one_stage", None),
    ("mux2i_2", "A1", "Y", "A0&S"): ("one_stage", None),
    ("mux2i_2", "S", "Y", "A0&!A1"): ("three_axis", "S"),
    ("mux2i_2", "S", "Y", "!A0&A1"): ("three_axis", "S"),
    ("ebufn_2", "A", "Z", None): ("two_stage", "A"),
    ("ebufn_2", "TE_B", "Z", "A"): ("three_axis", "TE_B"),
    ("ebufn_2", "TE_B", "Z", "!A"): ("three_axis", "TE_B"),
}


def extracted(name):
    cell = driver(name)
    return CellNetlist(cell.netlist, cell.full_name)


def stage_1_gate(netlist, net_label):
    """The gate nets of the component that drives the net of that label."""
    (net,) = [net for net in netlist.component_of if net.label == net_label]
    return sorted(gate.label for gate in netlist.gates[netlist.component_of[net]])


# Extracted drivers

def test_every_arc_is_listed():
    print("every arc and when state of the six drivers has an expected structure")
    listed = {(name, arc.related_pin, arc.pin, arc.when) for name, cell in DRIVERS.items() for arc in cell.arcs}
    assert listed == set(EXPECTED)


@pytest.mark.parametrize("key", sorted(EXPECTED, key=str))
def test_structure_of_extracted_arc(key):
    name, related_pin, pin, when = key
    kind, gate = EXPECTED[key]
    netlist = extracted(name)
    structure = find_structure(netlist, related_pin, pin)
    internal = structure.internal.label if structure.internal else None
    print(f"{name} {related_pin}->{pin} when {when}: {structure.kind}, internal {internal}, "
          f"first stage gated by {structure.stage_1_gates}, left to the cell {structure.static_gates}")
    assert structure.kind == kind
    if gate is None:
        assert structure.internal is None
        return

    # The internal net is an inverted copy of the input: no port, driven by a stage gated by the input alone
    assert structure.stage_1_gates == (gate,)
    assert not structure.internal.nodes & set(netlist.ports)
    assert structure.internal.label in structure.output_gates


def test_nets_left_to_the_cell():
    print("ebufn_2 and mux2i_2: the gate nets that do not depend on the input are inverted copies of other pins")
    netlist = extracted("ebufn_2")
    a_to_z = find_structure(netlist, "A", "Z")
    te_b_to_z = find_structure(netlist, "TE_B", "Z")
    (inverted_te_b,) = [label for label in a_to_z.static_gates if label not in netlist.ports]
    assert stage_1_gate(netlist, inverted_te_b) == ["TE_B"]
    assert inverted_te_b == te_b_to_z.internal.label
    (inverted_a,) = [label for label in te_b_to_z.static_gates if label not in netlist.ports]
    assert inverted_a == a_to_z.internal.label

    netlist = extracted("mux2i_2")
    a0_to_y = find_structure(netlist, "A0", "Y")
    (inverted_s,) = [label for label in a0_to_y.static_gates if label not in netlist.ports]
    assert stage_1_gate(netlist, inverted_s) == ["S"]
    assert set(a0_to_y.static_gates) == {"A1", "S", inverted_s}


@pytest.mark.parametrize("name, related_pin, pin", [("buf_8", "A", "X"), ("ebufn_2", "TE_B", "Z")])
def test_forced_copy_of_extracted_cell(name, related_pin, pin):
    print(f"{name}: the forced copy joins the internal net of {related_pin}->{pin} into one extra port")
    netlist = extracted(name)
    structure = find_structure(netlist, related_pin, pin)
    text = forced_subckt(netlist, structure.internal, "forced")
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == [*netlist.ports, FORCED_PORT]
    words = {word for line in text.splitlines() if line[:1] in "XRC" for word in line.split()[1:5]}
    assert not words & structure.internal.nodes
    dropped = [card for card in netlist.resistors if card[1] in structure.internal.nodes]
    resistors = [line for line in text.splitlines() if line.startswith("R")]
    assert dropped and len(resistors) == len(netlist.resistors) - len(dropped)
    transistors = [line for line in text.splitlines() if line.startswith("X")]
    assert len(transistors) == len(netlist.transistors)


# Hand-made netlists

def test_nets_come_from_resistors_not_names():
    print("misleading.spice: sub-nodes named after other nets join the internal net through R cards only")
    netlist = CellNetlist(CASES / "misleading.spice", "sky130_fd_sc_hd__misleading")
    structure = find_structure(netlist, "A", "Y")
    assert structure.kind == "two_stage"
    assert structure.internal.nodes == {"Y.t9", "A.n7", "VPWR.q1"}
    assert netlist.net_of["Y.t0"].label == "Y"
    text = forced_subckt(netlist, structure.internal, "forced")
    assert "C0 STAGE_INT VGND 0.5f" in text
    assert "C1 " not in text and "R1 " not in text and "R2 " not in text
    assert "X2 Y.t0 STAGE_INT VGND.t1 VNB" in text


def test_two_candidate_nets_fail():
    print("two_candidates.spice: A reaches the output stage through two inverters")
    netlist = CellNetlist(CASES / "two_candidates.spice", "sky130_fd_sc_hd__twin")
    with pytest.raises(StructureError, match=r"sky130_fd_sc_hd__twin arc A->Y: 2 internal nets .*candidates: n1.t0, n2.t0"):
        find_structure(netlist, "A", "Y")


def test_output_without_device_fails():
    print("undriven.spice: Y holds no transistor source or drain")
    netlist = CellNetlist(CASES / "undriven.spice", "sky130_fd_sc_hd__undriven")
    with pytest.raises(StructureError, match="sky130_fd_sc_hd__undriven arc A->Y: output Y is driven by no transistor"):
        find_structure(netlist, "A", "Y")


def test_deeper_chain_fails():
    print("deeper.spice: three inverters, the output stage sees A two nets away")
    netlist = CellNetlist(CASES / "deeper.spice", "sky130_fd_sc_hd__chain")
    with pytest.raises(StructureError, match=r"sky130_fd_sc_hd__chain arc A->Y: internal net n2 .*deeper chain \(n1\)"):
        find_structure(netlist, "A", "Y")


def test_missing_cell_port_and_card(tmp_path):
    print("CellNetlist: unknown cell, unknown pin, missing supply, unknown card")
    with pytest.raises(StructureError, match="no .subckt line for sky130_fd_sc_hd__other"):
        CellNetlist(CASES / "deeper.spice", "sky130_fd_sc_hd__other")
    netlist = CellNetlist(CASES / "deeper.spice", "sky130_fd_sc_hd__chain")
    with pytest.raises(StructureError, match="B is not a port"):
        find_structure(netlist, "B", "Y")
    path = tmp_path / "cell.spice"
    path.write_text((CASES / "deeper.spice").read_text().replace("VNB VPB VGND", "VPB VGND"))
    with pytest.raises(StructureError, match="lacks supply ports VNB"):
        CellNetlist(path, "sky130_fd_sc_hd__chain")
    path.write_text((CASES / "deeper.spice").read_text().replace(".ends", "L1 n1 n2 1n\n.ends"))
    with pytest.raises(StructureError, match="line 10: card not understood"):
        CellNetlist(path, "sky130_fd_sc_hd__chain")
