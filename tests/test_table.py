"""Table lookup and characterisation files."""

import copy
import json
import math
from pathlib import Path

import pytest

from ixlo.cells.table import CharError, OutsideTable, find_arc, load_char, lookup, merge_char_file, slope_2
from ixlo.corners import CORNERS

CASES = Path(__file__).resolve().parent / "cases" / "delay"
CORNER = "ss_100C_1v60"
HOT = CORNERS[CORNER]

# Every corner of every cell differs
INDEX_1 = [0.1, 0.4, 1.0]
INDEX_2 = [0.01, 0.05, 0.2]
VALUES = [
    [1.0, 2.0, 4.5],
    [1.7, 3.1, 6.2],
    [2.9, 4.4, 9.8],
]


def bilinear(x0, x1, y0, y1, q00, q01, q10, q11, x, y):
    """Textbook bilinear interpolation on one cell."""
    area = (x1 - x0) * (y1 - y0)
    return (
        q00 * (x1 - x) * (y1 - y)
        + q10 * (x - x0) * (y1 - y)
        + q01 * (x1 - x) * (y - y0)
        + q11 * (x - x0) * (y - y0)
    ) / area


def expected(i, j, x, y):
    return bilinear(INDEX_1[i], INDEX_1[i + 1], INDEX_2[j], INDEX_2[j + 1],
                    VALUES[i][j], VALUES[i][j + 1], VALUES[i + 1][j], VALUES[i + 1][j + 1], x, y)


# Lookup

@pytest.mark.parametrize("i, j, x, y", [
    (0, 0, 0.25, 0.03),
    (1, 1, 0.7, 0.12),
    (1, 0, 0.93, 0.011),
    (0, 1, 0.13, 0.19),
])
def test_lookup_off_grid(i, j, x, y):
    print(f"lookup at ({x}, {y}) in cell ({i}, {j})")
    assert lookup(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected(i, j, x, y), rel=1e-12)


def test_lookup_on_grid_points():
    print("lookup at every grid point")
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert lookup(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j], rel=1e-15)


@pytest.mark.parametrize("x, y", [
    (math.nextafter(1.0, 2.0), 0.1),
    (math.nextafter(0.1, 0.0), 0.1),
    (0.5, math.nextafter(0.2, 1.0)),
    (0.5, math.nextafter(0.01, 0.0)),
    (float("nan"), 0.1),
    (0.5, float("inf")),
])
def test_lookup_outside_raises(x, y):
    print(f"lookup at ({x!r}, {y!r}) must raise")
    with pytest.raises(OutsideTable, match="outside the table|not a finite"):
        lookup(INDEX_1, INDEX_2, VALUES, x, y, name="cell_rise")


def test_outside_table_is_value_error():
    assert issubclass(OutsideTable, ValueError)


@pytest.mark.parametrize("i, j, x, y", [
    (0, 0, 0.25, 0.03),
    (1, 1, 0.7, 0.12),
    (1, 1, 1.0, 0.2),
    (0, 1, 0.1, 0.05),
])
def test_slope_along_index_2(i, j, x, y):
    print(f"slope at ({x}, {y}) uses cell ({i}, {j})")
    step = 1e-7
    numeric = (expected(i, j, x, y + step) - expected(i, j, x, y - step)) / (2 * step)
    assert slope_2(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(numeric, rel=1e-6)


def test_slope_outside_raises():
    with pytest.raises(OutsideTable):
        slope_2(INDEX_1, INDEX_2, VALUES, 0.5, math.nextafter(0.2, 1.0))


# Characterisation files

def copy_case(tmp_path, change):
    """Copy the synthetic buf_8 case into tmp_path after applying change to its JSON."""
    document = json.loads((CASES / "char" / "buf_8" / f"{CORNER}.json").read_text())
    change(document)
    path = tmp_path / "char" / "buf_8" / f"{CORNER}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(document, indent=1))
    return path


def test_load_char_reads_case():
    print("read the synthetic buf_8 case")
    char = load_char("buf_8", HOT, root=CASES)

    # "area": 15.0144
    assert char["area"] == 15.0144
    assert char["arcs"][0]["index_2"][3] == 0.027
    assert load_char("sky130_fd_sc_hd__buf_8", HOT, root=CASES)["cell"] == "sky130_fd_sc_hd__buf_8"


def test_load_char_missing_file(tmp_path):
    path = tmp_path / "char" / "buf_8" / f"{CORNER}.json"
    with pytest.raises(CharError, match=str(path)):
        load_char("buf_8", HOT, root=tmp_path)


def test_load_char_of_the_other_corner(tmp_path):
    print("a file of ss_100C_1v60 under the name of ss_n40C_1v60 is refused")
    path = copy_case(tmp_path, lambda document: None)
    path.rename(path.with_name("ss_n40C_1v60.json"))
    with pytest.raises(CharError, match="corner is 'ss_100C_1v60', expected ss_n40C_1v60"):
        load_char("buf_8", CORNERS["ss_n40C_1v60"], root=tmp_path)


def test_load_char_bad_json(tmp_path):
    path = copy_case(tmp_path, lambda document: None)
    lines = path.read_text().splitlines()
    lines[5] = lines[5] + " ,,"
    path.write_text("\n".join(lines))
    with pytest.raises(CharError, match=rf"{path}, line \d+: not valid JSON"):
        load_char("buf_8", HOT, root=tmp_path)


def set_value(document, where, value):
    target = document
    for key in where[:-1]:
        target = target[key]
    target[where[-1]] = value


@pytest.mark.parametrize("where, value, message", [
    (("arcs", 0, "cell_rise", 1, 2), float("nan"), r"arcs\[0\]\.cell_rise\[1\]\[2\] is not a finite number"),
    (("arcs", 0, "fall_transition", 0, 0), "0.1", r"arcs\[0\]\.fall_transition\[0\]\[0\] is not a finite number"),
    (("arcs", 0, "cell_fall", 3), [0.1, 0.2], r"arcs\[0\]\.cell_fall\[3\] has 2 values, index_2 has 8 points"),
    (("arcs", 0, "rise_power"), [[0.1] * 8] * 5, r"arcs\[0\]\.rise_power has 5 rows, index_1 has 6 points"),
    (("arcs", 0, "index_1"), [0.005, 0.021, 0.31, 0.083, 1.2, 5.0], r"arcs\[0\]\.index_1 is not strictly ascending at position 3"),
    (("arcs", 0, "index_2", 0), 0.0019, r"arcs\[0\]\.index_2 is not strictly ascending at position 1"),
    (("arcs", 0, "index_2"), [0.1], r"arcs\[0\]\.index_2 must be a list of at least two numbers"),
    (("corner",), "ss_n40C_1v60", r"corner is 'ss_n40C_1v60', expected ss_100C_1v60"),
    (("cell",), "sky130_fd_sc_hd__inv_2", r"cell is 'sky130_fd_sc_hd__inv_2'"),
    (("arcs",), [], r"no arcs"),
])
def test_load_char_garbled(tmp_path, where, value, message):
    print(f"set {where} to {value!r}")
    path = copy_case(tmp_path, lambda document: set_value(document, where, value))
    with pytest.raises(CharError, match=f"{path}: {message}"):
        load_char("buf_8", HOT, root=tmp_path)


def test_load_char_missing_table(tmp_path):
    path = copy_case(tmp_path, lambda document: document["arcs"][0].pop("rise_transition"))
    with pytest.raises(CharError, match=rf"{path}: arcs\[0\] has no rise_transition table"):
        load_char("buf_8", HOT, root=tmp_path)


# Arcs

def two_conditions(order):
    char = load_char("buf_8", HOT, root=CASES)
    first = char["arcs"][0]
    second = copy.deepcopy(first)
    first["when"], second["when"] = order
    char["arcs"].append(second)
    return char


@pytest.mark.parametrize("order", [("B", "!B"), ("!B", "B")])
def test_find_arc_by_condition(order):
    print(f"arcs with when {order}")
    char = two_conditions(order)
    assert find_arc(char, "A", "X", when="B") == order.index("B")
    assert find_arc(char, "A", "X", when="!B") == order.index("!B")


def test_find_arc_missing_and_ambiguous():
    char = load_char("buf_8", HOT, root=CASES)
    assert find_arc(char, "A", "X") == 0
    with pytest.raises(CharError, match="no arc B->X"):
        find_arc(char, "B", "X")
    char["arcs"].append(copy.deepcopy(char["arcs"][0]))
    with pytest.raises(CharError, match="2 arcs A->X"):
        find_arc(char, "A", "X")


def test_stage_only_file_takes_timing_from_the_committed_liberty(tmp_path):
    print("a characterisation file with stage tables alone reads inv_2's pins and arcs from lib/ixlo_CORNER.lib")
    from ixlo.cells.liberty_reader import read_liberty
    from ixlo.paths import ROOT

    corner_name = "ss_100C_1v60"
    folder = tmp_path / "char" / "inv_2"
    folder.mkdir(parents=True)
    (folder / f"{corner_name}.json").write_text(json.dumps(
        {"cell": "sky130_fd_sc_hd__inv_2", "corner": corner_name, "stages": {}}))
    char = load_char("inv_2", CORNERS[corner_name], root=tmp_path)
    timing = read_liberty(ROOT / "lib" / f"ixlo_{corner_name}.lib").one("cell", "sky130_fd_sc_hd__inv_2").one(
        "pin", "Y").one("timing")
    index_1, index_2, values = timing.one("cell_fall").table()
    (arc,) = char["arcs"]
    assert (arc["related_pin"], arc["pin"], arc["timing_sense"]) == ("A", "Y", "negative_unate")
    assert arc["index_1"] == index_1 and arc["index_2"] == index_2 and arc["cell_fall"] == values
    assert char["pins"]["Y"]["max_capacitance"] > 0 and "with the timing tables of" in char["path"]
    with pytest.raises(CharError, match="nolib/ixlo_ss_100C_1v60.lib: .*cannot read the file"):
        load_char("inv_2", CORNERS[corner_name], root=tmp_path, library_folder=tmp_path / "nolib")


# Refinement verdicts

def test_unconverged_arc_is_refused_with_driver_corner_and_arc(tmp_path):
    print("an arc whose own refinement did not converge stops the read, naming buf_8, the corner and A->X")
    path = copy_case(tmp_path, lambda document: document["arcs"][0].update(converged=False))
    with pytest.raises(CharError, match=rf"buf_8 at {CORNER}: the refinement of arc A->X did not converge \({path}\)"):
        load_char("buf_8", HOT, root=tmp_path)


def test_converged_arc_in_a_file_that_did_not_converge_is_read(tmp_path):
    print("an arc's own verdict outranks the file's")
    copy_case(tmp_path, lambda document: (document["arcs"][0].update(converged=True),
                                          document["refinement"].update(converged=False)))
    assert load_char("buf_8", HOT, root=tmp_path)["arcs"][0]["converged"] is True


def test_older_file_is_judged_by_its_overall_verdict(tmp_path):
    print("a file without verdicts per arc and with converged false names every arc")
    copy_case(tmp_path, lambda document: document["refinement"].update(converged=False))
    with pytest.raises(CharError, match="arc A->X did not converge"):
        load_char("buf_8", HOT, root=tmp_path)


@pytest.mark.parametrize("verdict", [None, "yes", 1])
def test_garbled_verdict_is_refused(tmp_path, verdict):
    print(f"a verdict of {verdict!r} is neither true nor false")
    copy_case(tmp_path, lambda document: (document["arcs"][0].update(converged=verdict), document.pop("refinement")))
    with pytest.raises(CharError, match="has no refinement verdict"):
        load_char("buf_8", HOT, root=tmp_path)


def test_committed_tables_replace_the_file_s_own(tmp_path):
    print("committed=True reads inv_2's tables from lib/ even where the file holds unconverged tables of its own")
    from ixlo.paths import ROOT

    document = json.loads((CASES / "char" / "buf_8" / f"{CORNER}.json").read_text())
    document.update(cell="sky130_fd_sc_hd__inv_2", refinement={"converged": False})
    folder = tmp_path / "char" / "inv_2"
    folder.mkdir(parents=True)
    (folder / f"{CORNER}.json").write_text(json.dumps(document))
    with pytest.raises(CharError, match="did not converge"):
        load_char("inv_2", HOT, root=tmp_path)
    char = load_char("inv_2", HOT, root=tmp_path, committed=True)
    assert char["tables"] == f"lib/ixlo_{CORNER}.lib" and (ROOT / char["tables"]).is_file()
    assert [arc["pin"] for arc in char["arcs"]] == ["Y"]


# Unreadable files

@pytest.mark.parametrize("text", ['{"cell": "sky130_fd_sc_hd__buf_8", "corn', "[1, 2]"])
def test_unreadable_file_is_moved_aside_and_begun_anew(tmp_path, text):
    print(f"merging into {text!r} moves it to .unreadable, says so, and writes the update")
    path = tmp_path / "char" / "buf_8" / f"{CORNER}.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    lines = []
    merge_char_file(path, lambda previous: {"previous": previous}, CharError, lines.append)
    assert json.loads(path.read_text()) == {"previous": None}
    assert (path.parent / f"{CORNER}.json.unreadable").read_text() == text
    assert len(lines) == 1 and str(path) in lines[0] and f"{CORNER}.json.unreadable" in lines[0]


def test_readable_file_is_merged_in_place(tmp_path):
    path = tmp_path / "char.json"
    path.write_text('{"stages": 1}')
    lines = []
    merge_char_file(path, lambda previous: dict(previous, arcs=2), CharError, lines.append)
    assert json.loads(path.read_text()) == {"stages": 1, "arcs": 2} and not lines
    assert not (tmp_path / "char.json.unreadable").exists()


def test_reading_a_truncated_file_says_how_to_rebuild_it(tmp_path):
    path = copy_case(tmp_path, lambda document: None)
    path.write_text(path.read_text()[:200])
    with pytest.raises(CharError, match=rf"not valid JSON .*rebuild it with `ixlo characterize --cells buf_8 --corners "
                                        rf"{CORNER}`, adding --characterize buf_8 where .* an unreadable file is moved aside"):
        load_char("buf_8", HOT, root=tmp_path)


def test_driver_outside_the_sample_takes_the_committed_tables_by_default(tmp_path):
    print("clkbuf_4's own tables, left by an earlier run, give way to lib/ unless they are asked for")
    document = json.loads((CASES / "char" / "buf_8" / f"{CORNER}.json").read_text())
    document["cell"] = "sky130_fd_sc_hd__clkbuf_4"
    folder = tmp_path / "char" / "clkbuf_4"
    folder.mkdir(parents=True)
    (folder / f"{CORNER}.json").write_text(json.dumps(document))
    assert load_char("clkbuf_4", HOT, root=tmp_path)["tables"] == f"lib/ixlo_{CORNER}.lib"
    assert load_char("clkbuf_4", HOT, root=tmp_path, committed=False)["tables"].endswith(f"clkbuf_4/{CORNER}.json")


def test_fresh_tables_asked_of_a_stage_only_file_are_refused(tmp_path):
    folder = tmp_path / "char" / "inv_2"
    folder.mkdir(parents=True)
    (folder / f"{CORNER}.json").write_text(json.dumps({"cell": "sky130_fd_sc_hd__inv_2", "corner": CORNER, "stages": {}}))
    with pytest.raises(CharError, match="holds no timing tables of inv_2; characterise them with .*--characterize inv_2"):
        load_char("inv_2", HOT, root=tmp_path, committed=False)


def test_unconverged_driver_missing_from_the_committed_liberty_gets_its_own_advice(tmp_path):
    print("buf_8 withheld from the committed Liberty is not told to fall back on it")
    copy_case(tmp_path, lambda document: document["arcs"][0].update(converged=False))
    (tmp_path / "lib").mkdir()
    with pytest.raises(CharError, match=f"not in the committed Liberty at {CORNER} either"):
        load_char("buf_8", HOT, root=tmp_path, library_folder=tmp_path / "lib")
