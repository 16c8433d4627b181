"""Direct ngspice runs of a driver on its loads."""

import os
from dataclasses import dataclass
from pathlib import Path

from ixlo import spice
from ixlo.cells.drivers import driver
from ixlo.kit import liberty_header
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
    header = liberty_header(corner.name)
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


def instance(cell, netlist, name, input_node, output_node):
    """An X card for the driver with its ports connected by name."""
    data = driver(cell)
    ports = spice.subckt_ports(netlist, data.full_name)
    arc = data.arcs[0]
    nets = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", arc.related_pin: input_node, arc.pin: output_node}

    # Hold every other input at the analysed arc's side level
    nets |= {pin: "vpwr" if level else "0" for pin, level in arc.side_inputs}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise DirectError(f"{netlist}: ports {missing} of {data.full_name} have no connection")
    return f"X{name} {' '.join(nets[port] for port in ports)} {data.full_name}"


def ramp(name, slew_ns, window_ns, vdd, level):
    """A rising then falling input whose 20-80% time is the input transition; returns the card and the 0-100% time."""
    full = slew_ns / (level["high_rise"] - level["low_rise"])
    points = [(0, 0), (START_NS, 0), (START_NS + full, vdd), (START_NS + full + window_ns, vdd),
              (START_NS + 2 * full + window_ns, 0)]
    return f"V{name} {name} 0 pwl({' '.join(f'{time:.6g}n {volts:g}' for time, volts in points)})", full


def output_edges(cell):
    """Output edge after the input rise and after the input fall."""
    rises = driver(cell).arcs[0].output_rises_with_input()
    return {"rise": "rise" if rises else "fall", "fall": "fall" if rises else "rise"}


def crossing_measures(tag, trigger, node, cell, vdd, level):
    """Delay from the input and 20-80% time at a node, for the input rise and the input fall."""
    lines = []
    for input_edge, output_edge in output_edges(cell).items():
        low, high = level[f"low_{output_edge}"] * vdd, level[f"high_{output_edge}"] * vdd
        first, second = (low, high) if output_edge == "rise" else (high, low)
        key = f"{tag}_{output_edge}"
        lines.append(f"meas tran d_{key} trig v({trigger}) val={level[f'input_{input_edge}'] * vdd:g} {input_edge}=1 "
                     f"targ v({node}) val={level[f'delay_{output_edge}'] * vdd:g} {output_edge}=1")
        lines.append(f"meas tran s_{key} trig v({node}) val={first:g} {output_edge}=1 targ v({node}) val={second:g} {output_edge}=1")
    return lines


def max_step(slews_ns, corner):
    """Maximum transient step in ns: a twentieth of the fastest input ramp, and never more than 10 ps."""
    level = levels(corner)
    return min(min(slews_ns) / (level["high_rise"] - level["low_rise"]) / 20, 0.01)


def run(cell, setup, loads, slews_ns, window_ns, title, use_cache=True, max_step_ns=None):
    """One batch run of the driver on every load at every input transition.

    loads maps a tag to (cards(group) -> SPICE text, driver node pattern, far node pattern or None); node patterns
    hold {group}. Returns {(tag, group, output edge): {"d_drv", "s_drv", "d_far", "s_far"}} in ns.
    """
    corner = setup.corner
    vdd = corner.vdd
    level = levels(corner)
    edges = output_edges(cell)
    sources, instances, cards, measures, saves = [], [], [], [], []
    for group, slew in enumerate(slews_ns):
        card, full = ramp(f"in{group}", slew, window_ns, vdd, level)
        sources.append(card)
        saves.append(f"v(in{group})")
        settle_times = [START_NS + full + window_ns * 0.98, START_NS + 2 * full + window_ns * 1.98]
        for tag, (make_cards, driver_node, far_node) in loads.items():
            name = f"{tag}_g{group}"
            near = driver_node.format(group=group)
            cards.append(make_cards(group))
            instances.append(instance(cell, setup.netlist, name, f"in{group}", near))
            measures += crossing_measures(f"drv_{name}", f"in{group}", near, cell, vdd, level)
            saves.append(f"v({near})")
            watched = near
            if far_node:
                watched = far_node.format(group=group)
                saves.append(f"v({watched})")
                measures += crossing_measures(f"far_{name}", f"in{group}", watched, cell, vdd, level)
            measures += [f"meas tran v_{name}_{k} find v({watched}) at={time:.6g}n" for k, time in enumerate(settle_times)]

    longest = max(slews_ns) / (level["high_rise"] - level["low_rise"])
    if max_step_ns is None:
        max_step_ns = max_step(slews_ns, corner)
    deck = spice.render("direct", cell=driver(cell).full_name, corner=corner.name, title=title, header=setup.header,
                        netlist=setup.netlist, vdd=f"{vdd:g}", sources="\n".join(sources), instances="\n".join(instances),
                        loads="\n".join(cards), step="1p", stop=f"{START_NS + 2 * longest + 2 * window_ns:.6g}n",
                        max_step=f"{max_step_ns * 1000:.4g}p", measures="\n".join(measures),
                        saves=" ".join(saves))
    options = {} if use_cache and setup.cache else {"use_cache": False}
    values = spice.measures(spice.run(deck, f"{setup.name}_{title}", netlists=[setup.netlist], **options))

    # Check that every watched node settled before each edge
    first_level = vdd if edges["rise"] == "rise" else 0.0
    results = {}
    for tag, (_, _, far_node) in loads.items():
        for group in range(len(slews_ns)):
            name = f"{tag}_g{group}"
            for k, wanted in enumerate((first_level, vdd - first_level)):
                got = values[f"v_{name}_{k}"]
                if abs(got - wanted) > SETTLE_FRACTION * vdd:
                    raise DirectError(f"{setup.name}_{title}: {name} sat at {got:.4g} V, not within 1% of {wanted:g} V, "
                                      "before the next edge")
            for output_edge in ("rise", "fall"):
                found = {"d_drv": values[f"d_drv_{name}_{output_edge}"] * 1e9, "s_drv": values[f"s_drv_{name}_{output_edge}"] * 1e9}
                if far_node:
                    found |= {"d_far": values[f"d_far_{name}_{output_edge}"] * 1e9, "s_far": values[f"s_far_{name}_{output_edge}"] * 1e9}
                results[tag, group, output_edge] = found
    return results
