"""Return-path screen."""

from fractions import Fraction
from typing import NamedTuple

import numpy as np

from ixlo.cells.drivers import driver
from ixlo.cells.table import find_arc, load_char, lookup
from ixlo.delay.ceff import input_edge, input_ramp, model_edges
from ixlo.delay.csm import load_arc
from ixlo.delay.edges import Thresholds
from ixlo.delay.multiport import simulate_ports
from ixlo.kit import liberty_header, metal, resistance_scale
from ixlo.reduce import prima
from ixlo.reduce.multiport import reduce_network
from ixlo.reduce.pi import lumped_ladder
from ixlo.reduce.prima import PF_PER_F
from ixlo.screens.network import NetworkError
from ixlo.screens.slice_network import segments, slice_network

# Suggested margin of delay push for each switching layer of a slice, from the RLC seminar notes
MARGIN_PER_LAYER_PCT = 4.0


class TwoX(NamedTuple):
    ratio: Fraction
    passes: bool


def exact(value):
    """The rational number that a float's shortest decimal text spells."""
    return Fraction(repr(float(value)))


def conductance(conductor, corner):
    """A wire's conductance per unit length (width over corner-scaled sheet resistance), exactly."""
    sheet = exact(metal(conductor.layer).sheet_res) * exact(resistance_scale(conductor.layer, corner.temp))
    return exact(conductor.width_um) / sheet


def two_x(slice, corner):
    """The 2X rule: the return conductance over the activity, over the smallest signal conductance, and whether that
    ratio is at least 1.

    Every input (widths, sheet resistances, corner scales) is turned into the rational number that its decimal text
    spells, and the ratio takes only sums, products and quotients of those, so no step rounds. A slice written at a
    ratio of exactly 1.02, 0.98 or 1 lands on that value. Binary floating point can miss it by a unit in the last place
    either way (straps of 0.4 um and 0.8 um over four 0.3 um signals give 1.0000000000000002), which would decide a
    slice at the limit by rounding.
    """
    if slice.activity == 0:
        raise NetworkError(f"{slice.where}: no switching signal, so the 2X rule has no activity to divide by")
    returned = sum(conductance(strap, corner) for strap in slice.straps)
    weakest = min(conductance(signal, corner) for signal in slice.signals)
    ratio = returned / slice.activity / weakest
    return TwoX(ratio, ratio >= 1)


def two_x_by_layer(slice, corner):
    """The same ratio against the weakest signal of each switching layer, for a slice whose layers differ; the rule
    itself takes the weakest signal of the whole slice."""
    returned = sum(conductance(strap, corner) for strap in slice.straps) / slice.activity
    return {layer: returned / min(conductance(signal, corner) for signal in slice.signals if signal.layer == layer)
            for layer in slice.switching_layers}


# Delay push

class Push(NamedTuple):
    """Far-end delays (ns) of one signal and output edge with resistive straps and with ideal rails, and the push, as
    a receiver sees it against the midpoint of its rails; and the push against each rail alone, which brackets the
    midpoint's where the two straps bounce apart."""

    straps_ns: float
    ideal_ns: float
    push_pct: float
    vpwr_push_pct: float
    vgnd_push_pct: float

    @property
    def worst_pct(self):
        """The push that the margin judges: the larger of the two rail readings."""
        return max(self.vpwr_push_pct, self.vgnd_push_pct)


# The far end read against the midpoint of the far-end strap nodes, or against one of them
READINGS = {"receiver": (0.5, 0.5), "vpwr": (1.0, 0.0), "vgnd": (0.0, 1.0)}


def receiver_output(signal, reading="receiver"):
    return f"{signal}:{reading}"


def add_receivers(model, slice, network, count):
    """Add to the model each signal's far end as a receiver sees it: the far-end node less the midpoint of the bounces
    of the two strap nodes at the far end, which are the receiver's own rails, and less each bounce alone. The model's
    strap nodes are deviations from their rails, so no supply term enters. On ideal rails the straps do not bounce."""
    straps = {strap.name: f"{strap.name}:{count}" for strap in slice.straps}
    for signal in slice.signals:
        for reading, (vpwr, vgnd) in READINGS.items():
            coefficients = np.asarray(model.output_coefficients[signal.name], dtype=float).copy()
            for strap, share in (("VPWR", vpwr), ("VGND", vgnd)):
                if straps[strap] in network.outputs:
                    coefficients -= share * np.asarray(model.output_coefficients[straps[strap]], dtype=float)
            model.output_coefficients[receiver_output(signal.name, reading)] = coefficients
            model.parts[receiver_output(signal.name, reading)] = model.parts[signal.name]


def signal_capacitance_pf(network, signal):
    """Every capacitance (pF) that touches a signal's nodes: ground, straps, coupling to its neighbours."""
    own = {index for index, name in enumerate(network.nodes) if name.split(":")[0] == signal}
    return sum(value for a, b, value in network.capacitors if a in own or b in own) * PF_PER_F


class PastTable(NetworkError):
    """A slice whose signal is heavier than its driver's table, so that the screen has no anchor for it."""


def anchor_shift(cell, corner, stages, input_ns, output_edge, anchor_pf, header):
    """The delay model's anchor: the table's delay at anchor_pf less the current-source model's delay into that
    lumped capacitance, for one output edge (ns). A signal heavier than the table's last load has no anchor."""
    char = load_char(cell, corner)
    arc = driver(cell).arcs[0]
    tables = char["arcs"][find_arc(char, arc.related_pin, arc.pin, arc.when, arc.timing_type)]
    if anchor_pf > tables["index_2"][-1]:
        raise PastTable(f"{cell} at {corner.name}: a signal of {anchor_pf * 1000:.1f} fF lies past the table's last load "
                        f"of {tables['index_2'][-1] * 1000:.1f} fF, so the screen has no anchor for it")
    table = "cell_rise" if output_edge == "rise" else "cell_fall"
    edge_in = input_edge(stages.output_rises, output_edge)
    per_slew, share = input_ramp(header, edge_in)
    ramp_ns = input_ns * per_slew
    lumped = prima.reduce(lumped_ladder(anchor_pf / PF_PER_F, "anchor"), outputs={"driver": 0},
                          node_pf=stages.output_pf)
    anchored, _ = model_edges(stages, lumped, edge_in == "rise", ramp_ns, share * ramp_ns, ["driver"],
                              Thresholds.from_header(header, output_edge))
    delay = lookup(tables["index_1"], tables["index_2"], tables[table], input_ns, anchor_pf, name=f"{cell} {table}")
    return delay - anchored["driver"].mid


def far_delays(slice, corner, input_ns, ideal, shifts, header):
    """{(signal, output edge, reading): far-end delay (ns)} of every signal with all drivers switching together."""
    network = slice_network(slice, corner, ideal)
    stages = {signal.name: load_arc(signal.driver, corner, *first_arc(signal.driver)) for signal in slice.signals}
    model = reduce_network(network, port_pf={name: found.output_pf for name, found in stages.items()})
    add_receivers(model, slice, network, segments(slice))
    vdd = corner.vdd

    delays = {}
    for input_rises in (True, False):
        edge_in = "rise" if input_rises else "fall"
        per_slew, share = input_ramp(header, edge_in)
        ramp_ns = input_ns * per_slew
        drivers, levels, edges = {}, {}, {}
        for signal in slice.signals:
            found = stages[signal.name]
            edge = "rise" if found.output_rises == input_rises else "fall"
            thresholds = Thresholds.from_header(header, edge)
            drivers[signal.name] = (found, input_rises, ramp_ns, 0.0)
            for reading in READINGS:
                levels[receiver_output(signal.name, reading)] = (
                    edge == "rise", [vdd * (thresholds.mid if edge == "rise" else 1 - thresholds.mid)])
            edges[signal.name] = edge
        times, _ = simulate_ports(drivers, model, levels)
        for signal in slice.signals:
            edge = edges[signal.name]
            for reading in READINGS:
                delays[signal.name, edge, reading] = (times[receiver_output(signal.name, reading)][0] - share * ramp_ns
                                                      + shifts[signal.name, edge])
    return delays


def screen_pushes(slice, corner, input_ns):
    """{(signal, output edge): Push} of every signal of a slice, all drivers switching in the same direction, each
    anchored to its table at its signal's capacitance as the delay model anchors a net."""
    quiet = [signal.name for signal in slice.signals if not signal.switching]
    if quiet:
        raise NetworkError(f"{slice.where}: signals {', '.join(quiet)} do not switch, and the screen drives every "
                           "signal of a slice")
    header = liberty_header(corner)
    ideal = slice_network(slice, corner, ideal=True)
    shifts = {}
    for signal in slice.signals:
        stages = load_arc(signal.driver, corner, *first_arc(signal.driver))
        anchor_pf = signal_capacitance_pf(ideal, signal.name)
        for edge in ("rise", "fall"):
            shifts[signal.name, edge] = anchor_shift(signal.driver, corner, stages, input_ns, edge, anchor_pf, header)
    resistive = far_delays(slice, corner, input_ns, False, shifts, header)
    rails = far_delays(slice, corner, input_ns, True, shifts, header)

    def push(key, reading):
        return (resistive[(*key, reading)] - rails[(*key, reading)]) / rails[(*key, reading)] * 100

    cases = {(name, edge) for name, edge, _ in rails}
    return {key: Push(resistive[(*key, "receiver")], rails[(*key, "receiver")], push(key, "receiver"), push(key, "vpwr"),
                      push(key, "vgnd")) for key in sorted(cases)}


def first_arc(cell):
    arc = driver(cell).arcs[0]
    return arc.related_pin, arc.pin, arc.when


def margin_pct(slice):
    """The suggested margin of 4% of delay for each switching layer of the slice."""
    return MARGIN_PER_LAYER_PCT * len(slice.switching_layers)


# Report

FIELDS = ("corner", "slice", "set", "length_um", "switching_layers", "two_x_ratio", "two_x", "signal", "driver",
          "output_edge", "path", "ideal_delay_ns", "straps_delay_ns", "push_pct", "vpwr_push_pct", "vgnd_push_pct",
          "margin_pct", "verdict")


def screen_rows(slices, corners, input_ns, log=print):
    """One row for each corner, slice, signal and output edge, in file order. A slice whose signals lie past their
    drivers' tables is run directly in ngspice, with its push read against the midpoint of the far-end rails alone."""
    from ixlo.screens.slice_direct import direct_pushes

    rows = []
    for corner in corners:
        for slice in slices:
            ratio = two_x(slice, corner)
            margin = margin_pct(slice)
            common = {"corner": corner.name, "slice": slice.name, "set": slice.set, "length_um": slice.length_um,
                      "switching_layers": len(slice.switching_layers), "two_x_ratio": f"{float(ratio.ratio):.6f}",
                      "two_x": "pass" if ratio.passes else "fail", "margin_pct": f"{margin:g}"}

            # Run a slice past its drivers' tables directly, as the delay analysis runs a net past its table
            try:
                pushes = screen_pushes(slice, corner, input_ns)
            except PastTable as error:
                log(f"return: {slice.name} at {corner.name} runs directly in ngspice, because {error}")
                found = direct_pushes([slice], corner, input_ns, title="screen")
                for signal in slice.signals:
                    for edge in ("rise", "fall"):
                        straps, ideal, push = found[slice.name, signal.name, edge]
                        rows.append(common | {"signal": signal.name, "driver": signal.driver, "output_edge": edge,
                                              "path": "direct", "ideal_delay_ns": f"{ideal:.6f}",
                                              "straps_delay_ns": f"{straps:.6f}", "push_pct": f"{push:.4f}",
                                              "vpwr_push_pct": "", "vgnd_push_pct": "",
                                              "verdict": "within" if push <= margin else "over"})
                continue
            for signal in slice.signals:
                for edge in ("rise", "fall"):
                    push = pushes[signal.name, edge]
                    rows.append(common | {"signal": signal.name, "driver": signal.driver, "output_edge": edge,
                                          "path": "screen", "ideal_delay_ns": f"{push.ideal_ns:.6f}",
                                          "straps_delay_ns": f"{push.straps_ns:.6f}", "push_pct": f"{push.push_pct:.4f}",
                                          "vpwr_push_pct": f"{push.vpwr_push_pct:.4f}",
                                          "vgnd_push_pct": f"{push.vgnd_push_pct:.4f}",
                                          "verdict": "within" if push.worst_pct <= margin else "over"})
    return rows


def report_lines(rows, source, input_ns):
    """return.md: each slice's 2X ratio and its worst push against its margin, at each corner."""
    lines = ["# Ixlo return-path screen", "", f"Generated by ixlo return from {source} at an input transition of "
             f"{input_ns:g} ns. The 2X rule holds where the straps' conductance over the switching activity is at least "
             "the weakest signal's. The push is the increase of each signal's far-end delay over the same slice with ideal "
             "rails, read against the midpoint of the two strap nodes at the far end (the receiver's own rails) and "
             "against each of them alone. The verdict takes the larger of the two rail readings against the margin of 4% "
             "of delay for each switching layer. A slice past its drivers' tables is run directly in ngspice and read against "
             "the midpoint alone. The 2X rule and the push margin are separate checks.", "",
             "| Corner | Slice | 2X ratio | 2X rule | Worst push (%) | Against VPWR, VGND (%) | Signal and edge | Margin (%) "
             "| Verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["slice"]), []).append(row)
    for (corner, name), found in groups.items():
        verdict = "over" if any(row["verdict"] == "over" for row in found) else "within"
        if found[0]["path"] == "direct":
            worst = max(found, key=lambda row: float(row["push_pct"]))
            lines.append(f"| {corner} | {name} | {worst['two_x_ratio']} | {worst['two_x']} | {float(worst['push_pct']):.2f} "
                         f"(direct) | | {worst['signal']} {worst['output_edge']} | {worst['margin_pct']} | {verdict} |")
            continue
        worst = max(found, key=lambda row: max(float(row["vpwr_push_pct"]), float(row["vgnd_push_pct"])))
        lines.append(f"| {corner} | {name} | {worst['two_x_ratio']} | {worst['two_x']} | {float(worst['push_pct']):.2f} | "
                     f"{float(worst['vpwr_push_pct']):.2f}, {float(worst['vgnd_push_pct']):.2f} | "
                     f"{worst['signal']} {worst['output_edge']} | {worst['margin_pct']} | {verdict} |")
    return lines + [""]
