"""Method domain."""

import math
from dataclasses import dataclass

from ixlo.cells.drivers import driver
from ixlo.cells.table import CharError, find_arc, load_char, lookup
from ixlo.delay import csm, direct
from ixlo.delay.ceff import ANCHOR, KOHM_PER_OHM, PF_PER_F, analyze, ceff_from_ramp
from ixlo.delay.edges import Thresholds
from ixlo.kit import liberty_header
from ixlo.nets.analysed import route_ladder
from ixlo.reduce.moments import voltage_moments
from ixlo.reduce.pi import pi_model
from ixlo.paths import ROOT
from ixlo.tables import check_keys, read_tables

LIMITS = ROOT / "reports" / "domain" / "limits.toml"
NOT_CONVERGED = "not converged"
RATIO = "ratio"
WINDOW_FACTOR = 3.5
INPUT_TRANSITION = "input_transition"
MAX_CAPACITANCE = "max_capacitance"

# Where a row's Ceff comes from
CEFF_TABLE = "table"
CEFF_DIRECT = "direct slew"


class DomainError(ValueError):
    """A domain limit that is missing or cannot be read."""


@dataclass(frozen=True)
class Limit:
    """For each fit input transition (ns, ascending), the largest ratio of pi resistance to driver resistance and the
    largest total net capacitance as a multiple of the driver's max_capacitance at which the model is used; lower_bound
    is true where no fit case at that transition failed."""

    cell: str
    corner: str
    input_ns: tuple
    ratio: tuple
    load_per_max_capacitance: tuple
    lower_bound: tuple

    def at(self, input_ns):
        """(ratio, load) limits of a case at that input transition, or None below the fastest fit transition.

        A case at a fit transition takes that transition's limits, and one between two takes the smaller limits of
        the two, since the error need not grow steadily with the transition. No fit case lies past the slowest fit
        transition, so a case there has no limit either.
        """
        for k, fit in enumerate(self.input_ns):
            if input_ns == fit:
                return self.ratio[k], self.load_per_max_capacitance[k]
            if k and self.input_ns[k - 1] < input_ns < fit:
                return (min(self.ratio[k - 1], self.ratio[k]),
                        min(self.load_per_max_capacitance[k - 1], self.load_per_max_capacitance[k]))
        return None


UNLIMITED = Limit("any", "any", (0.0, math.inf), (math.inf, math.inf), (math.inf, math.inf), (True, True))
LIMIT_KEYS = ("cell", "corner", "input_ns", "ratio", "load_per_max_capacitance", "lower_bound")


def load_limits(path=LIMITS):
    """Every limit of the file, keyed by (cell, corner)."""
    text, tables = read_tables(path, "limit", DomainError)
    lines = [number for number, line in enumerate(text.splitlines(), 1) if line.strip().startswith("[[limit]]")]
    limits = {}
    for table, line in zip(tables, lines):
        where = f"{path}:{line}"
        check_keys(table, LIMIT_KEYS, (), where, DomainError)
        lists = {key: table[key] for key in LIMIT_KEYS[2:]}
        for key, values in lists.items():
            if not isinstance(values, list) or not values or len(values) != len(lists["input_ns"]):
                raise DomainError(f"{where}: {key} must be a list of one value for each input transition")
        for key in ("input_ns", "ratio", "load_per_max_capacitance"):
            for value in lists[key]:
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not (math.isfinite(value) and value > 0):
                    raise DomainError(f"{where}: {key} must hold positive numbers, not {value!r}")
        if any(not isinstance(value, bool) for value in lists["lower_bound"]):
            raise DomainError(f"{where}: lower_bound must hold true or false")
        if any(later <= earlier for earlier, later in zip(lists["input_ns"], lists["input_ns"][1:])):
            raise DomainError(f"{where}: input_ns must rise from one transition to the next")
        key = (table["cell"], table["corner"])
        if key in limits:
            raise DomainError(f"{where}: a second limit for {key[0]} at {key[1]}")
        limits[key] = Limit(table["cell"], table["corner"], *(tuple(float(value) for value in lists[key])
                                                              for key in LIMIT_KEYS[2:5]), tuple(lists["lower_bound"]))
    return limits


def limit_for(cell, corner, path=LIMITS):
    """The measured limit of a driver at a corner; a driver whose domain was never measured is an error."""
    limits = load_limits(path)
    try:
        return limits[cell, corner.name]
    except KeyError:
        raise DomainError(f"{path}: no limit for {cell} at {corner.name}; run `make domain`") from None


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
    ceff_source: str | None = None

    @property
    def converged(self):
        return self.path != NOT_CONVERGED


def past_load(total_pf, max_capacitance_pf, limit, slews_ns):
    """True where a net's total capacitance exceeds the measured multiple of the driver's max_capacitance at any of the
    input transitions, or where one of them has no limit.

    The multiple is formed as the domain run forms it, so that the fit net that set the limit stays inside it.
    """
    for slew in slews_ns:
        found = limit.at(slew)
        if found is None or total_pf / max_capacitance_pf > found[1]:
            return True
    return False


def outside(results, total_pf, max_capacitance_pf, limit):
    """Why a net leaves the domain (an input transition with no limit, its load, the ratio of a case, or more than one
    of them), or None inside it. Each case is judged by the limits of its own input transition."""
    reasons = []
    slews = [result.input_slew_ns for result in results]
    if any(limit.at(slew) is None for slew in slews):
        reasons.append(INPUT_TRANSITION)
    if past_load(total_pf, max_capacitance_pf, limit, [slew for slew in slews if limit.at(slew) is not None]):
        reasons.append(MAX_CAPACITANCE)
    if any(limit.at(result.input_slew_ns) is not None and result.ratio > limit.at(result.input_slew_ns)[0]
           for result in results):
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
    of the model's figures leaves the deck, and so its cached run, as it was.

    A far end of the route sets reached 99% of its swing by at most 1.96 times its model delay plus slew after the
    input's ramp (buf_8 on 5 mm of minimum met2 at ss_100C_1v60), so 3.5 times leaves the settling check, which every
    run makes before each next edge, a margin of 1.75.
    """
    return max(2.0, float(math.ceil(WINDOW_FACTOR * max(far_times))))


def check_transitions(char, index, slews_ns, cell, corner):
    """Refuse an input transition outside the driver's characterised input axis."""
    axis = char["arcs"][index]["index_1"]
    for slew in slews_ns:
        if not axis[0] <= slew <= axis[-1]:
            raise DomainError(f"input transition {slew:g} ns lies outside the input axis of {cell} at {corner.name} "
                              f"({axis[0]:g} to {axis[-1]:g} ns)")


@dataclass
class Leaving:
    """A net that leaves the domain, with the model's far-end delay plus slew of each case (or the settling estimate of
    a net too heavy for the table), which sizes its direct run's window."""

    route: object
    ladder: object
    far_times: list
    arc: object = None


def arc_index(char, arc):
    """Index of an arc's tables in a characterisation. The Liberty writes an enable arc once without when, with its rise
    from the state that drives high and its fall from the other, so an enable arc of one state falls back to it."""
    try:
        return find_arc(char, arc.related_pin, arc.pin, arc.when, arc.timing_type)
    except CharError:
        if arc.timing_type != "three_state_enable":
            raise
        return find_arc(char, arc.related_pin, arc.pin, None, arc.timing_type)


def model_outcomes(cell, corner, routes, slews_ns, limit=None, char=None, stages=None, anchor=ANCHOR, arc=None):
    """Model outcomes for every route, input transition and output edge that the arc times, the model results, and the
    nets that leave the domain; arc defaults to the driver's first, limit to the measured one of the driver and corner,
    and UNLIMITED keeps every net."""
    char = char or load_char(cell, corner)
    arc = arc or driver(cell).arcs[0]
    edges = driver(cell).output_edges(arc)
    index = arc_index(char, arc)
    check_transitions(char, index, slews_ns, cell, corner)
    stages = stages or csm.load_arc(cell, corner, arc.related_pin, arc.pin, arc.when)
    header = liberty_header(corner)
    limit = limit or limit_for(cell, corner)
    max_capacitance = char["pins"][arc.pin]["max_capacitance"]

    # Model first; a net takes one path for all its cases
    outcomes, models, leaving = {}, {}, []
    last_load = char["arcs"][index]["index_2"][-1]
    for route in routes:
        ladder = route_ladder(route, corner)
        total = sum(ladder.grounded) * 1e12

        # Send a net heavier than the table straight to ngspice, since its Ceff iteration and anchor cannot read the
        # table; a table made for lighter routes than the domain's limit allows ends below that limit
        if total > last_load:
            for slew in slews_ns:
                for edge in edges:
                    outcomes[route.name, slew, edge] = Outcome(route.name, slew, edge, "model", MAX_CAPACITANCE, None,
                                                               None, None, None, None, None, None, None)
            leaving.append(Leaving(route, ladder, [settling_estimate(ladder, char, index, max(slews_ns))], arc))
            continue

        cases = {}
        for slew in slews_ns:
            for edge in edges:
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
                result.table_slew_ns, result.driver_delay_ns, result.driver_slew_ns, far_delay, far_slew, CEFF_TABLE)
        if reason and cases:
            leaving.append(Leaving(route, ladder, [sum(result.far_end["far"]) for result in cases.values()], arc))
    return outcomes, models, leaving


def direct_run_name(cell, corner, route, arc=None):
    """The run name of a net's direct run; an arc other than the driver's first is named by its input pin and state."""
    name = f"direct_{cell}_{corner.name}_{route.name}"
    if arc is None or arc == driver(cell).arcs[0]:
        return name
    state = "".join("_" + ("n" if level == 0 else "") + pin for pin, level in sorted(arc.side_inputs))
    return f"{name}_{arc.related_pin}{state}"


def direct_net(cell, corner, net, slews_ns, use_cache=True):
    """One direct ngspice run of the driver on one net's own ladder, through the net's arc: {(input transition, output
    edge): figures}.

    The deck holds that net alone, with a window sized from that net alone, so that its cached result depends on
    nothing but the net, the arc, the driver, the corner and the input transitions.
    """
    setup = direct.own_setup(cell, corner, f"direct_{cell}_{corner.name}")
    setup.name = direct_run_name(cell, corner, net.route, net.arc)
    loads = {"n0": ((lambda group: direct.ladder_cards(net.ladder, f"n0g{group}")), "n0g{group}_in", "n0g{group}_out",
                    net.arc, direct.enable_pull_ns(net.ladder))}
    measured = direct.run(cell, setup, loads, slews_ns, window_ns(net.far_times), "net", use_cache=use_cache,
                          arc=net.arc)
    return {(slew, edge): measured["n0", group, edge] for group, slew in enumerate(slews_ns)
            for edge in driver(cell).output_edges(net.arc or driver(cell).arcs[0])}


def direct_ceff(ladder, corner, edge, driver_slew_ns):
    """Ceff (pF) by the charge that a ramp with the direct run's driver slew delivers into the net's pi model up to the
    output threshold, the closed form of the table's iteration with the measured slew in place of the table's."""
    thresholds = Thresholds.from_header(liberty_header(corner), edge)
    pi = pi_model(ladder)
    return ceff_from_ramp(pi.c1 * PF_PER_F, pi.r * KOHM_PER_OHM, pi.c2 * PF_PER_F,
                          thresholds.ramp_time(driver_slew_ns), thresholds.mid, corner.vdd)


def apply_direct(outcomes, net, found, corner):
    """Put a direct run's figures on the net's outcomes; a case whose Ceff did not converge stays as it is. A case
    that the table could not give a Ceff, being heavier than it, takes the Ceff of its direct driver slew."""
    for (slew, edge), figures in found.items():
        outcome = outcomes[net.route.name, slew, edge]
        if not outcome.converged:
            continue
        outcome.path = "direct"
        outcome.driver_delay_ns, outcome.driver_slew_ns = figures["d_drv"], figures["s_drv"]
        outcome.far_delay_ns, outcome.far_slew_ns = figures["d_far"], figures["s_far"]
        if outcome.ceff_pf is None:
            outcome.ceff_pf = direct_ceff(net.ladder, corner, edge, outcome.driver_slew_ns)
            outcome.ceff_source = CEFF_DIRECT


def analyze_routes(cell, corner, routes, slews_ns, limit=None, char=None, stages=None, use_cache=True, anchor=ANCHOR,
                   arc=None):
    """Outcomes for every route, input transition and output edge of the arc (the driver's first by default); nets
    outside the domain run in ngspice, one deck each.

    limit defaults to the measured one of the driver and corner; UNLIMITED keeps every net on the model.
    """
    outcomes, models, leaving = model_outcomes(cell, corner, routes, slews_ns, limit, char, stages, anchor, arc)
    for net in leaving:
        apply_direct(outcomes, net, direct_net(cell, corner, net, slews_ns, use_cache=use_cache), corner)
    return outcomes, models
