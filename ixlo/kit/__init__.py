"""Kit readers."""


class KitError(RuntimeError):
    """A kit file is missing, lacks a fact, or holds a line that cannot be read."""


# Node of the sky130 process
FEATURE_SIZE_UM = 0.13

from ixlo.kit.liberty import liberty_header  # noqa: E402
from ixlo.kit.tech import Metal, metal, METAL_LAYERS  # noqa: E402
from ixlo.kit.models import metal_tc, resistance_scale  # noqa: E402
from ixlo.kit.lef import cell_area, cell_size, cell_pins  # noqa: E402

__all__ = [
    "KitError",
    "FEATURE_SIZE_UM",
    "liberty_header",
    "Metal",
    "METAL_LAYERS",
    "metal",
    "metal_tc",
    "resistance_scale",
    "cell_area",
    "cell_size",
    "cell_pins",
]
