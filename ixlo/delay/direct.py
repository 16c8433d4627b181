"""Direct ngspice runs of a driver on its loads."""

import os
from dataclasses import dataclass
from pathlib import Path

from ixlo import spice
from ixlo.cells.drivers import driver
from ixlo.cells.characterize import (ENABLE_PULL_OHMS, OFF_EDGE_NS, PULL_CELL_PF, PULL_GAP_NS, PULL_LEAST_NS,
                                     PULL_TIME_CONSTANTS)
from ixlo.kit import liberty_header
from ixlo.reduce.moments import voltage_moments
from ixlo.paths import BUILD

SETTLE_FRACTION = 0.01
START_NS = 0.2


class DirectError(RuntimeError):
    pass


@dataclass
class Setup:
    corner: object
    header: Path
    netlist: Path
    name: str
    cache: bool = True


def own_setup(cell, corner, name):
    """Ixlo's own models and the extracted netlist of the driver."""
    header = BUILD / "runs" / f"{name}.header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join(spice.model_lines(corner)) + "\n"

    # Replace the header whole, because workers that run nets of the same driver and corner share it
    if not header.is_file() or header.read_text() != text:
        partial = header.with_name(f"{header.name}.{os.getpid()}")
        partial.write_text(text)
        os.replace(partial, header)
    return Setup(corner, header, driver(cell).netlist, name)


def levels(corner):
    """Threshold fractions of the kit header of the corner."""
    header = liberty_header(corner)
    return {
        "delay_rise": header["output_threshold_pct_rise"] / 100, "delay_fall": header["output_threshold_pct_fall"] / 100,
        "input_rise": header["input_threshold_pct_rise"] / 100, "input_fall": header["input_threshold_pct_fall"] / 100,
        "low_rise": header["slew_lower_threshold_pct_rise"] / 100, "high_rise": header["slew_upper_threshold_pct_rise"] / 100,
        "low_fall": header["slew_lower_threshold_pct_fall"] / 100, "high_fall": header["slew_upper_threshold_pct_fall"] / 100,
    }


def ladder_cards(ladder, prefix):
    """R and C cards of an Ixlo ladder, from {prefix}_in to {prefix}_out at its far sink."""
    far = ladder.sinks["far"]
    names = [f"{prefix}_in" if index == 0 else f"{prefix}_out" if index == far else f"{prefix}_{node}"
             for index, node in enumerate(ladder.nodes)]
    cards = [f"R{prefix}_{k} {names[a]} {names[b]} {ohm:.12g}" for k, (a, b, ohm) in enumerate(ladder.resistors)]
    cards += [f"C{prefix}_{k} {names[k]} 0 {farad:.12g}" for k, farad in enumerate(ladder.grounded) if farad > 0]
    return "\n".join(cards) + "\n"


def instance(cell, netlist, name, input_node, output_node, arc=None):
    """An X card for the driver with its ports connected by name, wired for the arc (the driver's first by default)."""
    data = driver(cell)
    ports = spice.subckt_ports(netlist, data.full_name)
    arc = arc or data.arcs[0]
    nodes = {arc.related_pin: input_node, arc.pin: output_node}

    # Hold every other input at the analysed arc's side level
    nodes |= {pin: "vpwr" if level else "0" for pin, level in arc.side_inputs}
    return spice.instance_card(name, data.full_name, ports, nodes, "vpwr", DirectError, netlist)


def ramp(name, slew_ns, window_ns, vdd, level, rises_first=True):
    """A rising then falling input (falling then rising where rises_first is false) whose 20-80% time is the input
    transition; returns the card and the 0-100% time."""
    full = slew_ns / (level["high_rise"] - level["low_rise"])
    low, high = (0, vdd) if rises_first else (vdd, 0)
    points = [(0, low), (START_NS, low), (START_NS + full, high), (START_NS + full + window_ns, high),
              (START_NS + 2 * full + window_ns, low)]
    return f"V{name} {name} 0 pwl({' '.join(f'{time:.6g}n {volts:g}' for time, volts in points)})", full


def output_edges(cell, arc=None):
    """The output edge after each timed input edge: the input rise and the input fall, or the enabling edge alone for
    an arc that turns a three-state output on."""
    data = driver(cell)
    arc = arc or data.arcs[0]
    rises = data.output_rises(arc)
    edges = {"rise": "rise" if rises else "fall", "fall": "fall" if rises else "rise"}
    timed = data.output_edges(arc)
    return {input_edge: output_edge for input_edge, output_edge in edges.items() if output_edge in timed}


def enable_pull_ns(ladder):
    """How long the pull holds a route at the opposite rail before an enable edge: the characteriser's time for the
    route's total capacitance, with the wire's Elmore delay to its far end added, so that the far end reaches the rail
    as well."""
    total_pf = sum(ladder.grounded) * 1e12
    elmore_ns = -float(voltage_moments(ladder, 1)[1][ladder.sinks["far"]]) * 1e9
    return max(PULL_LEAST_NS, PULL_TIME_CONSTANTS * (ENABLE_PULL_OHMS * (total_pf + PULL_CELL_PF) * 1e-3 + elmore_ns))


def enable_stimulus(source, pull, node, enabling, driven, slew_ns, window_ns, pull_ns, vdd, level):
    """Cards of an enable run: the input turns the driver off with a fast edge, a conductance pulls the node to the
    rail opposite the driven level and lets go, and the input then turns the driver on with its ramp, holds for a
    window and turns it off again. Returns the cards, the start of the enabling ramp and the end of the run (ns)."""
    full = slew_ns / (level["high_rise"] - level["low_rise"])
    on, off = (vdd, 0.0) if enabling == "rise" else (0.0, vdd)
    pull_on = START_NS + OFF_EDGE_NS + PULL_GAP_NS
    pull_off = pull_on + pull_ns
    enable = pull_off + OFF_EDGE_NS + PULL_GAP_NS
    points = [(0, on), (START_NS, on), (START_NS + OFF_EDGE_NS, off), (enable, off), (enable + full, on),
              (enable + full + window_ns, on), (enable + 2 * full + window_ns, off)]
    conductance = [(0, 0), (pull_on, 0), (pull_on + OFF_EDGE_NS, 1 / ENABLE_PULL_OHMS), (pull_off, 1 / ENABLE_PULL_OHMS),
                   (pull_off + OFF_EDGE_NS, 0)]
    cards = [f"V{source} {source} 0 pwl({' '.join(f'{time:.6g}n {volts:g}' for time, volts in points)})",
             f"V{pull} {pull} 0 pwl({' '.join(f'{time:.6g}n {value:g}' for time, value in conductance)})",
             f"B{pull} {node} 0 i=v({pull})*(v({node})-({vdd - driven:g}))"]
    return {"cards": cards, "enable": enable, "end": enable + 2 * full + 2 * window_ns}


def crossing_measures(tag, trigger, node, cell, vdd, level, arc=None):
    """Delay from the input and 20-80% time at a node, for each timed input edge."""
    lines = []
    for input_edge, output_edge in output_edges(cell, arc).items():
        low, high = level[f"low_{output_edge}"] * vdd, level[f"high_{output_edge}"] * vdd
        first, second = (low, high) if output_edge == "rise" else (high, low)
        key = f"{tag}_{output_edge}"
        lines.append(f"meas tran d_{key} trig v({trigger}) val={level[f'input_{input_edge}'] * vdd:g} {input_edge}=1 "
                     f"targ v({node}) val={level[f'delay_{output_edge}'] * vdd:g} {output_edge}=1")
        lines.append(f"meas tran s_{key} trig v({node}) val={first:g} {output_edge}=1 targ v({node}) val={second:g} {output_edge}=1")
    return lines


def max_step(slews_ns, corner):
    """Maximum transient step in ns: a twentieth of the fastest input ramp, and never more than 2.5 ps."""
    level = levels(corner)

    # Cap the step at 2.5 ps for every input, because buf_8's 0.4 ns references moved about as much as its 0.06 ns ones
    # when the step was halved. Halving 5 ps still moved them by up to 0.32 ps, and halving 2.5 ps by under 0.1 ps.
    return min(min(slews_ns) / (level["high_rise"] - level["low_rise"]) / 20, 0.0025)


def run(cell, setup, loads, slews_ns, window_ns, title, use_cache=True, max_step_ns=None, arc=None):
    """One batch run of the driver on every load at every input transition.

    loads maps a tag to (cards(group) -> SPICE text, driver node pattern, far node pattern or None), with the load's own
    arc as a fourth item where it differs from arc (the driver's first arc by default), and, for an arc that turns a
    three-state output on, the pull time (ns) of enable_pull_ns as a fifth; node patterns hold {group}. Returns
    {(tag, group, output edge): {"d_drv", "s_drv", "d_far", "s_far"}} in ns, for the output edges that each load's arc
    times.
    """
    corner = setup.corner
    vdd = corner.vdd
    level = levels(corner)
    arcs = {tag: (load[3] if len(load) > 3 else None) or arc or driver(cell).arcs[0] for tag, load in loads.items()}
    sources, instances, cards, measures, saves, checks = [], [], [], [], [], {}
    stop = 0.0
    for group, slew in enumerate(slews_ns):
        card, full = ramp(f"in{group}", slew, window_ns, vdd, level)
        plain = [tag for tag in loads if not driver(cell).starts_disabled(arcs[tag])]
        if plain:
            sources.append(card)
            saves.append(f"v(in{group})")
        for tag, (make_cards, driver_node, far_node, *rest) in loads.items():
            chosen = arcs[tag]
            name = f"{tag}_g{group}"
            near = driver_node.format(group=group)
            watched = far_node.format(group=group) if far_node else near
            source = f"in{group}"
            if not driver(cell).starts_disabled(chosen):
                edges = output_edges(cell, chosen)
                settle = [(START_NS + full + window_ns * 0.98, vdd if edges["rise"] == "rise" else 0.0),
                          (START_NS + 2 * full + window_ns * 1.98, vdd if edges["fall"] == "rise" else 0.0)]
                ends = START_NS + 2 * full + 2 * window_ns

            # Turn a three-state driver off, pull its route to the opposite rail and release it before the enabling
            # ramp, as the characteriser does, so that the cell's inner nodes hold what a disable left them
            else:
                if len(rest) < 2 or not (isinstance(rest[1], float) and rest[1] > 0):
                    raise DirectError(f"{setup.name}_{title}: {tag} runs an enable arc without a pull time")
                source = f"en_{name}"
                enabling, = output_edges(cell, chosen)
                driven = vdd if output_edges(cell, chosen)[enabling] == "rise" else 0.0
                timed = enable_stimulus(source, f"pull_{name}", near, enabling, driven, slew, window_ns, rest[1], vdd,
                                        level)
                sources += timed["cards"]
                saves.append(f"v({source})")
                settle = [(timed["enable"] - PULL_GAP_NS / 2, vdd - driven),
                          (timed["enable"] + full + window_ns * 0.98, driven)]
                ends = timed["end"]
            stop = max(stop, ends)
            cards.append(make_cards(group))
            instances.append(instance(cell, setup.netlist, name, source, near, chosen))
            measures += crossing_measures(f"drv_{name}", source, near, cell, vdd, level, chosen)
            saves.append(f"v({near})")
            if far_node:
                saves.append(f"v({watched})")
                measures += crossing_measures(f"far_{name}", source, watched, cell, vdd, level, chosen)
            measures += [f"meas tran v_{name}_{k} find v({watched}) at={time:.6g}n" for k, (time, _) in enumerate(settle)]
            checks[name] = [wanted for _, wanted in settle]

    if max_step_ns is None:
        max_step_ns = max_step(slews_ns, corner)
    deck = spice.render("direct", cell=driver(cell).full_name, corner=corner.name, title=title, header=setup.header,
                        netlist=setup.netlist, vdd=f"{vdd:g}", sources="\n".join(sources), instances="\n".join(instances),
                        loads="\n".join(cards), step="1p", stop=f"{stop:.6g}n",
                        max_step=f"{max_step_ns * 1000:.4g}p", measures="\n".join(measures),
                        saves=" ".join(saves))
    options = {} if use_cache and setup.cache else {"use_cache": False}
    values = spice.measures(spice.run(deck, f"{setup.name}_{title}", netlists=[setup.netlist], **options))

    # Check that every watched node settled before each edge
    results = {}
    for tag, (_, _, far_node, *_) in loads.items():
        for group in range(len(slews_ns)):
            name = f"{tag}_g{group}"
            for k, wanted in enumerate(checks[name]):
                got = values[f"v_{name}_{k}"]
                if abs(got - wanted) > SETTLE_FRACTION * vdd:
                    raise DirectError(f"{setup.name}_{title}: {name} sat at {got:.4g} V, not within 1% of {wanted:g} V, "
                                      "before the next edge")
            for output_edge in output_edges(cell, arcs[tag]).values():
                found = {"d_drv": values[f"d_drv_{name}_{output_edge}"] * 1e9, "s_drv": values[f"s_drv_{name}_{output_edge}"] * 1e9}
                if far_node:
                    found |= {"d_far": values[f"d_far_{name}_{output_edge}"] * 1e9, "s_far": values[f"s_far_{name}_{output_edge}"] * 1e9}
                results[tag, group, output_edge] = found
    return results
