"""SPICE run errors."""


class SpiceError(RuntimeError):
    """An ngspice run that failed, or a log that holds no usable result."""
