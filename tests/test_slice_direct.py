"""Direct slice runs."""

import math
import re

import pytest

from ixlo.corners import CORNERS, corner
from ixlo.delay import direct
from ixlo.kit import metal, resistance_scale
from ixlo.screens.network import SIGNAL, STRAP, VGND, VPWR, Conductor, Slice
from ixlo.screens.slice_direct import (IDEAL, SECTION_UM, SLICE_INPUT_NS, STRAPS, SliceDirectError, direct_pushes,
                                       read_delays, slice_cards, window_ns, write_batch)

CARD = re.compile(r"([RC])(\S+) (\S+) (\S+) (\S+)\Z")
STRAP_WIDTH_UM = 1.0
LOAD_FF = 5.0


def pair(length_um=100.0, cell="buf_8"):
    """Two minimum-width met3 signals at minimum spacing between 1 um met3 straps."""
    kit = metal("met3")
    return Slice("pair", "test", length_um, (
        Conductor(VPWR, STRAP, "met3", STRAP_WIDTH_UM, None),
        Conductor("a", SIGNAL, "met3", kit.min_width, kit.min_spacing, cell, LOAD_FF, True),
        Conductor("b", SIGNAL, "met3", kit.min_width, kit.min_spacing, cell, LOAD_FF, True),
        Conductor(VGND, STRAP, "met3", STRAP_WIDTH_UM, kit.min_spacing),
    ))


def parse(cards):
    """Resistors as {(a, b): ohm} and capacitors as {frozenset(a, b): F}."""
    resistors, capacitors = {}, {}
    for line in cards.splitlines():
        if line.startswith("*"):
            continue
        match = CARD.match(line)
        assert match, f"unparsed card {line!r}"
        kind, _, a, b, value = match.groups()
        if kind == "R":
            resistors[a, b] = float(value)
        else:
            assert frozenset((a, b)) not in capacitors, f"two capacitors between {a} and {b}"
            capacitors[frozenset((a, b))] = float(value)
    return resistors, capacitors


def close(got, wanted):
    return math.isclose(got, wanted, rel_tol=1e-9)


# Deck against hand values

def test_sections_and_values_match_hand_formula():
    kit = metal("met3")
    step = 50.0
    assert SECTION_UM == step
    for at in CORNERS.values():
        print(f"pair of met3 signals, 100 um, at {at.name}: two 50 um sections, R and C against the kit's numbers")
        resistors, capacitors = parse(slice_cards(pair(), 0, STRAPS, at)[0])
        signal_ohms = kit.sheet_res * resistance_scale("met3", at.temp) / kit.min_width * step
        strap_ohms = kit.sheet_res * resistance_scale("met3", at.temp) / STRAP_WIDTH_UM * step
        area = (kit.area_cap * kit.min_width + 2 * kit.fringe_cap) * step
        strap_area = (kit.area_cap * STRAP_WIDTH_UM + 2 * kit.fringe_cap) * step
        coupling = kit.coupling_per_um(kit.min_spacing) * step

        # Count the sections, two on each of four wires
        assert len(resistors) == 8
        assert close(resistors["r0_1_0", "r0_1_1"], signal_ohms)
        assert close(resistors["r0_1_1", "r0_1_2"], signal_ohms)
        assert close(resistors["r0_0_1", "r0_0_2"], strap_ohms)

        # Check the middle of the first signal: half its area to each strap, sidewall to the VPWR strap and to b
        assert close(capacitors[frozenset(("r0_1_1", "r0_0_1"))], area / 2 + coupling)
        assert close(capacitors[frozenset(("r0_1_1", "r0_3_1"))], area / 2)
        assert close(capacitors[frozenset(("r0_1_1", "r0_2_1"))], coupling)
        assert close(capacitors[frozenset(("r0_0_1", "0"))], strap_area)

        # Check the far end: a half section and half the load on each strap
        assert close(capacitors[frozenset(("r0_2_2", "r0_3_2"))], area / 4 + coupling / 2 + LOAD_FF * 1e-15 / 2)
        assert close(capacitors[frozenset(("r0_2_2", "r0_0_2"))], area / 4 + LOAD_FF * 1e-15 / 2)
        assert close(capacitors[frozenset(("r0_3_2", "0"))], strap_area / 2)

        # Check the tap, where the strap nodes are the rails
        assert close(capacitors[frozenset(("r0_1_0", "vpwr"))], area / 4 + coupling / 2)
        assert close(capacitors[frozenset(("r0_1_0", "0"))], area / 4)


def test_straps_are_tied_at_the_tap_only():
    for case in (STRAPS, IDEAL):
        print(f"pair at ss_100C_1v60, {case}: which cards reach the rails")
        resistors, capacitors = parse(slice_cards(pair(), 0, case, corner("ss_100C_1v60"))[0])
        tag = "r0" if case == STRAPS else "i0"
        tied = {pair_: ohms for pair_, ohms in resistors.items() if {"vpwr", "0"} & set(pair_)}
        strap_nodes = {node for nodes in list(resistors) + [tuple(key) for key in capacitors] for node in nodes
                       if re.fullmatch(rf"{tag}_[03]_\d+", node)}
        if case == STRAPS:
            assert set(tied) == {("vpwr", "r0_0_1"), ("0", "r0_3_1")}
            assert strap_nodes == {"r0_0_1", "r0_0_2", "r0_3_1", "r0_3_2"}

            # Refuse a signal capacitance to a rail anywhere but at the tap
            for key in capacitors:
                signals = [node for node in key if re.fullmatch(r"r0_[12]_\d+", node)]
                if signals and {"vpwr", "0"} & key:
                    assert signals[0].endswith("_0"), f"capacitor {sorted(key)} reaches a rail away from the tap"
        else:
            assert not tied
            assert not strap_nodes, f"strap nodes {sorted(strap_nodes)} in the ideal case"
            assert len(resistors) == 4


def test_gap_missing_fails():
    broken = pair()
    conductors = list(broken.conductors)
    conductors[2] = Conductor("b", SIGNAL, "met3", 0.3, None, "buf_8", LOAD_FF, True)
    print("pair whose second signal has no gap to the first: must fail")
    with pytest.raises(SliceDirectError, match="b has gap None"):
        slice_cards(Slice("pair", "test", 100.0, tuple(conductors)), 0, STRAPS, corner("ss_100C_1v60"))


# Log reading

def fake_log(batch, values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def settled(batch):
    return {measure: wanted for measure, wanted, *_ in batch.settles}


def test_log_is_read_into_pushes():
    batch = write_batch([pair()], corner("ss_100C_1v60"), title="read")
    values = settled(batch) | {measure: (1.1e-10 if case == STRAPS else 1e-10) for measure, (*_, case) in batch.delays.items()}
    pushes = read_delays(fake_log(batch, values), batch)
    print(f"hand log of {len(values)} measures: every push 10%")
    assert set(pushes) == {("pair", signal, edge) for signal in "ab" for edge in ("rise", "fall")}
    assert all(math.isclose(push, 10.0, rel_tol=1e-9) for *_, push in pushes.values())


@pytest.mark.parametrize("fault", ["garbled", "missing", "failed", "unsettled"])
def test_bad_measure_fails(fault):
    batch = write_batch([pair()], corner("ss_100C_1v60"), title="read")
    values = settled(batch) | {measure: 1e-10 for measure in batch.delays}
    log = fake_log(batch, values)
    if fault == "garbled":
        log = log.replace("d_r0_2_fall = 1e-10", "d_r0_2_fall = 1e-1O")
    elif fault == "missing":
        log = log.replace("d_r0_2_fall = 1e-10\n", "")
    elif fault == "failed":
        log = log.replace("d_r0_2_fall = 1e-10", "d_r0_2_fall = failed")
    else:
        log = log.replace("v_r0_2_1 = 0.0", "v_r0_2_1 = 0.02")
    print(f"log with a {fault} far-end measure of b: must fail and name it")
    with pytest.raises(SliceDirectError, match="slice pair, signal b, fall edge"):
        read_delays(log, batch)


# Real runs

def alone_cards(signal, length_um, at, prefix):
    """The signal alone as pi sections with its capacitance to ground: area, fringe and the sidewall to the strap beside
    it. Its sidewall to the other signal carries no current, since both switch together the same way."""
    kit = metal(signal.layer)
    count = math.ceil(length_um / SECTION_UM)
    step = length_um / count
    ohms = kit.sheet_res * resistance_scale(signal.layer, at.temp) / signal.width_um * step
    farads = (kit.area_cap * signal.width_um + 2 * kit.fringe_cap + kit.coupling_per_um(kit.min_spacing)) * step
    nodes = [f"{prefix}_in"] + [f"{prefix}_n{k}" for k in range(1, count)] + [f"{prefix}_out"]
    cards = [f"R{prefix}_{k} {nodes[k]} {nodes[k + 1]} {ohms!r}" for k in range(count)]
    cards += [f"C{prefix}_{k} {node} 0 {farads / 2 if k in (0, count) else farads!r}" for k, node in enumerate(nodes)]
    cards.append(f"C{prefix}_load {prefix}_out 0 {signal.load_ff * 1e-15!r}")
    return "\n".join(cards) + "\n"


def test_pair_push_positive_and_ideal_matches_alone():
    at = corner("ss_100C_1v60")
    probe = pair()
    print("pair of buf_8 signals, 100 um of met3, at ss_100C_1v60: push of each signal and edge")
    pushes = direct_pushes([probe], at, title="test_pair", log=print)
    for key, (straps, ideal, push) in sorted(pushes.items()):
        print(f"  {key}: {straps * 1000:.3f} ps with straps, {ideal * 1000:.3f} ps ideal, push {push:+.3f}%")

    # Run each signal alone with its capacitance to ground
    setup = direct.own_setup("buf_8", at, "slice_direct_test_alone")
    window = window_ns([probe], at, SLICE_INPUT_NS)
    loads = {name: (lambda group, signal=signal, name=name: alone_cards(signal, probe.length_um, at, f"{name}{group}"),
                    f"{name}{{group}}_in", f"{name}{{group}}_out") for name, signal in zip("ab", probe.signals)}
    alone = direct.run("buf_8", setup, loads, [SLICE_INPUT_NS], window, "alone")
    for signal in "ab":
        for edge in ("rise", "fall"):
            ideal = pushes["pair", signal, edge][1]
            single = alone[signal, 0, edge]["d_far"]
            print(f"  {signal} {edge}: ideal {ideal * 1000:.3f} ps, alone {single * 1000:.3f} ps")
            assert abs(ideal - single) <= 0.02 * single
    assert all(push > 0 for *_, push in pushes.values()), "a push is not positive"


# Slices the writer refuses or holds quiet

def test_opposite_drivers_fail():
    kit = metal("met3")
    conductors = list(pair().conductors)
    conductors[2] = Conductor("b", SIGNAL, "met3", kit.min_width, kit.min_spacing, "inv_2", LOAD_FF, True)
    print("pair of a buf_8 and an inv_2 signal on one input: must fail, since they switch opposite ways")
    with pytest.raises(SliceDirectError, match="opposite directions"):
        write_batch([Slice("mixed", "test", 100.0, tuple(conductors))], corner("ss_100C_1v60"), title="read")


def test_strap_inside_fails():
    conductors = list(pair().conductors)
    conductors[1], conductors[0] = conductors[0], Conductor("a", SIGNAL, "met3", 0.3, None, "buf_8", LOAD_FF, True)
    print("VPWR strap second on its layer: must fail")
    with pytest.raises(SliceDirectError, match="first and last wires"):
        slice_cards(Slice("inside", "test", 100.0, tuple(conductors)), 0, STRAPS, corner("ss_100C_1v60"))


def test_quiet_signal_has_no_measure():
    conductors = list(pair().conductors)
    conductors[2] = Conductor("b", SIGNAL, "met3", 0.3, 0.3, "buf_8", LOAD_FF, False)
    batch = write_batch([Slice("quiet", "test", 100.0, tuple(conductors))], corner("ss_100C_1v60"), title="read")
    print("pair whose b is quiet: b's drivers hold their input low and only a is measured")
    assert {signal for _, signal, _, _ in batch.delays.values()} == {"a"}
    assert re.search(r"^Xr0_2 \S+ \S+ \S+ \S+ 0 r0_2_0 sky130_fd_sc_hd__buf_8$", batch.deck, re.M)
