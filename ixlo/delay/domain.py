"""Method domain."""

from dataclasses import dataclass

from ixlo.cells.drivers import driver
from ixlo.cells.table import find_arc, load_char
from ixlo.delay import direct
from ixlo.delay.ceff import analyze
from ixlo.kit import liberty_header
from ixlo.nets.ladder import build_ladder

# Largest ratio of pi resistance to the fitted Thevenin resistance at which the reduced model is used. Nets above it
# are simulated directly in ngspice. The value was measured on the fit route set (doc/methods.rst).
RATIO_LIMIT = 0.061
NOT_CONVERGED = "not converged"


@dataclass
class Outcome:
    route: str
    input_ns: float
    output_edge: str
    path: str
    ratio: float | None
    ceff_pf: float | None
    driver_delay_ns: float | None
    driver_slew_ns: float | None
    far_delay_ns: float | None
    far_slew_ns: float | None

    @property
    def converged(self):
        return self.path != NOT_CONVERGED


def ratio(result):
    """Pi resistance over the driver's fitted Thevenin resistance."""
    return result.pi.r / result.thevenin.rd_ohm


def in_domain(result, limit=None):
    return ratio(result) <= (RATIO_LIMIT if limit is None else limit)


def within_drive(ladder, char, pin):
    """True where the net's total capacitance is at most the driver's max_capacitance."""
    return sum(ladder.grounded) * 1e12 <= char["pins"][pin]["max_capacitance"]


def window_ns(far_times):
    """Half a transient: long enough for the slowest far end to settle."""
    return max(2.0, 6.0 * max(far_times))


def analyze_routes(cell, corner, routes, slews_ns, limit=None, char=None, use_cache=True):
    """Outcomes for every route, input transition and output edge; nets outside the domain run in ngspice."""
    char = char or load_char(cell, corner.name)
    arc = driver(cell).arcs[0]
    index = find_arc(char, arc.related_pin, arc.pin)
    header = liberty_header(corner.name)

    # Reduced model first; a net takes one path for all its cases
    outcomes, models, outside = {}, {}, []
    for route in routes:
        ladder = build_ladder(route, corner)
        cases = {}
        for slew in slews_ns:
            for edge in ("rise", "fall"):
                result = analyze(ladder, char, index, edge, slew, header)

                # Report a net whose Ceff did not settle, with no delay
                if not result.converged:
                    outcomes[route.name, slew, edge] = Outcome(route.name, slew, edge, NOT_CONVERGED, None, None,
                                                               None, None, None, None)
                    continue
                models[route.name, slew, edge] = cases[slew, edge] = result
        inside = within_drive(ladder, char, arc.pin) and all(in_domain(result, limit) for result in cases.values())
        if limit == float("inf") or inside:
            for (slew, edge), result in cases.items():
                delay, slew_far = result.far_end["far"]
                outcomes[route.name, slew, edge] = Outcome(route.name, slew, edge, "model", ratio(result), result.ceff_pf,
                                                           result.driver_delay_ns, result.driver_slew_ns, delay, slew_far)
        elif cases:
            outside.append((route, ladder))

    # Direct runs of the driver on Ixlo's own ladder outside the domain
    if outside:
        setup = direct.own_setup(cell, corner, f"direct_{cell}_{corner.name}")
        loads = {f"n{k}": ((lambda group, ladder=ladder, k=k: direct.ladder_cards(ladder, f"n{k}g{group}")),
                           f"n{k}g{{group}}_in", f"n{k}g{{group}}_out") for k, (_, ladder) in enumerate(outside)}
        window = window_ns([sum(models[key].far_end["far"]) for route, _ in outside
                            for key in models if key[0] == route.name])
        measured = direct.run(cell, setup, loads, slews_ns, window, "nets", use_cache=use_cache)
        for k, (route, _) in enumerate(outside):
            for group, slew in enumerate(slews_ns):
                for edge in ("rise", "fall"):
                    if (route.name, slew, edge) in outcomes:
                        continue
                    found = measured[f"n{k}", group, edge]
                    model = models[route.name, slew, edge]
                    outcomes[route.name, slew, edge] = Outcome(route.name, slew, edge, "direct", ratio(model), None,
                                                               found["d_drv"], found["s_drv"], found["d_far"], found["s_far"])
    return outcomes, models
