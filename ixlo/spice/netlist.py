"""Subcircuit ports."""

from pathlib import Path

from ixlo.spice.cache import loaded_files
from ixlo.spice.errors import SpiceError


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
