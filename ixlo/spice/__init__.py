"""SPICE runs."""

from ixlo.spice.errors import SpiceError
from ixlo.spice.measure import measures
from ixlo.spice.netlist import instance_card, subckt_ports
from ixlo.spice.runner import model_lines, ngspice_version, render, run

__all__ = ["SpiceError", "instance_card", "measures", "model_lines", "ngspice_version", "render", "run", "subckt_ports"]
