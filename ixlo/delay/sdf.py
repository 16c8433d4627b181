"""SDF writer."""

import math
from dataclasses import dataclass, replace
from importlib import metadata

from ixlo.cells.drivers import driver
from ixlo.delay.domain import analyze_routes

EDGES = ("rise", "fall")
SDF_VERSION = "3.0"
VENDOR = "Ixlo"
DIVIDER = "/"
TIMESCALE = "1ns"
DIGITS = 6


class SdfError(ValueError):
    """A stage that Ixlo cannot time, or a value that cannot go into an SDF file."""


@dataclass(frozen=True)
class SdfStage:
    """A driver instance on its route: the arc that the path takes through it, the sink that the route ends on (an
    instance pin or an output port) and the route's far-end load for each output edge (fF)."""

    instance: str
    cell: str
    arc: object
    route: object
    sink: str
    load_ff: dict

    @property
    def source(self):
        return f"{self.instance}{DIVIDER}{self.arc.pin}"


@dataclass(frozen=True)
class EdgeTiming:
    """Ixlo's figures for one output edge of a stage, with the path input edge that produces it."""

    path_edge: str
    input_ns: float
    method: str
    driver_delay_ns: float
    far_delay_ns: float
    far_slew_ns: float

    @property
    def wire_delay_ns(self):
        return self.far_delay_ns - self.driver_delay_ns


def flipped(edge):
    return "fall" if edge == "rise" else "rise"


# Stage timing

def stage_outcome(stage, corner, edge, input_ns, use_cache=True):
    """Ixlo's outcome for one output edge of a stage at one input transition, on the route with that edge's load."""
    route = replace(stage.route, load_ff=stage.load_ff[edge])
    outcomes, _ = analyze_routes(driver(stage.cell).name, corner, [route], [input_ns], arc=stage.arc,
                                 use_cache=use_cache)
    return outcomes.get((route.name, input_ns, edge))


def edge_timing(outcome, path_edge, input_ns, where):
    """The figures of an outcome; a missing or unusable value is an error."""
    if outcome is None:
        raise SdfError(f"{where}: Ixlo's analysis gives no outcome")
    if not outcome.converged:
        raise SdfError(f"{where}: Ceff did not converge, so Ixlo gives no delay")
    values = {}
    for name in ("driver_delay_ns", "far_delay_ns", "far_slew_ns"):
        value = getattr(outcome, name)
        if value is None or not math.isfinite(value):
            raise SdfError(f"{where}: Ixlo's analysis ({outcome.path}) gives no {name}, got {value!r}")
        values[name] = float(value)
    if not values["far_slew_ns"] > 0:
        raise SdfError(f"{where}: far-end slew {values['far_slew_ns']:g} ns is not positive")
    return EdgeTiming(path_edge, input_ns, outcome.path, **values)


def time_stages(stages, corner, input_transition_ns, outcome=stage_outcome):
    """For each stage, {output edge: EdgeTiming}.

    The rising and the falling path input are carried through the chain apart, each stage following its arc's sense
    and taking the far-end slew of the stage before on that edge as its input transition.
    """
    timings = [{} for _ in stages]
    for path_edge in EDGES:
        edge, input_ns = path_edge, input_transition_ns
        for number, stage in enumerate(stages):
            if not driver(stage.cell).output_rises(stage.arc):
                edge = flipped(edge)
            where = (f"stage {number + 1} ({stage.instance}, {stage.cell} {stage.arc.related_pin}->{stage.arc.pin}) "
                     f"output {edge} for the path input {path_edge} at {input_ns:.6g} ns")
            if edge in timings[number]:
                raise SdfError(f"{where}: this output edge was already timed for the other path input")
            timing = edge_timing(outcome(stage, corner, edge, input_ns), path_edge, input_ns, where)
            timings[number][edge] = timing
            input_ns = timing.far_slew_ns
    return timings


# Writer

def triple(value, where):
    if value is None or not math.isfinite(value):
        raise SdfError(f"{where}: no value to write, got {value!r}")
    text = f"{value:.{DIGITS}f}"
    return f"({text}:{text}:{text})"


def delays(timings, name, where):
    """The rise and fall values of one SDF entry."""
    missing = [edge for edge in EDGES if edge not in timings]
    if missing:
        raise SdfError(f"{where}: no {' or '.join(missing)} timing")
    return " ".join(triple(getattr(timings[edge], name), f"{where} {edge}") for edge in EDGES)


def program_version():
    try:
        return metadata.version("ixlo")
    except metadata.PackageNotFoundError:
        raise SdfError("the ixlo package is not installed, so the SDF header has no version") from None


def sdf_text(design, program, stages, timings):
    """SDF 3.0 text of a chain of stages: an IOPATH for each driver and an INTERCONNECT for each route."""
    if len(stages) != len(timings) or not stages:
        raise SdfError(f"{design}: {len(stages)} stages against {len(timings)} timings")
    lines = ["(DELAYFILE", f'  (SDFVERSION "{SDF_VERSION}")', f'  (DESIGN "{design}")', f'  (VENDOR "{VENDOR}")',
             f'  (PROGRAM "Ixlo {program}")', f'  (VERSION "{program_version()}")', f"  (DIVIDER {DIVIDER})",
             f"  (TIMESCALE {TIMESCALE})"]

    # Routes
    lines += ["  (CELL", f'    (CELLTYPE "{design}")', "    (INSTANCE)", "    (DELAY", "      (ABSOLUTE"]
    for stage, timing in zip(stages, timings):
        values = delays(timing, "wire_delay_ns", f"route {stage.route.name}")
        lines.append(f"        (INTERCONNECT {stage.source} {stage.sink} {values})")
    lines += ["      )", "    )", "  )"]

    # Drivers
    for stage, timing in zip(stages, timings):
        values = delays(timing, "driver_delay_ns", f"instance {stage.instance}")
        lines += ["  (CELL", f'    (CELLTYPE "{stage.cell}")', f"    (INSTANCE {stage.instance})", "    (DELAY",
                  "      (ABSOLUTE", f"        (IOPATH {stage.arc.related_pin} {stage.arc.pin} {values})", "      )",
                  "    )", "  )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


def write_sdf(path, design, program, stages, timings):
    text = sdf_text(design, program, stages, timings)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="ascii")
    return path
