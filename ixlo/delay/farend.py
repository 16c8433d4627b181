"""Driver pin and far end."""

from dataclasses import dataclass

from ixlo.reduce import prima
from ixlo.reduce.pi import pi_ladder

DRIVER = "driver"


@dataclass(frozen=True)
class Edge:
    """Threshold crossings of one waveform, in ns after the input's threshold crossing."""

    mid: float
    early: float
    late: float

    def slew(self, thresholds):
        """Threshold-to-threshold time in the library's convention (divided by the slew derate)."""
        return (self.late - self.early) / thresholds.derate


def crossings(model, output, thevenin, thresholds):
    times = [
        model.crossing(output, fraction, thevenin.start_ns, thevenin.ramp_ns)
        for fraction in (thresholds.mid, thresholds.early, thresholds.late)
    ]
    return Edge(*times)


def driver_edge(pi, thevenin, thresholds):
    """The source driving the pi model, seen at the driver pin."""
    model = prima.reduce(pi_ladder(pi), thevenin.rd_ohm, outputs={DRIVER: 0}, order=2)
    return crossings(model, DRIVER, thevenin, thresholds)


def sink_edges(ladder, thevenin, thresholds, order=prima.ORDER):
    """The source driving the PRIMA model of the whole ladder, seen at every sink."""
    model = prima.reduce(ladder, thevenin.rd_ohm, outputs=dict(ladder.sinks), order=order)
    return {sink: crossings(model, sink, thevenin, thresholds) for sink in ladder.sinks}, model.order


def far_end(ladder, pi, thevenin, thresholds, driver_delay_ns):
    """Driver pin edge and, per sink, (delay ns, slew ns) with the delay referred to the driver delay."""
    pin = driver_edge(pi, thevenin, thresholds)
    sinks, order = sink_edges(ladder, thevenin, thresholds)
    results = {
        sink: (driver_delay_ns + edge.mid - pin.mid, edge.slew(thresholds))
        for sink, edge in sinks.items()
    }
    return pin, results, order
