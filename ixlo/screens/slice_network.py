"""Slice networks."""

import math

from ixlo.kit import metal, resistance_scale
from ixlo.nets.ladder import MAX_SEGMENT_UM, MIN_SEGMENTS
from ixlo.screens.network import SIGNAL, STRAP, VGND, VPWR, Network, NetworkError


def segments(slice):
    """The count of equal segments that every wire of the slice is cut into, as the route ladders cut a run."""
    return max(MIN_SEGMENTS, math.ceil(slice.length_um / MAX_SEGMENT_UM))


def wire_per_um(conductor, corner):
    """Resistance (ohm/um) at the corner temperature and area and fringe capacitance (F/um) of one wire."""
    kit = metal(conductor.layer)
    resistance = kit.sheet_res * resistance_scale(conductor.layer, corner.temp) / conductor.width_um
    capacitance = kit.area_cap * conductor.width_um + 2 * kit.fringe_cap
    return resistance, capacitance


def slice_network(slice, corner, ideal=False):
    """The RC network of a slice at a corner, every wire a chain of pi sections on common segment boundaries.

    Position 0 is the near end (the tap). A strap's position 0 is the ideal supply, that is ground, so its first
    segment's resistor ties it to the tap. With ideal=True the straps have no resistance and every strap position is
    ground.
    """
    if {strap.name for strap in slice.straps} != {VPWR, VGND} or len(slice.straps) != 2:
        raise NetworkError(f"{slice.where}: a slice needs one VPWR and one VGND strap")
    count = segments(slice)
    piece = slice.length_um / count

    def weight(k):
        """The share of a segment's capacitance at position k: half at each end of the wire, a whole one between."""
        return 1.0 if 0 < k < count else 0.5
    name = f"{slice.name} {corner.name}" + (" ideal" if ideal else "")

    # Number the nodes, strap positions at the tap or on ideal rails being ground
    nodes, node = [], {}
    for conductor in slice.conductors:
        for k in range(count + 1):
            if conductor.kind == STRAP and (ideal or k == 0):
                node[conductor.name, k] = None
                continue
            node[conductor.name, k] = len(nodes)
            nodes.append(f"{conductor.name}:{k}")
    network = Network(name=name, nodes=nodes)

    # Collect capacitors in parallel into one element per pair of nodes
    merged = {}

    def add(a, b, value):
        if a == b:
            return
        pair = (a, b) if a is not None and (b is None or a < b) else (b, a)
        merged[pair] = merged.get(pair, 0.0) + value

    for conductor in slice.conductors:
        resistance, capacitance = wire_per_um(conductor, corner)

        # Chain the segment resistors
        if conductor.kind == SIGNAL or not ideal:
            for k in range(count):
                network.resistors.append((node[conductor.name, k], node[conductor.name, k + 1], resistance * piece))

        # Split each segment's area and fringe capacitance between its two ends
        for k in range(count + 1):
            share = capacitance * piece * weight(k)
            if conductor.kind == STRAP:
                add(node[conductor.name, k], None, share)
                continue
            for strap in (VPWR, VGND):
                add(node[conductor.name, k], node[strap, k], share / 2)

        # Split the far-end load between the straps
        if conductor.kind == SIGNAL and conductor.load_ff:
            for strap in (VPWR, VGND):
                add(node[conductor.name, count], node[strap, count], conductor.load_ff * 1e-15 / 2)

    # Couple each pair of neighbours on a layer along their facing length
    for left, right in _neighbours(slice):
        coupling = metal(right.layer).coupling_per_um(right.gap_um) * piece
        for k in range(count + 1):
            add(node[left.name, k], node[right.name, k], coupling * weight(k))

    network.capacitors = [(a, b, value) for (a, b), value in merged.items()]

    # Name the ports and the observed nodes
    for signal in slice.signals:
        network.ports[signal.name] = node[signal.name, 0]
        network.outputs[signal.name] = node[signal.name, count]
    for strap in slice.straps:
        for k in range(count + 1):
            if node[strap.name, k] is not None:
                network.outputs[f"{strap.name}:{k}"] = node[strap.name, k]
    return network.check()


def _neighbours(slice):
    """Each pair of adjacent wires on one layer, left then right."""
    pairs = []
    for left, right in zip(slice.conductors, slice.conductors[1:]):
        if left.layer == right.layer and right.gap_um is not None:
            pairs.append((left, right))
    return pairs
