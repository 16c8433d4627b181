"""Tristate bench tests."""

import pytest

from ixlo.bench import tristate
from ixlo.bench.common import BenchError
from ixlo.cells.liberty_reader import LibertyReadError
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


def enable_group(tables=("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
    """A three_state_enable group whose tables have unequal corners, each table offset by its position."""
    body = "".join(f'{name} ("t") {{ index_1 ("0.005, 0.1, 5"); index_2 ("0.0005, 0.01"); '
                   f'values ("{k + 0.1}, {k + 0.2}", "{k + 0.3}, {k + 0.4}", "{k + 0.5}, {k + 0.6}"); }}\n'
                   for k, name in enumerate(tables))
    return f"""timing () {{
                related_pin : "TE_B";
                timing_type : "three_state_enable";
                {body}
            }}"""


def write_withheld(tmp_path, body):
    folder = tmp_path / "withheld"
    folder.mkdir(exist_ok=True)
    (folder / "ixlo_ss_100C_1v60.lib").write_text(LIBRARY % body)
    return tmp_path


def test_enable_tables_and_points_at_the_lightest_load_and_both_input_ends(tmp_path):
    print("the enable points are the first load at the first and last input transition, for each edge, read from the "
          "withheld timing groups")
    related, tables = tristate.enable_tables("ebufn_2", corner("ss_100C_1v60"), write_withheld(tmp_path, enable_group()))
    assert related == "TE_B"
    assert tristate.enable_points(tables) == [("rise", 0.005, 0.0005, 0.1, 2.1), ("rise", 5, 0.0005, 0.5, 2.5),
                                              ("fall", 0.005, 0.0005, 1.1, 3.1), ("fall", 5, 0.0005, 1.5, 3.5)]


def test_missing_or_doubled_enable_group_and_missing_table_or_file_fail(tmp_path):
    cold, hot = corner("ss_n40C_1v60"), corner("ss_100C_1v60")
    with pytest.raises(BenchError, match="has 0 three_state_enable groups"):
        tristate.enable_tables("ebufn_2", hot, write_withheld(tmp_path, DISABLE))
    with pytest.raises(BenchError, match="has 2 three_state_enable groups"):
        tristate.enable_tables("ebufn_2", hot, write_withheld(tmp_path, enable_group() + enable_group()))
    with pytest.raises(LibertyReadError):
        tristate.enable_tables("ebufn_2", hot, write_withheld(tmp_path, enable_group(("cell_rise", "cell_fall",
                                                                                       "rise_transition"))))
    with pytest.raises(LibertyReadError):
        tristate.enable_tables("ebufn_2", cold, tmp_path)


def flat(points):
    return [value for point in points for value in point]


def test_enable_timeline_by_hand():
    print("a 0.5 ns hold: off at 1.0 to 1.05 ns, held 1.1 to 1.6 ns, released by 1.65 ns, ramp from 1.75 ns")
    times = tristate.enable_timeline(0.5, 0.01, 0.2)
    assert flat(times["enable"]) == pytest.approx(flat([(0, 0), (1.0, 0), (1.05, 1), (1.75, 1), (1.76, 0)]))
    assert flat(times["hold"]) == pytest.approx(flat([(0, 0), (1.05, 0), (1.1, 1e-3), (1.6, 1e-3), (1.65, 0)]))
    assert times["settled"] == pytest.approx(1.76 + 1.6) and times["stop"] == pytest.approx(1.76 + 1.6 + 0.05)

    print("the settled run starts off and held, is released at 1.05 to 1.1 ns and ramps from 1.2 ns")
    times = tristate.enable_timeline(None, 8.0, 0.05)
    assert flat(times["enable"]) == pytest.approx(flat([(0, 1), (1.2, 1), (9.2, 0)]))
    assert flat(times["hold"]) == pytest.approx(flat([(0, 1e-3), (1.05, 1e-3), (1.1, 0)]))
    assert times["settled"] == pytest.approx(9.2 + 1.0)

    with pytest.raises(BenchError, match="is not a disable"):
        tristate.enable_timeline(0.0, 0.01, 0.2)


def test_single_value_range_just_either_side_of_the_bound():
    print("runs 100 and 110.5 ps share values within 5% of each, 100 and 110.6 ps do not, in either order")
    for runs in ([0.100, 0.1105], [0.1105, 0.100]):
        least, greatest = tristate.single_value_range(runs)
        assert least == pytest.approx(0.104975) and greatest == pytest.approx(0.105) and least <= greatest
    for runs in ([0.100, 0.1106], [0.1106, 0.100]):
        least, greatest = tristate.single_value_range(runs)
        assert least > greatest

    print("below 40 ps the bound is 2 ps: 10 and 14 ps share 12 ps, 10 and 14.1 ps share none")
    assert tristate.single_value_range([0.010, 0.014]) == pytest.approx((0.012, 0.012))
    least, greatest = tristate.single_value_range([0.0141, 0.010])
    assert least > greatest


def test_enable_figures_take_the_worst_case_of_each_edge_and_quantity():
    def case(edge, quantity, judged, history):
        return {"edge": edge, "quantity": quantity, "judged_pct": judged, "history": history}

    for order in (1, -1):
        cases = [case("rise", "delay", 3.0, "a"), case("rise", "delay", 7.0, "b"), case("fall", "transition", 2.0, "c")]
        figures = tristate.enable_figures(cases[::order])
        assert figures["enable_rise_delay_pct"]["history"] == "b"
        assert figures["enable_fall_transition_pct"]["judged_pct"] == 2.0
        assert set(figures) == {"enable_rise_delay_pct", "enable_fall_transition_pct"}


def enable_setup(corner_name):
    from ixlo.bench.common import setup

    return setup("ebufn_2", corner(corner_name), "tristate_enable_test")


def test_enable_run_after_the_characterisers_hold_reproduces_the_table():
    print("a second writer of the characteriser's stimulus: a 1.5 ns hold at 5 ps and 0.5 fF, ss_100C_1v60, against "
          "the withheld tables of both edges, which differ by half")
    from ixlo.paths import ROOT

    _, tables = tristate.enable_tables("ebufn_2", corner("ss_100C_1v60"), ROOT / "lib")
    data, run = driver("ebufn_2"), enable_setup("ss_100C_1v60")
    for edge in ("rise", "fall"):
        delay = tables[f"cell_{edge}"][2][0][0]
        transition = tables[f"{edge}_transition"][2][0][0]
        found = tristate.enable_run(data, run, "Z", "TE_B", edge, 0.005, 0.0005, (1.5, "hold1.5ns", "a 1.5 ns disable"),
                                    transition)
        print(f"{edge}: table {delay * 1000:.2f} and {transition * 1000:.2f} ps, run {found[0] * 1000:.2f} and "
              f"{found[1] * 1000:.2f} ps")
        assert found[0] == pytest.approx(delay, rel=0.01) and found[1] == pytest.approx(transition, rel=0.01)


@pytest.mark.parametrize("corner_name, edge, slew, transition", [
    ("ss_n40C_1v60", "rise", 0.005, 0.09), ("ss_100C_1v60", "fall", 0.005, 0.04),
    ("ss_100C_1v60", "rise", 5.0, 0.66), ("ss_n40C_1v60", "fall", 5.0, 0.084)])
def test_step_marks_agree_with_a_fine_step_throughout(monkeypatch, corner_name, edge, slew, transition):
    print(f"{corner_name}, Z {edge}, {slew:g} ns: a 20 ns hold with a 0.1 ns maximum step and the marks, against a 1 ps "
          "maximum step throughout, within 0.1%")
    data, run = driver("ebufn_2"), enable_setup(corner_name)
    history = (20.0, "hold20ns", "a 20 ns disable")
    marked = tristate.enable_run(data, run, "Z", "TE_B", edge, slew, 0.0005, history, transition)
    monkeypatch.setattr(tristate, "MAX_STEP_NS", tristate.FINE_NS)
    fine = tristate.enable_run(data, run, "Z", "TE_B", edge, slew, 0.0005, history, transition)
    print(f"marked {marked[0] * 1000:.3f} and {marked[1] * 1000:.3f} ps, fine {fine[0] * 1000:.3f} and "
          f"{fine[1] * 1000:.3f} ps")
    assert marked[:2] == pytest.approx(fine[:2], rel=0.001)


def test_enable_run_refuses_an_output_that_the_hold_did_not_bring_over(monkeypatch):
    print("a hold of 30 uS leaves Z about 0.1 V from its rail after 0.5 ns, so the run must fail rather than time the "
          "edge")
    monkeypatch.setattr(tristate, "HOLD_SIEMENS", 3e-5)
    with pytest.raises(BenchError, match="the hold left Z at .* not within 1% of 0 V"):
        tristate.enable_run(driver("ebufn_2"), enable_setup("ss_100C_1v60"), "Z", "TE_B", "rise", 0.005, 0.0005,
                            (0.5, "hold0.5ns", "a 0.5 ns disable"), 0.08)
