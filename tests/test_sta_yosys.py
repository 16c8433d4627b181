"""OpenSTA and Yosys read tests."""

from pathlib import Path

import pytest

from ixlo.cells.liberty import write_liberty
from ixlo.corners import CORNERS
from ixlo.sta import MARKER, StaError, output_problems, read_check
from ixlo.synth import SynthError, liberty_cells, map_design

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
CELLS = ["inv_2", "buf_8", "ebufn_2"]
HOT = "ss_100C_1v60"

SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "chain"
*DATE "synthetic"
*VENDOR "ixlo tests"
*PROGRAM "test_sta_yosys"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
a I
y O
yb O

*D_NET a_n 0.0123
*CONN
*I {driver}:Y O *D sky130_fd_sc_hd__inv_2
*I {load}:A I *D sky130_fd_sc_hd__buf_8
*I u_restore:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 a_n:1 0.006
2 a_n:2 0.0063
*RES
1 {driver}:Y a_n:1 0.05
2 a_n:1 a_n:2 0.21
3 a_n:2 {load}:A 0.03
4 a_n:2 u_restore:A 0.04
*END
"""


@pytest.fixture(scope="module")
def libs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lib")
    paths = {}
    for corner in sorted(CORNERS):
        paths[corner] = folder / f"ixlo_{corner}.lib"
        print(f"writing {paths[corner].name}")
        write_liberty(CORNERS[corner], CELLS, paths[corner], char_root=CASES)
    return paths


@pytest.fixture(scope="module")
def mapped(libs, tmp_path_factory):
    run_root = tmp_path_factory.mktemp("yosys")
    counts = map_design(libs[HOT], run_root=run_root)
    netlist = list(run_root.glob("map-*/chain.mapped.v"))
    assert len(netlist) == 1
    return counts, netlist[0]


def garbled_copy(source, target, edit):
    text = source.read_text()
    target.write_text(edit(text))
    return target


def cut_row(text):
    start = text.index('values ("')
    comma = text.index(", ", start)
    quote = text.index('"', comma)
    return text[:comma] + text[quote:]


def drop_last_brace(text):
    return text.rstrip()[:-1] + "\n"


# OpenSTA

def test_sta_reads_written_liberty(libs, tmp_path):
    output = read_check([libs[HOT]], run_root=tmp_path)
    assert output.splitlines()[-1] == MARKER


def test_sta_reads_both_corners(libs, tmp_path):
    read_check([libs[corner] for corner in sorted(CORNERS)], run_root=tmp_path)


def test_sta_reads_netlist_and_spef(libs, mapped, tmp_path):
    _, netlist = mapped
    driver = [line.split()[1] for line in netlist.read_text().splitlines()
              if line.strip().startswith("sky130_fd_sc_hd__inv_2") and "u_restore" not in line][0]
    spef = tmp_path / "chain.spef"
    spef.write_text(SPEF.format(driver=driver, load="u_drive"))
    output = read_check([libs[HOT]], spefs=[spef], verilog=netlist, top="chain", run_root=tmp_path)
    assert "ixlo sta linked chain" in output


def test_sta_fails_on_spef_of_other_design(libs, mapped, tmp_path):
    _, netlist = mapped
    spef = tmp_path / "other.spef"
    spef.write_text(SPEF.format(driver="u_nowhere", load="u_drive"))
    with pytest.raises(StaError, match="u_nowhere"):
        read_check([libs[HOT]], spefs=[spef], verilog=netlist, top="chain", run_root=tmp_path)


def test_sta_fails_on_short_row(libs, tmp_path):
    bad = garbled_copy(libs[HOT], tmp_path / "short.lib", cut_row)
    with pytest.raises(StaError, match="Warning.*short.lib line"):
        read_check([bad], run_root=tmp_path)


def test_sta_fails_on_missing_brace(libs, tmp_path):
    bad = garbled_copy(libs[HOT], tmp_path / "brace.lib", drop_last_brace)
    with pytest.raises(StaError) as raised:
        read_check([bad], run_root=tmp_path)
    assert "Error" in str(raised.value) and "exited with status" in str(raised.value)


def test_sta_fails_on_same_library_twice(libs, tmp_path):
    with pytest.raises(StaError, match="already exists"):
        read_check([libs[HOT], libs[HOT]], run_root=tmp_path)


def test_sta_fails_on_missing_file(tmp_path):
    missing = tmp_path / "absent.lib"
    with pytest.raises(StaError, match="absent.lib not found"):
        read_check([missing], run_root=tmp_path)


def test_sta_refuses_incomplete_request(libs, tmp_path):
    spef = tmp_path / "chain.spef"
    spef.write_text(SPEF.format(driver="u_0", load="u_drive"))
    with pytest.raises(StaError, match="need a Verilog netlist"):
        read_check([libs[HOT]], spefs=[spef], run_root=tmp_path)
    with pytest.raises(StaError, match="top module"):
        read_check([libs[HOT]], verilog=spef, run_root=tmp_path)
    with pytest.raises(StaError, match="at least one Liberty"):
        read_check([], run_root=tmp_path)


def test_output_judgement():
    clean = f"ixlo sta liberty 1 of 1 read\n{MARKER}\n"
    assert output_problems(clean, 0, MARKER, "sta") == []
    assert output_problems(clean, 1, MARKER, "sta") == ["sta exited with status 1"]
    assert output_problems("ixlo sta liberty 1 of 1 read\n", 0, MARKER, "sta") == [
        f"the last line is not {MARKER!r}"]
    assert output_problems("", 0, MARKER, "sta") == [f"the last line is not {MARKER!r}"]
    warned = f"Warning 1259: x.lib line 3, row short.\n{MARKER}\n"
    assert output_problems(warned, 0, MARKER, "sta") == ["Warning 1259: x.lib line 3, row short."]
    errored = f"ERROR: Module missing.\n{MARKER}\n"
    assert output_problems(errored, 0, MARKER, "sta") == ["ERROR: Module missing."]


# Yosys

def test_yosys_maps_chain(mapped):
    counts, _ = mapped
    assert counts == {"sky130_fd_sc_hd__inv_2": 2, "sky130_fd_sc_hd__buf_8": 1}


def test_yosys_fails_on_missing_cell(tmp_path):
    lib = tmp_path / "inv_only.lib"
    write_liberty(CORNERS[HOT], ["inv_2"], lib, char_root=CASES)
    with pytest.raises(SynthError, match="sky130_fd_sc_hd__buf_8"):
        map_design(lib, run_root=tmp_path)


def test_yosys_fails_on_unmapped_gate(libs, tmp_path):
    design = tmp_path / "gate.v"
    design.write_text("module gate (input a, input b, output y);\n    assign y = a & b;\nendmodule\n")
    print("an AND gate maps onto nand3_1 and inv_2, and a library without nand3_1 fails the mapping")
    with pytest.raises(SynthError, match=r"sky130_fd_sc_hd__nand3_1' referenced in module `\\gate' .* is not part of"):
        map_design(libs[HOT], design=design, top="gate", run_root=tmp_path)


def test_yosys_fails_on_missing_brace(libs, tmp_path):
    bad = garbled_copy(libs[HOT], tmp_path / "brace.lib", drop_last_brace)
    with pytest.raises(SynthError, match="ERROR"):
        map_design(bad, run_root=tmp_path)


def test_yosys_fails_on_missing_file(tmp_path):
    with pytest.raises(SynthError, match="absent.lib not found"):
        map_design(tmp_path / "absent.lib", run_root=tmp_path)


def test_liberty_cells(libs):
    assert liberty_cells(libs[HOT]) == {f"sky130_fd_sc_hd__{cell}" for cell in CELLS}


@pytest.mark.parametrize("corner_name", sorted(CORNERS))
def test_yosys_maps_the_four_bit_design_onto_each_committed_library(corner_name, tmp_path):
    print(f"synth/alu4.v onto lib/ixlo_{corner_name}.lib: adder, XOR and comparator on nand3_1, mux2i_2 and inv_2, "
          "outputs on ebufn_2 behind a clkbuf_4")
    counts = map_design(ROOT / "lib" / f"ixlo_{corner_name}.lib", design=ROOT / "synth" / "alu4.v", top="alu4",
                        run_root=tmp_path)
    for cell in ("nand3_1", "mux2i_2", "inv_2"):
        assert counts.get(f"sky130_fd_sc_hd__{cell}", 0) > 0, cell
    assert counts["sky130_fd_sc_hd__ebufn_2"] == 4 and counts["sky130_fd_sc_hd__clkbuf_4"] == 1
