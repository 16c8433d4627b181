"""Drawn route tests."""

import math
import re

import klayout.db as db
import pytest

from ixlo.kit import metal
from ixlo.kit.source import kit_path
from ixlo.nets import drawn
from ixlo.nets.drawn import (CUTS, METALS, DrawnError, check_drawing, draw_route, driver_output_farads, extract_route,
                             kit_stack, places, read_magic_route)
from ixlo.nets.magic_route import MagicRouteError
from ixlo.nets.routes import LAYERS, load_routes, route_from_table, width
from ixlo.paths import ROOT

CASES = ROOT / "tests" / "cases" / "drawn"
CASE = CASES / "case_m3_m2_600.spice"

# Magic's total resistance must lie this close to the hand value from the tech file
HAND_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def case_route():
    (route,) = load_routes(CASES / "routes.toml")
    return route


def refused(path, route, *words):
    """Read the netlist, expect a MagicRouteError naming the file, and return its message."""
    with pytest.raises(MagicRouteError) as caught:
        read_magic_route(path, route)
    message = str(caught.value)
    print(f"refused: {message}")
    assert str(path) in message
    for word in words:
        assert word in message
    return message


def line_of(text, card):
    """Line number of the card that starts with the given words."""
    return next(k for k, line in enumerate(text.splitlines(), start=1) if line.startswith(card))


# Route set

def test_drawn_route_set():
    routes = load_routes("nets/drawn.toml")
    print(f"{len(routes)} routes in nets/drawn.toml")
    assert 6 <= len(routes) <= 8
    assert {route.set for route in routes} == {"drawn"}

    # Check the layers, lengths, widths and loads
    for layer in LAYERS:
        alone = [route.name for route in routes if {leg[0] for leg in route.legs} == {layer}]
        print(f"{layer}: {', '.join(alone)}")
        assert len(alone) >= 2
    for route in routes:
        assert 500 <= route.length_um <= 3000, route.name
        assert 10 <= route.load_ff <= 100, route.name
        for layer, _, _ in route.legs:
            ratio = width(route, layer) / metal(layer).min_width
            assert math.isclose(ratio, 1) or math.isclose(ratio, 3), (route.name, layer, ratio)

    # Check the bend and the change of layer
    assert any(route.turn_at_um is not None for route in routes)
    assert any(route.via_at_um is not None for route in routes)


# Kit layers

def test_kit_layers_agree_with_klayout_map():
    print("the GDS layers read from Magic's tech file are the ones KLayout's layer map gives")
    kit = kit_stack()
    found = {}
    for line in kit_path("libs.tech", "klayout", "tech", "sky130A.map").read_text().splitlines():
        words = line.split()
        if len(words) == 4:
            found.setdefault((words[0], words[1]), (int(words[2]), int(words[3])))

    for name in (*METALS, *CUTS):
        purpose = "VIA,LEFPIN,PIN" if name in CUTS else next(key[1] for key in found
                                                            if key[0] == name and "NET" in key[1].split(","))
        print(f"{name}: {kit.shapes[name]} against {found[name, purpose]}")
        assert kit.shapes[name] == found[name, purpose]
    for name in METALS:
        label = next(value for key, value in found.items() if key[0] == "NAME" and key[1].startswith(f"{name}/LABEL"))
        assert kit.texts[name] == label
    assert kit.pins == found["li1", "LEFPIN,PIN"]


def test_pads_enclose_cuts():
    kit = kit_stack()
    print(f"cuts {kit.cut_sides} um, pads {kit.pad_sides} um, cuts {kit.cut_ohms} ohm")
    for k, cut in enumerate(CUTS):
        for layer in METALS[k:k + 2]:
            if layer != "li1":
                assert kit.pad_sides[layer] > kit.cut_sides[cut]
    for layer in LAYERS:
        assert kit.pad_sides[layer] >= metal(layer).min_width


# Drawing

def test_drawing_joins_pins_on_named_layers(tmp_path, case_route):
    gds = draw_route(case_route, tmp_path)
    print(f"drew {gds}; legs {case_route.legs}")
    check_drawing(gds, case_route)

    # Read the route's own shapes on each layer
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(case_route.name)
    kit = kit_stack()
    own = {name: db.Region(top.shapes(layout.layer(*kit.shapes[name]))).merged() for name in (*METALS, *CUTS)}

    # Find the longest shape on each route layer
    for layer, length, direction in case_route.legs:
        longest = max((polygon.bbox().to_dtype(layout.dbu) for polygon in own[layer].each()),
                      key=lambda box: max(box.width(), box.height()))
        span = longest.width() if direction == 0 else longest.height()
        print(f"{layer} leg of {length:g} um: longest {layer} shape spans {span:g} um")
        assert span >= length
    assert own["met4"].is_empty()


def test_drawing_without_a_cut_is_open(tmp_path, case_route):
    gds = draw_route(case_route, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    kit = kit_stack()
    top = layout.cell(case_route.name)

    # Leave out each cut of the route in turn
    count = 0
    for cut in CUTS:
        index = layout.layer(*kit.shapes[cut])
        for shape in list(top.shapes(index).each()):
            box = shape.dbbox()
            top.shapes(index).erase(shape)
            broken = tmp_path / f"without_{cut}_{count}.gds"
            layout.write(str(broken))
            with pytest.raises(DrawnError, match="is open") as caught:
                check_drawing(broken, case_route)
            print(f"without the {cut} at {box.center()}: {caught.value}")
            top.shapes(index).insert(box)
            count += 1
    assert count == sum(len(place.metals) - 1 for place in places(case_route))


def test_leg_on_another_layer_is_refused(tmp_path, case_route):
    gds = draw_route(case_route, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    kit = kit_stack()
    top = layout.cell(case_route.name)

    # Move the met2 leg to met4
    met2, met4 = layout.layer(*kit.shapes["met2"]), layout.layer(*kit.shapes["met4"])
    longest = max(top.shapes(met2).each(), key=lambda shape: shape.bbox().area())
    top.shapes(met4).insert(longest.dbbox())
    top.shapes(met2).erase(longest)
    layout.write(str(gds))
    with pytest.raises(DrawnError, match="not drawn on met2") as caught:
        check_drawing(gds, case_route)
    print(f"refused: {caught.value}")


def test_route_off_the_layout_grid_is_refused(tmp_path):
    table = {"name": "off_grid", "layer": "met2", "width_um": "min", "length_um": 500.002, "load_ff": 10}
    route = route_from_table(table, "off grid route", set_name="drawn")
    with pytest.raises(DrawnError, match="layout grid") as caught:
        draw_route(route, tmp_path)
    print(f"refused: {caught.value}")


# Reader

def test_reader_on_magic_case(case_route):
    magic = read_magic_route(CASE, case_route)
    for run in magic.runs:
        print(f"{run.name:6} {run.near:12} -> {run.far:12} {run.layer:5} {run.length_um:5g} um {run.ohms:9.4f} ohm")
    print(f"total {magic.total_ohms:.2f} ohm, {magic.total_farads * 1e15:.2f} fF on {len(magic.grounded)} nodes")

    # Check the path from the driver pin to the receiver pin
    assert [run.layer for run in magic.runs] == ["mcon", "via", "via2", "met3", "met3", "via2", "met2", "via", "mcon"]
    assert [run.length_um for run in magic.runs] == [0, 0, 0, 200, 200, 0, 200, 0, 0]
    assert magic.runs[0].near == magic.near == "near"
    assert magic.runs[-1].far == magic.far == "far"
    for before, after in zip(magic.runs, magic.runs[1:]):
        assert before.far == after.near

    # Check the values Magic wrote
    assert magic.runs[3].ohms == 31.3041 and magic.runs[6].ohms == 178.367
    assert math.isclose(magic.total_ohms, 275.3747, rel_tol=1e-9)
    chain = {magic.near} | {run.far for run in magic.runs}
    assert set(magic.grounded) <= chain
    assert all(farads > 0 for farads in magic.grounded.values())
    assert 45e-15 < magic.total_farads < 60e-15


def test_reader_keeps_magic_net_capacitance_once(case_route):
    """Magic's .ext of the same extraction gives node near 50266.4 aF to the substrate and 857.25 aF of coupling to
    the cells' nets; extresist's copies of the coupling on its resistor nodes are left out."""
    magic = read_magic_route(CASE, case_route, driver_farads=0.0)
    print(f"reader {magic.total_farads * 1e15:.5f} fF against the .ext's 51.12365 fF")
    assert math.isclose(magic.total_farads * 1e15, 50.2664 + 0.85725, abs_tol=1e-3)


def test_reader_takes_off_the_drivers_own_output_capacitance(case_route):
    print("the drawn driver's own output capacitance comes off node near, and a value past it fails")
    whole = read_magic_route(CASE, case_route, driver_farads=0.0)
    less = read_magic_route(CASE, case_route, driver_farads=1.16358e-15)
    assert math.isclose(whole.grounded["near"] - less.grounded["near"], 1.16358e-15, rel_tol=1e-9)
    assert {node: value for node, value in whole.grounded.items() if node != "near"} == \
        {node: value for node, value in less.grounded.items() if node != "near"}
    refused_value = whole.grounded["near"] * 1.0001
    with pytest.raises(MagicRouteError, match="driver's own output capacitance"):
        read_magic_route(CASE, case_route, driver_farads=refused_value)


def test_driver_output_capacitance_of_inv_2():
    """inv_2's extraction holds 1.164 fF on its output net Y (C cards from Y and its resistor nodes to other nets)."""
    value = driver_output_farads()
    print(f"inv_2 output net {value * 1e15:.5f} fF")
    assert 1.0e-15 < value < 1.3e-15


def test_cut_resistance_is_the_tech_file_contact(case_route):
    kit = kit_stack()
    for run in read_magic_route(CASE, case_route).runs:
        if run.layer in CUTS:
            print(f"{run.layer}: Magic {run.ohms} ohm, tech file {kit.cut_ohms[run.layer]} ohm")
            assert math.isclose(run.ohms, kit.cut_ohms[run.layer], rel_tol=1e-3)


def test_netlist_without_route_resistor_fails(tmp_path, case_route):
    text = CASE.read_text()
    kept = [line for line in text.splitlines() if not (line.startswith("R") and re.search(r"\b(near|far|joint)", line))]
    path = tmp_path / "no_resistor.spice"
    path.write_text("\n".join(kept) + "\n")
    refused(path, case_route, f":{line_of(text, '.subckt')}:", "no resistor on the route net")


def test_netlist_with_missing_via_fails(tmp_path, case_route):
    text = CASE.read_text()
    card = next(line for line in text.splitlines() if line.startswith("R") and "joint2_met2 joint2_met3" in line)
    path = tmp_path / "missing_via.spice"
    path.write_text(text.replace(card + "\n", ""))
    message = refused(path, case_route, "open path", "via2 between joint2_met3 and joint2_met2 is missing")
    assert re.search(rf"{re.escape(str(path))}:\d+: ", message)


def test_netlist_with_garbled_line_fails(tmp_path, case_route):
    text = CASE.read_text()
    card = next(line for line in text.splitlines() if " joint2_met2 far_met2 " in line)
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(card, card.replace("178.367", "178,367")))
    refused(path, case_route, f":{line_of(text, card)}:", "cannot read this line")


def test_netlist_with_second_path_fails(tmp_path, case_route):
    text = CASE.read_text()
    path = tmp_path / "second_path.spice"
    path.write_text(text.replace(".ends", "R99 near_met3 far_met2 10\n.ends"))
    refused(path, case_route, "second path")


def test_netlist_of_another_route_fails(tmp_path, case_route):
    other = next(route for route in load_routes("nets/drawn.toml") if route.name == "drawn_m2_m4_1500_min")
    refused(CASE, other, "expected one subcircuit drawn_m2_m4_1500_min_flat")


# Extraction

def test_magic_resistance_matches_hand_value(tmp_path, case_route):
    gds = draw_route(case_route, tmp_path)
    check_drawing(gds, case_route)
    magic = read_magic_route(extract_route(case_route, gds, tmp_path), case_route)

    # Work out the hand value: each leg's squares and every cut of the three via stacks
    kit = kit_stack()
    hand = sum(metal(layer).sheet_res * length / width(case_route, layer) for layer, length, _ in case_route.legs)
    cuts = ["mcon", "via", "via2", "via2", "via", "mcon"]
    hand += sum(kit.cut_ohms[cut] for cut in cuts)
    print(f"Magic {magic.total_ohms:.3f} ohm, hand {hand:.3f} ohm, ratio {magic.total_ohms / hand:.5f} "
          f"(tolerance {HAND_TOLERANCE:.0%})")
    assert abs(magic.total_ohms / hand - 1) < HAND_TOLERANCE

    # Compare the fresh extraction with the committed case
    case = read_magic_route(CASE, case_route)
    print(f"fresh {magic.total_farads * 1e15:.3f} fF, case {case.total_farads * 1e15:.3f} fF")
    assert [(run.layer, run.length_um) for run in magic.runs] == [(run.layer, run.length_um) for run in case.runs]
    for fresh, kept in zip(magic.runs, case.runs):
        assert math.isclose(fresh.ohms, kept.ohms, rel_tol=1e-4)
    assert math.isclose(magic.total_farads, case.total_farads, rel_tol=1e-3)


# Command

def test_command_refuses_a_file_without_drawn_routes(capsys):
    assert drawn.main(["--routes", "nets/default.toml"]) == 1
    message = capsys.readouterr().err.strip()
    print(f"refused: {message}")
    assert "nets/default.toml: no route of the set 'drawn'" in message


def test_command_refuses_an_unknown_route(capsys):
    assert drawn.main(["--route", "nokit_route"]) == 1
    message = capsys.readouterr().err.strip()
    print(f"refused: {message}")
    assert "no drawn route nokit_route" in message



def test_committed_route_resistance_at_both_corners(case_route):
    """Magic's totals per layer of the committed case, times the scales written out below from the kit's tc1 and tc2
    about 30 C, against the split ladder's total at each corner."""
    from ixlo.corners import corner
    from ixlo.nets.split import split_route

    magic = read_magic_route(CASE, case_route, driver_farads=0.0)
    by_layer = {}
    for run in magic.runs:
        by_layer[run.layer] = by_layer.get(run.layer, 0.0) + run.ohms
    assert by_layer == pytest.approx({"met3": 62.5847, "met2": 178.367, "mcon": 18.601, "via": 9.001, "via2": 6.821})

    # Scales 1 + tc1*dT + tc2*dT^2 with dT = +70 and -70
    scales = {"ss_100C_1v60": {"met3": 1.23588789, "met2": 1.21770672, "mcon": 1.0486024, "via": 1.07473753,
                               "via2": 1.115395},
              "ss_n40C_1v60": {"met3": 0.75652789, "met2": 0.77516672, "mcon": 0.8992224, "via": 0.92339753,
                               "via2": 0.784155}}
    for name, scale in scales.items():
        hand = sum(ohms * scale[layer] for layer, ohms in by_layer.items())
        ladder = split_route(magic, case_route, corner(name))
        total = sum(ohms for *_, ohms in ladder.resistors)
        print(f"{case_route.name} at {name}: split {total:.4f} ohm, hand {hand:.4f} ohm, Magic at 30 C "
              f"{magic.total_ohms:.4f} ohm")
        assert math.isclose(total, hand, rel_tol=1e-7)
