"""Liberty header reader."""

import re

from ixlo.corners import corner
from ixlo.kit import KitError
from ixlo.kit.source import number, stream_lines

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

CELL = re.compile(r"^\s*cell\s*\(")
GROUP = re.compile(r"^(\w+)\s*\(([^)]*)\)\s*\{$")
CLOSE = re.compile(r"^\}\s*;?$")
SIMPLE = re.compile(r"^(\w+)\s*:\s*(.*?)\s*;$")
COMPLEX = re.compile(r"^(\w+)\s*\((.*)\)\s*;$")
ARGUMENT = re.compile(r'\s*("[^"]*"|[^,]+?)\s*(?:,|$)')


def unquote(text):
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] == '"':
        return text[1:-1]
    return text


def arguments(text, path, line):
    """Arguments of a complex attribute or group header."""
    text = text.strip()
    if not text:
        return []
    found = ARGUMENT.findall(text)
    if ",".join(found).replace(" ", "") != text.replace(" ", "").rstrip(","):
        raise KitError(f"{path}:{line}: unparsed arguments {text!r}")
    return [unquote(item) for item in found]


def header_statements(path):
    """Statements before the first cell group as (line, text)."""
    result = []
    pending = None
    in_comment = False
    for index, raw in stream_lines(path):
        if CELL.match(raw) and not in_comment and pending is None:
            return result, index

        # Drop comments, which may span lines
        text = ""
        rest = raw
        while rest:
            if in_comment:
                end = rest.find("*/")
                if end < 0:
                    rest = ""
                else:
                    in_comment = False
                    rest = rest[end + 2:]
            else:
                start = rest.find("/*")
                if start < 0:
                    text += rest
                    rest = ""
                else:
                    text += rest[:start] + " "
                    in_comment = True
                    rest = rest[start + 2:]
        text = text.strip()

        # Join backslash continuations
        continued = text.endswith("\\")
        if continued:
            text = text[:-1].strip()
        if pending is not None:
            pending = (pending[0], pending[1] + " " + text)
        elif text:
            pending = (index, text)
        if pending is not None and not continued:
            result.append(pending)
            pending = None
    raise KitError(f"{path}: no cell group, so the library header has no end")


def liberty_header(corner_name, path=None):
    """Library-level attributes of the kit Liberty of one corner."""
    target = corner(corner_name)
    if path is None:
        try:
            path = target.kit_liberty
        except RuntimeError as error:
            raise KitError(str(error)) from None
    statements, cell_line = header_statements(path)
    span = f"lines 1 to {cell_line - 1}"

    simple = {}
    load_units = []
    voltage_map = {}
    conditions = {}
    groups = []
    for line, text in statements:
        match = GROUP.match(text)
        if match:
            name, group_arguments = match.group(1), arguments(match.group(2), path, line)
            groups.append((name, group_arguments, line))
            if len(groups) == 1 and name != "library":
                raise KitError(f"{path}:{line}: expected a library group, found {name!r}")
            if name == "operating_conditions" and len(groups) == 2:
                if len(group_arguments) != 1:
                    raise KitError(f"{path}:{line}: operating_conditions needs one name")
                if group_arguments[0] in conditions:
                    raise KitError(f"{path}:{line}: second operating_conditions {group_arguments[0]!r}")
                conditions[group_arguments[0]] = {"line": line}
            continue
        if CLOSE.match(text):
            if len(groups) < 2:
                raise KitError(f"{path}:{line}: closing brace outside any group of the header")
            groups.pop()
            continue
        if not groups:
            raise KitError(f"{path}:{line}: statement before the library group")

        depth = len(groups)
        match = SIMPLE.match(text)
        if match:
            key, value = match.group(1), match.group(2)
            if depth == 1:
                if key in simple and simple[key][1] != value:
                    raise KitError(f"{path}:{line}: {key} repeated with another value (line {simple[key][0]})")
                simple[key] = (line, value)
            elif groups[-1][0] == "operating_conditions" and depth == 2:
                condition = conditions[groups[-1][1][0]]
                if key in CONDITION_NUMBERS:
                    condition[key] = number(unquote(value), path, line)
                elif key in CONDITION_TEXTS:
                    condition[key] = unquote(value)
            continue
        match = COMPLEX.match(text)
        if match:
            key, values = match.group(1), arguments(match.group(2), path, line)
            if depth != 1:
                continue
            if key == "capacitive_load_unit":
                if len(values) != 2:
                    raise KitError(f"{path}:{line}: capacitive_load_unit needs a number and a unit")
                load_units.append((line, (number(values[0], path, line), values[1])))
            elif key == "voltage_map":
                if len(values) != 2:
                    raise KitError(f"{path}:{line}: voltage_map needs a name and a voltage")
                volts = number(values[1], path, line)
                if voltage_map.get(values[0], volts) != volts:
                    raise KitError(f"{path}:{line}: voltage_map {values[0]} repeated with another voltage")
                voltage_map[values[0]] = volts
            continue
        raise KitError(f"{path}:{line}: unparsed line {text!r}")

    # Collect the interface keys
    header = {}
    for key in TEXT_KEYS + NUMBER_KEYS:
        if key not in simple:
            raise KitError(f"{path}: no {key} in the library header ({span})")
        line, value = simple[key]
        header[key] = unquote(value) if key in TEXT_KEYS else number(unquote(value), path, line)
    if len(load_units) != 1:
        raise KitError(f"{path}: expected one capacitive_load_unit in the library header ({span}), found {len(load_units)}")
    header["capacitive_load_unit"] = load_units[0][1]
    if not voltage_map:
        raise KitError(f"{path}: no voltage_map in the library header ({span})")
    header["voltage_map"] = voltage_map
    for name, condition in conditions.items():
        for key in CONDITION_NUMBERS + CONDITION_TEXTS:
            if key not in condition:
                raise KitError(f"{path}:{condition['line']}: operating_conditions {name!r} has no {key}")
        del condition["line"]
    header["operating_conditions"] = conditions

    # Check the file against the corner it was read for
    expected = {
        "default_operating_conditions": target.name,
        "nom_voltage": target.vdd,
        "nom_temperature": target.temp,
    }
    for key, value in expected.items():
        if header[key] != value:
            raise KitError(f"{path}:{simple[key][0]}: {key} is {header[key]!r}, corner {target.name} needs {value!r}")
    if target.name not in conditions:
        raise KitError(f"{path}: no operating_conditions {target.name!r} in the library header ({span})")
    return header
