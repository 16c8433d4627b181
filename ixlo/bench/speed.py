"""Analysis speed against direct ngspice runs."""

import argparse
import statistics
import sys
import time

from ixlo.bench.common import INPUT_SLEWS_NS, reference_loads, routes_for
from ixlo.cells.drivers import driver
from ixlo.cells.table import load_char
from ixlo.corners import corner as corner_named
from ixlo.delay import csm, direct
from ixlo.delay.domain import UNLIMITED, analyze_routes, window_ns

SETS = ("unseen", "resistive")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the current-source model per net against a batched direct "
                                                 "ngspice run of the same nets.")
    parser.add_argument("--cell", default="buf_8")
    parser.add_argument("--corner", default="ss_100C_1v60")
    args = parser.parse_args(argv)
    corner = corner_named(args.corner)
    routes = routes_for(args.cell, SETS)
    slews = INPUT_SLEWS_NS
    print(f"speed: {args.cell} at {corner.name}, {len(routes)} routes of the unseen and resistive sets, input transitions "
          f"{slews} ns, both edges; the direct run holds every net in one batch and loads the models once; no cached "
          "result is used")

    # Model, one net at a time with its anchor runs, on tables read once as in a run over many nets
    arc = driver(args.cell).arcs[0]
    char = load_char(args.cell, corner)
    stages = csm.load_arc(args.cell, corner, arc.related_pin, arc.pin, arc.when)
    model_s, windows = {}, []
    print("route, model_s")
    for route in routes:
        start = time.perf_counter()
        _, models = analyze_routes(args.cell, corner, [route], slews, limit=UNLIMITED, char=char, stages=stages)
        model_s[route.name] = time.perf_counter() - start
        windows += [sum(result.far_end["far"]) for result in models.values()]
        print(f"{route.name}, {model_s[route.name]:.3f}", flush=True)

    # Direct runs of every net in one batch
    run = direct.own_setup(args.cell, corner, f"speed_{args.cell}_{corner.name}")
    start = time.perf_counter()
    direct.run(args.cell, run, reference_loads(routes, corner), slews, window_ns(windows), "reference",
               use_cache=False)
    batch_s = time.perf_counter() - start
    per_net = batch_s / len(routes)

    mean = statistics.mean(model_s.values())
    print(f"direct batch: {batch_s:.1f} s for {len(routes)} nets, {per_net:.2f} s per net")
    print(f"model: {mean:.3f} s per net on average, {max(model_s.values()):.3f} s at most")
    print(f"speed_ratio = {per_net / mean:.1f}")
    print(f"speed_ratio_slowest_net = {per_net / max(model_s.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
