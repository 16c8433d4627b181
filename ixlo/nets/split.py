"""Drawn route splitter."""

import math
from collections import defaultdict

from ixlo.kit import METAL_LAYERS, metal, resistance_scale
from ixlo.kit.models import CUT_MODELS, cut_scale
from ixlo.nets.ladder import FAR, MAX_SEGMENT_UM, MIN_SEGMENTS, Ladder
from ixlo.nets.magic_route import MagicRouteError
from ixlo.nets.routes import width

# A run's length in Magic's netlist may differ from its leg's by the via pads and wire ends at either end, so each
# run may be this much longer or shorter than the drawing.
LENGTH_SLACK_UM = 2.0

TOTAL_TOLERANCE = 1e-9


class SplitError(MagicRouteError):
    """A Magic netlist of a drawn route that cannot be split against its route description."""


def split_route(magic_route, route, corner):
    """Magic's netlist of a drawn route as a ladder of pi sections at the corner, node 0 at the driver pin and the
    route's load at the far node."""
    where = f"route {route.name!r} ({magic_route.source})"
    check_record(magic_route, route, where)
    check_legs(magic_route.runs, route, where)

    # Estimate each run's share of the capacitance from the tech file
    estimates = []
    for run in magic_route.runs:
        if run.layer in CUT_MODELS:
            estimates.append(0.0)
            continue
        kit = metal(run.layer)
        estimates.append((kit.area_cap * width(route, run.layer) + 2 * kit.fringe_cap) * run.length_um)
    total_farads = magic_route.total_farads
    total_estimate = math.fsum(estimates)

    # Split each metal run into pi sections; keep each cut as one resistor
    nodes, grounded, resistors, segments, layers = ["in"], [0.0], [], [], []
    for run, estimate in zip(magic_route.runs, estimates):
        if run.layer in CUT_MODELS:
            pieces, run_farads = [0.0], 0.0
        else:
            count = max(MIN_SEGMENTS, math.ceil(run.length_um / MAX_SEGMENT_UM))
            pieces = [run.length_um / count] * count
            run_farads = total_farads * estimate / total_estimate
        for length in pieces:
            start = len(nodes) - 1
            nodes.append(f"n{start + 1}")
            grounded.append(0.0)
            resistors.append((start, start + 1, run.ohms / len(pieces)))
            grounded[start] += run_farads / len(pieces) / 2
            grounded[start + 1] += run_farads / len(pieces) / 2
            segments.append(length)
            layers.append(run.layer)
    nodes[-1] = FAR
    last = len(nodes) - 1

    # Check the totals against Magic's before scaling
    split_ohms = math.fsum(ohm for *_, ohm in resistors)
    split_farads = math.fsum(grounded)
    if not math.isclose(split_ohms, magic_route.total_ohms, rel_tol=TOTAL_TOLERANCE, abs_tol=0.0):
        raise SplitError(f"{where}: split holds {split_ohms!r} ohm, Magic's netlist {magic_route.total_ohms!r} ohm")
    if not math.isclose(split_farads, total_farads, rel_tol=TOTAL_TOLERANCE, abs_tol=0.0):
        raise SplitError(f"{where}: split holds {split_farads!r} F, Magic's netlist {total_farads!r} F")

    # Scale each resistor to the corner temperature with its own layer's or cut's tc1 and tc2
    scales = {}
    for layer in set(layers):
        scales[layer] = cut_scale(layer, corner.temp) if layer in CUT_MODELS else resistance_scale(layer, corner.temp)
    resistors = [(a, b, ohm * scales[layer]) for (a, b, ohm), layer in zip(resistors, layers)]

    # Add the sink load
    load = route.load_ff * 1e-15
    grounded[last] += load

    return Ladder(nodes=nodes, resistors=resistors, grounded=grounded, sinks={FAR: last},
                  segments=segments, name=route.name, loads={FAR: load}, corner=corner.name)


def check_record(magic_route, route, where):
    """Refuse a record that is not one chain of positive resistors from near to far with positive capacitances."""
    if magic_route.route != route.name:
        raise SplitError(f"{where}: Magic's netlist is of route {magic_route.route!r}")
    runs = magic_route.runs
    if not runs:
        raise SplitError(f"{where}: Magic's netlist holds no resistor on the route net")

    # Check each run
    for run in runs:
        label = f"{where}: resistor {run.name}"
        if run.layer not in METAL_LAYERS and run.layer not in CUT_MODELS:
            raise SplitError(f"{label} is on layer {run.layer!r}, which has no temperature coefficient in Ixlo; "
                             f"known layers are {', '.join((*METAL_LAYERS, *CUT_MODELS))}")
        if not (math.isfinite(run.ohms) and run.ohms > 0):
            raise SplitError(f"{label} has {run.ohms!r} ohm; every resistor must be positive")
        if not math.isfinite(run.length_um):
            raise SplitError(f"{label} has length {run.length_um!r} um")
        if run.layer in CUT_MODELS and run.length_um != 0:
            raise SplitError(f"{label} is a {run.layer} cut of length {run.length_um:g} um; a cut has length 0")
        if run.layer in METAL_LAYERS and run.length_um <= 0:
            raise SplitError(f"{label} is a {run.layer} run of length {run.length_um:g} um; it must be positive")

    # Follow the chain from near to far
    if runs[0].near != magic_route.near:
        raise SplitError(f"{where}: the first resistor {runs[0].name} starts at {runs[0].near!r}, "
                         f"not at the driver pin {magic_route.near!r}")
    for before, after in zip(runs, runs[1:]):
        if before.far != after.near:
            raise SplitError(f"{where}: resistor {after.name} starts at {after.near!r}, "
                             f"not where {before.name} ends ({before.far!r})")
    if runs[-1].far != magic_route.far:
        raise SplitError(f"{where}: the last resistor {runs[-1].name} ends at {runs[-1].far!r}, "
                         f"not at the receiver pin {magic_route.far!r}")
    chain = [runs[0].near] + [run.far for run in runs]
    if len(set(chain)) != len(chain):
        raise SplitError(f"{where}: the resistors pass a node twice ({' '.join(chain)})")

    # Check the capacitances
    if not magic_route.grounded:
        raise SplitError(f"{where}: Magic's netlist holds no capacitance on the route net")
    for node, farads in magic_route.grounded.items():
        if node not in chain:
            raise SplitError(f"{where}: capacitance on node {node!r}, which is not on the route's resistors")
        if not (math.isfinite(farads) and farads > 0):
            raise SplitError(f"{where}: capacitance on node {node!r} is {farads!r} F; it must be positive")


def check_legs(runs, route, where):
    """Refuse metal runs that do not follow the route's legs: the same layers in the same order, no run longer than
    the longest leg on its layer, and each layer's metal as long as its legs."""
    legs = route.legs

    # Compare the order of layers
    drawn = [layer for k, (layer, _, _) in enumerate(legs) if k == 0 or legs[k - 1][0] != layer]
    metals = [run.layer for run in runs if run.layer in METAL_LAYERS]
    found = [layer for k, layer in enumerate(metals) if k == 0 or metals[k - 1] != layer]
    if found != drawn:
        raise SplitError(f"{where}: Magic's metal runs go {' '.join(found) or 'nowhere'}, "
                         f"the route's legs go {' '.join(drawn)}")

    # Compare the lengths on each layer
    longest, drawn_length = defaultdict(float), defaultdict(float)
    run_length, run_count = defaultdict(float), defaultdict(int)
    for layer, length, _ in legs:
        longest[layer] = max(longest[layer], length)
        drawn_length[layer] += length
    for run in runs:
        if run.layer not in METAL_LAYERS:
            continue
        if run.length_um > longest[run.layer] + LENGTH_SLACK_UM:
            raise SplitError(f"{where}: resistor {run.name} is a {run.length_um:g} um {run.layer} run, longer than "
                             f"any {run.layer} leg of the route ({longest[run.layer]:g} um)")
        run_length[run.layer] += run.length_um
        run_count[run.layer] += 1
    for layer, length in drawn_length.items():
        if abs(run_length[layer] - length) > LENGTH_SLACK_UM * run_count[layer]:
            raise SplitError(f"{where}: Magic's {layer} runs add up to {run_length[layer]:g} um, "
                             f"the route's {layer} legs to {length:g} um")
