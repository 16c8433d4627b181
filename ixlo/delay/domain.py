"""Method domain."""

import math
from dataclasses import dataclass

from ixlo.cells.drivers import driver
from ixlo.cells.table import find_arc, load_char, lookup
from ixlo.delay import csm, direct
from ixlo.delay.ceff import ANCHOR, analyze
from ixlo.kit import liberty_header
from ixlo.nets.ladder import route_ladder
from ixlo.reduce.moments import voltage_moments
from ixlo.paths import ROOT
from ixlo.tables import check_keys, read_tables

LIMITS = ROOT / "reports" / "domain" / "limits.toml"
NOT_CONVERGED = "not converged"
RATIO = "ratio"
MAX_CAPACITANCE = "max_capacitance"


class DomainError(ValueError):
    """A domain limit that is missing or cannot be read."""


@dataclass(frozen=True)
class Limit:
    """Largest ratio of pi resistance to driver resistance, and largest total net capacitance as a multiple of the
    driver's max_capacitance, at which the model is used; lower_bound is true where no fit case failed."""

    cell: str
    corner: str
    ratio: float
    load_per_max_capacitance: float
    lower_bound: bool


UNLIMITED = Limit("any", "any", math.inf, math.inf, True)


def load_limits(path=LIMITS):
    """Every limit of the file, keyed by (cell, corner)."""
    text, tables = read_tables(path, "limit", DomainError)
    lines = [number for number, line in enumerate(text.splitlines(), 1) if line.strip().startswith("[[limit]]")]
    limits = {}
    for table, line in zip(tables, lines):
        where = f"{path}:{line}"
        check_keys(table, ("cell", "corner", "ratio", "load_per_max_capacitance", "lower_bound"), (), where, DomainError)
        for key in ("ratio", "load_per_max_capacitance"):
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
                raise DomainError(f"{where}: {key} must be a positive number, not {value!r}")
        if not isinstance(table["lower_bound"], bool):
            raise DomainError(f"{where}: lower_bound must be true or false")
        key = (table["cell"], table["corner"])
        if key in limits:
            raise DomainError(f"{where}: a second limit for {key[0]} at {key[1]}")
        limits[key] = Limit(table["cell"], table["corner"], float(table["ratio"]),
                            float(table["load_per_max_capacitance"]), table["lower_bound"])
    return limits


def limit_for(cell, corner_name, path=LIMITS):
    """The measured limit of a driver at a corner; a driver whose domain was never measured is an error."""
    limits = load_limits(path)
    try:
        return limits[cell, corner_name]
    except KeyError:
        raise DomainError(f"{path}: no limit for {cell} at {corner_name}; run `make domain`") from None


@dataclass
class Outcome:
    route: str
    input_ns: float
    output_edge: str
    path: str
    reason: str | None
    ratio: float | None
    ceff_pf: float | None
    table_delay_ns: float | None
    table_slew_ns: float | None
    driver_delay_ns: float | None
    driver_slew_ns: float | None
    far_delay_ns: float | None
    far_slew_ns: float | None

    @property
    def converged(self):
        return self.path != NOT_CONVERGED


def past_load(total_pf, max_capacitance_pf, limit):
    """True where a net's total capacitance exceeds the measured multiple of the driver's max_capacitance.

    The multiple is formed as the domain run forms it, so that the fit net that set the limit stays inside it.
    """
    return total_pf / max_capacitance_pf > limit.load_per_max_capacitance


def outside(results, total_pf, max_capacitance_pf, limit):
    """Why a net leaves the domain (its load, or its highest ratio over every case, or both), or None inside it."""
    reasons = []
    if past_load(total_pf, max_capacitance_pf, limit):
        reasons.append(MAX_CAPACITANCE)
    if any(result.ratio > limit.ratio for result in results):
        reasons.append(RATIO)
    return ", ".join(reasons) or None


def settling_estimate(ladder, char, index, slew_ns):
    """Far-end delay plus slew (ns) of a net too heavy for the table, bounded from above for a direct run's transient.

    The driver is the table's slower transition at its heaviest load, and the wire adds the Elmore delay of the far
    node, with the table's delay slope over its last load interval as the driver's resistance.
    """
    arc = char["arcs"][index]
    index_1, loads = arc["index_1"], arc["index_2"]
    transition = max(lookup(index_1, loads, arc[name], slew_ns, loads[-1]) for name in ("rise_transition", "fall_transition"))
    slope = max((lookup(index_1, loads, arc[name], slew_ns, loads[-1]) - lookup(index_1, loads, arc[name], slew_ns, loads[-2]))
                for name in ("cell_rise", "cell_fall")) / (loads[-1] - loads[-2])
    elmore = -float(voltage_moments(ladder, 1)[1][ladder.sinks["far"]]) * 1e9
    return slew_ns + transition + 2 * (slope * sum(ladder.grounded) * 1e12 + elmore)


def window_ns(far_times):
    """Half a transient: long enough for the slowest far end to settle, rounded up to whole ns so that a small change
    of the model's figures leaves the deck, and so its cached run, as it was."""
    return max(2.0, float(math.ceil(6.0 * max(far_times))))


def check_transitions(char, index, slews_ns, cell, corner_name):
    """Refuse an input transition outside the driver's characterised input axis."""
    axis = char["arcs"][index]["index_1"]
    for slew in slews_ns:
        if not axis[0] <= slew <= axis[-1]:
            raise DomainError(f"input transition {slew:g} ns lies outside the input axis of {cell} at {corner_name} "
                              f"({axis[0]:g} to {axis[-1]:g} ns)")


@dataclass
class Leaving:
    """A net that leaves the domain, with the model's far-end delay plus slew of each case (or the settling estimate of
    a net too heavy for the table), which sizes its direct run's window."""

    route: object
    ladder: object
    far_times: list


def model_outcomes(cell, corner, routes, slews_ns, limit=None, char=None, stages=None, anchor=ANCHOR):
    """Model outcomes for every route, input transition and output edge, the model results, and the nets that leave
    the domain; limit defaults to the measured one of the driver and corner, and UNLIMITED keeps every net."""
    char = char or load_char(cell, corner.name)
    arc = driver(cell).arcs[0]
    index = find_arc(char, arc.related_pin, arc.pin, arc.when)
    check_transitions(char, index, slews_ns, cell, corner.name)
    stages = stages or csm.load_arc(cell, corner, arc.related_pin, arc.pin, arc.when)
    header = liberty_header(corner.name)
    limit = limit or limit_for(cell, corner.name)
    max_capacitance = char["pins"][arc.pin]["max_capacitance"]

    # Model first; a net takes one path for all its cases
    outcomes, models, leaving = {}, {}, []
    last_load = char["arcs"][index]["index_2"][-1]
    for route in routes:
        ladder = route_ladder(route, corner)
        total = sum(ladder.grounded) * 1e12

        # Send a net heavier than the table straight to ngspice, since its Ceff iteration and anchor cannot read the table
        if total > last_load and past_load(total, max_capacitance, limit):
            for slew in slews_ns:
                for edge in ("rise", "fall"):
                    outcomes[route.name, slew, edge] = Outcome(route.name, slew, edge, "model", MAX_CAPACITANCE, None,
                                                               None, None, None, None, None, None, None)
            leaving.append(Leaving(route, ladder, [settling_estimate(ladder, char, index, max(slews_ns))]))
            continue

        cases = {}
        for slew in slews_ns:
            for edge in ("rise", "fall"):
                result = analyze(ladder, char, stages, index, edge, slew, header, anchor=anchor)

                # Report a net whose Ceff did not settle, with no delay
                if not result.converged:
                    outcomes[route.name, slew, edge] = Outcome(route.name, slew, edge, NOT_CONVERGED, None, None, None,
                                                               None, None, None, None, None, None)
                    continue
                models[route.name, slew, edge] = cases[slew, edge] = result
        reason = outside(cases.values(), total, max_capacitance, limit)
        for (slew, edge), result in cases.items():
            far_delay, far_slew = result.far_end["far"]
            outcomes[route.name, slew, edge] = Outcome(
                route.name, slew, edge, "model", reason, result.ratio, result.ceff_pf, result.table_delay_ns,
                result.table_slew_ns, result.driver_delay_ns, result.driver_slew_ns, far_delay, far_slew)
        if reason and cases:
            leaving.append(Leaving(route, ladder, [sum(result.far_end["far"]) for result in cases.values()]))
    return outcomes, models, leaving


def direct_run_name(cell, corner, route):
    return f"direct_{cell}_{corner.name}_{route.name}"


def direct_net(cell, corner, net, slews_ns, use_cache=True):
    """One direct ngspice run of the driver on one net's own ladder: {(input transition, output edge): figures}.

    The deck holds that net alone, with a window sized from that net alone, so that its cached result depends on
    nothing but the net, the driver, the corner and the input transitions.
    """
    setup = direct.own_setup(cell, corner, f"direct_{cell}_{corner.name}")
    setup.name = direct_run_name(cell, corner, net.route)
    loads = {"n0": ((lambda group: direct.ladder_cards(net.ladder, f"n0g{group}")), "n0g{group}_in", "n0g{group}_out")}
    measured = direct.run(cell, setup, loads, slews_ns, window_ns(net.far_times), "net", use_cache=use_cache)
    return {(slew, edge): measured["n0", group, edge] for group, slew in enumerate(slews_ns) for edge in ("rise", "fall")}


def apply_direct(outcomes, route, found):
    """Put a direct run's figures on the net's outcomes; a case whose Ceff did not converge stays as it is."""
    for (slew, edge), figures in found.items():
        outcome = outcomes[route.name, slew, edge]
        if not outcome.converged:
            continue
        outcome.path = "direct"
        outcome.driver_delay_ns, outcome.driver_slew_ns = figures["d_drv"], figures["s_drv"]
        outcome.far_delay_ns, outcome.far_slew_ns = figures["d_far"], figures["s_far"]


def analyze_routes(cell, corner, routes, slews_ns, limit=None, char=None, stages=None, use_cache=True, anchor=ANCHOR):
    """Outcomes for every route, input transition and output edge; nets outside the domain run in ngspice, one deck
    each.

    limit defaults to the measured one of the driver and corner; UNLIMITED keeps every net on the model.
    """
    outcomes, models, leaving = model_outcomes(cell, corner, routes, slews_ns, limit, char, stages, anchor)
    for net in leaving:
        apply_direct(outcomes, net.route, direct_net(cell, corner, net, slews_ns, use_cache=use_cache))
    return outcomes, models
