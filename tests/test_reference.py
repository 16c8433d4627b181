"""Reference ladders and the ladder builder."""

import math
import re
import shutil
import subprocess
from dataclasses import replace

import pytest

from ixlo.corners import CORNERS, corner
from ixlo.kit import KitError, metal, resistance_scale
from ixlo.nets.ladder import build_ladder, total_capacitance, total_resistance
from ixlo.nets.magic_route import MagicRoute, Run
from ixlo.nets.reference import (DRAWN_MIN_SECTIONS, DRAWN_SECTION_UM, MAX_SEGMENT_UM, write_magic_reference,
                                 write_reference)
from ixlo.nets.routes import Route, load_routes, width
from ixlo.paths import BUILD

CARD = re.compile(r"([RC])(\S+) (\S+) (\S+) (\S+)\Z")


def route(length_um, layer="met3", width_um="min", load_ff=0.0, name="probe"):
    return Route(name=name, set="unseen", layer=layer, width_um=width_um, length_um=length_um,
                 load_ff=load_ff, drivers=None, source="test", line=1)


def hand_totals(probe, at):
    """Resistance in ohm and wire capacitance in F from the kit's own numbers."""
    kit = metal(probe.layer)
    drawn = width(probe)
    resistance = kit.sheet_res * resistance_scale(probe.layer, at.temp) * probe.length_um / drawn
    capacitance = (kit.area_cap * drawn + 2 * kit.fringe_cap) * probe.length_um
    return resistance, capacitance


def parse(cards, prefix):
    """Resistors as (a, b, ohm), node capacitances as {node: F} and the load card's value."""
    resistors, capacitors, load = [], {}, None
    names = set()
    for line in cards.splitlines():
        if line.startswith("*"):
            continue
        match = CARD.match(line)
        assert match, f"unparsed card {line!r}"
        kind, name, a, b, value = match.groups()
        assert name.startswith(prefix + "_")
        assert kind + name not in names, f"element {kind}{name} written twice"
        names.add(kind + name)
        if kind == "R":
            resistors.append((a, b, float(value)))
        elif name == f"{prefix}_load":
            assert (a, b) == (f"{prefix}_out", "0")
            load = float(value)
        else:
            assert b == "0" and a not in capacitors
            capacitors[a] = float(value)
    assert load is not None, "no load card"
    return resistors, capacitors, load


# Reference writer against the hand formula

def test_reference_totals_match_hand_formula():
    probe = route(200.0, load_ff=7.0)
    for at in CORNERS.values():
        print(f"reference met3 200 um at {at.name} in 5 um sections")
        resistors, capacitors, load = parse(write_reference(probe, at, "w1", section_um=5.0), "w1")
        resistance, capacitance = hand_totals(probe, at)
        assert len(resistors) == 40
        assert math.isclose(sum(ohm for *_, ohm in resistors), resistance, rel_tol=1e-6)
        assert math.isclose(sum(capacitors.values()), capacitance, rel_tol=1e-6)
        assert math.isclose(load, 7e-15, rel_tol=1e-9)


def test_reference_chain_runs_from_in_to_out():
    resistors, capacitors, _ = parse(write_reference(route(12.0), corner("ss_100C_1v60"), "q", section_um=5.0), "q")
    assert [(a, b) for a, b, _ in resistors] == [("q_in", "q_n1"), ("q_n1", "q_n2"), ("q_n2", "q_out")]
    assert set(capacitors) == {"q_in", "q_n1", "q_n2", "q_out"}
    assert math.isclose(capacitors["q_in"] * 2, capacitors["q_n1"], rel_tol=1e-9)
    assert math.isclose(capacitors["q_out"] * 2, capacitors["q_n2"], rel_tol=1e-9)


def test_reference_section_length_is_the_converged_one():
    print(f"tech-file references in sections of at most {MAX_SEGMENT_UM:g} um, drawn ones of at most "
          f"{DRAWN_SECTION_UM:g} um and at least {DRAWN_MIN_SECTIONS} to a run")
    assert (MAX_SEGMENT_UM, DRAWN_SECTION_UM, DRAWN_MIN_SECTIONS) == (50.0, 20.0, 10)


def test_reference_gains_a_section_just_past_each_multiple():
    at = corner("ss_n40C_1v60")
    for length, count in ((49.999, 1), (50.0, 1), (50.001, 2), (2000.0, 40), (2000.001, 41), (3000.0, 60),
                          (3000.001, 61)):
        resistors, _, _ = parse(write_reference(route(length), at, "s"), "s")
        print(f"{length} um: {len(resistors)} sections at the default length")
        assert len(resistors) == count
        assert length / count <= MAX_SEGMENT_UM
        assert math.isclose(sum(ohm for *_, ohm in resistors), hand_totals(route(length), at)[0], rel_tol=1e-9)


def test_reference_takes_a_section_length():
    at = corner("ss_n40C_1v60")
    for length, section, count in ((4.9, 5.0, 1), (5.0, 5.0, 1), (5.1, 5.0, 2), (200.0, 5.0, 40), (201.0, 5.0, 41),
                                   (200.0, 50.0, 4), (200.001, 50.0, 5), (10.0, 2.5, 4)):
        resistors, _, _ = parse(write_reference(route(length), at, "s", section_um=section), "s")
        print(f"{length} um in sections of at most {section:g} um: {len(resistors)}")
        assert len(resistors) == count
        assert length / count <= section


def one_run(length_um):
    """A drawn met3 route of one run of 0.2 ohm/um between two via2 cuts, with its Magic record."""
    drawn = Route(name="probe", set="drawn", layer="met3", width_um="min", length_um=length_um, load_ff=10.0,
                  drivers=None, source="test", line=1)
    runs = (Run("R0", "drv", "a1", 4.0, "via2", 0.0), Run("R1", "a1", "a2", 0.2 * length_um, "met3", length_um),
            Run("R2", "a2", "rcv", 4.0, "via2", 0.0))
    magic = MagicRoute(route="probe", source="test.spice", near="drv", far="rcv", runs=runs,
                       grounded={"drv": 20e-15, "rcv": 1e-15})
    return drawn, magic


def drawn_sections(length_um, **sections):
    """Resistors of the drawn reference's metal run."""
    drawn, magic = one_run(length_um)
    cards = write_magic_reference(magic, drawn, corner("ss_100C_1v60"), "m", **sections)
    return [line for line in cards.splitlines() if line.startswith("R") and " m_met3 " in line]


def test_drawn_reference_gains_a_section_just_past_each_multiple():
    for length, count in ((199.999, 10), (200.0, 10), (200.001, 11), (400.0, 20), (400.001, 21)):
        found = drawn_sections(length)
        print(f"drawn met3 run of {length} um: {len(found)} sections at the default rule")
        assert len(found) == count
    for length, section, floor, count in ((100.0, 10.0, 20, 20), (400.0, 10.0, 20, 40), (400.001, 10.0, 20, 41),
                                          (400.0, 100.0, 1, 4), (400.001, 100.0, 1, 5)):
        found = drawn_sections(length, section_um=section, min_sections=floor)
        print(f"drawn met3 run of {length} um in sections of at most {section:g} um, at least {floor}: {len(found)}")
        assert len(found) == count


def test_bad_section_length_fails():
    at = corner("ss_100C_1v60")
    drawn, magic = one_run(400.0)
    for section in (0, 0.0, -5.0, -100.0, math.nan, math.inf, "100", True):
        print(f"section length {section!r} refused by both writers")
        with pytest.raises(ValueError, match="section length .* um must be a positive number"):
            write_reference(route(10.0), at, "w", section_um=section)
        with pytest.raises(ValueError, match="section length .* um must be a positive number"):
            write_magic_reference(magic, drawn, at, "m", section_um=section)
    for floor in (0, -1, 2.5, True):
        print(f"floor of {floor!r} sections refused")
        with pytest.raises(ValueError, match="section floor .* must be a whole number of at least 1"):
            write_magic_reference(magic, drawn, at, "m", min_sections=floor)


def test_reference_refuses_bad_prefix():
    for prefix in ("", "1w", "w 1", "w-1"):
        with pytest.raises(ValueError, match="prefix"):
            write_reference(route(10.0), corner("ss_100C_1v60"), prefix)


def test_reference_refuses_unknown_layer():
    with pytest.raises(KitError, match="met9"):
        write_reference(route(10.0, layer="met9"), corner("ss_100C_1v60"), "w")


def test_reference_resistance_in_ngspice():
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    at = corner("ss_100C_1v60")
    probe = route(1000.0, layer="met2", load_ff=20.0)
    resistance, _ = hand_totals(probe, at)

    # Force 1 mA out of the far end with the near end held at 0 V
    run = BUILD / "runs" / "test_reference_dc"
    run.mkdir(parents=True, exist_ok=True)
    deck = run / "deck.sp"
    deck.write_text(
        "reference ladder dc resistance\n"
        + write_reference(probe, at, "w")
        + "Vnear w_in 0 0\n"
        + "Ifar w_out 0 1m\n"
        + ".control\nset num_threads=1\nset numdgt=12\nop\nprint -v(w_out)\n.endc\n.end\n"
    )
    print(f"ngspice in {run}")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=run, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    match = re.search(r"-v\(w_out\)\s*=\s*(\S+)", result.stdout)
    assert match, f"ngspice printed no far-end voltage:\n{result.stdout}"
    assert math.isclose(float(match.group(1)) / 1e-3, resistance, rel_tol=1e-6)


# Ladder builder segment count

def test_ladder_segment_floor_and_cap():
    at = corner("ss_n40C_1v60")
    for length, count in ((199.0, 10), (200.0, 10), (201.0, 11), (400.0, 20), (401.0, 21)):
        ladder = build_ladder(route(length), at)
        print(f"{length} um: {len(ladder.segments)} segments")
        assert len(ladder.segments) == count
        assert len(ladder.resistors) == count and len(ladder.nodes) == count + 1
        assert max(ladder.segments) <= 20.0
        assert math.isclose(sum(ladder.segments), length, rel_tol=1e-12)


def test_ladder_load_sits_at_far_node():
    at = corner("ss_100C_1v60")
    bare = build_ladder(route(300.0), at)
    loaded = build_ladder(route(300.0, load_ff=50.0), at)
    assert loaded.sinks == {"far": len(loaded.nodes) - 1}
    assert math.isclose(loaded.grounded[-1] - bare.grounded[-1], 50e-15, rel_tol=1e-9)
    assert loaded.grounded[:-1] == bare.grounded[:-1]
    assert loaded.loads == {"far": 50e-15}


def test_ladder_refuses_unknown_layer():
    with pytest.raises(KitError, match="met9"):
        build_ladder(route(10.0, layer="met9"), corner("ss_100C_1v60"))


# Temperature

def test_met3_resistance_tracks_kit_temperature_coefficients():
    probe = route(1000.0)
    cold = build_ladder(probe, corner("ss_n40C_1v60"))
    hot = build_ladder(probe, corner("ss_100C_1v60"))
    ratio = sum(ohm for *_, ohm in hot.resistors) / sum(ohm for *_, ohm in cold.resistors)
    expected = resistance_scale("met3", 100.0) / resistance_scale("met3", -40.0)
    print(f"met3 hot over cold {ratio:.9f}")
    assert math.isclose(ratio, expected, rel_tol=1e-9)
    assert sum(hot.grounded) == sum(cold.grounded)


# Ladder builder against the reference writer

def test_builders_agree_on_every_design_route():
    for probe in load_routes("nets/default.toml"):
        for at in CORNERS.values():
            ladder = build_ladder(probe, at)
            resistors, capacitors, load = parse(write_reference(probe, at, "r"), "r")
            reference_r = sum(ohm for *_, ohm in resistors)
            reference_c = sum(capacitors.values()) + load
            assert math.isclose(sum(ohm for *_, ohm in ladder.resistors), reference_r, rel_tol=1e-6), probe.name
            assert math.isclose(sum(ladder.grounded), reference_c, rel_tol=1e-6), probe.name
            assert math.isclose(total_resistance(probe, at), reference_r, rel_tol=1e-6), probe.name
            assert math.isclose(total_capacitance(probe, at), reference_c, rel_tol=1e-6), probe.name
        print(f"{probe.name}: builders agree")


def test_totals_follow_wide_routes():
    at = corner("ss_100C_1v60")
    narrow = route(1000.0, layer="met2")
    wide = replace(narrow, width_um=3 * metal("met2").min_width)
    assert math.isclose(total_resistance(narrow, at) / total_resistance(wide, at), 3.0, rel_tol=1e-9)
    assert total_capacitance(wide, at) > total_capacitance(narrow, at)
