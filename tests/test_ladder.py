"""Ladder builder against the hand formula."""

import math

from ixlo.corners import CORNERS
from ixlo.kit import metal, resistance_scale
from ixlo.nets.ladder import build_ladder, total_capacitance, total_resistance
from ixlo.nets.routes import load_routes, route_from_table

ROUTE = """\
[[route]]
name = "hand_m3_200"
set = "fit"
layer = "met3"
width_um = "min"
length_um = 200
load_ff = 0
"""


def test_ten_segment_route_matches_hand_formula(tmp_path):
    path = tmp_path / "hand.toml"
    path.write_text(ROUTE)
    (route,) = load_routes(path)
    kit = metal("met3")
    drawn = kit.min_width

    for corner in CORNERS.values():
        print(f"met3 200 um at {corner.name}")
        ladder = build_ladder(route, corner)

        # Work out the hand formula
        scale = resistance_scale("met3", corner.temp)
        resistance = kit.sheet_res * scale * 200 / drawn
        capacitance = (kit.area_cap * drawn + 2 * kit.fringe_cap) * 200

        # Compare the ladder's own elements
        assert len(ladder.segments) == 10
        assert len(ladder.resistors) == 10
        assert len(ladder.grounded) == len(ladder.nodes) == 11
        for k, length in enumerate(ladder.segments):
            assert math.isclose(length, 200 / 10, rel_tol=1e-6), f"segment {k} is {length} um, differs from the hand formula"
        total_r = sum(ohm for _, _, ohm in ladder.resistors)
        assert math.isclose(total_r, resistance, rel_tol=1e-6), f"total R {total_r} ohm differs from the hand formula"
        total_c = sum(ladder.grounded)
        assert math.isclose(total_c, capacitance, rel_tol=1e-6), f"total C {total_c} F differs from the hand formula"
        assert ladder.sinks == {"far": 10}


def test_two_layer_drawn_route_matches_hand_formula():
    print("met3 100 um then met4 200 um through a via, with a turn: tech-file ladder against the hand formula")
    route = route_from_table(dict(name="hand_m3_m4", set="drawn", layer="met3", width_um="min", length_um=300,
                                  load_ff=20, turn_at_um=50, via_at_um=100, via_layer="met4"), "hand")
    assert route.legs == (("met3", 50.0, 0), ("met3", 50.0, 1), ("met4", 200.0, 1))
    for corner in CORNERS.values():
        ladder = build_ladder(route, corner)

        # Each run gets its own ten or more segments
        assert len(ladder.segments) == 10 + 10 + 10
        assert ladder.sinks == {"far": 30}

        # Add up the hand values per layer
        met3, met4 = metal("met3"), metal("met4")
        resistance = (met3.sheet_res * resistance_scale("met3", corner.temp) * 100 / met3.min_width
                      + met4.sheet_res * resistance_scale("met4", corner.temp) * 200 / met4.min_width)
        capacitance = ((met3.area_cap * met3.min_width + 2 * met3.fringe_cap) * 100
                       + (met4.area_cap * met4.min_width + 2 * met4.fringe_cap) * 200 + 20e-15)
        assert math.isclose(sum(r for _, _, r in ladder.resistors), resistance, rel_tol=1e-12)
        assert math.isclose(sum(ladder.grounded), capacitance, rel_tol=1e-12)
        assert math.isclose(total_resistance(route, corner), resistance, rel_tol=1e-12)
        assert math.isclose(total_capacitance(route, corner), capacitance, rel_tol=1e-12)
