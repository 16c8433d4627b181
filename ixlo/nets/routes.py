"""Route descriptions."""

import glob
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ixlo.cells.drivers import DRIVERS, route_arc, written_route_arc
from ixlo.kit import metal
from ixlo.paths import ROOT
from ixlo.tables import key_lines, read_tables, top_level_lines

SETS = ("fit", "unseen", "asymmetric", "resistive", "drawn")
DRAWN = "drawn"
LAYERS = ("met2", "met3", "met4")
REQUIRED = ("name", "set", "layer", "width_um", "length_um", "load_ff")
OPTIONAL = ("drivers", "input_pin", "when", "turn_at_um", "via_at_um", "via_layer")
DRAWN_KEYS = ("turn_at_um", "via_at_um", "via_layer")
SETTINGS = "analysis"
SETTING_KEYS = ("input_transitions_ns",)
NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
MIN_WIDTH = "min"

# Widths are compared on a 1 pm grid so that a minimum width written as 0.14
# is not refused against a kit value that rounds to 0.14000000000000001.
WIDTH_DIGITS = 6


class RouteError(ValueError):
    """A route file that cannot be read or holds a route that breaks a rule."""


@dataclass(frozen=True)
class Route:
    name: str
    set: str
    layer: str
    width_um: float | str
    length_um: float
    load_ff: float
    drivers: tuple[str, ...] | None
    source: str
    line: int
    lines: tuple = ()
    turn_at_um: float | None = None
    via_at_um: float | None = None
    via_layer: str | None = None
    input_pin: str | None = None
    when: str | None = None

    @property
    def legs(self):
        """The straight runs from the driver: (layer, length in um, direction), where direction 0 runs along x and 1
        along y. A drawn route turns by 90 degrees at turn_at_um and changes layer through a via at via_at_um."""
        cuts = sorted({at for at in (self.turn_at_um, self.via_at_um) if at is not None})
        runs, start = [], 0.0
        for end in (*cuts, self.length_um):
            middle = (start + end) / 2
            layer = self.via_layer if self.via_at_um is not None and middle > self.via_at_um else self.layer
            direction = 1 if self.turn_at_um is not None and middle > self.turn_at_um else 0
            runs.append((layer, end - start, direction))
            start = end
        return tuple(runs)

    @property
    def where(self):
        return f"{self.source}:{self.line}: route {self.name!r}"

    def where_key(self, key):
        """File, line of the key (or of the table where the key is not written on a line of its own) and route."""
        return f"{self.source}:{dict(self.lines).get(key, self.line)}: route {self.name!r}"


@dataclass(frozen=True)
class RouteSet:
    """The routes of one or more files, and the input transitions that the files set (None where none does)."""

    routes: list
    input_transitions_ns: tuple | None
    transitions_where: str | None
    files: tuple = ()


def width(route, layer=None):
    """The drawn width in um on the route's layer (or on another layer of a drawn route), with "min" taken from the
    kit's minimum width of that layer."""
    if route.width_um == MIN_WIDTH:
        return metal(layer or route.layer).min_width
    return float(route.width_um)


def load_routes(path_or_glob):
    """Every route in a file, or in the files a glob matches, in file order."""
    return load_route_set(path_or_glob).routes


def load_route_set(path_or_glob):
    """The routes of a file, or of the files a glob matches, with the input transitions they set."""
    files = _files(path_or_glob)

    routes = []
    first_seen = {}
    transitions, transitions_where = None, None
    for path in files:
        found, settings, where = _read_file(path)

        # Take the input transitions of the first file that sets them; a second file must agree
        if settings is not None:
            if transitions is not None and settings != transitions:
                raise RouteError(f"{where}: input_transitions_ns {list(settings)} differ from "
                                 f"{list(transitions)} set at {transitions_where}")
            transitions, transitions_where = settings, where

        for route in found:
            if route.name in first_seen:
                raise RouteError(f"{route.where_key('name')}: duplicate name, first defined at {first_seen[route.name]}")
            first_seen[route.name] = route.where_key("name").rpartition(": route")[0]
            routes.append(route)
    return RouteSet(routes, transitions, transitions_where, tuple(files))


def check_input_transitions(values, where):
    """A tuple of input transitions in ns, checked: a non-empty list of distinct positive finite numbers."""
    if not isinstance(values, (list, tuple)) or not values:
        raise RouteError(f"{where}: input_transitions_ns must be a non-empty list of numbers in ns")
    checked = []
    for value in values:
        number = _number(value, "input_transitions_ns", where)
        if number <= 0:
            raise RouteError(f"{where}: input_transitions_ns must be positive, got {number:g}")
        if number in checked:
            raise RouteError(f"{where}: input transition {number:g} ns is listed twice")
        checked.append(number)
    return tuple(checked)


def check_analysed(routes, cells):
    """Refuse a route that names a driver outside the analysed cells, so that none of its rows is dropped unseen."""
    for route in routes:
        for name in route.drivers or ():
            if name not in cells:
                raise RouteError(f"{route.where_key('drivers')}: driver {name!r} is not analysed in this run "
                                 f"(cells {', '.join(cells)}); add it to --cells or drop it from the route")


def _files(path_or_glob):
    text = str(path_or_glob)
    pattern = text if Path(text).is_absolute() else str(ROOT / text)

    # Resolve a glob
    if glob.has_magic(text):
        files = sorted(Path(p) for p in glob.glob(pattern))
        if not files:
            raise RouteError(f"no route file matches {text!r} (searched {pattern})")
        return files

    # Resolve a single path
    path = Path(pattern)
    if not path.is_file():
        raise RouteError(f"route file {path} does not exist")
    return [path]


def _read_file(path):
    """The routes of one file, its input transitions or None, and where they are set."""
    text, tables = read_tables(path, "route", RouteError, extra=(SETTINGS,))

    # Find the line of each [[route]] header and of each key
    lines = key_lines(text, "route")
    if len(lines) != len(tables):
        raise RouteError(f"{path}: found {len(tables)} route tables but {len(lines)} [[route]] header lines; "
                         "write each route as its own [[route]] table")
    routes = [_route(table, path, line, keys) for table, (line, keys) in zip(tables, lines)]

    # Read the analysis settings
    settings = tomllib.loads(text).get(SETTINGS)
    if settings is None:
        return routes, None, None
    places = top_level_lines(text, SETTINGS)
    where = f"{path}:{places.get(None, 1)}: [{SETTINGS}]"
    if not isinstance(settings, dict):
        raise RouteError(f"{where}: must be a table")
    for key in settings:
        if key not in SETTING_KEYS:
            raise RouteError(f"{path}:{places.get(key, places.get(None, 1))}: [{SETTINGS}]: unknown key {key!r}; "
                             f"expected {', '.join(SETTING_KEYS)}")
    if "input_transitions_ns" not in settings:
        return routes, None, None
    where = f"{path}:{places.get('input_transitions_ns', places.get(None, 1))}: [{SETTINGS}]"
    return routes, check_input_transitions(settings["input_transitions_ns"], where), where


def _route(table, path, line, keys):
    label = table.get("name")
    where = f"{path}:{line}: route {label!r}" if isinstance(label, str) else f"{path}:{line}: route"

    def key_where(key):
        at = keys.get(key, line)
        return f"{path}:{at}: route {label!r}" if isinstance(label, str) else f"{path}:{at}: route"

    route = route_from_table(table, where, path, line, key_where=key_where)
    return Route(**{**route.__dict__, "lines": tuple(sorted(keys.items()))})


def route_from_table(table, where, source="", line=0, set_name=None, key_where=None):
    """A checked Route from one TOML table; with set_name the table carries no set and no drivers.

    key_where(key) gives the place of a key for an error message; by default every error names where.
    """
    required = REQUIRED if set_name is None else tuple(key for key in REQUIRED if key != "set")
    optional = OPTIONAL if set_name is None else ()
    at = key_where or (lambda key: where)

    # Check the keys
    for key in required:
        if key not in table:
            raise RouteError(f"{where}: missing key {key!r}")
    for key in table:
        if key not in (*required, *optional):
            raise RouteError(f"{at(key)}: unknown key {key!r}")

    # Check the name, set and layer
    name = table["name"]
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        raise RouteError(f"{at('name')}: name must be letters, digits and underscores, not starting with a digit")
    if set_name is None and table["set"] not in SETS:
        raise RouteError(f"{at('set')}: unknown set {table['set']!r}; expected one of {', '.join(SETS)}")
    layer = table["layer"]
    if layer not in LAYERS:
        raise RouteError(f"{at('layer')}: unknown layer {layer!r}; expected one of {', '.join(LAYERS)}")

    # Check the numbers
    length = _number(table["length_um"], "length_um", at("length_um"))
    if length <= 0:
        raise RouteError(f"{at('length_um')}: length_um must be positive, got {length}")
    load = _number(table["load_ff"], "load_ff", at("load_ff"))
    if load < 0:
        raise RouteError(f"{at('load_ff')}: load_ff must not be negative, got {load}")

    # Check the width against the kit
    drawn = table["width_um"]
    if drawn != MIN_WIDTH:
        if isinstance(drawn, str):
            raise RouteError(f"{at('width_um')}: width_um must be a number or \"min\", got {drawn!r}")
        drawn = _number(drawn, "width_um", at("width_um"))
        if drawn <= 0:
            raise RouteError(f"{at('width_um')}: width_um must be positive, got {drawn}")
        least = metal(layer).min_width
        if round(drawn, WIDTH_DIGITS) < round(least, WIDTH_DIGITS):
            raise RouteError(f"{at('width_um')}: width_um {drawn} is below the {layer} minimum width {least} um")

    # Check the drivers
    drivers = table.get("drivers")
    if drivers is not None:
        if not isinstance(drivers, list) or not drivers:
            raise RouteError(f"{at('drivers')}: drivers must be a non-empty list of cell names")
        for driver in drivers:
            if not isinstance(driver, str) or not NAME_PATTERN.match(driver):
                raise RouteError(f"{at('drivers')}: driver {driver!r} is not a cell name")
        if len(set(drivers)) != len(drivers):
            raise RouteError(f"{at('drivers')}: a driver is listed twice")
        for driver in drivers:
            if driver not in DRIVERS:
                raise RouteError(f"{at('drivers')}: no driver {driver!r}; known drivers are {', '.join(DRIVERS)}")
        drivers = tuple(drivers)

    # Check the arc against every driver of the route
    arc_keys = {key: table[key] for key in ("input_pin", "when") if key in table}
    for key, value in arc_keys.items():
        if not isinstance(value, str) or not value.strip():
            raise RouteError(f"{at(key)}: {key} must be a pin name or a Liberty when condition, got {value!r}")
    if arc_keys:
        if "input_pin" not in arc_keys:
            raise RouteError(f"{at('when')}: when needs the input_pin of the arc")
        if drivers is None:
            raise RouteError(f"{at('input_pin')}: a route that names an arc must name its drivers")
        for cell in drivers:
            known_pin = arc_keys["input_pin"] in DRIVERS[cell].inputs
            try:
                written_route_arc(cell, arc_keys["input_pin"], arc_keys.get("when"))
            except ValueError as error:
                raise RouteError(f"{at('when' if known_pin and 'when' in arc_keys else 'input_pin')}: {error}") from None

    # Check the turn and the change of layer of a drawn route
    route_set = table["set"] if set_name is None else set_name
    shape = {}
    for key in DRAWN_KEYS:
        if key not in table:
            continue
        if route_set != DRAWN:
            raise RouteError(f"{at(key)}: {key} is only for routes of the set {DRAWN!r}")
        if key == "via_layer":
            if table[key] not in LAYERS or table[key] == layer:
                raise RouteError(f"{at(key)}: via_layer must be another of {', '.join(LAYERS)}, got {table[key]!r}")
            shape[key] = table[key]
            continue
        shape[key] = _number(table[key], key, at(key))
        if not 0 < shape[key] < length:
            raise RouteError(f"{at(key)}: {key} must lie inside the route (0 to {length:g} um), got {shape[key]:g}")
    if ("via_at_um" in shape) != ("via_layer" in shape):
        missing = "via_layer" if "via_at_um" in shape else "via_at_um"
        raise RouteError(f"{where}: a change of layer needs both via_at_um and via_layer; {missing} is missing")
    if "via_layer" in shape and drawn != MIN_WIDTH:
        least = metal(shape["via_layer"]).min_width
        if round(drawn, WIDTH_DIGITS) < round(least, WIDTH_DIGITS):
            raise RouteError(f"{at('width_um')}: width_um {drawn} is below the {shape['via_layer']} minimum width "
                             f"{least} um")

    return Route(name=name, set=route_set, layer=layer, width_um=drawn, length_um=length, load_ff=load,
                 drivers=drivers, source=str(source), line=line, input_pin=arc_keys.get("input_pin"),
                 when=arc_keys.get("when"), **shape)


def arc_of(route, cell, chosen=None):
    """The arc through which a driver drives a route: the route's own, else the one chosen for the driver on the command
    line ({cell: (input pin, when)}), else the driver's first arc."""
    if route.input_pin is not None:
        return route_arc(cell, route.input_pin, route.when)
    return route_arc(cell, *(chosen or {}).get(cell, (None, None)))


def _number(value, key, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RouteError(f"{where}: {key} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise RouteError(f"{where}: {key} must be finite, got {value!r}")
    return float(value)
