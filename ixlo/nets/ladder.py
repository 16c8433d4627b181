"""Route ladders."""

import math
from dataclasses import dataclass, field

from ixlo.kit import metal, resistance_scale
from ixlo.nets.routes import width

MAX_SEGMENT_UM = 20.0
MIN_SEGMENTS = 10
FAR = "far"


@dataclass
class Ladder:
    nodes: list[str]
    resistors: list[tuple[int, int, float]]
    grounded: list[float]
    sinks: dict[str, int]
    segments: list[float]
    name: str
    loads: dict[str, float] = field(default_factory=dict)
    corner: str | None = None


def wire_per_um(route, corner, layer=None):
    """Resistance (ohm/um) at the corner temperature and ground capacitance (F/um) on the route's layer, or on another
    layer of a drawn route."""
    name = layer or route.layer
    metal_layer = metal(name)
    drawn = width(route, name)
    resistance = metal_layer.sheet_res * resistance_scale(name, corner.temp) / drawn
    capacitance = metal_layer.area_cap * drawn + 2 * metal_layer.fringe_cap
    return resistance, capacitance


def total_resistance(route, corner):
    """Wire resistance end to end in ohm at the corner temperature, from the tech file."""
    return sum(wire_per_um(route, corner, layer)[0] * length for layer, length, _ in route.legs)


def total_capacitance(route, corner):
    """Wire capacitance from the tech file plus the far-end load in F."""
    return sum(wire_per_um(route, corner, layer)[1] * length for layer, length, _ in route.legs) + route.load_ff * 1e-15


def build_ladder(route, corner):
    """The tech-file ladder of a route: each straight run as a chain of pi sections, node 0 at the driver and the load
    at the far node."""
    nodes, resistors, grounded, segments = ["in"], [], [0.0], []
    for layer, length_um, _ in route.legs:
        resistance, capacitance = wire_per_um(route, corner, layer)

        # Cut the run into equal segments
        count = max(MIN_SEGMENTS, math.ceil(length_um / MAX_SEGMENT_UM))
        pieces = [length_um / count] * count

        # Place a pi section on each segment
        for length in pieces:
            start = len(nodes) - 1
            nodes.append(f"n{start + 1}")
            grounded.append(0.0)
            resistors.append((start, start + 1, resistance * length))
            grounded[start] += capacitance * length / 2
            grounded[start + 1] += capacitance * length / 2
            segments.append(length)
    nodes[-1] = FAR
    last = len(nodes) - 1

    # Add the sink load
    load = route.load_ff * 1e-15
    grounded[last] += load

    return Ladder(nodes=nodes, resistors=resistors, grounded=grounded, sinks={FAR: last},
                  segments=segments, name=route.name, loads={FAR: load}, corner=corner.name)

