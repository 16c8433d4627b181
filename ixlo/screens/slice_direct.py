"""Direct slice runs."""

import argparse
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from ixlo import spice
from ixlo.cells.drivers import driver
from ixlo.cells.extract import netlist_path
from ixlo.cells.table import find_arc, load_char, lookup
from ixlo.corners import corner as named_corner
from ixlo.delay import direct
from ixlo.kit import metal, resistance_scale
from ixlo.screens.network import SIGNAL, STRAP, VGND, VPWR, Conductor, Slice

# One input transition for the direct runs and for the screen
SLICE_INPUT_NS = 0.06

# Sections of every signal and strap, the delay bench's reference length (Reference sections and time step). Halving
# them moved no far-end delay of four buf_8 signals on 1 mm and 2 mm of met3 by more than 0.01 ps, and no push by more
# than 0.01 points, at either corner.
SECTION_UM = 50.0

# Window after each edge, in whole ns. The far-end bound already doubles its RC terms, so twice the bound leaves the
# settling check, which every run makes before each next edge, its own margin.
WINDOW_FACTOR = 2.0
WINDOW_FLOOR_NS = 2.0

STRAPS, IDEAL = "straps", "ideal"
CASE_TAGS = {STRAPS: "r", IDEAL: "i"}
RAILS = {VPWR: "vpwr", VGND: "0"}
INPUT = "in"
QUIET = "0"
WORD = re.compile(r"\w+")


class SliceDirectError(RuntimeError):
    """A slice that cannot be written or run, or a run whose measures cannot be read."""


@dataclass
class Batch:
    """One deck of slices that share a driver set, and what its log must hold."""

    name: str
    cells: tuple
    corner: object
    deck: str
    netlists: list
    delays: dict = field(default_factory=dict)
    settles: list = field(default_factory=list)
    labels: dict = field(default_factory=dict)


# Slice geometry

def ohms_per_um(conductor, corner):
    """Resistance of a wire per um of length at the corner."""
    return metal(conductor.layer).sheet_res * resistance_scale(conductor.layer, corner.temp) / conductor.width_um


def sections(length_um, section_um=SECTION_UM):
    """Count and length (um) of the sections of a wire."""
    if not (math.isfinite(length_um) and length_um > 0):
        raise SliceDirectError(f"slice length {length_um!r} um must be a positive number")
    if not (math.isfinite(section_um) and section_um > 0):
        raise SliceDirectError(f"section length {section_um!r} um must be a positive number")
    count = max(1, math.ceil(length_um / section_um - 1e-9))
    return count, length_um / count


def strap_rails(slice_):
    """The rail of each strap (by conductor index): the first strap is VPWR and the last VGND, at both ends of the
    strap layer."""
    where = f"slice {slice_.name}" + (f" ({slice_.where})" if slice_.where else "")
    straps = [k for k, conductor in enumerate(slice_.conductors) if conductor.kind == STRAP]
    if len(straps) != 2:
        raise SliceDirectError(f"{where}: {len(straps)} straps, not a VPWR and a VGND strap")
    layer = slice_.conductors[straps[0]].layer
    on_layer = [k for k, conductor in enumerate(slice_.conductors) if conductor.layer == layer]
    if slice_.conductors[straps[1]].layer != layer or straps != [on_layer[0], on_layer[-1]]:
        raise SliceDirectError(f"{where}: the straps must be the first and last wires of layer {layer}")
    return {straps[0]: VPWR, straps[1]: VGND}


def neighbours(slice_):
    """Pairs of conductor indices side by side on one layer, with the gap (um) between them."""
    where = f"slice {slice_.name}" + (f" ({slice_.where})" if slice_.where else "")
    pairs = []
    for k in range(1, len(slice_.conductors)):
        before, after = slice_.conductors[k - 1], slice_.conductors[k]
        if before.layer != after.layer:
            continue
        if after.gap_um is None or not (math.isfinite(after.gap_um) and after.gap_um > 0):
            raise SliceDirectError(f"{where}: {after.name} has gap {after.gap_um!r} um to {before.name}")
        pairs.append((k - 1, k, after.gap_um))
    return pairs


# Slice cards

def slice_cards(slice_, index, case, corner, section_um=SECTION_UM):
    """R and C cards of one slice in one case, the driver node of each signal and its far node (by conductor index).

    Nodes are named {case tag}{index}_{conductor}_{position}. With straps, each strap's node at the tap is its rail;
    in the ideal case every strap node is its rail and the straps carry no element.
    """
    tag = f"{CASE_TAGS[case]}{index}"
    rails = strap_rails(slice_)
    count, step = sections(slice_.length_um, section_um)
    vpwr, vgnd = (next(k for k, rail in rails.items() if rail == name) for name in (VPWR, VGND))
    for conductor in slice_.conductors:
        if not (math.isfinite(conductor.width_um) and conductor.width_um > 0):
            raise SliceDirectError(f"slice {slice_.name}: {conductor.name} has width {conductor.width_um!r} um")

    def node(k, position):
        if k in rails and (case == IDEAL or position == 0):
            return RAILS[rails[k]]
        return f"{tag}_{k}_{position}"

    # Add a capacitance, dropping one between rails
    capacitors = {}

    def add(a, b, farads):
        if a in RAILS.values() and b in RAILS.values():
            return
        key = (a, b) if (a, b) in capacitors or (b, a) not in capacitors else (b, a)
        capacitors[key] = capacitors.get(key, 0.0) + farads

    cards = [f"* slice {slice_.name}, {case}: {len(slice_.conductors)} wires in {count} sections of {step:.6g} um"]

    # Write the series resistors
    for k, conductor in enumerate(slice_.conductors):
        if case == IDEAL and k in rails:
            continue
        ohms = ohms_per_um(conductor, corner) * step
        for position in range(count):
            cards.append(f"R{tag}_{k}_{position} {node(k, position)} {node(k, position + 1)} {ohms:.12g}")

    # Split each signal's area and fringe capacitance between the straps, and put each strap's on ground
    for k, conductor in enumerate(slice_.conductors):
        layer = metal(conductor.layer)
        half = (layer.area_cap * conductor.width_um + 2 * layer.fringe_cap) * step / 2
        for position in range(count):
            for end in (position, position + 1):
                if conductor.kind == SIGNAL:
                    add(node(k, end), node(vpwr, end), half / 2)
                    add(node(k, end), node(vgnd, end), half / 2)
                else:
                    add(node(k, end), "0", half)

    # Couple neighbours on one layer
    for a, b, gap in neighbours(slice_):
        half = metal(slice_.conductors[a].layer).coupling_per_um(gap) * step / 2
        for position in range(count):
            for end in (position, position + 1):
                add(node(a, end), node(b, end), half)

    # Split each far-end load between the straps
    for k, conductor in enumerate(slice_.conductors):
        if conductor.kind == SIGNAL and conductor.load_ff > 0:
            add(node(k, count), node(vpwr, count), conductor.load_ff * 1e-15 / 2)
            add(node(k, count), node(vgnd, count), conductor.load_ff * 1e-15 / 2)

    for number, ((a, b), farads) in enumerate(capacitors.items()):
        cards.append(f"C{tag}_{number} {a} {b} {farads:.12g}")
    signals = [k for k, conductor in enumerate(slice_.conductors) if conductor.kind == SIGNAL]
    rails_far = (node(vpwr, count), node(vgnd, count))
    return "\n".join(cards) + "\n", {k: node(k, 0) for k in signals}, {k: node(k, count) for k in signals}, rails_far


def receiver_probe(tag, far, rails_far, vdd):
    """A behavioural source that gives the far end as its receiver sees it, against the midpoint of the two strap nodes
    at the far end (the receiver's own rails), offset by half the supply so that the Liberty thresholds apply. It
    draws no current, so the slice does not see it. Returns its card and its node."""
    def volts(node):
        return "0" if node == "0" else f"v({node})"

    probe = f"{tag}_rx"
    midpoint = f"0.5*({volts(rails_far[0])}+{volts(rails_far[1])})"
    return f"B{probe} {probe} 0 V={volts(far)}-{midpoint}+{vdd / 2:.12g}", probe


# Batches

def driver_set(slice_):
    return tuple(sorted({signal.driver for signal in slice_.signals}))


def slice_edges(slice_):
    """The output edge after each input edge, the same for every switching signal of the slice."""
    switching = [signal for signal in slice_.signals if signal.switching]
    if not switching:
        raise SliceDirectError(f"slice {slice_.name}: no signal switches")
    found = {signal.driver: direct.output_edges(signal.driver) for signal in switching}
    if len({tuple(edges.items()) for edges in found.values()}) != 1:
        raise SliceDirectError(f"slice {slice_.name}: drivers {', '.join(sorted(found))} move their outputs in "
                               "opposite directions on the shared input, so the signals do not switch together")
    return next(iter(found.values()))


def far_bound_ns(slice_, corner, input_ns, chars):
    """Far-end delay plus slew (ns) of the slowest switching signal, bounded from above for the window.

    The driver is its table's slower transition at the signal's capacitance (or the table's end), with the delay slope
    over the last load interval as its resistance. The signal takes the whole sidewall capacitance on both sides and the straps return the
    capacitance of every signal of the slice, each strap over its whole length.
    """
    length = slice_.length_um
    return_ohms = length / sum(1 / ohms_per_um(slice_.conductors[k], corner) for k in strap_rails(slice_))

    # Sum each signal's capacitance
    wire = {k: metal(conductor.layer).area_cap * conductor.width_um + 2 * metal(conductor.layer).fringe_cap
            for k, conductor in enumerate(slice_.conductors)}
    for a, b, gap in neighbours(slice_):
        coupling = metal(slice_.conductors[a].layer).coupling_per_um(gap)
        wire[a] += coupling
        wire[b] += coupling
    signals = [k for k, conductor in enumerate(slice_.conductors) if conductor.kind == SIGNAL]
    total = {k: wire[k] * length + slice_.conductors[k].load_ff * 1e-15 for k in signals}
    returned = sum(total.values())

    bound = 0.0
    for k in signals:
        conductor = slice_.conductors[k]
        if not conductor.switching:
            continue
        char = chars[conductor.driver]
        arc = driver(conductor.driver).arcs[0]
        tables = char["arcs"][find_arc(char, arc.related_pin, arc.pin, arc.when, arc.timing_type)]
        loads = tables["index_2"]
        heaviest = min(max(total[k] * 1e12, loads[0]), loads[-1])
        transition = max(lookup(tables["index_1"], loads, tables[name], input_ns, heaviest)
                         for name in ("rise_transition", "fall_transition"))
        kohms = max(lookup(tables["index_1"], loads, tables[name], input_ns, loads[-1])
                    - lookup(tables["index_1"], loads, tables[name], input_ns, loads[-2])
                    for name in ("cell_rise", "cell_fall")) / (loads[-1] - loads[-2])
        elmore = ohms_per_um(conductor, corner) * length * (wire[k] * length / 2 + conductor.load_ff * 1e-15) + return_ohms * returned
        bound = max(bound, input_ns + transition + 2 * (kohms * total[k] * 1e12 + elmore * 1e9))
    return bound


def window_ns(slices, corner, input_ns):
    """The window after each edge for the slowest far end of the slices, in whole ns."""
    chars = {cell: load_char(cell, corner) for slice_ in slices for cell in driver_set(slice_)}
    bound = max(far_bound_ns(slice_, corner, input_ns, chars) for slice_ in slices)
    return max(WINDOW_FLOOR_NS, float(math.ceil(WINDOW_FACTOR * bound)))


def write_batch(slices, corner, input_ns=SLICE_INPUT_NS, section_um=SECTION_UM, title="slices", files=None):
    """The deck of slices that share one driver set, with both cases of every slice in one transient.

    files, where given, is the model header and the netlist of each cell to use in place of Ixlo's own, as the
    sign-off tool gives them.
    """
    cells = driver_set(slices[0])
    if any(driver_set(slice_) != cells for slice_ in slices):
        raise SliceDirectError(f"slices {', '.join(slice_.name for slice_ in slices)} do not share one driver set")
    name = f"slice_direct_{title}_{'_'.join(cells)}_{corner.name}"
    vdd = corner.vdd
    level = direct.levels(corner)
    if files is None:
        header = direct.own_setup(cells[0], corner, name).header
        netlists = {cell: netlist_path(cell) for cell in cells}
    else:
        header, netlists = files[0], {cell: files[1][cell] for cell in cells}

    window = window_ns(slices, corner, input_ns)
    source, full = direct.ramp(INPUT, input_ns, window, vdd, level)
    stop = direct.START_NS + 2 * full + 2 * window

    batch = Batch(name, cells, corner, "", list(dict.fromkeys(netlists.values())))
    instances, loads, measures, saves = [], [], [], [f"v({INPUT})"]
    for index, slice_ in enumerate(slices):
        edges = slice_edges(slice_)
        for case in (STRAPS, IDEAL):
            cards, near, far, rails_far = slice_cards(slice_, index, case, corner, section_um)
            loads.append(cards)
            for k, node in near.items():
                conductor = slice_.conductors[k]
                tag = f"{CASE_TAGS[case]}{index}_{k}"
                instances.append(direct.instance(conductor.driver, netlists[conductor.driver], tag,
                                                 INPUT if conductor.switching else QUIET, node))
                if not conductor.switching:
                    continue

                # Measure the far end as its receiver sees it, and check that it settled before each edge
                card, probe = receiver_probe(tag, far[k], rails_far, vdd)
                loads.append(card)
                saves.append(f"v({probe})")
                measures += direct.crossing_measures(tag, INPUT, probe, conductor.driver, vdd, level)
                for edge in edges.values():
                    batch.delays[f"d_{tag}_{edge}"] = (slice_.name, conductor.name, edge, case)
                    for kind in "ds":
                        batch.labels[f"{kind}_{tag}_{edge}"] = f"slice {slice_.name}, signal {conductor.name}, {edge} edge, {case} case"
                settle = [(direct.START_NS + full + window * 0.98, vdd if edges["rise"] == "rise" else 0.0),
                          (direct.START_NS + 2 * full + window * 1.98, vdd if edges["fall"] == "rise" else 0.0)]
                for number, (at, wanted) in enumerate(settle):
                    measures.append(f"meas tran v_{tag}_{number} find v({probe}) at={at:.6g}n")
                    batch.settles.append((f"v_{tag}_{number}", wanted))
                    batch.labels[f"v_{tag}_{number}"] = (f"slice {slice_.name}, signal {conductor.name}, "
                                                        f"{list(edges.values())[number]} edge, {case} case")

    batch.deck = spice.render("slice_direct", cells=", ".join(cells), corner=corner.name, title=title,
                              header=header, includes="\n".join(f'.include "{path}"' for path in batch.netlists),
                              vdd=f"{vdd:g}", source=source, instances="\n".join(instances), slices="\n".join(loads),
                              saves=" ".join(saves), step="1p", stop=f"{stop:.6g}n",
                              max_step=f"{direct.max_step([input_ns], corner) * 1000:.4g}p",
                              measures="\n".join(measures))
    return batch


def named(text, batch):
    """The slice, signal, edge and case of the first measure of the batch that the text names, or the batch's name."""
    for word in WORD.findall(text.lower()):
        if word in batch.labels:
            return f"{batch.name}: {batch.labels[word]}"
    return batch.name


def read_delays(log_text, batch):
    """{(slice, signal, edge): (delay with straps, delay with ideal rails, push in percent)} from the batch's log."""
    try:
        values = spice.measures(log_text, batch.name)
    except spice.SpiceError as error:
        raise SliceDirectError(f"{named(str(error), batch)}: {error}") from None

    # Check settling before each edge
    for measure, wanted in batch.settles:
        where = f"{batch.name}: {batch.labels[measure]}"
        if measure not in values:
            raise SliceDirectError(f"{where}: no settling measure {measure} in the log")
        if abs(values[measure] - wanted) > direct.SETTLE_FRACTION * batch.corner.vdd:
            raise SliceDirectError(f"{where}: the far end sat at {values[measure]:.4g} V, not within 1% of {wanted:g} V, "
                                   "before the next edge")

    delays = {}
    for measure, (slice_name, signal, edge, case) in batch.delays.items():
        where = f"{batch.name}: {batch.labels[measure]}"
        if measure not in values:
            raise SliceDirectError(f"{where}: no far-end delay {measure} in the log")
        if not values[measure] > 0:
            raise SliceDirectError(f"{where}: far-end delay {values[measure]:.4g} s is not positive")
        delays.setdefault((slice_name, signal, edge), {})[case] = values[measure] * 1e9
    return {key: (found[STRAPS], found[IDEAL], (found[STRAPS] - found[IDEAL]) / found[IDEAL] * 100)
            for key, found in delays.items()}


def direct_pushes(slices, corner, input_ns=SLICE_INPUT_NS, section_um=SECTION_UM, title="slices", use_cache=True,
                  log=None, files=None, processes=1):
    """{(slice, signal, edge): (delay with straps, delay with ideal rails, push in percent)} of every switching signal,
    delays in ns, from one transistor-level batch per driver set at the corner (a Corner or its name).

    log, where given, takes a line for each batch with its slices and wall time; processes batches run at once.
    """
    corner = named_corner(corner) if isinstance(corner, str) else corner
    names = [slice_.name for slice_ in slices]
    if len(set(names)) != len(names):
        raise SliceDirectError(f"slice names repeat: {', '.join(sorted(name for name in set(names) if names.count(name) > 1))}")
    groups = {}
    for slice_ in slices:
        groups.setdefault(driver_set(slice_), []).append(slice_)

    def run(group):
        batch = write_batch(group, corner, input_ns, section_um, title, files)
        start = time.monotonic()
        try:
            log_text = spice.run(batch.deck, batch.name, netlists=batch.netlists, use_cache=use_cache)
        except spice.SpiceError as error:
            raise SliceDirectError(f"{named(str(error), batch)}: {error}") from None
        if log:
            log(f"{batch.name}: {len(group)} slices ({', '.join(slice_.name for slice_ in group)}) in "
                f"{time.monotonic() - start:.1f} s")
        return read_delays(log_text, batch)

    # Run the batches of the driver sets side by side, the largest first
    ordered = sorted(groups.values(), key=lambda group: -sum(slice_.length_um * len(slice_.conductors) for slice_ in group))
    pushes = {}
    with ThreadPoolExecutor(max_workers=max(1, processes)) as pool:
        for found in pool.map(run, ordered):
            pushes |= found
    return pushes


# Command line

def parallel_slice(name, length_um, signals=4, strap_width_um=0.612, layer="met3", cell="buf_8", load_ff=0.0):
    """A slice of minimum-width signals at minimum spacing between two straps of one width, every signal switching."""
    kit = metal(layer)
    conductors = [Conductor(VPWR, STRAP, layer, strap_width_um, None)]
    conductors += [Conductor(f"s{k}", SIGNAL, layer, kit.min_width, kit.min_spacing, cell, load_ff, True)
                   for k in range(signals)]
    conductors.append(Conductor(VGND, STRAP, layer, strap_width_um, kit.min_spacing))
    return Slice(name, "direct", length_um, tuple(conductors))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Direct pushes of slices of minimum-width signals between two straps")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lengths-um", type=float, nargs="+", required=True)
    parser.add_argument("--signals", type=int, default=4)
    parser.add_argument("--strap-width-um", type=float, default=0.612)
    parser.add_argument("--layer", default="met3")
    parser.add_argument("--cell", default="buf_8")
    parser.add_argument("--section-um", type=float, default=SECTION_UM)
    args = parser.parse_args(argv)
    slices = [parallel_slice(f"{args.layer}_{length:g}um", length, args.signals, args.strap_width_um, args.layer,
                             args.cell) for length in args.lengths_um]
    print(f"{len(slices)} slices of {args.signals} {args.cell} signals at {args.corner}, {args.section_um:g} um sections")
    pushes = direct_pushes(slices, args.corner, section_um=args.section_um,
                           title=f"cost_{args.section_um:g}um".replace(".", "p"), log=print)
    for (slice_name, signal, edge), (straps, ideal, push) in sorted(pushes.items()):
        print(f"{slice_name} {signal} {edge}: {straps * 1000:.2f} ps with straps, {ideal * 1000:.2f} ps ideal, "
              f"push {push:+.2f}%")


if __name__ == "__main__":
    main()
