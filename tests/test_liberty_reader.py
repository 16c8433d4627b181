"""Liberty reader tests."""

import pytest

from ixlo.cells.liberty_reader import LibertyReadError, read_liberty

SMALL = """library (small) {
    /* a comment */
    time_unit : "1ns";
    cell ("c1") {
        area : 2.5;
        pin ("Z") {
            capacitance : 0.0051;
            timing () {
                related_pin : "TE_B";
                timing_type : "three_state_disable";
                cell_rise ("t") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.02, 0.03");
                    values ("1, 2, 3", \\
                            "4, 5, 6");
                }
            }
        }
    }
}
"""


def write(tmp_path, text):
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


def test_groups_attributes_and_tables(tmp_path):
    print("reads a cell's pin capacitance and a continued table of unequal corners")
    library = read_liberty(write(tmp_path, SMALL))
    pin = library.one("cell", "c1").one("pin", "Z")
    assert pin.number("capacitance") == 0.0051
    timing = pin.one("timing")
    assert timing.simple["timing_type"] == "three_state_disable"
    assert timing.one("cell_rise").table() == ([0.1, 0.2], [0.01, 0.02, 0.03], [[1, 2, 3], [4, 5, 6]])


def test_committed_liberty_reads():
    library = read_liberty("lib/ixlo_ss_100C_1v60.lib")
    cells = [group.arguments[0] for group in library.find("cell")]
    assert "sky130_fd_sc_hd__inv_2" in cells and "sky130_fd_sc_hd__buf_8" in cells


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:-3], "ends inside a group"),
    (lambda text: text.replace('"4, 5, 6"', '"4, 5"'), "values are not 2 by 3"),
    (lambda text: text.replace('"4, 5, 6"', '"4, x, 6"'), "non-number"),
    (lambda text: text.replace("capacitance : 0.0051;", "capacitance : fast;"), "capacitance is not a number"),
    (lambda text: text.replace("library (small)", "cell (small)"), "not library"),
    (lambda text: text.replace("area : 2.5;", "area @ 2.5;"), "cannot read line 5"),
])
def test_garbled_files_fail(tmp_path, change, message):
    library = None
    with pytest.raises(LibertyReadError, match=message):
        library = read_liberty(write(tmp_path, change(SMALL)))
        pin = library.one("cell", "c1").one("pin", "Z")
        pin.number("capacitance")
        pin.one("timing").one("cell_rise").table()


def test_missing_and_repeated_groups_fail(tmp_path):
    library = read_liberty(write(tmp_path, SMALL))
    with pytest.raises(LibertyReadError, match="0 groups pin \\(A\\), not one"):
        library.one("cell", "c1").one("pin", "A")
    with pytest.raises(LibertyReadError, match="cannot read the file"):
        read_liberty(tmp_path / "absent.lib")


HEADER = """library (small) {
    time_unit : "1ns";
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0.0);
    operating_conditions ("hot") {
        temperature : 100;
    }
"""


def test_repeated_complex_attributes_are_kept(tmp_path):
    print("both voltage_map lines are kept, in file order, with their lines")
    library = read_liberty(write(tmp_path, HEADER + '    cell ("c1") {\n    }\n}\n'))
    assert library.complex["voltage_map"] == [["VPWR", "1.6"], ["VGND", "0.0"]]
    assert library.lines["voltage_map"] == [3, 4]
    assert library.one("operating_conditions", "hot").line == 5


def test_header_read_stops_at_the_first_cell(tmp_path):
    print("the header read ends at the first cell group and never reads the cells, which here cannot be read")
    path = tmp_path / "small.lib"
    cells = '    cell ("c1") {\n        area @ 2.5;\n' + "        /* padding past the reader's buffer */\n" * 4000
    path.write_bytes((HEADER + cells).encode() + b"\xff\xfe\n")
    library = read_liberty(path, header=True)
    assert library.simple["time_unit"] == "1ns" and library.end_line == 8 and not library.find("cell")
    with pytest.raises(LibertyReadError):
        read_liberty(path)


def test_header_without_a_cell_or_with_a_repeated_key_fails(tmp_path):
    with pytest.raises(LibertyReadError, match="no cell group"):
        read_liberty(write(tmp_path, HEADER), header=True)
    with pytest.raises(LibertyReadError, match="small.lib:3: time_unit repeated with another value \\(line 2\\)"):
        read_liberty(write(tmp_path, HEADER.replace("    voltage_map (\"VPWR\", 1.6);", '    time_unit : "1ps";')),
                     header=True)
