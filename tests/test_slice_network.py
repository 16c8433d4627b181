"""Slice network builder against hand formulas."""

import math
from dataclasses import replace

import numpy as np
import pytest
from scipy.sparse import csc_matrix, lil_matrix
from scipy.sparse.linalg import splu

from ixlo.corners import CORNERS
from ixlo.kit import metal, resistance_scale
from ixlo.nets.slices import load_slices
from ixlo.screens.network import STRAP, VGND, VPWR, Slice
from ixlo.screens.slice_network import slice_network

STEP_S = 2e-12
STEPS = 500
CURRENT_A = 1e-4


def committed(name):
    (found,) = [item for item in load_slices("nets/slices.toml") if item.name == name]
    return found


def hand_capacitance(item, straps=True):
    """Area, fringe, sidewall and load capacitance of a slice in F, with or without the straps' own.

    A strap's own capacitance in the half segment at the tap lies across the ideal supply, so the network has none.
    """
    total = 0.0
    for wire in item.conductors:
        kit = metal(wire.layer)
        if wire.kind != STRAP:
            total += (kit.area_cap * wire.width_um + 2 * kit.fringe_cap) * item.length_um
        elif straps:
            length = item.length_um - item.length_um / max(10, math.ceil(item.length_um / 20)) / 2
            total += (kit.area_cap * wire.width_um + 2 * kit.fringe_cap) * length
        total += wire.load_ff * 1e-15
    for left, right in zip(item.conductors, item.conductors[1:]):
        if left.layer == right.layer and right.gap_um is not None:
            total += metal(right.layer).coupling_per_um(right.gap_um) * item.length_um
    return total


def on_wire(network, name):
    """The resistors of one wire, found by its node names."""
    return [(a, b, ohm) for a, b, ohm in network.resistors
            if any(node is not None and network.nodes[node].split(":")[0] == name for node in (a, b))]


def signal_capacitance(network):
    """The capacitance with at least one end on a signal node."""
    signal_nodes = {node for node, label in enumerate(network.nodes) if not label.startswith((VPWR, VGND))}
    return sum(value for a, b, value in network.capacitors if a in signal_nodes or b in signal_nodes)


def matrices(network):
    """The conductance and capacitance matrices of a network."""
    size = len(network.nodes)
    conductance, capacitance = lil_matrix((size, size)), lil_matrix((size, size))
    for matrix, elements, admittance in ((conductance, network.resistors, lambda ohm: 1 / ohm),
                                         (capacitance, network.capacitors, lambda farad: farad)):
        for a, b, value in elements:
            for p, q in ((a, b), (b, a)):
                if p is None:
                    continue
                matrix[p, p] += admittance(value)
                if q is not None:
                    matrix[p, q] -= admittance(value)
    return csc_matrix(conductance), csc_matrix(capacitance)


def return_charge(network, current):
    """The charge through each strap's tap resistor while every port takes the same current step (backward Euler)."""
    conductance, capacitance = matrices(network)
    solver = splu(csc_matrix(capacitance / STEP_S + conductance))
    drive = np.zeros(len(network.nodes))
    for node in network.ports.values():
        drive[node] = current

    # Find each strap's tap resistor, the one with an end on ground
    taps = {}
    for a, b, ohm in network.resistors:
        if (a is None) != (b is None):
            node = a if b is None else b
            taps[network.nodes[node].split(":")[0]] = (node, ohm)
    assert set(taps) == {VPWR, VGND}

    # Step the network and integrate the tap currents
    voltages = np.zeros(len(network.nodes))
    charge = dict.fromkeys(taps, 0.0)
    for _ in range(STEPS):
        voltages = solver.solve(capacitance @ voltages / STEP_S + drive)
        for strap, (node, ohm) in taps.items():
            charge[strap] += voltages[node] / ohm * STEP_S
    return charge


def mismatch(charge):
    return abs(charge[VPWR] - charge[VGND]) / max(abs(charge[VPWR]), abs(charge[VGND]))


@pytest.mark.parametrize("corner", CORNERS.values(), ids=CORNERS)
@pytest.mark.parametrize("name", ["m3_buf8_1mm_r102", "m3_inv2_2mm_r098", "m3_buf8_1mm_unequal", "m2m3_buf8_1mm"])
def test_capacitance_and_strap_resistance_match_hand_formulas(name, corner):
    item = committed(name)
    network = slice_network(item, corner)
    total = sum(value for _, _, value in network.capacitors)
    hand = hand_capacitance(item)
    print(f"{name} at {corner.name}: total C {total * 1e15:.4f} fF, formula {hand * 1e15:.4f} fF")
    assert math.isclose(total, hand, rel_tol=1e-9)

    # Every wire is cut as the route ladders cut it
    count = max(10, math.ceil(item.length_um / 20))
    for wire in item.conductors:
        assert len(on_wire(network, wire.name)) == count

    # Check each strap end to end
    for strap in item.straps:
        kit = metal(strap.layer)
        resistance = sum(ohm for _, _, ohm in on_wire(network, strap.name))
        hand = kit.sheet_res * resistance_scale(strap.layer, corner.temp) * item.length_um / strap.width_um
        print(f"  {strap.name} {strap.width_um} um: {resistance:.4f} ohm, formula {hand:.4f} ohm")
        assert math.isclose(resistance, hand, rel_tol=1e-9)

    # Check each signal end to end, met2 on its own sheet resistance and scale
    for signal in item.signals:
        kit = metal(signal.layer)
        resistance = sum(ohm for _, _, ohm in on_wire(network, signal.name))
        hand = kit.sheet_res * resistance_scale(signal.layer, corner.temp) * item.length_um / signal.width_um
        assert math.isclose(resistance, hand, rel_tol=1e-9)


@pytest.mark.parametrize("corner", CORNERS.values(), ids=CORNERS)
def test_ideal_network_has_no_strap_node_and_the_same_capacitance(corner):
    for name in ("m3_buf8_1mm_unequal", "m2m3_buf8_1mm"):
        item = committed(name)
        real, ideal = slice_network(item, corner), slice_network(item, corner, ideal=True)
        total = sum(value for _, _, value in ideal.capacitors)
        print(f"{ideal.name}: {len(ideal.nodes)} nodes, C {total * 1e15:.4f} fF; "
              f"{real.name}: {len(real.nodes)} nodes, C on the signals {signal_capacitance(real) * 1e15:.4f} fF")
        assert ideal.name.endswith("ideal") and not real.name.endswith("ideal")
        assert not [label for label in ideal.nodes if label.startswith((VPWR, VGND))]
        assert not [label for label in ideal.outputs if label.startswith((VPWR, VGND))]
        assert len(real.nodes) - len(ideal.nodes) == 2 * max(10, math.ceil(item.length_um / 20))
        assert math.isclose(total, signal_capacitance(real), rel_tol=1e-12)
        assert math.isclose(total, hand_capacitance(item, straps=False), rel_tol=1e-9)
        assert set(ideal.ports) == set(real.ports) == {signal.name for signal in item.signals}


def test_ports_and_outputs_name_both_ends():
    item = committed("m3_buf8_2mm_r102")
    network = slice_network(item, CORNERS["ss_100C_1v60"])
    print(f"{network.name}: ports {network.ports}")
    assert {network.nodes[node] for node in network.ports.values()} == {f"s{k}:0" for k in range(1, 5)}
    for k in range(1, 5):
        assert network.nodes[network.outputs[f"s{k}"]] == f"s{k}:100"
    assert network.nodes[network.outputs["VPWR:1"]] == "VPWR:1"
    assert network.nodes[network.outputs["VGND:100"]] == "VGND:100"
    assert "VPWR:0" not in network.outputs


@pytest.mark.parametrize("corner", CORNERS.values(), ids=CORNERS)
def test_symmetric_straps_carry_equal_return_charge(corner):
    for name in ("m3_buf8_1mm_r102", "m2m3_buf8_1mm"):
        network = slice_network(committed(name), corner)
        for edge, current in (("rising", CURRENT_A), ("falling", -CURRENT_A)):
            charge = return_charge(network, current)
            print(f"{network.name} {edge}: VPWR {charge[VPWR] * 1e15:.6f} fC, VGND {charge[VGND] * 1e15:.6f} fC, "
                  f"mismatch {mismatch(charge):.2e}")
            assert math.copysign(1, charge[VPWR]) == math.copysign(1, current)
            assert mismatch(charge) <= 1e-6


@pytest.mark.parametrize("corner", CORNERS.values(), ids=CORNERS)
def test_unequal_straps_carry_unequal_return_charge_in_either_order(corner):
    item = committed("m3_buf8_1mm_unequal")
    wider_vgnd = return_charge(slice_network(item, corner), CURRENT_A)

    # Swap the strap widths
    vpwr, *middle, vgnd = [wire for wire in item.conductors]
    swapped = Slice(item.name + "_swapped", item.set, item.length_um,
                    (replace(vpwr, width_um=vgnd.width_um), *middle, replace(vgnd, width_um=vpwr.width_um)), item.where)
    wider_vpwr = return_charge(slice_network(swapped, corner), CURRENT_A)

    for label, charge in (("VGND 0.8 um", wider_vgnd), ("VPWR 0.8 um", wider_vpwr)):
        print(f"{label} at {corner.name}: VPWR {charge[VPWR] * 1e15:.6f} fC, VGND {charge[VGND] * 1e15:.6f} fC, "
              f"mismatch {mismatch(charge):.2e}")
        assert mismatch(charge) > 1e-3
    assert wider_vgnd[VGND] > wider_vgnd[VPWR]
    assert wider_vpwr[VPWR] > wider_vpwr[VGND]
    assert math.isclose(wider_vgnd[VGND], wider_vpwr[VPWR], rel_tol=1e-6)
