"""Command line tests."""

import pytest

from ixlo import analysis, cli

ROUTE = """\
[[route]]
name = "short"
set = "fit"
layer = "met2"
width_um = "min"
length_um = 100
load_ff = 10
"""


def forbid_steps(monkeypatch):
    """Make every step fail loudly, so that a test shows which ran."""
    def refuse(args):
        raise AssertionError("a step ran although the arguments were refused")

    for name in ("extract", "characterize", "nets", "sdf", "analyze", "report", "compare", "inductance"):
        monkeypatch.setattr(cli, name, refuse)


def one_error_line(capsys):
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    print(f"stderr: {captured.err.strip()}")
    assert len(lines) == 1 and "Traceback" not in captured.err
    return lines[0]


def test_unknown_cell_names_the_known_drivers_before_magic(monkeypatch, capsys):
    print("--cells nokit says that no such driver exists and lists the known drivers; Magic never runs")
    forbid_steps(monkeypatch)
    assert cli.main(["run", "--cells", "nokit"]) == 1
    line = one_error_line(capsys)
    assert "--cells: no driver 'nokit'; known drivers are inv_2, buf_8" in line
    assert "magic" not in line.lower()


def test_unknown_corner_is_refused(monkeypatch, capsys):
    forbid_steps(monkeypatch)
    assert cli.main(["extract", "--corners", "ss_125C_1v60"]) == 1
    assert "--corners: no corner 'ss_125C_1v60'" in one_error_line(capsys)


def test_negative_jobs_are_refused(monkeypatch, capsys):
    forbid_steps(monkeypatch)
    assert cli.main(["analyze", "--jobs", "-1"]) == 1
    assert "--jobs must be 0" in one_error_line(capsys)


def test_bad_route_file_fails_before_extraction(tmp_path, monkeypatch, capsys):
    print("a route with a driver that does not exist stops `run` before extraction, naming the file and the key's line")
    forbid_steps(monkeypatch)
    path = tmp_path / "routes.toml"
    path.write_text(ROUTE + 'drivers = ["nokit"]\n')
    assert cli.main(["run", "--routes", str(path)]) == 1
    line = one_error_line(capsys)
    assert f"{path}:8: route 'short': no driver 'nokit'; known drivers are" in line


def test_route_for_a_driver_not_analysed_fails(tmp_path, monkeypatch, capsys):
    forbid_steps(monkeypatch)
    path = tmp_path / "routes.toml"
    path.write_text(ROUTE + 'drivers = ["nand3_1"]\n')
    assert cli.main(["analyze", "--routes", str(path), "--cells", "inv_2", "buf_8"]) == 1
    assert f"{path}:8: route 'short': driver 'nand3_1' is not analysed in this run" in one_error_line(capsys)


def test_missing_route_file_is_one_line(tmp_path, monkeypatch, capsys):
    forbid_steps(monkeypatch)
    assert cli.main(["nets", "--routes", str(tmp_path / "absent.toml")]) == 1
    assert "absent.toml does not exist" in one_error_line(capsys)


def test_debug_prints_the_traceback(tmp_path, monkeypatch):
    forbid_steps(monkeypatch)
    with pytest.raises(cli.CommandError, match="no driver .nokit."):
        cli.main(["run", "--routes", str(tmp_path / "absent.toml"), "--cells", "nokit", "--debug"])


def test_internal_error_is_named_as_such(monkeypatch, capsys):
    def broken(args):
        raise TypeError("unsupported operand")

    monkeypatch.setattr(cli, "extract", broken)
    assert cli.main(["extract"]) == 1
    assert "ixlo extract: internal error (TypeError): unsupported operand (--debug prints the traceback)" == \
        one_error_line(capsys)


def test_multi_line_error_is_joined(monkeypatch, capsys):
    def failing(args):
        raise RuntimeError("OpenSTA read check failed:\n  Warning: one\n  Warning: two")

    monkeypatch.setattr(cli, "extract", failing)
    assert cli.main(["extract"]) == 1
    assert "OpenSTA read check failed:; Warning: one; Warning: two" in one_error_line(capsys)


# Input transitions

def captured_transitions(monkeypatch, argv):
    seen = {}

    def fake_analyze_all(routes, cells, corners, slews, jobs=0, log=print, chosen=None, committed=()):
        seen.update(slews=tuple(slews), jobs=jobs, routes=[route.name for route in routes], chosen=chosen,
                    cells=tuple(cells), committed=tuple(committed))
        raise RuntimeError("stopped after the arguments were taken")

    monkeypatch.setattr(analysis, "analyze_all", fake_analyze_all)
    monkeypatch.setattr(cli, "check_tables", lambda args: None)
    assert cli.main(argv) == 1
    return seen


def test_input_transitions_default_from_the_route_file(monkeypatch):
    seen = captured_transitions(monkeypatch, ["analyze"])
    assert seen["slews"] == (0.06, 0.4) and seen["jobs"] == 0


def test_input_transitions_from_a_file_without_settings_take_the_default(tmp_path, monkeypatch):
    path = tmp_path / "routes.toml"
    path.write_text(ROUTE)
    assert captured_transitions(monkeypatch, ["analyze", "--routes", str(path)])["slews"] == cli.DEFAULT_INPUT_TRANSITIONS_NS


def test_input_transitions_from_the_route_file(tmp_path, monkeypatch):
    path = tmp_path / "routes.toml"
    path.write_text("[analysis]\ninput_transitions_ns = [0.1, 1.2]\n\n" + ROUTE)
    assert captured_transitions(monkeypatch, ["analyze", "--routes", str(path)])["slews"] == (0.1, 1.2)


def test_command_line_transitions_override_the_file(tmp_path, monkeypatch):
    path = tmp_path / "routes.toml"
    path.write_text("[analysis]\ninput_transitions_ns = [0.1, 1.2]\n\n" + ROUTE)
    seen = captured_transitions(monkeypatch, ["analyze", "--routes", str(path), "--input-transitions", "0.2", "--jobs", "3"])
    assert seen["slews"] == (0.2,) and seen["jobs"] == 3


def test_bad_command_line_transition_is_refused(monkeypatch, capsys):
    forbid_steps(monkeypatch)
    assert cli.main(["analyze", "--input-transitions", "0.06", "0"]) == 1
    assert "--input-transitions: input_transitions_ns must be positive" in one_error_line(capsys)


# Help

def test_every_option_has_help(capsys):
    print("each step's --help explains --cells, --corners, --routes, --jobs and --input-transitions")
    for step in ("extract", "characterize", "nets", "analyze", "report", "run"):
        with pytest.raises(SystemExit):
            cli.main([step, "--help"])
        text = " ".join(capsys.readouterr().out.split())
        for words in ("drivers to extract, characterise and analyse", "corners (default: ss_n40C_1v60 ss_100C_1v60)",
                      "read by characterisation for its load axis and by nets and analyze",
                      "worker processes", "input transitions in ns", "print the traceback"):
            assert words in text, (step, words)


def test_repeated_cell_or_corner_is_refused(monkeypatch, capsys):
    forbid_steps(monkeypatch)
    assert cli.main(["analyze", "--cells", "inv_2", "buf_8", "inv_2"]) == 1
    assert "--cells: inv_2 given twice" in one_error_line(capsys)
    assert cli.main(["analyze", "--corners", "ss_100C_1v60", "ss_100C_1v60"]) == 1
    assert "--corners: ss_100C_1v60 given twice" in one_error_line(capsys)


def test_transition_past_the_characterised_axis_stops_run_before_extraction(monkeypatch, capsys):
    print("input transitions just past either end of the characterised axis stop `run` before Magic; the ends pass")
    from ixlo.cells.characterize import SLEW_FIRST, SLEW_LAST
    forbid_steps(monkeypatch)
    for value in (SLEW_LAST * 1.0001, SLEW_FIRST * 0.9999):
        assert cli.main(["run", "--input-transitions", "0.06", repr(value)]) == 1
        assert "lies outside the characterised input axis" in one_error_line(capsys)


def test_transitions_at_the_ends_of_the_axis_pass(monkeypatch):
    from ixlo.cells.characterize import SLEW_FIRST, SLEW_LAST
    seen = captured_transitions(monkeypatch, ["analyze", "--input-transitions", repr(SLEW_FIRST), repr(SLEW_LAST)])
    assert seen["slews"] == (SLEW_FIRST, SLEW_LAST)


# Arc chosen on the command line

def test_arc_option_reaches_the_analysis(monkeypatch):
    seen = captured_transitions(monkeypatch, ["analyze", "--cells", "buf_8", "mux2i_2", "ebufn_2", "--arc", "mux2i_2:S:A0&!A1",
                                              "--arc", "ebufn_2:A"])
    assert seen["chosen"] == {"mux2i_2": ("S", "A0&!A1"), "ebufn_2": ("A", None)}


@pytest.mark.parametrize("arc", ["ebufn_2:TE_B:!A", "ebufn_2:TE_B"])
def test_withheld_arc_option_is_refused(capsys, arc):
    assert cli.main(["analyze", "--cells", "ebufn_2", "--arc", arc]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"--arc {arc!r}: ebufn_2 TE_B->Z (three_state_enable) is withheld from the Liberty" in error
    assert "withheld:ebufn_2:TE_B_Z_three_state_enable" in error


@pytest.mark.parametrize("arc, message", [
    ("mux2i_2:Q", "mux2i_2 has no input pin 'Q'"),
    ("mux2i_2:TE_B", "TE_B is an input of ebufn_2"),
    ("mux2i_2:S:A0&A1", "no arc when 'A0&A1'"),
    ("mux2i_2:S", "name one with when"),
    ("inv_2:A", "inv_2 is not among the analysed cells"),
    ("mux2i_2", "write CELL:PIN or CELL:PIN:WHEN"),
])
def test_bad_arc_options_are_refused(capsys, arc, message):
    assert cli.main(["analyze", "--cells", "mux2i_2", "--arc", arc]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"--arc {arc!r}: " in error and message in error


def test_arc_option_given_twice_for_a_cell_is_refused(capsys):
    assert cli.main(["analyze", "--cells", "mux2i_2", "--arc", "mux2i_2:A1:A0&S", "--arc", "mux2i_2:A0:A1&!S"]) == 1
    assert "--arc: mux2i_2 is given twice" in capsys.readouterr().err


# Drivers and their timing tables

def test_default_analyses_six_drivers_and_characterises_the_sample(monkeypatch):
    print("by default all six drivers are analysed, inv_2 and buf_8 on fresh tables and the others on lib/")
    seen = captured_transitions(monkeypatch, ["analyze"])
    assert seen["cells"] == ("inv_2", "buf_8", "clkbuf_4", "nand3_1", "mux2i_2", "ebufn_2")
    assert seen["committed"] == ("clkbuf_4", "nand3_1", "mux2i_2", "ebufn_2")


def test_characterize_option_chooses_the_fresh_tables(monkeypatch):
    seen = captured_transitions(monkeypatch, ["analyze", "--cells", "buf_8", "nand3_1", "--characterize", "nand3_1"])
    assert seen["cells"] == ("buf_8", "nand3_1") and seen["committed"] == ("buf_8",)
    seen = captured_transitions(monkeypatch, ["analyze", "--cells", "nand3_1", "buf_8", "--characterize"])
    assert seen["committed"] == ("nand3_1", "buf_8")


def test_characterize_of_a_driver_not_analysed_is_refused(monkeypatch, capsys):
    forbid_steps(monkeypatch)
    assert cli.main(["run", "--cells", "inv_2", "--characterize", "buf_8"]) == 1
    assert "--characterize: buf_8 is not among the analysed cells (inv_2)" in one_error_line(capsys)


def test_driver_missing_from_the_committed_liberty_is_refused_before_any_step(monkeypatch, capsys):
    print("nand3_1 missing from the committed Liberty at the hot corner stops `run` before extraction")
    from ixlo.cells import table

    forbid_steps(monkeypatch)
    present = table.in_committed_liberty
    monkeypatch.setattr(table, "in_committed_liberty",
                        lambda cell, at, folder=None: present(cell, at, folder) and (cell, at.name) != ("nand3_1", "ss_100C_1v60"))
    assert cli.main(["run"]) == 1
    line = one_error_line(capsys)
    assert "nand3_1 is not in the committed" in line and "ixlo_ss_100C_1v60.lib at ss_100C_1v60" in line
    assert "give --characterize nand3_1" in line


def test_table_that_did_not_converge_stops_analyze(tmp_path, monkeypatch, capsys):
    print("a fresh inv_2 table with converged false stops `analyze` before any route is analysed, naming the arc")
    import json
    from functools import partial
    from pathlib import Path

    from ixlo.cells import table

    case = Path(__file__).resolve().parent / "cases" / "delay" / "char" / "buf_8" / "ss_n40C_1v60.json"
    document = json.loads(case.read_text())
    document["arcs"][0]["converged"] = False
    folder = tmp_path / "char" / "buf_8"
    folder.mkdir(parents=True)
    (folder / "ss_n40C_1v60.json").write_text(json.dumps(document))
    monkeypatch.setattr(table, "load_char", partial(table.load_char, root=tmp_path))

    def refuse(*args, **kwargs):
        raise AssertionError("analysis ran on a table that did not converge")

    monkeypatch.setattr(analysis, "analyze_all", refuse)
    route = tmp_path / "routes.toml"
    route.write_text(ROUTE)
    assert cli.main(["analyze", "--cells", "buf_8", "--corners", "ss_n40C_1v60", "--routes", str(route)]) == 1
    line = one_error_line(capsys)
    assert "ixlo analyze: error: buf_8 at ss_n40C_1v60: the refinement of arc A->X did not converge" in line
    assert "its tables are not used" in line and "leaving it out of --characterize" in line


# Comparison with OpenSTA

def test_compare_takes_the_run_transitions_and_the_cells(monkeypatch):
    print("compare: the cells, corners, input transitions and command line reach the comparison, and the default "
          "route file's buf_8 routes do not stop a run of inv_2 alone")
    from ixlo.report import compare

    seen = {}

    def fake_compare(cells, corners, slews, processes, command, log=print):
        seen.update(cells=tuple(cells), corners=[corner.name for corner in corners], slews=tuple(slews),
                    processes=processes, command=command)

    monkeypatch.setattr(compare, "compare", fake_compare)
    argv = ["compare", "--cells", "inv_2", "--corners", "ss_n40C_1v60", "--input-transitions", "0.1", "--jobs", "2"]
    assert cli.main(argv) == 0
    assert seen == {"cells": ("inv_2",), "corners": ["ss_n40C_1v60"], "slews": (0.1,), "processes": 2,
                    "command": "python3 -m ixlo.cli " + " ".join(argv)}


def test_run_ends_with_compare(monkeypatch):
    print("run: the SDF of the timed paths follows the nets, and compare and the inductance screen run after report")
    from ixlo.cells import liberty

    order = []
    for name in ("extract", "characterize", "nets", "sdf", "analyze", "report", "compare", "inductance"):
        monkeypatch.setattr(cli, name, lambda args, name=name: order.append(name))
    monkeypatch.setattr(liberty, "write_liberty", lambda corner, cells, path: (path, []))
    assert cli.main(["run", "--cells", "inv_2", "buf_8", "--corners", "ss_n40C_1v60"]) == 0
    assert order == ["extract", "characterize", "nets", "sdf", "analyze", "report", "compare", "inductance"]


def test_sdf_leaves_out_a_path_whose_cells_are_not_analysed(monkeypatch, capsys):
    print("sdf with inv_2 and buf_8 only writes inv_buf and says why nand_mux_ebuf is left out")
    from ixlo.bench import paths

    written = []
    monkeypatch.setattr(paths, "design_sdf", lambda timed, corner, liberty, folder: (
        written.append((timed.name, corner.name)) or (folder / f"{timed.name}.sdf", {"rise": (1.0,), "fall": (2.0,)})))
    assert cli.main(["sdf", "--cells", "inv_2", "buf_8", "--corners", "ss_n40C_1v60"]) == 0
    assert written == [("inv_buf", "ss_n40C_1v60")]
    assert "sdf: nand_mux_ebuf left out, because ebufn_2, mux2i_2, nand3_1 are not among --cells" in capsys.readouterr().out
