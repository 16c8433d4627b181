"""PRIMA reduction."""

import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg
import scipy.sparse
import scipy.sparse.linalg

from ixlo.reduce.moments import LadderError, tree

ORDER = 4
DEFLATION = 1e-12
SETTLE_TOLERANCE = 1e-6

# Ladders are in ohm and F; the models work in kohm, pF and ns, so that kohm * pF = ns and V / kohm = mA
KOHM_PER_OHM = 1e-3
PF_PER_F = 1e12


class ModelError(ValueError):
    """A reduced model that cannot be built."""


def joined(count, pairs):
    """Group number of each of count items once every pair is joined, numbered in item order."""
    leader = list(range(count))

    def find(item):
        while leader[item] != item:
            leader[item] = leader[leader[item]]
            item = leader[item]
        return item

    for a, b in pairs:
        first, second = sorted((find(a), find(b)))
        leader[second] = first
    numbers = {}
    return [numbers.setdefault(find(item), len(numbers)) for item in range(count)]


def shorted_groups(ladder):
    """Model node of each ladder node; nodes joined by zero-ohm resistors share one, and node 0 stays model node 0."""
    return joined(len(ladder.nodes), [(a, b) for a, b, ohm in ladder.resistors if ohm == 0])


def system(ladder, node_pf=0.0):
    """Conductance matrix (1/kohm), node capacitances (pF) and node map of the ladder driven by a current at node 0.

    The ladder floats, so the conductance matrix is singular: its null space is a uniform voltage on every node.
    node_pf is added at node 0, and nodes joined by zero-ohm resistors are merged.
    """
    name = getattr(ladder, "name", "ladder")
    if not (math.isfinite(node_pf) and node_pf >= 0):
        raise ModelError(f"{name}: capacitance {node_pf!r} pF at the driving node must not be negative")
    tree(ladder)
    grounded = np.asarray(ladder.grounded, dtype=float) * PF_PER_F
    if np.any(grounded < 0):
        node = ladder.nodes[int(np.flatnonzero(grounded < 0)[0])]
        raise ModelError(f"{name}: node {node} has negative capacitance")

    # Merge shorted nodes
    node_map = shorted_groups(ladder)
    count = max(node_map) + 1
    capacitance = np.zeros(count)
    np.add.at(capacitance, node_map, grounded)
    capacitance[0] += node_pf

    # Stamp the branches
    rows, columns, values = [], [], []
    for a, b, ohm in ladder.resistors:
        if ohm == 0:
            continue
        conductance = 1.0 / (ohm * KOHM_PER_OHM)
        a, b = node_map[a], node_map[b]
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [conductance, conductance, -conductance, -conductance]
    conductance = scipy.sparse.csc_matrix((values, (rows, columns)), shape=(count, count))
    return conductance, capacitance, node_map


def krylov_basis(conductance, capacitance, order):
    """Orthonormal basis of the uniform vector and at most order moment vectors of the current-driven ladder.

    The moments about s = 0 are m0 with G m0 = e0 - C 1 / Ctotal and m(k+1) with G m(k+1) = -C m(k), each made
    C-orthogonal to the uniform vector so that the next right-hand side sums to zero. They are solved with node 0
    held at zero, which the singular G allows for such a right-hand side.
    """
    count = len(capacitance)
    total = float(capacitance.sum())
    uniform = np.ones(count)
    basis = [uniform / math.sqrt(count)]
    if count == 1 or order < 1:
        return np.column_stack(basis)
    factor = scipy.sparse.linalg.splu(conductance[1:, 1:].tocsc())

    def solve(right):
        vector = np.zeros(count)
        vector[1:] = factor.solve(right[1:])
        return vector - (capacitance @ vector) / total * uniform

    right = -capacitance / total
    right[0] += 1.0
    moment = solve(right)
    while len(basis) < order + 1:
        vector = moment.copy()
        size = np.linalg.norm(vector)

        # Orthogonalise twice to keep the basis orthonormal in floating point
        for _ in range(2):
            for column in basis:
                vector -= (column @ vector) * column
        if size == 0 or np.linalg.norm(vector) <= DEFLATION * size:
            break
        basis.append(vector / np.linalg.norm(vector))
        moment = solve(-capacitance * moment)
    return np.column_stack(basis)


def projected_modes(basis, conductance_basis, capacitance_basis, name, error=ModelError):
    """Rates (1/ns, ascending, those within 1e-12 of the largest set to zero) and C-normalised vectors of the modes of
    G and C projected on the basis, given G and C times the basis; a negative rate is refused."""
    reduced_conductance = basis.T @ conductance_basis
    reduced_capacitance = basis.T @ capacitance_basis
    reduced_conductance = (reduced_conductance + reduced_conductance.T) / 2
    reduced_capacitance = (reduced_capacitance + reduced_capacitance.T) / 2

    # Solve G z = rate C z; C is positive definite and G positive semi-definite
    try:
        rates, vectors = scipy.linalg.eigh(reduced_conductance, reduced_capacitance)
    except np.linalg.LinAlgError as failure:
        raise error(f"{name}: reduced capacitance matrix is not positive definite ({failure})") from None
    largest = float(np.max(np.abs(rates), initial=0.0))
    if np.any(rates < -1e-9 * max(largest, 1.0)):
        raise error(f"{name}: negative rate {float(np.min(rates)):.6g} 1/ns")
    return np.where(rates < 1e-12 * largest, 0.0, rates), vectors


@dataclass
class CurrentModel:
    """Modes of a ladder driven by a current i (mA) at node 0: q' = -rate q + gain i, v(output) = coefficient . q.

    Times are in ns, rates in 1/ns and voltages in V; the first mode has rate zero and carries the total charge.
    """

    rates: np.ndarray
    gains: np.ndarray
    coefficients: dict
    total_pf: float
    node_pf: float = 0.0
    name: str = "model"

    @property
    def order(self):
        return len(self.rates)


def reduce(ladder, outputs=None, order=ORDER, node_pf=0.0):
    """Order-q PRIMA model of the ladder, with node_pf added at node 0, driven by a current into node 0.

    The model matches q moments beyond the total charge, so it has q + 1 modes, the first at rate zero. outputs maps a
    name to a ladder node and defaults to the driving node and the ladder's sinks; the mode count is at most the node
    count after merging shorted nodes, and less if the Krylov space closes.
    """
    name = getattr(ladder, "name", "ladder")
    if outputs is None:
        outputs = {"driver": 0} | dict(ladder.sinks)
    if not outputs:
        raise ModelError(f"{name}: no outputs to observe")
    for output, node in outputs.items():
        if not 0 <= node < len(ladder.nodes):
            raise LadderError(f"{name}: output {output} names node {node}, which the ladder lacks")
    conductance, capacitance, node_map = system(ladder, node_pf)
    if not capacitance.sum() > 0:
        raise ModelError(f"{name}: no capacitance")

    # Project with the Krylov basis; the uniform mode comes out at rate zero
    basis = krylov_basis(conductance, capacitance, min(order, len(capacitance) - 1))
    rates, vectors = projected_modes(basis, conductance @ basis, capacitance[:, None] * basis, name)
    if len(rates) > 1 and rates[1] == 0.0:
        raise ModelError(f"{name}: more than one mode at rate zero; the ladder is not connected")

    # Weight each mode by its gain from the current and its share in every output
    gains = vectors.T @ basis[0]
    total = float(capacitance.sum())
    coefficients = {}
    for output, node in outputs.items():
        coefficients[output] = basis[node_map[node]] @ vectors
        settled = float(coefficients[output][0] * gains[0] * total)
        if abs(settled - 1.0) > SETTLE_TOLERANCE:
            raise ModelError(f"{name}: output {output} charges at {settled:.9g} of i / Ctotal, not 1")
    return CurrentModel(rates=rates, gains=gains, coefficients=coefficients, total_pf=total, node_pf=node_pf, name=name)
