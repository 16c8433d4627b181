"""Route report tests."""

import csv

import pytest

from ixlo.report import summary

FIELDS = ["corner", "extrapolated", "driver", "route", "set", "layer", "length_um", "load_ff", "input_ns", "output_edge",
          "path", "ratio", "ceff_pf", "driver_delay_ns", "driver_slew_ns", "far_delay_ns", "far_slew_ns"]


def row(path, extrapolated=False, corner="ss_n40C_1v60"):
    values = {"corner": corner, "extrapolated": extrapolated, "driver": "inv_2", "route": f"r_{path.replace(' ', '_')}",
              "set": "fit", "layer": "met3", "length_um": 200, "load_ff": 10, "input_ns": 0.06, "output_edge": "rise",
              "path": path, "ratio": 0.01, "ceff_pf": 0.02, "driver_delay_ns": 0.1, "driver_slew_ns": 0.05,
              "far_delay_ns": 0.12, "far_slew_ns": 0.06}
    if path == "not converged":
        values.update(ratio="", ceff_pf="", driver_delay_ns="", driver_slew_ns="", far_delay_ns="", far_slew_ns="")
    if path == "direct":
        values.update(ceff_pf="")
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
    monkeypatch.setattr(summary, "ROOT", tmp_path)
    second_edge = dict(row("direct", True), output_edge="fall")
    results = write(tmp_path, [row("model", True), row("direct", True), second_edge, row("not converged", True)])
    text = summary.write_report(results, tmp_path / "report.md").read_text()
    assert "1 nets used the reduced model and 1 lay outside its domain" in text
    assert "1 had a case that did not converge" in text
    assert "withheld" in text and "extrapolated" in text
    assert "| r_not_converged | fit | 0.06 | rise | not converged |" in text
    assert "| r_model | fit | 0.06 | rise | model | 20.0 | 100.0 | 50.0 | 120.0 | 60.0 |" in text


def test_caution_is_stated(tmp_path):
    text = summary.write_report(write(tmp_path, [row("model")]), tmp_path / "report.md").read_text()
    assert "extrapolate the kit" in text


def test_missing_results_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        summary.write_report(tmp_path / "none.csv", tmp_path / "report.md")


def test_empty_results_fail(tmp_path):
    with pytest.raises(ValueError):
        summary.write_report(write(tmp_path, []), tmp_path / "report.md")
