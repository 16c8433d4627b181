"""Tristate bench tests."""

import pytest

from ixlo.bench import tristate
from ixlo.bench.common import BenchError
from ixlo.cells.drivers import driver
from ixlo.corners import corner

LIBRARY = """library (small) {
    cell ("sky130_fd_sc_hd__ebufn_2") {
        pin ("Z") {
            capacitance : 0.0045;
            timing () {
                related_pin : "A";
                timing_type : "combinational";
            }
            %s
        }
    }
}
"""

DISABLE = """timing () {
                related_pin : "TE_B";
                timing_type : "three_state_disable";
                cell_rise ("t") { index_1 ("0.1, 0.2, 0.4"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4", "5, 6"); }
                cell_fall ("t") { index_1 ("0.1, 0.2, 0.4"); index_2 ("0.01, 0.02"); values ("7, 8", "9, 10", "11, 12"); }
            }"""


def write(tmp_path, body):
    path = tmp_path / "ixlo_ss_100C_1v60.lib"
    path.write_text(LIBRARY % body)
    return tmp_path


def test_liberty_figures_read_capacitance_and_both_disable_tables(tmp_path):
    capacitance, related, tables = tristate.liberty_figures("ebufn_2", corner("ss_100C_1v60"), write(tmp_path, DISABLE))
    assert (capacitance, related) == (0.0045, "TE_B")
    assert tables["rise"][2] == [[1, 2], [3, 4], [5, 6]] and tables["fall"][2][2] == [11, 12]


def test_missing_disable_group_fails(tmp_path):
    with pytest.raises(BenchError, match="has 0 three_state_disable groups"):
        tristate.liberty_figures("ebufn_2", corner("ss_100C_1v60"), write(tmp_path, ""))


def test_off_states_are_those_with_te_b_high():
    states = tristate.off_states(driver("ebufn_2"), "Z")
    assert sorted(state["A"] for state in states) == [0, 1] and all(state["TE_B"] == 1 for state in states)


def test_judged_error_floor_of_forty_picoseconds():
    print("5% of a run of 40 ps or more, 2 ps below it: cases either side of each limit")
    assert tristate.judged_pct(0.1049, 0.1) < 5 < tristate.judged_pct(0.1051, 0.1)
    assert tristate.judged_pct(0.0119, 0.010) < 5 < tristate.judged_pct(0.0121, 0.010)
    assert tristate.judged_pct(0.0081, 0.010) < 5 < tristate.judged_pct(0.0079, 0.010)


@pytest.mark.parametrize("corner_name", ["ss_n40C_1v60", "ss_100C_1v60"])
def test_disable_starts_from_a_logic_level(corner_name):
    print(f"{corner_name}: before TE_B rises, the driven Z must lie on its own side of the output threshold")
    from ixlo.bench.common import setup

    data = driver("ebufn_2")
    run = setup("ebufn_2", corner(corner_name), "tristate_level")
    vdd = run.corner.vdd
    for edge in ("rise", "fall"):
        _, level = tristate.disable_delay(data, run, "Z", "TE_B", edge, 0.259, 0.0189)
        driven_high = edge == "fall"
        print(f"disable {edge}: held level {level:.4f} V with Z driven {'high' if driven_high else 'low'}")
        assert (level > 0.5 * vdd) if driven_high else (level < 0.5 * vdd)
