"""Cell LEF reader."""

from ixlo.corners import LIBRARY
from ixlo.kit import KitError
from ixlo.kit.source import kit_path, number, read_lines

PREFIX = f"{LIBRARY}__"
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
SUPPLY_USES = ("POWER", "GROUND")


def lef_file():
    return kit_path("libs.ref", LIBRARY, "lef", f"{LIBRARY}.lef")


def full_name(cell):
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def statement(raw):
    """Tokens of one LEF statement line, without its semicolon."""
    tokens = raw.split("#", 1)[0].split()
    if tokens and tokens[-1] == ";":
        tokens.pop()
    elif tokens and tokens[-1].endswith(";"):
        tokens[-1] = tokens[-1][:-1]
    return tokens


def macro(cell, path=None):
    """SIZE and pins of one MACRO as {"size", "size_line", "pins", "line"}."""
    path = lef_file() if path is None else path
    name = full_name(cell)
    lines = read_lines(path)

    start = None
    for index, raw in enumerate(lines, start=1):
        tokens = raw.split()
        if tokens[:2] == ["MACRO", name] and len(tokens) == 2:
            start = index
            break
    if start is None:
        raise KitError(f"{path}: no MACRO {name}")

    result = {"line": start, "size": None, "size_line": None, "pins": {}}
    pin = None
    block = None
    for index in range(start + 1, len(lines) + 1):
        tokens = statement(lines[index - 1])
        if not tokens:
            continue

        # Skip PORT and OBS geometry up to its bare END
        if block is not None:
            if tokens == ["END"]:
                block = None
            continue
        if tokens[0] in ("PORT", "OBS"):
            block = tokens[0]
            continue

        if tokens[0] == "END":
            if len(tokens) != 2:
                raise KitError(f"{path}:{index}: unparsed END line {lines[index - 1].strip()!r}")
            if pin is not None and tokens[1] == pin:
                pin = None
                continue
            if pin is None and tokens[1] == name:
                return result
            raise KitError(f"{path}:{index}: END {tokens[1]} does not close {pin or name}")
        if pin is None:
            if tokens[0] == "SIZE":
                if len(tokens) != 4 or tokens[2] != "BY":
                    raise KitError(f"{path}:{index}: unparsed SIZE line {lines[index - 1].strip()!r}")
                if result["size"] is not None:
                    raise KitError(f"{path}:{index}: second SIZE in MACRO {name}")
                result["size"] = (number(tokens[1], path, index), number(tokens[3], path, index))
                result["size_line"] = index
            elif tokens[0] == "PIN":
                if len(tokens) != 2:
                    raise KitError(f"{path}:{index}: unparsed PIN line {lines[index - 1].strip()!r}")
                pin = tokens[1]
                if pin in result["pins"]:
                    raise KitError(f"{path}:{index}: second PIN {pin} in MACRO {name}")
                result["pins"][pin] = {"line": index, "direction": None, "use": None}
            elif tokens[0] == "MACRO":
                raise KitError(f"{path}:{index}: MACRO {name} has no END line")
            continue

        # Read direction and use of the pin
        if tokens[0] in ("DIRECTION", "USE"):
            if len(tokens) < 2:
                raise KitError(f"{path}:{index}: unparsed {tokens[0]} line {lines[index - 1].strip()!r}")
            result["pins"][pin][tokens[0].lower()] = (index, tokens[1:])
    raise KitError(f"{path}: MACRO {name} has no END line")


def cell_size(cell, path=None):
    """(width, height) of a cell in um."""
    found = macro(cell, path)
    if found["size"] is None:
        raise KitError(f"{path or lef_file()}:{found['line']}: MACRO {full_name(cell)} has no SIZE")
    return found["size"]


def cell_area(cell, path=None):
    """Area of a cell in um^2."""
    width, height = cell_size(cell, path)
    return width * height


def cell_pins(cell, path=None):
    """Signal pins of a cell, name to direction (input, output or inout)."""
    path = lef_file() if path is None else path
    pins = {}
    for pin, fields in macro(cell, path)["pins"].items():
        if fields["use"] is not None:
            line, use = fields["use"]
            if len(use) != 1:
                raise KitError(f"{path}:{line}: unparsed USE of pin {pin}")
            if use[0] in SUPPLY_USES:
                continue
        if fields["direction"] is None:
            raise KitError(f"{path}:{fields['line']}: signal pin {pin} has no DIRECTION")
        line, direction = fields["direction"]
        if direction[0] not in DIRECTIONS or (len(direction) > 1 and direction != ["OUTPUT", "TRISTATE"]):
            raise KitError(f"{path}:{line}: unknown DIRECTION {' '.join(direction)} of pin {pin}")
        pins[pin] = DIRECTIONS[direction[0]]
    return pins
