"""Route descriptions."""

import glob
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ixlo.kit import metal
from ixlo.paths import ROOT
from ixlo.tables import check_keys, read_tables

SETS = ("fit", "unseen", "asymmetric", "resistive")
LAYERS = ("met2", "met3", "met4")
REQUIRED = ("name", "set", "layer", "width_um", "length_um", "load_ff")
OPTIONAL = ("drivers",)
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

    @property
    def where(self):
        return f"{self.source}:{self.line}: route {self.name!r}"


def width(route):
    """The drawn width in um, with "min" taken from the kit's minimum width."""
    if route.width_um == MIN_WIDTH:
        return metal(route.layer).min_width
    return float(route.width_um)


def load_routes(path_or_glob):
    """Every route in a file, or in the files a glob matches, in file order."""
    files = _files(path_or_glob)

    routes = []
    first_seen = {}
    for path in files:
        for route in _read_file(path):
            if route.name in first_seen:
                raise RouteError(f"{route.where}: duplicate name, first defined at {first_seen[route.name]}")
            first_seen[route.name] = f"{route.source}:{route.line}"
            routes.append(route)
    return routes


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
    text, tables = read_tables(path, "route", RouteError)

    # Find the line of each [[route]] header
    lines = [number for number, line in enumerate(text.splitlines(), 1)
             if re.match(r"\s*\[\[\s*route\s*\]\]", line)]
    if len(lines) != len(tables):
        raise RouteError(f"{path}: found {len(tables)} route tables but {len(lines)} [[route]] header lines; "
                         "write each route as its own [[route]] table")

    return [_route(table, path, line) for table, line in zip(tables, lines)]


def _route(table, path, line):
    label = table.get("name")
    where = f"{path}:{line}: route {label!r}" if isinstance(label, str) else f"{path}:{line}: route"
    return route_from_table(table, where, path, line)


def route_from_table(table, where, source="", line=0, set_name=None):
    """A checked Route from one TOML table; with set_name the table carries no set and no drivers."""
    required = REQUIRED if set_name is None else tuple(key for key in REQUIRED if key != "set")
    optional = OPTIONAL if set_name is None else ()

    check_keys(table, required, optional, where, RouteError)

    # Check the name, set and layer
    name = table["name"]
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        raise RouteError(f"{where}: name must be letters, digits and underscores, not starting with a digit")
    if set_name is None and table["set"] not in SETS:
        raise RouteError(f"{where}: unknown set {table['set']!r}; expected one of {', '.join(SETS)}")
    layer = table["layer"]
    if layer not in LAYERS:
        raise RouteError(f"{where}: unknown layer {layer!r}; expected one of {', '.join(LAYERS)}")

    # Check the numbers
    length = _number(table["length_um"], "length_um", where)
    if length <= 0:
        raise RouteError(f"{where}: length_um must be positive, got {length}")
    load = _number(table["load_ff"], "load_ff", where)
    if load < 0:
        raise RouteError(f"{where}: load_ff must not be negative, got {load}")

    # Check the width against the kit
    drawn = table["width_um"]
    if drawn != MIN_WIDTH:
        if isinstance(drawn, str):
            raise RouteError(f"{where}: width_um must be a number or \"min\", got {drawn!r}")
        drawn = _number(drawn, "width_um", where)
        if drawn <= 0:
            raise RouteError(f"{where}: width_um must be positive, got {drawn}")
        least = metal(layer).min_width
        if round(drawn, WIDTH_DIGITS) < round(least, WIDTH_DIGITS):
            raise RouteError(f"{where}: width_um {drawn} is below the {layer} minimum width {least} um")

    # Check the drivers
    drivers = table.get("drivers")
    if drivers is not None:
        if not isinstance(drivers, list) or not drivers:
            raise RouteError(f"{where}: drivers must be a non-empty list of cell names")
        for driver in drivers:
            if not isinstance(driver, str) or not NAME_PATTERN.match(driver):
                raise RouteError(f"{where}: driver {driver!r} is not a cell name")
        if len(set(drivers)) != len(drivers):
            raise RouteError(f"{where}: a driver is listed twice")
        drivers = tuple(drivers)

    return Route(name=name, set=table["set"] if set_name is None else set_name, layer=layer, width_um=drawn,
                 length_um=length, load_ff=load, drivers=drivers, source=str(source), line=line)


def _number(value, key, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RouteError(f"{where}: {key} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise RouteError(f"{where}: {key} must be finite, got {value!r}")
    return float(value)
