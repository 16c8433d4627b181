"""PRIMA reduction."""

import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg
import scipy.optimize
import scipy.sparse
import scipy.sparse.linalg

from ixlo.reduce.moments import LadderError, tree

ORDER = 4
DEFLATION = 1e-12
SAMPLES = 2000
DOUBLINGS = 80
ROOT_ITERATIONS = 200
SETTLE_TOLERANCE = 1e-6

# Ladders are in ohm and F; the models work in kohm, pF and ns, so that kohm * pF = ns
KOHM_PER_OHM = 1e-3
PF_PER_F = 1e12


class ModelError(ValueError):
    """A reduced model that cannot be built or does not give a crossing."""


def shorted_groups(ladder):
    """Model node of each ladder node; nodes joined by zero-ohm resistors share one."""
    leader = list(range(len(ladder.nodes)))

    def find(node):
        while leader[node] != node:
            leader[node] = leader[leader[node]]
            node = leader[node]
        return node

    for a, b, ohm in ladder.resistors:
        if ohm == 0:
            first, second = sorted((find(a), find(b)))
            leader[second] = first

    # Number the groups in node order, so that node 0 stays model node 0
    numbers = {}
    return [numbers.setdefault(find(node), len(numbers)) for node in range(len(ladder.nodes))]


def mna(ladder, rd_ohm):
    """Conductance matrix (1/kohm), node capacitances (pF), source vector and node map of the ladder behind Rd.

    The source drives node 0 through Rd; its voltage is the input u in C x' + G x = b u.
    Nodes joined by zero-ohm resistors are merged, and the map gives each ladder node's model node.
    """
    name = getattr(ladder, "name", "ladder")
    if not (math.isfinite(rd_ohm) and rd_ohm > 0):
        raise ModelError(f"{name}: source resistance {rd_ohm!r} ohm must be positive")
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

    # Stamp the branches
    rows, columns, values = [0], [0], [1.0 / (rd_ohm * KOHM_PER_OHM)]
    for a, b, ohm in ladder.resistors:
        if ohm == 0:
            continue
        conductance = 1.0 / (ohm * KOHM_PER_OHM)
        a, b = node_map[a], node_map[b]
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [conductance, conductance, -conductance, -conductance]
    conductance = scipy.sparse.csc_matrix((values, (rows, columns)), shape=(count, count))

    source = np.zeros(count)
    source[0] = 1.0 / (rd_ohm * KOHM_PER_OHM)
    return conductance, capacitance, source, node_map


def krylov_basis(conductance, capacitance, source, order):
    """Orthonormal basis of the Krylov space of G^-1 C on G^-1 b, at most order columns."""
    factor = scipy.sparse.linalg.splu(conductance)
    start = factor.solve(source)
    basis = [start / np.linalg.norm(start)]
    while len(basis) < order:
        vector = factor.solve(capacitance * basis[-1])
        size = np.linalg.norm(vector)

        # Orthogonalise twice to keep the basis orthonormal in floating point
        for _ in range(2):
            for column in basis:
                vector -= (column @ vector) * column
        if np.linalg.norm(vector) <= DEFLATION * size:
            break
        basis.append(vector / np.linalg.norm(vector))
    return np.column_stack(basis)


@dataclass
class ModalModel:
    """Outputs of C x' + G x = b u as sums of first-order lags, times in ns."""

    time_constants: np.ndarray
    residues: dict
    name: str = "model"

    @property
    def order(self):
        return len(self.time_constants)

    def value(self, output, times, start, ramp):
        """Response at the times (ns) to a unit ramp that starts at start and lasts ramp ns."""
        times = np.atleast_1d(np.asarray(times, dtype=float))
        lags = ramp_lags(times - start, ramp, self.time_constants)
        return lags @ self.residues[output]

    def crossing(self, output, fraction, start, ramp):
        """First time (ns) at which the output reaches fraction of the source's swing."""
        if output not in self.residues:
            raise ModelError(f"{self.name}: no output {output!r}")
        if not 0 < fraction < 1:
            raise ModelError(f"{self.name}: crossing fraction {fraction!r} lies outside (0, 1)")

        # Reach past the crossing
        span = ramp + float(np.max(self.time_constants, initial=0.0))
        if span <= 0:
            return start
        for _ in range(DOUBLINGS):
            if self.value(output, start + span, start, ramp)[0] >= fraction:
                break
            span *= 2
        else:
            raise ModelError(f"{self.name}: output {output} never reaches {fraction:.3g} of the swing")

        # Find the first sample past the level, then the root inside that sample
        times = start + span * np.linspace(0.0, 1.0, SAMPLES + 1)
        above = np.flatnonzero(self.value(output, times, start, ramp) >= fraction)
        k = int(above[0])
        root, report = scipy.optimize.brentq(
            lambda t: self.value(output, t, start, ramp)[0] - fraction,
            times[k - 1], times[k], xtol=span * 1e-14, rtol=1e-14, maxiter=ROOT_ITERATIONS,
            full_output=True, disp=False,
        )
        if not report.converged:
            raise ModelError(f"{self.name}: crossing of {fraction:.3g} at {output} did not converge")
        return root


def ramp_lags(delays, ramp, time_constants):
    """Unit saturated ramp through first-order lags; rows are times, columns time constants."""
    s = np.asarray(delays, dtype=float)[:, None]
    tau = np.asarray(time_constants, dtype=float)[None, :]
    lagging = tau > 0
    safe = np.where(lagging, tau, 1.0)

    # Step input
    if ramp == 0:
        step = np.where(lagging, -np.expm1(-np.maximum(s, 0.0) / safe), 1.0)
        return np.where(s > 0, step, 0.0)

    # Rising part, then the settling tail written to avoid cancellation
    rising = np.where(lagging, s + safe * np.expm1(-np.maximum(s, 0.0) / safe), s) / ramp
    after = np.maximum(s - ramp, 0.0)
    tail = np.where(lagging, 1.0 + safe / ramp * np.exp(-after / safe) * np.expm1(-ramp / safe), 1.0)
    return np.where(s <= 0, 0.0, np.where(s < ramp, rising, tail))


def modal(conductance, capacitance, source, outputs, name="model"):
    """Exact modal form of a small dense system C x' + G x = b u, observed at the rows in outputs."""
    conductance = (conductance + conductance.T) / 2
    capacitance = (capacitance + capacitance.T) / 2

    # Solve C z = mu G z; mu are the time constants because G is positive definite
    try:
        constants, vectors = scipy.linalg.eigh(capacitance, conductance)
    except np.linalg.LinAlgError as error:
        raise ModelError(f"{name}: conductance matrix is not positive definite ({error})") from None
    largest = float(np.max(np.abs(constants), initial=0.0))
    if np.any(constants < -1e-9 * largest):
        raise ModelError(f"{name}: negative time constant {float(np.min(constants)):.6g} ns")
    constants = np.where(constants < 1e-12 * largest, 0.0, constants)

    # Weight each mode by its gain from the source to every output
    gains = vectors.T @ source
    residues = {}
    for output, row in outputs.items():
        residues[output] = (row @ vectors) * gains
        settled = float(residues[output].sum())
        if abs(settled - 1.0) > SETTLE_TOLERANCE:
            raise ModelError(f"{name}: output {output} settles at {settled:.9g} of the source, not 1")
    return ModalModel(time_constants=constants, residues=residues, name=name)


def reduce(ladder, rd_ohm, outputs=None, order=ORDER):
    """Order-q PRIMA model of the ladder driven through Rd, observed at the output nodes.

    outputs maps a name to a node index and defaults to the ladder's sinks; q is
    the smaller of order and the node count after merging shorted nodes, and less
    if the Krylov space closes.
    """
    name = getattr(ladder, "name", "ladder")
    if outputs is None:
        outputs = dict(ladder.sinks)
    if not outputs:
        raise ModelError(f"{name}: no outputs to observe")
    for output, node in outputs.items():
        if not 0 <= node < len(ladder.nodes):
            raise LadderError(f"{name}: output {output} names node {node}, which the ladder lacks")
    conductance, capacitance, source, node_map = mna(ladder, rd_ohm)
    if not np.any(capacitance > 0):
        raise ModelError(f"{name}: no capacitance")

    # Project with the Krylov basis
    basis = krylov_basis(conductance, capacitance, source, min(order, len(capacitance)))
    reduced_conductance = basis.T @ (conductance @ basis)
    reduced_capacitance = basis.T @ (capacitance[:, None] * basis)
    reduced_source = basis.T @ source
    rows = {output: basis[node_map[node]] for output, node in outputs.items()}
    return modal(reduced_conductance, reduced_capacitance, reduced_source, rows, name)
