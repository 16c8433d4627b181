"""Slice descriptions."""

import math
from pathlib import Path

from ixlo.cells.drivers import DRIVERS
from ixlo.kit import metal
from ixlo.nets.routes import LAYERS, MIN_WIDTH, NAME_PATTERN, WIDTH_DIGITS
from ixlo.paths import ROOT
from ixlo.screens.network import SIGNAL, STRAP, VGND, VPWR, Conductor, Slice
from ixlo.tables import check_keys, key_lines, read_tables

SETS = ("fit", "unseen", "return")
REQUIRED = ("name", "set", "length_um", "strap_layer", "vpwr_width_um", "vgnd_width_um", "vgnd_spacing_um", "signals")
SIGNAL_REQUIRED = ("layer", "width_um", "driver", "load_ff")
SIGNAL_OPTIONAL = ("name", "spacing_um", "switching")
MIN = MIN_WIDTH


class SliceError(ValueError):
    """A slice file that cannot be read or holds a slice that breaks a rule."""


def load_slices(path):
    """Every slice of a file, in file order, with its conductors in cross-section order."""
    path = Path(path) if Path(path).is_absolute() else ROOT / path
    text, tables = read_tables(path, "slice", SliceError)

    # Find the line of each [[slice]] header, of each key and of each signal
    lines = key_lines(text, "slice")
    if len(lines) != len(tables):
        raise SliceError(f"{path}: found {len(tables)} slice tables but {len(lines)} [[slice]] header lines; "
                         "write each slice as its own [[slice]] table")

    slices, first_seen = [], {}
    for table, (line, keys) in zip(tables, lines):
        found = _slice(table, path, line, keys, _signal_lines(text, keys.get("signals"), table.get("signals")))
        if found.name in first_seen:
            raise SliceError(f"{path}:{keys.get('name', line)}: slice {found.name!r}: duplicate name, first defined "
                             f"at line {first_seen[found.name]}")
        first_seen[found.name] = keys.get("name", line)
        slices.append(found)
    return slices


def _slice(table, path, line, keys, signal_lines):
    label = table.get("name")
    named = f" slice {label!r}" if isinstance(label, str) else " slice"

    def at(key):
        return f"{path}:{keys.get(key, line)}:{named}"

    # Check the keys, each unknown one on its own line
    for key in table:
        if key not in REQUIRED:
            raise SliceError(f"{at(key)}: unknown key {key!r}")
    check_keys(table, REQUIRED, (), f"{path}:{line}:{named}", SliceError)

    # Check the name, set and length
    name = table["name"]
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        raise SliceError(f"{at('name')}: name must be letters, digits and underscores, not starting with a digit")
    if table["set"] not in SETS:
        raise SliceError(f"{at('set')}: unknown set {table['set']!r}; expected one of {', '.join(SETS)}")
    length = _positive(table["length_um"], "length_um", at("length_um"))

    # Read the straps
    strap_layer = _layer(table["strap_layer"], "strap_layer", at("strap_layer"))
    vpwr = _drawn(table["vpwr_width_um"], "vpwr_width_um", strap_layer, "min_width", at("vpwr_width_um"))
    vgnd = _drawn(table["vgnd_width_um"], "vgnd_width_um", strap_layer, "min_width", at("vgnd_width_um"))
    vgnd_gap = _drawn(table["vgnd_spacing_um"], "vgnd_spacing_um", strap_layer, "min_spacing", at("vgnd_spacing_um"))

    # Read the signals
    signals = table["signals"]
    if not isinstance(signals, list) or not signals or not all(isinstance(entry, dict) for entry in signals):
        raise SliceError(f"{at('signals')}: signals must be a non-empty list of inline tables")
    places = signal_lines or [keys.get("signals", line)] * len(signals)
    wheres = [f"{path}:{places[k]}:{named} signal {k + 1}" for k in range(len(signals))]
    read = [_signal(entry, k, wheres[k - 1]) for k, entry in enumerate(signals, 1)]

    # Check the signal names
    seen = set()
    for signal, where in zip(read, wheres):
        if signal.name in (VPWR, VGND):
            raise SliceError(f"{where}: {signal.name} names a strap")
        if signal.name in seen:
            raise SliceError(f"{where}: signal name {signal.name!r} is used twice")
        seen.add(signal.name)

    # Check the order and the spacings
    layers = []
    for signal, where in zip(read, wheres):
        first = signal.layer not in layers
        if first:
            layers.append(signal.layer)
        if signal.layer != layers[-1] or signal.layer == strap_layer and layers[0] != strap_layer:
            raise SliceError(f"{where}: write each layer's signals together, the {strap_layer} signals first")
        if first and signal.layer != strap_layer and signal.gap_um is not None:
            raise SliceError(f"{where}: the first {signal.layer} signal has no wire to its left; leave spacing_um out")
        if (not first or signal.layer == strap_layer) and signal.gap_um is None:
            raise SliceError(f"{where}: missing key 'spacing_um'")

    # Place the straps around the strap layer's signals
    conductors = (Conductor(VPWR, STRAP, strap_layer, vpwr, None),
                  *(signal for signal in read if signal.layer == strap_layer),
                  Conductor(VGND, STRAP, strap_layer, vgnd, vgnd_gap),
                  *(signal for signal in read if signal.layer != strap_layer))

    return Slice(name=name, set=table["set"], length_um=length, conductors=conductors, where=at("name"))


def _signal(entry, index, where):
    check_keys(entry, SIGNAL_REQUIRED, SIGNAL_OPTIONAL, where, SliceError)

    # Check the name, layer and driver
    name = entry.get("name", f"s{index}")
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        raise SliceError(f"{where}: name must be letters, digits and underscores, not starting with a digit")
    layer = _layer(entry["layer"], "layer", where)
    driver = entry["driver"]
    if not isinstance(driver, str) or driver not in DRIVERS:
        raise SliceError(f"{where}: no driver {driver!r}; known drivers are {', '.join(DRIVERS)}")

    # Check the numbers
    width = _drawn(entry["width_um"], "width_um", layer, "min_width", where)
    gap = _drawn(entry["spacing_um"], "spacing_um", layer, "min_spacing", where) if "spacing_um" in entry else None
    load = _number(entry["load_ff"], "load_ff", where)
    if load < 0:
        raise SliceError(f"{where}: load_ff must not be negative, got {load:g}")
    switching = entry.get("switching", True)
    if not isinstance(switching, bool):
        raise SliceError(f"{where}: switching must be true or false, got {switching!r}")

    return Conductor(name, SIGNAL, layer, width, gap, driver=driver, load_ff=load, switching=switching)


def _layer(value, key, where):
    if value not in LAYERS:
        raise SliceError(f"{where}: unknown {key} {value!r}; expected one of {', '.join(LAYERS)}")
    return value


def _drawn(value, key, layer, rule, where):
    """A width or spacing in um, with "min" read from the kit's rule (min_width or min_spacing); less is refused."""
    least = getattr(metal(layer), rule)
    if value == MIN:
        return least
    drawn = _positive(value, key, where)
    if round(drawn, WIDTH_DIGITS) < round(least, WIDTH_DIGITS):
        rule_name = rule.replace("min_", "minimum ")
        raise SliceError(f"{where}: {key} {drawn:g} is below the {layer} {rule_name} {least:g} um")
    return drawn


def _positive(value, key, where):
    number = _number(value, key, where)
    if number <= 0:
        raise SliceError(f"{where}: {key} must be positive, got {number:g}")
    return number


def _number(value, key, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        expected = 'a number or "min"' if key.endswith(("width_um", "spacing_um")) else "a number"
        raise SliceError(f"{where}: {key} must be {expected}, got {value!r}")
    if not math.isfinite(value):
        raise SliceError(f"{where}: {key} must be finite, got {value!r}")
    return float(value)


def _signal_lines(text, start, signals):
    """The line on which each inline table of a slice's signals array opens, or None where they cannot be counted."""
    if start is None or not isinstance(signals, list):
        return None
    opened, depth, quote = [], 0, None
    for number, line in enumerate(text.splitlines()[start - 1:], start):
        body = line.split("=", 1)[1] if number == start else line
        for character in body:
            if quote:
                quote = None if character == quote else quote
            elif character in "\"'":
                quote = character
            elif character == "#":
                break
            elif character == "[":
                depth += 1
            elif character == "]":
                depth -= 1
                if depth == 0:
                    return opened if len(opened) == len(signals) else None
            elif character == "{" and depth == 1:
                opened.append(number)
    return None

