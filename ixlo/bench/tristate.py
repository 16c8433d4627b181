"""Tristate bench."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

from ixlo import spice
from ixlo.bench.common import SPLIT_NS, BenchError, bench_corner, setup
from ixlo.cells.characterize import DISABLE_FRACTION, SETTLE_FRACTION
from ixlo.cells.pull import disable_pull_ohms
from ixlo.cells.drivers import driver, evaluate
from ixlo.cells.liberty_reader import LibertyReadError, read_liberty
from ixlo.cells.table import committed_liberty, withheld_liberty
from ixlo.delay import direct

CELL = "ebufn_2"
AC_FREQUENCY = 1e6
AC_BIASES = 9

# Enable runs: how long the output is held at the opposite rail with the driver off before it is enabled (ns), or
# None for the settled state of a driver that has been off for good
ENABLE_HISTORIES = ((0.5, "hold0.5ns", "a 0.5 ns disable"), (2000.0, "hold2us", "a 2 us disable"),
                    (None, "settled", "the settled state"))
ENABLE_QUANTITIES = (("delay", "cell_{edge}"), ("transition", "{edge}_transition"))
ENABLE_BOUND_PCT = 5.0
OFF_AT_NS = 1.0
SWITCH_NS = 0.05
FLOAT_NS = 0.1
HOLD_SIEMENS = 1e-3
SETTLE_TRANSITIONS = 8.0
SETTLE_LEAST_NS = 1.0
FINE_NS = 0.001
STOP_MARGIN_NS = 0.05
MAX_STEP_NS = 0.1
ENABLE_PROCESSES = 4


def three_state_group(path, cell, timing_type):
    """The three-state output pin of the cell in a Liberty file, and its one timing group of the timing type."""
    data = driver(cell)
    pin_name, _ = data.three_state[0]
    pin = read_liberty(path).one("cell", data.full_name).one("pin", pin_name)
    groups = [group for group in pin.find("timing") if group.simple.get("timing_type") == timing_type]
    if len(groups) != 1:
        raise BenchError(f"{path}: {data.full_name} pin {pin_name} has {len(groups)} {timing_type} groups")
    return pin, groups[0]


def liberty_figures(cell, corner, library_folder=None):
    """The output's capacitance and the three_state_disable tables of the cell in the committed Liberty."""
    pin, disable = three_state_group(committed_liberty(corner, library_folder), cell, "three_state_disable")
    tables = {edge: disable.one(f"cell_{edge}").table() for edge in ("rise", "fall")}
    return pin.number("capacitance"), disable.simple["related_pin"], tables


def enable_tables(cell, corner, library_folder=None):
    """The enable pin and the four timing tables of the cell's three_state_enable group, which the committed Liberty
    withholds, from lib/withheld."""
    _, enable = three_state_group(withheld_liberty(corner, library_folder), cell, "three_state_enable")
    tables = {}
    for edge in ("rise", "fall"):
        for _, table in ENABLE_QUANTITIES:
            name = table.format(edge=edge)
            tables[name] = enable.one(name).table()
    return enable.simple["related_pin"], tables


def dut_card(data, netlist, nodes):
    """The X card of the cell with its ports connected by name."""
    ports = spice.subckt_ports(netlist, data.full_name)
    return spice.instance_card("dut", data.full_name, ports, nodes, "vpwr", BenchError, netlist)


def off_states(data, pin):
    """Every input state that turns the output off."""
    enable = dict(data.three_state)[pin]
    return [levels for _, levels in data.input_states() if evaluate(enable, levels)]


def ac_capacitance(data, run, pin):
    """Mean small-signal capacitance (pF) of the output, off, over biases from rail to rail and every off state.

    The mean over biases equally spaced from 0 to VDD is the trapezoidal rule for the charge over the swing, so it is
    the same quantity as the characterised capacitance, reached by another analysis.
    """
    vdd = run.corner.vdd
    states = off_states(data, pin)
    biases = [vdd * k / (AC_BIASES - 1) for k in range(AC_BIASES)]
    steps = []
    for s, levels in enumerate(states):
        steps += [f"alter v{name.lower()} dc={levels[name] * vdd:g}" for name in data.inputs]
        for b, bias in enumerate(biases):
            steps += [f"alter vpin dc={bias:.6g}", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                      f"let c{s}_{b} = abs(imag(i(vpin))) / (2 * pi * {AC_FREQUENCY:g})", f"print c{s}_{b}"]
    inputs = [f"V{name.lower()} {name.lower()} 0 dc {states[0][name] * vdd:g}" for name in data.inputs]
    nodes = {name: name.lower() for name in data.inputs} | {pin: pin.lower()}
    deck = spice.render("tristate_ac", cell=data.full_name, pin=pin, corner=run.corner.name, header=run.header,
                        netlist=run.netlist, vdd=f"{vdd:g}", inputs="\n".join(inputs),
                        instance=dut_card(data, run.netlist, nodes), pin_node=pin.lower(), steps="\n".join(steps))
    values = spice.measures(spice.run(deck, f"{run.name}_ac", netlists=[run.netlist], use_cache=run.cache))
    per_state = []
    for s in range(len(states)):
        found = [values[f"c{s}_{b}"] for b in range(AC_BIASES)]
        per_state.append((sum(found) - (found[0] + found[-1]) / 2) / (AC_BIASES - 1) * 1e12)
    return sum(per_state) / len(per_state), per_state


def disable_delay(data, run, pin, related_pin, edge, slew, load):
    """Delay (ns) of one three_state_disable point from a direct run: enable pin 50% to a tenth of the swing."""
    vdd = run.corner.vdd
    level = direct.levels(run.corner)
    full = slew / (level["high_rise"] - level["low_rise"])
    driven = 1 if edge == "fall" else 0
    side = [name for name in data.inputs if name != related_pin]
    inputs = [f"V{name.lower()} {name.lower()} 0 dc {driven * vdd:g}" for name in side]
    start = 0.1
    pull_ohms = disable_pull_ohms(data.name)
    stop = start + full + max(8 * full, 10 * pull_ohms * load * 1e-3, 2.0)
    nodes = {name: name.lower() for name in data.inputs} | {pin: pin.lower()}
    deck = spice.render(
        "tristate_disable", cell=data.full_name, related_pin=related_pin, pin=pin, corner=run.corner.name, edge=edge,
        header=run.header, netlist=run.netlist, vdd=f"{vdd:g}", inputs="\n".join(inputs),
        related_node=related_pin.lower(), start=f"{start:g}n", end=f"{start + full:.9g}n",
        instance=dut_card(data, run.netlist, nodes), pin_node=pin.lower(), load=f"{load:.9g}p",
        pull_node="0" if driven else "vpwr", pull_ohms=f"{pull_ohms:g}",
        offset=f"{(-1 if driven else 1) * DISABLE_FRACTION * vdd:.9g}",
        trigger=f"{level['input_rise'] * vdd:.9g}", step=f"{min(full / 100, 0.002):.6g}n", stop=f"{stop:.6g}n")
    values = spice.measures(spice.run(deck, f"{run.name}_disable_{edge}", netlists=[run.netlist], use_cache=run.cache))
    return values["delay"] * 1e9, values["level"]


def judged_pct(found, reference):
    """Error in percent of the reference, or of 40 ps for a shorter reference, so that 5% is 2 ps there."""
    return 100 * abs(found - reference) / max(abs(reference), SPLIT_NS)


def enable_timeline(hold_ns, ramp_ns, transition_ns):
    """Times (ns) of one enable run: the enable pin's and the hold's PWL points, the start of the enabling ramp, the
    time at which the output must have settled and the stop time. A run with hold_ns starts enabled, turns the driver
    off, holds the output at the opposite rail for hold_ns and lets it float FLOAT_NS before the ramp; the settled run
    starts off and held, from its operating point. The output must have settled STOP_MARGIN_NS before the stop."""
    off_end = OFF_AT_NS + SWITCH_NS
    if hold_ns is None:
        enable = [(0, 1)]
        hold = [(0, HOLD_SIEMENS), (off_end, HOLD_SIEMENS)]
    else:
        if not hold_ns > 0:
            raise BenchError(f"a hold of {hold_ns:g} ns is not a disable")
        enable = [(0, 0), (OFF_AT_NS, 0), (off_end, 1)]
        hold = [(0, 0), (off_end, 0), (off_end + SWITCH_NS, HOLD_SIEMENS),
                (off_end + SWITCH_NS + hold_ns, HOLD_SIEMENS)]
    release = hold[-1][0] + SWITCH_NS
    hold.append((release, 0))
    start = release + FLOAT_NS
    enable += [(start, 1), (start + ramp_ns, 0)]
    settled = start + ramp_ns + max(SETTLE_TRANSITIONS * transition_ns, SETTLE_LEAST_NS)
    return {"enable": enable, "hold": hold, "release": hold[-2][0], "start": start, "settled": settled,
            "stop": settled + STOP_MARGIN_NS}


def enable_run(data, run, pin, related_pin, edge, slew, load, history, transition_ns):
    """Delay and transition (ns) of one enable edge of Z after one history, from a deck of the bench's own, and the
    output's level (V) when the enabling ramp begins."""
    hold_ns, key, _ = history
    vdd = run.corner.vdd
    level = direct.levels(run.corner)
    if not evaluate(dict(data.three_state)[pin], {name: 1 if name == related_pin else 0 for name in data.inputs}):
        raise BenchError(f"{data.name}: {related_pin} high does not turn {pin} off")
    ramp_ns = slew / (level["high_fall"] - level["low_fall"])
    times = enable_timeline(hold_ns, ramp_ns, transition_ns)
    driven = 1 if edge == "rise" else 0
    opposite = 0.0 if driven else vdd
    side = [name for name in data.inputs if name != related_pin]
    inputs = [f"V{name.lower()} {name.lower()} 0 dc {driven * vdd:g}" for name in side]
    if edge == "rise":
        target, first, second = level["delay_rise"], level["low_rise"], level["high_rise"]
    else:
        target, first, second = level["delay_fall"], level["high_fall"], level["low_fall"]

    # Marks from the release of the hold, while the output floats, to the stop, four breakpoints a period
    mark_start = times["release"]
    period = 4 * FINE_NS
    count = math.ceil((times["stop"] - mark_start) / period)
    nodes = {name: name.lower() for name in data.inputs} | {pin: pin.lower()}
    deck = spice.render(
        "tristate_enable", cell=data.full_name, related_pin=related_pin, pin=pin, corner=run.corner.name, edge=edge,
        history=history[2], header=run.header, netlist=run.netlist, vdd=f"{vdd:g}", inputs="\n".join(inputs),
        related_node=related_pin.lower(),
        enable_points=" ".join(f"{time:.9g}n {value * vdd:g}" for time, value in times["enable"]),
        instance=dut_card(data, run.netlist, nodes), pin_node=pin.lower(), load=f"{load:.9g}p",
        hold_points=" ".join(f"{time:.9g}n {value:g}" for time, value in times["hold"]), opposite=f"{opposite:g}",
        release=f"{times['release']:.9g}n", mark_start=f"{mark_start:.9g}n", fine=f"{FINE_NS:g}n",
        mark_period=f"{period:g}n", mark_count=count,
        settled=f"{times['settled']:.9g}n", stop=f"{times['stop']:.9g}n", max_step=f"{MAX_STEP_NS:g}n",
        edge_start=f"{times['start']:.9g}n",
        trigger=f"{level['input_fall'] * vdd:.9g}", target=f"{target * vdd:.9g}", first_level=f"{first * vdd:.9g}",
        second_level=f"{second * vdd:.9g}")
    name = f"{run.name}_enable_{edge}_{slew:g}ns_{key}"
    values = spice.measures(spice.run(deck, name, netlists=[run.netlist], use_cache=run.cache), source=name)

    # Refuse a run whose hold did not bring the output to the opposite rail, or whose output did not reach its own.
    # The output may leave the rail while it floats, because the inner node charges it, and that is left as it is.
    where = f"enable {edge} at {slew:g} ns and {load * 1000:.3f} fF after {history[2]}"
    if abs(values["held"] - opposite) > SETTLE_FRACTION * vdd:
        raise BenchError(f"{where}: the hold left {pin} at {values['held']:.4g} V, not within 1% of {opposite:g} V")
    if abs(values["settled"] - driven * vdd) > SETTLE_FRACTION * vdd:
        raise BenchError(f"{where}: {pin} ended at {values['settled']:.4g} V, not within 1% of {driven * vdd:g} V")
    return values["delay"] * 1e9, values["transition"] * 1e9, values["preset"]


def enable_points(tables):
    """(edge, slew, load, the table's delay and transition) at the lightest load and both ends of the input axis."""
    points = []
    for edge in ("rise", "fall"):
        index_1, index_2, delays = tables[f"cell_{edge}"]
        transitions = tables[f"{edge}_transition"][2]
        for i in (0, len(index_1) - 1):
            points.append((edge, index_1[i], index_2[0], delays[i][0], transitions[i][0]))
    return points


def single_value_range(runs_ns):
    """The values (ns) that lie within 5% or 2 ps of every run, as (least, greatest); least > greatest where none
    does."""
    least = max(run - ENABLE_BOUND_PCT / 100 * max(abs(run), SPLIT_NS) for run in runs_ns)
    greatest = min(run + ENABLE_BOUND_PCT / 100 * max(abs(run), SPLIT_NS) for run in runs_ns)
    return least, greatest


def enable_figures(cases):
    """The worst judged error of each edge and quantity over its points and histories."""
    figures = {}
    for case in cases:
        name = f"enable_{case['edge']}_{case['quantity']}_pct"
        if name not in figures or case["judged_pct"] > figures[name]["judged_pct"]:
            figures[name] = case
    return figures


def enable_rows(data, run, pin, related_pin, tables):
    """Every enable case of the tables' lightest load against the bench's own runs after each history."""
    jobs = [(point, history) for point in enable_points(tables) for history in ENABLE_HISTORIES]
    with ThreadPoolExecutor(ENABLE_PROCESSES) as pool:
        found = list(pool.map(lambda job: enable_run(data, run, pin, related_pin, job[0][0], job[0][1], job[0][2],
                                                     job[1], job[0][4]), jobs))
    cases = []
    for ((edge, slew, load, delay, transition), history), (*runs, level) in zip(jobs, found):
        print(f"enable {edge} at {slew:g} ns and {load * 1000:.3f} fF after {history[2]}: Z at {level:.4f} V when the "
              "enabling ramp began")
        for (quantity, _), table, value in zip(ENABLE_QUANTITIES, (delay, transition), runs):
            if not math.isfinite(value) or value <= 0:
                raise BenchError(f"enable {edge} {quantity} at {slew:g} ns after {history[2]}: the run gave {value} ns")
            cases.append({"edge": edge, "quantity": quantity, "slew": slew, "load": load, "history": history[2],
                          "table": table, "run": value, "judged_pct": judged_pct(table, value)})
    return cases


def print_enable(cases):
    for case in cases:
        print(f"enable {case['edge']} {case['quantity']} at {case['slew']:g} ns and {case['load'] * 1000:.3f} fF after "
              f"{case['history']}: Liberty {case['table'] * 1000:.2f} ps, run {case['run'] * 1000:.2f} ps "
              f"({100 * (case['table'] - case['run']) / case['run']:+.2f}%)")

    # Show whether any one table value could hold every history of a point
    points = {}
    for case in cases:
        points.setdefault((case["edge"], case["quantity"], case["slew"], case["load"]), []).append(case["run"])
    for (edge, quantity, slew, load), runs in points.items():
        least, greatest = single_value_range(runs)
        verdict = (f"values from {least * 1000:.2f} to {greatest * 1000:.2f} ps lie within 5% or 2 ps of all"
                   if least <= greatest else "no single value lies within 5% or 2 ps of all")
        print(f"enable {edge} {quantity} at {slew:g} ns and {load * 1000:.3f} fF: runs {min(runs) * 1000:.2f} to "
              f"{max(runs) * 1000:.2f} ps; {verdict}")
    for name, case in enable_figures(cases).items():
        print(f"{name} = {case['judged_pct']:.4f}")
        print(f"  worst {name} at {case['slew']:g} ns and {case['load'] * 1000:.3f} fF after {case['history']}")


def three_state_bench(corner, library_folder=None):
    data = driver(CELL)
    run = setup(CELL, corner, "tristate")
    capacitance, related_pin, tables = liberty_figures(CELL, corner, library_folder)
    pin, _ = data.three_state[0]
    print(f"tristate bench: {CELL} at {run.corner.name}, netlist {run.netlist}")

    # Output capacitance with the driver off
    measured, per_state = ac_capacitance(data, run, pin)
    error = 100 * abs(capacitance - measured) / measured
    print(f"{pin} capacitance: Liberty {capacitance * 1000:.4f} fF, small-signal mean {measured * 1000:.4f} fF "
          f"(per off state {', '.join(f'{value * 1000:.4f}' for value in per_state)} fF)")
    print(f"z_capacitance_pct = {error:.4f}")

    # One disable point of each edge, in the middle of the table
    for edge in ("rise", "fall"):
        index_1, index_2, values = tables[edge]
        i, j = len(index_1) // 2, len(index_2) // 2
        found, level = disable_delay(data, run, pin, related_pin, edge, index_1[i], index_2[j])
        table = values[i][j]
        # A slow enable ramp can release the output before its own 50% crossing, so a delay may be negative
        if not math.isfinite(found):
            raise BenchError(f"disable {edge}: the direct run gave {found} ns")
        print(f"disable {edge} at {index_1[i]:g} ns and {index_2[j] * 1000:.3f} fF: Liberty {table * 1000:.3f} ps, "
              f"direct run {found * 1000:.3f} ps (held level {level:.4f} V)")
        print(f"disable_{edge}_pct = {judged_pct(table, found):.4f}")

    # Enable tables at the lightest load, at both ends of the input axis, after each history
    enable_pin, tables = enable_tables(CELL, corner, library_folder)
    print_enable(enable_rows(data, run, pin, enable_pin, tables))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ixlo tristate bench")
    parser.add_argument("--corner")
    args = parser.parse_args(argv)
    try:
        three_state_bench(bench_corner(args.corner))
    except (BenchError, LibertyReadError, spice.SpiceError, ValueError, KeyError) as problem:
        print(f"tristate bench failed: {type(problem).__name__}: {problem}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
