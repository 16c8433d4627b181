"""Driver characterisation."""

import argparse
import bisect
import decimal
import hashlib
import math
import os
import sys
import time
from dataclasses import dataclass, field, replace
from itertools import product

from ixlo.cells.drivers import driver as driver_named, evaluate
from ixlo.cells.pull import disable_pull_ohms
from ixlo.cells.table import merge_char_file
from ixlo import progress
from ixlo.corners import Corner, corner as corner_named
from ixlo.kit import KitError, cell_area, liberty_header
from ixlo.paths import BUILD, ROOT
from ixlo.pool import run_jobs
from ixlo.spice import SpiceError, instance_card, measures, model_lines, ngspice_version, render, run, subckt_ports

# Grid
SLEW_FIRST = 0.005
SLEW_LAST = 5.0
LOAD_FIRST = 0.0005
AXIS_POINTS = 8
AXIS_LIMIT = 15
MAX_CAPACITANCE_MARGIN = 3.5

# Significant digits of the Liberty's numbers; a load axis set by a route ends on this grid, past the route by a margin
# far above the rounding of a capacitance summed in another order
LIBERTY_DIGITS = 10
AXIS_END_MARGIN = 1e-9

# Refinement limits
RELATIVE_LIMIT = 0.025
ABSOLUTE_LIMIT = 0.001
DEFAULT_ROUTES = "nets/default.toml"

# Maximum capacitance search
SEARCH_LOADS = (0.01, 0.05)
SEARCH_TOLERANCE = 0.001
SEARCH_ROUNDS = 8

# Transient settings
SETTLE_FRACTION = 0.01
SETTLE_FACTOR = 8.0
STEP_DIVISOR = 50.0
EDGE_START = 0.02
EDGE_MARGIN = 0.02
OPTIONS = "reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16 noinit"

# Window estimate before any run of the cell: a slow 20 kOhm driver
PROBE_INTRINSIC = 0.5
PROBE_SLOPE = 30.0

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGES = ("rise", "fall")

# Three-state stimulus: the share of the swing that a disabled output must move to count as released. The pull that
# moves it is the strongest that the driver holds within a tenth of the swing when on (ixlo.cells.pull).
DISABLE_FRACTION = 0.1

# Enable stimulus: the driver is turned off by a fast edge and the output pulled to the opposite rail through a
# temporary conductance, so that the cell's inner nodes hold what a disable left them, as on a shared bus
OFF_EDGE_NS = 0.05
PULL_GAP_NS = 0.1
ENABLE_PULL_OHMS = 1e3
PULL_CELL_PF = 0.01
PULL_TIME_CONSTANTS = 8.0
PULL_LEAST_NS = 1.5


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    max_transition: float

    def ramp(self, slew, edge):
        """The 0-100% time of a straight ramp whose slew measure equals slew."""
        if edge == "rise":
            return slew / (self.upper_rise - self.lower_rise)
        return slew / (self.upper_fall - self.lower_fall)


@dataclass
class Estimate:
    """Output transition estimate, intrinsic plus slope times load, per input slew (ns, pF)."""

    slews: list = field(default_factory=list)
    intrinsic: list = field(default_factory=list)
    slope: list = field(default_factory=list)

    def transition(self, slew, load):
        if not self.slews:
            return PROBE_INTRINSIC + PROBE_SLOPE * load

        # Take the larger estimate of the two neighbouring slews
        position = bisect.bisect_left(self.slews, slew)
        neighbours = {min(position, len(self.slews) - 1), max(position - 1, 0)}
        return max(self.intrinsic[k] + self.slope[k] * load for k in neighbours)


@dataclass
class PointResult:
    delay: dict
    transition: dict
    energy: dict
    input_capacitance: dict


@dataclass
class Job:
    cell: str
    corner: Corner
    net_capacitance: float


def log(message):
    print(f"[characterize {time.strftime('%H:%M:%S')}] {message}", flush=True)
    progress.note(message)


def unit_text(unit):
    """A Liberty unit as lower-case text without blanks, such as 1ns or 1pf."""
    if isinstance(unit, (tuple, list)) and len(unit) == 2:
        scale, name = unit
        return f"{float(scale):g}{str(name).strip().lower()}"
    return str(unit).replace('"', "").replace(" ", "").lower()


def thresholds(corner):
    """Measurement thresholds from the kit Liberty header, as fractions."""
    header = liberty_header(corner)
    source = f"kit Liberty header of {corner.name}"
    vdd, temp = corner.vdd, corner.temp

    def number(key):
        try:
            return float(header[key])
        except KeyError:
            raise CharacterisationError(f"{source}: no {key}") from None
        except (TypeError, ValueError):
            raise CharacterisationError(f"{source}: {key} = {header[key]!r} is not a number") from None

    # Refuse headers whose conventions the tables would not follow
    if number("slew_derate_from_library") != 1.0:
        raise CharacterisationError(f"{source}: slew_derate_from_library is not 1.0")
    if abs(number("nom_voltage") - vdd) > 1e-9:
        raise CharacterisationError(f"{source}: nom_voltage {number('nom_voltage')} differs from the corner's {vdd}")
    if abs(number("nom_temperature") - temp) > 1e-9:
        raise CharacterisationError(f"{source}: nom_temperature {number('nom_temperature')} differs from the corner's {temp}")
    if unit_text(header.get("time_unit")) != "1ns":
        raise CharacterisationError(f"{source}: time_unit {header.get('time_unit')!r} is not 1ns")
    if unit_text(header.get("capacitive_load_unit")) != "1pf":
        raise CharacterisationError(f"{source}: capacitive_load_unit {header.get('capacitive_load_unit')!r} is not 1 pF")
    if unit_text(header.get("leakage_power_unit")) != "1nw":
        raise CharacterisationError(f"{source}: leakage_power_unit {header.get('leakage_power_unit')!r} is not 1 nW")

    return Thresholds(
        input_rise=number("input_threshold_pct_rise") / 100,
        input_fall=number("input_threshold_pct_fall") / 100,
        output_rise=number("output_threshold_pct_rise") / 100,
        output_fall=number("output_threshold_pct_fall") / 100,
        lower_rise=number("slew_lower_threshold_pct_rise") / 100,
        upper_rise=number("slew_upper_threshold_pct_rise") / 100,
        lower_fall=number("slew_lower_threshold_pct_fall") / 100,
        upper_fall=number("slew_upper_threshold_pct_fall") / 100,
        max_transition=number("default_max_transition"),
    )


# Grid and refinement

def geometric_axis(first, last, count):
    """count points from first to last with a constant ratio, end points exact."""
    if count < 2 or not 0 < first < last:
        raise ValueError(f"geometric axis needs 0 < first < last and two points or more, got {first}, {last}, {count}")
    if count > AXIS_LIMIT:
        raise ValueError(f"an axis holds at most {AXIS_LIMIT} points, asked for {count}")
    ratio = (last / first) ** (1 / (count - 1))
    points = [first * ratio**k for k in range(count)]
    points[-1] = last
    return points


def covering(value, digits=LIBERTY_DIGITS):
    """The least number of that many significant digits that is not below value times (1 + AXIS_END_MARGIN).

    The heaviest route sets the load axis, and the model looks the table up at the total of that route's ladder, which
    sums its sections in another order than the route's formula and can come out a few units in the last place higher.
    The axis must end past it in the Liberty's digits too.
    """
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"a load axis cannot end at {value!r} pF")
    wanted = decimal.Decimal(value) * (1 + decimal.Decimal(AXIS_END_MARGIN))
    quantum = decimal.Decimal(1).scaleb(math.floor(math.log10(value)) - (digits - 1))
    return float(wanted.quantize(quantum, rounding=decimal.ROUND_CEILING))


def midpoint(low, high):
    return (low + high) / 2


def bilinear(index_1, index_2, values, x, y):
    """Bilinear value of a row-major table inside its grid."""
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise ValueError(f"({x}, {y}) lies outside the table")
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return (
        values[i][j] * (1 - u) * (1 - v)
        + values[i + 1][j] * u * (1 - v)
        + values[i][j + 1] * (1 - u) * v
        + values[i + 1][j + 1] * u * v
    )


def midpoint_error(simulated, interpolated):
    """The miss of an interpolated value, its limit (the larger of 2.5% and 1 ps) and whether it exceeds it."""
    error = abs(simulated - interpolated)
    limit = max(RELATIVE_LIMIT * abs(simulated), ABSOLUTE_LIMIT)
    return error, limit, error > limit


def midpoint_runs(index_1, index_2):
    """Midpoints of every interval of each axis, taken at the other axis' own points."""
    along_1 = [(midpoint(index_1[i], index_1[i + 1]), y, 1, i) for i in range(len(index_1) - 1) for y in index_2]
    along_2 = [(x, midpoint(index_2[j], index_2[j + 1]), 2, j) for j in range(len(index_2) - 1) for x in index_1]
    return along_1 + along_2


def table_of(results, index_1, index_2, name):
    return [[table_value(results[(x, y)], name) for y in index_2] for x in index_1]


def table_value(result, name):
    if name == "cell_rise":
        return result.delay["rise"]
    if name == "cell_fall":
        return result.delay["fall"]
    if name == "rise_transition":
        return result.transition["rise"]
    if name == "fall_transition":
        return result.transition["fall"]
    raise KeyError(name)


def refinement_misses(results, index_1, index_2, names=TIMING_TABLES):
    """Test every midpoint against the bilinear value of the grid, for the named tables.

    A midpoint along one axis sits on a grid line of the other axis, where the
    bilinear value depends on that one axis alone, so each miss is charged to
    the interval it splits.
    """
    misses = {1: {}, 2: {}}
    worst = {}
    tables = {name: table_of(results, index_1, index_2, name) for name in names}
    for x, y, axis, interval in midpoint_runs(index_1, index_2):
        for name in names:
            simulated = table_value(results[(x, y)], name)
            interpolated = bilinear(index_1, index_2, tables[name], x, y)
            error, limit, missed = midpoint_error(simulated, interpolated)
            if name not in worst or error / limit > worst[name]["error"] / worst[name]["limit"]:
                worst[name] = {"error": error, "limit": limit, "simulated": simulated, "index_1": x, "index_2": y}
            if missed:
                misses[axis][interval] = max(misses[axis].get(interval, 0.0), error)
    return misses, worst


def split_axis(index, misses):
    """Add the midpoints of the missed intervals, worst first, up to the axis limit."""
    room = AXIS_LIMIT - len(index)
    chosen = sorted(misses, key=lambda interval: (-misses[interval], interval))[: max(room, 0)]
    added = [midpoint(index[i], index[i + 1]) for i in chosen]
    return sorted(index + added), len(chosen) < len(misses)


# Decks

def dut_card(ports, driver, netlist):
    """The X card of the driver: supplies by name, signals by lower-case pin."""
    nodes = {pin: pin.lower() for pin in (*driver.inputs, *driver.functions())}
    return instance_card("dut", driver.full_name, ports, nodes, "vdd", CharacterisationError, netlist)


def check_settled(value, rail, vdd, where):
    """Raise unless the output lies within 1% of vdd of its rail."""
    if abs(value - rail) > SETTLE_FRACTION * vdd:
        raise CharacterisationError(f"{where}: output did not settle, {value:.6g} V against a rail of {rail:g} V")


def internal_energy(supplied, leakage_before, leakage_after, window, load, vdd, output_edge):
    """Internal energy of one edge (pJ).

    This is the energy drawn from the supply over the edge window, less the
    mean leakage of the states before and after the edge over the window, less
    the load's C*V^2 where the output rises. Units are pJ, nW, ns, pF and V.
    """
    energy = supplied - (leakage_before + leakage_after) / 2 * window * 1e-6
    if output_edge == "rise":
        energy -= load * vdd**2
    return energy


def seconds(ns):
    return f"{ns * 1e-9:.9g}"


def farads(pf):
    return f"{pf * 1e-12:.9g}"


class Bench:
    """One arc of one cell at one corner, with the decks that measure it."""

    def __init__(self, job, arc=None):
        self.driver = driver_named(job.cell)
        self.corner = job.corner
        self.arc = arc if arc is not None else self.driver.arcs[0]
        self.vdd = self.corner.vdd
        self.thresholds = thresholds(self.corner)
        self.estimate = Estimate()
        self.netlist = self.driver.netlist
        if not self.netlist.is_file():
            raise CharacterisationError(f"{self.netlist}: extracted netlist not found")
        self.ports = subckt_ports(self.netlist, self.driver.full_name)
        self.leakage = None
        self.rises = self.driver.output_rises(self.arc)

    @property
    def tables(self):
        """The timing tables that this bench measures."""
        return TIMING_TABLES

    def output_edge(self, input_edge):
        return input_edge if self.rises else ("fall" if input_edge == "rise" else "rise")

    def fixture(self):
        return ""

    def input_source_lines(self):
        lines = []
        side = dict(self.arc.side_inputs)
        for pin in self.driver.inputs:
            node = pin.lower()
            if pin == self.arc.related_pin:
                lines.append(f"Vin_{node} {node} 0 dc 0 pulse(0 {self.vdd:g} 1e-9 1e-10 1e-10 1e-9 1e-8)")
            else:
                lines.append(f"Vin_{node} {node} 0 dc {side[pin] * self.vdd:g}")
        return lines

    def leakage_steps(self):
        steps = []
        for k, (_, levels) in enumerate(self.driver.input_states()):
            for pin, level in levels.items():
                steps.append(f"alter vin_{pin.lower()} dc={level * self.vdd:g}")
            steps += ["op", f"let leak{k} = -i(vvdd)*{self.vdd:g}", f"print leak{k}"]

        # Put the inputs back to the transient's starting levels
        side = dict(self.arc.side_inputs)
        for pin in self.driver.inputs:
            level = 0 if pin == self.arc.related_pin else side[pin]
            steps.append(f"alter vin_{pin.lower()} dc={level * self.vdd:g}")
        return steps

    def timing(self, slew, load):
        """Edge times of one point (ns): start of each edge, stop time and step limit."""
        ramp_rise = self.thresholds.ramp(slew, "rise")
        ramp_fall = self.thresholds.ramp(slew, "fall")
        transition = self.estimate.transition(slew, load)
        window_rise = ramp_rise + SETTLE_FACTOR * transition + EDGE_MARGIN
        window_fall = ramp_fall + SETTLE_FACTOR * transition + EDGE_MARGIN
        first = EDGE_START
        second = first + window_rise
        stop = second + window_fall

        # Limit the step by the output transition alone. The ramp corners are
        # breakpoints, and a step of ramp/200 moved no delay or transition by more
        # than 0.15% in a comparison run on buf_8, at five to ten times the cost.
        step = transition / STEP_DIVISOR
        return {"ramp_rise": ramp_rise, "ramp_fall": ramp_fall, "first": first, "second": second,
                "stop": stop, "step": step}

    def nodes(self):
        """The input source, input node and output node of the arc."""
        return f"vin_{self.arc.related_pin.lower()}", self.arc.related_pin.lower(), self.arc.pin.lower()

    def point_steps(self, k, slew, load):
        edge_times = self.timing(slew, load)
        t = self.thresholds
        vdd = self.vdd
        source, node_in, node_out = self.nodes()
        width = edge_times["second"] - edge_times["first"] - edge_times["ramp_rise"]
        steps = [
            f"alter cload {farads(load)}",
            f"alter @{source}[pulse] = [ 0 {vdd:g} {seconds(edge_times['first'])} {seconds(edge_times['ramp_rise'])}"
            f" {seconds(edge_times['ramp_fall'])} {seconds(width)} {seconds(4 * edge_times['stop'])} ]",
            f"tran {seconds(edge_times['step'])} {seconds(edge_times['stop'])} 0 {seconds(edge_times['step'])}",
        ]

        # Delay and transition of each input edge
        for input_edge in EDGES:
            output_edge = self.output_edge(input_edge)
            trigger = t.input_rise if input_edge == "rise" else t.input_fall
            target = t.output_rise if output_edge == "rise" else t.output_fall
            steps.append(
                f"meas tran p{k}_delay_{output_edge} trig v({node_in}) val={trigger * vdd:.9g} {input_edge}=1"
                f" targ v({node_out}) val={target * vdd:.9g} {output_edge}=1"
            )
            if output_edge == "rise":
                low, high = t.lower_rise * vdd, t.upper_rise * vdd
                steps.append(
                    f"meas tran p{k}_transition_rise trig v({node_out}) val={low:.9g} rise=1"
                    f" targ v({node_out}) val={high:.9g} rise=1"
                )
            else:
                low, high = t.lower_fall * vdd, t.upper_fall * vdd
                steps.append(
                    f"meas tran p{k}_transition_fall trig v({node_out}) val={high:.9g} fall=1"
                    f" targ v({node_out}) val={low:.9g} fall=1"
                )

        # Settling and supply charge over each edge window, input charge over each ramp
        windows = {"rise": (edge_times["first"], edge_times["second"]),
                   "fall": (edge_times["second"], edge_times["stop"])}
        for input_edge, (start, end) in windows.items():
            ramp_end = start + edge_times[f"ramp_{input_edge}"]
            steps += [
                f"meas tran p{k}_settled_{input_edge} find v({node_out}) at={seconds(end - edge_times['step'])}",
                f"meas tran p{k}_supply_{input_edge} integ i(vvdd) from={seconds(start)} to={seconds(end)}",
                f"meas tran p{k}_input_{input_edge} integ i({source}) from={seconds(start)} to={seconds(ramp_end)}",
            ]
        return steps

    def deck(self, points):
        instance = dut_card(self.ports, self.driver, self.netlist)
        steps = self.leakage_steps()
        for k, (slew, load) in enumerate(points):
            steps += self.point_steps(k, slew, load)
        return render(
            "characterize",
            cell=self.driver.full_name,
            corner=self.corner.name,
            related_pin=self.arc.related_pin,
            pin=self.arc.pin,
            models="\n".join(model_lines(self.corner)),
            netlist=str(self.netlist),
            options=OPTIONS,
            inputs="\n".join(self.input_source_lines()),
            instance=instance,
            pin_node=self.arc.pin.lower(),
            fixture=self.fixture(),
            steps="\n".join(steps),
        )

    @property
    def label(self):
        return f"{self.driver.name} {self.corner.name} {self.arc.related_pin}->{self.arc.pin}"

    def run_name(self, tag):
        arc = f"{self.arc.related_pin}{self.arc.pin}"
        if self.arc.timing_type != "combinational":
            arc += f"_{self.arc.timing_type}"
        if self.arc.side_inputs:
            arc += "_" + "".join(f"{pin}{level}" for pin, level in self.arc.side_inputs)
        return f"char_{self.driver.name}_{self.corner.name}_{arc}_{tag}"

    def simulate(self, points, tag):
        """Run the points in one batch and return their results, keyed by (slew, load)."""
        points = list(points)
        if not points:
            return {}
        name = self.run_name(tag)
        folder = BUILD / "runs" / name
        text = self.deck(points)
        values = measures(run(text, name, netlists=[self.netlist]), source=f"{folder}/deck.log")

        def value(key):
            try:
                return values[key]
            except KeyError:
                raise CharacterisationError(f"{folder}/deck.log: no value for {key}") from None

        leakage = {}
        for k, (when, _) in enumerate(self.driver.input_states()):
            leakage[when] = value(f"leak{k}") * 1e9
        self.leakage = leakage

        return self.point_results(points, value, folder)

    def point_results(self, points, value, folder):
        results = {}
        rises = self.rises
        leakage = self.leakage
        for k, (slew, load) in enumerate(points):
            edge_times = self.timing(slew, load)
            windows = {"rise": edge_times["second"] - edge_times["first"],
                       "fall": edge_times["stop"] - edge_times["second"]}

            # Check that the output reached its rail before the next edge and at the end
            for input_edge in EDGES:
                rail = self.vdd if (input_edge == "rise") == rises else 0.0
                check_settled(value(f"p{k}_settled_{input_edge}"), rail, self.vdd,
                              f"{folder}, point {k} (slew {slew:.6g} ns, load {load:.6g} pF), input {input_edge}")

            delay = {edge: value(f"p{k}_delay_{edge}") * 1e9 for edge in EDGES}
            transition = {edge: value(f"p{k}_transition_{edge}") * 1e9 for edge in EDGES}
            input_capacitance = {edge: abs(value(f"p{k}_input_{edge}")) / self.vdd * 1e12 for edge in EDGES}
            energy = {}
            for input_edge in EDGES:
                output_edge = self.output_edge(input_edge)
                supplied = -value(f"p{k}_supply_{input_edge}") * self.vdd * 1e12
                before = leakage[self.state_when(0 if input_edge == "rise" else 1)]
                after = leakage[self.state_when(1 if input_edge == "rise" else 0)]
                energy[output_edge] = internal_energy(supplied, before, after, windows[input_edge], load, self.vdd,
                                                      output_edge)
            results[(slew, load)] = PointResult(delay, transition, energy, input_capacitance)
        return results

    def state_when(self, level):
        levels = dict(self.arc.side_inputs)
        levels[self.arc.related_pin] = level
        for when, state in self.driver.input_states():
            if state == levels:
                return when
        raise CharacterisationError(f"{self.driver.full_name}: no input state {levels}")



class ThreeStateBench(Bench):
    """One edge of a three-state arc, with the data input held at the arc's level.

    An enable run starts with the output driven, turns the driver off with a fast edge, pulls the output to the rail
    opposite its driven level through a temporary conductance, releases it, and then times the enable edge at the
    index transition with the usual 50% crossings. A disable run pulls the output towards the opposite rail through
    the driver's disable pull and times its departure from the driven level by DISABLE_FRACTION of the swing; it has
    no transition and no power.
    """

    def __init__(self, job, arc):
        super().__init__(job, arc)
        enable_function = dict(self.driver.three_state)[arc.pin]
        side = dict(arc.side_inputs)
        off = [level for level in (0, 1) if evaluate(enable_function, dict(side, **{arc.related_pin: level}))]
        if len(off) != 1:
            raise CharacterisationError(f"{self.label}: the enable pin does not switch the output off at one level")
        self.off_level = off[0]
        self.on_level = 1 - self.off_level
        self.driven = evaluate(self.driver.functions()[arc.pin], dict(side, **{arc.related_pin: self.on_level}))
        self.enable = arc.timing_type == "three_state_enable"
        self.pull_ohms = None if self.enable else disable_pull_ohms(self.driver.name)
        self.levels = []
        self.start_level = self.on_level
        measured_start = self.off_level if self.enable else self.on_level
        self.input_edge = "rise" if measured_start == 0 else "fall"
        if self.enable:
            self.edge = "rise" if self.driven else "fall"
        else:
            self.edge = "fall" if self.driven else "rise"

    @property
    def tables(self):
        if self.enable:
            return (f"cell_{self.edge}", f"{self.edge}_transition")
        return (f"cell_{self.edge}",)

    def fixture(self):
        node = self.arc.pin.lower()
        opposite = 0.0 if self.driven else self.vdd
        if self.enable:
            return (f"Vpull pull 0 pwl(0 0 1 0)\n"
                    f"Bpull {node} 0 i=v(pull)*(v({node})-({opposite:g}))")
        return f"Rpull {node} {'0' if self.driven else 'vdd'} {self.pull_ohms:g}"

    def input_source_lines(self):
        lines = []
        side = dict(self.arc.side_inputs)
        for pin in self.driver.inputs:
            level = self.start_level if pin == self.arc.related_pin else side[pin]
            lines.append(f"Vin_{pin.lower()} {pin.lower()} 0 pwl(0 {level * self.vdd:g} 1 {level * self.vdd:g})")
        return lines

    def leakage_steps(self):
        steps = []
        for k, (_, levels) in enumerate(self.driver.input_states()):
            steps += [f"alter @vin_{pin.lower()}[pwl] = [ 0 {level * self.vdd:g} 1 {level * self.vdd:g} ]"
                      for pin, level in levels.items()]
            steps += ["op", f"let leak{k} = -i(vvdd)*{self.vdd:g}", f"print leak{k}"]
        side = dict(self.arc.side_inputs)
        for pin in self.driver.inputs:
            level = self.start_level if pin == self.arc.related_pin else side[pin]
            steps.append(f"alter @vin_{pin.lower()}[pwl] = [ 0 {level * self.vdd:g} 1 {level * self.vdd:g} ]")
        return steps

    def timing(self, slew, load):
        ramp = self.thresholds.ramp(slew, self.input_edge)
        transition = self.estimate.transition(slew, load)
        settle = SETTLE_FACTOR * transition
        times = {"ramp": ramp, "step": transition / STEP_DIVISOR}
        if self.enable:
            # Turn the driver off, pull the output over, release it, then enable
            times["off"] = EDGE_START
            times["pull_on"] = EDGE_START + OFF_EDGE_NS + PULL_GAP_NS
            times["pull_off"] = times["pull_on"] + max(PULL_TIME_CONSTANTS * ENABLE_PULL_OHMS * (load + PULL_CELL_PF)
                                                       * 1e-3, PULL_LEAST_NS)
            times["first"] = times["pull_off"] + PULL_GAP_NS
        else:
            settle = max(settle, self.pull_ohms * load * 1e-3)
            times["first"] = EDGE_START
        times["stop"] = times["first"] + ramp + settle + EDGE_MARGIN
        return times

    def point_steps(self, k, slew, load):
        times = self.timing(slew, load)
        t = self.thresholds
        vdd = self.vdd
        source, node_in, node_out = self.nodes()
        on, off = self.on_level * vdd, self.off_level * vdd
        late = 4 * times["stop"]
        if self.enable:
            points = [0, on, times["off"], on, times["off"] + OFF_EDGE_NS, off, times["first"], off,
                      times["first"] + times["ramp"], on, late, on]
            conductance = 1 / ENABLE_PULL_OHMS
            pull = [0, 0, times["pull_on"], 0, times["pull_on"] + OFF_EDGE_NS, conductance, times["pull_off"],
                    conductance, times["pull_off"] + OFF_EDGE_NS, 0, late, 0]
        else:
            points = [0, on, times["first"], on, times["first"] + times["ramp"], off, late, off]
        steps = [f"alter cload {farads(load)}",
                 f"alter @{source}[pwl] = [ {self._pwl(points)} ]"]
        if self.enable:
            steps.append(f"alter @vpull[pwl] = [ {self._pwl(pull, values_in_volts=False)} ]")
        steps.append(f"tran {seconds(times['step'])} {seconds(times['stop'])} 0 {seconds(times['step'])}")

        trigger = (t.input_rise if self.input_edge == "rise" else t.input_fall) * vdd
        if self.enable:
            target = (t.output_rise if self.edge == "rise" else t.output_fall) * vdd
            low, high = ((t.lower_rise, t.upper_rise) if self.edge == "rise" else (t.upper_fall, t.lower_fall))
            steps += [
                f"meas tran p{k}_preset find v({node_out}) at={seconds(times['first'])}",
                f"meas tran p{k}_delay trig v({node_in}) val={trigger:.9g} {self.input_edge}=1"
                f" targ v({node_out}) val={target:.9g} {self.edge}=1",
                f"meas tran p{k}_transition trig v({node_out}) val={low * vdd:.9g} {self.edge}=1"
                f" targ v({node_out}) val={high * vdd:.9g} {self.edge}=1",
                f"meas tran p{k}_settled find v({node_out}) at={seconds(times['stop'] - times['step'])}",
                f"meas tran p{k}_supply integ i(vvdd) from={seconds(times['first'])} to={seconds(times['stop'])}",
            ]
        else:
            # Time the departure from the level that the driver held against the pull
            sign = -1 if self.driven else 1
            steps += [
                f"meas tran p{k}_level find v({node_out}) at={seconds(times['first'])}",
                f"let p{k}_target = p{k}_level + {sign * DISABLE_FRACTION * vdd:.9g}",
                f"meas tran p{k}_delay trig v({node_in}) val={trigger:.9g} {self.input_edge}=1"
                f" targ v({node_out}) val=$&p{k}_target {self.edge}=1",
            ]
        steps.append(f"meas tran p{k}_input integ i({source}) from={seconds(times['first'])}"
                     f" to={seconds(times['first'] + times['ramp'])}")
        return steps

    @staticmethod
    def _pwl(values, values_in_volts=True):
        pairs = zip(values[0::2], values[1::2])
        return " ".join(f"{seconds(time)} {value:g}" if values_in_volts else f"{seconds(time)} {value:.9g}"
                        for time, value in pairs)

    def point_results(self, points, value, folder):
        results = {}
        for k, (slew, load) in enumerate(points):
            where = f"{folder}, point {k} (slew {slew:.6g} ns, load {load:.6g} pF)"
            delay = {self.edge: value(f"p{k}_delay") * 1e9}
            input_capacitance = {self.input_edge: abs(value(f"p{k}_input")) / self.vdd * 1e12}
            transition, energy = {}, {}
            if self.enable:
                opposite = 0.0 if self.driven else self.vdd
                if abs(value(f"p{k}_preset") - opposite) > SETTLE_FRACTION * self.vdd:
                    raise CharacterisationError(f"{where}: the pull left the output at {value(f'p{k}_preset'):.4g} V, "
                                                f"not within 1% of {opposite:g} V, before the enable edge")
                check_settled(value(f"p{k}_settled"), self.vdd if self.driven else 0.0, self.vdd, where)
                transition[self.edge] = value(f"p{k}_transition") * 1e9
                times = self.timing(slew, load)
                supplied = -value(f"p{k}_supply") * self.vdd * 1e12
                before = self.leakage[self.state_when(self.off_level)]
                after = self.leakage[self.state_when(self.on_level)]
                energy[self.edge] = internal_energy(supplied, before, after, times["stop"] - times["first"], load,
                                                    self.vdd, self.edge)
            else:
                # Refuse a level too near the pull's rail for the departure to be reached
                level = value(f"p{k}_level")
                pulled_to = 0.0 if self.driven else self.vdd
                if abs(level - pulled_to) <= DISABLE_FRACTION * self.vdd:
                    raise CharacterisationError(f"{where}: the driven output sat at {level:.4g} V, within "
                                                f"{DISABLE_FRACTION:.0%} of the swing of the pull's rail")
                self.levels.append(level)
            results[(slew, load)] = PointResult(delay, transition, energy, input_capacitance)
        return results


# Three-state output capacitance

OFF_RAMP_NS = 0.5
OFF_HOLD_NS = 5.0


def off_capacitance(bench, pin):
    """Capacitance (pF) of a three-state output with its driver off: the charge that a rail-to-rail sweep of the pin
    draws over the swing, for each level of the data inputs, rising and falling, averaged.

    Each charge is taken over the ramp and the hold after it, because inner nodes behind the cell's own resistance
    keep charging after the ramp ends; a 0.5 ns ramp alone missed 8% of it on ebufn_2.
    """
    driver = bench.driver
    enable_function = dict(driver.three_state)[pin]
    data_pins = [name for name in driver.inputs if name not in enable_function]
    enable_pins = [name for name in driver.inputs if name in enable_function]
    states = [levels for _, levels in driver.input_states() if evaluate(enable_function, levels)]
    if not states:
        raise CharacterisationError(f"{driver.full_name}: no input state turns {pin} off")

    # One transient per off state
    start, top = 0.1, 0.1 + OFF_RAMP_NS
    hold, stop = top + OFF_HOLD_NS, top + OFF_HOLD_NS + OFF_RAMP_NS
    steps = []
    for k, levels in enumerate(states):
        steps += [f"alter vin_{name.lower()} dc={levels[name] * bench.vdd:g}" for name in driver.inputs]
        steps += [f"tran 2p {seconds(stop + OFF_HOLD_NS)}",
                  f"meas tran q{k}_rise integ i(vpin) from={seconds(start)} to={seconds(hold)}",
                  f"meas tran q{k}_fall integ i(vpin) from={seconds(hold)} to={seconds(stop + OFF_HOLD_NS)}"]
    first = states[0]
    inputs = [f"Vin_{name.lower()} {name.lower()} 0 dc {first[name] * bench.vdd:g}" for name in driver.inputs]
    instance = dut_card(bench.ports, driver, bench.netlist)
    deck = render("off_capacitance", cell=driver.full_name, corner=bench.corner.name, pin=pin,
                  models="\n".join(model_lines(bench.corner)), netlist=str(bench.netlist), options=OPTIONS,
                  inputs="\n".join(inputs), instance=instance, pin_node=pin.lower(), vdd=f"{bench.vdd:g}",
                  start=seconds(start), top=seconds(top), hold=seconds(hold), stop=seconds(stop),
                  steps="\n".join(steps))
    name = f"char_{driver.name}_{bench.corner.name}_{pin}_off"
    values = measures(run(deck, name, netlists=[bench.netlist]), source=f"{BUILD / 'runs' / name}/deck.log")
    charges = []
    for k in range(len(states)):
        for edge in EDGES:
            key = f"q{k}_{edge}"
            if key not in values:
                raise CharacterisationError(f"{BUILD / 'runs' / name}/deck.log: no value for {key}")
            charges.append(abs(values[key]))
    capacitance = sum(charges) / len(charges) / bench.vdd * 1e12
    log(f"{driver.name} {bench.corner.name}: {pin} capacitance with the driver off {capacitance:.5g} pF over "
        f"{len(states)} states of {', '.join(data_pins + enable_pins)}")
    return capacitance


def bench_for(job, arc):
    """The bench of one arc: its own stimulus for a three-state arc."""
    if arc.timing_type in ("three_state_enable", "three_state_disable"):
        return ThreeStateBench(job, arc)
    return Bench(job, arc)


def side_states(driver, arc):
    """Every level of the other inputs under which the output follows the arc's input, the arc's own state first.

    A combinational arc without `when` must give the delay of its slowest side state, so each is characterised. An
    arc with `when`, or a three-state arc, keeps its one state.
    """
    if arc.when is not None or arc.timing_type != "combinational":
        return [tuple(arc.side_inputs)]
    others = [pin for pin in driver.inputs if pin != arc.related_pin]
    function = driver.functions()[arc.pin]
    disabled = dict(driver.three_state).get(arc.pin)
    states = []
    for levels in product((1, 0), repeat=len(others)):
        side = dict(zip(others, levels))
        low, high = dict(side, **{arc.related_pin: 0}), dict(side, **{arc.related_pin: 1})
        if disabled is not None and (evaluate(disabled, low) or evaluate(disabled, high)):
            continue
        if evaluate(function, low) != evaluate(function, high):
            states.append(tuple((pin, side[pin]) for pin in others))
    own = tuple(sorted(arc.side_inputs))
    if own not in [tuple(sorted(state)) for state in states]:
        raise CharacterisationError(f"{driver.full_name} {arc.related_pin}->{arc.pin}: the side state {dict(own)} "
                                    "does not pass the input to the output")
    return sorted(states, key=lambda state: tuple(sorted(state)) != own)


def benches_for(job, arc):
    """The benches of one arc: one per side state of a combinational arc without `when`."""
    driver = driver_named(job.cell)
    return [bench_for(job, replace(arc, side_inputs=state)) for state in side_states(driver, arc)]


# Maximum capacitance

def worst_transition(results, load, slews):
    return max(max(results[(s, load)].transition.values()) for s in slews)


def fit_estimate(bench, results, slews, low, high):
    """Fit intrinsic and slope per slew from the worst edge at two loads."""
    estimate = Estimate(slews=list(slews))
    for s in slews:
        t_low = max(results[(s, low)].transition.values())
        t_high = max(results[(s, high)].transition.values())
        slope = max((t_high - t_low) / (high - low), 0.0)

        # Keep 10 ps of intrinsic transition so that windows at the smallest loads still cover the edge
        estimate.intrinsic.append(max(t_low - slope * low, 0.0) + 0.01)
        estimate.slope.append(slope)
    bench.estimate = estimate


def find_max_capacitance(bench, slews):
    """The load at which the slowest output transition reaches default_max_transition."""
    target = bench.thresholds.max_transition
    low, high = SEARCH_LOADS
    results = bench.simulate([(s, c) for c in (low, high) for s in slews], "search1")
    fit_estimate(bench, results, slews, low, high)
    history = [(low, worst_transition(results, low, slews)), (high, worst_transition(results, high, slews))]
    log(f"{bench.label}: worst transition {history[0][1]:.4g} ns at {low} pF, "
        f"{history[1][1]:.4g} ns at {high} pF")

    for round_number in range(2, SEARCH_ROUNDS + 1):
        # Step along the secant of the last two loads
        (c0, t0), (c1, t1) = history[-2], history[-1]
        if t1 == t0:
            raise CharacterisationError(f"{bench.label}: transition does not change with load")
        load = c1 + (target - t1) * (c1 - c0) / (t1 - t0)
        if load <= 0:
            raise CharacterisationError(f"{bench.label}: secant step gave a load of {load} pF")

        results.update(bench.simulate([(s, load) for s in slews], f"search{round_number}"))
        worst = worst_transition(results, load, slews)
        history.append((load, worst))
        log(f"{bench.label}: round {round_number}, worst transition {worst:.5g} ns at {load:.6g} pF")
        if abs(worst - target) <= SEARCH_TOLERANCE * target:
            fit_estimate(bench, results, slews, low, load)
            return load
    raise CharacterisationError(
        f"{bench.label}: max_capacitance not found within {SEARCH_ROUNDS} rounds: {history}"
    )


# Characterisation of one cell at one corner

@dataclass
class ArcResult:
    """The benches of one Liberty arc on their common grid; a three-state arc has one bench per output edge."""

    benches: list
    slews: list
    loads: list
    results: list
    rounds: int
    converged: bool
    worst: dict

    @property
    def bench(self):
        return self.benches[0]


def characterize_arc(benches, slews, loads):
    """Main grid and refinement rounds of the benches of one arc, which share one grid."""
    name = benches[0].label if len(benches) == 1 else f"{benches[0].label} ({len(benches)} benches)"

    # Main grid with leakage
    results = [bench.simulate([(s, c) for s in slews for c in loads], "grid") for bench in benches]
    log(f"{name}: main grid {len(slews)}x{len(loads)} done")

    # Refinement rounds
    round_number = 0
    while True:
        round_number += 1
        needed = [(s, c) for s in slews for c in loads if (s, c) not in results[0]]
        needed += [(x, y) for x, y, _, _ in midpoint_runs(slews, loads) if (x, y) not in results[0]]
        needed = list(dict.fromkeys(needed))
        misses, worst = {1: {}, 2: {}}, {}
        for bench, found in zip(benches, results):
            found.update(bench.simulate(needed, f"refine{round_number}"))
            bench_misses, bench_worst = refinement_misses(found, slews, loads, bench.tables)
            for axis in (1, 2):
                for interval, error in bench_misses[axis].items():
                    misses[axis][interval] = max(misses[axis].get(interval, 0.0), error)
            for table, entry in bench_worst.items():
                if table not in worst or entry["error"] / entry["limit"] > worst[table]["error"] / worst[table]["limit"]:
                    worst[table] = entry
        log(f"{name}: refinement round {round_number}, grid {len(slews)}x{len(loads)}, "
            f"{len(needed)} runs, {len(misses[1])} slew and {len(misses[2])} load intervals miss")
        if not misses[1] and not misses[2]:
            return ArcResult(benches, slews, loads, results, round_number, True, worst)

        # Stop when neither axis has room for the missed intervals
        new_slews, _ = split_axis(slews, misses[1])
        new_loads, _ = split_axis(loads, misses[2])
        if new_slews == slews and new_loads == loads:
            return ArcResult(benches, slews, loads, results, round_number, False, worst)
        slews, loads = new_slews, new_loads


def arc_groups(benches):
    """The benches of each Liberty arc: a combinational arc's side states together, a three-state arc's two edges
    together."""
    groups = {}
    for bench in benches:
        if isinstance(bench, ThreeStateBench):
            key = (bench.arc.related_pin, bench.arc.pin, bench.arc.timing_type)
        else:
            key = (bench.arc.related_pin, bench.arc.pin, bench.arc.timing_type, bench.arc.when)
        groups.setdefault(key, []).append(bench)
    for key, group in groups.items():
        if isinstance(group[0], ThreeStateBench) and sorted(bench.edge for bench in group) != ["fall", "rise"]:
            raise CharacterisationError(f"{group[0].driver.full_name} {key[0]}->{key[1]} {key[2]}: needs one bench "
                                        "for each output edge")
    return list(groups.values())


def characterize(job):
    """Characterise one cell at one corner and write build/char/CELL/CORNER.json."""
    with progress.Heartbeat(f"{job.cell} {job.corner.name}", log):
        return characterize_job(job)


def characterize_job(job):
    started = time.time()
    log(f"start {job.cell} {job.corner.name}")
    driver = driver_named(job.cell)
    benches = [bench for arc in driver.arcs for bench in benches_for(job, arc)]
    driving = [bench for bench in benches if not isinstance(bench, ThreeStateBench)]
    slews = geometric_axis(SLEW_FIRST, SLEW_LAST, AXIS_POINTS)

    # Maximum capacitance over every driving arc, and the load axis
    max_capacitance = min(find_max_capacitance(bench, slews) for bench in driving)
    load_last = max(MAX_CAPACITANCE_MARGIN * max_capacitance, covering(job.net_capacitance))
    loads = geometric_axis(LOAD_FIRST, load_last, AXIS_POINTS)
    log(f"{job.cell} {job.corner.name}: max_capacitance {max_capacitance:.5g} pF, load axis to {load_last:.5g} pF")

    # Size the three-state windows from the driving arc's transition estimate
    for bench in benches:
        if isinstance(bench, ThreeStateBench):
            bench.estimate = driving[0].estimate

    arcs = [characterize_arc(group, slews, loads) for group in arc_groups(benches)]
    output_capacitance = {pin: off_capacitance(driving[0], pin) for pin, _ in driver.three_state}
    document = json_document(driver, driving[0], arcs, max_capacitance, output_capacitance)
    path = BUILD / "char" / driver.name / f"{benches[0].corner.name}.json"
    write_document(path, document)

    elapsed = time.time() - started
    refinement = document["refinement"]
    grids = ", ".join(f"{len(arc.slews)}x{len(arc.loads)}" for arc in arcs)
    log(f"done {job.cell} {job.corner.name}: grid {grids}, converged {refinement['converged']}, "
        f"{elapsed:.0f} s, wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return {"cell": job.cell, "corner": job.corner.name, "seconds": elapsed, "grid": grids,
            "max_capacitance": max_capacitance, "converged": refinement["converged"], "rounds": refinement["rounds"]}


def write_document(path, document):
    """Write the characterisation file, keeping the stage tables of the file it replaces."""

    def update(previous):
        if isinstance(previous, dict) and "stages" in previous:
            return dict(document, stages=previous["stages"])
        return document

    merge_char_file(path, update, CharacterisationError, log)


def json_document(driver, bench, arcs, max_capacitance, output_capacitance=None):
    """The characterisation document of one cell at one corner.

    output_capacitance gives the capacitance (pF) of each three-state output with the driver off.
    """

    # Input pins from the final grids of their arcs, each edge from the runs that move the pin that way
    pins = {}
    for pin in driver.inputs:
        capacitance = {}
        for edge in EDGES:
            grid = [found[(s, c)].input_capacitance[edge] for arc in arcs for bench, found in zip(arc.benches, arc.results)
                    if bench.arc.related_pin == pin for s in arc.slews for c in arc.loads
                    if edge in found[(s, c)].input_capacitance]
            if not grid:
                raise CharacterisationError(f"{driver.full_name}: input {pin} has no characterised {edge} edge")
            capacitance[edge] = sum(grid) / len(grid)
        pins[pin] = {
            "direction": "input",
            "capacitance": (capacitance["rise"] + capacitance["fall"]) / 2,
            "rise_capacitance": capacitance["rise"],
            "fall_capacitance": capacitance["fall"],
        }
    three_state = dict(driver.three_state)
    for pin, function in driver.outputs:
        pins[pin] = {"direction": "output", "function": function, "max_capacitance": max_capacitance}
        if pin in three_state:
            if output_capacitance is None or pin not in output_capacitance:
                raise CharacterisationError(f"{driver.full_name}: three-state output {pin} has no measured capacitance")
            pins[pin]["three_state"] = three_state[pin]
            pins[pin]["capacitance"] = output_capacitance[pin]

    # Timing and power tables, a three-state arc's edges from their own benches
    tables = []
    for arc in arcs:
        def table(kind, edge):
            """Each entry from the bench that times this edge, or from the slowest side state where several do."""
            timing = [found for found in arc.results if edge in found[(arc.slews[0], arc.loads[0])].delay]
            if not timing or edge not in getattr(timing[0][(arc.slews[0], arc.loads[0])], kind):
                return None
            return [[getattr(max(timing, key=lambda found: found[(s, c)].delay[edge])[(s, c)], kind)[edge]
                     for c in arc.loads] for s in arc.slews]

        timing = arc.bench.arc
        entry = {
            "related_pin": timing.related_pin,
            "pin": timing.pin,
            "timing_sense": timing.timing_sense,
            "timing_type": timing.timing_type,
            "when": None if isinstance(arc.bench, ThreeStateBench) else timing.when,
            "index_1": arc.slews,
            "index_2": arc.loads,
            "converged": arc.converged,
        }
        for key, kind, edge in (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
                                ("rise_transition", "transition", "rise"), ("fall_transition", "transition", "fall"),
                                ("rise_power", "energy", "rise"), ("fall_power", "energy", "fall")):
            values = table(kind, edge)
            if values is not None:
                entry[key] = values
        tables.append(entry)

    # Worst midpoint error of each table over the arcs
    worst = {}
    for arc in arcs:
        for name, entry in arc.worst.items():
            entry = dict(entry, related_pin=arc.bench.arc.related_pin, pin=arc.bench.arc.pin,
                         timing_type=arc.bench.arc.timing_type, when=arc.bench.arc.when)
            if name not in worst or entry["error"] / entry["limit"] > worst[name]["error"] / worst[name]["limit"]:
                worst[name] = entry

    try:
        netlist = str(bench.netlist.relative_to(ROOT))
    except ValueError:
        netlist = str(bench.netlist)
    return {
        "generator": f"ixlo.cells.characterize ({ngspice_version()})",
        "cell": driver.full_name,
        "corner": bench.corner.name,
        "netlist": netlist,
        "netlist_sha256": hashlib.sha256(bench.netlist.read_bytes()).hexdigest(),
        "area": cell_area(driver.full_name),
        "pins": pins,
        "leakage": [{"when": when, "value": bench.leakage[when]} for when, _ in driver.input_states()],
        "arcs": tables,
        "refinement": {
            "rounds": max(arc.rounds for arc in arcs),
            "converged": all(arc.converged for arc in arcs),
            "worst_midpoint_error": worst,
        },
    }


# Command line

def largest_net_capacitance(corner, cell, routes_path=DEFAULT_ROUTES):
    """The largest total net capacitance (pF) over the routes of the route file (or glob) that the cell drives."""
    try:
        from ixlo.nets.ladder import total_capacitance
        from ixlo.nets.routes import load_routes
    except ImportError as error:
        raise CharacterisationError(
            f"cannot read the route sets ({error}); give --net-capacitance in pF"
        ) from None
    routes = [route for route in load_routes(routes_path) if not route.drivers or cell in route.drivers]
    if not routes:
        raise CharacterisationError(f"{routes_path} holds no route for {cell}; give --net-capacitance in pF")
    return max(total_capacitance(route, corner) for route in routes) * 1e12


def netlist_size(job):
    netlist = driver_named(job.cell).netlist
    return netlist.stat().st_size if netlist.is_file() else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise driver cells with ngspice")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--routes", default=DEFAULT_ROUTES,
                        help=f"route file, or quoted glob, whose heaviest net sets the load axis (default: {DEFAULT_ROUTES})")
    parser.add_argument("--net-capacitance", type=float, default=None,
                        help="largest total net capacitance in pF (default: from the route file)")
    arguments = parser.parse_args(argv)

    for name in arguments.cells:
        driver_named(name)
    jobs = []
    for name in arguments.corners:
        corner = corner_named(name)
        for cell in arguments.cells:
            net = arguments.net_capacitance
            if net is None:
                net = largest_net_capacitance(corner, driver_named(cell).name, arguments.routes)
            jobs.append(Job(cell, corner, net))

    log(f"{len(jobs)} jobs ({', '.join(arguments.cells)} at {', '.join(arguments.corners)}) on "
        f"{max(1, min(arguments.jobs, len(jobs)))} workers")
    summaries = run_jobs(characterize, jobs, arguments.jobs, netlist_size)
    for summary in summaries:
        log(f"{summary['cell']} {summary['corner']}: {summary['seconds']:.0f} s, grid "
            f"{summary['grid']}, max_capacitance {summary['max_capacitance']:.5g} pF, "
            f"converged {summary['converged']} after {summary['rounds']} rounds")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacterisationError, KitError, SpiceError, ValueError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        sys.exit(1)
