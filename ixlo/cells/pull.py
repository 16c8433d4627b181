"""Disable pull of a three-state driver."""

import argparse
import sys

from ixlo.cells.drivers import driver as driver_named
from ixlo.corners import CORNERS, corner as corner_named
from ixlo.spice import SpiceError, instance_card, measures, model_lines, render, run, subckt_ports

# Candidate pulls, strongest first, and the share of the swing by which the driven level may give way
CANDIDATE_OHMS = (10e3, 20e3, 50e3, 100e3, 200e3, 500e3)
HOLD_FRACTION = 0.1


class PullError(RuntimeError):
    pass


def holds(levels, vdd, fraction=HOLD_FRACTION):
    """True where every held level lies within fraction of the swing of the rail that the driver holds.

    levels maps the driven rail (0 or 1) to the level held against the pull; a level exactly at the limit holds.
    """
    if not levels:
        raise PullError("no held level to judge")
    for rail, level in levels.items():
        if rail not in (0, 1):
            raise PullError(f"a driven rail is 0 or 1, not {rail!r}")
        if abs(level - rail * vdd) > fraction * vdd * (1 + 1e-12):
            return False
    return True


def strongest_holding(found, vdds, fraction=HOLD_FRACTION):
    """The lowest pull resistance at which the driver holds at every corner.

    found maps (corner, ohms) to {driven rail: held level} and vdds maps each corner to its supply; every candidate must
    be measured at every corner.
    """
    corners = sorted({corner for corner, _ in found})
    candidates = sorted({ohms for _, ohms in found})
    for ohms in candidates:
        missing = [corner for corner in corners if (corner, ohms) not in found]
        if missing:
            raise PullError(f"the pull of {ohms:g} Ohm was not measured at {', '.join(missing)}")
        if all(holds(found[corner, ohms], vdds[corner], fraction) for corner in corners):
            return ohms
    raise PullError(f"no candidate pull up to {candidates[-1]:g} Ohm is held within {fraction:.0%} of the swing")


def held_levels(cell, corner, candidates=CANDIDATE_OHMS, netlist=None):
    """{ohms: {driven rail: level}} of a three-state driver turned on, from one ngspice batch of operating points."""
    data = driver_named(cell)
    if not data.three_state:
        raise PullError(f"{data.name} has no three-state output")
    (pin, disabled), = data.three_state
    netlist = netlist or data.netlist
    data_pins = [name for name in data.inputs if name not in disabled]
    enable_pins = [name for name in data.inputs if name in disabled]
    if len(data_pins) != 1:
        raise PullError(f"{data.name}: expected one data input, found {data_pins}")

    # Hold the enable pins at the levels that turn the driver on
    try:
        on = {name: data.enabled_level(name, pin, {other: 0 for other in data.inputs}) for name in enable_pins}
    except ValueError as error:
        raise PullError(str(error)) from None
    nodes = {data_pins[0]: "data", pin: pin.lower()} | {name: "vpwr" if level else "0" for name, level in on.items()}
    card = instance_card("dut", data.full_name, subckt_ports(netlist, data.full_name), nodes, "vpwr", PullError, netlist)

    # Drive each rail against a pull to the other one
    steps = []
    for k, ohms in enumerate(candidates):
        for rail in (1, 0):
            steps += [f"alter vdata dc={rail * corner.vdd:g}", f"alter vrail dc={(1 - rail) * corner.vdd:g}",
                      f"alter rpull r={ohms:g}", "op", f"let held{k}_{rail} = v({pin.lower()})", f"print held{k}_{rail}"]
    deck = render("disable_pull", cell=data.full_name, corner=corner.name, pin=pin, models="\n".join(model_lines(corner)),
                  netlist=netlist, vdd=f"{corner.vdd:g}", instance=card,
                  pin_node=pin.lower(), steps="\n".join(steps))
    values = measures(run(deck, f"pull_{data.name}_{corner.name}", netlists=[netlist]))
    found = {}
    for k, ohms in enumerate(candidates):
        for rail in (1, 0):
            key = f"held{k}_{rail}"
            if key not in values:
                raise PullError(f"pull_{data.name}_{corner.name}: no value for {key}")
            found.setdefault(ohms, {})[rail] = values[key]
    return found


def disable_pull_ohms(cell, corners=tuple(CORNERS.values())):
    """The strongest candidate pull that the driver holds within HOLD_FRACTION of the swing at every corner, from its
    own operating points; the characteriser's disable stimulus and the tristate bench both take it."""
    found = {(corner.name, ohms): levels for corner in corners for ohms, levels in held_levels(cell, corner).items()}
    return strongest_holding(found, {corner.name: corner.vdd for corner in corners})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Held levels of a three-state driver against candidate pulls, and "
                                                 "the strongest pull that it holds within 10% of the swing at every "
                                                 "corner")
    parser.add_argument("--cell", default="ebufn_2")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    found, vdds = {}, {}
    for name in args.corners:
        corner = corner_named(name)
        vdds[name] = corner.vdd
        for ohms, levels in held_levels(args.cell, corner).items():
            found[name, ohms] = levels
            print(f"pull: {args.cell} at {name}, {ohms / 1e3:g} kOhm: held {levels[1]:.4f} V high and {levels[0]:.4f} V "
                  f"low ({'holds' if holds(levels, vdds[name]) else 'gives way'})", flush=True)
    print(f"pull: strongest held at every corner {strongest_holding(found, vdds) / 1e3:g} kOhm")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PullError, SpiceError, ValueError) as error:
        print(f"pull: {error}", file=sys.stderr)
        sys.exit(1)
