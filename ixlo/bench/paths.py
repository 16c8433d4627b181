"""Timed path bench."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from ixlo import spice
from ixlo.bench.common import BenchError
from ixlo.cells.characterize import OPTIONS
from ixlo.cells.drivers import driver
from ixlo.cells.extract import netlist_path
from ixlo.cells.liberty_reader import LibertyReadError, read_liberty
from ixlo.corners import corner as corner_named
from ixlo.delay.sdf import SdfStage, stage_outcome, time_stages, write_sdf
from ixlo.kit import KitError, liberty_header
from ixlo.nets.ladder import build_ladder
from ixlo.nets.reference import write_reference
from ixlo.nets.routes import Route, RouteError, route_from_table
from ixlo.tables import check_keys, read_tables
from ixlo.nets.spef import SpefNet, write_spef
from ixlo.paths import BUILD, ROOT
from ixlo.spice.runner import SPICEINIT, scan_errors
from ixlo.sta import StaError, output_problems, sta_command

DESIGN = ROOT / "designs" / "paths.toml"
SCRIPT = ROOT / "sta" / "path_delay.tcl"
SDF_SCRIPT = ROOT / "sta" / "path_sdf.tcl"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
EDGES = ("rise", "fall")
SIGNOFF_KEYS = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

PATH_KEYS = ("name", "input", "output", "input_transition_ns", "stage")
STAGE_KEYS = ("instance", "cell", "route")
ROUTE_KEYS = ("name", "layer", "width_um", "length_um", "load_ff")

# Transient
RISE_START_NS = 1.0
EDGE_SPACING_NS = 10.0
STEP_DIVISOR = 50.0
SETTLE_FRACTION = 0.01

# OpenSTA report
STA_DONE = "ixlo path done"
STA_SECTION = re.compile(r"^ixlo path (rise|fall) from (\S+)\s*$")
ARRIVAL = re.compile(r"^\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s+data arrival time\s*$")
ENDPOINT_EDGE = r"^\s*(?:[-+]?\d\S*\s+)+([\^v])\s+{port}\s+\({port}\)\s*$"

# OpenSTA output with the SDF
SDF_READ = "ixlo sdf read"
SDF_DONE = "ixlo sdf done"
SDF_ARRIVAL = re.compile(r"^ixlo sdf (rise|fall) from (\S+) ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?) ([\^v])$")
ANNOTATION_HEAD = (re.compile(r"^\s+Not\s*$"), re.compile(r"^Delay type\s+Total\s+Annotated\s+Annotated\s*$"),
                   re.compile(r"^-+$"))
ANNOTATION_ROW = re.compile(r"^(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)"
                            r"\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
ANNOTATION_TOTAL = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
ANNOTATION_LISTS = {"Annotated Arcs": True, "Unannotated Arcs": False}
ANNOTATION_ARC = re.compile(r"^ (delay|internal net|primary input net|primary output net)\s+(\S+) -> (\S+)\s*$")


class PathError(ValueError):
    """A path file that cannot be read, or a path the bench cannot time."""


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    route: Route
    arc: object
    side_inputs: tuple = ()


@dataclass(frozen=True)
class TimedPath:
    name: str
    input: str
    output: str
    input_transition_ns: float
    stages: tuple
    source: str

    def nets(self):
        """(route, driver instance:pin, sink instance:pin or output port) of each stage."""
        ends = []
        for k, stage in enumerate(self.stages):
            if k + 1 < len(self.stages):
                following = self.stages[k + 1]
                sink = f"{following.instance}:{following.input_pin}"
            else:
                sink = self.output
            ends.append((stage.route, f"{stage.instance}:{stage.output_pin}", sink))
        return ends

    @property
    def output_load_ff(self):
        return self.stages[-1].route.load_ff


def log(message):
    print(f"paths: {message}", flush=True)


# Path file

def load_paths(path=DESIGN):
    """Every [[path]] of a path file, in file order."""
    path = Path(path)
    _, tables = read_tables(path, "path", PathError)

    paths = [_path(table, path, number) for number, table in enumerate(tables, 1)]
    names = [timed.name for timed in paths]
    for name in names:
        if names.count(name) > 1:
            raise PathError(f"{path}: path name {name!r} is used twice")
    return paths


def _path(table, source, number):
    label = table.get("name")
    where = f"{source}: path {label!r}" if isinstance(label, str) else f"{source}: path {number}"

    # Check the keys
    check_keys(table, PATH_KEYS, (), where, PathError)

    # Check the names and the input edge
    for key in ("name", "input", "output"):
        if not isinstance(table[key], str) or not NAME.match(table[key]):
            raise PathError(f"{where}: {key} must be letters, digits and underscores, not starting with a digit")
    if table["input"] == table["output"]:
        raise PathError(f"{where}: input and output are the same port {table['input']!r}")
    transition = _number(table["input_transition_ns"], "input_transition_ns", where)
    if transition <= 0:
        raise PathError(f"{where}: input_transition_ns must be positive, got {transition}")

    # Read the stages
    stages = table["stage"]
    if not isinstance(stages, list) or not stages or not all(isinstance(stage, dict) for stage in stages):
        raise PathError(f"{where}: no [[path.stage]] table")
    stages = tuple(_stage(stage, source, f"{where}, stage {k}") for k, stage in enumerate(stages, 1))

    # Check the connections
    instances = [stage.instance for stage in stages]
    nets = [stage.route.name for stage in stages]
    for name in instances:
        if instances.count(name) > 1:
            raise PathError(f"{where}: instance {name!r} is used twice")
    for name in nets:
        if nets.count(name) > 1 or name == table["input"]:
            raise PathError(f"{where}: net {name!r} is used twice")
    if nets[-1] != table["output"]:
        raise PathError(f"{where}: the last stage's route must be named after the output port "
                        f"{table['output']!r}, not {nets[-1]!r}")
    for stage in stages[:-1]:
        if stage.route.load_ff != 0:
            raise PathError(f"{where}: route {stage.route.name!r} ends on a cell pin, whose capacitance comes "
                            f"from the cell, so its load_ff must be 0, not {stage.route.load_ff:g}")

    return TimedPath(name=table["name"], input=table["input"], output=table["output"],
                     input_transition_ns=transition, stages=stages, source=str(source))


def _stage(table, source, where):
    check_keys(table, STAGE_KEYS, (), where, PathError)
    instance = table["instance"]
    if not isinstance(instance, str) or not NAME.match(instance):
        raise PathError(f"{where}: instance must be letters, digits and underscores, not starting with a digit")

    # Take the pins from Ixlo's driver list
    cell = table["cell"]
    if not isinstance(cell, str):
        raise PathError(f"{where}: cell must be a cell name, got {cell!r}")
    try:
        data = driver(cell)
    except ValueError as error:
        raise PathError(f"{where}: unknown cell: {error}") from None
    if len(data.outputs) != 1:
        raise PathError(f"{where}: cell {cell} has {len(data.outputs)} outputs; a path stage needs one")

    # Time the driver's first arc, with every other input held at that arc's side level
    arc = data.arcs[0]
    route = _route(table["route"], source, f"{where} ({instance})", data.full_name)
    return Stage(instance=instance, cell=data.full_name, input_pin=arc.related_pin, output_pin=arc.pin, route=route,
                 arc=arc, side_inputs=tuple(arc.side_inputs))


def _route(table, source, where, cell):
    if not isinstance(table, dict):
        raise PathError(f"{where}: route must be a table with the keys {', '.join(ROUTE_KEYS)}")
    try:
        route = route_from_table(table, where, source, set_name="path")
    except RouteError as error:
        raise PathError(str(error)) from None
    return replace(route, drivers=(cell,))


def _number(value, key, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PathError(f"{where}: {key} must be a finite number, got {value!r}")
    return float(value)


def choose(paths, name):
    """The path of that name, or the only path where no name is given."""
    if name is None:
        if len(paths) != 1:
            raise PathError(f"the path file holds {len(paths)} paths; name one with --path")
        return paths[0]
    for timed in paths:
        if timed.name == name:
            return timed
    raise PathError(f"no path named {name!r}; the file holds {', '.join(timed.name for timed in paths)}")


# Liberty facts

def liberty_facts(liberty, corner, timed):
    """Thresholds of the Liberty, checked against the corner, and the path's cells in it."""
    try:
        header = liberty_header(corner, liberty)
    except KitError as error:
        raise BenchError(f"Liberty header: {error}") from None

    # The bench measures at one threshold per pin, so rise and fall must agree
    levels = {}
    for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        rise, fall = header[f"{name}_rise"], header[f"{name}_fall"]
        if rise != fall:
            raise BenchError(f"{liberty}: {name}_rise {rise:g} and {name}_fall {fall:g} differ")
        levels[name] = rise / 100
    derate = header["slew_derate_from_library"]
    if not derate > 0:
        raise BenchError(f"{liberty}: slew_derate_from_library {derate:g} is not positive")
    levels["slew_derate"] = derate

    # Check that every cell of the path is in the Liberty
    text = Path(liberty).read_text(encoding="utf-8", errors="replace")
    present = set(re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', text, re.MULTILINE))
    for stage in timed.stages:
        if stage.cell not in present:
            raise BenchError(f"{liberty}: no cell {stage.cell} (instance {stage.instance})")
    return levels


def full_ramp_ns(transition_ns, levels):
    """The 0-100% time of a straight ramp whose Liberty slew is the given transition."""
    measured = transition_ns / levels["slew_derate"]
    return measured / (levels["slew_upper_threshold_pct"] - levels["slew_lower_threshold_pct"])


# OpenSTA

def verilog_text(timed):
    """A structural Verilog netlist of the path."""
    inner = [stage.route.name for stage in timed.stages[:-1]]
    lines = [f"// Timed path {timed.name}, written by ixlo.bench.paths", "",
             f"module {timed.name} ({timed.input}, {timed.output});",
             f"  input {timed.input};", f"  output {timed.output};"]
    lines += [f"  wire {name};" for name in inner]
    lines.append("")
    node = timed.input
    for stage in timed.stages:
        pins = [f".{stage.input_pin}({node})"] + [f".{pin}(1'b{level})" for pin, level in stage.side_inputs]
        lines.append(f"  {stage.cell} {stage.instance} ({', '.join(pins)}, .{stage.output_pin}({stage.route.name}));")
        node = stage.route.name
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def write_sta_inputs(timed, corner, folder):
    """Verilog and SPEF of the path in the folder; every far-end load is left out of the SPEF."""
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{timed.name}.v"
    verilog.write_text(verilog_text(timed), encoding="ascii")
    nets = [SpefNet(build_ladder(route, corner), driver_pin, sink, drop_load=True, name=route.name)
            for route, driver_pin, sink in timed.nets()]
    spef = write_spef(nets, corner, folder / f"{timed.name}.spef", design=timed.name)
    return verilog, spef


def sta_environment(timed, liberty, verilog, spef):
    """The settings of the path scripts, over the caller's environment."""
    environment = dict(os.environ)
    environment.update({
        "IXLO_STA_LIBERTY": str(Path(liberty).resolve()),
        "IXLO_STA_VERILOG": str(Path(verilog).resolve()),
        "IXLO_STA_SPEF": str(Path(spef).resolve()),
        "IXLO_STA_TOP": timed.name,
        "IXLO_STA_INPUT": timed.input,
        "IXLO_STA_OUTPUT": timed.output,
        "IXLO_STA_INPUT_TRANSITION_NS": f"{timed.input_transition_ns:.12g}",
        "IXLO_STA_LOAD_PF": f"{timed.output_load_ff / 1000:.12g}",
    })
    return environment


def run_script(script, environment, folder, log_name):
    """Run one OpenSTA script in the folder and keep its output there; returns the output and the exit status."""
    if not script.is_file():
        raise StaError(f"{script} not found")
    try:
        run = subprocess.run(sta_command(script), cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise StaError(f"OpenSTA could not be started: {error}") from None
    (folder / log_name).write_text(run.stdout, encoding="utf-8")
    return run.stdout, run.returncode


def run_sta(timed, liberty, verilog, spef, folder):
    """Run sta/path_delay.tcl and return its output; any warning or error fails."""
    output, status = run_script(SCRIPT, sta_environment(timed, liberty, verilog, spef), folder, "sta.log")
    check_sta_output(output, status, folder / "sta.log")
    return output


def check_sta_output(text, returncode, source="OpenSTA output"):
    """Raise on any warning or error line, a bad status or a missing closing line."""
    problems = output_problems(text, returncode, STA_DONE, "sta")
    if problems:
        raise StaError(f"OpenSTA path delay failed ({source}):\n  " + "\n  ".join(problems))


def parse_arrivals(text, input_port, output_port):
    """{edge of the input: (data arrival time in ns, edge of the output)} from the two reports."""
    sections = {}
    current = None
    for line in text.splitlines():
        match = STA_SECTION.match(line)
        if match:
            edge, port = match.groups()
            if port != input_port:
                raise StaError(f"report section for input {port!r}, expected {input_port!r}")
            if edge in sections:
                raise StaError(f"two report sections for the input {edge}")
            current = sections.setdefault(edge, [])
        elif current is not None:
            current.append(line)

    endpoint = re.compile(ENDPOINT_EDGE.format(port=re.escape(output_port)))
    arrivals = {}
    for edge in EDGES:
        if edge not in sections:
            raise StaError(f"the OpenSTA output has no report for the input {edge}")

        # Read the arrival time
        found = [ARRIVAL.match(line) for line in sections[edge]]
        found = [match for match in found if match]
        if len(found) != 1:
            raise StaError(f"the report for the input {edge} holds {len(found)} data arrival times, expected 1")
        arrival = float(found[0].group(1))
        if not math.isfinite(arrival) or arrival <= 0:
            raise StaError(f"the report for the input {edge} gives a data arrival time of {arrival}")

        # Read the output edge
        edges = [match.group(1) for match in map(endpoint.match, sections[edge]) if match]
        if len(edges) != 1:
            raise StaError(f"the report for the input {edge} shows the output {output_port} {len(edges)} times, "
                           "expected 1")
        arrivals[edge] = (arrival, "rise" if edges[0] == "^" else "fall")
    return arrivals


# SDF

def capacitance_ff(library, liberty):
    """fF in one capacitance unit of the Liberty."""
    try:
        value, unit = library.attribute("capacitive_load_unit")
        scale = {"ff": 1.0, "pf": 1000.0}[unit.strip('"').lower()]
        return float(value) * scale
    except (LibertyReadError, KeyError, ValueError):
        raise BenchError(f"{liberty}: capacitive_load_unit must be a number of pf or ff") from None


def pin_loads_ff(library, liberty, cell, pin):
    """{edge: capacitance (fF)} of a cell's input pin: its rise_ and fall_capacitance where the Liberty gives them, else
    its capacitance, as OpenSTA takes them."""
    unit = capacitance_ff(library, liberty)
    try:
        record = library.one("cell", cell).one("pin", pin)
        loads = {}
        for edge in EDGES:
            key = f"{edge}_capacitance" if f"{edge}_capacitance" in record.simple else "capacitance"
            loads[edge] = record.number(key) * unit
    except LibertyReadError as error:
        raise BenchError(f"{liberty}: {error}") from None
    if not all(math.isfinite(load) and load > 0 for load in loads.values()):
        raise BenchError(f"{liberty}: {cell} pin {pin} capacitance {loads} is not positive")
    return loads


def sdf_stages(timed, liberty):
    """The stages as the SDF writer takes them; a route that ends on a cell pin carries that pin's capacitance from the
    Liberty, which the SPEF leaves out and OpenSTA adds, and the last route keeps its own load on the output port."""
    try:
        library = read_liberty(liberty)
    except LibertyReadError as error:
        raise BenchError(str(error)) from None
    stages = []
    for number, stage in enumerate(timed.stages):
        if number + 1 < len(timed.stages):
            following = timed.stages[number + 1]
            sink = f"{following.instance}/{following.input_pin}"
            loads = pin_loads_ff(library, liberty, following.cell, following.input_pin)
        else:
            sink = timed.output
            loads = {edge: stage.route.load_ff for edge in EDGES}
        stages.append(SdfStage(stage.instance, stage.cell, stage.arc, stage.route, sink, loads))
    return stages


def write_path_sdf(timed, corner, liberty, folder, outcome=stage_outcome, program="ixlo.bench.paths"):
    """Time every stage with Ixlo and write the path's SDF in the folder; returns the file and the timings."""
    stages = sdf_stages(timed, liberty)
    timings = time_stages(stages, corner, timed.input_transition_ns, outcome)
    for stage, timing in zip(stages, timings):
        for edge in EDGES:
            found = timing[edge]
            log(f"{stage.instance} {stage.cell} output {edge} (path input {found.path_edge}): {found.method}, input "
                f"{found.input_ns:.4g} ns, load {stage.load_ff[edge]:.4g} fF, driver {found.driver_delay_ns:.4g} ns, "
                f"wire {found.wire_delay_ns:.4g} ns, far slew {found.far_slew_ns:.4g} ns")
    sdf = write_sdf(folder / f"{timed.name}.sdf", timed.name, program, stages, timings)
    return sdf, timings


def design_sdf(timed, corner, liberty, folder):
    """Verilog, SPEF and SDF of one timed path in the folder, the SDF read back by OpenSTA with no warning and every
    arrival the sum of its values; returns the SDF and OpenSTA's path delay for each output edge (ns). The OpenSTA run
    keeps its log in a folder of the path's own name."""
    verilog, spef = write_sta_inputs(timed, corner, folder)
    sdf, timings = write_path_sdf(timed, corner, liberty, folder, program="ixlo.cli sdf")
    run_folder = folder / timed.name
    run_folder.mkdir(parents=True, exist_ok=True)
    arrivals = parse_sdf_output(run_sta_sdf(timed, liberty, verilog, spef, sdf, run_folder), timed)
    check_sdf_sums(arrivals, timings)
    return sdf, arrivals


def run_sta_sdf(timed, liberty, verilog, spef, sdf, folder):
    """Run sta/path_sdf.tcl and return its output; any warning or error fails."""
    environment = sta_environment(timed, liberty, verilog, spef)
    environment["IXLO_STA_SDF"] = str(Path(sdf).resolve())
    environment["IXLO_STA_REPORT"] = str((folder / "sdf_paths.rpt").resolve())
    output, status = run_script(SDF_SCRIPT, environment, folder, "sta_sdf.log")
    problems = output_problems(output, status, SDF_DONE, "sta")
    if problems:
        raise StaError(f"OpenSTA path delay with the SDF failed ({folder / 'sta_sdf.log'}):\n  " + "\n  ".join(problems))
    return output


def annotation_arcs(timed):
    """The arcs that must take values from the SDF, and those that may not: the input port's own net, which has no route,
    and the arcs from side inputs, which are tied to a rail. Each is (kind, from pin, to pin) as OpenSTA lists it."""
    wanted, untimed = set(), {("primary input net", timed.input, f"{timed.stages[0].instance}/{timed.stages[0].input_pin}")}
    for number, stage in enumerate(timed.stages):
        output = f"{stage.instance}/{stage.output_pin}"
        wanted.add(("delay", f"{stage.instance}/{stage.input_pin}", output))
        untimed |= {("delay", f"{stage.instance}/{pin}", output) for pin, _ in stage.side_inputs}
        if number + 1 < len(timed.stages):
            following = timed.stages[number + 1]
            wanted.add(("internal net", output, f"{following.instance}/{following.input_pin}"))
        else:
            wanted.add(("primary output net", output, timed.output))
    return wanted, untimed


def parse_sdf_output(text, timed):
    """{edge of the input: (data arrival time in ns, edge of the output)} from the SDF run's output, after checking
    that every line is understood, that every driver and route of the path took its values from the SDF and that no
    other arc lacks one."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != SDF_READ:
        raise StaError(f"the SDF run's output does not begin with {SDF_READ!r}")
    if lines[-1] != SDF_DONE:
        raise StaError(f"the SDF run's output does not end with {SDF_DONE!r}")

    # Read every line
    rows, totals, arrivals, listed = {}, [], {}, {True: [], False: []}
    section = None
    for line in lines[1:-1]:
        row, total, arrival, arc = (pattern.match(line) for pattern in (ANNOTATION_ROW, ANNOTATION_TOTAL, SDF_ARRIVAL,
                                                                         ANNOTATION_ARC))
        if row:
            if row.group(1) in rows:
                raise StaError(f"the annotation report gives {row.group(1)} twice")
            rows[row.group(1)] = tuple(int(count) for count in row.groups()[1:])
        elif total:
            totals.append(tuple(int(count) for count in total.groups()))
        elif line in ANNOTATION_LISTS:
            section = ANNOTATION_LISTS[line]
        elif arc and section is not None:
            listed[section].append(arc.groups())
        elif arrival:
            edge, port, value, end = arrival.groups()
            if port != timed.input:
                raise StaError(f"SDF arrival for input {port!r}, expected {timed.input!r}")
            if edge in arrivals:
                raise StaError(f"two SDF arrivals for the input {edge}")
            value = float(value)
            if not math.isfinite(value) or value <= 0:
                raise StaError(f"the SDF arrival for the input {edge} is {value}")
            arrivals[edge] = (value, "rise" if end == "^" else "fall")
        elif not any(head.match(line) for head in ANNOTATION_HEAD):
            raise StaError(f"unparsed line in the SDF run's output: {line!r}")

    # Check the counts against the lists
    for name, (total, annotated, missing) in rows.items():
        if annotated + missing != total:
            raise StaError(f"the annotation report gives {name} as {total} = {annotated} + {missing}")
    if len(totals) != 1 or not rows or totals[0] != tuple(map(sum, zip(*rows.values()))):
        raise StaError(f"the annotation report's totals {totals} do not match its rows")
    for annotated, count in ((True, totals[0][1]), (False, totals[0][2])):
        if len(listed[annotated]) != count:
            raise StaError(f"the annotation report counts {count} {'' if annotated else 'un'}annotated arcs but lists "
                           f"{len(listed[annotated])}")

    # Check each arc
    wanted, untimed = annotation_arcs(timed)
    lacking = sorted(wanted - set(listed[True]))
    if lacking:
        raise StaError("no value from the SDF on " + ", ".join(f"{kind} {start} -> {stop}" for kind, start, stop in lacking))
    stray = [arc for arc in listed[False] if arc not in untimed]
    if stray:
        raise StaError("no value from the SDF on " + ", ".join(f"{kind} {start} -> {stop}" for kind, start, stop in stray))
    missing = [edge for edge in EDGES if edge not in arrivals]
    if missing:
        raise StaError(f"the SDF run's output has no arrival for the input {' or '.join(missing)}")
    return arrivals


def check_sdf_sums(arrivals, timings):
    """Check that OpenSTA's arrival with the SDF is the sum of the SDF's values along the path, to their rounding."""
    tolerance = 1e-6 * (2 * len(timings) + 1)
    for edge in EDGES:
        found = [timing for stage in timings for timing in stage.values() if timing.path_edge == edge]
        total = sum(timing.far_delay_ns for timing in found)
        if abs(arrivals[edge][0] - total) > tolerance:
            raise StaError(f"for the input {edge}, OpenSTA's arrival with the SDF is {arrivals[edge][0]:.6f} ns but "
                           f"the SDF's values add up to {total:.6f} ns")


# ngspice

def stage_card(stage, netlist, input_node, output_node):
    """An X card for the stage's cell with its ports connected by name."""
    nodes = {stage.input_pin: input_node, stage.output_pin: output_node}
    nodes |= {pin: "vpwr" if level else "0" for pin, level in stage.side_inputs}
    ports = spice.subckt_ports(netlist, stage.cell)
    return spice.instance_card(stage.instance, stage.cell, ports, nodes, "vpwr", BenchError, netlist)


def subcircuit_file(netlists, cell):
    """The first netlist that holds the cell's subcircuit, itself or through the files it includes."""
    for netlist in map(Path, netlists):
        if not netlist.is_file():
            raise BenchError(f"{netlist}: cannot read the netlist")
        try:
            spice.subckt_ports(netlist, cell)
        except spice.SpiceError:
            continue
        return netlist
    raise BenchError(f"no .subckt {cell} in {', '.join(str(netlist) for netlist in netlists)} "
                     "or the files they include")


def route_prefix(route):
    return f"route_{route.name}"


def path_deck(timed, corner, header, netlists, levels):
    """The ngspice deck of the whole path with one input rise and one input fall."""
    ramp = full_ramp_ns(timed.input_transition_ns, levels)
    rise_start = RISE_START_NS
    fall_start = rise_start + EDGE_SPACING_NS
    stop = fall_start + EDGE_SPACING_NS

    # Find each cell's subcircuit
    sources = {stage.instance: subcircuit_file(netlists, stage.cell) for stage in timed.stages}

    # Connect stages through the reference ladders
    stages, routes = [], []
    node = timed.input
    for stage in timed.stages:
        prefix = route_prefix(stage.route)
        stages.append(stage_card(stage, sources[stage.instance], node, f"{prefix}_in"))
        routes.append(write_reference(stage.route, corner, prefix).rstrip("\n"))
        node = f"{prefix}_out"

    includes = "\n".join(f'.include "{Path(netlist).resolve()}"' for netlist in dict.fromkeys(netlists))
    return spice.render(
        "path", path=timed.name, corner=corner.name, input=timed.input, output=timed.output,
        header=Path(header).resolve(), includes=includes, options=OPTIONS,
        rise_start=f"{rise_start:.9g}n", rise_end=f"{rise_start + ramp:.9g}n",
        fall_start=f"{fall_start:.9g}n", fall_end=f"{fall_start + ramp:.9g}n",
        stages="\n".join(stages), routes="\n".join(routes),
        step="1p", stop=f"{stop:.9g}n", max_step=f"{ramp / STEP_DIVISOR * 1000:.6g}p",
        input_threshold=f"{levels['input_threshold_pct']:.9g}", output_threshold=f"{levels['output_threshold_pct']:.9g}",
        output_node=node)


def simulate(deck_text, folder):
    """Run the deck afresh with ngspice in the folder and return the log; never from the cache.

    The sign-off tool checks that ngspice itself opened the netlist it gave, so a cached log
    would not do.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise spice.SpiceError(f"ngspice could not be started: {error}") from None
    (folder / "deck.log").write_text(run.stdout)
    scan_errors(run.stdout, folder)
    if run.returncode != 0:
        raise spice.SpiceError(f"{folder}: ngspice exited with status {run.returncode}; see {folder / 'deck.log'}")
    return run.stdout


def spice_delays(values):
    """{edge of the input: (delay in ns, edge of the output)} from the measures, after the settle checks."""
    names = ("delay_rise", "delay_fall", "level_before_rise", "level_before_fall", "level_end", "supply")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the ngspice log lacks the measures {', '.join(missing)}")
    supply = values["supply"]
    if not supply > 0:
        raise BenchError(f"the supply measured {supply:g} V")

    # Check that the output sat at a rail before each edge and at the end
    tolerance = SETTLE_FRACTION * supply
    start = values["level_before_rise"]
    if abs(start) <= tolerance:
        first, second = 0.0, supply
    elif abs(start - supply) <= tolerance:
        first, second = supply, 0.0
    else:
        raise BenchError(f"the output sat at {start:.4g} V before the input rise, not within 1% of a rail")
    for name, rail in (("level_before_fall", second), ("level_end", first)):
        if abs(values[name] - rail) > tolerance:
            raise BenchError(f"the output sat at {values[name]:.4g} V, not within 1% of {rail:g} V, "
                             f"{'before the input fall' if name == 'level_before_fall' else 'at the end of the run'}")

    # Keep each delay inside its own edge's window
    delays = {}
    for edge in EDGES:
        delay_ns = values[f"delay_{edge}"] * 1e9
        if not 0 < delay_ns < EDGE_SPACING_NS:
            raise BenchError(f"the delay for the input {edge} is {delay_ns:.4g} ns, outside its "
                             f"{EDGE_SPACING_NS:g} ns window")
        output_rises = (first == 0.0) == (edge == "rise")
        delays[edge] = (delay_ns, "rise" if output_rises else "fall")
    return delays


# Figures

def error_pct(sta_ns, spice_ns):
    """100 * (sta - spice) / spice."""
    if not spice_ns > 0:
        raise BenchError(f"the ngspice delay {spice_ns} ns is not positive")
    return 100.0 * (sta_ns - spice_ns) / spice_ns


def worst_error(rise_pct, fall_pct):
    """The error of larger magnitude, as a magnitude."""
    return max(abs(rise_pct), abs(fall_pct))


def error_figures(arrivals, delays, prefix):
    """The error of each edge and the worst of the two, under names that begin with the prefix."""
    values = {f"{prefix}_{edge}_error_pct": error_pct(arrivals[edge][0], delays[edge][0]) for edge in EDGES}
    values[f"{prefix}_error_pct"] = worst_error(*values.values())
    return values


def check_polarity(arrivals, delays, timer="OpenSTA"):
    for edge in EDGES:
        if arrivals[edge][1] != delays[edge][1]:
            raise BenchError(f"polarity mismatch: for the input {edge}, {timer} reports the output {arrivals[edge][1]} "
                             f"and ngspice the output {delays[edge][1]}")


def figures(arrivals, delays):
    """The printed figures, after checking that OpenSTA and ngspice agree on each output edge."""
    check_polarity(arrivals, delays)
    values = {}
    for edge in EDGES:
        values[f"sta_{edge}_ns"] = arrivals[edge][0]
    for edge in EDGES:
        values[f"spice_{edge}_ns"] = delays[edge][0]
    return values | error_figures(arrivals, delays, "path")


def sdf_figures(arrivals, delays):
    """The printed figures of the timing with the SDF, against the same ngspice run."""
    check_polarity(arrivals, delays, "OpenSTA with the SDF")
    values = {f"sdf_{edge}_ns": arrivals[edge][0] for edge in EDGES}
    return values | error_figures(arrivals, delays, "sdf_path")


# Command

@dataclass
class Setting:
    corner: object
    header: Path
    netlists: list
    folder: Path
    signoff: bool


def setting(corner_name, environment):
    """Corner, model header, netlists and folder, from the sign-off tool's environment or Ixlo's own."""
    given = [key for key in SIGNOFF_KEYS if environment.get(key)]
    if given and len(given) != len(SIGNOFF_KEYS):
        missing = [key for key in SIGNOFF_KEYS if key not in given]
        raise BenchError(f"{', '.join(given)} set but {', '.join(missing)} not; the sign-off tool sets all four")

    # Run under the sign-off tool
    if given:
        name = environment["SIGNOFF_CORNER"]
        if corner_name and corner_name != name:
            raise BenchError(f"--corner {corner_name} disagrees with SIGNOFF_CORNER={name}")
        corner = _corner(name)
        for key, value in (("SIGNOFF_VDD", corner.vdd), ("SIGNOFF_TEMP", corner.temp)):
            if environment.get(key) and not math.isclose(float(environment[key]), value, abs_tol=1e-9):
                raise BenchError(f"{key}={environment[key]} disagrees with Ixlo's corner {corner.name} ({value:g})")
        header, netlist, folder = (Path(environment[key]) for key in SIGNOFF_KEYS[1:])
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} not found")
        return Setting(corner, header, [netlist], folder, True)

    # Run alone with Ixlo's own models and extracted netlists
    if not corner_name:
        raise BenchError("no corner: pass --corner or run under the sign-off tool")
    corner = _corner(corner_name)
    folder = BUILD / "paths" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* Ixlo model lines at {corner.name}\n" + "\n".join(spice.model_lines(corner)) + "\n")
    return Setting(corner, header, None, folder, False)


def _corner(name):
    try:
        return corner_named(name)
    except ValueError as error:
        raise BenchError(str(error)) from None


def run_bench(timed, chosen, liberty):
    """Both timings of the path; returns the figures."""
    corner = chosen.corner
    folder = chosen.folder / timed.name
    netlists = chosen.netlists
    if netlists is None:
        netlists = [netlist_path(cell) for cell in dict.fromkeys(stage.cell for stage in timed.stages)]

    levels = liberty_facts(liberty, corner, timed)
    log(f"{timed.name} at {corner.name}, {len(timed.stages)} stages, input transition "
        f"{timed.input_transition_ns:g} ns, output load {timed.output_load_ff:g} fF")

    # Time the path with OpenSTA
    verilog, spef = write_sta_inputs(timed, corner, folder / "sta")
    log(f"running OpenSTA in {folder / 'sta'}")
    arrivals = parse_arrivals(run_sta(timed, liberty, verilog, spef, folder / "sta"), timed.input, timed.output)

    # Time the path with Ixlo's SDF
    log("timing each stage with Ixlo for the SDF")
    sdf, timings = write_path_sdf(timed, corner, liberty, folder / "sta")
    log(f"running OpenSTA with {sdf.name} in {folder / 'sta'}")
    output = run_sta_sdf(timed, liberty, verilog, spef, sdf, folder / "sta")
    sdf_arrivals = parse_sdf_output(output, timed)
    check_sdf_sums(sdf_arrivals, timings)

    # Simulate the path with ngspice
    deck = path_deck(timed, corner, chosen.header, netlists, levels)
    log(f"running ngspice in {folder / 'spice'}")
    delays = spice_delays(spice.measures(simulate(deck, folder / "spice"), source=str(folder / "spice" / "deck.log")))

    return figures(arrivals, delays) | sdf_figures(sdf_arrivals, delays)


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(description="Time a path with OpenSTA and ngspice and print the mismatch.")
    parser.add_argument("--corner", help="corner name when run alone")
    parser.add_argument("--path", help="path name; needed when the file holds more than one")
    parser.add_argument("--design", default=str(DESIGN), help="path file (default designs/paths.toml)")
    parser.add_argument("--liberty", help="Liberty file (default lib/ixlo_CORNER.lib)")
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    try:
        chosen = setting(arguments.corner, environment)
        timed = choose(load_paths(arguments.design), arguments.path)
        liberty = Path(arguments.liberty) if arguments.liberty else ROOT / "lib" / f"ixlo_{chosen.corner.name}.lib"
        if not liberty.is_file():
            raise BenchError(f"{liberty} not found")
        print(f"Liberty used: {shown(liberty)}", flush=True)
        values = run_bench(timed, chosen, liberty)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"paths bench failed: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
