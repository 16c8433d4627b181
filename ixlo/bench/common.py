"""Bench setup and figures."""

import argparse
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ixlo import spice
from ixlo.cells.drivers import driver
from ixlo.cells.table import load_char
from ixlo.corners import corner as corner_named
from ixlo.delay import direct
from ixlo.delay.domain import window_ns
from ixlo.nets.drawn import DrawnError, magic_route_for
from ixlo.nets.reference import write_magic_reference, write_reference
from ixlo.nets.routes import DRAWN, load_routes
from ixlo.paths import ROOT

ROUTES = ("nets/default.toml", "nets/drawn.toml")
INPUT_SLEWS_NS = (0.06, 0.4)
SPLIT_NS = 0.040

# Reference batches of one input transition, and ngspice runs of one bench at a time
BATCH_PARTS = 3
BATCH_PROCESSES = 4


class BenchError(RuntimeError):
    pass


def bench_corner(name):
    """The corner that the sign-off tool sets in SIGNOFF_CORNER, else the one named on the command line."""
    name = os.environ.get("SIGNOFF_CORNER") or name
    if not name:
        raise BenchError("no corner: set SIGNOFF_CORNER or pass --corner")
    return corner_named(name)


def setup(cell, corner, bench):
    """Models and netlist from the sign-off tool's environment, or Ixlo's own when run alone."""
    run_name = f"{bench}_{cell}_{corner.name}"
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        spice.subckt_ports(netlist, driver(cell).full_name)
        # Run the sign-off tool's own files afresh every time, never from the cache
        return direct.Setup(corner, Path(os.environ["SIGNOFF_HEADER"]), netlist, run_name, cache=False)
    return direct.own_setup(cell, corner, run_name)


def withheld(cell, corner, library_folder=None):
    """True where the committed Liberty of the corner leaves the cell out."""
    path = Path(library_folder or ROOT / "lib") / f"ixlo_{corner.name}.lib"
    return not path.is_file() or f'cell ("{driver(cell).full_name}")' not in path.read_text()


def routes_for(cell, sets, paths=ROUTES):
    routes = [route for path in paths for route in load_routes(path)]
    chosen = [route for route in routes if route.set in sets and (not route.drivers or cell in route.drivers)]
    if not chosen:
        raise BenchError(f"no route of the sets {', '.join(sets)} is driven by {cell}")
    return chosen


def reference_cards(route, corner, prefix):
    """The reference of a route: Magic's resistors and capacitance in sections, scaled by ngspice, for a drawn route,
    and the separate writer's ladder in sections of at most MAX_SEGMENT_UM (50 um) for every other route."""
    if route.set == DRAWN:
        return write_magic_reference(magic_route_for(route), route, corner, prefix)
    return write_reference(route, corner, prefix)


def reference_loads(routes, corner, prefix="r"):
    return {f"{prefix}{k}": ((lambda group, route=route, k=k: reference_cards(route, corner, f"{prefix}{k}g{group}")),
                             f"{prefix}{k}g{{group}}_in", f"{prefix}{k}g{{group}}_out") for k, route in enumerate(routes)}


def error_case(quantity, route, slew, edge, ixlo_ns, spice_ns, path=""):
    error_ps = (ixlo_ns - spice_ns) * 1000
    return {"quantity": quantity, "route": route, "slew_ns": slew, "edge": edge, "path": path, "ixlo_ns": ixlo_ns,
            "spice_ns": spice_ns, "error_ps": error_ps, "error_pct": 100 * (ixlo_ns - spice_ns) / spice_ns,
            "judged_pct": 100 * abs(ixlo_ns - spice_ns) / max(spice_ns, SPLIT_NS)}


def worst(cases, quantity):
    """The worst judged error of one quantity, and the worst picosecond error of its cases under 40 ps.

    A case of 40 ps or more is judged in percent of its reference. A shorter one is judged against 40 ps, so that
    5% of the judged figure is exactly 2 ps, and every case stands under the one percent figure.
    """
    chosen = [case for case in cases if case["quantity"] == quantity]
    below = [case for case in chosen if case["spice_ns"] < SPLIT_NS]
    figures = {}
    if chosen:
        figures[f"{quantity}_pct"] = max(chosen, key=lambda case: case["judged_pct"])
    if below:
        figures[f"{quantity}_ps"] = max(below, key=lambda case: abs(case["error_ps"]))
    return figures


def print_cases(cases):
    print("case, quantity, route, input_ns, output_edge, path, ixlo_ps, ngspice_ps, error_ps, error_pct")
    for number, case in enumerate(cases, 1):
        print(f"case {number}, {case['quantity']}, {case['route']}, {case['slew_ns']:g}, {case['edge']}, {case['path']}, "
              f"{case['ixlo_ns'] * 1000:.2f}, {case['spice_ns'] * 1000:.2f}, {case['error_ps']:+.2f}, {case['error_pct']:+.2f}")


def print_figures(figures):
    for name, case in figures.items():
        value = case["judged_pct"] if name.endswith("_pct") else abs(case["error_ps"])
        print(f"{name} = {value:.4f}")
        print(f"  worst {name} at {case['route']}, input {case['slew_ns']:g} ns, output {case['edge']}: "
              f"Ixlo {case['ixlo_ns'] * 1000:.2f} ps against ngspice {case['spice_ns'] * 1000:.2f} ps")
    under = sum(1 for name in figures if name.endswith("_ps"))
    if not under:
        print("note: no reference lies under 40 ps, so every case is judged in percent of its own reference")


def announce(bench, cell, corner, routes):
    print(f"{bench} bench: {cell} at {corner.name}, {len(routes)} routes, input transitions {INPUT_SLEWS_NS} ns, "
          f"timing tables from {load_char(cell, corner)['tables']}")
    if withheld(cell, corner):
        print(f"note: {cell} at {corner.name} is withheld from the committed Liberty; these results rest on a withheld table")


def far_times(models, name):
    """{input transition: the largest far-end delay plus slew over a route's cases} from its reduced models."""
    found = {}
    for (route, slew, _), model in models.items():
        if route == name:
            found[slew] = max(found.get(slew, 0.0), sum(model.far_end["far"]))
    return found


def split_by_window(windows, parts=BATCH_PARTS):
    """Tags cut into at most parts batches, each with the longest window of its own loads.

    windows maps a tag to its own window (ns). A batch costs its load count times its window, so the loads are taken in
    order of window and cut where the costliest batch comes out cheapest.
    """
    ordered = sorted(windows, key=lambda tag: (windows[tag], tag))
    count = len(ordered)

    def cost(start, end):
        return (end - start) * windows[ordered[end - 1]]

    # Find the cheapest cuts of the first end loads into k batches
    best = {(0, 0): (0.0, None)}
    for k in range(1, parts + 1):
        for end in range(1, count + 1):
            choices = [(max(best[k - 1, start][0], cost(start, end)), start) for start in range(end)
                       if (k - 1, start) in best]
            if choices:
                best[k, end] = min(choices)
    _, k = min((best[k, count][0], k) for k in range(1, parts + 1) if (k, count) in best)

    # Walk the cuts back
    batches, end = [], count
    while k:
        start = best[k, end][1]
        batches.append((ordered[start:end], windows[ordered[end - 1]]))
        end, k = start, k - 1
    return batches[::-1]


def reference_batches(cell, run, loads, far, slews_ns=INPUT_SLEWS_NS, processes=BATCH_PROCESSES):
    """The references of every load, in batches by input transition and window, at most processes of them side by
    side.

    far maps each load's tag to {input transition: the far-end delay plus slew of its reduced models}, which size its
    own window. Every batch keeps the maximum step of the fastest transition. Returns
    {(tag, group, output edge): values} with group the transition's place in slews_ns.
    """
    max_step_ns = direct.max_step(slews_ns, run.corner)
    missing = sorted(tag for tag in loads if any(slew not in far.get(tag, {}) for slew in slews_ns))
    if missing:
        raise BenchError(f"no model far-end time to size the window of {', '.join(missing)}")
    jobs = []
    for group, slew in enumerate(slews_ns):
        windows = {tag: window_ns([far[tag][slew]]) for tag in loads}
        for part, (tags, window) in enumerate(split_by_window(windows)):
            jobs.append((group, {tag: loads[tag] for tag in tags}, window, f"reference{group}_{part}"))

    def batch(job):
        group, chosen, window, title = job
        found = direct.run(cell, run, chosen, (slews_ns[group],), window, title, max_step_ns=max_step_ns)
        return {(tag, group, edge): values for (tag, _, edge), values in found.items()}

    # Start the longest batches first, then wait for all; a failure of any fails the bench
    jobs.sort(key=lambda job: -len(job[1]) * job[2])
    with ThreadPoolExecutor(max(1, min(len(jobs), processes))) as pool:
        parts = [pool.submit(batch, job) for job in jobs]
    measured = {}
    for part in parts:
        measured |= part.result()
    return measured


def cell_bench_main(bench, function, argv=None):
    """Run a bench of one cell from the command line; prints the failure and returns 1 on an error."""
    parser = argparse.ArgumentParser(description=f"Ixlo {bench} bench")
    parser.add_argument("cell")
    parser.add_argument("--corner")
    args = parser.parse_args(argv)
    try:
        function(args.cell, bench_corner(args.corner))
    except (BenchError, direct.DirectError, spice.SpiceError, DrawnError, ValueError, KeyError) as problem:
        print(f"{bench} bench failed: {type(problem).__name__}: {problem}")
        return 1
    return 0
