"""Yosys mapping check."""

import json
import os
import re
import shutil
import tempfile
from pathlib import Path

from ixlo.paths import BUILD, ROOT
from ixlo.sta import run_logged

SCRIPT = ROOT / "synth" / "map.tcl"
CELLS_MAP = ROOT / "synth" / "cells_map.v"
MUX_MAP = ROOT / "synth" / "mux_map.v"
DESIGN = ROOT / "synth" / "chain.v"
TOP = "chain"
MARKER = "ixlo yosys map ok"
LIBERTY_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)')


class SynthError(RuntimeError):
    """Yosys failed, warned, or left a cell that the Liberty does not define."""


def yosys_command(script):
    """Batch invocation of Yosys on one Tcl script."""
    return ["yosys", "-q", "-c", str(script)]


def liberty_cells(lib):
    """Names of the cells a Liberty file defines."""
    try:
        text = Path(lib).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise SynthError(f"{lib}: cannot read Liberty ({error})") from None
    return {match.group(1) for line in text.splitlines() if (match := LIBERTY_CELL.match(line))}


def _stat_counts(stat_file):
    try:
        stat = json.loads(stat_file.read_text(encoding="utf-8"))
        counts = stat["design"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SynthError(f"{stat_file}: no cell counts in the Yosys statistics ({error!r})") from None
    if not isinstance(counts, dict):
        raise SynthError(f"{stat_file}: num_cells_by_type is not a table of counts")
    return {str(name).lstrip("\\"): count for name, count in counts.items()}


def map_design(lib, design=DESIGN, top=TOP, run_root=None):
    """Map a design onto a Liberty with Yosys; returns the count of each mapped cell by its Liberty name."""
    lib = Path(lib).resolve()
    design = Path(design).resolve()
    for path, kind in ((lib, "Liberty"), (design, "Verilog"), (SCRIPT, "Yosys script"), (CELLS_MAP, "cell map"),
                       (MUX_MAP, "multiplexer map")):
        if not path.is_file():
            raise SynthError(f"{kind} file {path} not found")
    if shutil.which("yosys") is None:
        raise SynthError("Yosys (yosys) is not on PATH")
    defined = liberty_cells(lib)

    # Run in a folder of its own
    run_root = Path(run_root) if run_root is not None else BUILD / "runs" / "yosys"
    run_root.mkdir(parents=True, exist_ok=True)
    run_folder = Path(tempfile.mkdtemp(prefix="map-", dir=run_root))
    stat_file = run_folder / "stat.json"
    environment = dict(os.environ)
    environment.update(
        IXLO_LIBERTY=str(lib), IXLO_DESIGN=str(design), IXLO_TOP=top, IXLO_CELLS_MAP=str(CELLS_MAP), IXLO_MUX_MAP=str(MUX_MAP),
        IXLO_STAT=str(stat_file), IXLO_NETLIST=str(run_folder / f"{top}.mapped.v"),
    )

    # ABC inside Yosys can hang where TERM is unset and TMPDIR is a long path, so TMPDIR is kept short
    environment["TMPDIR"] = "/tmp"

    print(f"yosys: mapping {design.name} onto {lib.name} in {run_folder}")
    _, problems = run_logged(yosys_command(SCRIPT), run_folder, environment, "yosys.log", MARKER, "yosys", SynthError)
    if problems:
        raise SynthError(f"Yosys mapping failed (log {run_folder / 'yosys.log'}):\n  " + "\n  ".join(problems))

    # Every mapped cell is a Liberty cell
    counts = _stat_counts(stat_file)
    if not counts:
        raise SynthError(f"{stat_file}: the mapped design has no cells")
    missing = sorted(name for name in counts if name not in defined)
    if missing:
        raise SynthError(f"mapped cells not defined in {lib}: {', '.join(missing)}")
    print("yosys: mapped " + ", ".join(f"{name} x{count}" for name, count in sorted(counts.items())))
    return counts
