"""Magic tech file reader."""

import functools
import os
import re
from dataclasses import dataclass

from scipy.constants import epsilon_0

from ixlo.kit import KitError
from ixlo.kit.source import kit_path, number, read_lines

# Magic type and plane of each routing layer
METAL_LAYERS = {
    "met2": ("allm2", "metal2"),
    "met3": ("allm3", "metal3"),
    "met4": ("allm4", "metal4"),
}

DEFAULT_STYLE = "ngspice()"
DRC_STYLE = "drc(full)"

TOKEN = re.compile(r'"[^"]*"|\S+')

# Magic scalefactor units for cifoutput styles, in um
CIF_UNITS_UM = {"nanometers": 1e-3, "angstroms": 1e-4}
CENTIMICRON_UM = 1e-2


@dataclass(frozen=True)
class Metal:
    """One routing layer as the extraction style and the DRC rules give it.

    Units: sheet_res in ohm per square, area_cap in F/um^2, fringe_cap in
    F/um of edge, sidewall_cap in F (coupling per um of facing edge at
    spacing s um is sidewall_cap / (s + sidewall_offset)), lengths in um.
    """

    name: str
    sheet_res: float
    area_cap: float
    fringe_cap: float
    sidewall_cap: float
    sidewall_offset: float
    height: float
    thickness: float
    min_width: float
    min_spacing: float

    @property
    def dielectric_constant(self):
        area_cap_per_m2 = self.area_cap * 1e12
        height_m = self.height * 1e-6
        return area_cap_per_m2 * height_m / epsilon_0

    def coupling_per_um(self, spacing):
        """Sidewall coupling in F per um of facing edge at that spacing (um)."""
        return self.sidewall_cap / (spacing + self.sidewall_offset)


def tech_file():
    return kit_path("libs.tech", "magic", "sky130A.tech")


def statements(path):
    """Logical lines of a tech file as (line number, tokens), comments dropped."""
    lines = read_lines(path)
    result = []
    pending = None
    for index, raw in enumerate(lines, start=1):
        text = raw.rstrip()
        if pending is None and (not text.strip() or text.lstrip().startswith("#")):
            continue

        # Join backslash continuations
        continued = text.endswith("\\")
        if continued:
            text = text[:-1]
        if pending is None:
            pending = (index, text)
        else:
            pending = (pending[0], pending[1] + " " + text)
        if continued:
            continue

        first, joined = pending
        pending = None
        tokens = TOKEN.findall(joined)
        if tokens:
            result.append((first, tokens))
    if pending is not None:
        raise KitError(f"{path}:{pending[0]}: continuation runs past the end of the file")
    return result


def section(path, name):
    """Statements of one section, without its header and end lines."""
    inside = None
    body = []
    for line, tokens in statements(path):
        if inside is None:
            if len(tokens) != 1:
                raise KitError(f"{path}:{line}: expected a section name, found {' '.join(tokens)!r}")
            inside = tokens[0]
            continue
        if tokens == ["end"]:
            if inside == name:
                return body
            inside = None
            continue
        if inside == name:
            body.append((line, tokens))
    if inside is not None:
        raise KitError(f"{path}: section {inside!r} has no end line")
    raise KitError(f"{path}: no {name!r} section")


def style_names(base, tokens, path, line):
    """Full names of the styles a style line declares."""
    if len(tokens) == 2:
        return [base]
    if len(tokens) == 4 and tokens[2] == "variants":
        return [base + variant.strip() for variant in tokens[3].split(",")]
    raise KitError(f"{path}:{line}: unparsed style line {' '.join(tokens)!r}")


def style_body(path, section_name, name):
    """Statements of one style of a section that apply to that variant."""
    found = False
    known = []
    active = False
    body = []
    for line, tokens in section(path, section_name):
        if tokens[0] == "style":
            if len(tokens) < 2:
                raise KitError(f"{path}:{line}: style line without a name")
            names = style_names(tokens[1], tokens, path, line)
            known.extend(names)
            if found:
                break
            found = active = name in names
            continue
        if not found:
            continue

        # Follow variants lines the way Magic matches them, by the end of the style name
        if tokens[0] == "variants":
            if len(tokens) != 2:
                raise KitError(f"{path}:{line}: unparsed variants line {' '.join(tokens)!r}")
            variants = [variant.strip() for variant in tokens[1].split(",")]
            active = any(variant == "*" or name.endswith(variant) for variant in variants)
            continue
        if active:
            body.append((line, tokens))
    if not found:
        raise KitError(f"{path}: {section_name} section has no style {name!r}; it has {', '.join(known)}")
    return body


def type_list(field):
    """Magic types of a field such as allm2,m2fill or (allm2)/metal2."""
    return field.replace("(", "").replace(")", "").split(",")


def single(matches, path, what):
    """The one value a set of (line, value) matches agrees on."""
    if not matches:
        raise KitError(f"{path}: no {what}")
    first_line, first_value = matches[0]
    for line, value in matches[1:]:
        if value != first_value:
            raise KitError(
                f"{path}:{line}: {what} is {value}, but line {first_line} gives {first_value}"
            )
    return first_value


def extract_values(path, style_name, magic_type, plane):
    """Raw extraction numbers of one Magic type, in the file's own units."""
    body = style_body(path, "extract", style_name)
    units = []
    resist, area, perimeter, sidewall, height = [], [], [], [], []
    for line, tokens in body:
        key = tokens[0]
        if key == "units":
            units.append((line, " ".join(tokens[1:])))
        elif key == "resist" and len(tokens) >= 3:
            types, _, resist_plane = tokens[1].partition("/")
            if magic_type in type_list(types) and resist_plane == plane:
                if len(tokens) != 3:
                    raise KitError(f"{path}:{line}: unexpected resist line {' '.join(tokens)!r}")
                resist.append((line, number(tokens[2], path, line)))
        elif key in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
            if len(tokens) < 3 or magic_type not in type_list(tokens[1]) or tokens[2] != plane:
                continue
            if key == "defaultsidewall":
                if len(tokens) != 5:
                    raise KitError(
                        f"{path}:{line}: defaultsidewall needs a capacitance and an offset, "
                        f"found {' '.join(tokens)!r}"
                    )
                sidewall.append((line, (number(tokens[3], path, line), number(tokens[4], path, line))))
                continue
            if len(tokens) != 4:
                raise KitError(f"{path}:{line}: unexpected {key} line {' '.join(tokens)!r}")
            (area if key == "defaultareacap" else perimeter).append((line, number(tokens[3], path, line)))
        elif key == "height" and len(tokens) >= 2 and magic_type in type_list(tokens[1]):
            if len(tokens) != 4:
                raise KitError(f"{path}:{line}: unparsed height line {' '.join(tokens)!r}")
            height.append((line, (number(tokens[2], path, line), number(tokens[3], path, line))))

    # Read values per micron. The cscale and lambda lines only scale what Magic writes to .ext files, so they are not read.
    where = f"in extract style {style_name}"
    unit = single(units, path, f"units line {where}")
    if unit not in ("microns", "um"):
        raise KitError(f"{path}: extract style {style_name} has units {unit!r}; Ixlo reads microns only")
    return {
        "resist": single(resist, path, f"resist line for {magic_type}/{plane} {where}"),
        "defaultareacap": single(area, path, f"defaultareacap line for {magic_type} {plane} {where}"),
        "defaultperimeter": single(perimeter, path, f"defaultperimeter line for {magic_type} {plane} {where}"),
        "defaultsidewall": single(sidewall, path, f"defaultsidewall line for {magic_type} {plane} {where}"),
        "height": single(height, path, f"height line for {magic_type} {where}"),
    }


def lambda_um(path, cif_style):
    """Size of one Magic unit in um, from the scalefactor of a cifoutput style."""
    scales = []
    for line, tokens in style_body(path, "cifoutput", cif_style):
        if tokens[0] != "scalefactor":
            continue
        if len(tokens) < 2 or len(tokens) > 4:
            raise KitError(f"{path}:{line}: unparsed scalefactor line {' '.join(tokens)!r}")
        scale = number(tokens[1], path, line)
        unit = CENTIMICRON_UM
        rest = tokens[2:]
        if rest and rest[-1] in CIF_UNITS_UM:
            unit = CIF_UNITS_UM[rest.pop()]
        if rest:
            number(rest[0], path, line)
        scales.append((line, scale * unit))
    return single(scales, path, f"scalefactor in cifoutput style {cif_style}")


def drc_rules(path, magic_type):
    """Minimum width and spacing of one Magic type in um."""
    body = style_body(path, "drc", DRC_STYLE)
    scales, cif_styles, widths, spacings = [], [], [], []
    for line, tokens in body:
        key = tokens[0]
        if key == "scalefactor":
            if len(tokens) != 2:
                raise KitError(f"{path}:{line}: unparsed scalefactor line {' '.join(tokens)!r}")
            scales.append((line, number(tokens[1], path, line)))
        elif key == "cifstyle":
            if len(tokens) != 2:
                raise KitError(f"{path}:{line}: unparsed cifstyle line {' '.join(tokens)!r}")
            cif_styles.append((line, tokens[1]))
        elif key == "width" and len(tokens) >= 3 and magic_type in type_list(tokens[1]):
            widths.append((line, number(tokens[2], path, line)))
        elif key == "spacing" and len(tokens) >= 4 and magic_type in type_list(tokens[1]) \
                and magic_type in type_list(tokens[2]):
            spacings.append((line, number(tokens[3], path, line)))

    where = f"in drc style {DRC_STYLE}"
    scale = single(scales, path, f"scalefactor {where}")
    unit = lambda_um(path, single(cif_styles, path, f"cifstyle {where}")) / scale
    width = single(widths, path, f"width rule for {magic_type} {where}")
    spacing = single(spacings, path, f"spacing rule for {magic_type} {where}")
    return width * unit, spacing * unit


def metal(layer, style=DEFAULT_STYLE, path=None):
    """Metal of a routing layer (met2, met3, met4) in one extraction style."""
    if layer not in METAL_LAYERS:
        raise KitError(f"unknown metal layer {layer!r}; Ixlo reads {', '.join(METAL_LAYERS)}")
    path = tech_file() if path is None else path
    return _metal(layer, style, str(path), *_stamp(path))


def _stamp(path):
    """Modification time and size, so that a changed file is read again."""
    try:
        status = os.stat(path)
    except OSError:
        raise KitError(f"{path}: kit file not found") from None
    return status.st_mtime_ns, status.st_size


@functools.lru_cache(maxsize=64)
def _metal(layer, style, path, mtime_ns, size):
    magic_type, plane = METAL_LAYERS[layer]
    values = extract_values(path, style, magic_type, plane)
    sidewall_cap, sidewall_offset = values["defaultsidewall"]
    height, thickness = values["height"]
    min_width, min_spacing = drc_rules(path, magic_type)

    # Convert milliohm per square and attofarads to SI
    return Metal(
        name=layer,
        sheet_res=values["resist"] * 1e-3,
        area_cap=values["defaultareacap"] * 1e-18,
        fringe_cap=values["defaultperimeter"] * 1e-18,
        sidewall_cap=sidewall_cap * 1e-18,
        sidewall_offset=sidewall_offset,
        height=height,
        thickness=thickness,
        min_width=min_width,
        min_spacing=min_spacing,
    )
