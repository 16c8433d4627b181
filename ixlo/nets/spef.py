"""SPEF writer."""

import importlib.metadata
import math
import os
import re
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ixlo.nets.ladder import Ladder
from ixlo.paths import ROOT

PICO = 1e12
NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_/\[\]\.]*\Z")
PIN_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class SpefError(ValueError):
    """A net that cannot be written as SPEF."""


@dataclass
class SpefNet:
    """One ladder between a driver and a sink.

    The driver and the sink are "instance:pin" for a cell pin or a bare name
    for a top-level port. drop_load, where set, overrides write_spef's flag.
    """

    ladder: Ladder
    driver: str
    sink: str
    drop_load: bool | None = None
    name: str | None = None


def write_spef(nets, corner, path, design="ixlo_nets", drop_load=False):
    """Write the nets as one IEEE 1481 SPEF file at the corner; return the path.

    With drop_load the ladder's far-end load is left out, because OpenSTA adds
    the sink pin's own capacitance from Liberty.
    """
    nets = [net if isinstance(net, SpefNet) else SpefNet(*net) for net in nets]
    if not nets:
        raise SpefError("write_spef needs at least one net")
    if not NAME_PATTERN.match(design):
        raise SpefError(f"design name {design!r} is not a SPEF identifier")

    # Check every net before writing
    names = {}
    pins = {}
    for net in nets:
        _check(net, corner, names, pins)

    # Map net, instance and port names to indices
    index = {}
    for net in nets:
        for name in [_net_name(net)] + [_owner(end) for end in (net.driver, net.sink)]:
            index.setdefault(name, len(index) + 1)
    ports = [(end, direction) for net in nets
             for end, direction in ((net.driver, "I"), (net.sink, "O")) if ":" not in end]

    lines = _header(design, corner)

    # Write the name map
    lines += ["*NAME_MAP", ""]
    lines += [f"*{number} {name}" for name, number in index.items()]
    lines.append("")

    # Write the ports
    if ports:
        lines += ["*PORTS", ""]
        lines += [f"*{index[port]} {direction}" for port, direction in ports]
        lines.append("")

    # Write one D_NET per net
    for net in nets:
        lines += _d_net(net, index, drop_load if net.drop_load is None else net.drop_load)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
    return path


def _check(net, corner, names, pins):
    ladder = net.ladder
    name = _net_name(net)
    where = f"net {name!r}"

    # Check names and connections
    if not NAME_PATTERN.match(name):
        raise SpefError(f"{where}: net name is not a SPEF identifier")
    if name in names:
        raise SpefError(f"{where}: net name used twice")
    names[name] = net
    for end in (net.driver, net.sink):
        owner, _, pin = end.rpartition(":")
        if ":" in end and not (NAME_PATTERN.match(owner) and PIN_PATTERN.match(pin)):
            raise SpefError(f"{where}: {end!r} is not an instance:pin name")
        if ":" not in end and not NAME_PATTERN.match(end):
            raise SpefError(f"{where}: {end!r} is not a port name")
        if end in pins:
            raise SpefError(f"{where}: {end!r} is already on net {pins[end]!r}")
        pins[end] = name

    # Check the ladder's corner
    if ladder.corner is not None and ladder.corner != corner.name:
        raise SpefError(f"{where}: ladder was built at {ladder.corner}, not at {corner.name}")

    # Check the ladder's shape
    count = len(ladder.nodes)
    if len(ladder.grounded) != count:
        raise SpefError(f"{where}: {len(ladder.grounded)} capacitances for {count} nodes")
    if len(ladder.sinks) != 1:
        raise SpefError(f"{where}: the ladder has {len(ladder.sinks)} sinks; a SPEF net here has exactly one")
    (sink,) = ladder.sinks.values()
    if not 0 < sink < count:
        raise SpefError(f"{where}: sink node {sink} is not a node after the driver")
    for a, b, ohm in ladder.resistors:
        if not (0 <= a < count and 0 <= b < count and a != b):
            raise SpefError(f"{where}: resistor between nodes {a} and {b} is outside the ladder")
        if not (math.isfinite(ohm) and ohm > 0):
            raise SpefError(f"{where}: resistor between nodes {a} and {b} has {ohm} ohm")
    for node, farad in enumerate(ladder.grounded):
        if not (math.isfinite(farad) and farad >= 0):
            raise SpefError(f"{where}: node {node} has capacitance {farad} F")


def _header(design, corner):
    stamp = time.gmtime(int(os.environ.get("SOURCE_DATE_EPOCH", time.time())))
    return [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{time.strftime("%a %b %d %H:%M:%S %Y", stamp)}"',
        '*VENDOR "Ixlo"',
        '*PROGRAM "Ixlo"',
        f'*VERSION "{_version()}"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"// Generated by Ixlo from route ladders at corner {corner.name}",
        "",
    ]


def _d_net(net, index, drop_load):
    ladder = net.ladder
    name = _net_name(net)
    (sink_name, sink), = ladder.sinks.items()

    # Take the load off the sink node
    grounded = list(ladder.grounded)
    if drop_load:
        if sink_name not in ladder.loads:
            raise SpefError(f"net {name!r}: the ladder records no load for sink {sink_name!r}, so none can be left out")
        grounded[sink] -= ladder.loads[sink_name]
        if grounded[sink] < 0:
            raise SpefError(f"net {name!r}: sink load exceeds the sink node's capacitance")

    # Name the nodes
    def node(k):
        if k == 0:
            return _reference(net.driver, index)
        if k == sink:
            return _reference(net.sink, index)
        return f"*{index[name]}:{k}"

    lines = [f"*D_NET *{index[name]} {sum(grounded) * PICO:.10g}", "", "*CONN"]
    lines.append(_connection(net.driver, "O", "I", index))
    lines.append(_connection(net.sink, "I", "O", index))
    lines += ["", "*CAP"]
    lines += [f"{k + 1} {node(k)} {farad * PICO:.10g}" for k, farad in enumerate(grounded)]
    lines += ["", "*RES"]
    lines += [f"{k + 1} {node(a)} {node(b)} {ohm:.10g}" for k, (a, b, ohm) in enumerate(ladder.resistors)]
    lines += ["*END", ""]
    return lines


def _connection(end, pin_direction, port_direction, index):
    if ":" in end:
        return f"*I {_reference(end, index)} {pin_direction}"
    return f"*P {_reference(end, index)} {port_direction}"


def _reference(end, index):
    owner, _, pin = end.rpartition(":")
    if ":" in end:
        return f"*{index[owner]}:{pin}"
    return f"*{index[end]}"


def _owner(end):
    return end.rpartition(":")[0] if ":" in end else end


def _net_name(net):
    return net.name or net.ladder.name


def _version():
    try:
        return importlib.metadata.version("ixlo")
    except importlib.metadata.PackageNotFoundError:
        with open(ROOT / "pyproject.toml", "rb") as handle:
            return tomllib.load(handle)["project"]["version"]
