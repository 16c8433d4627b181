"""Delay bench."""

import sys
from dataclasses import replace

from ixlo.bench.common import (INPUT_SLEWS_NS, BenchError, announce, cell_bench_main, error_case, far_times,
                               print_cases, print_figures, reference_batches, reference_loads, routes_for, setup, worst)
from ixlo.bench.playback import playback_cases, playback_loads
from ixlo.cells.drivers import arc_label, driver, written_route_arc
from ixlo.delay import direct
from ixlo.delay.domain import UNLIMITED, analyze_routes
from ixlo.nets.analysed import route_ladder
from ixlo.nets.routes import DRAWN

# Arcs beyond each driver's first that the delay bench runs on the resistive set, by input pin and when
FURTHER_ARCS = {"mux2i_2": (("S", "A0&!A1"), ("S", "!A0&A1"))}
QUANTITIES = ("driver_delay", "driver_slew", "far_delay", "far_slew")


def bench_arcs(cell):
    """The driver's arcs that the delay bench runs: the first on every bench route, and further arcs on the resistive
    set as (arc, tag, routes)."""
    extra = [(written_route_arc(cell, pin, when), f"a{j}", routes_for(cell, ("resistive",)))
             for j, (pin, when) in enumerate(FURTHER_ARCS.get(cell, ()))]
    return [(driver(cell).arcs[0], "", routes_for(cell, ("resistive", "unseen", DRAWN)))] + extra


def labelled(outcomes, arc, tag):
    """Outcomes and models of a further arc under route names that carry the arc, so that they stand apart from the
    first arc's."""
    if not tag:
        return outcomes
    return {(f"{route} ({arc_label(arc)})", *key): replace(outcome, route=f"{outcome.route} ({arc_label(arc)})")
            if hasattr(outcome, "route") else outcome for (route, *key), outcome in outcomes.items()}


def delay_bench(cell, corner):
    """Ixlo's driver and far-end delay and slew against the extracted driver on reference ladders, and, from the same
    batch, the pi model's driver-output delay against those ladders (the playback figures)."""
    run = setup(cell, corner, "delay")
    arcs = bench_arcs(cell)
    routes = arcs[0][2]
    played = routes + routes_for(cell, ("asymmetric",))
    announce("delay", cell, run.corner, routes)
    for arc, _, further in arcs[1:]:
        print(f"delay bench: {arc_label(arc)} on {len(further)} resistive routes")

    # Analyse with Ixlo through every arc, direct runs included
    outcomes, models, found = {}, {}, []
    for arc, tag, chosen in arcs:
        arc_outcomes, arc_models = analyze_routes(cell, run.corner, chosen, INPUT_SLEWS_NS, arc=arc)
        found.append(arc_outcomes)
        outcomes |= labelled(arc_outcomes, arc, tag)
        models |= labelled(arc_models, arc, tag)
    unsettled = [key for key, outcome in outcomes.items() if not outcome.converged]
    if unsettled:
        raise BenchError(f"Ceff did not converge for {len(unsettled)} cases, first {unsettled[0]}")
    share = print_paths(outcomes)

    # Run the reference ladders and the pi models in batches by input transition and window, every arc alike
    _, extra = analyze_routes(cell, run.corner, played[len(routes):], INPUT_SLEWS_NS, limit=UNLIMITED)
    models |= extra
    loads = playback_loads(played, run.corner)
    far = {}
    for k, route in enumerate(played):
        far[f"r{k}"] = far[f"p{k}"] = far_times(models, route.name)
    for arc, tag, chosen in arcs[1:]:
        pulls = [direct.enable_pull_ns(route_ladder(route, run.corner)) for route in chosen]
        loads |= {name: (*load, arc, pull) for (name, load), pull in zip(reference_loads(chosen, run.corner, f"{tag}r").items(),
                                                                      pulls)}
        far |= {f"{tag}r{k}": far_times(models, f"{route.name} ({arc_label(arc)})") for k, route in enumerate(chosen)}
    measured = reference_batches(cell, run, loads, far)

    # Compare
    cases = []
    for (arc, tag, chosen), arc_outcomes in zip(arcs, found):
        for k, route in enumerate(chosen):
            name = route.name if not tag else f"{route.name} ({arc_label(arc)})"
            for group, slew in enumerate(INPUT_SLEWS_NS):
                for edge in driver(cell).output_edges(arc):
                    got, ref = arc_outcomes[route.name, slew, edge], measured[f"{tag}r{k}", group, edge]
                    for quantity, mine, theirs in (("driver_delay", got.driver_delay_ns, ref["d_drv"]),
                                                   ("driver_slew", got.driver_slew_ns, ref["s_drv"]),
                                                   ("far_delay", got.far_delay_ns, ref["d_far"]),
                                                   ("far_slew", got.far_slew_ns, ref["s_far"])):
                        cases.append(error_case(quantity, name, slew, edge, mine, theirs, got.path))
    print_cases(cases)
    figures = {}
    for quantity in QUANTITIES:
        figures |= worst(cases, quantity)
    print_figures(figures)
    print(f"model_share_pct = {share:.4f}")

    # Playback figures of the same batch
    played_cases = playback_cases(played, measured)
    print("playback cases of the same batches")
    print_cases(played_cases)
    played_figures = worst(played_cases, "delay") | worst(played_cases, "asymmetric_delay")
    print_figures({f"playback_{name}": case for name, case in played_figures.items()})
    return cases, figures


def print_paths(outcomes):
    """Print the cases and nets on each path, with the reason of every direct net; returns the model's share in percent."""
    cases = {path: sum(1 for outcome in outcomes.values() if outcome.path == path) for path in ("model", "direct")}
    nets = {path: sorted({outcome.route for outcome in outcomes.values() if outcome.path == path})
            for path in ("model", "direct")}
    print(f"Ixlo: {cases['model']} cases on {len(nets['model'])} nets on the current-source model, {cases['direct']} cases on "
          f"{len(nets['direct'])} nets outside its domain and simulated directly")
    for route in nets["direct"]:
        reason = next(outcome.reason for outcome in outcomes.values() if outcome.route == route)
        print(f"  direct: {route} ({reason})")
    return 100 * cases["model"] / len(outcomes)


def main(argv=None):
    return cell_bench_main("delay", delay_bench, argv)


if __name__ == "__main__":
    sys.exit(main())
