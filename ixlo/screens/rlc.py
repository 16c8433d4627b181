"""RLC line runs."""

import math
from dataclasses import dataclass, replace

from ixlo import spice
from ixlo.delay.direct import START_NS, levels, ramp
from ixlo.screens.inductance import InductanceError, positive

SETTLE_FRACTION = 0.01
NEAR, FAR, SOURCE = "near", "far", "ramp"

# Window after each edge: 40 flight times let a line driven well below its impedance ring down through about 20
# round trips, and 10 Elmore time constants settle its RC ladder
WINDOW_FLIGHTS = 40
WINDOW_TIME_CONSTANTS = 10

# Maximum step: a fiftieth of the ramp's full swing, and a quarter of one section's flight time
STEPS_PER_RAMP = 50
STEPS_PER_SECTION = 4


class RlcError(RuntimeError):
    """A line that cannot be written or run, or a run whose measures cannot be read."""


@dataclass(frozen=True)
class FarEnd:
    """Far-end delay from the ramp's 50% point to the far end's and far-end 20-80% slew of each edge (s)."""

    delay_rise: float
    slew_rise: float
    delay_fall: float
    slew_fall: float


@dataclass(frozen=True)
class Comparison:
    """The RLC run and the RC run of one line, and their differences in percent of the RC run."""

    rlc: FarEnd
    rc: FarEnd

    def delay_pct(self, edge="rise"):
        return percent(getattr(self.rlc, f"delay_{edge}"), getattr(self.rc, f"delay_{edge}"))

    def slew_pct(self, edge="rise"):
        return percent(getattr(self.rlc, f"slew_{edge}"), getattr(self.rc, f"slew_{edge}"))


def percent(value, reference):
    return 100 * (value - reference) / reference


def count_of(sections):
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise RlcError(f"section count {sections!r} must be a whole number of at least 1")
    return sections


def must_be_positive(value, what):
    try:
        return positive(value, what)
    except InductanceError as error:
        raise RlcError(str(error)) from None


def checked(line):
    """The line, refused where R or C is not positive or L is negative."""
    must_be_positive(line.resistance, "line resistance (ohm/m)")
    must_be_positive(line.capacitance, "line capacitance (F/m)")
    if isinstance(line.inductance, bool) or not (math.isfinite(line.inductance) and line.inductance >= 0):
        raise RlcError(f"line inductance {line.inductance!r} H/m must not be negative")
    return line


def pi_ladder(line, length_m, sections, near=NEAR, far=FAR):
    """Cards of the line in pi sections from near to far: each section a series R and L of its length, with half its C
    at each end. A line with no inductance gets no L cards, so that it is the RC ladder."""
    checked(line)
    count = count_of(sections)
    step = must_be_positive(length_m, "line length (m)") / count
    ohm, henry, farad = line.resistance * step, line.inductance * step, line.capacitance * step
    nodes = [near] + [f"n{k}" for k in range(1, count)] + [far]

    # Write the series branches
    cards = []
    for k in range(count):
        if henry > 0:
            cards.append(f"R{k + 1} {nodes[k]} m{k + 1} {ohm:.12g}")
            cards.append(f"L{k + 1} m{k + 1} {nodes[k + 1]} {henry:.12g}")
        else:
            cards.append(f"R{k + 1} {nodes[k]} {nodes[k + 1]} {ohm:.12g}")

    # Write the node capacitances
    for k, node in enumerate(nodes):
        share = farad / 2 if k in (0, count) else farad
        cards.append(f"C{k} {node} 0 {share:.12g}")
    return cards


def elmore_s(line, length_m, source_ohm, load_f):
    """Elmore delay of the RC ladder to its far end, behind the source resistance."""
    wire_ohm, wire_f = line.resistance * length_m, line.capacitance * length_m
    return source_ohm * (wire_f + load_f) + wire_ohm * (wire_f / 2 + load_f)


def timing(line, length_m, ramp_s, source_ohm, load_f, corner, sections):
    """Window after each edge and maximum step (s) of a line's runs, from the line with its inductance."""
    level = levels(corner)
    full = ramp_s / (level["high_rise"] - level["low_rise"])
    settle = max(WINDOW_FLIGHTS * line.flight * length_m,
                 WINDOW_TIME_CONSTANTS * elmore_s(line, length_m, source_ohm, load_f))
    step = full / STEPS_PER_RAMP
    if line.inductance > 0:
        step = min(step, line.flight * length_m / sections / STEPS_PER_SECTION)
    return full + settle, step


def deck(line, length_m, ramp_s, source_ohm, load_f, corner, sections, title, window_s=None, max_step_s=None):
    """The deck of one line run and what its log must hold: the deck text, and the far end's wanted level at each
    settle check."""
    must_be_positive(ramp_s, "ramp transition (s)")
    must_be_positive(source_ohm, "source resistance (ohm)")
    if isinstance(load_f, bool) or not (math.isfinite(load_f) and load_f >= 0):
        raise RlcError(f"far-end load {load_f!r} F must not be negative")
    ladder = pi_ladder(line, length_m, sections)
    window, step = timing(line, length_m, ramp_s, source_ohm, load_f, corner, sections)
    window, step = window_s or window, max_step_s or step
    vdd = corner.vdd
    level = levels(corner)

    # Ramp up, hold for a window, ramp down and hold again
    card, full_ns = ramp(SOURCE, ramp_s * 1e9, window * 1e9, vdd, level)
    fall = START_NS * 1e-9 + full_ns * 1e-9 + window
    stop = fall + full_ns * 1e-9 + window

    # Measure each edge, the fall after the far end has settled high
    measures = []
    for edge, delay_at in (("rise", ""), ("fall", f" td={fall:.6g}")):
        low, high = level[f"low_{edge}"] * vdd, level[f"high_{edge}"] * vdd
        first, second = (low, high) if edge == "rise" else (high, low)
        measures.append(f"meas tran d_{edge} trig v({SOURCE}) val={level[f'input_{edge}'] * vdd:g}{delay_at} {edge}=1 "
                        f"targ v({FAR}) val={level[f'delay_{edge}'] * vdd:g}{delay_at} {edge}=1")
        measures.append(f"meas tran s_{edge} trig v({FAR}) val={first:g}{delay_at} {edge}=1 "
                        f"targ v({FAR}) val={second:g}{delay_at} {edge}=1")
    settles = [(fall - 0.02 * window, vdd), (stop - 0.02 * window, 0.0)]
    measures += [f"meas tran v_settle{k} find v({FAR}) at={time:.6g}" for k, (time, _) in enumerate(settles)]

    text = spice.render("rlc", corner=corner.name, title=title,
                        source="\n".join([card, f"Rsource {SOURCE} {NEAR} {source_ohm:.12g}"]),
                        sections=f"{sections} pi sections of {length_m / sections * 1e6:.6g} um",
                        ladder="\n".join(ladder), load=f"Cload {FAR} 0 {load_f:.12g}",
                        saves=f"v({SOURCE}) v({NEAR}) v({FAR})", step=f"{step:.4g}", stop=f"{stop:.6g}",
                        max_step=f"{step:.4g}", measures="\n".join(measures))
    return text, [wanted for _, wanted in settles]


def run_line(line, length_m, ramp_s, source_ohm, load_f, corner, sections, title, use_cache=True, window_s=None,
             max_step_s=None):
    """Far-end delay and slew of both edges of one line run in ngspice, in its own run folder rlc_<title>."""
    text, wanted = deck(line, length_m, ramp_s, source_ohm, load_f, corner, sections, title, window_s, max_step_s)
    name = f"rlc_{title}"
    values = spice.measures(spice.run(text, name, use_cache=use_cache), source=name)

    # Check that the far end settled before each next edge
    try:
        for k, level in enumerate(wanted):
            got = values[f"v_settle{k}"]
            if abs(got - level) > SETTLE_FRACTION * corner.vdd:
                raise RlcError(f"{name}: the far end sat at {got:.4g} V, not within 1% of {level:g} V, before the next "
                               "edge")
        found = FarEnd(values["d_rise"], values["s_rise"], values["d_fall"], values["s_fall"])
    except KeyError as missing:
        raise RlcError(f"{name}: the ngspice log holds no measure {missing}") from None
    for field, value in vars(found).items():
        if not value > 0:
            raise RlcError(f"{name}: far-end {field.replace('_', ' ')} {value:g} s is not positive")
    return found


def rlc_against_rc(line, length_m, ramp_s, source_ohm, load_f, corner, segments, title="line", use_cache=True):
    """The line run with its inductance and again with none, on the same window and step."""
    window, step = timing(checked(line), length_m, ramp_s, source_ohm, load_f, corner, count_of(segments))
    common = (length_m, ramp_s, source_ohm, load_f, corner, segments)
    rlc = run_line(line, *common, f"{title}_rlc", use_cache, window, step)
    rc = run_line(replace(line, inductance=0.0), *common, f"{title}_rc", use_cache, window, step)
    return Comparison(rlc, rc)
