"""Interconnect resistor models."""

import re

from ixlo.kit import KitError
from ixlo.kit.source import kit_path, number, read_lines
from ixlo.kit.tech import METAL_LAYERS

# Generic resistor model of each routing layer
RESISTOR_MODELS = {layer: f"sky130_fd_pr__res_generic_m{layer[-1]}" for layer in METAL_LAYERS}

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
PARAMETER = re.compile(r"\{\s*(\w+)\s*\}")


def models_file():
    return kit_path("libs.tech", "combined", "continuous", "models_resistors.spice")


def spice_statements(path):
    """SPICE statements as (first line, text), with + continuations joined."""
    result = []
    for index, raw in enumerate(read_lines(path), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not result:
                raise KitError(f"{path}:{index}: continuation line with nothing to continue")
            first, joined = result[-1]
            result[-1] = (first, joined + " " + text[1:])
        else:
            result.append((index, text))
    return result


def parameter(path, name):
    """The number a .param statement gives that name."""
    found = []
    for line, text in spice_statements(path):
        if not text.lower().startswith(".param"):
            continue
        for key, value in ASSIGNMENT.findall(text[len(".param"):]):
            if key == name:
                found.append((line, number(value, path, line)))
    if not found:
        raise KitError(f"{path}: no .param {name}")
    first_line, first_value = found[0]
    for line, value in found[1:]:
        if value != first_value:
            raise KitError(f"{path}:{line}: .param {name} is {value}, but line {first_line} gives {first_value}")
    return first_value


def model_tc(model, path=None):
    """(tc1, tc2, tref) of one resistor .model of the kit."""
    path = models_file() if path is None else path
    cards = []
    for line, text in spice_statements(path):
        tokens = text.split()
        if len(tokens) >= 3 and tokens[0].lower() == ".model" and tokens[1] == model:
            cards.append((line, text))
    if not cards:
        raise KitError(f"{path}: no .model {model}")
    if len(cards) > 1:
        raise KitError(f"{path}:{cards[1][0]}: second .model {model}, the first is on line {cards[0][0]}")
    line, text = cards[0]
    fields = dict(ASSIGNMENT.findall(text))

    # Resolve each coefficient, either a number or one {parameter}
    values = []
    for key in ("tc1", "tc2", "tref"):
        if key not in fields:
            raise KitError(f"{path}:{line}: .model {model} has no {key}")
        value = fields[key]
        reference = PARAMETER.fullmatch(value)
        if reference:
            values.append(parameter(path, reference.group(1)))
        elif value.startswith("{"):
            raise KitError(f"{path}:{line}: {key} = {value} is an expression Ixlo does not evaluate")
        else:
            values.append(number(value, path, line))
    return tuple(values)


def metal_tc(layer, path=None):
    """(tc1, tc2, tref) of the generic resistor model of a routing layer."""
    if layer not in RESISTOR_MODELS:
        raise KitError(f"unknown metal layer {layer!r}; Ixlo reads {', '.join(RESISTOR_MODELS)}")
    return model_tc(RESISTOR_MODELS[layer], path)


def scale_at(coefficients, temp):
    """Resistance at temp (C) over resistance at tref, from (tc1, tc2, tref)."""
    tc1, tc2, tref = coefficients
    delta = temp - tref
    return 1.0 + tc1 * delta + tc2 * delta * delta


def resistance_scale(layer, temp, path=None):
    """Resistance at temp (C) over resistance at the model's tref."""
    return scale_at(metal_tc(layer, path), temp)


# Kit resistor model of each cut. Magic's contact resistances (mcon 9.3, via 4.5, via2 3.41, via3 3.41 ohm) are the
# nominal values of these models, so each cut is scaled to the corner with its model's tc1 and tc2, as a metal run is.
CUT_MODELS = {"mcon": "mrcl1", "via": "mrcvia", "via2": "mrcvia2", "via3": "mrcvia3"}


def cut_tc(cut, path=None):
    """(tc1, tc2, tref) of the kit's resistor model of a contact or via."""
    if cut not in CUT_MODELS:
        raise KitError(f"unknown cut {cut!r}; Ixlo reads {', '.join(CUT_MODELS)}")
    return model_tc(CUT_MODELS[cut], path)


def cut_scale(cut, temp, path=None):
    """Resistance of a cut at temp (C) over its resistance at the model's tref."""
    return scale_at(cut_tc(cut, path), temp)
