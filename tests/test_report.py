"""Route report tests."""

import csv
import json

import pytest

from ixlo.analysis import FIELDS
from ixlo.corners import Corner
from ixlo.report import provenance, summary

LIMIT_NS = 1.5


def row(path, extrapolated=False, corner="ss_n40C_1v60", reason="", route=None, **changes):
    values = {"corner": corner, "extrapolated": extrapolated, "driver": "inv_2", "arc": "A->Y",
              "tables": "build/char/inv_2/ss_n40C_1v60.json", "route": route or f"r_{path.replace(' ', '_')}",
              "set": "fit", "layer": "met3", "length_um": 200, "load_ff": 10, "input_ns": 0.06, "output_edge": "rise",
              "path": path, "reason": reason, "ratio": 0.01, "ceff_pf": 0.02, "ceff_source": "table",
              "table_delay_ns": 0.099, "table_slew_ns": 0.049, "driver_delay_ns": 0.1, "driver_slew_ns": 0.05,
              "far_delay_ns": 0.12, "far_slew_ns": 0.06, "wire_delay_ns": 0.02}
    if path == "not converged":
        values.update(ratio="", ceff_pf="", ceff_source="", table_delay_ns="", table_slew_ns="", driver_delay_ns="",
                      driver_slew_ns="", far_delay_ns="", far_slew_ns="", wire_delay_ns="")
    values.update(changes)
    return values


def write(tmp_path, rows, fields=FIELDS, facts=True):
    """results.csv, provenance.json and a committed Liberty of both corners holding inv_2, in tmp_path."""
    path = tmp_path / "results.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    if facts:
        provenance.write(tmp_path / "provenance.json", {
            "date": "2026-12-21 03:00 UTC", "commit": "0123abc", "ngspice": "ngspice-45", "magic": "8.3.629",
            "kit": "sky130A", "driver_extraction": "Magic ngspice(hrhc)", "wire_extraction": "tech-file ladders",
            "route_files": [{"path": "nets/default.toml", "sha256": "5d4d0d8bffc7c496"}]})
    for corner in ("ss_n40C_1v60", "ss_100C_1v60"):
        (tmp_path / f"ixlo_{corner}.lib").write_text(
            f'library (ixlo_{corner}) {{\n  default_max_transition : {LIMIT_NS} ;\n'
            '  cell ("sky130_fd_sc_hd__inv_2") {\n    pin (Y) {\n      direction : output ;\n    }\n  }\n}\n')
    return path


def report(tmp_path, rows, **options):
    return summary.write_report(write(tmp_path, rows, **options), tmp_path / "report.md", tmp_path).read_text()


def test_counts_paths_and_marks(tmp_path):
    print("the report counts each path, marks extrapolated rows and gives every row both corners' columns")
    second_edge = dict(row("direct", True, reason="ratio"), output_edge="fall")
    text = report(tmp_path, [row("model", True), row("direct", True, reason="ratio"), second_edge,
                             row("not converged", True)])
    assert "| ss_n40C_1v60 | inv_2 | 1 | 1 | 1 | 0 | extrapolated |" in text
    assert "| inv_2 | A->Y | 0.06 | rise | not converged |" in text
    assert "| inv_2 | A->Y | 0.06 | rise | model | 20.0 | 100.0 | 50.0 | 20.0 | 120.0 | 60.0 |  |" in text
    assert "| inv_2 | A->Y | 0.06 | fall | direct (ratio) | 20.0 |" in text


def test_driver_missing_from_the_committed_liberty_is_marked(tmp_path):
    rows = [dict(row("model"), driver="buf_8", arc="A->X")]
    assert "| ss_n40C_1v60 | buf_8 | 1 | 0 | 0 | 0 | rests on a table withheld from the committed Liberty |" in \
        report(tmp_path, rows)


def test_direct_net_past_the_table_has_its_ceff_from_the_direct_slew(tmp_path):
    print("a net heavier than the table goes direct with its reason and a Ceff marked as the direct slew's")
    heavy = dict(row("direct", reason="max_capacitance"), ratio="", ceff_pf=0.3, ceff_source="direct slew",
                 table_delay_ns="", table_slew_ns="")
    assert "| inv_2 | A->Y | 0.06 | rise | direct (max_capacitance) | 300.0* | 100.0 | 50.0 | 20.0 | 120.0 | 60.0 |" in \
        report(tmp_path, [heavy])


def test_both_corners_side_by_side_in_the_route_file_order(tmp_path):
    print("one line per case with the cold and the hot corner in adjacent columns, routes in the file's order")
    rows = [row("model", route="second"), row("model", route="first"),
            row("model", corner="ss_100C_1v60", route="second", driver_delay_ns=0.2),
            row("model", corner="ss_100C_1v60", route="first", far_slew_ns=0.07)]
    text = report(tmp_path, rows)
    assert text.index("### second") < text.index("### first")
    assert "| Driver | Arc | Input (ns) | Output | Path ss_n40C_1v60 | Path ss_100C_1v60 | Ceff (fF) ss_n40C_1v60 |" in text
    assert "| inv_2 | A->Y | 0.06 | rise | model | model | 20.0 | 20.0 | 100.0 | 200.0 |" in text
    assert "| 60.0 | 70.0 |  |" in text


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_nets_are_ranked_whatever_their_order(tmp_path, order):
    print(f"three nets of unequal far-end delay and slew, given in {'ascending' if order == 1 else 'descending'} order")
    rows = [row("model", route=f"r{k}", far_delay_ns=0.1 * k, far_slew_ns=0.4 - 0.1 * k) for k in (1, 2, 3)][::order]
    text = report(tmp_path, rows)
    delay = text.split("by far-end delay")[1]
    slew = text.split("by far-end slew")[1]
    assert delay.index("| 1 | r3 |") < delay.index("| 2 | r2 |") < delay.index("| 3 | r1 |")
    assert slew.index("| 1 | r1 |") < slew.index("| 2 | r2 |") < slew.index("| 3 | r3 |")


def test_ranking_keeps_ties_in_file_order_and_leaves_out_blank_rows():
    rows = [row("model", route="a", far_delay_ns=0.2), row("not converged", route="b"),
            row("model", route="c", far_delay_ns=0.2), row("model", route="d", far_delay_ns=0.3)]
    assert [found["route"] for found in summary.ranked(rows, "far_delay_ns")] == ["d", "a", "c"]
    assert [found["route"] for found in summary.ranked(rows, "far_delay_ns", 1)] == ["d"]


@pytest.mark.parametrize("key, where", [("driver_slew_ns", "driver"), ("far_slew_ns", "far end")])
def test_slew_just_past_max_transition_is_flagged_and_just_under_is_not(tmp_path, key, where):
    print(f"{key} of 1.5001 ns is flagged against 1.5 ns, and 1.4999 ns is not")
    past = report(tmp_path, [row("model", **{key: LIMIT_NS + 1e-4})])
    assert f"{where} 1500 ps > 1500 ps" in past and "| ss_n40C_1v60 | inv_2 | 1 | 0 | 0 | 1 |" in past
    under = report(tmp_path, [row("model", **{key: LIMIT_NS - 1e-4})])
    assert "No driver or far-end slew exceeds max_transition (1500 ps at ss_n40C_1v60)." in under
    assert "| ss_n40C_1v60 | inv_2 | 1 | 0 | 0 | 0 |" in under


def test_pin_max_transition_takes_the_place_of_the_default(tmp_path):
    print("a driver output pin with its own max_transition is judged by it, the far end by the default")
    limits = {None: 1.5, "inv_2": 1.0}
    assert summary.over_limit(row("model", driver_slew_ns=1.1), limits) == "driver 1100 ps > 1000 ps"
    assert summary.over_limit(row("model", driver_slew_ns=0.9, far_slew_ns=1.2), limits) == ""


def test_missing_max_transition_fails(tmp_path):
    path = write(tmp_path, [row("model")])
    (tmp_path / "ixlo_ss_n40C_1v60.lib").write_text("library (x) {\n  cell (\"sky130_fd_sc_hd__inv_2\") {\n  }\n}\n")
    with pytest.raises(summary.ReportError, match="cannot read max_transition"):
        summary.write_report(path, tmp_path / "report.md", tmp_path)


def test_provenance_is_stated(tmp_path):
    text = report(tmp_path, [row("model")])
    for line in ("| Commit | 0123abc |", "| ngspice | ngspice-45 |", "| Magic | 8.3.629 |", "| Kit | sky130A |",
                 "| Route files | nets/default.toml (sha256 5d4d0d8bffc7c496) |",
                 "| Timing tables | ss_n40C_1v60: inv_2 build/char/inv_2/ss_n40C_1v60.json |"):
        assert line in text


@pytest.mark.parametrize("damage", ["missing", "garbled", "no commit"])
def test_missing_or_garbled_provenance_fails(tmp_path, damage):
    print(f"provenance {damage}: the report is refused")
    path = write(tmp_path, [row("model")])
    facts = tmp_path / "provenance.json"
    if damage == "missing":
        facts.unlink()
    elif damage == "garbled":
        facts.write_text(facts.read_text()[:40])
    else:
        document = json.loads(facts.read_text())
        document["commit"] = ""
        facts.write_text(json.dumps(document))
    with pytest.raises(provenance.ProvenanceError):
        summary.write_report(path, tmp_path / "report.md", tmp_path)


def test_provenance_of_this_tree_names_every_fact(tmp_path):
    print("the facts gathered for nets/default.toml: its hash, the tools' versions and the kit's")
    from ixlo.paths import ROOT

    facts = provenance.gather([ROOT / "nets" / "default.toml"])
    assert facts["route_files"] == [{"path": "nets/default.toml",
                                     "sha256": provenance.file_hash(ROOT / "nets" / "default.toml")}]
    assert facts["ngspice"].startswith("ngspice-") and facts["kit"].startswith("sky130A, open_pdks ")
    provenance.write(tmp_path / "provenance.json", facts)
    assert provenance.read(tmp_path / "provenance.json") == facts


def test_temperature_statement_for_the_shipped_corners(tmp_path):
    print("a run at the two shipped corners says that nothing extrapolates and that 100 C to 125 C is not covered")
    rows = [row("model"), dict(row("model"), corner="ss_100C_1v60", tables="build/char/inv_2/ss_100C_1v60.json")]
    text = report(tmp_path, rows)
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
        summary.write_report(tmp_path / "none.csv", tmp_path / "report.md", tmp_path)


def test_empty_results_fail(tmp_path):
    with pytest.raises(summary.ReportError, match="holds no result"):
        summary.write_report(write(tmp_path, []), tmp_path / "report.md", tmp_path)


def test_results_without_a_column_are_refused(tmp_path):
    print("a results file that lacks the arc column is refused with the column named")
    path = write(tmp_path, [row("model")], fields=[name for name in FIELDS if name != "arc"])
    with pytest.raises(summary.ReportError, match="lacks the columns arc"):
        summary.write_report(path, tmp_path / "report.md", tmp_path)


def test_garbled_figure_is_refused(tmp_path):
    with pytest.raises(summary.ReportError, match="far_delay_ns is 'fast', not a number"):
        report(tmp_path, [row("model", far_delay_ns="fast")])


@pytest.mark.parametrize("sources", [("build/char/inv_2/ss_n40C_1v60.json", ""),
                                     ("build/char/inv_2/ss_n40C_1v60.json", "lib/ixlo_ss_n40C_1v60.lib"),
                                     ("lib/ixlo_ss_n40C_1v60.lib", "build/char/inv_2/ss_n40C_1v60.json")])
def test_rows_without_one_source_of_tables_are_refused(tmp_path, sources):
    print(f"rows of one driver and corner with sources {sources} are refused")
    rows = [dict(row("model"), tables=sources[0]), dict(row("direct", reason="ratio"), tables=sources[1])]
    with pytest.raises(summary.ReportError, match="do not name one source of timing tables"):
        report(tmp_path, rows)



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
