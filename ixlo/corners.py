"""Analysis corners."""

from dataclasses import dataclass

from ixlo.paths import pdk_root

LIBRARY = "sky130_fd_sc_hd"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def kit_liberty(self):
        return pdk_root() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{self.name}.lib"

    @property
    def extrapolated(self):
        """True where the temperature lies outside the kit's shipped ss corners."""
        return not (-40.0 <= self.temp <= 100.0)


CORNERS = {
    "ss_n40C_1v60": Corner("ss_n40C_1v60", "ss", 1.60, -40.0),
    "ss_100C_1v60": Corner("ss_100C_1v60", "ss", 1.60, 100.0),
}


def corner(name):
    """The corner of that name; an unknown name is an error."""
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}; Ixlo knows {', '.join(CORNERS)}") from None
