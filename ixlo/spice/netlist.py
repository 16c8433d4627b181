"""Subcircuit ports and instances."""

from pathlib import Path

from ixlo.spice.cache import loaded_files
from ixlo.spice.errors import SpiceError


def supply_nodes(power):
    """Deck nodes of the supply and well ports of a sky130_fd_sc_hd cell, the power rail under the deck's own name."""
    return {"VPWR": power, "VPB": power, "VGND": "0", "VNB": "0"}


def instance_card(name, subckt, ports, nodes, power, error=SpiceError, where=None):
    """An X card of the subcircuit with the ports of its .subckt order connected by name.

    nodes maps every signal port to its deck node, and the supply ports go to power and ground. A port without a node,
    or a node for a port that the subcircuit lacks, raises error with where (the subcircuit by default) at the head
    of its message.
    """
    connected = supply_nodes(power) | nodes
    where = where or subckt

    # Check both directions of the mapping
    unmapped = [port for port in ports if port not in connected]
    if unmapped:
        several = len(unmapped) > 1
        raise error(f"{where}: port{'s' if several else ''} {', '.join(unmapped)} of {subckt} "
                    f"{'have' if several else 'has'} no connection")
    unknown = sorted(set(connected) - set(ports))
    if unknown:
        raise error(f"{where}: .subckt {subckt} lacks ports {', '.join(unknown)}")

    return f"X{name} {' '.join(connected[port] for port in ports)} {subckt}"


def subckt_ports(netlist_path, cell):
    """The port order of the cell's `.subckt` line, continuation lines included; included files are searched too."""
    path = Path(netlist_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read netlist: {error}") from None

    # Search the netlist, then every file it includes, since a wrapper may hold only includes
    for source in [path] + loaded_files(text, path.parent):
        ports = _ports_in(source, source.read_text().splitlines(), cell)
        if ports:
            return ports
    raise SpiceError(f"{path}: no .subckt line for {cell}")


def _ports_in(path, lines, cell):
    """The ports of the cell's `.subckt` line in one file, or None where the file has none."""
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue

        # Join the "+" continuation lines
        ports = words[2:]
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            ports += following[1:].split()

        ports = [port for port in ports if "=" not in port]
        if not ports:
            raise SpiceError(f"{path}, line {index + 1}: .subckt {cell} has no ports")
        return ports
    return None
