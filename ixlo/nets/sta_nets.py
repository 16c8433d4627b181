"""Route nets for OpenSTA."""

import math
import os
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from ixlo.cells.drivers import driver
from ixlo.nets.analysed import route_ladder
from ixlo.nets.routes import arc_of
from ixlo.nets.spef import SpefNet, write_spef
from ixlo.paths import BUILD, ROOT
from ixlo.sta import StaError, run_logged, sta_command

DESIGN = "ixlo_routes"
PICO = 1e12
SCRIPT = ROOT / "sta" / "net_caps.tcl"
MARKER = "ixlo sta net caps done"
NET_LINE = re.compile(r"ixlo net (\S+) pin_pf (\S+) wire_pf (\S+) total_pf (\S+)\Z")
PROGRESS_LINE = re.compile(r"ixlo sta (liberty read|linked \S+|spef read)\Z")


class StaNetsError(ValueError):
    """Routes and drivers that cannot be written as OpenSTA nets."""


class NetLoad(NamedTuple):
    """A net's capacitance as OpenSTA holds it, in pF: the Liberty pins on the net, the SPEF's wire, and their sum.
    The pins include the driver's own output pin where the Liberty gives it a capacitance (ebufn_2's three-state Z)."""

    pin_pf: float
    wire_pf: float
    total_pf: float


# Names of a route's copy for one driver. Suffixes, never prefixes, set the ports and the instance apart, because a
# route name such as far_a would otherwise meet the port of route a; no driver's name ends in _in, _far or _drv.

def input_port(name):
    return f"{name}_in"


def far_port(name):
    return f"{name}_far"


def instance_name(name):
    return f"{name}_drv"


class StaNet(NamedTuple):
    net: str
    route: str
    cell: str
    total_pf: float


@dataclass(frozen=True)
class StaNets:
    spef: Path
    verilog: Path
    nets: tuple[StaNet, ...]


def analyses(route, cell):
    """Whether the driver of that short name is analysed on the route."""
    return route.drivers is None or cell in route.drivers


def write_sta_nets(routes, cells, corner, folder, chosen=None):
    """Write folder/routes.spef and folder/routes.v, one driver instance per route and analysed cell, wired for the
    route's arc (the route's own, else the one chosen for the cell, else the cell's first).

    Each driver's output net runs to an output port, and the SPEF keeps the
    whole ladder with its far-end load. OpenSTA's total net capacitance is then
    the ladder's total plus any capacitance the Liberty gives the driver's
    output pin. Ixlo's Liberty gives none to inv_2 and buf_8, but the kit gives
    one to a three-state output such as ebufn_2's.
    """
    drivers = [driver(cell) for cell in cells]
    short_names = [data.name for data in drivers]
    if len(set(short_names)) != len(short_names):
        raise StaNetsError(f"a cell is listed twice in {', '.join(cells)}")

    # Pair every route with each driver that analyses it
    written, spef_nets, instances = [], [], []
    for route in routes:
        ladder = route_ladder(route, corner)
        for data in drivers:
            if not analyses(route, data.name):
                continue
            name = f"{route.name}__{data.name}"
            arc = arc_of(route, data.name, chosen)
            output = arc.pin
            spef_nets.append(SpefNet(ladder, f"{instance_name(name)}:{output}", far_port(name), drop_load=False,
                                     name=name))
            written.append(StaNet(name, route.name, data.name, sum(ladder.grounded) * PICO))
            instances.append(_instance(name, data, arc))

    # Refuse an empty set and clashing names
    if not written:
        raise StaNetsError(f"no route is analysed by any of the cells {', '.join(cells)}")
    seen = {}
    for net in written:
        for identifier in (net.net, input_port(net.net), far_port(net.net), instance_name(net.net)):
            if identifier in seen:
                raise StaNetsError(f"name {identifier!r} of route {net.route!r} and {net.cell} "
                                   f"is also used by route {seen[identifier].route!r} and {seen[identifier].cell}")
            seen[identifier] = net

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spef = write_spef(spef_nets, corner, folder / "routes.spef", design=DESIGN, drop_load=False)
    verilog = folder / "routes.v"
    verilog.write_text(_verilog([net.net for net in written], instances), encoding="ascii")
    return StaNets(spef=spef, verilog=verilog, nets=tuple(written))


def _instance(name, data, arc=None):
    arc = arc or data.arcs[0]
    where = f"{data.name} arc {arc.related_pin}->{arc.pin}"

    # Tie every side input to its level under the arc
    levels = dict(arc.side_inputs)
    missing = set(data.inputs) - set(levels) - {arc.related_pin}
    if missing:
        raise StaNetsError(f"{where}: inputs {', '.join(sorted(missing))} have no side level")
    for pin, level in levels.items():
        if level not in (0, 1):
            raise StaNetsError(f"{where}: side input {pin} has level {level!r}, not 0 or 1")
    pins = [f".{arc.related_pin}({input_port(name)})"]
    pins += [f".{pin}(1'b{levels[pin]})" for pin in data.inputs if pin != arc.related_pin]
    pins.append(f".{arc.pin}({name})")
    return f"  {data.full_name} {instance_name(name)} ({', '.join(pins)});"


def _verilog(names, instances):
    ports = [port for name in names for port in (input_port(name), far_port(name))]
    lines = ["// Generated by ixlo nets: each analysed driver on its own copy of a route, the far end at an output port",
             f"module {DESIGN} (", ",\n".join(f"  {port}" for port in ports), ");"]
    for name, instance in zip(names, instances):
        lines += ["", f"  input {input_port(name)};", f"  output {far_port(name)};", f"  wire {name};",
                  instance, f"  assign {far_port(name)} = {name};"]
    lines += ["", "endmodule"]
    return "\n".join(lines) + "\n"


def net_capacitances(liberty, nets, run_root=None):
    """{net: NetLoad} as OpenSTA holds it after read_spef, from sta/net_caps.tcl."""
    files = {"Liberty": Path(liberty).resolve(), "Verilog": nets.verilog.resolve(), "SPEF": nets.spef.resolve()}
    for kind, path in files.items():
        if not path.is_file():
            raise StaError(f"{kind} file {path} not found")
    if shutil.which("sta") is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    if not SCRIPT.is_file():
        raise StaError(f"{SCRIPT} not found")
    names = [net.net for net in nets.nets]

    # Pass the files and the net names through the environment
    environment = dict(os.environ)
    environment["IXLO_STA_LIBERTY"] = str(files["Liberty"])
    environment["IXLO_STA_VERILOG"] = str(files["Verilog"])
    environment["IXLO_STA_SPEF"] = str(files["SPEF"])
    environment["IXLO_STA_TOP"] = DESIGN
    environment["IXLO_STA_NETS"] = "\n".join(names)

    # Run in a folder of its own and keep the log there
    run_root = Path(run_root) if run_root is not None else BUILD / "runs" / "sta"
    run_root.mkdir(parents=True, exist_ok=True)
    run_folder = Path(tempfile.mkdtemp(prefix="net_caps-", dir=run_root))
    print(f"sta: reading {len(names)} net capacitances in {run_folder}")
    output, problems = run_logged(sta_command(SCRIPT), run_folder, environment, "sta.log", MARKER, "sta", StaError)
    if problems:
        raise StaError(f"OpenSTA net capacitances failed (log {run_folder / 'sta.log'}):\n  " + "\n  ".join(problems))
    return parse_net_capacitances(output, names, run_folder / "sta.log")


def parse_net_capacitances(output, names, source="OpenSTA output"):
    """{net: NetLoad} from the script's output; every named net exactly once and no other line."""
    asked = set(names)
    totals = {}
    for number, line in enumerate(output.splitlines(), 1):
        text = line.strip()
        if not text or text == MARKER or PROGRESS_LINE.match(text):
            continue
        match = NET_LINE.match(text)
        if not match:
            raise StaError(f"{source}:{number}: unparsed line {line!r}")
        net, *values = match.groups()
        try:
            pin, wire, total = (float(value) for value in values)
        except ValueError:
            raise StaError(f"{source}:{number}: capacitance is not a number in {line!r}") from None
        if not all(math.isfinite(value) and value >= 0 for value in (pin, wire, total)):
            raise StaError(f"{source}:{number}: capacitance out of range in {line!r}")
        if net not in asked:
            raise StaError(f"{source}:{number}: net {net!r} was not asked for")
        if net in totals:
            raise StaError(f"{source}:{number}: net {net!r} reported twice")
        totals[net] = NetLoad(pin, wire, total)

    missing = [name for name in names if name not in totals]
    if missing:
        raise StaError(f"{source}: no capacitance for {len(missing)} nets: {', '.join(missing)}")
    return totals
