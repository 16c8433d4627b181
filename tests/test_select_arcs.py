"""mux2i_2 select arcs in OpenSTA."""

import os
import re
import shutil
import subprocess

import pytest

from ixlo.cells.liberty_reader import read_liberty
from ixlo.cells.table import lookup
from ixlo.paths import ROOT
from ixlo.sta import output_problems, sta_command

VERILOG = """module select (s, a0, a1, y);
  input s, a0, a1;
  output y;
  sky130_fd_sc_hd__mux2i_2 u (.A0(a0), .A1(a1), .S(s), .Y(y));
endmodule
"""
CASE = re.compile(r"^ixlo case (rise|fall) (rise|fall)$")
ARRIVAL = re.compile(r"^\s*([-+]?\d+\.\d+)\s+data arrival time$")
SLEW_NS, LOAD_PF = 0.1, 0.01


def arrivals(liberty, folder):
    """{(S edge, Y edge): arrival in ns} from OpenSTA; a missing tool, warning or unparsed report fails."""
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    (folder / "select.v").write_text(VERILOG)
    environment = dict(os.environ, IXLO_STA_LIBERTY=str(liberty), IXLO_STA_VERILOG=str(folder / "select.v"),
                       IXLO_STA_INPUT_TRANSITION_NS=str(SLEW_NS), IXLO_STA_LOAD_PF=str(LOAD_PF))
    run = subprocess.run(sta_command(ROOT / "sta" / "select_arcs.tcl"), cwd=folder, env=environment,
                         capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert output_problems(output, run.returncode, "ixlo select arcs done", "sta") == [], output
    found, case = {}, None
    for line in output.splitlines():
        if match := CASE.match(line):
            case = match.groups()
        elif (match := ARRIVAL.match(line)) and case:
            assert case not in found, f"two arrivals for {case}"
            found[case] = float(match.group(1))
    assert len(found) == 4, output
    return found


@pytest.mark.parametrize("corner_name", ["ss_n40C_1v60", "ss_100C_1v60"])
def test_select_delay_is_that_of_the_slower_when(corner_name, tmp_path):
    print(f"{corner_name}: OpenSTA's S to Y arrival equals the slower of the two `when` arcs by Ixlo's own bilinear lookup")
    liberty = ROOT / "lib" / f"ixlo_{corner_name}.lib"
    pin = read_liberty(liberty).one("cell", "sky130_fd_sc_hd__mux2i_2").one("pin", "Y")
    arcs = [timing for timing in pin.find("timing") if timing.simple["related_pin"] == "S"]
    assert sorted(timing.simple["when"] for timing in arcs) == ["!A0&A1", "A0&!A1"]
    found = arrivals(liberty, tmp_path)
    for edge in ("rise", "fall"):
        values = [lookup(*timing.one(f"cell_{edge}").table(), SLEW_NS, LOAD_PF) for timing in arcs]
        print(f"Y {edge}: when arcs {values[0]:.6f} and {values[1]:.6f} ns, OpenSTA {found['rise', edge]:.6f} ns")
        assert abs(values[0] - values[1]) > 0.01
        for source in ("rise", "fall"):
            assert found[source, edge] == pytest.approx(max(values), abs=2e-6)
