"""Drawn routes."""

import argparse
import functools
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ixlo.cells.extract import full_name, netlist_path
from ixlo.kit import KitError, metal
from ixlo.kit.source import checked, kit_path, number
from ixlo.kit.tech import (CENTIMICRON_UM, CIF_UNITS_UM, DEFAULT_STYLE, DRC_STYLE, lambda_um, single, style_body,
                           tech_file, type_list)
from ixlo.nets.magic_route import MagicRoute, MagicRouteError, Run
from ixlo.nets.routes import DRAWN, LAYERS, RouteError, load_routes, width
from ixlo.paths import BUILD, pdk_root

# Cells at both ends. The route's own netlist starts at the driver's output pin, so one driver serves every route.
DRIVER = "inv_2"
DRIVER_PIN = "Y"
RECEIVER = "inv_1"
RECEIVER_PIN = "A"

STYLE = DEFAULT_STYLE
FOLDER = BUILD / "drawn"
DEFAULT_ROUTES = "nets/drawn.toml"
SCRIPT = Path(__file__).with_name("drawn.tcl")

# Layer stack from the pins up; CUTS[k] joins METALS[k] to METALS[k + 1]
METALS = ("li1", "met1", "met2", "met3", "met4")
CUTS = ("mcon", "via", "via2", "via3")

# Names of each layer in the tech file: the layer of the GDS output style, the text layer, and the DRC type
GDS_STYLE = "gdsii"
GDS_LAYERS = {"li1": "LI", "met1": "MET1", "met2": "MET2", "met3": "MET3", "met4": "MET4",
              "mcon": "MCON", "via": "VIA1", "via2": "VIA2", "via3": "VIA3"}
GDS_TEXTS = {"li1": "LITXT", "met1": "MET1TXT", "met2": "MET2TXT", "met3": "MET3TXT", "met4": "MET4TXT"}
GDS_PINS = "LIPIN"
DRC_TYPES = {"li1": "li", "met1": "m1", "met2": "m2", "met3": "m3", "met4": "m4",
             "mcon": "mcon", "via": "v1", "via2": "v2", "via3": "v3"}
CONTACT_TYPES = {"mcon": "mcon", "via": "m2c", "via2": "m3c", "via3": "via3"}

# Labels of the route net: the pins (near, far) on li1 and each metal of a via stack or joint (near_met2, joint1_met3)
LABEL = re.compile(r"(near|far|joint([1-9][0-9]*))(?:_(met[1-4]))?\Z")
LABEL_PATTERN = r"^(near|far|joint[1-9][0-9]*)(_met[1-4])?$"
NEAR, FAR = "near", "far"

SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?\Z", re.IGNORECASE)
SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class DrawnError(RuntimeError):
    """A drawn route that cannot be drawn, checked or extracted."""


@dataclass(frozen=True)
class Stack:
    """The kit's facts for drawing: GDS (layer, datatype) of each layer and cut, of each text layer and of the li1
    pins, the layout grid, cut sizes and pad sides in um, and each cut's resistance in ohm in the extraction style."""

    shapes: dict
    texts: dict
    pins: tuple
    grid_um: float
    cut_sides: dict
    pad_sides: dict
    cut_ohms: dict


@dataclass(frozen=True)
class Place:
    """A via stack or joint along the route: its name, its distance from the driver pin in um, its point in um and
    its metals from the lowest up."""

    name: str
    at_um: float
    point: tuple
    metals: tuple


# Kit facts

def kit_stack(path=None):
    """The kit's layers, cut sizes, pads and cut resistances, read from the Magic tech file."""
    path = tech_file() if path is None else path
    status = checked(path)
    return _kit_stack(str(path), status.st_mtime_ns, status.st_size)


@functools.lru_cache(maxsize=4)
def _kit_stack(path, mtime_ns, size):
    layers, grid = _gds_layers(path)

    # Read the GDS numbers
    def gds(name):
        if name not in layers or "calma" not in layers[name]:
            raise KitError(f"{path}: cifoutput style {GDS_STYLE} has no calma line for layer {name}")
        return layers[name]["calma"]

    shapes = {layer: gds(name) for layer, name in GDS_LAYERS.items()}
    texts = {layer: gds(name) for layer, name in GDS_TEXTS.items()}

    # Read each cut's size and the border Magic keeps round it
    cut_sides, borders = {}, {}
    for cut in CUTS:
        squares = layers[GDS_LAYERS[cut]].get("squares")
        if squares is None:
            raise KitError(f"{path}: cifoutput style {GDS_STYLE} gives layer {GDS_LAYERS[cut]} no squares line")
        borders[cut], cut_sides[cut] = squares[0], squares[1]

    # Size each metal's pad to enclose the cuts above and below it, at the metal's minimum width and area. A pad side
    # is a whole number of double grid steps, so that a pad centred on a grid point has its edges on the grid.
    rules = _drc_rules(path)
    pad_sides = {}
    for k, layer in enumerate(METALS[1:], start=1):
        sides = [rules["width"][layer], math.sqrt(rules["area"][layer])]
        for cut in CUTS[k - 1:k + 1]:
            sides.append(cut_sides[cut] + 2 * (borders[cut] + rules["surround"][cut, layer]))
        pad_sides[layer] = round(math.ceil(max(sides) / (2 * grid) - 1e-6) * 2 * grid, 9)

    # Read the cut resistances of the extraction style
    cut_ohms = {}
    body = style_body(path, "extract", STYLE)
    for cut, magic_type in CONTACT_TYPES.items():
        found = [(line, number(tokens[2], path, line) * 1e-3) for line, tokens in body
                 if tokens[0] == "contact" and len(tokens) >= 3 and magic_type in type_list(tokens[1])]
        cut_ohms[cut] = single(found, path, f"contact line for {magic_type} in extract style {STYLE}")

    return Stack(shapes=shapes, texts=texts, pins=gds(GDS_PINS), grid_um=grid, cut_sides=cut_sides,
                 pad_sides=pad_sides, cut_ohms=cut_ohms)


def _gds_layers(path):
    """Calma numbers and squares (border, size, spacing in um) of each layer of the GDS output style, and the style's
    grid in um."""
    layers, current, unit, grids = {}, None, CENTIMICRON_UM, []
    for line, tokens in style_body(path, "cifoutput", GDS_STYLE):
        key = tokens[0]
        if key == "scalefactor" and tokens[-1] in CIF_UNITS_UM:
            unit = CIF_UNITS_UM[tokens[-1]]
        elif key == "gridlimit" and len(tokens) == 2:
            grids.append((line, number(tokens[1], path, line) * unit))
        elif key == "layer" and len(tokens) >= 2:
            current = layers.setdefault(tokens[1], {})
        elif key == "calma" and current is not None:
            if len(tokens) != 3:
                raise KitError(f"{path}:{line}: unparsed calma line {' '.join(tokens)!r}")
            current["calma"] = (int(number(tokens[1], path, line)), int(number(tokens[2], path, line)))
        elif key in ("squares", "squares-grid") and current is not None:
            if len(tokens) < 3:
                raise KitError(f"{path}:{line}: unparsed squares line {' '.join(tokens)!r}")
            current["squares"] = tuple(number(token, path, line) * unit for token in tokens[1:4])
    return layers, single(grids, path, f"gridlimit in cifoutput style {GDS_STYLE}")


def _drc_rules(path):
    """Minimum width and area of each metal and the surround of each cut by the metals it joins, in um."""
    body = style_body(path, "drc", DRC_STYLE)
    scales = [(line, number(tokens[1], path, line)) for line, tokens in body if tokens[0] == "scalefactor"]
    cif_styles = [(line, tokens[1]) for line, tokens in body if tokens[0] == "cifstyle"]
    unit = lambda_um(path, single(cif_styles, path, f"cifstyle in drc style {DRC_STYLE}")) / \
        single(scales, path, f"scalefactor in drc style {DRC_STYLE}")

    # Read the widths and areas of the first type of a rule, such as *m1 or allm2
    rules = {"width": {}, "area": {}, "surround": {}}
    for layer in METALS[1:]:
        names = {f"*{DRC_TYPES[layer]}", f"all{DRC_TYPES[layer]}"}
        for key, power in (("width", 1), ("area", 2)):
            found = [(line, number(tokens[2], path, line) * unit ** power) for line, tokens in body
                     if tokens[0] == key and len(tokens) >= 3 and type_list(tokens[1])[0] in names]
            rules[key][layer] = single(found, path, f"{key} rule for {layer} in drc style {DRC_STYLE}")

    # Read the surround of each cut on each metal it joins; none means the metal may end at the cut
    for k, cut in enumerate(CUTS):
        for layer in METALS[k:k + 2]:
            name = f"{DRC_TYPES[cut]}/{DRC_TYPES[layer]}"
            found = [number(tokens[3], path, line) * unit for line, tokens in body
                     if tokens[0] == "surround" and len(tokens) >= 4 and name in tokens[1].split(",")]
            rules["surround"][cut, layer] = max(found, default=0.0)
    return rules


def cell_library():
    path = kit_path("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
    if not path.is_file():
        raise KitError(f"{path}: kit file not found")
    return path


# Route geometry

def metals_between(lower, upper):
    """The metals from one layer to another, both included, from the lower up."""
    first, last = sorted((METALS.index(lower), METALS.index(upper)))
    return METALS[first:last + 1]


def places(route, origin=(0.0, 0.0)):
    """The via stacks and joints of a route from the driver pin at origin to the receiver pin."""
    legs = route.legs
    found = [Place(NEAR, 0.0, origin, metals_between("li1", legs[0][0]))]
    x, y = origin
    at = 0.0
    for k, (layer, length, direction) in enumerate(legs):
        x, y = (x + length, y) if direction == 0 else (x, y + length)
        at += length
        if k + 1 < len(legs):
            found.append(Place(f"joint{k + 1}", at, (x, y), metals_between(layer, legs[k + 1][0])))
    found.append(Place(FAR, route.length_um, (x, y), metals_between("li1", legs[-1][0])))
    return found


def node_label(place, layer):
    """The label, and Magic's node name, of a route node: the pin itself on li1, otherwise place_layer."""
    return place if layer == "li1" else f"{place}_{layer}"


def chain_nodes(route):
    """The labelled nodes of the route net in order from the driver pin to the receiver pin."""
    legs = route.legs
    nodes = []
    for place in places(route):
        metals = list(place.metals)

        # Climb at the driver, descend at the receiver, and cross a joint from the leg before to the leg after
        if place.name == FAR:
            metals.reverse()
        elif place.name != NEAR:
            before = legs[int(place.name.removeprefix("joint")) - 1][0]
            if metals[0] != before:
                metals.reverse()
        nodes.extend(node_label(place.name, layer) for layer in metals)
    return nodes


def tech_estimate(route):
    """Nominal wire and cut resistance in ohm and wire capacitance in F from the tech file, leg by leg; the load is
    not included."""
    kit = kit_stack()
    ohms, farads = 0.0, 0.0
    for layer, length, _ in route.legs:
        layer_kit = metal(layer)
        drawn = width(route, layer)
        ohms += layer_kit.sheet_res * length / drawn
        farads += (layer_kit.area_cap * drawn + 2 * layer_kit.fringe_cap) * length
    for place in places(route):
        for lower in place.metals[:-1]:
            ohms += kit.cut_ohms[CUTS[METALS.index(lower)]]
    return ohms, farads


# Drawing

def _klayout():
    try:
        import klayout.db as db
    except ImportError as error:
        raise DrawnError(f"KLayout's Python module is needed to draw routes ({error}); install the klayout package "
                         "into this Python") from None
    return db


def pin_box(cell, pin, kit):
    """The li1 pin box of a cell that carries the pin's label, the lowest and then leftmost where there are several,
    in um in the cell's coordinates."""
    db = _klayout()
    layout = cell.layout()
    texts = layout.find_layer(*kit.texts["li1"])
    pins = layout.find_layer(*kit.pins)
    if texts is None or pins is None:
        raise DrawnError(f"cell {cell.name} has no li1 pin shapes or labels")
    labels = [shape.dtext.trans.disp for shape in cell.shapes(texts).each(db.Shapes.STexts)
              if shape.dtext.string == pin]
    boxes = [shape.dbbox() for shape in cell.shapes(pins).each()
             if any(shape.dbbox().contains(db.DPoint(at.x, at.y)) for at in labels)]
    if not boxes:
        raise DrawnError(f"cell {cell.name} has no li1 pin box labelled {pin}")
    return min(boxes, key=lambda box: (box.bottom, box.left))


def check_grid(route, stops, kit):
    """Refuse a route whose joints, ends or half widths fall off the kit's layout grid."""
    def on_grid(value):
        return math.isclose(value / kit.grid_um, round(value / kit.grid_um), abs_tol=1e-6)

    for place in stops:
        if not all(on_grid(value) for value in place.point):
            raise DrawnError(f"{route.where}: {place.name} falls off the {kit.grid_um * 1e3:g} nm layout grid at "
                             f"{place.at_um:g} um; give lengths in steps of {kit.grid_um:g} um")
    for layer, _, _ in route.legs:
        if not on_grid(width(route, layer) / 2):
            raise DrawnError(f"{route.where}: half the width of the {layer} leg falls off the "
                             f"{kit.grid_um * 1e3:g} nm layout grid")


def draw_route(route, folder):
    """Draw the route with the driver at its start and the receiver at its end; returns folder/ROUTE.gds."""
    if route.set != DRAWN:
        raise DrawnError(f"{route.where}: only routes of the set {DRAWN!r} are drawn, not {route.set!r}")
    db = _klayout()
    kit = kit_stack()

    # Read the kit's cells
    layout = db.Layout()
    layout.read(str(cell_library()))
    driver = layout.cell(full_name(DRIVER))
    receiver = layout.cell(full_name(RECEIVER))
    if driver is None or receiver is None:
        raise DrawnError(f"{cell_library()} lacks {full_name(DRIVER)} or {full_name(RECEIVER)}")
    if layout.cell(route.name) is not None:
        raise DrawnError(f"{route.where}: the route's name is also a cell of the kit's library")
    top = layout.create_cell(route.name)

    # Place the driver at the origin and the receiver with its input pin on the route's end
    start = pin_box(driver, DRIVER_PIN, kit).center()
    stops = places(route, (start.x, start.y))
    check_grid(route, stops, kit)
    end = db.DPoint(*stops[-1].point)
    top.insert(db.DCellInstArray(driver.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(receiver.cell_index(), db.DTrans(end - pin_box(receiver, RECEIVER_PIN, kit).center())))

    def square(name, point, side):
        x, y = point
        top.shapes(layout.layer(*kit.shapes[name])).insert(db.DBox(x - side / 2, y - side / 2, x + side / 2,
                                                                   y + side / 2))

    # Draw the via stacks and label each metal of them
    for place in stops:
        for lower in place.metals[:-1]:
            square(CUTS[METALS.index(lower)], place.point, kit.cut_sides[CUTS[METALS.index(lower)]])
        for layer in place.metals:
            if layer != "li1":
                square(layer, place.point, kit.pad_sides[layer])
            text = db.DText(node_label(place.name, layer), db.DTrans(db.DVector(*place.point)))
            top.shapes(layout.layer(*kit.texts[layer])).insert(text)

    # Draw each leg, carried half a width past both ends so that a bend has a square corner
    for leg, first, last in zip(route.legs, stops, stops[1:]):
        top.shapes(layout.layer(*kit.shapes[leg[0]])).insert(leg_box(route, leg, first, last))

    # Write the route and the two cells alone
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{route.name}.gds"
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    return path


def check_drawing(gds, route):
    """Refuse a drawing whose legs are not on their layers or whose metal and cuts do not join the driver's output
    pin to the receiver's input pin."""
    db = _klayout()
    kit = kit_stack()
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(route.name)
    if top is None:
        raise DrawnError(f"{gds}: no top cell {route.name}")

    def region(name, flat=True):
        index = layout.find_layer(*kit.shapes[name])
        if index is None:
            return db.Region()
        shapes = top.begin_shapes_rec(index) if flat else top.shapes(index)
        return db.Region(shapes).merged()

    def microns(box):
        return db.Region(box.to_itype(layout.dbu))

    # Check each leg against the route's own shapes on its layer
    near_box = _placed_pin_box(top, DRIVER, DRIVER_PIN, kit, gds)
    far_box = _placed_pin_box(top, RECEIVER, RECEIVER_PIN, kit, gds)
    start = near_box.center()
    stops = places(route, (start.x, start.y))
    for k, (leg, first, last) in enumerate(zip(route.legs, stops, stops[1:]), start=1):
        layer, length, _ = leg
        if not (microns(leg_box(route, leg, first, last)) - region(layer, flat=False)).is_empty():
            raise DrawnError(f"{gds}: leg {k} of route {route.name} ({length:g} um on {layer}) is not drawn on {layer}")

    # Check that a route layer without a leg holds via pads alone
    used = {layer for layer, _, _ in route.legs}
    for layer in LAYERS:
        if layer in used:
            continue
        for polygon in region(layer, flat=False).each():
            box = polygon.bbox().to_dtype(layout.dbu)
            if max(box.width(), box.height()) > kit.pad_sides[layer] + 1e-6:
                raise DrawnError(f"{gds}: route {route.name} has a {box.width():g} x {box.height():g} um shape on "
                                 f"{layer}, which none of its legs uses")

    # Flood the route net from the driver's output pin through the metals and cuts
    regions = {name: region(name) for name in (*METALS, *CUTS)}
    near, far = microns(near_box), microns(far_box)
    reached = {layer: db.Region() for layer in METALS}
    reached["li1"] = regions["li1"].interacting(near)
    count = -1
    while count != sum(part.count() for part in reached.values()):
        count = sum(part.count() for part in reached.values())
        for k, cut in enumerate(CUTS):
            lower, upper = METALS[k], METALS[k + 1]
            cuts = regions[cut].overlapping(reached[lower]) + regions[cut].overlapping(reached[upper])
            reached[lower] = regions[lower].overlapping(cuts) + reached[lower]
            reached[upper] = regions[upper].overlapping(cuts) + reached[upper]
            reached[lower].merge()
            reached[upper].merge()
    if reached["li1"].interacting(far).is_empty():
        end = far_box.center()
        raise DrawnError(f"{gds}: the drawing of route {route.name} is open; its metal and cuts do not join the "
                         f"driver's output pin to the receiver's input pin at ({end.x:g}, {end.y:g}) um")


def leg_box(route, leg, first, last):
    """The box of one leg in um between two places, half a width wider than the leg at either end."""
    db = _klayout()
    layer, _, _ = leg
    half = width(route, layer) / 2
    (x0, y0), (x1, y1) = first.point, last.point
    return db.DBox(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def _placed_pin_box(top, cell_name, pin, kit, gds):
    """A pin box of an instance in the top cell, in um in the top cell's coordinates."""
    found = [instance for instance in top.each_inst() if instance.cell.name == full_name(cell_name)]
    if len(found) != 1:
        raise DrawnError(f"{gds}: top cell {top.name} holds {len(found)} instances of {full_name(cell_name)}, "
                         "expected one")
    return pin_box(found[0].cell, pin, kit).transformed(found[0].dcplx_trans)


# Extraction

def extract_route(route, gds, folder):
    """Extract a drawn route with Magic, flattened and with extresist; returns folder/ROUTE.spice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{route.name}.spice"
    path.unlink(missing_ok=True)
    log = folder / f"{route.name}.magic.log"
    rcfile = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    env = dict(os.environ, IXLO_GDS=str(Path(gds).resolve()), IXLO_TOP=route.name, IXLO_STYLE=STYLE,
               IXLO_LABELS=LABEL_PATTERN)
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                                  stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env,
                                  cwd=folder)
    except FileNotFoundError:
        raise DrawnError("magic is not on the PATH; drawn routes are extracted with Magic") from None
    if done.returncode != 0 or not path.is_file():
        raise DrawnError(f"Magic failed on route {route.name} (exit {done.returncode}); see {log}")
    return path


# Magic netlist reader

def spice_value(text):
    """A SPICE number such as 89.08 or 0.344f, or None."""
    match = SPICE_NUMBER.match(text)
    if not match:
        return None
    return float(match[1]) * SCALES[match[2].lower() if match[2] else None]


def driver_output_farads(cell=DRIVER, pin=DRIVER_PIN):
    """Capacitance of the drawn driver's output net in the driver's own extraction, from every C card between a node
    of that net and another net."""
    path = netlist_path(cell)
    total = 0.0
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        value = spice_value(words[3]) if len(words) == 4 else None
        if value is None:
            raise DrawnError(f"{path}:{index}: cannot read this capacitor card: {line!r}")
        on_pin = [word == pin or word.startswith(f"{pin}.") for word in words[1:3]]
        if on_pin[0] != on_pin[1]:
            total += value
    if total <= 0:
        raise DrawnError(f"{path}: no capacitance on {cell}'s output net {pin}")
    return total


def read_magic_route(path, route, driver_farads=None):
    """The route net of Magic's netlist of a drawn route as one path of runs from the driver pin to the receiver pin,
    with every capacitance of the net grounded by node. driver_farads, the capacitance of the drawn driver's output
    net that its own extraction holds, is taken off node near (by default read from build/extract)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MagicRouteError(f"{path}: cannot be read ({error})") from None

    # Read the cards
    subckts, resistors, capacitors = [], [], []
    letter = None
    for index, raw in enumerate(lines, start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue

        # Continue a subcircuit or device card; a resistor or capacitor card is one line
        if text.startswith("+") and letter in (".", "X"):
            continue
        words = text.split()
        letter = words[0][0].upper()
        if letter == ".":
            if words[0].lower() == ".subckt" and len(words) >= 2:
                subckts.append((index, words[1]))
            continue
        if letter == "X" and len(words) >= 3:
            continue
        if letter in "RC" and len(words) == 4:
            value = spice_value(words[3])
            if value is not None and math.isfinite(value) and (value > 0 if letter == "R" else value >= 0):
                (resistors if letter == "R" else capacitors).append((index, words[0], words[1], words[2], value))
                continue
        raise MagicRouteError(f"{path}:{index}: cannot read this line as a Magic netlist card: {text!r}")

    # Check the subcircuit
    expected = f"{route.name}_flat"
    if len(subckts) != 1 or subckts[0][1] != expected:
        found = ", ".join(name for _, name in subckts) or "none"
        raise MagicRouteError(f"{path}:{subckts[0][0] if subckts else 1}: expected one subcircuit {expected} "
                              f"(Magic's flattened route {route.name}), found {found}")
    subckt_line = subckts[0][0]

    # Join the nodes by resistors
    neighbours = {}
    for card in resistors:
        _, _, first, second, _ = card
        if first == second:
            continue
        neighbours.setdefault(first, []).append((second, card))
        neighbours.setdefault(second, []).append((first, card))
    if NEAR not in neighbours and FAR not in neighbours:
        raise MagicRouteError(f"{path}:{subckt_line}: subcircuit {expected} holds no resistor on the route net; "
                              f"no resistor reaches node {NEAR} or {FAR}")

    # Find a path from the driver pin to the receiver pin
    parents = {NEAR: None}
    queue = [NEAR] if NEAR in neighbours else []
    while queue:
        node = queue.pop(0)
        for other, card in neighbours[node]:
            if other not in parents:
                parents[other] = (node, card)
                queue.append(other)
    if FAR not in parents:
        raise _open_path(path, route, parents, neighbours, subckt_line)
    chain = [FAR]
    while parents[chain[-1]] is not None:
        chain.append(parents[chain[-1]][0])
    chain.reverse()

    # Hang every other node of the net on the path node it branches from; a branch that meets the path again is a
    # second path
    on_chain = {node: k for k, node in enumerate(chain)}
    owner = {node: node for node in chain}
    for node in chain:
        stack = [node]
        while stack:
            here = stack.pop()
            for other, card in neighbours[here]:
                if other in on_chain:
                    if here in on_chain and abs(on_chain[here] - on_chain[other]) == 1:
                        continue
                    if owner[here] != other:
                        raise MagicRouteError(f"{path}:{card[0]}: resistor {card[1]} joins node {here} to {other}, "
                                              f"a second path between {owner[here]} and {other}; the route net must "
                                              "be one path from the driver pin to the receiver pin")
                    continue
                if other in owner and owner[other] != node:
                    raise MagicRouteError(f"{path}:{card[0]}: resistor {card[1]} joins node {here} to {other}, "
                                          f"a second path between {node} and {owner[other]}; the route net must be "
                                          "one path from the driver pin to the receiver pin")
                if other not in owner:
                    owner[other] = node
                    stack.append(other)

    # Attribute each step of the path to a cut or a leg
    legs = route.legs
    ends = [0.0]
    for _, length, _ in legs:
        ends.append(ends[-1] + length)
    positions = {place.name: place.at_um for place in places(route)}
    runs = []
    for before, after in zip(chain, chain[1:]):
        cards = [card for other, card in neighbours[before] if other == after]
        where = f"{path}:{cards[0][0]}: resistor {'|'.join(card[1] for card in cards)} from {before} to {after}"
        first, second = LABEL.match(before), LABEL.match(after)
        if not first or not second:
            node = before if not first else after
            raise MagicRouteError(f"{where} cannot be given a layer; node {node} is not a label of the drawing")
        first_layer, second_layer = first[3] or "li1", second[3] or "li1"
        ohms = cards[0][4] if len(cards) == 1 else 1.0 / math.fsum(1.0 / card[4] for card in cards)
        name = "|".join(card[1] for card in cards)
        if first[1] == second[1] and abs(METALS.index(first_layer) - METALS.index(second_layer)) == 1:
            cut = CUTS[min(METALS.index(first_layer), METALS.index(second_layer))]
            runs.append(Run(name=name, near=before, far=after, ohms=ohms, layer=cut, length_um=0.0))
            continue
        if first_layer == second_layer and first[1] in positions and second[1] in positions:
            start, stop = sorted((positions[first[1]], positions[second[1]]))
            leg = [k for k, (layer, _, _) in enumerate(legs)
                   if layer == first_layer and math.isclose(ends[k], start) and math.isclose(ends[k + 1], stop)]
            if leg:
                runs.append(Run(name=name, near=before, far=after, ohms=ohms, layer=first_layer,
                                length_um=legs[leg[0]][1]))
                continue
        raise MagicRouteError(f"{where} is neither a cut of one via stack nor one leg of route {route.name}")

    # Check the path against the drawing
    expected_chain = chain_nodes(route)
    if chain != expected_chain:
        raise MagicRouteError(f"{path}:{subckt_line}: the route net runs {' '.join(chain)}, but route {route.name} "
                              f"is drawn as {' '.join(expected_chain)}")

    # Find the substrate, which holds the net's lumped capacitance on the driver pin node
    touching = [card for card in capacitors if NEAR in card[2:4] and not {card[2], card[3]} <= set(owner)]
    if not touching:
        raise MagicRouteError(f"{path}:{subckt_line}: no capacitance on the route net's node {NEAR}")
    lumped = max(touching, key=lambda card: card[4])
    substrate = lumped[3] if lumped[2] == NEAR else lumped[2]

    # Ground every capacitance of the net on the path node its node hangs from. Magic writes the net's whole
    # capacitance to the substrate on node near and each coupling on its own card; extresist writes the coupling a
    # second time, spread over its resistor nodes as capacitors to the substrate, so those copies are left out.
    grounded = {}
    for index, name, first, second, farads in capacitors:
        if first in owner and second in owner:
            raise MagicRouteError(f"{path}:{index}: capacitor {name} joins two nodes of the route net, {first} and "
                                  f"{second}, and cannot be taken to ground")
        node = owner.get(first, owner.get(second))
        if node is None or farads <= 0:
            continue
        if substrate in (first, second) and NEAR not in (first, second):
            continue
        grounded[node] = grounded.get(node, 0.0) + farads
    if not grounded:
        raise MagicRouteError(f"{path}:{subckt_line}: no capacitance on the route net")

    # Take off the driver cell's own output net, which every driver's own extraction holds
    if driver_farads is None:
        driver_farads = driver_output_farads()
    if not 0 <= driver_farads < grounded.get(NEAR, 0.0):
        raise MagicRouteError(f"{path}:{subckt_line}: the driver's own output capacitance ({driver_farads * 1e15:.4g} fF) "
                              f"is not less than the net's capacitance on {NEAR} "
                              f"({grounded.get(NEAR, 0.0) * 1e15:.4g} fF)")
    grounded[NEAR] -= driver_farads

    return MagicRoute(route=route.name, source=str(path), near=NEAR, far=FAR, runs=tuple(runs),
                      grounded=dict(sorted(grounded.items(), key=lambda item: on_chain[item[0]])))


def _open_path(path, route, parents, neighbours, subckt_line):
    """The error for a route net that does not reach the receiver pin, naming the first drawn node it misses."""
    expected = chain_nodes(route)
    reached = [node for node in expected if node in parents]
    if not reached:
        return MagicRouteError(f"{path}:{subckt_line}: open path; no resistor reaches node {NEAR}, the driver pin")
    missing = next(node for node in expected if node not in parents)
    last = expected[expected.index(missing) - 1]
    line = min(card[0] for _, card in neighbours[last])
    first, second = LABEL.match(last), LABEL.match(missing)
    if first[1] == second[1]:
        layers = sorted((METALS.index(first[3] or "li1"), METALS.index(second[3] or "li1")))
        gap = f"the {CUTS[layers[0]]} between {last} and {missing} is missing"
    else:
        gap = f"the {first[3]} run from {last} to {missing} is broken"
    return MagicRouteError(f"{path}:{line}: open path from {NEAR} to {FAR}; the resistors from {NEAR} end at "
                           f"{last}, so {gap}")


# Routes for the analysis

def draw_and_extract(routes, folder=FOLDER, log=print):
    """Draw, check and extract every drawn route of a list; returns {route name: MagicRoute}."""
    found = {}
    for route in routes:
        if route.set != DRAWN:
            continue
        place = Path(folder) / route.name
        gds = draw_route(route, place)
        check_drawing(gds, route)
        found[route.name] = read_magic_route(extract_route(route, gds, place), route)
        log(f"drawn: {route.name} extracted, {found[route.name].total_ohms:.2f} ohm, "
            f"{found[route.name].total_farads * 1e15:.2f} fF at Magic's nominal values")
    return found


def magic_route_for(route, folder=FOLDER):
    """The Magic netlist of a drawn route as extracted into build/drawn; a missing one is an error."""
    path = Path(folder) / route.name / f"{route.name}.spice"
    if not path.is_file():
        raise DrawnError(f"{path} is missing; draw and extract the drawn routes first (python3 -m ixlo.nets.drawn)")
    return read_magic_route(path, route)


# Command

def chosen_routes(path, names):
    """The drawn routes of a route file, or those of the given names; an unknown name or an empty choice is an error."""
    routes = [route for route in load_routes(path) if route.set == DRAWN]
    unknown = set(names) - {route.name for route in routes}
    if unknown:
        raise RouteError(f"{path}: no drawn route {', '.join(sorted(unknown))}")
    if names:
        routes = [route for route in routes if route.name in names]
    if not routes:
        raise RouteError(f"{path}: no route of the set {DRAWN!r}")
    return routes


def route_command(description, verb, step, argv=None):
    """Run step on the drawn routes that --routes and --route choose; an error is reported in one line."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--routes", default=DEFAULT_ROUTES, help=f"route file (default {DEFAULT_ROUTES})")
    parser.add_argument("--route", action="append", default=[], help=f"{verb} only this route (repeatable)")
    args = parser.parse_args(argv)

    try:
        step(chosen_routes(args.routes, args.route))
    except (RouteError, KitError, DrawnError, MagicRouteError, RuntimeError) as error:
        print(f"drawn: error: {error}", file=sys.stderr)
        return 1
    return 0


def extract_and_print(routes):
    """Draw, check and extract each route, printing its totals against the tech file and the time taken."""
    print(f"{'route':24} {'legs':22} {'R Magic':>9} {'R tech':>9} {'ratio':>6} {'C Magic':>9} {'C tech':>9} "
          f"{'ratio':>6} {'draw':>6} {'extract':>8}", flush=True)
    print(f"{'':24} {'':22} {'ohm':>9} {'ohm':>9} {'':>6} {'fF':>9} {'fF':>9} {'':>6} {'s':>6} {'s':>8}")
    started = time.perf_counter()
    for route in routes:
        folder = FOLDER / route.name
        clock = time.perf_counter()
        gds = draw_route(route, folder)
        check_drawing(gds, route)
        drawn = time.perf_counter() - clock
        clock = time.perf_counter()
        magic = read_magic_route(extract_route(route, gds, folder), route)
        extracted = time.perf_counter() - clock
        ohms, farads = tech_estimate(route)
        legs = " ".join(f"{layer}:{length:g}" for layer, length, _ in route.legs)
        print(f"{route.name:24} {legs:22} {magic.total_ohms:9.2f} {ohms:9.2f} {magic.total_ohms / ohms:6.3f} "
              f"{magic.total_farads * 1e15:9.2f} {farads * 1e15:9.2f} {magic.total_farads / farads:6.3f} "
              f"{drawn:6.2f} {extracted:8.2f}", flush=True)
    print(f"drawn: {len(routes)} routes drawn, checked and extracted into {FOLDER} in "
          f"{time.perf_counter() - started:.1f} s")


def main(argv=None):
    return route_command("Draw the drawn routes with KLayout, extract them with Magic and print each route's total R "
                         "and C.", "draw", extract_and_print, argv)


if __name__ == "__main__":
    sys.exit(main())
