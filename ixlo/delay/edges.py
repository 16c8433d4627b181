"""Edge thresholds."""

import math
from dataclasses import dataclass

EDGES = ("rise", "fall")


class HeaderError(ValueError):
    """A Liberty header that lacks a threshold or holds one that cannot be used."""


def _percent(header, key):
    if key not in header:
        raise HeaderError(f"Liberty header has no {key}")
    try:
        value = float(header[key])
    except (TypeError, ValueError):
        raise HeaderError(f"Liberty header {key} is not a number ({header[key]!r})") from None
    if not 0 < value < 100:
        raise HeaderError(f"Liberty header {key} = {value!r} lies outside (0, 100) percent")
    return value


def check_edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge {edge!r} must be 'rise' or 'fall'")
    return edge


@dataclass(frozen=True)
class Thresholds:
    """Crossing levels of one output edge, as fractions of a unit rising swing.

    A falling edge is read as the rising waveform 1 - v/Vdd, so early is the first
    slew crossing in time and late the second, for either edge.
    """

    edge: str
    mid: float
    early: float
    late: float
    derate: float

    @classmethod
    def from_header(cls, header, edge):
        check_edge(edge)
        output = _percent(header, f"output_threshold_pct_{edge}") / 100
        lower = _percent(header, f"slew_lower_threshold_pct_{edge}") / 100
        upper = _percent(header, f"slew_upper_threshold_pct_{edge}") / 100
        if not lower < upper:
            raise HeaderError(f"Liberty header slew thresholds of {edge} are not lower < upper ({lower}, {upper})")

        if "slew_derate_from_library" not in header:
            raise HeaderError("Liberty header has no slew_derate_from_library")
        try:
            derate = float(header["slew_derate_from_library"])
        except (TypeError, ValueError):
            raise HeaderError(
                f"Liberty header slew_derate_from_library is not a number ({header['slew_derate_from_library']!r})"
            ) from None
        if not (math.isfinite(derate) and derate > 0):
            raise HeaderError(f"Liberty header slew_derate_from_library = {derate!r} must be positive")

        if edge == "rise":
            return cls(edge, output, lower, upper, derate)
        return cls(edge, 1 - output, 1 - upper, 1 - lower, derate)

    @property
    def span(self):
        """Fraction of the swing between the two slew thresholds."""
        return self.late - self.early

    def ramp_time(self, table_slew):
        """0-100% time (ns) of a ramp whose threshold-to-threshold time matches a table transition."""
        return table_slew * self.derate / self.span
