"""SPICE runner tests."""

import subprocess

import pytest

import ixlo.spice.cache as cache
import ixlo.spice.runner as runner
from ixlo.corners import corner
from ixlo.paths import pdk_root
from ixlo.spice import SpiceError, measures, model_lines, run, subckt_ports

DIVIDER = """* divider
V1 in 0 1.0
R1 in out 1k
R2 out 0 ${lower}
.control
op
let vout = v(out)
print vout
.endc
.end
"""


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Send run folders and the cache to a private build folder."""
    monkeypatch.setattr(runner, "BUILD", tmp_path)
    monkeypatch.setattr(cache, "BUILD", tmp_path)
    return tmp_path


def divider(lower="3k", include=None):
    text = DIVIDER.replace("${lower}", lower)
    if include is not None:
        text = text.replace("* divider\n", f'* divider\n.include "{include}"\n')
    return text


# Measure parser

def test_measures_reads_meas_print_and_echo_lines():
    print("measures: good log")
    log = (
        "Circuit: * bench\n"
        "tdr                 =  1.829663e-10 targ=  3.163013e-10 trig=  1.333350e-10\n"
        "qin                 =  -1.06305e-14 from=  5.00000e-11 to=  3.00000e-09\n"
        "leak0 = 7.686474e-12\n"
        "echo_1 = 1\n"
        "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    )
    values = measures(log)
    assert values == {"tdr": 1.829663e-10, "qin": -1.06305e-14, "leak0": 7.686474e-12, "echo_1": 1.0}


def test_failed_measure_line_raises():
    print("measures: failed meas line")
    log = "tdr = 1e-10\n meas tran bad trig v(a) val=3 rise=1 targ v(y) val=0.8 fall=1 failed!\n"
    with pytest.raises(SpiceError, match="line 2: failed measure"):
        measures(log)


def test_failed_value_raises():
    print("measures: name = failed")
    with pytest.raises(SpiceError, match="line 1: failed measure tdr"):
        measures("tdr = failed\n")


@pytest.mark.parametrize("line", ["tdr = 1.2.3e-10", "tdr = 1e-10 banana", "tdr = nan", "tdr = 1e999"])
def test_garbled_value_raises(line):
    print(f"measures: garbled {line!r}")
    with pytest.raises(SpiceError, match="line 2"):
        measures("header\n" + line + "\n")


def test_repeated_name_with_two_values_raises():
    print("measures: one name, two values")
    with pytest.raises(SpiceError, match="appears twice"):
        measures("tdr = 1e-10\ntdr = 2e-10\n")


# Netlist ports

def test_subckt_ports_keeps_order_and_continuations(tmp_path):
    print("subckt_ports: shuffled order with a continuation line")
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n.subckt other A Y\n.ends\n.subckt cell Y VGND A\n+ VPWR VNB VPB\nR1 A Y 1k\n.ends\n")
    assert subckt_ports(netlist, "cell") == ["Y", "VGND", "A", "VPWR", "VNB", "VPB"]


def test_subckt_ports_missing_cell_and_file(tmp_path):
    print("subckt_ports: missing cell and missing file")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(SpiceError, match="cell.spice: no .subckt line for nokit"):
        subckt_ports(netlist, "nokit")
    with pytest.raises(SpiceError, match="absent.spice"):
        subckt_ports(tmp_path / "absent.spice", "cell")


# Model lines

def test_model_lines_name_the_kit_library_and_corner():
    print("model_lines: ss_n40C_1v60")
    library = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    assert model_lines(corner("ss_n40C_1v60")) == [f'.lib "{library}" ss', ".temp -40", ".param vdd=1.6"]
    assert model_lines(corner("ss_100C_1v60"))[1] == ".temp 100"


def test_model_lines_unknown_corner():
    print("model_lines: unknown corner")
    with pytest.raises(ValueError, match="nokit"):
        model_lines(corner("nokit"))


# Runs and cache

def test_run_returns_log_and_writes_run_folder(build):
    print("run: divider deck")
    log = run(divider(), "divider")
    assert measures(log)["vout"] == pytest.approx(0.75, rel=1e-9)
    folder = build / "runs" / "divider"
    assert (folder / ".spiceinit").read_text() == "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    assert (folder / "deck.sp").read_text() == divider()


def test_cache_hit_does_not_call_ngspice(build, monkeypatch):
    print("run: second run of the same deck comes from the cache")
    first = run(divider(), "cached")

    def refuse(*arguments, **options):
        raise AssertionError("ngspice called for a cached deck")

    monkeypatch.setattr(runner.subprocess, "run", refuse)
    assert run(divider(), "cached") == first


def test_changed_netlist_text_misses(build, tmp_path, monkeypatch):
    print("run: a changed netlist misses the cache")
    netlist = tmp_path / "part.spice"
    netlist.write_text("* part one\n")
    run(divider(include=netlist), "netlist", netlists=[netlist])
    calls = []
    original = runner.subprocess.run

    def counted(*arguments, **options):
        calls.append(arguments)
        return original(*arguments, **options)

    monkeypatch.setattr(runner.subprocess, "run", counted)
    run(divider(include=netlist), "netlist", netlists=[netlist])
    assert calls == []
    netlist.write_text("* part two\n")
    run(divider(include=netlist), "netlist", netlists=[netlist])
    assert len(calls) == 1


def test_changed_model_section_file_changes_key(tmp_path):
    print("cache_key: a file reached through a .lib section")
    library = tmp_path / "models.lib"
    nested = tmp_path / "nested.spice"
    unused = tmp_path / "unused.spice"
    library.write_text(f'.lib one\n.include "{nested.name}"\n.endl one\n.lib two\n.include "{unused.name}"\n.endl two\n')
    nested.write_text("* first\n")
    unused.write_text("* first\n")
    deck = f'* deck\n.lib "{library}" one\n.end\n'
    assert cache.loaded_files(deck, tmp_path) == sorted([library, nested])
    key = cache.cache_key(deck, [], tmp_path, "ngspice-test")
    unused.write_text("* second\n")
    assert cache.cache_key(deck, [], tmp_path, "ngspice-test") == key
    nested.write_text("* second\n")
    assert cache.cache_key(deck, [], tmp_path, "ngspice-test") != key
    assert cache.cache_key(deck, [], tmp_path, "ngspice-other") != cache.cache_key(deck, [], tmp_path, "ngspice-test")


def test_missing_model_section_or_file_raises(tmp_path):
    print("cache_key: missing section and missing file")
    library = tmp_path / "models.lib"
    library.write_text(".lib one\n.endl one\n")
    with pytest.raises(SpiceError, match="no .lib section nokit"):
        cache.loaded_files(f'.lib "{library}" nokit\n', tmp_path)
    with pytest.raises(SpiceError, match="deck, line 2: cannot open"):
        cache.loaded_files(f'* deck\n.include "{tmp_path / "absent.spice"}"\n', tmp_path)


# Error scan

def test_deck_with_error_raises_and_is_not_cached(build):
    print("run: deck with an unknown subcircuit")
    deck = "* broken\nX1 a 0 nokit\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="broken_deck"):
        run(deck, "broken_deck")
    assert not list(build.glob("cache/*.log"))


def test_failed_measure_in_run_raises(build):
    print("run: measure that cannot trigger")
    deck = "* meas\nV1 a 0 pwl(0 0 1n 1)\nR1 a 0 1k\n.control\ntran 10p 1n\nmeas tran t1 when v(a)=2\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="failed_meas"):
        run(deck, "failed_meas")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a 0 nokit",
    "error: no such vector",
    "Fatal error in parser",
    "run simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "foo: no such command available in ngspice",
    "Unable to open file",
    "Too few parameters for subcircuit type",
    "Too many parameters for subcircuit type",
    "Undefined parameter [vdd]",
    "tdr = failed",
    " meas tran t1 when v(a)=2 failed!",
])
def test_error_scan_lines(line):
    print(f"scan_errors: {line!r}")
    with pytest.raises(SpiceError, match="line 2"):
        runner.scan_errors("Circuit: * bench\n" + line + "\n", "run")


def test_non_zero_exit_raises(build, monkeypatch):
    print("run: non-zero exit")

    def failing(*arguments, **options):
        return subprocess.CompletedProcess(arguments, 3, stdout="Circuit: * quiet\n")

    monkeypatch.setattr(runner.subprocess, "run", failing)
    with pytest.raises(SpiceError, match="exited with status 3"):
        run(divider(), "exit_status")


def test_missing_ngspice_raises(monkeypatch):
    print("ngspice_version: ngspice not on PATH")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        runner.ngspice_version.__wrapped__()


def test_bad_run_name_raises(build):
    print("run: run name with a slash")
    with pytest.raises(SpiceError, match="run name"):
        run(divider(), "../outside")


def test_template_missing_value_raises():
    print("render: template value left unset")
    with pytest.raises(SpiceError, match="characterize.sp"):
        runner.render("characterize", cell="sky130_fd_sc_hd__inv_2")


def test_memory_statistics_line_is_not_a_measure():
    print("ngspice's memory statistics are passed over, a garbled trailer is not")
    from ixlo.spice import SpiceError, measures

    assert measures("d1 = 1.5e-10 targ= 2e-10 trig= 5e-11\nStack = 0 bytes.\n") == {"d1": 1.5e-10}
    with pytest.raises(SpiceError):
        measures("d1 = 1.5e-10 watts\n")


def test_ports_found_through_an_include(tmp_path):
    print("a wrapper netlist of .include lines leads to the subcircuit")
    from ixlo.spice import SpiceError, subckt_ports

    (tmp_path / "cell.spice").write_text(".subckt sky130_fd_sc_hd__inv_2 VPB VNB VPWR VGND Y A\n.ends\n")
    (tmp_path / "wrapper.spice").write_text('* cells\n.include "cell.spice"\n')
    assert subckt_ports(tmp_path / "wrapper.spice", "sky130_fd_sc_hd__inv_2") == ["VPB", "VNB", "VPWR", "VGND", "Y", "A"]
    with pytest.raises(SpiceError):
        subckt_ports(tmp_path / "wrapper.spice", "sky130_fd_sc_hd__buf_8")
