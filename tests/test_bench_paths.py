"""Timed path bench."""

import pytest

from ixlo.bench import paths as bench_paths
from ixlo.paths import ROOT
from ixlo.bench.paths import BenchError, PathError, StaError
from ixlo.corners import corner

CASES = ROOT / "tests" / "cases" / "paths"
REPORT = CASES / "sta_report.txt"
INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"

PATH_FILE = """\
[[path]]
name = "chain"
input = "a"
output = "y"
input_transition_ns = {transition}

[[path.stage]]
instance = "first"
cell = "{first_cell}"
route = {{ name = "link", layer = "met3", width_um = {width}, length_um = 100, load_ff = {inner_load} }}

[[path.stage]]
instance = "second"
cell = "{second_cell}"
route = {{ name = "{last_name}", layer = "met4", width_um = "min", length_um = 200, load_ff = 5 }}
"""

DEFAULTS = {"transition": "0.1", "first_cell": INV, "second_cell": BUF, "width": '"min"', "inner_load": "0",
            "last_name": "y"}


def write(tmp_path, **changes):
    values = dict(DEFAULTS, **changes)
    path = tmp_path / "paths.toml"
    path.write_text(PATH_FILE.format(**values))
    return path


def refused(error_type, call, *words):
    """Expect the error, print its message and check that it names each word."""
    with pytest.raises(error_type) as caught:
        call()
    message = str(caught.value)
    print(f"refused: {message}")
    for word in words:
        assert word in message
    return message


# Path file

def test_design_file_loads():
    timed, logic = bench_paths.load_paths()
    print(f"{timed.name}: {[(stage.instance, stage.cell, stage.route.layer) for stage in timed.stages]}")
    assert (timed.input, timed.output, timed.input_transition_ns) == ("in", "out", 0.1)
    assert [stage.cell for stage in timed.stages] == [INV, BUF]
    assert [(stage.input_pin, stage.output_pin) for stage in timed.stages] == [("A", "Y"), ("A", "X")]
    assert [stage.route.length_um for stage in timed.stages] == [1000, 2000]
    assert timed.output_load_ff == 20
    assert timed.nets()[0][1:] == ("u1:Y", "u2:A")
    assert timed.nets()[1][1:] == ("u2:X", "out")
    assert [(stage.input_pin, stage.side_inputs) for stage in logic.stages] == [
        ("A", (("B", 1), ("C", 1))), ("A0", (("A1", 0), ("S", 0))), ("A", (("TE_B", 0),))]


def test_side_inputs_are_tied_in_netlist_and_deck(tmp_path):
    print("nand3_1, mux2i_2 and ebufn_2 stages: every other input tied to its side level in Verilog and in ngspice")
    timed = bench_paths.choose(bench_paths.load_paths(), "nand_mux_ebuf")
    verilog = bench_paths.verilog_text(timed)
    assert "sky130_fd_sc_hd__nand3_1 u1 (.A(in), .B(1'b1), .C(1'b1), .Y(n1));" in verilog
    assert "sky130_fd_sc_hd__mux2i_2 u2 (.A0(n1), .A1(1'b0), .S(1'b0), .Y(n2));" in verilog
    assert "sky130_fd_sc_hd__ebufn_2 u3 (.A(n2), .TE_B(1'b0), .Z(out));" in verilog
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__nand3_1 A B C Y VPWR VGND VPB VNB\n.ends\n")
    card = bench_paths.stage_card(timed.stages[0], netlist, "in", "n1_in")
    assert card == "Xu1 in vpwr vpwr n1_in vpwr 0 vpwr 0 sky130_fd_sc_hd__nand3_1"


def test_small_file_loads(tmp_path):
    (timed,) = bench_paths.load_paths(write(tmp_path, width="0.3"))
    print(f"loaded {timed.name} with {len(timed.stages)} stages")
    assert timed.stages[0].route.width_um == 0.3


def test_missing_key_fails(tmp_path):
    path = write(tmp_path)
    path.write_text(path.read_text().replace('instance = "second"\n', ""))
    refused(PathError, lambda: bench_paths.load_paths(path), "stage 2", "'instance'")


def test_missing_path_key_fails(tmp_path):
    path = write(tmp_path)
    path.write_text(path.read_text().replace("input_transition_ns = 0.1\n", ""))
    refused(PathError, lambda: bench_paths.load_paths(path), "'input_transition_ns'")


def test_unknown_cell_fails(tmp_path):
    path = write(tmp_path, second_cell="sky130_fd_sc_hd__inv_99")
    refused(PathError, lambda: bench_paths.load_paths(path), "unknown cell", "inv_99")


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path)
    path.write_text(path.read_text().replace("[[path.stage]]", "[[path.stage]", 1))
    refused(PathError, lambda: bench_paths.load_paths(path), "not valid TOML")


def test_missing_file_fails(tmp_path):
    refused(PathError, lambda: bench_paths.load_paths(tmp_path / "none.toml"), "cannot read")


def test_limits(tmp_path):
    print("input transition just past zero passes, zero fails")
    bench_paths.load_paths(write(tmp_path, transition="0.001"))
    refused(PathError, lambda: bench_paths.load_paths(write(tmp_path, transition="0")), "input_transition_ns")

    print("met3 width at the kit minimum passes, just below fails")
    refused(PathError, lambda: bench_paths.load_paths(write(tmp_path, width="0.299")), "minimum width")

    print("a load on a route that ends on a cell pin fails")
    refused(PathError, lambda: bench_paths.load_paths(write(tmp_path, inner_load="0.001")), "load_ff must be 0")

    print("the last route must carry the output port's name")
    refused(PathError, lambda: bench_paths.load_paths(write(tmp_path, last_name="link2")), "output port")


def test_choose():
    timed = bench_paths.choose(bench_paths.load_paths(), "inv_buf")
    assert bench_paths.choose([timed], None) is timed
    refused(PathError, lambda: bench_paths.choose([timed], "other"), "no path named")
    refused(PathError, lambda: bench_paths.choose([timed, timed], None), "--path")


# OpenSTA report

def test_arrivals_from_captured_report():
    text = REPORT.read_text()
    bench_paths.check_sta_output(text, 0)
    arrivals = bench_paths.parse_arrivals(text, "in", "out")
    print(f"arrivals {arrivals}")
    assert set(arrivals) == {"rise", "fall"}
    assert arrivals["rise"][1] == "fall" and arrivals["fall"][1] == "rise"
    for arrival, _ in arrivals.values():
        assert 0 < arrival < 10


def test_report_without_arrival_fails():
    lines = REPORT.read_text().splitlines()
    first = next(k for k, line in enumerate(lines) if "data arrival time" in line)
    text = "\n".join(lines[:first] + lines[first + 1:])
    refused(StaError, lambda: bench_paths.parse_arrivals(text, "in", "out"), "rise", "0 data arrival times")


def test_report_without_section_fails():
    text = REPORT.read_text()
    text = text[:text.index("ixlo path fall from in")] + "ixlo path done\n"
    refused(StaError, lambda: bench_paths.parse_arrivals(text, "in", "out"), "no report for the input fall")


def test_report_of_other_output_fails():
    refused(StaError, lambda: bench_paths.parse_arrivals(REPORT.read_text(), "in", "y"), "output y")


def test_warning_in_output_fails():
    text = REPORT.read_text().replace("ixlo path done", "Warning 366: port 'x' not found.\nixlo path done")
    refused(StaError, lambda: bench_paths.check_sta_output(text, 0), "Warning 366")
    refused(StaError, lambda: bench_paths.check_sta_output(REPORT.read_text(), 1), "status 1")
    text = REPORT.read_text().replace("ixlo path done", "")
    refused(StaError, lambda: bench_paths.check_sta_output(text, 0), "ixlo path done")


# ngspice measures

SETTLED = {"delay_rise": 0.5e-9, "delay_fall": 0.8e-9, "level_before_rise": 1.6, "level_before_fall": 0.0,
           "level_end": 1.6, "supply": 1.6}


def test_settled_measures():
    delays = bench_paths.spice_delays(SETTLED)
    print(f"delays {delays}")
    assert delays == {"rise": (0.5, "fall"), "fall": (0.8, "rise")}
    rising = dict(SETTLED, level_before_rise=0.0, level_before_fall=1.6, level_end=0.0)
    assert bench_paths.spice_delays(rising)["rise"][1] == "rise"


def test_settle_limit():
    print("0.9% off the rail before the fall passes, 1.1% fails")
    bench_paths.spice_delays(dict(SETTLED, level_before_fall=0.009 * 1.6))
    refused(BenchError, lambda: bench_paths.spice_delays(dict(SETTLED, level_before_fall=0.011 * 1.6)), "before the input fall")
    refused(BenchError, lambda: bench_paths.spice_delays(dict(SETTLED, level_end=1.6 * 0.989)), "end of the run")
    refused(BenchError, lambda: bench_paths.spice_delays(dict(SETTLED, level_before_rise=0.8)), "input rise")


def test_delay_window():
    refused(BenchError, lambda: bench_paths.spice_delays(dict(SETTLED, delay_fall=-1e-12)), "window")
    refused(BenchError, lambda: bench_paths.spice_delays(dict(SETTLED, delay_rise=10.01e-9)), "window")


def test_missing_measure_fails():
    values = dict(SETTLED)
    del values["delay_fall"]
    refused(BenchError, lambda: bench_paths.spice_delays(values), "delay_fall")


# Figures

def test_worst_error_both_orders():
    print("rise worse, then fall worse")
    assert bench_paths.worst_error(-7.5, 3.0) == 7.5
    assert bench_paths.worst_error(2.0, -4.0) == 4.0
    assert bench_paths.worst_error(4.0, -2.0) == 4.0
    assert bench_paths.error_pct(1.1, 1.0) == pytest.approx(10.0)
    refused(BenchError, lambda: bench_paths.error_pct(1.0, 0.0), "not positive")


def test_figures_and_polarity():
    arrivals = {"rise": (0.55, "fall"), "fall": (0.72, "rise")}
    delays = {"rise": (0.5, "fall"), "fall": (0.8, "rise")}
    values = bench_paths.figures(arrivals, delays)
    print(values)
    assert values["path_rise_error_pct"] == pytest.approx(10.0)
    assert values["path_fall_error_pct"] == pytest.approx(-10.0)
    assert values["path_error_pct"] == pytest.approx(10.0)
    swapped = {"rise": (0.55, "rise"), "fall": (0.72, "fall")}
    refused(BenchError, lambda: bench_paths.figures(swapped, delays), "polarity mismatch")


# Liberty, netlists and deck

LIBERTY = """\
library (invented) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  default_operating_conditions : "ss_n40C_1v60";
  default_max_transition : 2.0;
  nom_process : 1.0;
  nom_voltage : 1.6;
  nom_temperature : -40.0;
  voltage_map ("VPWR", 1.6);
  voltage_map ("VGND", 0.0);
  operating_conditions ("ss_n40C_1v60") {
    process : 1.0;
    voltage : 1.6;
    temperature : -40.0;
    tree_type : "balanced_tree";
  }
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : {lower_fall};
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  cell ("sky130_fd_sc_hd__inv_2") {
    area : 1.0;
  }
{second_cell}}
"""


def liberty(tmp_path, lower_fall=20, second=True):
    """A Liberty of invented numbers, enough for the header reader."""
    cell = '  cell ("sky130_fd_sc_hd__buf_8") {\n    area : 2.0;\n  }\n' if second else ""
    path = tmp_path / "invented.lib"
    path.write_text(LIBERTY.replace("{lower_fall}", str(lower_fall)).replace("{second_cell}", cell))
    return path


def test_liberty_facts(tmp_path):
    timed = bench_paths.choose(bench_paths.load_paths(), "inv_buf")
    levels = bench_paths.liberty_facts(liberty(tmp_path), corner("ss_n40C_1v60"), timed)
    print(levels)
    assert levels["input_threshold_pct"] == 0.5
    assert bench_paths.full_ramp_ns(0.1, levels) == pytest.approx(0.1 / 0.6)


def test_liberty_faults(tmp_path):
    timed = bench_paths.choose(bench_paths.load_paths(), "inv_buf")
    cold = corner("ss_n40C_1v60")
    refused(BenchError, lambda: bench_paths.liberty_facts(liberty(tmp_path, lower_fall=10), cold, timed), "differ")
    refused(BenchError, lambda: bench_paths.liberty_facts(liberty(tmp_path, second=False), cold, timed), BUF)
    refused(BenchError, lambda: bench_paths.liberty_facts(liberty(tmp_path), corner("ss_100C_1v60"), timed),
            "ss_100C_1v60")


def test_subcircuit_through_include(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "inv.spice").write_text(f".subckt {INV} VPB VNB VPWR VGND Y A\n.ends\n")
    top = tmp_path / "bench_cells.spice"
    top.write_text(f'* The cells\n.include "{cells / "inv.spice"}"\n')
    found = bench_paths.subcircuit_file([top], INV)
    print(f"found {INV} in {found.name}")
    assert found == top
    refused(BenchError, lambda: bench_paths.subcircuit_file([top], BUF), BUF)

    timed = bench_paths.choose(bench_paths.load_paths(), "inv_buf")
    card = bench_paths.stage_card(timed.stages[0], found, "in", "route_mid_in")
    print(card)
    assert card == f"Xu1 vpwr 0 vpwr 0 route_mid_in in {INV}"


def test_deck(tmp_path):
    timed = bench_paths.choose(bench_paths.load_paths(), "inv_buf")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {INV} A Y VPWR VGND VPB VNB\n.ends\n.subckt {BUF} X A VGND VPWR VNB VPB\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    levels = {"input_threshold_pct": 0.5, "output_threshold_pct": 0.5, "slew_lower_threshold_pct": 0.2,
              "slew_upper_threshold_pct": 0.8, "slew_derate": 1.0}
    deck = bench_paths.path_deck(timed, corner("ss_n40C_1v60"), header, [netlist], levels)
    lines = deck.splitlines()
    print("\n".join(line for line in lines if not line.startswith(("R", "C"))))
    assert lines[0].startswith("* Ixlo timed path inv_buf")
    assert "Vin in 0 PWL(0 0 1n 0 1.16666667n {vdd} 11n {vdd} 11.1666667n 0)" in lines
    assert f"Xu1 in route_mid_in vpwr 0 vpwr 0 {INV}" in lines
    assert f"Xu2 route_out_in route_mid_out 0 vpwr 0 vpwr {BUF}" in lines
    assert any(line.startswith("Croute_out_load route_out_out 0 2e-14") for line in lines)
    assert sum(line.startswith(".meas") for line in lines) == 6


# Environment

def test_setting_faults(tmp_path):
    refused(BenchError, lambda: bench_paths.setting(None, {"SIGNOFF_CORNER": "ss_n40C_1v60"}), "SIGNOFF_HEADER")
    refused(BenchError, lambda: bench_paths.setting(None, {}), "no corner")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = {"SIGNOFF_CORNER": "ss_n40C_1v60", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "100"}
    refused(BenchError, lambda: bench_paths.setting(None, environment), "SIGNOFF_TEMP")
    refused(BenchError, lambda: bench_paths.setting("ss_100C_1v60", environment), "disagrees")
    environment["SIGNOFF_TEMP"] = "-40"
    chosen = bench_paths.setting(None, environment)
    assert chosen.signoff and chosen.netlists == [header]


# Whole path

def test_whole_run_standalone(capsys):
    status = bench_paths.main(["--corner", "ss_n40C_1v60", "--path", "inv_buf"], environment={})
    output = capsys.readouterr()
    with capsys.disabled():
        print("\n" + output.out + output.err)
    assert status == 0
    values = {}
    for line in output.out.splitlines():
        assert not line.startswith("Error")
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    assert set(values) == {"sta_rise_ns", "sta_fall_ns", "spice_rise_ns", "spice_fall_ns",
                           "path_rise_error_pct", "path_fall_error_pct", "path_error_pct", "sdf_rise_ns", "sdf_fall_ns",
                           "sdf_path_rise_error_pct", "sdf_path_fall_error_pct", "sdf_path_error_pct"}
    assert values["path_error_pct"] == max(abs(values["path_rise_error_pct"]), abs(values["path_fall_error_pct"]))
    assert values["sdf_path_error_pct"] == max(abs(values["sdf_path_rise_error_pct"]),
                                               abs(values["sdf_path_fall_error_pct"]))
    assert "Liberty used: lib/ixlo_ss_n40C_1v60.lib" in output.out
