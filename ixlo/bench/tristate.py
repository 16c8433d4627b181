"""Tristate bench."""

import argparse
import math
import sys

from ixlo import spice
from ixlo.bench.common import SPLIT_NS, BenchError, bench_corner, setup
from ixlo.cells.characterize import DISABLE_FRACTION
from ixlo.cells.pull import disable_pull_ohms
from ixlo.cells.drivers import driver, evaluate
from ixlo.cells.liberty_reader import LibertyReadError, read_liberty
from ixlo.cells.table import committed_liberty
from ixlo.delay import direct

CELL = "ebufn_2"
AC_FREQUENCY = 1e6
AC_BIASES = 9


def liberty_figures(cell, corner, library_folder=None):
    """The output's capacitance and the three_state_disable tables of the cell in the committed Liberty."""
    path = committed_liberty(corner, library_folder)
    data = driver(cell)
    pin_name, _ = data.three_state[0]
    library = read_liberty(path)
    pin = library.one("cell", data.full_name).one("pin", pin_name)
    disable = [group for group in pin.find("timing") if group.simple.get("timing_type") == "three_state_disable"]
    if len(disable) != 1:
        raise BenchError(f"{path}: {data.full_name} pin {pin_name} has {len(disable)} three_state_disable groups")
    tables = {edge: disable[0].one(f"cell_{edge}").table() for edge in ("rise", "fall")}
    return pin.number("capacitance"), disable[0].simple["related_pin"], tables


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
