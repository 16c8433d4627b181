"""Liberty header reader."""

import copy
import functools

from ixlo.cells.liberty_reader import LibertyReadError, read_liberty
from ixlo.kit import KitError
from ixlo.kit.source import checked, number

TEXT_KEYS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "default_operating_conditions",
    "delay_model",
)
THRESHOLD_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
NUMBER_KEYS = THRESHOLD_KEYS + ("nom_process", "nom_voltage", "nom_temperature", "default_max_transition")
CONDITION_NUMBERS = ("voltage", "process", "temperature")
CONDITION_TEXTS = ("tree_type",)


def liberty_header(target, path=None):
    """Library-level attributes of the kit Liberty of one corner."""
    if path is None:
        try:
            path = target.kit_liberty
        except RuntimeError as error:
            raise KitError(str(error)) from None
    stat = checked(path)
    return copy.deepcopy(_header(target, str(path), stat.st_mtime_ns, stat.st_size))


def _values(group, keys, texts, path, missing):
    """The simple attributes of a group under keys, as text where the key is among texts and as numbers elsewhere;
    missing gives the message for an absent key."""
    found = {}
    for key in keys:
        if key not in group.simple:
            raise KitError(missing(key))
        value = group.simple[key]
        found[key] = value if key in texts else number(value, path, group.lines[key][-1])
    return found


@functools.lru_cache(maxsize=8)
def _header(target, path, mtime_ns, size):
    """The header of one Liberty file, read once for each corner and state of the file."""
    try:
        library = read_liberty(path, header=True)
    except LibertyReadError as error:
        raise KitError(str(error)) from None
    span = f"lines 1 to {library.end_line - 1}"

    # Take the operating conditions
    conditions = {}
    for group in library.find("operating_conditions"):
        if len(group.arguments) != 1:
            raise KitError(f"{path}:{group.line}: operating_conditions needs one name")
        name = group.arguments[0]
        if name in conditions:
            raise KitError(f"{path}:{group.line}: second operating_conditions {name!r}")
        conditions[name] = _values(group, CONDITION_NUMBERS + CONDITION_TEXTS, CONDITION_TEXTS, path,
                                   lambda key: f"{path}:{group.line}: operating_conditions {name!r} has no {key}")

    # Collect the interface keys
    header = _values(library, TEXT_KEYS + NUMBER_KEYS, TEXT_KEYS, path,
                     lambda key: f"{path}: no {key} in the library header ({span})")

    # Take the load unit and the supplies
    load_units = library.complex.get("capacitive_load_unit", [])
    if len(load_units) != 1:
        raise KitError(f"{path}: expected one capacitive_load_unit in the library header ({span}), found {len(load_units)}")
    line = library.lines["capacitive_load_unit"][0]
    if len(load_units[0]) != 2:
        raise KitError(f"{path}:{line}: capacitive_load_unit needs a number and a unit")
    header["capacitive_load_unit"] = (number(load_units[0][0], path, line), load_units[0][1])
    voltage_map = {}
    for values, line in zip(library.complex.get("voltage_map", []), library.lines.get("voltage_map", [])):
        if len(values) != 2:
            raise KitError(f"{path}:{line}: voltage_map needs a name and a voltage")
        volts = number(values[1], path, line)
        if voltage_map.get(values[0], volts) != volts:
            raise KitError(f"{path}:{line}: voltage_map {values[0]} repeated with another voltage")
        voltage_map[values[0]] = volts
    if not voltage_map:
        raise KitError(f"{path}: no voltage_map in the library header ({span})")
    header["voltage_map"] = voltage_map
    header["operating_conditions"] = conditions

    # Check the file against the corner it was read for
    expected = {
        "default_operating_conditions": target.name,
        "nom_voltage": target.vdd,
        "nom_temperature": target.temp,
    }
    for key, value in expected.items():
        if header[key] != value:
            raise KitError(f"{path}:{library.lines[key][-1]}: {key} is {header[key]!r}, corner {target.name} needs "
                           f"{value!r}")
    if target.name not in conditions:
        raise KitError(f"{path}: no operating_conditions {target.name!r} in the library header ({span})")
    return header
