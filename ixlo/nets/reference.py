"""Reference route ladders for ngspice."""

import math
import re

from ixlo.kit import metal, resistance_scale
from ixlo.nets.routes import width

MAX_SEGMENT_UM = 5.0
PREFIX_PATTERN = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")


def write_reference(route, corner, prefix):
    """R and C cards of the route in pi sections of at most 5 um, from {prefix}_in to {prefix}_out."""
    if not PREFIX_PATTERN.match(prefix):
        raise ValueError(f"reference prefix {prefix!r} must be letters, digits and underscores, starting with a letter")

    # Read the wire from the kit
    layer = metal(route.layer)
    drawn = width(route)
    ohm_per_um = layer.sheet_res * resistance_scale(route.layer, corner.temp) / drawn
    farad_per_um = layer.area_cap * drawn + 2 * layer.fringe_cap

    # Size the sections
    count = max(1, math.ceil(route.length_um / MAX_SEGMENT_UM))
    step = route.length_um / count
    section_r = ohm_per_um * step
    section_c = farad_per_um * step

    # Name the nodes
    nodes = [f"{prefix}_in"] + [f"{prefix}_n{k}" for k in range(1, count)] + [f"{prefix}_out"]

    cards = [f"* reference ladder {route.name} at {corner.name}: {count} sections of {step:.6g} um"]

    # Write the series resistors
    for k in range(count):
        cards.append(f"R{prefix}_{k + 1} {nodes[k]} {nodes[k + 1]} {section_r:.12g}")

    # Write the node capacitances
    for k, node in enumerate(nodes):
        share = section_c / 2 if k in (0, count) else section_c
        cards.append(f"C{prefix}_{k} {node} 0 {share:.12g}")

    # Write the far-end load
    cards.append(f"C{prefix}_load {prefix}_out 0 {route.load_ff * 1e-15:.12g}")

    return "\n".join(cards) + "\n"
