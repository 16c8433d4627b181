"""Driver stage tables."""

import argparse
import hashlib
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ixlo.cells.drivers import driver as driver_named
from ixlo.cells.structure import FORCED_PORT, STRUCTURES, CellNetlist, StructureError, find_structure, forced_subckt
from ixlo.cells.table import CharError, OutsideTable, char_path, merge_char_file, read_char_file
from ixlo import progress
from ixlo.corners import Corner, corner as corner_named
from ixlo.paths import BUILD, ROOT
from ixlo.pool import run_jobs
from ixlo.spice import SpiceError, instance_card, measures, model_lines, ngspice_version, render, run
from ixlo.spice.runner import run_folder

# Voltage axis of every table; the three-axis output stages take a coarser step, since a 40 mV cube of 61 planes cost
# about 225 s of one ngspice run a table and set characterisation's time
AXIS_MARGIN = 0.4
AXIS_STEP = 0.04
THREE_AXIS_STEP = 0.08
AXIS_TOLERANCE = 1e-9
EDGE_TOLERANCE = 1e-12

# Capacitance grid
AC_POINTS = 9
AC_FREQUENCY = 1e6

# Operating point checks
CHECK_LIMIT = 0.01
CHECK_LOW = 0.02
CHECK_FLOOR = 0.01

OPTIONS = "klu reltol=1e-4 abstol=1e-13 vntol=1e-7"
INTERNAL_NODE = "stage_int"
UNITS = {"voltage": "V", "current": "mA", "capacitance": "pF"}
CAPACITANCES = ("output", "internal", "input_output", "input_internal", "internal_output")
INTERNAL_CAPACITANCES = ("internal", "input_internal", "internal_output")


class StageError(RuntimeError):
    pass


def log(message):
    print(f"[stages {time.strftime('%H:%M:%S')}] {message}", flush=True)
    progress.note(message)


# Tables

class StageTable:
    """A stage current (mA) on a uniform voltage grid of 2 or 3 axes, with multilinear interpolation.

    A voltage below the first or past the last axis point raises OutsideTable;
    the end points themselves are inside. On a grid line the gradient is taken
    from the interval above it, and on the last point from the last interval.
    """

    def __init__(self, axis_first, step, count, values, name="stage table"):
        array = np.array(values, dtype=float)
        if array.ndim not in (2, 3) or any(size != count for size in array.shape):
            raise ValueError(f"{name}: shape {array.shape} is not {count} points on each of 2 or 3 axes")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name}: holds a value that is not finite")
        if count < 2 or not step > 0:
            raise ValueError(f"{name}: axis of {count} points and step {step} V")
        array.setflags(write=False)
        self.name = name
        self.first = float(axis_first)
        self.step = float(step)
        self.count = int(count)
        self.last = self.first + self.step * (self.count - 1)
        self.dimensions = array.ndim
        self.values = array
        self._flat = array.ravel().tolist()
        self._low = self.first - EDGE_TOLERANCE
        self._high = self.last + EDGE_TOLERANCE
        self._top = self.count - 2
        self._inverse = 1.0 / self.step

    def _outside(self, volts, axis):
        raise OutsideTable(f"{self.name}: axis {axis + 1} at {volts!r} V lies outside the table "
                           f"({self.first:g} to {self.last:g} V)")

    def _locate(self, volts, axis):
        if not self._low <= volts <= self._high:
            self._outside(volts, axis)
        position = (volts - self.first) * self._inverse
        index = int(position)
        if index > self._top:
            index = self._top
        return index, position - index

    def value(self, *volts):
        return self.value_and_gradient(*volts)[0]

    def gradient(self, *volts):
        return self.value_and_gradient(*volts)[1]

    def value_and_gradient(self, *volts):
        """Value and partial derivatives (mA/V) of the interpolant."""
        # Locate the first two axes in line, since the integrator calls this about a million times per run
        if len(volts) != self.dimensions:
            raise ValueError(f"{self.name}: {len(volts)} voltages for a table of {self.dimensions} axes")
        low_edge, high_edge, first, scale, top = self._low, self._high, self.first, self._inverse, self._top
        x, y = volts[0], volts[1]
        if not low_edge <= x <= high_edge:
            self._outside(x, 0)
        if not low_edge <= y <= high_edge:
            self._outside(y, 1)
        position = (x - first) * scale
        i = int(position)
        if i > top:
            i = top
        u = position - i
        position = (y - first) * scale
        j = int(position)
        if j > top:
            j = top
        v = position - j
        values = self._flat
        n = self.count
        if self.dimensions == 2:
            k = i * n + j
            f00 = values[k]
            f01 = values[k + 1]
            f10 = values[k + n]
            f11 = values[k + n + 1]
            low = f00 + v * (f01 - f00)
            high = f10 + v * (f11 - f10)
            return low + u * (high - low), ((high - low) * scale, (f01 - f00 + u * (f11 - f10 - f01 + f00)) * scale)
        m, w = self._locate(volts[2], 2)
        k = (i * n + j) * n + m
        plane = n * n

        # Reduce along the third axis, keeping its differences for the third slope
        da = values[k + 1] - values[k]
        db = values[k + n + 1] - values[k + n]
        dc = values[k + plane + 1] - values[k + plane]
        dd = values[k + plane + n + 1] - values[k + plane + n]
        a = values[k] + w * da
        b = values[k + n] + w * db
        c = values[k + plane] + w * dc
        d = values[k + plane + n] + w * dd
        low = a + v * (b - a)
        high = c + v * (d - c)
        slope_2 = ((b - a) + u * ((d - c) - (b - a))) * scale
        low_3 = da + v * (db - da)
        slope_3 = (low_3 + u * (dc + v * (dd - dc) - low_3)) * scale
        return low + u * (high - low), ((high - low) * scale, slope_2, slope_3)


def axis_for(vdd, step=AXIS_STEP):
    """First point, step and count of the voltage axis at a supply of vdd."""
    count = round((vdd + 2 * AXIS_MARGIN) / step) + 1
    last = -AXIS_MARGIN + step * (count - 1)
    if abs(last - (vdd + AXIS_MARGIN)) > AXIS_TOLERANCE:
        raise StageError(f"a supply of {vdd} V is not a whole number of {step} V steps")
    return -AXIS_MARGIN, step, count


def table_axis(vdd, dimensions):
    """The axis of a table of two or three axes."""
    return axis_for(vdd, THREE_AXIS_STEP if dimensions == 3 else AXIS_STEP)


def axis_values(first, step, count):
    return [round(first + k * step, 12) for k in range(count)]


def check_key(index, name, point):
    """The deck's name of one operating-point check; the first point of a table keeps the plain name."""
    return f"check{index}_{name}" + (f"_{point}" if point else "")


def between_points(volts, first, step):
    """The midpoint of the grid interval that holds volts."""
    return round(first + (math.floor((volts - first) / step + 1e-9) + 0.5) * step, 12)


def check_miss(ngspice, table_value):
    """Relative miss of a table value against ngspice's current."""
    if ngspice == 0:
        raise StageError("an operating point check at zero current cannot be judged")
    return abs(table_value - ngspice) / abs(ngspice)


def check_passes(ngspice, table_value, limit=CHECK_LIMIT):
    return check_miss(ngspice, table_value) <= limit


# Arcs, circuits and decks

@dataclass(frozen=True)
class Entry:
    """One physical stage of an arc: pins, side state and structure."""

    related_pin: str
    pin: str
    when: str | None
    side: tuple
    output_rises: bool
    structure: object
    circuit: int
    enabled_level: int = 0

    @property
    def label(self):
        when = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{self.pin}{when}"

    @property
    def kind(self):
        return self.structure.kind

    @property
    def forced(self):
        """Forced nodes in the order input, internal, output."""
        if self.kind == "one_stage":
            return [self.related_pin.lower(), self.pin.lower()]
        return [self.related_pin.lower(), INTERNAL_NODE, self.pin.lower()]

    def tables(self):
        """Name, axis nodes and the node whose current it holds, of every table."""
        source, internal, output = self.related_pin.lower(), INTERNAL_NODE, self.pin.lower()
        if self.kind == "one_stage":
            return [("output_stage", [source, output], output)]
        if self.kind == "two_stage":
            return [("stage_1", [source, internal], internal), ("output_stage", [internal, output], output)]
        return [("stage_1", [source, internal], internal), ("output_stage", [source, internal, output], output)]


@dataclass(frozen=True)
class Circuit:
    """One arrangement of forced nodes, loaded as a circuit of its own."""

    number: int
    subckt: str
    netlist: str
    ports: tuple
    internal: object
    copy_text: str | None = None

    @property
    def forced_label(self):
        return f"net {self.internal.label} forced" if self.internal is not None else "pins forced"


class StageDecks:
    """The DC and AC decks of the stages of one cell at one corner."""

    def __init__(self, cell, corner, models, inputs, outputs, circuits, entries):
        self.cell = cell
        self.corner = corner
        self.models = models
        self.vdd = corner.vdd
        self.inputs = tuple(inputs)
        self.outputs = tuple(outputs)
        self.circuits = list(circuits)
        self.entries = list(entries)
        self.axis = axis_for(self.vdd)

    def axis_of(self, axes):
        return table_axis(self.vdd, len(axes))

    # Circuit text

    def instance(self, circuit):
        """The X card of the circuit's subcircuit with its ports connected by name."""
        nodes = {pin: pin.lower() for pin in self.inputs + self.outputs}
        if circuit.internal is not None:
            nodes[FORCED_PORT] = INTERNAL_NODE
        return instance_card("dut", circuit.subckt, circuit.ports, nodes, "vdd", StageError, self.cell)

    def circuit_text(self, circuit, analysis):
        nodes = [pin.lower() for pin in self.inputs + self.outputs]
        if circuit.internal is not None:
            nodes.append(INTERNAL_NODE)
        sources = [f"V_{node} {node} 0 dc 0 ac 0" for node in nodes]
        return render(
            "stage_circuit",
            analysis=analysis,
            cell=self.cell,
            corner=self.corner.name,
            number=circuit.number,
            forced=circuit.forced_label,
            models=self.models,
            options=OPTIONS,
            netlist=circuit.netlist,
            vdd=f"{self.vdd:g}",
            sources="\n".join(sources),
            instance=self.instance(circuit),
        )

    def deck(self, analysis, steps):
        """Deck text and the files it loads from its run folder, from the steps of each circuit.

        Each arrangement of forced nodes is a circuit of its own, loaded in turn
        with source: a second instance in one circuit would be evaluated at every
        point of every sweep and about double the run time.
        """
        files = {}
        lines = []
        for circuit in self.circuits:
            if circuit.copy_text is not None:
                files[circuit.netlist] = circuit.copy_text
            if circuit.number > 0:
                name = f"circuit_{circuit.number}.cir"
                files[name] = self.circuit_text(circuit, analysis) + "\n.end\n"
                lines += ["remcirc", f"source {name}"]
            lines += steps[circuit.number]
        text = render("stages", circuit=self.circuit_text(self.circuits[0], analysis), steps="\n".join(lines))
        return text, files

    def side_steps(self, entry):
        side = dict(entry.side)
        steps = []
        for pin in self.inputs:
            if pin != entry.related_pin:
                steps.append(f"alter v_{pin.lower()} dc={side[pin] * self.vdd:g}")
        return steps

    def saves(self, circuit):
        nodes = [pin.lower() for pin in self.inputs + self.outputs]
        if circuit.internal is not None:
            nodes.append(INTERNAL_NODE)
        return "save " + " ".join(f"v({node}) i(v_{node})" for node in nodes)

    # DC deck

    def table_file(self, index, table):
        return f"entry{index}_{table}.data"

    def check_bias(self, entry, axes, current):
        """An off-grid point at which the stage drives hard.

        The input sits at the level that enables the output, the internal net at
        the complement (a CMOS stage inverts) and the node whose current the
        table holds near mid-supply.
        """
        first, step, _ = self.axis_of(axes)
        low = between_points(CHECK_LOW, first, step)
        high = between_points(self.vdd - CHECK_LOW, first, step)
        levels = {entry.related_pin.lower(): high if entry.enabled_level else low,
                  INTERNAL_NODE: low if entry.enabled_level else high}
        levels[current] = between_points(self.vdd / 2, first, step)
        return [levels[node] for node in axes]

    def check_points(self, entry, axes, current):
        """Labelled bias points at which a table is checked against an operating point.

        Every table is checked midway between grid points on all its axes. A three-axis table, on its coarser grid, is
        also checked off the grid on one axis at a time with the others on grid points, and in the end interval of each
        axis on the side of the first point, where the stage still conducts: at the other end of the input and internal
        axes the stage is off and its current is too small to judge.
        """
        base = self.check_bias(entry, axes, current)
        points = [("midway", base)]
        if len(axes) < 3:
            return points
        first, step, count = self.axis_of(axes)
        last = first + step * (count - 1)
        on_grid = [round(volts - step / 2, 12) for volts in base]
        for k, node in enumerate(axes):
            points.append((f"off the grid on {node}", [base[k] if j == k else on_grid[j] for j in range(len(axes))]))
        for k, node in enumerate(axes):
            end = round(last - step / 2, 12) if base[k] >= self.vdd / 2 else round(first + step / 2, 12)
            side = "last" if base[k] >= self.vdd / 2 else "first"
            points.append((f"{side} interval of {node}", [end if j == k else base[j] for j in range(len(axes))]))
        return points

    def dc_steps(self):
        middle = f"{self.vdd / 2:g}"
        steps = {circuit.number: [self.saves(circuit)] for circuit in self.circuits}
        for index, entry in enumerate(self.entries):
            lines = steps[entry.circuit]
            lines += self.side_steps(entry)

            # Sweep each table; forced nodes off its axes wait at mid-supply
            for name, axes, current in entry.tables():
                first, step, count = self.axis_of(axes)
                sweep = f"{first:.4f} {first + step * (count - 1):.4f} {step:.4f}"
                output = self.table_file(index, name)
                lines += [f"alter v_{node} dc={middle}" for node in entry.forced if node not in axes]
                written = " ".join(f"v({node})" for node in axes) + f" i(v_{current})"
                if len(axes) == 2:
                    lines += [f"dc v_{axes[1]} {sweep} v_{axes[0]} {sweep}", f"wrdata {output} {written}", "destroy all"]
                    continue
                for volts in axis_values(first, step, count):
                    lines += [f"alter v_{axes[0]} dc={volts:.4f}", f"dc v_{axes[2]} {sweep} v_{axes[1]} {sweep}",
                              f"wrdata {output} {written}", "destroy all"]

            # Check each table at its operating points after the sweeps
            for name, axes, current in entry.tables():
                for point, (_, bias) in enumerate(self.check_points(entry, axes, current)):
                    key = check_key(index, name, point)
                    lines += [f"alter v_{node} dc={volts:g}" for node, volts in zip(axes, bias)]
                    lines += [f"alter v_{node} dc={middle}" for node in entry.forced if node not in axes]
                    lines += ["op", f"let {key} = i(v_{current})", f"print {key}", "destroy all"]
        return steps

    def dc_outputs(self):
        return [self.table_file(index, name) for index, entry in enumerate(self.entries) for name, _, _ in entry.tables()]

    def read_table(self, folder, index, name, axes):
        """A swept table in mA from its wrdata file, with every axis checked."""
        first, step, count = self.axis_of(axes)
        path = Path(folder) / self.table_file(index, name)
        where = f"{path} ({self.cell} {self.entries[index].label} {name})"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise StageError(f"{where}: cannot read the swept data: {error}") from None
        dimensions = len(axes)
        rows = count**dimensions
        if data.shape != (rows, dimensions + 2):
            raise StageError(f"{where}: {data.shape[0]} rows of {data.shape[1]} columns, expected {rows} rows of "
                             f"{dimensions + 2} columns ({count} points on each axis)")
        if not np.all(np.isfinite(data)):
            raise StageError(f"{where}: holds a value that is not finite")

        # Compare every axis column with the expected axis
        expected = np.array(axis_values(first, step, count))
        grids = np.meshgrid(*([expected] * dimensions), indexing="ij")
        columns = [grid.ravel() for grid in grids]
        for column, (label, wanted) in enumerate([("sweep scale", columns[-1])] +
                                                 [(f"v({node})", columns[k]) for k, node in enumerate(axes)]):
            miss = np.abs(data[:, column] - wanted)
            worst = int(np.argmax(miss))
            if miss[worst] > AXIS_TOLERANCE:
                raise StageError(f"{where}: {label} is {data[worst, column]!r} V at row {worst + 1}, "
                                 f"expected {wanted[worst]!r} V")
        return data[:, -1].reshape((count,) * dimensions) * 1e3

    # AC deck

    def ac_biases(self, entry):
        """Bias points (input, internal net or None, output) of an entry's capacitance grid.

        A one-stage arc takes a 9 by 9 grid of its input and output. Where an internal net drives the output, the grid
        spans the internal net and the output instead, once with the input at each rail: the output stage switches
        while the input has already reached, or nearly reached, its new rail, and a grid that held the internal net at
        its static level would see that stage only at its rails.
        """
        levels = [self.vdd * a / (AC_POINTS - 1) for a in range(AC_POINTS)]
        if entry.kind == "one_stage":
            return [(a, None, b) for a in levels for b in levels]
        return [(rail, a, b) for rail in (0.0, self.vdd) for a in levels for b in levels]

    def ac_steps(self):
        steps = {circuit.number: [self.saves(circuit)] for circuit in self.circuits}
        for index, entry in enumerate(self.entries):
            lines = steps[entry.circuit]
            lines += self.side_steps(entry)
            forced = entry.forced
            for k, (vin, vint, vout) in enumerate(self.ac_biases(entry)):
                lines += [f"alter v_{forced[0]} dc={vin:.9g}", f"alter v_{forced[-1]} dc={vout:.9g}"]
                if vint is not None:
                    lines.append(f"alter v_{INTERNAL_NODE} dc={vint:.9g}")
                for s, excited in enumerate(forced):
                    lines.append(f"alter @v_{excited}[acmag]=1")
                    lines.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
                    names = []
                    for r, node in enumerate(forced):
                        name = f"ac{index}_{k}_{s}{r}"
                        lines.append(f"let {name} = imag(i(v_{node}))")
                        names.append(name)
                    lines += [f"print {' '.join(names)}", f"alter @v_{excited}[acmag]=0", "destroy all"]
        return steps

    def capacitances(self, values, index, source):
        """Capacitance figures (pF) of one entry over the bias grid: means, spreads and the worst asymmetry.

        The Miller terms of the input come from the row of the node that they
        charge (output or internal), because the input is driven by a source and
        its own row does not enter the stage equations. The term between the
        internal net and the output enters both rows, so it is their mean. The
        transistors' transcapacitances are not reciprocal, and asymmetry gives
        the largest relative difference between the two entries of each pair.
        """
        entry = self.entries[index]
        forced = entry.forced
        omega = 2 * math.pi * AC_FREQUENCY
        samples = {name: [] for name in CAPACITANCES}
        asymmetry = {}
        out = len(forced) - 1
        pairs = {"input_output": (out, 0)}
        if len(forced) == 3:
            pairs.update(input_internal=(1, 0), internal_output=(out, 1))
        for k, bias in enumerate(self.ac_biases(entry)):
            matrix = np.zeros((len(forced), len(forced)))
            for s in range(len(forced)):
                for r in range(len(forced)):
                    name = f"ac{index}_{k}_{s}{r}"
                    if name not in values:
                        raise StageError(f"{source}: no value for {name} ({self.cell} {entry.label}, bias {bias})")

                    # Take row r, column s: the charge that node r gives the cell per volt at node s
                    matrix[r, s] = -values[name] / omega * 1e12
            for r in range(len(forced)):
                if not matrix[r, r] > 0:
                    raise StageError(f"{source}: {self.cell} {entry.label}: capacitance at {forced[r]} is "
                                     f"{matrix[r, r]:.4g} pF at bias {bias}")

            # Collect the figures of this bias
            samples["output"].append(matrix[out, out])
            if len(forced) == 3:
                samples["internal"].append(matrix[1, 1])
            for name, (r, s) in pairs.items():
                if name == "internal_output":
                    samples[name].append(-(matrix[r, s] + matrix[s, r]) / 2)
                else:
                    samples[name].append(-matrix[r, s])
                larger = max(abs(matrix[r, s]), abs(matrix[s, r]))
                if larger > 0:
                    asymmetry[name] = max(asymmetry.get(name, 0.0), abs(matrix[r, s] - matrix[s, r]) / larger)
        means = {name: (float(np.mean(items)) if items else None) for name, items in samples.items()}
        spreads = {name: ([float(min(items)), float(max(items))] if items else None) for name, items in samples.items()}
        return means, spreads, asymmetry


# Cell plans

def enabled_level(driver, related_pin, pin, side):
    """The input level at which a three-state output is driven; 0 for other outputs."""
    try:
        return driver.enabled_level(related_pin, pin, side)
    except ValueError as error:
        raise StageError(str(error)) from None


def plan(driver, netlist):
    """Entries and circuits of a driver: one entry per related pin, output and side state."""
    groups = {}
    for arc in driver.arcs:
        key = (arc.related_pin, arc.pin, tuple(sorted(arc.side_inputs)))
        groups.setdefault(key, []).append(arc)

    entries, circuits, numbers = [], [], {}
    for (related_pin, pin, side), arcs in groups.items():
        whens = {arc.when for arc in arcs}
        rises = {driver.output_rises(arc) for arc in arcs}
        if len(whens) != 1 or len(rises) != 1:
            raise StageError(f"{driver.name}: arcs {related_pin}->{pin} with side state {dict(side)} differ in "
                             f"when ({whens}) or direction ({rises})")
        structure = find_structure(netlist, related_pin, pin)

        # Share one circuit between entries that force the same nodes
        key = structure.internal
        if key not in numbers:
            numbers[key] = len(circuits)
            number = numbers[key]
            if key is None:
                circuits.append(Circuit(number, netlist.cell, str(netlist.path), tuple(netlist.ports), None))
            else:
                name = f"{netlist.cell}__forced_{number}"
                circuits.append(Circuit(number, name, f"forced_{number}.spice", (*netlist.ports, FORCED_PORT), key,
                                        forced_subckt(netlist, key, name)))
        entries.append(Entry(related_pin, pin, whens.pop(), side, rises.pop(), structure, numbers[key],
                             enabled_level(driver, related_pin, pin, dict(side))))
    return entries, circuits


def run_decks(decks, analysis, steps, name, netlists, outputs=()):
    """Write the loaded files into the run folder, run the deck and return its values and its run folder."""
    folder = run_folder(name)
    folder.mkdir(parents=True, exist_ok=True)
    text, files = decks.deck(analysis, steps)
    for file_name, content in files.items():
        (folder / file_name).write_text(content)
    log_text = run(text, name, netlists=[*netlists, *(folder / file_name for file_name in files)], outputs=outputs)
    return measures(log_text, source=f"{folder}/deck.log"), folder


def significant(value):
    return float(f"{value:.9g}")


def nested(array):
    if array.ndim == 1:
        return [significant(value) for value in array]
    return [nested(part) for part in array]


# Characterisation of one cell at one corner

@dataclass
class Job:
    cell: str
    corner: Corner


def characterize_stages(job):
    """Stage tables of one cell at one corner, merged into build/char/CELL/CORNER.json."""
    started = time.time()
    driver = driver_named(job.cell)
    corner = job.corner
    label = f"{driver.name} {corner.name}"
    log(f"start {label}")
    if not driver.netlist.is_file():
        raise StageError(f"{driver.netlist}: extracted netlist not found")
    netlist = CellNetlist(driver.netlist, driver.full_name)
    entries, circuits = plan(driver, netlist)
    decks = StageDecks(driver.full_name, corner, "\n".join(model_lines(corner)),
                       driver.inputs, tuple(driver.functions()), circuits, entries)
    first, step, count = decks.axis
    three = table_axis(corner.vdd, 3)
    for entry in entries:
        internal = f", internal net {entry.structure.internal.label}" if entry.structure.internal else ""
        log(f"{label} {entry.label}: {entry.kind}{internal}, circuit {entry.circuit}")

    # DC tables and operating point checks
    base = f"stages_{driver.name}_{corner.name}"
    values, folder = run_decks(decks, "DC", decks.dc_steps(), f"{base}_dc", [driver.netlist], decks.dc_outputs())
    tables, checks = [], []
    for index, entry in enumerate(entries):
        found, recorded = {}, []
        for name, axes, current in entry.tables():
            where = f"{label} {entry.label} {name}"
            found[name] = StageTable(*decks.axis_of(axes), decks.read_table(folder, index, name, axes), where)
            for point, (place, bias) in enumerate(decks.check_points(entry, axes, current)):
                key = check_key(index, name, point)
                if key not in values:
                    raise StageError(f"{folder}/deck.log: no value for {key} ({where}, {place})")
                ngspice = values[key] * 1e3
                if abs(ngspice) < CHECK_FLOOR:
                    raise StageError(f"{where}: check current {ngspice:.4g} mA {place} at {bias} V is below "
                                     f"{CHECK_FLOOR} mA, too near zero to judge the table")
                recorded.append({"table": name, "point": place, "bias": bias, "ngspice": significant(ngspice),
                                 "table_value": significant(found[name].value(*bias))})
        tables.append(found)
        checks.append(recorded)
    log(f"{label}: DC deck done, {sum(len(found) for found in tables)} tables, {time.time() - started:.0f} s")

    # Capacitances over the grid of each entry
    values, folder = run_decks(decks, "AC", decks.ac_steps(), f"{base}_ac", [driver.netlist])
    arcs = []
    for index, entry in enumerate(entries):
        means, spreads, asymmetry = decks.capacitances(values, index, f"{folder}/deck.log")
        structure = entry.structure
        arcs.append({
            "related_pin": entry.related_pin,
            "pin": entry.pin,
            "when": entry.when,
            "side_inputs": dict(entry.side),
            "output_rises": entry.output_rises,
            "structure": entry.kind,
            "internal": structure.internal.label if structure.internal else None,
            "stage_1": nested(tables[index]["stage_1"].values) if "stage_1" in tables[index] else None,
            "output_stage": nested(tables[index]["output_stage"].values),
            "capacitance": {name: (significant(value) if value is not None else None) for name, value in means.items()},
            "capacitance_spread": {name: ([significant(v) for v in spread] if spread else None)
                                   for name, spread in spreads.items()},
            "checks": checks[index],
        })
        log(f"{label} {entry.label}: capacitance (pF) "
            + ", ".join(f"{name} {means[name]:.4g} [{spreads[name][0]:.4g}, {spreads[name][1]:.4g}]"
                        for name in CAPACITANCES if means[name] is not None)
            + "; asymmetry " + ", ".join(f"{name} {value:.0%}" for name, value in asymmetry.items()))

    stages = {
        "generator": f"ixlo.cells.stages ({ngspice_version()})",
        "netlist_sha256": hashlib.sha256(driver.netlist.read_bytes()).hexdigest(),
        "units": dict(UNITS),
        "axis": {"first": first, "step": step, "count": count},
        "axis_three": {"first": three[0], "step": three[1], "count": three[2]},
        "arcs": arcs,
    }
    path = write_stages(driver, corner, stages)
    elapsed = time.time() - started
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    log(f"done {label}: {len(arcs)} arcs, {elapsed:.0f} s, wrote {shown}")
    return {"cell": driver.name, "corner": corner.name, "seconds": elapsed, "arcs": arcs}


def write_stages(driver, corner, stages, root=BUILD):
    """Merge the stages into the cell's characterisation file."""
    path = char_path(driver.name, corner, root)

    def update(document):
        if document is None:
            return {"generator": stages["generator"], "cell": driver.full_name, "corner": corner.name, "stages": stages}
        if not isinstance(document, dict) or document.get("cell") != driver.full_name \
                or document.get("corner") != corner.name:
            raise StageError(f"{path}: not the characterisation of {driver.full_name} at {corner.name}")
        return dict(document, stages=stages)

    return merge_char_file(path, update, StageError, log)


# Reader

def _fail(path, where, message):
    raise CharError(f"{path}: {where} {message}")


def _number(value, path, where, allow_null=False):
    if value is None and allow_null:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, where, f"is not a finite number ({value!r})")
    return float(value)


def _grid(value, dimensions, count, path, where):
    """A nested list of count numbers per axis, as an array."""
    if dimensions == 1:
        if not isinstance(value, list) or len(value) != count:
            size = len(value) if isinstance(value, list) else type(value).__name__
            _fail(path, where, f"has {size} values, the axis has {count}")
        for k, item in enumerate(value):
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                _fail(path, f"{where}[{k}]", f"is not a finite number ({item!r})")
        return value
    if not isinstance(value, list) or len(value) != count:
        size = len(value) if isinstance(value, list) else type(value).__name__
        _fail(path, where, f"has {size} rows, the axis has {count} points")
    return [_grid(row, dimensions - 1, count, path, f"{where}[{k}]") for k, row in enumerate(value)]


def _check_arc(arc, count, path, where, count_three=None):
    if not isinstance(arc, dict):
        _fail(path, where, "is not an object")
    for key in ("related_pin", "pin"):
        if not isinstance(arc.get(key), str):
            _fail(path, where, f"has no {key}")
    if arc.get("when") is not None and not isinstance(arc["when"], str):
        _fail(path, f"{where}.when", "must be a string or null")
    side = arc.get("side_inputs")
    if not isinstance(side, dict) or any(level not in (0, 1) or isinstance(level, bool) for level in side.values()):
        _fail(path, f"{where}.side_inputs", "must map pins to 0 or 1")
    if not isinstance(arc.get("output_rises"), bool):
        _fail(path, f"{where}.output_rises", "must be true or false")
    kind = arc.get("structure")
    if kind not in STRUCTURES:
        _fail(path, f"{where}.structure", f"is {kind!r}, not one of {', '.join(STRUCTURES)}")
    one_stage = kind == "one_stage"
    if one_stage != (arc.get("internal") is None) or not (one_stage or isinstance(arc["internal"], str)):
        _fail(path, f"{where}.internal", "must be null exactly for a one_stage arc")

    # Tables
    if one_stage:
        if arc.get("stage_1") is not None:
            _fail(path, f"{where}.stage_1", "must be null for a one_stage arc")
    else:
        arc["stage_1"] = np.array(_grid(arc.get("stage_1"), 2, count, path, f"{where}.stage_1"), dtype=float)
    dimensions = 3 if kind == "three_axis" else 2
    points = count_three if dimensions == 3 else count
    arc["output_stage"] = np.array(_grid(arc.get("output_stage"), dimensions, points, path, f"{where}.output_stage"),
                                   dtype=float)

    # Capacitances
    for group in ("capacitance", "capacitance_spread"):
        block = arc.get(group)
        if not isinstance(block, dict):
            _fail(path, f"{where}.{group}", "is not an object")
        for name in CAPACITANCES:
            if name not in block:
                _fail(path, f"{where}.{group}", f"has no {name}")
            absent = one_stage and name in INTERNAL_CAPACITANCES
            if absent:
                if block[name] is not None:
                    _fail(path, f"{where}.{group}.{name}", "must be null for a one_stage arc")
                continue
            if group == "capacitance":
                block[name] = _number(block[name], path, f"{where}.{group}.{name}")
            else:
                if not isinstance(block[name], list) or len(block[name]) != 2:
                    _fail(path, f"{where}.{group}.{name}", "must be [min, max]")
                block[name] = [_number(value, path, f"{where}.{group}.{name}") for value in block[name]]
    if not isinstance(arc.get("checks"), list):
        _fail(path, f"{where}.checks", "is not a list")


def load_stages(cell, corner, root=BUILD):
    """The stage tables of a cell (short name, as buf_8) at a corner, checked; tables come back as arrays."""
    vdd = corner.vdd
    document, path = read_char_file(cell, corner, root)
    stages = document.get("stages")
    if not isinstance(stages, dict):
        _fail(path, "stages", "is missing; run python3 -m ixlo.cells.stages" if stages is None else "is not an object")
    if stages.get("units") != UNITS:
        _fail(path, "stages.units", f"are {stages.get('units')!r}, expected {UNITS}")
    counts = {}
    for key, dimensions in (("axis", 2), ("axis_three", 3)):
        first, step, count = table_axis(vdd, dimensions)
        axis = stages.get(key)
        if not isinstance(axis, dict) or not isinstance(axis.get("count"), int) or axis["count"] != count \
                or abs(_number(axis.get("first"), path, f"stages.{key}.first") - first) > AXIS_TOLERANCE \
                or abs(_number(axis.get("step"), path, f"stages.{key}.step") - step) > AXIS_TOLERANCE:
            _fail(path, f"stages.{key}", f"is {axis!r}, expected first {first}, step {step}, count {count}")
        counts[dimensions] = count

    # Arcs
    arcs = stages.get("arcs")
    if not isinstance(arcs, list) or not arcs:
        _fail(path, "stages.arcs", "is missing or empty")
    for k, arc in enumerate(arcs):
        _check_arc(arc, counts[2], path, f"stages.arcs[{k}]", counts[3])
    stages["path"] = str(path)
    stages["vdd"] = vdd
    return stages


def stage_table(stages, arc, name):
    """A StageTable of one table (stage_1 or output_stage) of an arc returned by load_stages."""
    axis = stages["axis_three" if np.ndim(arc[name]) == 3 else "axis"]
    label = f"{stages.get('path', 'stages')} {arc['related_pin']}->{arc['pin']} when {arc.get('when')} {name}"
    return StageTable(axis["first"], axis["step"], axis["count"], arc[name], label)


def find_stage_arc(stages, related_pin, pin, when=None):
    """The one arc of the stages from related_pin to pin under the condition when."""
    matches = [arc for arc in stages["arcs"]
               if arc["related_pin"] == related_pin and arc["pin"] == pin and arc.get("when") == when]
    if len(matches) != 1:
        known = ", ".join(f"{arc['related_pin']}->{arc['pin']} when {arc.get('when')}" for arc in stages["arcs"])
        raise CharError(f"{stages.get('path', 'stages')}: {len(matches)} arcs {related_pin}->{pin} when {when}; "
                        f"the file holds {known}")
    return matches[0]


# Command line

def guarded(job):
    """Run one job; an error comes back as text so that the other jobs go on."""
    try:
        with progress.Heartbeat(f"{job.cell} {job.corner.name}", log):
            return characterize_stages(job)
    except (StageError, StructureError, SpiceError, CharError, ValueError, OSError) as error:
        log(f"failed {job.cell} {job.corner.name}: {error}")
        return {"cell": job.cell, "corner": job.corner.name, "error": str(error)}


def job_weight(job):
    """A rough cost: transistors times the number of swept DC points."""
    driver = driver_named(job.cell)

    # Order a job that cannot be planned first; it fails at once with its own message
    try:
        netlist = CellNetlist(driver.netlist, driver.full_name)
        entries, _ = plan(driver, netlist)
    except (StructureError, StageError):
        return math.inf
    vdd = job.corner.vdd
    points = sum(table_axis(vdd, len(axes))[2] ** len(axes) for entry in entries for _, axes, _ in entry.tables())
    return len(netlist.transistors) * points


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the stage tables of driver cells with ngspice")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)

    for name in arguments.cells:
        driver_named(name)
    corners = [corner_named(name) for name in arguments.corners]
    jobs = [Job(driver_named(cell).name, corner) for corner in corners for cell in arguments.cells]

    log(f"{len(jobs)} jobs ({', '.join(arguments.cells)} at {', '.join(arguments.corners)}) on "
        f"{max(1, min(arguments.jobs, len(jobs)))} workers")
    summaries = run_jobs(guarded, jobs, arguments.jobs, job_weight)

    failed = 0
    for summary in summaries:
        name = f"{summary['cell']} {summary['corner']}"
        if "error" in summary:
            failed += 1
            log(f"{name}: FAILED: {summary['error']}")
            continue
        structures = ", ".join(f"{arc['related_pin']}->{arc['pin']}{' when ' + arc['when'] if arc['when'] else ''} "
                               f"{arc['structure']}" for arc in summary["arcs"])
        worst = max(check_miss(check["ngspice"], check["table_value"])
                    for arc in summary["arcs"] for check in arc["checks"])
        log(f"{name}: {summary['seconds']:.0f} s, {structures}; worst op check miss {worst:.3%}")
    if failed:
        log(f"{failed} of {len(summaries)} jobs failed: " + ", ".join(
            f"{summary['cell']} {summary['corner']}" for summary in summaries if "error" in summary))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StageError, StructureError, SpiceError, CharError, ValueError) as error:
        print(f"stages: {error}", file=sys.stderr)
        sys.exit(1)
