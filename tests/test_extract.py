"""Driver extraction tests."""

import pytest

from ixlo.cells import extract

NETLIST = """* NGSPICE file created from sky130_fd_sc_hd__inv_2.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_2 VPB VNB VPWR VGND Y A
X0 Y.t1 A.t0 VGND.t1 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
R0 Y.n0 Y.t1 12.5
C0 VPWR Y 0.3f
C1 A VGND 0.1f
C2 VPB VPWR 0.2f
.ends
"""


def test_capacitors_sorted_and_renamed(tmp_path):
    print("capacitor cards come out in one order, nodes sorted, whatever order Magic wrote")
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text(NETLIST)
    second.write_text(NETLIST.replace("C0 VPWR Y 0.3f\nC1 A VGND 0.1f\nC2 VPB VPWR 0.2f",
                                      "C0 VPWR VPB 0.2f\nC1 Y VPWR 0.3f\nC2 VGND A 0.1f"))
    for path in (first, second):
        extract.canonical_capacitors(path)
    assert first.read_text() == second.read_text()
    assert "C0 A VGND 0.1f\nC1 VPB VPWR 0.2f\nC2 VPWR Y 0.3f\n.ends" in first.read_text()


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(NETLIST.replace("C1 A VGND 0.1f", "C1 A VGND"))
    with pytest.raises(extract.ExtractionError, match="capacitor card"):
        extract.canonical_capacitors(path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt sky130_fd_sc_hd__inv_2", ".subckt other"), "no .subckt"),
    (lambda text: text.replace(" VPB VNB VPWR", " VNB VPWR"), "lacks ports"),
    (lambda text: text.replace("sky130_fd_pr__nfet_01v8", "resistor"), "no transistor"),
    (lambda text: text.replace("R0 Y.n0 Y.t1 12.5\n", ""), "no resistor"),
])
def test_netlist_checks_fail(tmp_path, change, message):
    path = tmp_path / "cell.spice"
    path.write_text(change(NETLIST))
    with pytest.raises(extract.ExtractionError, match=message):
        extract.check_netlist(path, "inv_2")


def test_magic_extracts_inv_2(tmp_path, monkeypatch):
    print("Magic extracts inv_2 twice into the same text")
    monkeypatch.setattr(extract, "BUILD", tmp_path)
    (path,) = extract.extract(["inv_2"])
    text = path.read_text()
    assert extract.check_netlist(path, "inv_2")
    extract.extract(["inv_2"])
    assert path.read_text() == text


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "BUILD", tmp_path)
    with pytest.raises(extract.ExtractionError, match="missing"):
        extract.netlist_path("buf_8")
