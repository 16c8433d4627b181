"""Playback bench."""

import sys

from ixlo.bench.common import (INPUT_SLEWS_NS, announce, cell_bench_main, error_case, print_cases, print_figures,
                               reference_loads, routes_for, setup, worst)
from ixlo.delay import direct
from ixlo.delay.domain import UNLIMITED, analyze_routes, window_ns
from ixlo.nets.analysed import route_ladder
from ixlo.nets.routes import DRAWN
from ixlo.reduce.pi import pi_model


def pi_cards(pi, prefix):
    """The pi model from {prefix}_in to {prefix}_far."""
    return "\n".join([f"C{prefix}_near {prefix}_in 0 {pi.c1:.12g}", f"R{prefix} {prefix}_in {prefix}_far {pi.r:.12g}",
                      f"C{prefix}_far {prefix}_far 0 {pi.c2:.12g}"]) + "\n"


def playback_loads(routes, corner):
    """References (r0, r1, ...) of the routes and pi models (p0, p1, ...) of all but the drawn ones, for one batch."""
    loads = reference_loads(routes, corner)
    for k, route in enumerate(routes):
        if route.set == DRAWN:
            continue
        pi = pi_model(route_ladder(route, corner))
        loads[f"p{k}"] = ((lambda group, pi=pi, k=k: pi_cards(pi, f"p{k}g{group}")), f"p{k}g{{group}}_in", None)
    return loads


def playback_cases(routes, measured):
    """Driver-output delay of each pi model against its reference ladder; the asymmetric set counted apart."""
    cases = []
    for k, route in enumerate(routes):
        if route.set == DRAWN:
            continue
        quantity = "asymmetric_delay" if route.set == "asymmetric" else "delay"
        for group, slew in enumerate(INPUT_SLEWS_NS):
            for edge in ("rise", "fall"):
                cases.append(error_case(quantity, route.name, slew, edge, measured[f"p{k}", group, edge]["d_drv"],
                                        measured[f"r{k}", group, edge]["d_drv"], "pi"))
    return cases


def playback_bench(cell, corner):
    """The pi model's driver-output delay against the full reference ladder, same driver, same run."""
    run = setup(cell, corner, "playback")
    routes = routes_for(cell, ("resistive", "unseen", "asymmetric"))
    announce("playback", cell, run.corner, routes)

    # Size the transient from the reduced model alone
    _, models = analyze_routes(cell, run.corner, routes, INPUT_SLEWS_NS, limit=UNLIMITED)
    window = window_ns([sum(result.far_end["far"]) for result in models.values()])
    measured = direct.run(cell, run, playback_loads(routes, run.corner), INPUT_SLEWS_NS, window, "playback")

    cases = playback_cases(routes, measured)
    print_cases(cases)
    figures = worst(cases, "delay") | worst(cases, "asymmetric_delay")
    print_figures(figures)
    return cases, figures


def main(argv=None):
    return cell_bench_main("playback", playback_bench, argv)


if __name__ == "__main__":
    sys.exit(main())
