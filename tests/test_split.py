"""Drawn route splitter and Magic reference."""

import itertools
import math
import re
from dataclasses import replace

import pytest

from ixlo import spice
from ixlo.corners import Corner, corner
from ixlo.kit import metal, metal_tc, resistance_scale
from ixlo.kit.models import CUT_MODELS, cut_scale, cut_tc
from ixlo.nets.ladder import Ladder
from ixlo.nets.magic_route import MagicRoute, MagicRouteError, Run
from ixlo.nets.reference import write_magic_reference
from ixlo.nets.routes import Route
from ixlo.nets.split import SplitError, split_route

HOT = corner("ss_100C_1v60")
COLD = corner("ss_n40C_1v60")

# The kit's tref, where every scale is 1
TREF = Corner("tref", "ss", 1.60, 30.0)

# Kit coefficients (tc1, tc2, tref) that the hand values below are worked from
MET3_TC = (3.424e-3, -7.739e-7, 30.0)
MET4_TC = (3.424e-3, -7.739e-7, 30.0)
VIA3_TC = (2.366e-3, -1.025e-5, 30.0)

# Scales 1 + tc1*dT + tc2*dT^2 at 100 C (dT = 70) and at -40 C (dT = -70)
MET3_HOT = 1.23588789   # 1 + 0.23968 - 0.00379211
MET3_COLD = 0.75652789  # 1 - 0.23968 - 0.00379211
VIA3_HOT = 1.115395     # 1 + 0.16562 - 0.050225
VIA3_COLD = 0.784155    # 1 - 0.16562 - 0.050225

CARD = re.compile(r"([RC])(\S+) (\S+) (\S+) (\S+)(?: r=(\S+))?\Z")


def route(length_um, layer="met3", load_ff=10.0, name="probe", **shape):
    return Route(name=name, set="drawn", layer=layer, width_um="min", length_um=length_um, load_ff=load_ff,
                 drivers=None, source="test", line=1, **shape)


def record(runs, grounded, name="probe"):
    """A Magic route record of resistors given as (layer, ohm, um), chained from drv to rcv."""
    nodes = ["drv"] + [f"a{k}" for k in range(1, len(runs))] + ["rcv"]
    chain = tuple(Run(f"R{k}", nodes[k], nodes[k + 1], ohms, layer, length)
                  for k, (layer, ohms, length) in enumerate(runs))
    return MagicRoute(route=name, source="test.spice", near="drv", far="rcv", runs=chain, grounded=grounded)


def review_route():
    """One met3 run of 400 ohm."""
    return route(2553.0, name="review"), record([("met3", 400.0, 2553.0)], {"drv": 0.2e-15, "rcv": 219.0e-15},
                                                name="review")


def turning_route():
    """met3 for 200 um, a turn, met3 for 200 um, via3, met4 for 200 um."""
    drawn = route(600.0, turn_at_um=200.0, via_at_um=400.0, via_layer="met4")
    magic = record([("met3", 31.4, 200.15), ("met3", 31.3, 200.0), ("via3", 1.705, 0.0), ("met4", 31.2, 199.85)],
                   {"drv": 1.0e-15, "a1": 2.0e-15, "a2": 45.0e-15, "a3": 0.5e-15, "rcv": 1.5e-15})
    return drawn, magic


def total_ohms(ladder):
    return math.fsum(ohm for *_, ohm in ladder.resistors)


def test_kit_coefficients_are_the_written_ones():
    print("met3, met4 and via3 coefficients of the kit against the ones the hand values use")
    assert metal_tc("met3") == MET3_TC
    assert metal_tc("met4") == MET4_TC
    assert cut_tc("via3") == VIA3_TC


# Totals and segments

def test_split_keeps_magic_totals_at_tref():
    for drawn, magic in (review_route(), turning_route()):
        ladder = split_route(magic, drawn, TREF)
        load = drawn.load_ff * 1e-15
        print(f"{drawn.name} {len(ladder.resistors)} resistors: {total_ohms(ladder):.12g} ohm against "
              f"{magic.total_ohms:.12g}, {math.fsum(ladder.grounded) - load:.12g} F against {magic.total_farads:.12g}")
        assert math.isclose(total_ohms(ladder), magic.total_ohms, rel_tol=1e-9)
        assert math.isclose(math.fsum(ladder.grounded) - load, magic.total_farads, rel_tol=1e-9)


def test_split_check_refuses_a_total_it_does_not_keep():
    class Skewed(MagicRoute):
        @property
        def total_ohms(self):
            return super().total_ohms * (1 + 1e-7)

    drawn, magic = turning_route()
    print("a record whose total resistance is off by 1e-7 from its resistors is refused by the split's check")
    with pytest.raises(SplitError, match="ohm"):
        split_route(Skewed(**magic.__dict__), drawn, HOT)


def test_each_run_has_at_least_ten_segments_of_at_most_twenty_um():
    drawn = route(2650.0, via_at_um=2553.0, via_layer="met4")
    magic = record([("met3", 400.0, 2553.0), ("via3", 3.41, 0.0), ("met4", 15.2, 97.0)], {"a1": 200e-15})
    ladder = split_route(magic, drawn, TREF)
    counts = {"met3": 128, "via3": 1, "met4": 10}
    print(f"segments: {counts}")
    assert len(ladder.resistors) == len(ladder.segments) == sum(counts.values())
    assert len(ladder.nodes) == len(ladder.grounded) == len(ladder.resistors) + 1
    assert [(a, b) for a, b, _ in ladder.resistors] == [(k, k + 1) for k in range(len(ladder.resistors))]

    # Check each run's segments and its resistance spread by length
    met3, via3, met4 = ladder.resistors[:128], ladder.resistors[128:129], ladder.resistors[129:]
    assert all(math.isclose(length, 2553.0 / 128, rel_tol=1e-12) for length in ladder.segments[:128])
    assert ladder.segments[128] == 0.0
    assert all(math.isclose(length, 9.7, rel_tol=1e-12) for length in ladder.segments[129:])
    assert max(ladder.segments) <= 20.0
    assert all(math.isclose(ohm, 400.0 / 128, rel_tol=1e-12) for *_, ohm in met3)
    assert math.isclose(via3[0][2], 3.41, rel_tol=1e-12)
    assert all(math.isclose(ohm, 1.52, rel_tol=1e-12) for *_, ohm in met4)


def test_ladder_ends_at_the_far_node_with_the_load():
    drawn, magic = turning_route()
    ladder = split_route(magic, drawn, HOT)
    bare = split_route(magic, replace(drawn, load_ff=0.0), HOT)
    print(f"{len(ladder.nodes)} nodes, sinks {ladder.sinks}, loads {ladder.loads}, corner {ladder.corner}")
    assert ladder.nodes[0] == "in" and ladder.nodes[-1] == "far"
    assert ladder.sinks == {"far": len(ladder.nodes) - 1}
    assert set(ladder.loads) == {"far"} and math.isclose(ladder.loads["far"], 10e-15, rel_tol=1e-12)
    assert ladder.corner == "ss_100C_1v60" and ladder.name == "probe"
    assert math.isclose(ladder.grounded[-1] - bare.grounded[-1], 10e-15, rel_tol=1e-9)
    assert ladder.grounded[:-1] == bare.grounded[:-1]


# Temperature

def test_review_route_resistance_at_both_corners():
    drawn, magic = review_route()
    hot = total_ohms(split_route(magic, drawn, HOT))
    cold = total_ohms(split_route(magic, drawn, COLD))
    print(f"met3 400 ohm: {hot:.6f} ohm at 100 C (hand 494.355156), {cold:.6f} ohm at -40 C (hand 302.611156)")
    assert math.isclose(hot, 400.0 * MET3_HOT, rel_tol=1e-12)
    assert math.isclose(cold, 400.0 * MET3_COLD, rel_tol=1e-12)
    assert math.isclose(hot, 494.355156, rel_tol=1e-9)
    assert math.isclose(cold, 302.611156, rel_tol=1e-9)


def test_drawn_route_resistance_by_layer_at_both_corners():
    drawn, magic = turning_route()
    for at, by_layer, total in (
            (HOT, {"met3": 62.7 * MET3_HOT, "via3": 1.705 * VIA3_HOT, "met4": 31.2 * MET3_HOT}, 117.951621346),
            (COLD, {"met3": 62.7 * MET3_COLD, "via3": 1.705 * VIA3_COLD, "met4": 31.2 * MET3_COLD}, 72.374953146)):
        ladder = split_route(magic, drawn, at)

        # Sum the resistors of each layer in chain order: 11 and 10 met3, 1 via3, 10 met4
        ohms = [ohm for *_, ohm in ladder.resistors]
        found = {"met3": math.fsum(ohms[:21]), "via3": ohms[21], "met4": math.fsum(ohms[22:])}
        print(f"{at.name}: {', '.join(f'{layer} {value:.9g}' for layer, value in found.items())} ohm, "
              f"total {total_ohms(ladder):.12g} (hand {total})")
        assert len(ohms) == 32
        for layer, value in by_layer.items():
            assert math.isclose(found[layer], value, rel_tol=1e-12), layer
        assert math.isclose(total_ohms(ladder), total, rel_tol=1e-9)


def test_capacitance_follows_each_runs_share_of_the_tech_file_estimate():
    # Check the kit values the hand shares are worked from: area cap in F/um^2, fringe cap in F/um, width in um
    for layer, area, fringe, least in (("met3", 12.37e-18, 40.99e-18, 0.3), ("met4", 8.42e-18, 36.68e-18, 0.3)):
        kit = metal(layer)
        assert math.isclose(kit.area_cap, area, rel_tol=1e-12) and math.isclose(kit.fringe_cap, fringe, rel_tol=1e-12)
        assert math.isclose(kit.min_width, least, rel_tol=1e-12)

    # met3 150 um estimates 12.85365 fF and met4 250 um 18.97150 fF, so met3 takes 40.3883407 fF of 100 fF
    drawn = route(400.0, via_at_um=150.0, via_layer="met4", load_ff=0.0)
    magic = record([("met3", 23.5, 150.0), ("via3", 3.41, 0.0), ("met4", 39.2, 250.0)], {"a1": 100e-15})
    ladder = split_route(magic, drawn, HOT)
    met3_farads = math.fsum(ladder.grounded[:11])
    met4_farads = math.fsum(ladder.grounded[11:])
    print(f"met3 {met3_farads * 1e15:.9g} fF (hand 40.3883407), met4 {met4_farads * 1e15:.9g} fF (hand 59.6116593)")
    assert math.isclose(met3_farads, 40.38834066767949e-15, rel_tol=1e-9)
    assert math.isclose(met4_farads, 59.61165933232051e-15, rel_tol=1e-9)

    # Check the pi halves: 10 met3 sections, none on the via, 13 met4 sections
    assert math.isclose(ladder.grounded[0], met3_farads / 20, rel_tol=1e-12)
    assert all(math.isclose(value, met3_farads / 10, rel_tol=1e-12) for value in ladder.grounded[1:10])
    assert math.isclose(ladder.grounded[10], met3_farads / 20, rel_tol=1e-12)
    assert math.isclose(ladder.grounded[11], met4_farads / 26, rel_tol=1e-12)
    assert all(math.isclose(value, met4_farads / 13, rel_tol=1e-12) for value in ladder.grounded[12:24])
    assert math.isclose(ladder.grounded[24], met4_farads / 26, rel_tol=1e-12)
    assert len(ladder.grounded) == 25


# Garbled records

def garbled():
    drawn, magic = turning_route()
    runs = list(magic.runs)
    return [
        ("negative ohms", replace(magic, runs=(replace(runs[0], ohms=-31.4), *runs[1:])), "-31.4 ohm"),
        ("zero ohms", replace(magic, runs=(*runs[:2], replace(runs[2], ohms=0.0), runs[3])), "0.0 ohm"),
        ("unknown layer", replace(magic, runs=(replace(runs[0], layer="met9"), *runs[1:])), "'met9'"),
        ("empty runs", replace(magic, runs=()), "no resistor"),
        ("no capacitance", replace(magic, grounded={}), "no capacitance"),
        ("negative capacitance", replace(magic, grounded={**magic.grounded, "a2": -45.0e-15}), "must be positive"),
        ("capacitance off the chain", replace(magic, grounded={**magic.grounded, "vdd": 1e-15}), "'vdd'"),
        ("broken chain", replace(magic, runs=(*runs[:3], replace(runs[3], near="a9"))), "'a9'"),
        ("chain ending short", replace(magic, runs=tuple(runs[:3])), "receiver pin"),
        ("via with a length", replace(magic, runs=(*runs[:2], replace(runs[2], length_um=0.5), runs[3])),
         "cut of length"),
        ("metal run of zero length", replace(magic, runs=(*runs[:3], replace(runs[3], length_um=0.0))),
         "must be positive"),
        ("run longer than any leg", replace(magic, runs=(replace(runs[0], length_um=260.0), *runs[1:])),
         "longer than any met3 leg"),
        ("layers out of order", replace(magic, runs=(replace(runs[0], layer="met4"), *runs[1:3],
                                                     replace(runs[3], layer="met3"))), "legs go met3 met4"),
        ("metal short of its leg", replace(magic, runs=(*runs[:3], replace(runs[3], length_um=150.0))),
         "met4 runs add up to 150 um"),
        ("other route", replace(magic, route="other"), "'other'"),
    ]


@pytest.mark.parametrize("label, magic, words", garbled(), ids=lambda value: value if isinstance(value, str) else "")
def test_split_refuses_garbled_record(label, magic, words):
    drawn, _ = turning_route()
    with pytest.raises(MagicRouteError) as caught:
        split_route(magic, drawn, HOT)
    print(f"{label}: {caught.value}")
    assert isinstance(caught.value, SplitError)
    assert words in str(caught.value)


# Magic reference for ngspice

def parse(cards, prefix):
    """Models as {name: card}, resistors as (a, b, model, ohm) and capacitors as {element: (node, F)}."""
    models, resistors, capacitors = {}, [], {}
    for line in cards.splitlines():
        if line.startswith("*"):
            continue
        if line.startswith(".model "):
            name = line.split()[1]
            assert name.startswith(prefix + "_") and name not in models, line
            models[name] = line
            continue
        match = CARD.match(line)
        assert match, f"unparsed card {line!r}"
        kind, name, a, b, value, ohm = match.groups()
        assert name.startswith(prefix + "_")
        if kind == "R":
            resistors.append((a, b, value, float(ohm)))
        else:
            assert b == "0" and name not in capacitors
            capacitors[name] = (a, float(value))
    return models, resistors, capacitors


def test_magic_reference_writes_sections_of_magic_runs():
    print("the reference keeps each run's nominal resistance in sections of at most 20 um, at least 10 to a run, each "
          "cut whole, and the net's capacitance spread over the metal runs")
    drawn, magic = turning_route()
    models, resistors, capacitors = parse(write_magic_reference(magic, drawn, HOT, "m"), "m")
    print(f"{len(models)} models, {len(resistors)} resistors, {len(capacitors)} capacitors")
    assert set(models) == {"m_met3", "m_via3", "m_met4"}
    assert models["m_met3"] == ".model m_met3 r tc1=0.003424 tc2=-7.739e-07 tnom=30.0"
    assert models["m_via3"] == ".model m_via3 r tc1=0.002366 tc2=-1.025e-05 tnom=30.0"

    # Resistance of each run, nominal, in order
    by_model = {}
    for _, _, model, ohm in resistors:
        by_model[model] = by_model.get(model, 0.0) + ohm
    assert [ohm for _, _, model, ohm in resistors if model == "m_via3"] == [1.705]
    assert math.isclose(by_model["m_met3"], 31.4 + 31.3, rel_tol=1e-12)
    assert math.isclose(by_model["m_met4"], 31.2, rel_tol=1e-12)
    assert resistors[0][0] == "m_in" and resistors[-1][1] == "m_out"
    sections = [max(10, math.ceil(run.length_um / 20)) if run.layer != "via3" else 1 for run in magic.runs]
    print(f"runs of {', '.join(f'{run.length_um:g} um' for run in magic.runs)}: {sections} sections")
    assert len(resistors) == sum(sections)

    # The net's capacitance, all of it, plus the load
    total = sum(value for name, (_, value) in capacitors.items() if name != "m_load")
    assert math.isclose(total, sum(magic.grounded.values()), rel_tol=1e-12)
    assert capacitors["m_load"] == ("m_out", 10e-15)


def elmore(ladder):
    """Elmore delay to the far node of a ladder that is a chain from node 0."""
    downstream = list(ladder.grounded)
    for k in range(len(downstream) - 2, -1, -1):
        downstream[k] += downstream[k + 1]
    return sum(ohm * downstream[b] for a, b, ohm in ladder.resistors)


def reference_ladder(cards, corner):
    """The reference cards as a chain, with each resistor scaled here from its .model card's tc1, tc2 and tnom, apart
    from ngspice and from the splitter."""
    models, resistors, capacitors = parse(cards, "m")
    coefficients = {}
    for name, line in models.items():
        fields = dict(word.split("=") for word in line.split()[3:])
        delta = corner.temp - float(fields["tnom"])
        coefficients[name] = 1 + float(fields["tc1"]) * delta + float(fields["tc2"]) * delta ** 2
    nodes = [resistors[0][0]] + [b for _, b, _, _ in resistors]
    index = {node: k for k, node in enumerate(nodes)}
    grounded = [0.0] * len(nodes)
    for node, value in capacitors.values():
        grounded[index[node]] += value
    chained = [(index[a], index[b], ohm * coefficients[model]) for a, b, model, ohm in resistors]
    return Ladder(nodes=nodes, resistors=chained, grounded=grounded, sinks={"far": len(nodes) - 1}, segments=[],
                  name="reference", loads={})


@pytest.mark.parametrize("at", [HOT, COLD], ids=["100C", "-40C"])
def test_split_and_reference_agree_exactly(at):
    """Two separate writers of the same Magic record: the same resistance at every run boundary and the same Elmore
    delay to the far node, which pi sections give exactly whatever their length."""
    for drawn, magic in (turning_route(), review_route()):
        split = split_route(magic, drawn, at)
        reference = reference_ladder(write_magic_reference(magic, drawn, at, "m"), at)
        print(f"{drawn.name} at {at.name}: split {len(split.resistors)} and reference {len(reference.resistors)} "
              f"resistors, Elmore {elmore(split) * 1e12:.6f} ps and {elmore(reference) * 1e12:.6f} ps")

        # Compare the resistance at each run boundary
        boundaries, reached = [], 0.0
        for run in magic.runs:
            scale = cut_scale(run.layer, at.temp) if run.layer in CUT_MODELS else resistance_scale(run.layer, at.temp)
            reached += run.ohms * scale
            boundaries.append(reached)
        for ladder in (split, reference):
            cumulative = list(itertools.accumulate(ohm for _, _, ohm in ladder.resistors))
            for value in boundaries:
                assert any(math.isclose(value, seen, rel_tol=1e-12) for seen in cumulative), \
                    f"{ladder.name}: no node at {value:.6f} ohm from the driver; the resistance at a run boundary differs"
        assert math.isclose(sum(split.grounded), sum(reference.grounded), rel_tol=1e-12)
        assert math.isclose(elmore(split), elmore(reference), rel_tol=1e-9), \
            f"Elmore delay differs: split {elmore(split)!r} s, reference {elmore(reference)!r} s"


@pytest.mark.parametrize("label, magic, words", [case for case in garbled() if case[0] in (
    "negative ohms", "unknown layer", "empty runs", "capacitance off the chain", "broken chain")],
    ids=lambda value: value if isinstance(value, str) else "")
def test_magic_reference_refuses_garbled_record(label, magic, words):
    drawn, _ = turning_route()
    with pytest.raises(MagicRouteError) as caught:
        write_magic_reference(magic, drawn, HOT, "m")
    print(f"{label}: {caught.value}")


def test_magic_reference_refuses_bad_prefix():
    drawn, magic = turning_route()
    for prefix in ("", "1m", "m 1"):
        with pytest.raises(ValueError, match="prefix"):
            write_magic_reference(magic, drawn, HOT, prefix)


@pytest.mark.parametrize("at, hand", [(HOT, 117.951621346), (COLD, 72.374953146)], ids=["100C", "-40C"])
def test_magic_reference_resistance_scaled_by_ngspice(at, hand):
    """One tiny deck per corner: 1 mA through the cards of two routes and the voltage across one."""
    drawn, magic = turning_route()
    other, other_magic = review_route()

    # Drive the route's far end with 1 mA, its near end held at 0 V; a second route shares the deck
    deck = ("magic reference resistance\n"
            + write_magic_reference(magic, drawn, at, "m")
            + write_magic_reference(other_magic, other, at, "q")
            + "Vnear m_in 0 0\nIfar 0 m_out 1m\nVother q_in 0 0\nIother 0 q_out 1m\n"
            + f".temp {at.temp:g}\n"
            + ".control\nset numdgt=12\nop\nlet drop = v(m_out) - v(m_in)\nprint drop\n"
            + "let other = v(q_out) - v(q_in)\nprint other\n.endc\n.end\n")
    log = spice.run(deck, f"test_split_reference_{at.name}", use_cache=False)
    values = spice.measures(log)
    assert "drop" in values and "other" in values, f"ngspice printed no voltage:\n{log}"
    assert "unrecognized parameter" not in log, log
    ohms = values["drop"] / 1e-3
    split = total_ohms(split_route(magic, drawn, at))
    print(f"{at.name}: ngspice {ohms:.9f} ohm, hand {hand}, split {split:.9f}; "
          f"second route {values['other'] / 1e-3:.6f} ohm")
    assert math.isclose(ohms, hand, rel_tol=1e-9)
    assert math.isclose(ohms, split, rel_tol=1e-9)
    assert math.isclose(values["other"] / 1e-3, 400.0 * (MET3_HOT if at is HOT else MET3_COLD), rel_tol=1e-9)
