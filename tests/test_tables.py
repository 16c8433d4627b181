"""TOML table file tests."""

import pytest

from ixlo.tables import check_keys, key_lines, read_tables, top_level_lines


class Refused(ValueError):
    pass


def write(tmp_path, text):
    path = tmp_path / "file.toml"
    path.write_text(text)
    return path


def test_tables_in_file_order(tmp_path):
    text, tables = read_tables(write(tmp_path, '[[route]]\nname = "a"\n[[route]]\nname = "b"\n'), "route", Refused)
    assert [table["name"] for table in tables] == ["a", "b"]
    assert text.startswith("[[route]]")


@pytest.mark.parametrize("text, message", [
    ('[[route]]\nname = "a"\n[extra]\nx = 1\n', "unknown top-level key 'extra'"),
    ('name = "a"\n', "unknown top-level key 'name'"),
    ('', "no \\[\\[route\\]\\] table"),
    ('[[route]\nname = "a"\n', "not valid TOML"),
])
def test_garbled_files_fail(tmp_path, text, message):
    with pytest.raises(Refused, match=message):
        read_tables(write(tmp_path, text), "route", Refused)


def test_missing_file_fails(tmp_path):
    with pytest.raises(Refused, match="cannot read"):
        read_tables(tmp_path / "none.toml", "route", Refused)


def test_keys_checked():
    check_keys({"name": "a", "drivers": []}, ("name",), ("drivers",), "here", Refused)
    with pytest.raises(Refused, match="here: missing key 'layer'"):
        check_keys({"name": "a"}, ("name", "layer"), (), "here", Refused)
    with pytest.raises(Refused, match="here: unknown key 'colour'"):
        check_keys({"name": "a", "colour": "red"}, ("name",), (), "here", Refused)


def test_key_lines_per_table():
    print("each [[route]] table's keys are found on their own lines; other tables end it")
    text = ('[analysis]\nname = "x"\n\n[[route]]\nname = "a"\ndrivers = [\n  "inv_2",\n]\nload_ff = 1\n'
            '[[path]]\nname = "p"\n[[route]]\n  name = "b"\n')
    assert key_lines(text, "route") == [(4, {"name": 5, "drivers": 6, "load_ff": 9}), (12, {"name": 13})]
    assert top_level_lines(text, "analysis") == {None: 1, "name": 2}


def test_quoted_keys_are_found():
    text = '[[route]]\n"name" = "a"\n\'drivers\' = ["nokit"]\n'
    assert key_lines(text, "route") == [(1, {"name": 2, "drivers": 3})]
