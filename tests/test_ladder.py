"""Ladder builder against the hand formula."""

import math

from ixlo.corners import CORNERS
from ixlo.kit import metal, resistance_scale
from ixlo.nets.ladder import build_ladder
from ixlo.nets.routes import load_routes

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
