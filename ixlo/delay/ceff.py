"""Effective capacitance and net delay."""

import math
from dataclasses import dataclass, field

from ixlo.cells.table import lookup
from ixlo.corners import corner
from ixlo.delay import csm
from ixlo.delay.edges import Thresholds, check_edge
from ixlo.reduce import prima
from ixlo.reduce.pi import Pi, lumped_ladder, pi_model

MAX_ITERATIONS = 30
TOLERANCE = 1e-3

# Half-width of the secant that gives the driver resistance, as a share of Ceff. A secant keeps the resistance, and so
# the method's ratio, continuous where Ceff crosses a grid line of the table.
SECANT = 0.1
PF_PER_F = 1e12
KOHM_PER_OHM = 1e-3
OHM_PER_KOHM = 1e3

# Lumped load that ties the model to the driver's table: the net's total capacitance or its Ceff
ANCHORS = ("total", "ceff")
ANCHOR = "total"

TABLES = {
    "rise": ("cell_rise", "rise_transition"),
    "fall": ("cell_fall", "fall_transition"),
}


class DelayError(ValueError):
    """A net whose delay cannot be found from its driver's tables."""


@dataclass(frozen=True)
class Edge:
    """Threshold crossings of one waveform, in ns after the input's threshold crossing."""

    mid: float
    early: float
    late: float

    def slew(self, thresholds):
        """Threshold-to-threshold time in the library's convention (divided by the slew derate)."""
        return (self.late - self.early) / thresholds.derate


@dataclass
class NetResult:
    """Delay and slew of one net through one driver arc; None throughout when Ceff did not converge."""

    cell: str
    corner: str
    arc: str
    output_edge: str
    input_edge: str
    input_slew_ns: float
    pi: Pi
    iterations: int = 0
    converged: bool = False
    ceff_pf: float | None = None
    table_delay_ns: float | None = None
    table_slew_ns: float | None = None
    rd_ohm: float | None = None
    driver_delay_ns: float | None = None
    driver_slew_ns: float | None = None
    far_end: dict | None = None
    anchor: str | None = None
    anchor_pf: float | None = None
    shift_ns: float | None = None
    scale: float | None = None
    unanchored: dict = field(default_factory=dict)
    steps: int = 0

    @property
    def ratio(self):
        """Pi resistance over the driver resistance of the table at Ceff."""
        return self.pi.r / self.rd_ohm


def input_edge(output_rises, output_edge):
    """Input edge that causes the output edge, for an arc whose output rises with its input or falls with it."""
    return output_edge if output_rises else ("fall" if output_edge == "rise" else "rise")


def ceff_from_ramp(c1_pf, r_kohm, c2_pf, ramp_ns, level, vdd):
    """Ceff (pF) from the charge a 0-to-Vdd ramp of ramp_ns delivers into the pi up to the level crossing."""
    crossing = level * ramp_ns
    near = c1_pf * level * vdd

    # Charge C2 through R with the RC ramp response
    time_constant = r_kohm * c2_pf
    if time_constant == 0:
        far = c2_pf * level * vdd
    else:
        x = crossing / time_constant
        far = c2_pf * vdd / ramp_ns * (crossing + time_constant * math.expm1(-x))
    return (near + far) / (level * vdd)


def secant_slope(arc, name, input_slew_ns, load_pf, where):
    """Slope of a table with load (ns/pF) over +-10% of the load, one-sided at the ends of the table."""
    index = arc["index_2"]
    low, high = max(load_pf * (1 - SECANT), index[0]), min(load_pf * (1 + SECANT), index[-1])
    if not high > low:
        raise DelayError(f"{where} {name}: no secant around {load_pf:.6g} pF inside the table")
    values = [lookup(arc["index_1"], index, arc[name], input_slew_ns, load, name=f"{where} {name}") for load in (low, high)]
    return (values[1] - values[0]) / (high - low)


def settled(previous, current):
    """True when Ceff moved by less than the relative tolerance."""
    return abs(current - previous) < TOLERANCE * abs(previous)


def far_slew(model_far_ns, model_driver_ns, scale, where):
    """Far-end slew with the driver's share anchored and the wire's share as the model gives it.

    The driver's and the wire's shares add in quadrature, as they do for a ramp through an RC tree, so a short net
    takes the driver's anchored slew and a long resistive net keeps nearly the model's own far-end slew.
    """
    square = model_far_ns**2 + (scale**2 - 1) * model_driver_ns**2
    if not square > 0:
        raise DelayError(f"{where}: far-end slew {model_far_ns:.6g} ns against a driver slew of {model_driver_ns:.6g} ns "
                         f"scaled by {scale:.6g} leaves no wire share")
    return math.sqrt(square)


def input_ramp(header, edge):
    """0-100% time (ns) per ns of input transition, and the share of that time at which the input crosses its threshold."""
    lower = header[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = header[f"slew_upper_threshold_pct_{edge}"] / 100
    level = header[f"input_threshold_pct_{edge}"] / 100
    return 1 / (upper - lower), level if edge == "rise" else 1 - level


def model_edges(stages, load, input_rises, ramp_ns, input_crossing_ns, outputs, thresholds):
    """Edges of each output of a load model driven by the stages, and the step count."""
    vdd = stages.vdd
    fractions = (thresholds.mid, thresholds.early, thresholds.late)
    volts = [vdd * (fraction if thresholds.edge == "rise" else 1 - fraction) for fraction in fractions]
    times, steps = csm.simulate(stages, load, input_rises, ramp_ns, {output: volts for output in outputs})
    return {output: Edge(*(time - input_crossing_ns for time in times[output])) for output in outputs}, steps


def analyze(ladder, char, stages, arc_index, output_edge, input_slew_ns, header, anchor=ANCHOR):
    """Ceff, and driver and far-end delay and slew of a net from the current-source driver anchored to the table."""
    check_edge(output_edge)
    if anchor not in ANCHORS:
        raise DelayError(f"anchor {anchor!r} must be one of {', '.join(ANCHORS)}")
    arc = char["arcs"][arc_index]
    label = f"{arc['related_pin']}->{arc['pin']}" + (f" when {arc['when']}" if arc.get("when") else "")
    where = f"{char['cell']} {char['corner']} {label}"
    thresholds = Thresholds.from_header(header, output_edge)
    vdd = corner(char["corner"]).vdd
    pi = pi_model(ladder)
    delay_table, slew_table = TABLES[output_edge]
    c1, c2 = pi.c1 * PF_PER_F, pi.c2 * PF_PER_F
    r = pi.r * KOHM_PER_OHM

    def table(name, load):
        value = lookup(arc["index_1"], arc["index_2"], arc[name], input_slew_ns, load, name=f"{where} {name}")
        if name == slew_table and not value > 0:
            raise DelayError(f"{where} {name}: transition {value!r} ns at {load:.6g} pF is not positive")
        return value

    edge_in = input_edge(stages.output_rises, output_edge)
    result = NetResult(cell=char["cell"], corner=char["corner"], arc=label, output_edge=output_edge, input_edge=edge_in,
                       input_slew_ns=input_slew_ns, pi=pi)

    # Iterate Ceff on the driver's transition table
    ceff = c1 + c2
    for iteration in range(1, MAX_ITERATIONS + 1):
        ramp = thresholds.ramp_time(table(slew_table, ceff))
        updated = ceff_from_ramp(c1, r, c2, ramp, thresholds.mid, vdd)
        result.iterations = iteration
        done = settled(ceff, updated)
        ceff = updated
        if done:
            break
    else:
        return result
    result.ceff_pf = ceff
    result.table_delay_ns = table(delay_table, ceff)
    result.table_slew_ns = table(slew_table, ceff)
    result.rd_ohm = secant_slope(arc, delay_table, input_slew_ns, ceff, where) * OHM_PER_KOHM
    if not result.rd_ohm > 0:
        raise DelayError(f"{where} {delay_table}: delay does not grow with load around {ceff:.6g} pF")

    # Drive the net and the lumped anchor load with the same stages
    per_slew, share = input_ramp(header, edge_in)
    ramp_ns = input_slew_ns * per_slew
    crossing = share * ramp_ns
    input_rises = edge_in == "rise"
    try:
        net = prima.reduce(ladder, outputs={"driver": 0} | dict(ladder.sinks), node_pf=stages.output_pf)
        edges, steps = model_edges(stages, net, input_rises, ramp_ns, crossing, ["driver", *ladder.sinks], thresholds)
        anchor_pf = sum(ladder.grounded) * PF_PER_F if anchor == "total" else ceff
        lumped = prima.reduce(lumped_ladder(anchor_pf / PF_PER_F, "anchor"), outputs={"driver": 0}, node_pf=stages.output_pf)
        anchored, anchor_steps = model_edges(stages, lumped, input_rises, ramp_ns, crossing, ["driver"], thresholds)
    except (csm.IntegrationError, prima.ModelError) as error:
        raise DelayError(f"{where}, {ladder.name}: {error}") from None

    # Shift every delay and scale the driver slew to the table at the anchor load
    shift = table(delay_table, anchor_pf) - anchored["driver"].mid
    scale = table(slew_table, anchor_pf) / anchored["driver"].slew(thresholds)
    pin = edges["driver"]
    driver_slew = pin.slew(thresholds)
    result.converged = True
    result.anchor, result.anchor_pf, result.shift_ns, result.scale = anchor, anchor_pf, shift, scale
    result.driver_delay_ns = pin.mid + shift
    result.driver_slew_ns = driver_slew * scale
    result.far_end = {sink: (edges[sink].mid + shift, far_slew(edges[sink].slew(thresholds), driver_slew, scale, where))
                      for sink in ladder.sinks}
    result.unanchored = {output: (edge.mid, edge.slew(thresholds)) for output, edge in edges.items()}
    result.steps = steps + anchor_steps
    return result
