"""Reference route ladders for ngspice."""

import math
import re

from ixlo.kit import METAL_LAYERS, metal, metal_tc, resistance_scale
from ixlo.kit.models import CUT_MODELS, cut_tc
from ixlo.nets.magic_route import MagicRouteError
from ixlo.nets.routes import width

# Sections of a tech-file route's reference. Halving 50 um sections moved no measure of the delay bench by more than
# 0.025 ps, while halving 100 um ones moved buf_8's driver slew by 0.099 ps, against a bound of 0.1 ps.
MAX_SEGMENT_UM = 50.0

# Sections of a drawn route's reference, the split's own length. Halving them moved no measure of the delay bench by
# more than 0.003 ps.
DRAWN_SECTION_UM = 20.0
DRAWN_MIN_SECTIONS = 10
PREFIX_PATTERN = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")


def check_sections(section_um, min_sections=1):
    """Refuse a section length that is not a positive number of um, or a section floor that is not a positive count."""
    if isinstance(section_um, bool) or not isinstance(section_um, (int, float)) \
            or not (math.isfinite(section_um) and section_um > 0):
        raise ValueError(f"reference section length {section_um!r} um must be a positive number")
    if isinstance(min_sections, bool) or not isinstance(min_sections, int) or min_sections < 1:
        raise ValueError(f"reference section floor {min_sections!r} must be a whole number of at least 1")


def write_reference(route, corner, prefix, section_um=MAX_SEGMENT_UM):
    """R and C cards of the route in pi sections of at most section_um (MAX_SEGMENT_UM unless given), from
    {prefix}_in to {prefix}_out."""
    if not PREFIX_PATTERN.match(prefix):
        raise ValueError(f"reference prefix {prefix!r} must be letters, digits and underscores, starting with a letter")
    check_sections(section_um)

    # Read the wire from the kit
    layer = metal(route.layer)
    drawn = width(route)
    ohm_per_um = layer.sheet_res * resistance_scale(route.layer, corner.temp) / drawn
    farad_per_um = layer.area_cap * drawn + 2 * layer.fringe_cap

    # Size the sections
    count = max(1, math.ceil(route.length_um / section_um))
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


def write_magic_reference(magic_route, route, corner, prefix, section_um=DRAWN_SECTION_UM,
                          min_sections=DRAWN_MIN_SECTIONS):
    """R and C cards of Magic's netlist of a drawn route in sections of at most section_um, at least min_sections to a
    metal run (DRAWN_SECTION_UM and DRAWN_MIN_SECTIONS unless given), from {prefix}_in to {prefix}_out, with the
    route's load at {prefix}_out.

    Magic gives one resistor for each straight run and each cut, and lumps the net's capacitance on the driver pin
    node, which no wire has. Each run is therefore cut into sections with its resistance spread by length, and the
    net's whole capacitance is spread over the metal runs by each run's tech-file capacitance and evenly along a run,
    as pi halves of each section. Each cut stays one resistor. Every resistor is written at Magic's nominal value with
    its layer's or cut's tc1 and tc2 in a resistor .model, so that ngspice scales it to the deck's temperature; the
    deck must set .temp to the corner's temperature.
    """
    if not PREFIX_PATTERN.match(prefix):
        raise ValueError(f"reference prefix {prefix!r} must be letters, digits and underscores, starting with a letter")
    check_sections(section_um, min_sections)
    where = f"route {route.name!r} ({magic_route.source})"
    if magic_route.route != route.name:
        raise MagicRouteError(f"{where}: Magic's netlist is of route {magic_route.route!r}")
    runs = magic_route.runs
    if not runs:
        raise MagicRouteError(f"{where}: Magic's netlist holds no resistor on the route net")
    chain = [magic_route.near] + [run.far for run in runs]
    if runs[0].near != magic_route.near or runs[-1].far != magic_route.far or len(set(chain)) != len(chain) \
            or any(before.far != after.near for before, after in zip(runs, runs[1:])):
        raise MagicRouteError(f"{where}: the resistors do not run once from {magic_route.near!r} to {magic_route.far!r}")
    stray = set(magic_route.grounded) - set(chain)
    if stray:
        raise MagicRouteError(f"{where}: capacitance on nodes {', '.join(sorted(stray))}, which are not on the route's "
                              "resistors")
    farads = sum(magic_route.grounded.values())
    if not (math.isfinite(farads) and farads > 0):
        raise MagicRouteError(f"{where}: the route net's capacitance is {farads!r} F")

    # Weigh each metal run by its tech-file capacitance
    weights = []
    for run in runs:
        if not (math.isfinite(run.ohms) and run.ohms > 0):
            raise MagicRouteError(f"{where}: resistor {run.name} has {run.ohms!r} ohm")
        if run.layer in METAL_LAYERS:
            layer = metal(run.layer)
            weights.append((layer.area_cap * width(route, run.layer) + 2 * layer.fringe_cap) * run.length_um)
        elif run.layer in CUT_MODELS:
            weights.append(0.0)
        else:
            raise MagicRouteError(f"{where}: resistor {run.name} is on layer {run.layer!r}, which has no temperature "
                                  "coefficient in Ixlo")
    total_weight = sum(weights)

    cards = [f"* Magic reference {route.name} at {corner.name} from {magic_route.source}: {len(runs)} resistors in "
             f"sections of at most {section_um:g} um, scaled by ngspice to .temp {corner.temp:g}"]

    # Write one resistor model per layer. ngspice takes a resistor .model's tnom, not the kit's tref, as the
    # temperature of the nominal value.
    models = {}
    for run in runs:
        if run.layer not in models:
            tc1, tc2, tref = metal_tc(run.layer) if run.layer in METAL_LAYERS else cut_tc(run.layer)
            models[run.layer] = f"{prefix}_{run.layer}"
            cards.append(f".model {models[run.layer]} r tc1={tc1!r} tc2={tc2!r} tnom={tref!r}")

    # Write the sections of every run
    node, count = f"{prefix}_in", 0
    grounded = {node: 0.0}
    for k, (run, weight) in enumerate(zip(runs, weights)):
        pieces = 1
        if run.layer in METAL_LAYERS:
            pieces = max(min_sections, math.ceil(run.length_um / section_um))
        section_farads = farads * weight / total_weight / pieces
        for piece in range(pieces):
            last = k == len(runs) - 1 and piece == pieces - 1
            after = f"{prefix}_out" if last else f"{prefix}_n{count + 1}"
            count += 1
            cards.append(f"R{prefix}_{count} {node} {after} {models[run.layer]} r={run.ohms / pieces!r}")
            grounded[node] += section_farads / 2
            grounded[after] = section_farads / 2
            node = after

    # Write the node capacitances and the far-end load
    for k, (name, value) in enumerate(grounded.items()):
        if value > 0:
            cards.append(f"C{prefix}_{k} {name} 0 {value!r}")
    cards.append(f"C{prefix}_load {prefix}_out 0 {route.load_ff * 1e-15:.12g}")

    return "\n".join(cards) + "\n"
