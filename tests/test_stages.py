"""Stage table tests."""

import json
import math
import multiprocessing
from pathlib import Path

import numpy as np
import pytest

import ixlo.spice.cache as cache
import ixlo.spice.runner as runner
from ixlo.cells import characterize
from ixlo.cells.drivers import DRIVERS, driver
from ixlo.cells.stages import (
    CHECK_LIMIT,
    Circuit,
    Entry,
    StageDecks,
    StageError,
    StageTable,
    axis_for,
    between_points,
    check_miss,
    check_passes,
    load_stages,
    run_decks,
    stage_table,
    table_axis,
    write_stages,
)
from ixlo.cells.structure import FORCED_PORT, Net, Structure
from ixlo.cells.table import CharError, OutsideTable
from ixlo.corners import CORNERS

CASES = Path(__file__).resolve().parent / "cases" / "stages"
COLD = CORNERS["ss_n40C_1v60"]
FIRST, STEP, COUNT = -0.4, 0.04, 61
LAST = 2.0


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Send run folders and the cache to a private build folder."""
    monkeypatch.setattr(runner, "BUILD", tmp_path)
    monkeypatch.setattr(cache, "BUILD", tmp_path)
    return tmp_path


# Interpolation

def small_2():
    # Axis 0, 0.5, 1.0 V; corner values all differ and the table is not bilinear
    return StageTable(0.0, 0.5, 3, [[1.0, 2.0, 4.0], [3.0, 5.0, 11.0], [6.0, 9.0, 20.0]])


def small_3():
    values = [[[float(2 ** (i + 1) + 3 * j * j + 7 * k + i * j * k) for k in range(3)] for j in range(3)]
              for i in range(3)]
    return StageTable(0.0, 0.5, 3, values), values


def test_two_axis_against_hand_values():
    print("StageTable: 2 axes, off the grid in both axes, in the first and the last cell")
    table = small_2()
    # (0.25, 0.6): u = 0.5, v = 0.2; rows 2 + 0.2 * 2 = 2.4 and 5 + 0.2 * 6 = 6.2; 2.4 + 0.5 * 3.8 = 4.3
    assert table.value(0.25, 0.6) == pytest.approx(4.3, rel=1e-12)
    # Centre of the last cell: mean of 5, 11, 9 and 20
    assert table.value(0.75, 0.75) == pytest.approx(11.25, rel=1e-12)
    # (0.9, 0.1): u = 0.8, v = 0.2; rows 3 + 0.2 * 2 = 3.4 and 6 + 0.2 * 3 = 6.6; 3.4 + 0.8 * 3.2 = 5.96
    assert table.value(0.9, 0.1) == pytest.approx(5.96, rel=1e-12)
    assert table.value(1.0, 1.0) == 20.0 and table.value(0.0, 0.0) == 1.0


def test_three_axis_against_hand_values():
    print("StageTable: 3 axes, centre of the last cell and a point off the grid in every axis")
    table, values = small_3()
    corners = [values[i][j][k] for i in (1, 2) for j in (1, 2) for k in (1, 2)]
    assert table.value(0.75, 0.75, 0.75) == pytest.approx(sum(corners) / 8, rel=1e-12)

    # (0.1, 0.7, 0.95): weights u = 0.2 in cell 0, v = 0.4 in cell 1, w = 0.9 in cell 1
    u, v, w = 0.2, 0.4, 0.9
    hand = sum(values[a][1 + b][1 + c] * (u if a else 1 - u) * (v if b else 1 - v) * (w if c else 1 - w)
               for a in (0, 1) for b in (0, 1) for c in (0, 1))
    assert table.value(0.1, 0.7, 0.95) == pytest.approx(hand, rel=1e-12)
    assert table.value(1.0, 0.0, 0.5) == values[2][0][1]


@pytest.mark.parametrize("axes", [2, 3])
def test_axis_edges(axes):
    print(f"StageTable: {axes} axes from -0.4 V to 2.0 V, exact ends pass, 1e-9 V past either end fails")
    values = np.arange(COUNT**axes, dtype=float).reshape((COUNT,) * axes)
    table = StageTable(FIRST, STEP, COUNT, values)
    assert table.value(*([FIRST] * axes)) == 0.0
    assert table.value(*([LAST] * axes)) == values.flat[-1]
    for axis in range(axes):
        for edge, outside in ((FIRST, FIRST - 1e-9), (LAST, LAST + 1e-9)):
            volts = [0.8] * axes
            volts[axis] = edge
            table.value(*volts)
            table.gradient(*volts)
            volts[axis] = outside
            with pytest.raises(OutsideTable, match=f"axis {axis + 1}"):
                table.value(*volts)
            with pytest.raises(OutsideTable, match=f"axis {axis + 1}"):
                table.gradient(*volts)


def test_not_a_number_and_wrong_count():
    print("StageTable: a NaN voltage and a wrong number of voltages")
    table = small_2()
    with pytest.raises(OutsideTable):
        table.value(float("nan"), 0.5)
    with pytest.raises(ValueError, match="3 voltages"):
        table.value(0.1, 0.2, 0.3)
    with pytest.raises(ValueError, match="shape"):
        StageTable(0.0, 0.5, 3, [[1.0, 2.0], [3.0, 4.0]])
    with pytest.raises(ValueError, match="not finite"):
        StageTable(0.0, 0.5, 3, [[1.0, 2.0, math.inf], [3.0, 4.0, 5.0], [6.0, 7.0, 8.0]])


def test_gradient_against_finite_difference():
    print("StageTable: gradient inside one cell against central differences, 2 and 3 axes")
    table = small_2()
    table_3, _ = small_3()
    for case, point in ((table, (0.6, 0.35)), (table_3, (0.6, 0.35, 0.8))):
        value, gradient = case.value_and_gradient(*point)
        assert value == case.value(*point)
        assert gradient == case.gradient(*point)
        for axis in range(len(point)):
            up, down = list(point), list(point)
            up[axis] += 1e-6
            down[axis] -= 1e-6
            difference = (case.value(*up) - case.value(*down)) / 2e-6
            assert gradient[axis] == pytest.approx(difference, rel=1e-6)


# Operating point checks

def test_check_limit_just_inside_and_just_past():
    print("check_passes: 1% of 0.5 mA and of -2 mA, just inside and just past")
    assert CHECK_LIMIT == 0.01
    assert check_passes(0.5, 0.5 * 1.0099) and check_passes(0.5, 0.5 * 0.9901)
    assert not check_passes(0.5, 0.5 * 1.0101) and not check_passes(0.5, 0.5 * 0.9899)
    assert check_passes(-2.0, -2.0198) and not check_passes(-2.0, -2.0202)
    with pytest.raises(StageError, match="zero current"):
        check_miss(0.0, 0.1)


def test_axis_and_check_points():
    print("axis_for and between_points at 1.6 V; the three-axis tables take 80 mV steps, 31 points")
    assert axis_for(1.6) == (-0.4, 0.04, 61)
    assert table_axis(1.6, 2) == (-0.4, 0.04, 61)
    assert table_axis(1.6, 3) == (-0.4, 0.08, 31)
    assert [between_points(volts, FIRST, STEP) for volts in (0.02, 0.8, 1.58)] == [0.02, 0.82, 1.58]
    with pytest.raises(StageError, match="whole number"):
        axis_for(1.61)


# Characterised drivers (read from build/char)

def every_cell_and_corner():
    return [(name, corner_name) for name in DRIVERS for corner_name in CORNERS]


def expected_entries(name):
    cell = driver(name)
    return {(arc.related_pin, arc.pin, tuple(sorted(arc.side_inputs))) for arc in cell.arcs}


@pytest.mark.parametrize("name, corner_name", every_cell_and_corner())
def test_op_checks_of_characterised_driver(name, corner_name):
    print(f"{name} {corner_name}: every table against ngspice's operating point, within 1%")
    data = load_stages(name, CORNERS[corner_name])
    found = {(arc["related_pin"], arc["pin"], tuple(sorted(arc["side_inputs"].items()))) for arc in data["arcs"]}
    assert found == expected_entries(name)
    for arc in data["arcs"]:
        tables = ["output_stage"] + (["stage_1"] if arc["stage_1"] is not None else [])
        three = arc["structure"] == "three_axis"
        expected = sorted(tables + ["output_stage"] * (6 if three else 0))
        assert sorted(check["table"] for check in arc["checks"]) == expected
        for check in arc["checks"]:
            table = stage_table(data, arc, check["table"])
            miss = check_miss(check["ngspice"], check["table_value"])
            print(f"  {arc['related_pin']}->{arc['pin']} when {arc['when']} {check['table']} {check['point']} at "
                  f"{check['bias']} V: ngspice {check['ngspice']:.6g} mA, table {check['table_value']:.6g} mA, "
                  f"miss {miss:.4%}")
            assert check_passes(check["ngspice"], check["table_value"])
            assert table.value(*check["bias"]) == pytest.approx(check["table_value"], rel=1e-8)

            # Count the axes on which the point lies off the grid, and those in an end interval
            places = [((volts - table.first) / table.step) % 1 for volts in check["bias"]]
            off = [place == pytest.approx(0.5) for place in places]
            ends = [volts == pytest.approx(table.first + table.step / 2) or volts == pytest.approx(table.last - table.step / 2)
                    for volts in check["bias"]]
            if check["point"] == "midway" or "interval" in check["point"]:
                assert all(off)
            else:
                assert sum(off) == 1 and all(place == pytest.approx(0.0) or place == pytest.approx(1.0) or o
                                             for place, o in zip(places, off))
            if "interval" in check["point"]:
                assert any(ends)

        # Check a three-axis table off the grid on each axis and in an end interval of each
        if three:
            points = sorted(check["point"] for check in arc["checks"] if check["table"] == "output_stage")
            assert sum(point.startswith("off the grid on") for point in points) == 3
            assert sum("interval of" in point for point in points) == 3


@pytest.mark.parametrize("corner_name", CORNERS)
def test_inverter_current_sign(corner_name):
    print(f"inv_2 {corner_name}: current into Y is positive at A = 0 V, negative at A = 1.6 V, Y = 0.8 V")
    data = load_stages("inv_2", CORNERS[corner_name])
    (arc,) = data["arcs"]
    table = stage_table(data, arc, "output_stage")
    assert table.value(0.0, 0.8) > 0
    assert table.value(1.6, 0.8) < 0
    assert arc["output_rises"] is False


@pytest.mark.parametrize("name, corner_name", every_cell_and_corner())
def test_capacitances_of_characterised_driver(name, corner_name):
    print(f"{name} {corner_name}: capacitances positive, means inside their spreads")
    data = load_stages(name, CORNERS[corner_name])
    for arc in data["arcs"]:
        for key, value in arc["capacitance"].items():
            if value is None:
                continue
            low, high = arc["capacitance_spread"][key]
            assert low <= value <= high
        assert arc["capacitance"]["output"] > 0


# Reader

def synthetic_stages():
    grid = np.meshgrid(*([FIRST + STEP * np.arange(COUNT)] * 2), indexing="ij")
    table = (0.8 - grid[1] - 0.5 * grid[0]).round(9).tolist()
    capacitance = {"output": 0.003, "internal": None, "input_output": 0.001, "input_internal": None,
                   "internal_output": None}
    spread = {key: (None if value is None else [value, value]) for key, value in capacitance.items()}
    one = {"related_pin": "A", "pin": "Y", "when": None, "side_inputs": {}, "output_rises": False,
           "structure": "one_stage", "internal": None, "stage_1": None, "output_stage": table,
           "capacitance": capacitance, "capacitance_spread": spread, "checks": []}
    return {"generator": "test", "netlist_sha256": "0" * 64, "units": {"voltage": "V", "current": "mA",
            "capacitance": "pF"}, "axis": {"first": FIRST, "step": STEP, "count": COUNT},
            "axis_three": {"first": FIRST, "step": 0.08, "count": 31}, "arcs": [one]}


def write_file(root, document):
    path = root / "char" / "inv_2" / "ss_n40C_1v60.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document))
    return path


def test_load_stages_reads_synthetic_file(tmp_path):
    print("load_stages: a synthetic one-stage file comes back with arrays")
    write_file(tmp_path, {"cell": "sky130_fd_sc_hd__inv_2", "corner": "ss_n40C_1v60", "stages": synthetic_stages()})
    data = load_stages("inv_2", COLD, root=tmp_path)
    (arc,) = data["arcs"]
    assert isinstance(arc["output_stage"], np.ndarray) and arc["output_stage"].shape == (COUNT, COUNT)
    assert stage_table(data, arc, "output_stage").value(0.0, 0.8) == pytest.approx(0.0, abs=1e-9)


def garble(kind, document):
    arc = document["stages"]["arcs"][0]
    if kind == "no stages key":
        del document["stages"]
    elif kind == "wrong shape":
        arc["output_stage"] = arc["output_stage"][:-1]
    elif kind == "short row":
        arc["output_stage"][7] = arc["output_stage"][7][:-1]
    elif kind == "not finite":
        arc["output_stage"][3][4] = float("nan")
    elif kind == "axis":
        document["stages"]["axis"]["step"] = 0.05
    elif kind == "three-axis grid":
        document["stages"]["axis_three"]["count"] = 61
    elif kind == "no three-axis grid":
        del document["stages"]["axis_three"]
    elif kind == "stage_1 on one_stage":
        arc["stage_1"] = arc["output_stage"]
    return document


@pytest.mark.parametrize("kind, message", [
    ("no stages key", "stages is missing"),
    ("wrong shape", r"stages.arcs\[0\].output_stage has 60 rows, the axis has 61 points"),
    ("short row", r"output_stage\[7\] has 60 values"),
    ("not finite", r"output_stage\[3\]\[4\] is not a finite number"),
    ("axis", "stages.axis is"),
    ("three-axis grid", "stages.axis_three is"),
    ("no three-axis grid", "stages.axis_three is None"),
    ("stage_1 on one_stage", r"stage_1 must be null"),
])
def test_load_stages_refuses_bad_part(tmp_path, kind, message):
    print(f"load_stages: {kind}")
    document = {"cell": "sky130_fd_sc_hd__inv_2", "corner": "ss_n40C_1v60", "stages": synthetic_stages()}
    path = write_file(tmp_path, garble(kind, document))
    with pytest.raises(CharError, match=message) as error:
        load_stages("inv_2", COLD, root=tmp_path)
    assert str(path) in str(error.value)


def test_load_stages_missing_and_garbled_file(tmp_path):
    print("load_stages: missing file and garbled JSON")
    path = tmp_path / "char" / "inv_2" / "ss_n40C_1v60.json"
    with pytest.raises(CharError, match=f"{path}: no characterisation file; rebuild it with `ixlo characterize"):
        load_stages("inv_2", COLD, root=tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": "sky130_fd_sc_hd__inv_2", "stages": {')
    with pytest.raises(CharError, match=f"{path}, line 1: not valid JSON"):
        load_stages("inv_2", COLD, root=tmp_path)


# Writers keep each other's part

def test_stage_writer_creates_and_merges(tmp_path):
    print("write_stages: a new file gets cell, corner and generator; an existing file keeps its other keys")
    inv = driver("inv_2")
    path = write_stages(inv, COLD, {"generator": "ixlo.cells.stages (test)"}, root=tmp_path)
    document = json.loads(path.read_text())
    assert document == {"generator": "ixlo.cells.stages (test)", "cell": "sky130_fd_sc_hd__inv_2",
                        "corner": "ss_n40C_1v60", "stages": {"generator": "ixlo.cells.stages (test)"}}
    path.write_text(json.dumps({"generator": "nldm", "cell": "sky130_fd_sc_hd__inv_2", "corner": "ss_n40C_1v60",
                                "arcs": [1]}))
    write_stages(inv, COLD, {"generator": "second"}, root=tmp_path)
    assert json.loads(path.read_text()) == {"generator": "nldm", "cell": "sky130_fd_sc_hd__inv_2",
                                            "corner": "ss_n40C_1v60", "arcs": [1], "stages": {"generator": "second"}}
    path.write_text("{")
    write_stages(inv, COLD, {"generator": "third"}, root=tmp_path)
    assert json.loads(path.read_text())["stages"] == {"generator": "third"}
    assert path.with_name("ss_n40C_1v60.json.unreadable").read_text() == "{"


def test_characterisation_writer_keeps_stages(tmp_path):
    print("characterize.write_document: the stages of the replaced file survive")
    path = tmp_path / "inv_2" / "ss_n40C_1v60.json"
    characterize.write_document(path, {"cell": "first"})
    assert json.loads(path.read_text()) == {"cell": "first"}
    path.write_text(json.dumps({"cell": "old", "stages": {"arcs": [7]}}))
    characterize.write_document(path, {"cell": "new"})
    assert json.loads(path.read_text()) == {"cell": "new", "stages": {"arcs": [7]}}
    path.write_text("{")
    characterize.write_document(path, {"cell": "newer"})
    assert json.loads(path.read_text()) == {"cell": "newer"}
    assert path.with_name("ss_n40C_1v60.json.unreadable").read_text() == "{"


def test_overlapping_writers_keep_both_parts(tmp_path):
    print("eight stage writers and eight timing writers at once: the file ends with both parts")
    inv = driver("inv_2")
    path = tmp_path / "char" / "inv_2" / "ss_n40C_1v60.json"
    document = {"generator": "nldm", "cell": "sky130_fd_sc_hd__inv_2", "corner": "ss_n40C_1v60", "arcs": [1]}
    with multiprocessing.Pool(4) as pool:
        jobs = [pool.apply_async(write_stages, (inv, COLD, {"generator": f"stages {k}"}), {"root": tmp_path})
                for k in range(8)]
        jobs += [pool.apply_async(characterize.write_document, (path, dict(document, arcs=[k]))) for k in range(8)]
        for job in jobs:
            job.get()
    final = json.loads(path.read_text())
    assert "stages" in final and "arcs" in final


# Swept data

def sweep_file(folder, name, change=None):
    axis = FIRST + STEP * np.arange(COUNT)
    rows = [(y, x, y, 1e-3 * (x - y)) for x in axis for y in axis]
    if change is not None:
        rows = change(rows)
    (folder / name).write_text("".join(" ".join(f"{value: .8e}" for value in row) + "\n" for row in rows))


def reader_decks():
    structure = Structure("fake", "A", "Y", "one_stage", None, (), ("A",), ())
    entry = Entry("A", "Y", None, (), False, structure, 0)
    return StageDecks("fake", COLD, "", ("A",), ("Y",), [], [entry])


def test_read_table_checks_axes(tmp_path):
    print("read_table: good file, an axis value 2e-9 V off, a missing row and a missing file")
    decks = reader_decks()
    sweep_file(tmp_path, "entry0_output_stage.data")
    table = decks.read_table(tmp_path, 0, "output_stage", ["a", "y"])
    assert table.shape == (COUNT, COUNT) and table[10, 20] == pytest.approx(-0.4)

    def shifted(rows):
        rows[100] = (rows[100][0], rows[100][1] + 2e-9, rows[100][2], rows[100][3])
        return rows

    sweep_file(tmp_path, "entry0_output_stage.data", shifted)
    with pytest.raises(StageError, match=r"v\(a\) is .* at row 101"):
        decks.read_table(tmp_path, 0, "output_stage", ["a", "y"])
    sweep_file(tmp_path, "entry0_output_stage.data", lambda rows: rows[:-1])
    with pytest.raises(StageError, match="3720 rows"):
        decks.read_table(tmp_path, 0, "output_stage", ["a", "y"])
    (tmp_path / "entry0_output_stage.data").unlink()
    with pytest.raises(StageError, match="entry0_output_stage.data .*cannot read"):
        decks.read_table(tmp_path, 0, "output_stage", ["a", "y"])


# Capacitance extraction

def fake_decks():
    netlist = str(CASES / "fake_caps.spice")
    ports = ("VNB", "VPB", "VGND", "VPWR", "A", "Y")
    internal = Net("fake_internal", frozenset({"fake_internal"}))
    circuits = [Circuit(0, "fake_inverter", netlist, ports, None),
                Circuit(1, "fake_driver", netlist, (*ports, FORCED_PORT), internal)]
    entries = [
        Entry("A", "Y", None, (), False, Structure("fake", "A", "Y", "one_stage", None, (), ("A",), ()), 0),
        Entry("A", "Y", None, (), True, Structure("fake", "A", "Y", "two_stage", internal, ("A",), ("fake_internal",),
                                                  ()), 1),
    ]
    return StageDecks("fake", COLD, "", ("A",), ("Y",), circuits, entries)


def test_capacitance_extraction_against_plain_capacitors(build):
    print("AC deck on plain capacitors of known value: two-node and three-node cases within 0.5%")
    decks = fake_decks()
    values, folder = run_decks(decks, "AC", decks.ac_steps(), "test_fake_ac", [CASES / "fake_caps.spice"])
    expected = [
        {"output": 5.5e-3, "internal": None, "input_output": 1.5e-3, "input_internal": None, "internal_output": None},
        {"output": 25e-3, "internal": 21e-3, "input_output": 2e-3, "input_internal": 3e-3, "internal_output": 5e-3},
    ]
    for index, wanted in enumerate(expected):
        means, spreads, asymmetry = decks.capacitances(values, index, f"{folder}/deck.log")
        print(f"  case {index}: {means}")
        for key, value in wanted.items():
            if value is None:
                assert means[key] is None and spreads[key] is None
                continue
            assert means[key] == pytest.approx(value, rel=0.005)
            assert spreads[key][0] == pytest.approx(value, rel=0.005)
            assert spreads[key][1] == pytest.approx(value, rel=0.005)
        assert all(item < 0.005 for item in asymmetry.values())


def test_capacitance_missing_value_fails():
    print("capacitances: a value absent from the log is an error")
    decks = fake_decks()
    with pytest.raises(StageError, match="no value for ac0_0_00"):
        decks.capacitances({}, 0, "deck.log")


def test_capacitance_grid_spans_the_switching_nodes():
    print("capacitance grid: input and output for one stage; internal net and output at both input rails otherwise")
    decks = fake_decks()
    one, two = decks.ac_biases(decks.entries[0]), decks.ac_biases(decks.entries[1])
    assert len(one) == 81 and {bias[1] for bias in one} == {None}
    assert {bias[0] for bias in one} == {bias[2] for bias in one} == {1.6 * k / 8 for k in range(9)}
    assert len(two) == 162 and {bias[0] for bias in two} == {0.0, 1.6}
    assert {bias[1] for bias in two} == {bias[2] for bias in two} == {1.6 * k / 8 for k in range(9)}

