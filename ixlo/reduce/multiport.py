"""Multiport PRIMA reduction."""

import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg
import scipy.sparse
import scipy.sparse.linalg

from ixlo.reduce.prima import (DEFLATION, KOHM_PER_OHM, ORDER, PF_PER_F, SETTLE_TOLERANCE, joined,
                               projected_modes)
from ixlo.screens.network import NetworkError


@dataclass
class PortModel:
    """Modes of a network driven by one current (mA) at each port: q' = -rates q + gains i, where i holds the port
    currents in the order of ports, and a node's deviation from its rest level is coefficients . q (V).

    Times are in ns and rates in 1/ns; gains has one row for each mode and one column for each port. A part of the
    network with no resistive path to ground floats: it holds exactly one port, which is listed in floating_ports, and
    it has one mode at rate zero that carries its charge. parts maps each output to the port of its floating part, or
    to None for an output tied to ground. port_pf is the capacitance (pF) added at each port node.
    """

    rates: np.ndarray
    gains: np.ndarray
    ports: tuple
    port_coefficients: dict
    output_coefficients: dict
    parts: dict
    floating_ports: tuple
    port_pf: dict
    name: str = "network"

    @property
    def order(self):
        return len(self.rates)


def parts_of(network):
    """The resistive parts of the network: for each node, the number of its part, and the set of parts tied to ground."""
    count = len(network.nodes)

    # Ground takes the last number
    ends = [tuple(count if node is None else node for node in (a, b)) for a, b, _ in network.resistors]
    numbers = joined(count + 1, ends)
    return numbers[:count], {numbers[count]}


def matrices(network, port_pf):
    """Conductance (1/kohm) and capacitance (pF) matrices of the network and its port incidence matrix."""
    count = len(network.nodes)
    ports = tuple(network.ports)

    # Stamp the elements
    stamps = {}
    for kind, elements, scale in (("G", network.resistors, None), ("C", network.capacitors, PF_PER_F)):
        rows, columns, values = [], [], []
        for a, b, value in elements:
            admittance = 1.0 / (value * KOHM_PER_OHM) if scale is None else value * scale
            for node, other in ((a, b), (b, a)):
                if node is None:
                    continue
                rows.append(node)
                columns.append(node)
                values.append(admittance)
                if other is not None:
                    rows.append(node)
                    columns.append(other)
                    values.append(-admittance)
        stamps[kind] = scipy.sparse.csc_matrix((values, (rows, columns)), shape=(count, count))

    # Add the drivers' output capacitance
    incidence = np.zeros((count, len(ports)))
    added = np.zeros(count)
    for column, port in enumerate(ports):
        incidence[network.ports[port], column] = 1.0
        added[network.ports[port]] += port_pf.get(port, 0.0)
    capacitance = (stamps["C"] + scipy.sparse.diags(added)).tocsc()
    return stamps["G"], capacitance, incidence


class Moments:
    """Moment solves of a network whose floating parts are spanned by the columns of floating.

    A current into a floating part first charges the part as a whole; settle removes that share from a right-hand
    side, which leaves it in the range of the singular G. Each part is solved with its first node held at zero, and the
    solution is then made C-orthogonal to the floating parts, so that the next right-hand side settles to itself.
    """

    def __init__(self, conductance, capacitance, floating, held, name):
        self.capacitance = capacitance
        self.floating = floating
        self.charged = capacitance @ floating
        self.count = conductance.shape[0]
        self.free = np.setdiff1d(np.arange(self.count), held)
        try:
            self.maxwell = scipy.linalg.cho_factor(floating.T @ self.charged) if floating.shape[1] else None
        except np.linalg.LinAlgError:
            raise NetworkError(f"{name}: the capacitance among its floating parts is singular") from None
        try:
            self.factor = scipy.sparse.linalg.splu(conductance[self.free][:, self.free].tocsc())
        except RuntimeError as error:
            raise NetworkError(f"{name}: conductance matrix is singular ({error})") from None

    def share(self, right):
        """The charge each floating part takes from the right-hand side, per unit of the part's capacitance."""
        return scipy.linalg.cho_solve(self.maxwell, self.floating.T @ right)

    def settle(self, right):
        if self.maxwell is None:
            return right
        return right - self.charged @ self.share(right)

    def solve(self, right):
        """A solution of G x = settle(right), C-orthogonal to the floating parts."""
        right = self.settle(right)
        solution = np.zeros((self.count, right.shape[1]))
        solution[self.free] = self.factor.solve(np.ascontiguousarray(right[self.free]))
        if self.maxwell is None:
            return solution
        return solution - self.floating @ scipy.linalg.cho_solve(self.maxwell, self.charged.T @ solution)


def krylov_basis(moments, incidence, order):
    """Orthonormal basis of the floating parts and of the first order block moments of the ports.

    Each new block is the moment solve of the previous block's accepted columns; a column that orthogonalisation
    leaves below DEFLATION of its length is dropped.
    """
    basis = [column / np.linalg.norm(column) for column in moments.floating.T]
    block = moments.solve(incidence)
    for _ in range(order):
        accepted = []
        for vector in block.T:
            size = np.linalg.norm(vector)
            vector = vector.copy()

            # Orthogonalise twice to keep the basis orthonormal in floating point
            for _ in range(2):
                for column in basis:
                    vector -= (column @ vector) * column
            if size == 0 or np.linalg.norm(vector) <= DEFLATION * size:
                continue
            vector /= np.linalg.norm(vector)
            basis.append(vector)
            accepted.append(vector)
        if not accepted:
            break
        block = moments.solve(-(moments.capacitance @ np.column_stack(accepted)))
    return np.column_stack(basis)


def reduce_network(network, order=ORDER, port_pf=None):
    """Order-q block PRIMA model of the network driven by a current into each port (mA), with port_pf (pF for each
    port) added at the port nodes.

    The basis holds one vector for each floating part and the block moments m0 to m(q-1) of the ports, so that a
    single floating ladder gets the q + 1 modes of the single-port reduction. A part with neither a path to ground nor
    a port, a part with two ports, a negative rate, or a model that misses the network's DC response is refused.
    """
    name = network.name
    network.check()
    port_pf = dict(port_pf or {})
    if not network.ports:
        raise NetworkError(f"{name}: no ports to drive")
    for port, value in port_pf.items():
        if port not in network.ports:
            raise NetworkError(f"{name}: capacitance given for {port!r}, which is not a port")
        if not (math.isfinite(value) and value >= 0):
            raise NetworkError(f"{name}: capacitance {value!r} pF at port {port} must not be negative")
    if order < 1:
        raise NetworkError(f"{name}: order {order} is below 1")

    # Find the floating parts and the port that charges each
    part, grounded = parts_of(network)
    holder = {}
    for port, node in network.ports.items():
        if part[node] in grounded:
            continue
        if part[node] in holder:
            raise NetworkError(f"{name}: ports {holder[part[node]]} and {port} drive one floating part")
        holder[part[node]] = port
    count = len(network.nodes)
    floating_parts = sorted(set(part) - grounded)
    for number in floating_parts:
        if number not in holder:
            node = part.index(number)
            raise NetworkError(f"{name}: node {network.nodes[node]} has no path to ground and no port, so it floats")
    floating = np.zeros((count, len(floating_parts)))
    held = []
    for column, number in enumerate(floating_parts):
        floating[:, column] = [p == number for p in part]
        held.append(part.index(number))

    # Project with the Krylov basis
    conductance, capacitance, incidence = matrices(network, port_pf)
    moments = Moments(conductance, capacitance, floating, held, name)
    basis = krylov_basis(moments, incidence, order)
    rates, vectors = projected_modes(basis, conductance @ basis, capacitance @ basis, name, NetworkError)

    # Expect one mode at rate zero for each floating part
    if np.count_nonzero(rates == 0.0) != len(floating_parts):
        raise NetworkError(f"{name}: {np.count_nonzero(rates == 0.0)} modes at rate zero for "
                           f"{len(floating_parts)} floating parts")

    # Weight each mode by its gain from each port and its share in every port and output
    gains = vectors.T @ (basis.T @ incidence)
    ports = tuple(network.ports)
    observed = {("port", port): node for port, node in network.ports.items()}
    observed |= {("output", output): node for output, node in network.outputs.items()}
    coefficients = {key: basis[node] @ vectors for key, node in observed.items()}
    check_direct_current(network, moments, incidence, rates, gains, coefficients, observed)
    return PortModel(rates=rates, gains=gains, ports=ports,
                     port_coefficients={port: coefficients[("port", port)] for port in ports},
                     output_coefficients={output: coefficients[("output", output)] for output in network.outputs},
                     parts={output: holder.get(part[node]) for output, node in network.outputs.items()},
                     floating_ports=tuple(port for port in ports if port in holder.values()), port_pf=port_pf,
                     name=name)


def check_direct_current(network, moments, incidence, rates, gains, coefficients, observed):
    """Refuse a model whose response to a DC current at each port misses the network's at a port or output.

    The network settles to a uniform rise of each floating part (V/ns per mA) plus a fixed offset (V per mA, which is
    G^-1 B where nothing floats); the model's rise comes from its modes at rate zero and its offset from the others.
    """
    slow = rates == 0.0
    offsets = moments.solve(incidence)
    rises = (moments.floating @ moments.share(incidence) if moments.maxwell is not None else np.zeros_like(incidence))
    nodes = list(observed.values())
    inverse = np.where(slow, 0.0, 1.0 / np.where(slow, 1.0, rates))
    for kind, network_value, weights in (("offset", offsets[nodes], inverse), ("rise", rises[nodes], slow * 1.0)):
        model_value = np.array([coefficients[key] * weights for key in observed]) @ gains
        scale = np.max(np.abs(network_value), axis=0)
        scale = np.where(scale > 0, scale, max(float(np.max(scale)), 1e-300))
        misses = np.abs(model_value - network_value) / scale
        if np.max(misses) > SETTLE_TOLERANCE:
            row, column = np.unravel_index(int(np.argmax(misses)), misses.shape)
            key = list(observed)[row]
            raise NetworkError(f"{network.name}: the model's DC {kind} at {key[0]} {key[1]} from port "
                               f"{list(network.ports)[column]} misses the network's by {misses[row, column]:.3g} "
                               f"of the port's largest")
