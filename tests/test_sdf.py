"""SDF of the timed paths."""

import re
import shutil
from dataclasses import replace

import pytest

from ixlo.bench import paths as bench_paths
from ixlo.bench.paths import StaError
from ixlo.cells.liberty_reader import read_liberty
from ixlo.corners import corner
from ixlo.delay import sdf
from ixlo.delay.domain import NOT_CONVERGED, Outcome, analyze_routes
from ixlo.paths import ROOT
from ixlo.sta import output_problems

CASES = ROOT / "tests" / "cases" / "paths"
STORED_SDF = CASES / "inv_buf.sdf"
STORED_OUTPUT = CASES / "sta_sdf_output.txt"
LIBERTY = ROOT / "lib" / "ixlo_ss_n40C_1v60.lib"
COLD = corner("ss_n40C_1v60")
ENTRY = re.compile(r"^\s*\((IOPATH|INTERCONNECT) (\S+) (\S+) \(([^()]*)\) \(([^()]*)\)\)\s*$")


def path_named(name):
    return bench_paths.choose(bench_paths.load_paths(), name)


def sdf_values(text):
    """{(IOPATH, instance, input, output) or (INTERCONNECT, source, sink): {edge: ns}} of an SDF, each triple equal."""
    values, instance = {}, None
    for line in text.splitlines():
        found = re.match(r"^\s*\(INSTANCE ?(\S*)\)\s*$", line)
        if found:
            instance = found.group(1)
        entry = ENTRY.match(line)
        if not entry:
            continue
        kind, start, stop, *triples = entry.groups()
        edges = {}
        for edge, triple in zip(sdf.EDGES, triples):
            numbers = {float(part) for part in triple.split(":")}
            assert len(numbers) == 1, f"{line}: min, typ and max differ"
            edges[edge] = numbers.pop()
        key = (kind, instance, start, stop) if kind == "IOPATH" else (kind, start, stop)
        values[key] = edges
    return values


@pytest.fixture(scope="module")
def inv_buf_sdf(tmp_path_factory):
    """The inv_buf path timed by Ixlo at ss_n40C_1v60, with its SDF written and read back."""
    timed = path_named("inv_buf")
    folder = tmp_path_factory.mktemp("sdf")
    written, timings = bench_paths.write_path_sdf(timed, COLD, LIBERTY, folder)
    text = written.read_text()
    print(text)
    return timed, timings, sdf_values(text)


# Values

def test_iopath_is_driver_delay(inv_buf_sdf):
    timed, _, values = inv_buf_sdf
    first = timed.stages[0]
    print("u1 inv_2 output rise (path input fall at 0.1 ns) into u2 A at its rise_capacitance")

    # Analyse the net again on its own
    pin = read_liberty(LIBERTY).one("cell", timed.stages[1].cell).one("pin", "A")
    route = replace(first.route, load_ff=pin.number("rise_capacitance") * 1000)
    outcomes, _ = analyze_routes("inv_2", COLD, [route], [0.1], arc=first.arc)
    expected = outcomes["mid", 0.1, "rise"].driver_delay_ns
    written = values["IOPATH", "u1", "A", "Y"]["rise"]
    print(f"IOPATH u1 A Y rise {written} ns, Ixlo driver delay {expected:.9f} ns")
    assert written == pytest.approx(expected, abs=0.6e-6)


def test_interconnect_is_far_minus_driver(inv_buf_sdf):
    timed, timings, values = inv_buf_sdf
    for number, sink in enumerate(("u2/A", "out")):
        source = f"{timed.stages[number].instance}/{timed.stages[number].output_pin}"
        for edge in sdf.EDGES:
            timing = timings[number][edge]
            written = values["INTERCONNECT", source, sink][edge]
            print(f"INTERCONNECT {source} {sink} {edge}: {written} ns against far {timing.far_delay_ns:.9f} minus "
                  f"driver {timing.driver_delay_ns:.9f} ns")
            assert written == pytest.approx(timing.far_delay_ns - timing.driver_delay_ns, abs=0.6e-6)
            stage = timed.stages[number]
            iopath = values["IOPATH", stage.instance, stage.input_pin, stage.output_pin]
            assert iopath[edge] == pytest.approx(timing.driver_delay_ns, abs=0.6e-6)


# Edges

def fake_outcome(stage, corner, edge, input_ns):
    """Outcomes that tell each stage, edge and input transition apart."""
    base = {"u1": 0.2, "u2": 0.4}[stage.instance] + (0.01 if edge == "rise" else 0.0)
    far_slew = round(base + input_ns, 6)
    return Outcome(stage.route.name, input_ns, edge, "model", None, 0.1, 0.01, None, None, base, None, base + 0.01,
                   far_slew)


def check_edges(timings, transition):
    """inv_2 then buf_8: the rising path input makes u1 fall and u2 fall, the falling one u1 rise and u2 rise."""
    for path_edge, inverted in (("rise", "fall"), ("fall", "rise")):
        first, second = timings[0][inverted], timings[1][inverted]
        print(f"path input {path_edge}: u1 output {inverted} at {first.input_ns} ns, u2 output {inverted} at "
              f"{second.input_ns} ns")
        assert first.path_edge == path_edge and second.path_edge == path_edge
        assert first.input_ns == transition
        assert second.input_ns == first.far_slew_ns


def test_edges_follow_each_sense(monkeypatch):
    timed = path_named("inv_buf")
    stages = bench_paths.sdf_stages(timed, LIBERTY)
    timings = sdf.time_stages(stages, COLD, 0.1, fake_outcome)
    check_edges(timings, 0.1)

    # Swap each cell's sense and expect the same check to fail
    real = sdf.driver

    class Swapped:
        def __init__(self, name):
            self.data = real(name)

        def output_rises(self, arc):
            return not self.data.output_rises(arc)

    monkeypatch.setattr(sdf, "driver", Swapped)
    swapped = sdf.time_stages(stages, COLD, 0.1, fake_outcome)
    print("with each sense swapped the check must fail")
    with pytest.raises(AssertionError):
        check_edges(swapped, 0.1)


# Missing values

def test_stage_without_value_fails():
    stages = bench_paths.sdf_stages(path_named("inv_buf"), LIBERTY)

    def unsettled(stage, corner, edge, input_ns):
        if stage.instance == "u2" and edge == "fall":
            return Outcome(stage.route.name, input_ns, edge, NOT_CONVERGED, None, None, None, None, None, None, None,
                           None, None)
        return fake_outcome(stage, corner, edge, input_ns)

    def blank(stage, corner, edge, input_ns):
        outcome = fake_outcome(stage, corner, edge, input_ns)
        outcome.far_delay_ns = None
        return outcome

    for label, outcome, words in (("no convergence", unsettled, ("u2", "fall", "did not converge")),
                                  ("a blank far-end delay", blank, ("far_delay_ns",)),
                                  ("no outcome", lambda *_: None, ("no outcome",))):
        with pytest.raises(sdf.SdfError) as caught:
            sdf.time_stages(stages, COLD, 0.1, outcome)
        print(f"{label}: {caught.value}")
        for word in words:
            assert word in str(caught.value)

    print("a timing without its fall edge cannot be written")
    timings = sdf.time_stages(stages, COLD, 0.1, fake_outcome)
    del timings[1]["fall"]
    with pytest.raises(sdf.SdfError, match="no fall timing"):
        sdf.sdf_text("inv_buf", "tests", stages, timings)


# OpenSTA

def test_opensta_reads_sdf_without_warning(tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    timed = path_named("inv_buf")
    verilog, spef = bench_paths.write_sta_inputs(timed, COLD, tmp_path)
    stored = sdf_values(STORED_SDF.read_text())
    print(f"OpenSTA reads {STORED_SDF.name} with {len(stored)} entries")
    output = bench_paths.run_sta_sdf(timed, LIBERTY, verilog, spef, STORED_SDF, tmp_path)
    print(output)
    assert output_problems(output, 0, bench_paths.SDF_DONE, "sta") == []
    arrivals = bench_paths.parse_sdf_output(output, timed)

    # Check each arrival against the sum of the stored values
    for path_edge, edges in (("rise", ("fall", "fall")), ("fall", ("rise", "rise"))):
        total = sum(value[edge] for value, edge in zip(
            (stored["IOPATH", "u1", "A", "Y"], stored["INTERCONNECT", "u1/Y", "u2/A"]), edges))
        total += sum(value[edges[1]] for value in (stored["IOPATH", "u2", "A", "X"], stored["INTERCONNECT", "u2/X", "out"]))
        print(f"path input {path_edge}: OpenSTA {arrivals[path_edge][0]} ns, SDF sum {total:.6f} ns")
        assert arrivals[path_edge][0] == pytest.approx(total, abs=5e-6)


def test_stored_output_parses():
    arrivals = bench_paths.parse_sdf_output(STORED_OUTPUT.read_text(), path_named("nand_mux_ebuf"))
    print(f"arrivals {arrivals}")
    assert arrivals == {"rise": (3.190354, "rise"), "fall": (1.779635, "fall")}


def unannotated_u1(text):
    """The stored output as it would read had u1's IOPATH taken no value, counts and lists alike."""
    arc = " delay              u1/A -> u1/Y \n"
    text = text.replace(f"Annotated Arcs\n{arc}", "Annotated Arcs\n").replace("Unannotated Arcs\n", f"Unannotated Arcs\n{arc}")
    text = text.replace("cell arcs                            12           4           8",
                        "cell arcs                            12           3           9")
    return text.replace("                                     16           7           9",
                        "                                     16           6          10")


@pytest.mark.parametrize("label, change, words", [
    ("an unknown line", lambda text: text.replace("ixlo sdf done", "u2/A0 took nothing\nixlo sdf done"), ("unparsed",)),
    ("a value cut off", lambda text: text.replace("3.190354 ^", "^"), ("unparsed",)),
    ("no closing line", lambda text: text.replace("ixlo sdf done\n", ""), ("does not end",)),
    ("truncated after the reports", lambda text: text[:text.index("ixlo sdf rise")] + "ixlo sdf done\n", ("no arrival",)),
    ("truncated in the arc lists", lambda text: text[:text.index(" delay              u2/S")] + "ixlo sdf done\n",
     ("lists",)),
    ("an arc of the path without a value", lambda text: unannotated_u1(text), ("u1/A -> u1/Y",)),
    ("counts that do not add up", lambda text: text.replace("cell arcs                            12           4",
                                                           "cell arcs                            12           5"),
     ("cell arcs",)),
])
def test_garbled_output_fails(label, change, words):
    text = change(STORED_OUTPUT.read_text())
    assert text != STORED_OUTPUT.read_text(), f"{label}: the change did not apply"
    with pytest.raises(StaError) as caught:
        bench_paths.parse_sdf_output(text, path_named("nand_mux_ebuf"))
    print(f"{label}: {caught.value}")
    for word in words:
        assert word in str(caught.value)


def test_design_sdf_is_written_and_read_back(tmp_path):
    print("ixlo sdf's writer: inv_buf at ss_100C_1v60 gives Verilog, SPEF and SDF, which OpenSTA reads with no warning")
    hot = corner("ss_100C_1v60")
    liberty = ROOT / "lib" / f"ixlo_{hot.name}.lib"
    path, arrivals = bench_paths.design_sdf(path_named("inv_buf"), hot, liberty, tmp_path)
    assert path == tmp_path / "inv_buf.sdf" and (tmp_path / "inv_buf.v").is_file() and (tmp_path / "inv_buf.spef").is_file()
    assert 'PROGRAM "Ixlo ixlo.cli sdf"' in path.read_text()
    assert (tmp_path / "inv_buf" / "sta_sdf.log").is_file()
    assert arrivals["rise"][0] > 0 and arrivals["fall"][0] > 0 and arrivals["rise"][0] != arrivals["fall"][0]
