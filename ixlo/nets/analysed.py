"""Analysed route ladders."""

import math
import sys

from ixlo.corners import CORNERS
from ixlo.kit.models import cut_scale
from ixlo.nets.drawn import CUTS, FOLDER, magic_route_for, route_command
from ixlo.nets.ladder import build_ladder
from ixlo.nets.routes import DRAWN
from ixlo.nets.split import split_route


def route_ladder(route, corner):
    """The ladder that Ixlo analyses: Magic's extraction split into segments for a drawn route, the tech-file ladder
    for every other route."""
    if route.set == DRAWN:
        return split_route(magic_route_for(route), route, corner)
    return build_ladder(route, corner)


# Comparison with the tech file

def comparison_rows(routes, corners, folder=FOLDER):
    """Each drawn route's total resistance and wire capacitance from Magic, scaled to each corner as Ixlo's split
    scales it, against the tech-file ladder of the same description at that corner."""
    rows = []
    for route in routes:
        if route.set != DRAWN:
            continue
        magic = magic_route_for(route, folder)
        for corner in corners:
            cuts = sum(run.ohms * cut_scale(run.layer, corner.temp) for run in magic.runs if run.layer in CUTS)
            split, tech = route_ladder(route, corner), build_ladder(route, corner)
            load = route.load_ff * 1e-15
            rows.append({
                "route": route.name, "corner": corner.name,
                "magic_ohms": math.fsum(ohms for *_, ohms in split.resistors),
                "tech_ohms": math.fsum(ohms for *_, ohms in tech.resistors),
                "magic_ff": (math.fsum(split.grounded) - load) * 1e15,
                "tech_ff": (math.fsum(tech.grounded) - load) * 1e15,
                "cut_ohms": cuts, "cuts": sum(1 for run in magic.runs if run.layer in CUTS),
            })
    return rows


def print_comparison(rows):
    """The comparison as the rows of a reStructuredText list-table."""
    print(".. list-table::\n   :header-rows: 1\n")
    heads = ("Route", "Corner", "R Magic (ohm)", "R tech file (ohm)", "Ratio", "Of which cuts (ohm)", "C Magic (fF)",
             "C tech file (fF)", "Ratio")
    print("\n".join(("   * - " if k == 0 else "     - ") + head for k, head in enumerate(heads)))
    for row in rows:
        cells = (row["route"], row["corner"], f"{row['magic_ohms']:.2f}", f"{row['tech_ohms']:.2f}",
                 f"{row['magic_ohms'] / row['tech_ohms']:.3f}", f"{row['cut_ohms']:.2f}", f"{row['magic_ff']:.2f}",
                 f"{row['tech_ff']:.2f}",
                 f"{row['magic_ff'] / row['tech_ff']:.3f}")
        print("\n".join(("   * - " if k == 0 else "     - ") + cell for k, cell in enumerate(cells)))


# Command

def main(argv=None):
    return route_command("Print each extracted drawn route's totals at both corners against the tech file as a "
                         "reStructuredText table.", "compare",
                         lambda routes: print_comparison(comparison_rows(routes, CORNERS.values())), argv)


if __name__ == "__main__":
    sys.exit(main())
