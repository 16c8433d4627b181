"""Comparison with OpenSTA."""

import csv
from pathlib import Path

import pytest

from ixlo.bench.common import routes_for
from ixlo.cells.drivers import driver
from ixlo.cells.table import committed_liberty, load_char, lookup
from ixlo.corners import CORNERS
from ixlo.delay.domain import Leaving, direct_net
from ixlo.nets.analysed import route_ladder
from ixlo.nets.sta_nets import write_sta_nets
from ixlo.report.compare import (CALCULATORS, METHODS, QUANTITIES, SECTION, CompareError, check_no_ccs,
                                 check_sta_run, link_in_report, median, parse_sta_output, reference_values,
                                 signed_error, sta_timing, summary_lines, table_rows, worst)
from ixlo.report.histograms import histogram_counts, write_histograms
from ixlo.sta import output_problems

COLD = CORNERS["ss_n40C_1v60"]
CASES = Path(__file__).parent / "cases" / "compare"
FIXTURE = CASES / "sta_dmp_ceff_elmore.txt"
NETS = ("unseen_m2_120_min__inv_2", "unseen_m2_120_min__ebufn_2")
SHORT = "unseen_m2_120_min"


def captured():
    """The captured OpenSTA output without its header of comment lines."""
    return "\n".join(line for line in FIXTURE.read_text().splitlines() if not line.startswith("#")) + "\n"


def short_route(cell="inv_2"):
    return next(route for route in routes_for(cell, ("unseen",)) if route.name == SHORT)


# Worst and median

def test_worst_keeps_sign_in_either_order():
    print("worst: the error of largest magnitude with its sign, whatever the order of the cases")
    errors = [1.5, -4.0, 3.0, 0.2]
    assert worst(errors) == -4.0
    assert worst(errors[::-1]) == -4.0
    assert worst([2.0, -1.0]) == 2.0
    assert worst([-1.0, 2.0]) == 2.0


def test_median_of_magnitudes():
    print("median: the median of the errors' magnitudes, for an even and an odd count")
    assert median([1.0, -3.0, 2.0, -10.0]) == pytest.approx(2.5)
    assert median([-7.0, 1.0, 4.0]) == pytest.approx(4.0)
    with pytest.raises(CompareError):
        median([])


# OpenSTA's output

def test_far_end_value_from_captured_output():
    print("parse: a far-end delay and slew of the captured dmp_ceff_elmore output, rise and fall apart")
    values, reports = parse_sta_output(captured(), NETS)
    assert values["unseen_m2_120_min__inv_2", "far_delay", "rise"] == pytest.approx(0.181083, abs=1e-9)
    assert values["unseen_m2_120_min__inv_2", "far_delay", "fall"] == pytest.approx(0.072828, abs=1e-9)
    assert values["unseen_m2_120_min__inv_2", "far_slew", "rise"] == pytest.approx(0.172490, abs=1e-9)
    assert values["unseen_m2_120_min__ebufn_2", "driver_delay", "fall"] == pytest.approx(0.380403, abs=1e-9)
    assert "A ^ -> Y v" in reports["unseen_m2_120_min__inv_2"]
    assert "A ^ -> Z ^" in reports["unseen_m2_120_min__ebufn_2"]


FAULTS = {
    "NA in place of a far-end arrival": (("far 0.181083", "far NA"), "no value of far_delay rise"),
    "a missing far-end line": (("ixlo value unseen_m2_120_min__ebufn_2 far 0.573020 0.381206 0.562151 0.147703\n", ""),
                               "no value for 4 items"),
    "a line that the script does not print": (("ixlo sta spef read\n", "ixlo sta spef read\nSomething else\n"),
                                              "unparsed line"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_output_fault_is_an_error(fault):
    print(f"parse: {fault} is an error, never a blank")
    (old, new), message = FAULTS[fault]
    assert old in captured()
    with pytest.raises(CompareError, match=message):
        parse_sta_output(captured().replace(old, new), NETS)


def test_warning_line_is_an_error():
    print("check: a warning line in OpenSTA's output fails the run")
    text = captured().replace("ixlo sta spef read\n",
                              "ixlo sta spef read\nWarning 363: compare.tcl line 1, pin 'x_drv/Y' not found.\n")
    problems = output_problems(text, 0, "ixlo sta compare done", "sta")
    assert any("Warning 363" in problem for problem in problems)
    with pytest.raises(CompareError, match="Warning 363"):
        check_sta_run(text, problems, "dmp_ceff_elmore", "sta.log")
    check_sta_run(captured(), output_problems(captured(), 0, "ixlo sta compare done", "sta"), "dmp_ceff_elmore",
                  "sta.log")


def test_liberty_with_ccs_groups_is_refused(tmp_path):
    print("notes: the committed Liberty holds no CCS groups, and a Liberty that does is refused")
    check_no_ccs(committed_liberty(COLD))
    check_no_ccs(committed_liberty(CORNERS["ss_100C_1v60"]))
    liberty = tmp_path / "ccs.lib"
    liberty.write_text("library (x) {\n  output_current_rise () {\n  }\n}\n")
    with pytest.raises(CompareError, match="CCS"):
        check_no_ccs(liberty)


def test_lumped_cap_is_the_table_at_total_capacitance(tmp_path):
    print("lumped_cap: inv_2's driver delay and slew on a short route equal the committed Liberty's tables at the "
          "total net capacitance within 0.1%, rise apart from fall, and the far end equals the driver pin")
    route = short_route()
    nets = write_sta_nets([route], ["inv_2"], COLD, tmp_path)
    values = sta_timing(committed_liberty(COLD), nets, "lumped_cap", 0.06, tmp_path / "lumped_cap")
    char = load_char("inv_2", COLD, committed=True)
    arc = next(arc for arc in char["arcs"] if arc["related_pin"] == "A" and arc["pin"] == "Y")
    total_pf = sum(route_ladder(route, COLD).grounded) * 1e12 + char["pins"]["Y"].get("capacitance", 0.0)
    net = f"{SHORT}__inv_2"
    for edge in ("rise", "fall"):
        delay = lookup(arc["index_1"], arc["index_2"], arc[f"cell_{edge}"], 0.06, total_pf)
        slew = lookup(arc["index_1"], arc["index_2"], arc[f"{edge}_transition"], 0.06, total_pf)
        print(f"  {edge}: OpenSTA {values[net, 'driver_delay', edge]:.6f} ns against table {delay:.6f} ns")
        assert values[net, "driver_delay", edge] == pytest.approx(delay, rel=1e-3)
        assert values[net, "driver_slew", edge] == pytest.approx(slew, rel=1e-3)
        assert values[net, "far_delay", edge] == pytest.approx(values[net, "driver_delay", edge], rel=1e-6)
    assert values[net, "driver_delay", "rise"] != pytest.approx(values[net, "driver_delay", "fall"], rel=0.05)


# ngspice

def test_reference_matches_a_direct_run():
    print("ngspice: the reference of inv_2 on a short route agrees with a direct run on Ixlo's own ladder within 0.5%, "
          "edge by edge")
    route = short_route()
    models = {(route.name, 0.06, edge): type("Model", (), {"far_end": {"far": (0.2, 0.2)}})()
              for edge in ("rise", "fall")}
    reference = reference_values("inv_2", COLD, [route], (0.06,), models, processes=1)
    ladder = route_ladder(route, COLD)
    second = direct_net("inv_2", COLD, Leaving(route, ladder, [0.4], driver("inv_2").arcs[0]), (0.06,))
    for edge in ("rise", "fall"):
        for key in ("d_drv", "s_drv", "d_far", "s_far"):
            print(f"  {edge} {key}: reference {reference[SHORT, 0.06, edge][key]:.5f} ns, "
                  f"direct {second[0.06, edge][key]:.5f} ns")
            assert reference[SHORT, 0.06, edge][key] == pytest.approx(second[0.06, edge][key], rel=0.005)
    assert reference[SHORT, 0.06, "rise"]["d_drv"] != pytest.approx(reference[SHORT, 0.06, "fall"]["d_drv"], rel=0.05)


# Table and summary

def synthetic_rows():
    """The rows of one route at one input transition, with rise and fall values that differ."""
    route = short_route()
    reference = {(SHORT, 0.06, "rise"): {"d_drv": 0.100, "s_drv": 0.020, "d_far": 0.110, "s_far": 0.030},
                 (SHORT, 0.06, "fall"): {"d_drv": 0.200, "s_drv": 0.050, "d_far": 0.210, "s_far": 0.060}}
    outcome = {edge: type("Outcome", (), {"path": "model", "driver_delay_ns": 1.05 * values["d_drv"],
                                          "driver_slew_ns": values["s_drv"] + 0.002,
                                          "far_delay_ns": values["d_far"], "far_slew_ns": values["s_far"]})()
               for (_, _, edge), values in reference.items()}
    outcomes = {(SHORT, 0.06, edge): value for edge, value in outcome.items()}
    net = f"{SHORT}__inv_2"
    sta = {(calculator, 0.06): {(net, quantity, edge): (0.9 if edge == "rise" else 1.1) * 0.1
                                for quantity in QUANTITIES for edge in ("rise", "fall")} for calculator in CALCULATORS}
    return table_rows(COLD, "inv_2", [route], (0.06,), reference, outcomes, sta)


def test_error_columns_by_hand():
    print("table: each error is judged in percent of ngspice's value, or of 40 ps below it, edge by edge")
    rows = {(row["output_edge"], row["quantity"]): row for row in synthetic_rows()}
    assert len(rows) == 8
    assert float(rows["rise", "driver_delay"]["ixlo_error_pct"]) == pytest.approx(5.0, abs=1e-3)
    assert float(rows["fall", "driver_delay"]["ixlo_error_pct"]) == pytest.approx(5.0, abs=1e-3)

    # 2 ps over a 20 ps reference is 5% of 40 ps
    assert float(rows["rise", "driver_slew"]["ixlo_error_pct"]) == pytest.approx(5.0, abs=1e-3)
    assert float(rows["rise", "driver_delay"]["lumped_cap_error_pct"]) == pytest.approx(-10.0, abs=1e-3)
    assert float(rows["fall", "driver_delay"]["lumped_cap_error_pct"]) == pytest.approx(-45.0, abs=1e-3)
    assert float(rows["rise", "far_delay"]["ngspice_ns"]) == pytest.approx(0.110)
    assert signed_error("far_slew", 0.030, 0.040) == pytest.approx(-25.0)


def test_summary_names_run_and_every_method():
    print("summary: a header naming the run, and one line per method and layer with worst and median")
    lines = summary_lines(synthetic_rows(), ["Generated by ixlo compare with `test`."])
    text = "\n".join(lines)
    assert "Generated by ixlo compare" in text
    for method in METHODS:
        assert f"| {method} | met2 | 2 |" in text
    lumped = next(line for line in lines if line.startswith("| lumped_cap | met2"))
    assert "| -45.00 | 27.50 |" in lumped


# Histograms

def test_histogram_counts_add_up(tmp_path):
    print("histograms: each method's counts add up to the cases of its driver and layer, outliers included")
    _, counts = histogram_counts({"ixlo": [0.1, 0.2, -0.3], "lumped_cap": [40.0, -16.0, 0.5]}, bins=6)
    assert int(counts["ixlo"].sum()) == 3 and int(counts["lumped_cap"].sum()) == 3

    rows = synthetic_rows()
    other = [dict(row, layer="met3", route="other") for row in rows]
    written = write_histograms(rows + other + other, tmp_path)
    assert sorted(path.name for path in written) == ["ss_n40C_1v60_inv_2_met2.png", "ss_n40C_1v60_inv_2_met3.png"]
    for path, panels in written.items():
        cases = 2 if path.name.endswith("met2.png") else 4
        assert path.is_file()
        for quantity in QUANTITIES:
            for method in METHODS:
                assert int(panels[quantity][method].sum()) == cases


def test_report_links_whatever_the_order(tmp_path):
    print("report.md: the comparison's section appears once, after report or compare, run in either order")
    (tmp_path / "report.md").write_text("# Ixlo route report\n\nTables.\n")
    assert not link_in_report(tmp_path / "missing.md")
    (tmp_path / "compare.md").write_text("# Ixlo and OpenSTA against ngspice\n")
    (tmp_path / "histograms").mkdir()
    (tmp_path / "histograms" / "ss_n40C_1v60_inv_2_met2.png").write_bytes(b"")
    link_in_report(tmp_path / "report.md")
    link_in_report(tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    assert text.count(SECTION) == 1
    assert text.startswith("# Ixlo route report\n\nTables.\n")
    assert "(histograms/ss_n40C_1v60_inv_2_met2.png)" in text


def test_table_columns_are_written(tmp_path):
    print("table: compare.csv holds one row per case with every method's value and error")
    from ixlo.report.compare import FIELDS, write_table

    path = write_table(synthetic_rows(), tmp_path / "compare.csv")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 8
    assert set(FIELDS) <= set(rows[0])
    assert all(rows[0][f"{method}_error_pct"] for method in METHODS)
