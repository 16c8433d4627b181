#!/usr/bin/env python3
"""Analysis speed against direct ngspice runs."""

import argparse
import sys
import time
from pathlib import Path

# Import the package of this tree
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ixlo import benches  # noqa: E402
from ixlo.corners import corner as corner_named  # noqa: E402
from ixlo.delay import direct  # noqa: E402
from ixlo.delay.domain import analyze_routes, window_ns  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time Ixlo's analysis of the unseen routes against direct ngspice runs.")
    parser.add_argument("--cell", default="buf_8")
    parser.add_argument("--corner", default="ss_100C_1v60")
    args = parser.parse_args(argv)
    corner = corner_named(args.corner)
    routes = benches.routes_for(args.cell, ("unseen",))
    slews = benches.INPUT_SLEWS_NS
    print(f"speed: {args.cell} at {corner.name}, {len(routes)} unseen routes, input transitions {slews} ns, both edges; "
          "each ngspice run holds one route and loads the models itself; no cached result is used")
    print("route, path, ixlo_s, ngspice_s, ratio")

    ratios = []
    for route in routes:
        # Time Ixlo on the cases that the direct run simulates, its own direct runs included
        start = time.perf_counter()
        outcomes, models = analyze_routes(args.cell, corner, [route], slews, use_cache=False)
        ixlo_s = time.perf_counter() - start
        path = "+".join(sorted({outcome.path for outcome in outcomes.values()}))

        # Time ngspice on the reference ladder
        run = direct.own_setup(args.cell, corner, f"speed_{args.cell}_{corner.name}_{route.name}")
        window = window_ns([sum(result.far_end["far"]) for result in models.values()])
        start = time.perf_counter()
        direct.run(args.cell, run, benches.reference_loads([route], corner), slews, window, "reference", use_cache=False)
        spice_s = time.perf_counter() - start

        ratios.append(spice_s / ixlo_s)
        print(f"{route.name}, {path}, {ixlo_s:.3f}, {spice_s:.2f}, {spice_s / ixlo_s:.1f}", flush=True)

    print(f"speed: ngspice took {min(ratios):.1f} to {max(ratios):.1f} times as long as Ixlo per route")
    return 0


if __name__ == "__main__":
    sys.exit(main())
