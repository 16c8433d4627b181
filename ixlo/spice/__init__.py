"""SPICE runs."""

from ixlo.spice.errors import SpiceError
from ixlo.spice.measure import measures
from ixlo.spice.netlist import subckt_ports
from ixlo.spice.runner import model_lines, ngspice_version, render, run

__all__ = ["SpiceError", "measures", "model_lines", "ngspice_version", "render", "run", "subckt_ports"]
