"""Reference convergence run."""

import argparse
import math
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from ixlo import spice
from ixlo.bench.common import INPUT_SLEWS_NS, BenchError, routes_for
from ixlo.corners import corner as corner_named
from ixlo.delay import direct
from ixlo.delay.domain import UNLIMITED, DomainError, analyze_routes, window_ns
from ixlo.nets.drawn import DrawnError, magic_route_for
from ixlo.nets.reference import (DRAWN_MIN_SECTIONS, DRAWN_SECTION_UM, MAX_SEGMENT_UM, check_sections,
                                 write_magic_reference, write_reference)
from ixlo.nets.routes import DRAWN

SETS = ("unseen", "resistive", DRAWN, "asymmetric")
MEASURES = ("d_drv", "s_drv", "d_far", "s_far")
BOUND_PS = 0.1
HALVINGS = ("sections", "step")


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def settings(section_um, drawn_section_um, drawn_min_sections, steps_ns):
    """The chosen sections and steps, the sections halved, and the steps halved; a drawn run's floor of sections is
    doubled with its length halved, so that every section of it is half as long."""
    return {
        "base": (section_um, drawn_section_um, drawn_min_sections, steps_ns),
        "sections": (section_um / 2, drawn_section_um / 2, 2 * drawn_min_sections, steps_ns),
        "step": (section_um, drawn_section_um, drawn_min_sections, tuple(step / 2 for step in steps_ns)),
    }


def section_loads(routes, magic_routes, corner, section_um, drawn_section_um, drawn_min_sections):
    """The references of every route (r0, r1, ...) with the given sections, one writer for each kind of route."""
    loads = {}
    for k, route in enumerate(routes):
        if route.set == DRAWN:
            cards = (lambda group, route=route, k=k: write_magic_reference(
                magic_routes[route.name], route, corner, f"r{k}g{group}", drawn_section_um, drawn_min_sections))
        else:
            cards = (lambda group, route=route, k=k: write_reference(route, corner, f"r{k}g{group}", section_um))
        loads[f"r{k}"] = (cards, f"r{k}g{{group}}_in", f"r{k}g{{group}}_out")
    return loads


def moves(routes, base, other):
    """Largest move of each measure in ps for each route, over both input transitions and both output edges."""
    found = {}
    for k, route in enumerate(routes):
        for measure in MEASURES:
            tag = f"r{k}"
            found[route.name, measure] = max(abs(other[tag, group, edge][measure] - base[tag, group, edge][measure]) * 1000
                                             for group in range(len(INPUT_SLEWS_NS)) for edge in ("rise", "fall"))
    return found


def verdict(move_ps):
    return "holds" if move_ps <= BOUND_PS else "misses"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Moves of the delay bench's reference measures when the reference "
                                                 "sections or the maximum step are halved")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--section-um", type=positive, default=MAX_SEGMENT_UM,
                        help=f"section length of a tech-file route's reference (default {MAX_SEGMENT_UM:g})")
    parser.add_argument("--drawn-section-um", type=positive, default=DRAWN_SECTION_UM,
                        help=f"section length of a drawn route's reference (default {DRAWN_SECTION_UM:g}, at least "
                             f"{DRAWN_MIN_SECTIONS} to a run)")
    parser.add_argument("--max-step-ps", type=positive, nargs="+",
                        help="maximum step, one value for every batch or one for each input transition "
                             f"{INPUT_SLEWS_NS} ns (default the delay bench's step)")
    parser.add_argument("--jobs", type=int, default=4, help="batches run at once (default 4)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        corner = corner_named(args.corner)
        if args.max_step_ps is None:
            steps_ns = (direct.max_step(INPUT_SLEWS_NS, corner),) * len(INPUT_SLEWS_NS)
        elif len(args.max_step_ps) in (1, len(INPUT_SLEWS_NS)):
            steps_ns = tuple(step / 1000 for step in args.max_step_ps) * (len(INPUT_SLEWS_NS) // len(args.max_step_ps))
        else:
            parser.error(f"--max-step-ps takes one value or {len(INPUT_SLEWS_NS)}")
        if args.jobs < 1:
            parser.error("--jobs must be at least 1")
        check_sections(args.section_um)
        check_sections(args.drawn_section_um)
        routes = routes_for(args.cell, SETS)
        magic_routes = {route.name: magic_route_for(route) for route in routes if route.set == DRAWN}
        print(f"convergence: {args.cell} at {corner.name}, {len(routes)} routes, input transitions {INPUT_SLEWS_NS} ns, "
              f"sections {args.section_um:g} um ({args.drawn_section_um:g} um drawn, at least {DRAWN_MIN_SECTIONS} to "
              f"a run), maximum step {', '.join(f'{step * 1000:g}' for step in steps_ns)} ps, bound {BOUND_PS:g} ps",
              flush=True)

        # Size each transition's window from the reduced models, as the delay bench does
        _, models = analyze_routes(args.cell, corner, routes, INPUT_SLEWS_NS, limit=UNLIMITED)
        windows = [window_ns([sum(result.far_end["far"]) for key, result in models.items() if key[1] == slew])
                   for slew in INPUT_SLEWS_NS]
        print(f"convergence: windows {', '.join(f'{window:g}' for window in windows)} ns", flush=True)
        run = direct.own_setup(args.cell, corner, f"convergence_{args.cell}_{corner.name}")

        # Run every batch, the halved ones first because they take longest
        chosen = settings(args.section_um, args.drawn_section_um, DRAWN_MIN_SECTIONS, steps_ns)
        order = [(name, group) for name in ("sections", "step", "base") for group in range(len(INPUT_SLEWS_NS))]
        lock = threading.Lock()

        def batch(name, group):
            section_um, drawn_section_um, drawn_min_sections, steps = chosen[name]
            title = (f"sections{section_um:g}um_drawn{drawn_section_um:g}um_step{steps[group] * 1000:g}ps_"
                     f"reference{group}")
            loads = section_loads(routes, magic_routes, corner, section_um, drawn_section_um, drawn_min_sections)
            with lock:
                print(f"batch {name} {title} started", flush=True)
            begun = time.monotonic()

            # Run afresh, never from the cache, so that every wall time is that of a real run
            found = direct.run(args.cell, run, loads, (INPUT_SLEWS_NS[group],), windows[group], title,
                               use_cache=False, max_step_ns=steps[group])
            seconds = time.monotonic() - begun
            with lock:
                print(f"batch {name} {title} done in {seconds:.1f} s", flush=True)
            return {(tag, group, edge): values for (tag, _, edge), values in found.items()}, title, seconds

        with ThreadPoolExecutor(min(args.jobs, len(order))) as pool:
            parts = {key: pool.submit(batch, *key) for key in order}
        measured = {name: {} for name in chosen}
        timing = {}
        for (name, group), part in parts.items():
            found, title, seconds = part.result()
            measured[name] |= found
            timing[name, group] = (title, seconds)
    except (BenchError, direct.DirectError, spice.SpiceError, DrawnError, DomainError, ValueError, KeyError) as problem:
        print(f"convergence failed: {type(problem).__name__}: {problem}")
        return 1

    # Print each route's largest moves
    found = {halving: moves(routes, measured["base"], measured[halving]) for halving in HALVINGS}
    print("route, halved, " + ", ".join(f"{measure}_ps" for measure in MEASURES) + ", verdict")
    for route in routes:
        for halving in HALVINGS:
            largest = [found[halving][route.name, measure] for measure in MEASURES]
            print(f"{route.name}, {halving}, " + ", ".join(f"{value:.4f}" for value in largest)
                  + f", {verdict(max(largest))}")

    # Print the worst move of each halving, over all routes and for each input transition
    missed = False
    for halving in HALVINGS:
        for group in (None, *range(len(INPUT_SLEWS_NS))):
            cases = [(abs(measured[halving][f"r{k}", g, edge][measure] - measured["base"][f"r{k}", g, edge][measure])
                      * 1000, route.name, measure, g, edge)
                     for k, route in enumerate(routes) for measure in MEASURES
                     for g in range(len(INPUT_SLEWS_NS)) if group in (None, g) for edge in ("rise", "fall")]
            move, name, measure, g, edge = max(cases)
            where = "both input transitions" if group is None else f"input {INPUT_SLEWS_NS[group]:g} ns"
            print(f"worst on halving the {halving}, {where}: {move:.4f} ps ({measure} on {name}, input "
                  f"{INPUT_SLEWS_NS[g]:g} ns, output {edge}), {verdict(move)}")
            missed |= move > BOUND_PS

    # Print the wall time of each batch
    for (name, group), (title, seconds) in sorted(timing.items()):
        print(f"wall time of batch {name} {title}: {seconds:.1f} s")
    print(f"convergence: {'misses' if missed else 'holds'} the {BOUND_PS:g} ps bound; run took "
          f"{time.monotonic() - started:.0f} s")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
