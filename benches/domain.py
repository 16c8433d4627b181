#!/usr/bin/env python3
"""Method domain measured on the fit routes."""

import argparse
import sys
from pathlib import Path

# Import the package of this tree
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ixlo import benches
from ixlo.corners import corner as corner_named
from ixlo.delay import direct
from ixlo.delay.domain import analyze_routes, window_ns

SLEWS_NS = (0.03, 0.2, 0.8)
MARGIN_PCT = 4.0


def normalised_error(mine, theirs):
    """Error in percent of the reference, or of 40 ps where the reference is shorter."""
    return 100 * abs(mine - theirs) / max(theirs, benches.SPLIT_NS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the reduced model's error against the ratio of pi resistance "
                                                 "to Thevenin resistance on the fit routes.")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    args = parser.parse_args(argv)
    corner = corner_named(args.corner)
    routes = benches.routes_for(args.cell, ("fit",))
    print(f"domain: {args.cell} at {corner.name}, {len(routes)} fit routes, input transitions {SLEWS_NS} ns")

    # Reduced model everywhere, against the reference ladders
    outcomes, models = analyze_routes(args.cell, corner, routes, SLEWS_NS, limit=float("inf"))
    run = direct.own_setup(args.cell, corner, f"domain_{args.cell}_{corner.name}")
    window = window_ns([sum(result.far_end["far"]) for result in models.values()])
    measured = direct.run(args.cell, run, benches.reference_loads(routes, corner), SLEWS_NS, window, "reference")

    rows = []
    for k, route in enumerate(routes):
        for group, slew in enumerate(SLEWS_NS):
            for edge in ("rise", "fall"):
                got, ref = outcomes[route.name, slew, edge], measured[f"r{k}", group, edge]
                errors = [normalised_error(mine, ref[key]) for mine, key in ((got.driver_delay_ns, "d_drv"),
                          (got.driver_slew_ns, "s_drv"), (got.far_delay_ns, "d_far"), (got.far_slew_ns, "s_far"))]
                rows.append((got.ratio, route.name, slew, edge, max(errors)))

    print("ratio, route, input_ns, output_edge, worst_error_pct")
    for row in sorted(rows):
        print(f"{row[0]:.4f}, {row[1]}, {row[2]:g}, {row[3]}, {row[4]:.2f}")

    # Largest ratio below which every case stays within the margin
    limit = 0.0
    for ratio, *_, error in sorted(rows):
        if error > MARGIN_PCT:
            break
        limit = ratio
    print(f"domain_ratio_limit = {limit:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
