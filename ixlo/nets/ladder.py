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


def wire_per_um(route, corner):
    """Resistance (ohm/um) at the corner temperature and ground capacitance (F/um)."""
    layer = metal(route.layer)
    drawn = width(route)
    resistance = layer.sheet_res * resistance_scale(route.layer, corner.temp) / drawn
    capacitance = layer.area_cap * drawn + 2 * layer.fringe_cap
    return resistance, capacitance


def total_resistance(route, corner):
    """Wire resistance end to end in ohm at the corner temperature."""
    resistance, _ = wire_per_um(route, corner)
    return resistance * route.length_um


def total_capacitance(route, corner):
    """Wire capacitance plus the far-end load in F."""
    _, capacitance = wire_per_um(route, corner)
    return capacitance * route.length_um + route.load_ff * 1e-15


def build_ladder(route, corner):
    """The route as a chain of pi sections, node 0 at the driver and the load at the far node."""
    resistance, capacitance = wire_per_um(route, corner)

    # Cut the route into equal segments
    count = max(MIN_SEGMENTS, math.ceil(route.length_um / MAX_SEGMENT_UM))
    segments = [route.length_um / count] * count

    # Place a pi section on each segment
    nodes = ["in"] + [f"n{k}" for k in range(1, count)] + [FAR]
    grounded = [0.0] * (count + 1)
    resistors = []
    for k, length in enumerate(segments):
        resistors.append((k, k + 1, resistance * length))
        grounded[k] += capacitance * length / 2
        grounded[k + 1] += capacitance * length / 2

    # Add the sink load
    load = route.load_ff * 1e-15
    grounded[count] += load

    return Ladder(nodes=nodes, resistors=resistors, grounded=grounded, sinks={FAR: count},
                  segments=segments, name=route.name, loads={FAR: load}, corner=corner.name)
