"""Inductance bench."""

import argparse
import os
import sys
import time

from ixlo import spice
from ixlo.bench.common import BenchError, bench_corner, error_case
from ixlo.screens.inductance import InductanceError, bounds, flagged, line_of
from ixlo.screens.line_reference import LineReferenceError, far_delays
from ixlo.screens.rlc import RlcError, rlc_against_rc

# A wide met4 line, so that its resistance is small and the upper bound lies far from the lower one
LAYER = "met4"
WIDTH_UM = 10.0

# Ideal ramp, 20-80% time by the Liberty thresholds, behind a source well below the line's impedance
RAMP_S = 20e-12
SOURCE_OHM = 10.0
LOAD_F = 5e-15

# Sections of the first writer and of the second
PI_SECTIONS = 50
T_SECTIONS = 100

MARGIN = 0.02
RUN_CASE = "lower_inside"


def cases(line, transition_s=RAMP_S):
    """Name, length (m) and wanted flag of the four cases 2% either side of each bound."""
    lower, upper = bounds(transition_s, line)
    return [("lower_inside", lower * (1 + MARGIN), True), ("lower_outside", lower * (1 - MARGIN), False),
            ("upper_inside", upper * (1 - MARGIN), True), ("upper_outside", upper * (1 + MARGIN), False)]


def classification(line, transition_s=RAMP_S):
    """Each case with the screen's flag, and the count of cases that the screen classifies wrongly."""
    found = [(name, length, wanted, flagged(length, transition_s, line))
             for name, length, wanted in cases(line, transition_s)]
    return found, sum(1 for *_, wanted, got in found if got != wanted)


def judged_pct(first_s, second_s):
    """The first writer's delay against the second's, in percent of the second's, or of 40 ps for a shorter one."""
    return error_case("far_delay", "", 0.0, "", first_s * 1e9, second_s * 1e9)["judged_pct"]


def inductance_bench(corner, use_cache=True):
    started = time.monotonic()
    line = line_of(LAYER, WIDTH_UM, corner)
    lower, upper = bounds(RAMP_S, line)
    print(f"inductance bench: {WIDTH_UM:g} um {LAYER} at {corner.name}, ideal ramp of {RAMP_S * 1e12:g} ps behind "
          f"{SOURCE_OHM:g} ohm, far-end load {LOAD_F * 1e15:g} fF", flush=True)
    print(f"line: R {line.resistance:.6g} ohm/m, C {line.capacitance:.6g} F/m, L {line.inductance:.6g} H/m, "
          f"impedance {line.impedance:.4f} ohm, flight {line.flight * 1e9:.6f} ps/mm")
    print(f"bounds: lower {lower * 1e3:.6f} mm, upper {upper * 1e3:.6f} mm")

    # Classify the four cases
    found, errors = classification(line)
    print("case, length_mm, wanted, screen")
    for name, length, wanted, got in found:
        print(f"case {name}, {length * 1e3:.6f}, {'inside' if wanted else 'outside'}, {'inside' if got else 'outside'}")

    # Run the case just inside the lower bound with and without inductance, then again by the second writer
    length = dict((name, length) for name, length, _ in cases(line))[RUN_CASE]
    title = f"inductance_{corner.name}"
    compared = rlc_against_rc(line, length, RAMP_S, SOURCE_OHM, LOAD_F, corner, PI_SECTIONS, title, use_cache)
    second = far_delays(line, length, RAMP_S, SOURCE_OHM, LOAD_F, corner, T_SECTIONS, title, use_cache)
    print(f"run: {RUN_CASE}, {length * 1e3:.6f} mm in {PI_SECTIONS} pi sections, second writer in {T_SECTIONS} T "
          "sections")
    print("edge, rlc_delay_ps, rc_delay_ps, rlc_slew_ps, rc_slew_ps, second_writer_delay_ps, delay_pct, slew_pct")
    judged = {}
    for edge in ("rise", "fall"):
        mine = getattr(compared.rlc, f"delay_{edge}")
        judged[edge] = judged_pct(mine, second[edge])
        print(f"edge {edge}, {mine * 1e12:.4f}, {getattr(compared.rc, f'delay_{edge}') * 1e12:.4f}, "
              f"{getattr(compared.rlc, f'slew_{edge}') * 1e12:.4f}, {getattr(compared.rc, f'slew_{edge}') * 1e12:.4f}, "
              f"{second[edge] * 1e12:.4f}, {compared.delay_pct(edge):+.3f}, {compared.slew_pct(edge):+.3f}")
    worst = max(judged, key=judged.get)

    print(f"classification_errors = {errors}")
    print(f"rlc_far_delay_ps = {compared.rlc.delay_rise * 1e12:.4f}")
    print(f"rc_far_delay_ps = {compared.rc.delay_rise * 1e12:.4f}")
    print(f"rlc_minus_rc_delay_pct = {compared.delay_pct('rise'):.4f}")
    print(f"rlc_minus_rc_slew_pct = {compared.slew_pct('rise'):.4f}")
    print(f"second_writer_delay_error_pct = {judged[worst]:.4f}")
    print(f"  worst at the {worst} edge, judged in percent of {'40 ps' if second[worst] < 40e-12 else 'the reference'}")
    print(f"time: {time.monotonic() - started:.1f} s for {corner.name}{'' if use_cache else ', every run afresh'}")
    return errors, judged[worst]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ixlo inductance bench")
    parser.add_argument("--corner")
    args = parser.parse_args(argv)

    # Run every deck afresh under the sign-off tool, never from the cache
    use_cache = not os.environ.get("SIGNOFF_CORNER")
    try:
        inductance_bench(bench_corner(args.corner), use_cache)
    except (BenchError, InductanceError, RlcError, LineReferenceError, spice.SpiceError, ValueError,
            KeyError) as problem:
        print(f"inductance bench failed: {type(problem).__name__}: {problem}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
