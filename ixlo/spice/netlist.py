"""Subcircuit ports."""

from pathlib import Path

from ixlo.spice.errors import SpiceError


INCLUDE_DEPTH = 4


def subckt_ports(netlist_path, cell, depth=0):
    """The port order of the cell's `.subckt` line, continuation lines included; `.include` files are followed."""
    path = Path(netlist_path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read netlist: {error}") from None

    # Follow included files first, since a wrapper netlist may hold only includes
    for line in lines:
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".include" and depth < INCLUDE_DEPTH:
            included = Path(words[1].strip().strip("\"'"))
            included = included if included.is_absolute() else path.parent / included
            try:
                return subckt_ports(included, cell, depth + 1)
            except SpiceError:
                continue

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
    raise SpiceError(f"{path}: no .subckt line for {cell}")
