"""Return bench."""

import argparse
import os
import sys
import time
from pathlib import Path

from ixlo import spice
from ixlo.bench.common import BenchError, bench_corner
from ixlo.cells.drivers import driver
from ixlo.nets.slices import load_slices
from ixlo.paths import ROOT
from ixlo.screens.network import NetworkError
from ixlo.screens.return_path import PastTable, margin_pct, screen_pushes, two_x, two_x_by_layer
from ixlo.screens.slice_direct import SLICE_INPUT_NS, SliceDirectError, direct_pushes

SLICES = ROOT / "nets" / "slices.toml"
BATCH_PROCESSES = 3

# Slices whose names mark the strap widths set for a 2X ratio of 1.02 and of 0.98
PASSING, FAILING = "_r102", "_r098"


def signoff_files(slices):
    """The sign-off tool's model header and netlist for every driver of the slices, or None when run alone."""
    if not (os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST")):
        return None
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cells = {signal.driver for slice_ in slices for signal in slice_.signals}
    for cell in cells:
        spice.subckt_ports(netlist, driver(cell).full_name)
    return Path(os.environ["SIGNOFF_HEADER"]), {cell: netlist for cell in cells}


def classification(slices, corner):
    """The 2X ratio of every slice, and the counts of 1.02 slices that fail the rule and 0.98 slices that pass it."""
    ratios = {slice_.name: two_x(slice_, corner) for slice_ in slices}
    marked = {mark: [name for name in ratios if name.endswith(mark)] for mark in (PASSING, FAILING)}
    for mark, names in marked.items():
        if not names:
            raise BenchError(f"no slice name ends in {mark}, so the rule's classification has nothing to judge")
    failing = sum(1 for name in marked[PASSING] if not ratios[name].passes)
    passing = sum(1 for name in marked[FAILING] if ratios[name].passes)
    return ratios, failing, passing


def return_bench(corner, path=SLICES):
    slices = load_slices(path)
    files = signoff_files(slices)
    print(f"return bench: {len(slices)} slices of {path.name} at {corner.name}, input transition {SLICE_INPUT_NS} ns, "
          f"{'the sign-off tool' if files else 'Ixlo'}'s models and netlists", flush=True)

    # Classify every slice by the 2X rule
    ratios, failing, passing = classification(slices, corner)
    for slice_ in slices:
        found = ratios[slice_.name]
        layers = ", ".join(f"{layer} {float(ratio):.4f}" for layer, ratio in two_x_by_layer(slice_, corner).items())
        print(f"2X {slice_.name}: ratio {found.ratio} ({float(found.ratio):.6f}), {'pass' if found.passes else 'fail'}; "
              f"against each layer's weakest signal {layers}")

    # Screen every slice, then run the direct batches
    started = time.monotonic()
    screened, past = {}, []
    for slice_ in slices:
        try:
            found = screen_pushes(slice_, corner, SLICE_INPUT_NS)
        except PastTable as error:
            past.append(slice_.name)
            print(f"screen: {slice_.name} not screened: {error}")
            continue
        screened |= {(slice_.name, signal, edge): push for (signal, edge), push in found.items()}
    print(f"screen: {len(screened)} cases in {time.monotonic() - started:.1f} s", flush=True)
    started = time.monotonic()
    direct = direct_pushes(slices, corner, title="return", use_cache=files is None, files=files, log=print,
                           processes=BATCH_PROCESSES)
    print(f"direct: {len(direct)} cases in {time.monotonic() - started:.1f} s", flush=True)

    # Compare each case
    missing = sorted(set(screened) ^ {key for key in direct if key[0] not in past})
    if missing:
        raise BenchError(f"the screen and the direct runs disagree on which cases exist, first {missing[0]}")
    print("case, slice, signal, output_edge, screen_push_pct, direct_push_pct, difference_pts, screen_ideal_ps, "
          "direct_ideal_ps")
    worst = (0.0, None)
    for number, key in enumerate(sorted(screened), 1):
        mine, theirs = screened[key], direct[key]
        difference = mine.push_pct - theirs[2]
        if abs(difference) >= abs(worst[0]):
            worst = (difference, key)
        print(f"case {number}, {key[0]}, {key[1]}, {key[2]}, {mine.push_pct:.4f}, {theirs[2]:.4f}, {difference:.4f}, "
              f"{mine.ideal_ns * 1000:.2f}, {theirs[1] * 1000:.2f}")

    # Worst push of each slice against its margin
    for slice_ in slices:
        if slice_.name in past:
            worst_direct = max(value[2] for key, value in direct.items() if key[0] == slice_.name)
            print(f"push {slice_.name}: not screened, direct worst {worst_direct:.2f}%, margin {margin_pct(slice_):g}%")
            continue
        cases = {key: push for key, push in screened.items() if key[0] == slice_.name}
        key = max(cases, key=lambda found: cases[found].worst_pct)
        margin = margin_pct(slice_)
        verdict = "within" if cases[key].worst_pct <= margin else "over"
        print(f"push {slice_.name}: worst {cases[key].worst_pct:.2f}% against one rail ({key[1]} {key[2]}; VPWR "
              f"{cases[key].vpwr_push_pct:.2f}%, VGND {cases[key].vgnd_push_pct:.2f}%, midpoint "
              f"{cases[key].push_pct:.2f}%, direct midpoint {direct[key][2]:.2f}%), margin {margin:g}% for "
              f"{len(slice_.switching_layers)} switching layers, {verdict}")

    # Check that each 0.98 slice pushes more than its 1.02 twin, in the screen and in the direct runs
    reversed_order = []
    for name in (slice_.name for slice_ in slices if slice_.name.endswith(FAILING)):
        twin = name[:-len(FAILING)] + PASSING
        for method, found in (("screen", {key: push.push_pct for key, push in screened.items()}),
                              ("direct", {key: value[2] for key, value in direct.items()})):
            for key in [key for key in found if key[0] == name]:
                other = (twin, *key[1:])
                if other in found and not found[key] > found[other]:
                    reversed_order.append(f"{method} {name} {key[1]} {key[2]}: {found[key]:.3f}% against "
                                          f"{found[other]:.3f}% on {twin}")
    for line in reversed_order:
        print(f"  order reversed: {line}")

    print(f"push_disagreement_pts = {abs(worst[0]):.4f}")
    print(f"  worst at {worst[1][0]} {worst[1][1]} {worst[1][2]}: screen minus direct {worst[0]:+.4f} points")
    print(f"screen_past_table = {len(past)}")
    print(f"two_x_order_reversed = {len(reversed_order)}")
    print(f"two_x_r102_failing = {failing}")
    print(f"two_x_r098_passing = {passing}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ixlo return bench")
    parser.add_argument("--corner")
    parser.add_argument("--slices", type=Path, default=SLICES)
    args = parser.parse_args(argv)
    try:
        return_bench(bench_corner(args.corner), args.slices)
    except (BenchError, NetworkError, SliceDirectError, spice.SpiceError, ValueError, KeyError) as problem:
        print(f"return bench failed: {type(problem).__name__}: {problem}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
