"""Driving-point moments."""

import math

import numpy as np


class LadderError(ValueError):
    """A ladder that is not an RC tree rooted at node 0."""


def tree(ladder):
    """Parent node, parent resistance and a root-first order of the ladder's nodes."""
    count = len(ladder.nodes)
    name = getattr(ladder, "name", "ladder")
    if count == 0:
        raise LadderError(f"{name}: no nodes")
    if len(ladder.grounded) != count:
        raise LadderError(f"{name}: {len(ladder.grounded)} capacitances for {count} nodes")
    for k, value in enumerate(ladder.grounded):
        if not math.isfinite(value):
            raise LadderError(f"{name}: capacitance of node {ladder.nodes[k]} is not finite ({value!r})")

    # Collect the branches of each node
    branches = [[] for _ in range(count)]
    for a, b, ohm in ladder.resistors:
        if not (0 <= a < count and 0 <= b < count) or a == b:
            raise LadderError(f"{name}: resistor between nodes {a} and {b} does not join two nodes of the ladder")
        if not math.isfinite(ohm) or ohm < 0:
            raise LadderError(f"{name}: resistor between nodes {a} and {b} has value {ohm!r}")
        branches[a].append((b, ohm))
        branches[b].append((a, ohm))
    if len(ladder.resistors) != count - 1:
        raise LadderError(f"{name}: {len(ladder.resistors)} resistors for {count} nodes is not a tree")

    # Walk outward from the driving point
    parent = np.full(count, -1)
    resistance = np.zeros(count)
    order = [0]
    seen = np.zeros(count, dtype=bool)
    seen[0] = True
    for node in order:
        for other, ohm in branches[node]:
            if seen[other]:
                if other != parent[node]:
                    raise LadderError(f"{name}: loop through node {ladder.nodes[other]}")
                continue
            seen[other] = True
            parent[other] = node
            resistance[other] = ohm
            order.append(other)
    if len(order) != count:
        missing = ladder.nodes[int(np.flatnonzero(~seen)[0])]
        raise LadderError(f"{name}: node {missing} is not connected to node 0")
    return parent, resistance, np.array(order)


def voltage_moments(ladder, count):
    """Node voltage moments m_0 .. m_count of the ladder driven at node 0 by a unit source."""
    parent, resistance, order = tree(ladder)
    capacitance = np.asarray(ladder.grounded, dtype=float)
    moments = [np.ones(len(order))]
    for _ in range(count):
        previous = moments[-1]

        # Sum the charge of each subtree, leaves first
        charge = capacitance * previous
        for node in order[:0:-1]:
            charge[parent[node]] += charge[node]

        # Accumulate the drops from the root outward
        voltage = np.zeros(len(order))
        for node in order[1:]:
            voltage[node] = voltage[parent[node]] - resistance[node] * charge[node]
        moments.append(voltage)
    return moments


def admittance_moments(ladder):
    """(y1, y2, y3) of the driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ..."""
    capacitance = np.asarray(ladder.grounded, dtype=float)
    moments = voltage_moments(ladder, 2)
    return tuple(float(capacitance @ moment) for moment in moments)
