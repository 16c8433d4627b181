"""Second writer of an RLC line."""

import math

from ixlo import spice
from ixlo.kit import liberty_header

# Settling time after each edge, in the line's round trips and in its lumped RC time constants
ROUND_TRIPS = 30
TIME_CONSTANTS = 20

# Time step, in parts of one T section's flight time and of the ramp
SECTION_PARTS = 5
RAMP_PARTS = 100
SETTLED = 0.01


class LineReferenceError(RuntimeError):
    """A reference line that cannot be written or run, or a log without its crossings."""


def t_sections(resistance, inductance, capacitance, length_m, count):
    """Cards of a uniform line in count T sections from node a0 to node a<count>: half the section's R and L on each
    side of its C, which sits at the section's middle node b<k>."""
    if not (isinstance(count, int) and count >= 1):
        raise LineReferenceError(f"T section count {count!r} must be a whole number of at least 1")
    if not (length_m > 0 and resistance > 0 and capacitance > 0 and inductance >= 0):
        raise LineReferenceError(f"line of {length_m!r} m with R {resistance!r} ohm/m, L {inductance!r} H/m and C "
                                 f"{capacitance!r} F/m cannot be written")
    section = length_m / count
    half_ohm = resistance * section / 2
    half_henry = inductance * section / 2
    cards = []
    for k in range(count):
        left, middle, right = f"a{k}", f"b{k}", f"a{k + 1}"

        # Write the left half, the shunt C, then the right half
        cards.append(f"Rl{k} {left} p{k} {half_ohm:.12g}")
        cards.append(f"Ll{k} p{k} {middle} {half_henry:.12g}")
        cards.append(f"Cs{k} {middle} 0 {capacitance * section:.12g}")
        cards.append(f"Rr{k} {middle} q{k} {half_ohm:.12g}")
        cards.append(f"Lr{k} q{k} {right} {half_henry:.12g}")
    return cards


def far_delays(line, length_m, ramp_s, source_ohm, load_f, corner, count, title, use_cache=True):
    """Far-end delay (s) of a rising and a falling ideal ramp on the line in count T sections, each taken from the
    ramp's input threshold to the far end's output threshold of the Liberty header of the corner. The ramp's 20-80%
    time, by the header's slew thresholds, is ramp_s."""
    header = liberty_header(corner)
    vdd = corner.vdd
    low, high = header["slew_lower_threshold_pct_rise"] / 100, header["slew_upper_threshold_pct_rise"] / 100
    swing = ramp_s / (high - low)
    far = f"a{count}"
    cards = t_sections(line.resistance, line.inductance, line.capacitance, length_m, count)

    # Size the hold after each edge and the step
    round_trip = 2 * length_m * math.sqrt(line.inductance * line.capacitance)
    lumped = (source_ohm + line.resistance * length_m) * (line.capacitance * length_m + load_f)
    hold = swing + max(ROUND_TRIPS * round_trip, TIME_CONSTANTS * lumped)
    step = swing / RAMP_PARTS
    if round_trip > 0:
        step = min(step, round_trip / 2 / count / SECTION_PARTS)

    # Ramp up, hold, ramp down, hold
    begin = 2 * swing
    down = begin + swing + hold
    stop = down + swing + hold
    points = [(0, 0), (begin, 0), (begin + swing, vdd), (down, vdd), (down + swing, 0)]
    source = [f"Vs src 0 pwl({' '.join(f'{time:.9e} {volts:g}' for time, volts in points)})",
              f"Rs src a0 {source_ohm:.12g}"]

    # Time each crossing on its own, and the far end's level at the end of each hold
    measures = []
    for edge, after in (("rise", 0.0), ("fall", down)):
        into = header[f"input_threshold_pct_{edge}"] / 100 * vdd
        out = header[f"output_threshold_pct_{edge}"] / 100 * vdd
        measures.append(f"meas tran t_src_{edge} when v(src)={into:g} {edge}=1 td={after:.9e}")
        measures.append(f"meas tran t_far_{edge} when v({far})={out:g} {edge}=1 td={after:.9e}")
    measures.append(f"meas tran level_high find v({far}) at={down:.9e}")
    measures.append(f"meas tran level_low find v({far}) at={stop:.9e}")

    text = spice.render("line_reference", corner=corner.name, title=title, source="\n".join(source),
                        sections=f"{count} T sections of {length_m / count * 1e6:.6g} um", line="\n".join(cards),
                        load=f"Cr {far} 0 {load_f:.12g}", saves=f"v(src) v(a0) v({far})", step=f"{step:.4g}",
                        stop=f"{stop:.9e}", measures="\n".join(measures))
    name = f"line_reference_{title}"
    values = spice.measures(spice.run(text, name, use_cache=use_cache), source=name)

    # Refuse a run whose far end had not settled, or whose crossings are missing
    try:
        for key, wanted in (("level_high", vdd), ("level_low", 0.0)):
            if abs(values[key] - wanted) > SETTLED * vdd:
                raise LineReferenceError(f"{name}: far end at {values[key]:.4g} V, not within 1% of {wanted:g} V at "
                                         "the end of its hold")
        delays = {edge: values[f"t_far_{edge}"] - values[f"t_src_{edge}"] for edge in ("rise", "fall")}
    except KeyError as missing:
        raise LineReferenceError(f"{name}: the ngspice log holds no measure {missing}") from None
    for edge, delay in delays.items():
        if not delay > 0:
            raise LineReferenceError(f"{name}: far-end {edge} delay {delay:g} s is not positive")
    return delays
