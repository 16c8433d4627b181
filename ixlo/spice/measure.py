"""Measure parser."""

import math
import re

from ixlo.spice.errors import SpiceError

NAME_VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]#]*)\s*=\s*(\S+)(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FAILED_MEASURE = re.compile(r"^\s*meas\S*\s.*\bfailed!\s*$", re.IGNORECASE)


def measures(log_text, source="ngspice log"):
    """Every `name = number` line of the log, as a dict of floats."""
    values = {}
    for number, line in enumerate(log_text.splitlines(), start=1):
        if FAILED_MEASURE.match(line):
            raise SpiceError(f"{source}, line {number}: failed measure: {line.strip()}")
        match = NAME_VALUE.match(line)
        if not match:
            continue
        name, text, rest = match.groups()

        # Skip ngspice's own memory statistics, such as "Stack = 0 bytes."
        if rest.strip() == "bytes.":
            continue
        if text.lower() == "failed":
            raise SpiceError(f"{source}, line {number}: failed measure {name}: {line.strip()}")
        if not NUMBER.match(text):
            raise SpiceError(f"{source}, line {number}: value of {name} is not a number: {line.strip()}")

        # Accept the meas trailer (targ=, trig=, from=, to=) and nothing else
        if rest.strip() and not re.match(r"^(\s+(targ|trig|from|to|at)\s*=\s*\S+)+\s*$", rest):
            raise SpiceError(f"{source}, line {number}: unexpected text after {name}: {line.strip()}")
        value = float(text)
        if not math.isfinite(value):
            raise SpiceError(f"{source}, line {number}: value of {name} is not finite: {line.strip()}")
        if name in values and values[name] != value:
            raise SpiceError(f"{source}, line {number}: {name} appears twice with different values")
        values[name] = value
    return values
