"""Route file reader."""

import math
import re

import pytest

from ixlo.kit import metal
from ixlo.nets.routes import LAYERS, RouteError, check_analysed, load_route_set, load_routes, width
from ixlo.paths import ROOT

FIRST = """\
[[route]]
name = "first"
set = "fit"
layer = "met2"
width_um = "min"
length_um = 100
load_ff = 10
"""

SECOND = {
    "name": '"second"',
    "set": '"unseen"',
    "layer": '"met3"',
    "width_um": "0.9",
    "length_um": "600",
    "load_ff": "30",
}


def write(tmp_path, file_name="routes.toml", **changes):
    """A file of two routes, the second changed as given; None drops a key."""
    table = dict(SECOND)
    table.update(changes)
    lines = [f"{key} = {value}" for key, value in table.items() if value is not None]
    path = tmp_path / file_name
    path.write_text(FIRST + "\n[[route]]\n" + "\n".join(lines) + "\n")
    return path


def refused(path, *words):
    """Load the file, expect a RouteError naming the file, and return its message."""
    with pytest.raises(RouteError) as caught:
        load_routes(path)
    message = str(caught.value)
    print(f"refused: {message}")
    assert str(path) in message
    for word in words:
        assert word in message
    return message


# Design route file

def test_default_routes_load():
    routes = load_routes("nets/default.toml")
    print(f"{len(routes)} routes in nets/default.toml")
    counts = {}
    for route in routes:
        counts[route.set] = counts.get(route.set, 0) + 1
    assert counts == {"fit": 34, "unseen": 11, "asymmetric": 1, "resistive": 6}
    assert len({route.name for route in routes}) == len(routes)


def test_default_glob_matches_default_file():
    print("the route files of nets/ (default and drawn; slices.toml holds slices) read through one glob")
    by_glob = {route.name for route in load_routes("nets/d*.toml")}
    by_path = {route.name for route in load_routes(ROOT / "nets" / "default.toml")}
    assert by_path <= by_glob


def test_default_wide_routes_are_three_times_minimum():
    for route in load_routes("nets/default.toml"):
        if route.width_um != "min":
            assert math.isclose(route.width_um, 3 * metal(route.layer).min_width, rel_tol=1e-9), route.name


def test_fit_set_spans_lengths_layers_and_widths():
    fit = [route for route in load_routes("nets/default.toml") if route.set == "fit"]
    assert {route.layer for route in fit} == set(LAYERS)
    assert {route.length_um for route in fit} == {50, 200, 1000, 3000, 3500, 4500, 5000}
    assert {route.load_ff for route in fit} == {5, 10, 40, 60, 100, 400, 570}
    for layer in LAYERS:
        widths = {width(route) for route in fit if route.layer == layer}
        assert len(widths) == 2


# Width resolution

def test_min_width_comes_from_kit(tmp_path):
    first, second = load_routes(write(tmp_path))
    assert width(first) == metal("met2").min_width
    assert width(second) == 0.9


def test_width_at_minimum_is_accepted(tmp_path):
    least = metal("met3").min_width
    (_, route) = load_routes(write(tmp_path, width_um=repr(least)))
    assert width(route) == least


def test_width_just_below_minimum_is_refused(tmp_path):
    least = metal("met3").min_width
    refused(write(tmp_path, width_um=repr(least - 1e-5)), "second", "minimum width")


def test_width_zero_and_negative_are_refused(tmp_path):
    refused(write(tmp_path, width_um="0"), "width_um must be positive")
    refused(write(tmp_path, width_um="-0.9"), "width_um must be positive")


def test_width_word_other_than_min_is_refused(tmp_path):
    refused(write(tmp_path, width_um='"minimum"'), "width_um")


# Length and load limits

def test_length_just_above_zero_is_accepted(tmp_path):
    (_, route) = load_routes(write(tmp_path, length_um="1e-6"))
    assert route.length_um == 1e-6


def test_length_zero_and_negative_are_refused(tmp_path):
    refused(write(tmp_path, length_um="0"), "length_um must be positive")
    refused(write(tmp_path, length_um="-1e-6"), "length_um must be positive")


def test_zero_load_is_accepted(tmp_path):
    (_, route) = load_routes(write(tmp_path, load_ff="0"))
    assert route.load_ff == 0


def test_load_just_below_zero_is_refused(tmp_path):
    refused(write(tmp_path, load_ff="-1e-9"), "load_ff must not be negative")


def test_garbled_numbers_are_refused(tmp_path):
    refused(write(tmp_path, length_um='"600"'), "length_um must be a number")
    refused(write(tmp_path, load_ff="true"), "load_ff must be a number")
    refused(write(tmp_path, length_um="nan"), "length_um must be finite")
    refused(write(tmp_path, load_ff="inf"), "load_ff must be finite")


# Names, sets and layers

def test_unknown_set_is_refused(tmp_path):
    refused(write(tmp_path, set='"fitted"'), "unknown set 'fitted'")


def test_unknown_layers_are_refused(tmp_path):
    refused(write(tmp_path, layer='"met1"'), "unknown layer 'met1'")
    refused(write(tmp_path, layer='"met5"'), "unknown layer 'met5'")


def test_bad_names_are_refused(tmp_path):
    refused(write(tmp_path, name='"2nd"'), "name must be")
    refused(write(tmp_path, name='"sec-ond"'), "name must be")


def test_duplicate_name_in_one_file_is_refused(tmp_path):
    print("a duplicate name is reported on the line of its own name key, and the first on the line of its name")
    path = write(tmp_path, name='"first"')
    message = refused(path, "duplicate name")
    assert f"{path}:10: route 'first': duplicate name, first defined at {path}:2" in message


def test_quoted_key_error_names_its_line(tmp_path):
    path = write(tmp_path)
    path.write_text(path.read_text() + '"drivers" = ["nokit"]\n')
    line = len(path.read_text().splitlines())
    refused(path, f"{path}:{line}: route 'second': no driver 'nokit'")


def test_duplicate_name_across_files_is_refused(tmp_path):
    write(tmp_path, "a.toml")
    write(tmp_path, "b.toml", name='"other"')
    with pytest.raises(RouteError, match="duplicate name") as caught:
        load_routes(tmp_path / "*.toml")
    assert "a.toml" in str(caught.value) and "b.toml" in str(caught.value)


# Keys

def test_every_missing_key_is_refused(tmp_path):
    for key in SECOND:
        refused(write(tmp_path, **{key: None}), f"missing key {key!r}")


def test_unknown_key_is_refused(tmp_path):
    refused(write(tmp_path, spacing_um="0.3"), "unknown key 'spacing_um'")


def test_unknown_top_level_key_is_refused(tmp_path):
    path = tmp_path / "routes.toml"
    path.write_text("corner = 'ss_100C_1v60'\n" + FIRST)
    refused(path, "unknown top-level key 'corner'")


def test_error_names_line_of_bad_key(tmp_path):
    print("a bad key's message gives the key's own line, not the table's header line")
    path = write(tmp_path, layer='"met1"')
    lines = path.read_text().splitlines()
    layer = lines.index('layer = "met1"') + 1
    assert lines[layer - 4] == "[[route]]"
    message = refused(path)
    assert f"{path}:{layer}: route 'second'" in message


def test_error_names_line_of_every_checked_key(tmp_path):
    print("each checked key's error names its own line")
    for key, value in (("name", '"2nd"'), ("set", '"fitted"'), ("width_um", "0"), ("length_um", "0"),
                       ("load_ff", "-1"), ("drivers", "[]"), ("spacing_um", "0.3")):
        path = write(tmp_path, **{key: value})
        lines = path.read_text().splitlines()
        line = lines.index(f"{key} = {value}") + 1
        assert f"{path}:{line}:" in refused(path), key


def test_missing_key_names_header_line(tmp_path):
    path = write(tmp_path, load_ff=None)
    header = FIRST.count("\n") + 2
    assert f"{path}:{header}: route 'second': missing key 'load_ff'" in refused(path)


# Drivers

def test_drivers_are_read(tmp_path):
    (first, second) = load_routes(write(tmp_path, drivers='["buf_8", "nand3_1"]'))
    assert first.drivers is None
    assert second.drivers == ("buf_8", "nand3_1")


def test_unknown_driver_names_route_line_and_known_drivers(tmp_path):
    print("a route naming a driver that does not exist fails on the line of its drivers key")
    path = write(tmp_path, drivers='["inv_2", "nokit"]')
    line = path.read_text().splitlines().index('drivers = ["inv_2", "nokit"]') + 1
    message = refused(path, "no driver 'nokit'", "known drivers are", "inv_2", "ebufn_2")
    assert f"{path}:{line}: route 'second'" in message


def test_driver_outside_the_analysed_cells_is_refused(tmp_path):
    print("a route naming a known driver that the run does not analyse fails rather than vanish")
    path = write(tmp_path, drivers='["nand3_1"]')
    routes = load_routes(path)
    check_analysed(routes, ("nand3_1",))
    with pytest.raises(RouteError) as caught:
        check_analysed(routes, ("inv_2", "buf_8"))
    line = path.read_text().splitlines().index('drivers = ["nand3_1"]') + 1
    print(f"refused: {caught.value}")
    assert f"{path}:{line}: route 'second': driver 'nand3_1' is not analysed" in str(caught.value)



def test_bad_driver_lists_are_refused(tmp_path):
    refused(write(tmp_path, drivers="[]"), "drivers must be a non-empty list")
    refused(write(tmp_path, drivers='"buf_8"'), "drivers must be a non-empty list")
    refused(write(tmp_path, drivers='["buf_8", "buf_8"]'), "listed twice")
    refused(write(tmp_path, drivers='["buf 8"]'), "not a cell name")


# Arc of a route

def test_route_arc_is_read_and_resolved(tmp_path):
    print("a route names mux2i_2's S arc in one when state; a route without an arc takes the driver's first")
    from ixlo.nets.routes import arc_of

    (first, second) = load_routes(write(tmp_path, drivers='["mux2i_2"]', input_pin='"S"', when='"!A0&A1"'))
    assert (second.input_pin, second.when) == ("S", "!A0&A1")
    arc = arc_of(second, "mux2i_2")
    assert (arc.related_pin, arc.when, arc.side_inputs) == ("S", "!A0&A1", (("A0", 0), ("A1", 1)))
    assert arc_of(first, "mux2i_2").related_pin == "A0"
    assert arc_of(first, "mux2i_2", {"mux2i_2": ("S", "A0&!A1")}).when == "A0&!A1"
    assert arc_of(second, "mux2i_2", {"mux2i_2": ("S", "A0&!A1")}).when == "!A0&A1"


def test_withheld_enable_arc_is_refused_on_its_line(tmp_path):
    print("ebufn_2's TE_B names its enable arc, which is withheld from the Liberty, so a route on it fails on the line "
          "of the key that names it, with or without when")
    path = write(tmp_path, drivers='["ebufn_2"]', input_pin='"TE_B"', when='"A"')
    line = path.read_text().splitlines().index('when = "A"') + 1
    message = refused(path, "ebufn_2 TE_B->Z (three_state_enable) is withheld from the Liberty",
                      "withheld:ebufn_2:TE_B_Z_three_state_enable")
    assert f"{path}:{line}: route 'second'" in message
    path = write(tmp_path, drivers='["ebufn_2"]', input_pin='"TE_B"')
    line = path.read_text().splitlines().index('input_pin = "TE_B"') + 1
    message = refused(path, "is withheld from the Liberty")
    assert f"{path}:{line}: route 'second'" in message
    assert load_routes(write(tmp_path, drivers='["ebufn_2"]', input_pin='"A"'))[1].input_pin == "A"


def test_unknown_pin_is_refused_on_its_line(tmp_path):
    print("an input pin that the driver lacks fails on the line of input_pin")
    path = write(tmp_path, drivers='["mux2i_2"]', input_pin='"Q"')
    line = path.read_text().splitlines().index('input_pin = "Q"') + 1
    message = refused(path, "mux2i_2 has no input pin 'Q'", "its inputs are A0, A1, S")
    assert f"{path}:{line}: route 'second'" in message


def test_pin_of_another_cell_is_refused(tmp_path):
    print("ebufn_2's TE_B named on a mux2i_2 route fails and says whose pin it is")
    refused(write(tmp_path, drivers='["mux2i_2"]', input_pin='"TE_B"'), "mux2i_2 has no input pin 'TE_B'",
            "TE_B is an input of ebufn_2")
    refused(write(tmp_path, drivers='["inv_2", "mux2i_2"]', input_pin='"S"', when='"A0&!A1"'), "inv_2 has no input pin 'S'",
            "S is an input of mux2i_2")


def test_when_the_cell_does_not_have_is_refused_on_its_line(tmp_path):
    path = write(tmp_path, drivers='["mux2i_2"]', input_pin='"S"', when='"A0&A1"')
    line = path.read_text().splitlines().index('when = "A0&A1"') + 1
    message = refused(path, "no arc when 'A0&A1'", "A0&!A1", "!A0&A1")
    assert f"{path}:{line}: route 'second'" in message
    refused(write(tmp_path, drivers='["nand3_1"]', input_pin='"B"', when='"A&C"'), "has no when states")


def test_pin_with_several_states_needs_when(tmp_path):
    refused(write(tmp_path, drivers='["mux2i_2"]', input_pin='"S"'), "name one with when")


def test_arc_keys_need_drivers_and_a_pin(tmp_path):
    refused(write(tmp_path, input_pin='"A"'), "must name its drivers")
    refused(write(tmp_path, drivers='["mux2i_2"]', when='"A0&!A1"'), "when needs the input_pin")
    refused(write(tmp_path, drivers='["mux2i_2"]', input_pin="3"), "input_pin must be a pin name")
    refused(write(tmp_path, drivers='["mux2i_2"]', input_pin='"S"', when='""'), "when must be")


# Input transitions

def with_settings(tmp_path, text, file_name="routes.toml"):
    path = write(tmp_path, file_name)
    path.write_text(text + "\n" + path.read_text())
    return path


def test_input_transitions_are_read(tmp_path):
    path = with_settings(tmp_path, "[analysis]\ninput_transitions_ns = [0.1, 0.8, 1.5]\n")
    found = load_route_set(path)
    print(f"input transitions {found.input_transitions_ns} set at {found.transitions_where}")
    assert found.input_transitions_ns == (0.1, 0.8, 1.5)
    assert f"{path}:2:" in found.transitions_where
    assert len(found.routes) == 2


def test_file_without_settings_sets_no_transitions(tmp_path):
    assert load_route_set(write(tmp_path)).input_transitions_ns is None


def test_default_file_sets_the_default_transitions():
    assert load_route_set("nets/default.toml").input_transitions_ns == (0.06, 0.4)


def test_bad_input_transitions_are_refused(tmp_path):
    print("each bad input transition list names its line")
    for value, words in (("[]", "non-empty list"), ("0.4", "non-empty list"), ("[0.06, 0]", "must be positive"),
                         ("[-0.06]", "must be positive"), ("[0.06, 0.06]", "listed twice"),
                         ('["0.06"]', "must be a number"), ("[nan]", "must be finite")):
        path = with_settings(tmp_path, f"[analysis]\n# comment\ninput_transitions_ns = {value}\n")
        refused(path, f"{path}:3:", *words.split(" or "))


def test_unknown_analysis_key_is_refused(tmp_path):
    path = with_settings(tmp_path, "[analysis]\ninput_transitions_ns = [0.06]\ncorner = 'x'\n")
    refused(path, f"{path}:3:", "unknown key 'corner'")


def test_files_that_disagree_on_transitions_are_refused(tmp_path):
    with_settings(tmp_path, "[analysis]\ninput_transitions_ns = [0.06, 0.4]\n", "a.toml")
    path = with_settings(tmp_path, "[analysis]\ninput_transitions_ns = [0.06, 0.5]\n", "b.toml")
    path.write_text(path.read_text().replace('"first"', '"third"').replace('"second"', '"fourth"'))
    with pytest.raises(RouteError, match="differ from") as caught:
        load_route_set(tmp_path / "*.toml")
    assert "a.toml:2" in str(caught.value) and "b.toml:2" in str(caught.value)


# Files

def test_glob_matching_no_file_is_refused(tmp_path):
    with pytest.raises(RouteError, match="no route file matches"):
        load_routes(tmp_path / "*.nothing")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(RouteError, match=re.escape(str(tmp_path / "absent.toml"))):
        load_routes(tmp_path / "absent.toml")


def test_garbled_toml_names_file_and_line(tmp_path):
    path = tmp_path / "routes.toml"
    path.write_text(FIRST + "\n[[route]]\nname = \"second\nset = \"fit\"\n")
    message = refused(path, "not valid TOML")
    assert "line 10" in message


def test_file_without_routes_is_refused(tmp_path):
    path = tmp_path / "routes.toml"
    path.write_text("# no routes here\n")
    refused(path, "no [[route]] table")


def test_inline_route_tables_are_refused(tmp_path):
    path = tmp_path / "routes.toml"
    path.write_text('route = [{name = "a", set = "fit", layer = "met2", width_um = "min", '
                    "length_um = 10, load_ff = 0}]\n")
    refused(path, "[[route]] header")
