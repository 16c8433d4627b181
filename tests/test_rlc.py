"""RLC line run tests."""

import math
from dataclasses import replace

import pytest

from ixlo.bench import inductance as bench
from ixlo.corners import CORNERS
from ixlo.screens import line_reference, rlc
from ixlo.screens.inductance import Line, flagged, line_of
from ixlo.spice import SpiceError

CORNER = CORNERS["ss_100C_1v60"]

# 3 ohm/mm, 0.16 fF/um and 0.25 nH/mm
LINE = Line(resistance=3000.0, capacitance=1.6e-10, inductance=2.5e-7, permittivity=3.8)


def elements(cards):
    """{name: (nodes, value)} of the R, L and C cards."""
    found = {}
    for card in cards:
        name, first, second, value = card.split()
        found[name] = ((first, second), float(value))
    return found


def close(value, wanted):
    return math.isclose(value, wanted, rel_tol=1e-9)


# Deck values

def test_pi_sections_carry_hand_values():
    print("1 mm in 4 pi sections of 250 um: 0.75 ohm and 62.5 pH in series, 40 fF inside and 20 fF at each end")
    cards = elements(rlc.pi_ladder(LINE, 1e-3, 4))
    resistors = [value for name, (_, value) in cards.items() if name.startswith("R")]
    inductors = [value for name, (_, value) in cards.items() if name.startswith("L")]
    capacitors = [cards[f"C{k}"][1] for k in range(5)]
    print(f"  R {resistors}, L {inductors}, C {capacitors}")
    assert len(resistors) == 4 and all(close(value, 0.75) for value in resistors)
    assert len(inductors) == 4 and all(close(value, 62.5e-12) for value in inductors)
    assert all(close(value, wanted) for value, wanted in zip(capacitors, [20e-15, 40e-15, 40e-15, 40e-15, 20e-15]))
    assert cards["R1"][0] == ("near", "m1") and cards["L1"][0] == ("m1", "n1") and cards["L4"][0] == ("m4", "far")


def test_t_sections_carry_hand_values():
    print("second writer, 1 mm in 8 T sections of 125 um: 0.1875 ohm and 15.625 pH on each side of 20 fF")
    cards = elements(line_reference.t_sections(3000.0, 2.5e-7, 1.6e-10, 1e-3, 8))
    halves = {prefix: [value for name, (_, value) in cards.items() if name.startswith(prefix)]
              for prefix in ("Rl", "Rr", "Ll", "Lr", "Cs")}
    print(f"  {({prefix: sorted(set(values)) for prefix, values in halves.items()})}")
    assert all(len(values) == 8 for values in halves.values())
    assert all(close(value, 0.1875) for value in halves["Rl"] + halves["Rr"])
    assert all(close(value, 15.625e-12) for value in halves["Ll"] + halves["Lr"])
    assert all(close(value, 20e-15) for value in halves["Cs"])
    assert cards["Rl0"][0] == ("a0", "p0") and cards["Lr7"][0] == ("q7", "a8") and cards["Cs3"][0] == ("b3", "0")


def test_no_inductance_writes_the_rc_ladder():
    print("with L = 0 the first writer's 3 sections are exactly the RC pi ladder, with no L card")
    cards = rlc.pi_ladder(replace(LINE, inductance=0.0), 0.3e-3, 3)
    print("  " + "; ".join(cards))
    assert cards == ["R1 near n1 0.3", "R2 n1 n2 0.3", "R3 n2 far 0.3",
                     "C0 near 0 8e-15", "C1 n1 0 1.6e-14", "C2 n2 0 1.6e-14", "C3 far 0 8e-15"]


def test_deck_measures_at_the_liberty_thresholds():
    print("the deck times delay from the ramp's 0.8 V to the far end's 0.8 V and slew from 0.32 V to 1.28 V")
    text, wanted = rlc.deck(LINE, 1e-3, 20e-12, 10.0, 5e-15, CORNER, 4, "thresholds")
    assert text.splitlines()[0] == "* Ixlo RLC line run at ss_100C_1v60: thresholds"
    assert "meas tran d_rise trig v(ramp) val=0.8 rise=1 targ v(far) val=0.8 rise=1" in text
    assert "meas tran s_rise trig v(far) val=0.32 rise=1 targ v(far) val=1.28 rise=1" in text
    assert "Rsource ramp near 10" in text and "Cload far 0 5e-15" in text
    assert wanted == [1.6, 0.0]


@pytest.mark.parametrize("length, sections, inductance", [(1e-3, 0, 2.5e-7), (1e-3, True, 2.5e-7),
                                                          (0.0, 4, 2.5e-7), (1e-3, 4, -1e-9)])
def test_bad_line_is_refused(length, sections, inductance):
    print(f"a line of {length} m in {sections!r} sections with L {inductance} H/m is refused")
    with pytest.raises(rlc.RlcError):
        rlc.pi_ladder(replace(LINE, inductance=inductance), length, sections)


# Differences and the judged figure

def test_differences_in_both_orders():
    print("RLC 6 ps against RC 4 ps is +50%, and 4 ps against 6 ps is -33.3%")
    slow, fast = rlc.FarEnd(6e-12, 6e-12, 6e-12, 6e-12), rlc.FarEnd(4e-12, 4e-12, 4e-12, 4e-12)
    assert math.isclose(rlc.Comparison(slow, fast).delay_pct(), 50.0)
    assert math.isclose(rlc.Comparison(fast, slow).slew_pct("fall"), -100 / 3)


@pytest.mark.parametrize("first, second, judged, passes", [
    (32.1e-12, 30e-12, 5.25, False), (30e-12, 32.1e-12, 5.25, False), (31.9e-12, 30e-12, 4.75, True),
    (52.6e-12, 50e-12, 5.2, False), (50e-12, 52.6e-12, 100 * 2.6 / 52.6, True)])
def test_second_writer_error_rule(first, second, judged, passes):
    print(f"first writer {first * 1e12:g} ps against the second's {second * 1e12:g} ps is judged {judged:.4f}%, "
          f"{'within' if passes else 'past'} 5%")
    found = bench.judged_pct(first, second)
    assert math.isclose(found, judged, rel_tol=1e-9)
    assert (found <= 5) == passes


# Logs

def settled_log(**changes):
    values = {"d_rise": "4.7e-12", "s_rise": "1.3e-11", "d_fall": "4.7e-12", "s_fall": "1.3e-11",
              "v_settle0": "1.6", "v_settle1": "0"}
    values |= changes
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None) + "\n"


@pytest.mark.parametrize("what, log, error", [
    ("no d_fall", settled_log(d_fall=None), rlc.RlcError),
    ("a unit after s_rise", settled_log(s_rise="1.3e-11ps"), SpiceError),
    ("a failed d_rise", settled_log(d_rise="failed"), SpiceError),
    ("the far end 0.05 V short of the rail", settled_log(v_settle0="1.55"), rlc.RlcError),
    ("a negative d_rise", settled_log(d_rise="-1e-12"), rlc.RlcError), ("nothing", "", rlc.RlcError)])
def test_garbled_or_missing_measure_fails(monkeypatch, what, log, error):
    print(f"a log with {what} fails with {error.__name__}")
    monkeypatch.setattr(rlc.spice, "run", lambda *args, **kwargs: log)
    with pytest.raises(error):
        rlc.run_line(LINE, 1e-3, 20e-12, 10.0, 5e-15, CORNER, 4, "garbled")


@pytest.mark.parametrize("log", ["t_src_rise = 1e-10\nt_src_fall = 5e-10\nt_far_fall = 5.1e-10\n"
                                 "level_high = 1.6\nlevel_low = 0\n",
                                 "t_src_rise = 1e-10\nt_far_rise = 1.1e-10\nt_src_fall = 5e-10\nt_far_fall = 5.1e-10\n"
                                 "level_high = 1.2\nlevel_low = 0\n"])
def test_second_writer_refuses_a_short_log(monkeypatch, log):
    print("the second writer refuses a log without the far end's rising crossing, or with the far end not settled")
    monkeypatch.setattr(line_reference.spice, "run", lambda *args, **kwargs: log)
    with pytest.raises(line_reference.LineReferenceError):
        line_reference.far_delays(LINE, 1e-3, 20e-12, 10.0, 5e-15, CORNER, 8, "short")


# Real run

def test_rc_run_against_elmore():
    print("1 mm of 10 um met4 behind 1 kOhm into 10 fF at ss_100C_1v60, a 10 ps ramp, no inductance, in ngspice")
    line = replace(line_of("met4", 10.0, CORNER), inductance=0.0)
    source, load, length = 1000.0, 10e-15, 1e-3
    wire_ohm, wire_f = line.resistance * length, line.capacitance * length
    elmore = source * (wire_f + load) + wire_ohm * (wire_f / 2 + load)
    found = rlc.run_line(line, length, 10e-12, source, load, CORNER, 20, "elmore_check")

    # The source sets nearly all of the Elmore delay, so the far end follows one pole: 0.69 and 1.39 time constants
    # to its 50% point and across 20-80% for a step, and a ramp a tenth of the time constant moves either by under 1%
    for what, measured, estimate in (("delay", found.delay_rise, math.log(2) * elmore),
                                     ("slew", found.slew_rise, math.log(4) * elmore)):
        error = 100 * (measured - estimate) / estimate
        print(f"  {what}: ngspice {measured * 1e12:.3f} ps, hand {estimate * 1e12:.3f} ps, {error:+.2f}% (bound 5%)")
        assert abs(error) <= 5
    assert math.isclose(found.delay_fall, found.delay_rise, rel_tol=1e-3)


# Classification

@pytest.mark.parametrize("name", sorted(CORNERS))
def test_four_cases_about_the_bounds(name):
    corner = CORNERS[name]
    line = line_of(bench.LAYER, bench.WIDTH_UM, corner)
    found, errors = bench.classification(line)
    print(f"{name}: " + ", ".join(f"{case} {length * 1e3:.4f} mm {'inside' if got else 'outside'}"
                                  for case, length, _, got in found))
    assert [got for *_, got in found] == [True, False, True, False]
    assert errors == 0

    # Check that each case lies 2% from its bound
    lower, upper = (length / factor for length, factor in ((found[0][1], 1.02), (found[2][1], 0.98)))
    assert close(found[1][1], 0.98 * lower) and close(found[3][1], 1.02 * upper)
    assert not flagged(lower * 0.999, bench.RAMP_S, line) and flagged(upper * 0.999, bench.RAMP_S, line)


def test_doubled_inductance_is_past_the_second_writer_bound():
    print("the bench's line at ss_100C_1v60 with L doubled in the first writer alone: the second writer's check, "
          "judged as the bench judges it, must exceed 5%")
    line = line_of(bench.LAYER, bench.WIDTH_UM, CORNER)
    length = dict((name, length) for name, length, _ in bench.cases(line))[bench.RUN_CASE]
    common = (length, bench.RAMP_S, bench.SOURCE_OHM, bench.LOAD_F, CORNER)
    doubled = rlc.run_line(replace(line, inductance=2 * line.inductance), *common, bench.PI_SECTIONS, "doubled_l")
    second = line_reference.far_delays(line, *common, bench.T_SECTIONS, "doubled_l")
    judged = bench.judged_pct(doubled.delay_rise, second["rise"])
    print(f"  first writer with 2L {doubled.delay_rise * 1e12:.3f} ps, second writer {second['rise'] * 1e12:.3f} ps, "
          f"judged {judged:.2f}%")
    assert judged > 5


# Bench exits

def test_bench_fails_on_a_failed_run(monkeypatch, capsys):
    print("the inductance bench exits 1 and names the failure when ngspice fails, and when no corner is given")

    def failed(*args, **kwargs):
        raise SpiceError("ngspice log line 12: timestep too small")

    monkeypatch.setattr(rlc.spice, "run", failed)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert bench.main(["--corner", "ss_100C_1v60"]) == 1
    assert "inductance bench failed: SpiceError" in capsys.readouterr().out
    assert bench.main([]) == 1
    assert "no corner" in capsys.readouterr().out
