"""Route report tests."""

import csv

import pytest

from ixlo.corners import Corner
from ixlo.report import summary

FIELDS = ["corner", "extrapolated", "driver", "arc", "tables", "route", "set", "layer", "length_um", "load_ff", "input_ns", "output_edge",
          "path", "reason", "ratio", "ceff_pf", "table_delay_ns", "table_slew_ns", "driver_delay_ns", "driver_slew_ns",
          "far_delay_ns", "far_slew_ns"]


def row(path, extrapolated=False, corner="ss_n40C_1v60", reason=""):
    values = {"corner": corner, "extrapolated": extrapolated, "driver": "inv_2", "arc": "A->Y",
              "tables": "build/char/inv_2/ss_n40C_1v60.json", "route": f"r_{path.replace(' ', '_')}",
              "set": "fit", "layer": "met3", "length_um": 200, "load_ff": 10, "input_ns": 0.06, "output_edge": "rise",
              "path": path, "reason": reason, "ratio": 0.01, "ceff_pf": 0.02, "table_delay_ns": 0.099,
              "table_slew_ns": 0.049, "driver_delay_ns": 0.1, "driver_slew_ns": 0.05, "far_delay_ns": 0.12,
              "far_slew_ns": 0.06}
    if path == "not converged":
        values.update(ratio="", ceff_pf="", table_delay_ns="", table_slew_ns="", driver_delay_ns="", driver_slew_ns="",
                      far_delay_ns="", far_slew_ns="")
    return values


def write(tmp_path, rows):
    path = tmp_path / "results.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path


def test_counts_paths_and_marks(tmp_path, monkeypatch):
    print("the report counts each path and marks withheld and extrapolated results")
    second_edge = dict(row("direct", True, reason="ratio"), output_edge="fall")
    results = write(tmp_path, [row("model", True), row("direct", True, reason="ratio"), second_edge,
                               row("not converged", True)])
    text = summary.write_report(results, tmp_path / "report.md", tmp_path).read_text()
    assert "1 nets used the current-source model and 1 lay outside its domain" in text
    assert "1 had a case that did not converge" in text
    assert "withheld" in text and "extrapolated" in text
    assert "| r_not_converged | A->Y | fit | 0.06 | rise | not converged |" in text
    assert "| r_model | A->Y | fit | 0.06 | rise | model |  | 0.010 | 20.0 | 99.0 | 49.0 | 100.0 | 50.0 | 120.0 | 60.0 |" in text
    assert "| r_direct | A->Y | fit | 0.06 | fall | direct | ratio | 0.010 | 20.0 | 99.0 | 49.0 |" in text


def test_direct_net_past_the_table_has_blank_model_figures(tmp_path, monkeypatch):
    print("a net heavier than the table goes direct with its reason and no Ceff or ratio")
    heavy = dict(row("direct", reason="max_capacitance"), ratio="", ceff_pf="", table_delay_ns="", table_slew_ns="")
    text = summary.write_report(write(tmp_path, [heavy]), tmp_path / "report.md", tmp_path).read_text()
    assert "| r_direct | A->Y | fit | 0.06 | rise | direct | max_capacitance |  |  |  |  | 100.0 | 50.0 | 120.0 | 60.0 |" in text


def test_temperature_statement_for_the_shipped_corners(tmp_path):
    print("a run at the two shipped corners says that nothing extrapolates and that 100 C to 125 C is not covered")
    rows = [row("model"), dict(row("model"), corner="ss_100C_1v60")]
    text = summary.write_report(write(tmp_path, rows), tmp_path / "report.md").read_text()
    assert "hottest shipped corner is 100 C, while the parts run from -40 C to 125 C" in text
    assert "ss_n40C_1v60 (-40 C), ss_100C_1v60 (100 C), all within the shipped corners" in text
    assert "none extrapolates the kit. No result covers 100 C to 125 C." in text
    assert "beyond the shipped corners" not in text


def test_temperature_statement_names_corners_beyond_the_kit(monkeypatch):
    print("corners just past 100 C and past 125 C are named as extrapolated, the second as outside the parts' range")
    temps = {"ss_n40C_1v60": -40.0, "hot": 100.001, "hotter": 125.001, "cold": -40.001}
    monkeypatch.setattr(summary, "corner_named", lambda name: Corner(name, "ss", 1.6, temps[name]))
    text = summary.temperature_statement(["ss_n40C_1v60", "hot"])
    assert "Results at hot (100.001 C) lie beyond the shipped corners" in text and "parts' range as well" not in text
    text = summary.temperature_statement(["hotter", "cold"])
    assert "Results at hotter (125.001 C), cold (-40.001 C) lie beyond the shipped corners" in text
    assert "Results at hotter (125.001 C), cold (-40.001 C) lie outside the parts' range as well" in text
    assert "none extrapolates" not in text


def test_temperature_statement_refuses_an_unknown_corner():
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        summary.temperature_statement(["nokit"])


def test_missing_results_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        summary.write_report(tmp_path / "none.csv", tmp_path / "report.md")


def test_empty_results_fail(tmp_path):
    with pytest.raises(ValueError):
        summary.write_report(write(tmp_path, []), tmp_path / "report.md")


def test_results_without_a_column_are_refused(tmp_path):
    print("a results file that lacks the arc column is refused with the column named")
    rows = [row("model")]
    path = tmp_path / "results.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=[name for name in FIELDS if name != "arc"])
        writer.writeheader()
        writer.writerows([{key: value for key, value in found.items() if key != "arc"} for found in rows])
    with pytest.raises(ValueError, match="lacks the columns arc"):
        summary.write_report(path, tmp_path / "report.md")


def test_report_names_the_source_of_the_timing_tables(tmp_path):
    print("each driver and corner says where its timing tables came from")
    rows = [dict(row("model"), tables="lib/ixlo_ss_n40C_1v60.lib")]
    text = summary.write_report(write(tmp_path, rows), tmp_path / "report.md", tmp_path).read_text()
    assert "Timing tables from lib/ixlo_ss_n40C_1v60.lib." in text


@pytest.mark.parametrize("sources", [("build/char/inv_2/ss_n40C_1v60.json", ""),
                                     ("build/char/inv_2/ss_n40C_1v60.json", "lib/ixlo_ss_n40C_1v60.lib"),
                                     ("lib/ixlo_ss_n40C_1v60.lib", "build/char/inv_2/ss_n40C_1v60.json")])
def test_rows_without_one_source_of_tables_are_refused(tmp_path, sources):
    print(f"rows of one driver and corner with sources {sources} are refused")
    rows = [dict(row("model"), tables=sources[0]), dict(row("direct", reason="ratio"), tables=sources[1])]
    with pytest.raises(ValueError, match="do not name one source of timing tables"):
        summary.write_report(write(tmp_path, rows), tmp_path / "report.md", tmp_path)


def test_comparison_is_linked_whichever_step_ran_last(tmp_path):
    print("report.md holds the comparison's section once, whether report runs before compare or after it")
    from ixlo.report.compare import SECTION, link_in_report

    results = write(tmp_path, [row("model")])
    summary.write_report(results, tmp_path / "report.md", tmp_path)
    assert SECTION not in (tmp_path / "report.md").read_text()

    # Compare after report, then report again
    (tmp_path / "compare.md").write_text("# Ixlo and OpenSTA against ngspice\n")
    (tmp_path / "histograms").mkdir()
    (tmp_path / "histograms" / "ss_n40C_1v60_inv_2_met3.png").write_bytes(b"")
    link_in_report(tmp_path / "report.md")
    after_compare = (tmp_path / "report.md").read_text()
    summary.write_report(results, tmp_path / "report.md", tmp_path)
    after_report = (tmp_path / "report.md").read_text()
    assert after_compare == after_report
    assert after_report.count(SECTION) == 1
    assert "[compare.md](compare.md)" in after_report
    assert "(histograms/ss_n40C_1v60_inv_2_met3.png)" in after_report
