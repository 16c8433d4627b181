"""OpenSTA read check."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ixlo.paths import BUILD, ROOT

SCRIPT = ROOT / "sta" / "read_check.tcl"
MARKER = "ixlo sta read ok"
TROUBLE = re.compile(r"\b(warning|error)\b", re.IGNORECASE)


class StaError(RuntimeError):
    """OpenSTA could not read a file cleanly, or could not be run."""


def sta_command(script):
    """Batch invocation of OpenSTA on one script."""
    return ["sta", "-no_init", "-no_splash", "-exit", str(script)]


def output_problems(output, returncode, marker, program):
    """Lines of a batch tool's output that fail a check: any warning or error, a bad status, no closing marker."""
    lines = [line for line in output.splitlines() if line.strip()]
    problems = [line for line in lines if TROUBLE.search(line)]
    if returncode != 0:
        problems.append(f"{program} exited with status {returncode}")
    if not lines or lines[-1].strip() != marker:
        problems.append(f"the last line is not {marker!r}")
    return problems


def run_logged(command, folder, environment, log_name, marker, program, error):
    """Run a tool in its folder, keep its log there, and return its output and the problems found in it."""
    try:
        run = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as problem:
        raise error(f"{program} could not be started: {problem}") from None
    (folder / log_name).write_text(run.stdout, encoding="utf-8")
    return run.stdout, output_problems(run.stdout, run.returncode, marker, program)


def _files(paths, kind):
    if isinstance(paths, (str, os.PathLike)):
        paths = [paths]
    result = []
    for path in paths:
        path = Path(path).resolve()
        if "\n" in str(path):
            raise StaError(f"{kind} path {str(path)!r} holds a line break")
        if not path.is_file():
            raise StaError(f"{kind} file {path} not found")
        result.append(path)
    return result


def read_check(libs, spefs=(), verilog=None, top=None, run_root=None):
    """Have OpenSTA read every file; returns its output, or raises StaError with the offending lines."""
    libs = _files(libs, "Liberty")
    spefs = _files(spefs, "SPEF")
    verilog = _files(verilog, "Verilog") if verilog is not None else []
    if not libs:
        raise StaError("read_check needs at least one Liberty file")
    if spefs and not verilog:
        raise StaError("SPEF files need a Verilog netlist to annotate")
    if verilog and not top:
        raise StaError("a Verilog netlist needs the name of its top module")
    if shutil.which("sta") is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    if not SCRIPT.is_file():
        raise StaError(f"{SCRIPT} not found")

    # Pass the file lists one path a line
    environment = dict(os.environ)
    environment["IXLO_STA_LIBERTY"] = "\n".join(str(path) for path in libs)
    environment["IXLO_STA_VERILOG"] = "\n".join(str(path) for path in verilog)
    environment["IXLO_STA_SPEF"] = "\n".join(str(path) for path in spefs)
    environment["IXLO_STA_TOP"] = top or ""

    # Run in a folder of its own and keep the log there
    run_root = Path(run_root) if run_root is not None else BUILD / "runs" / "sta"
    run_root.mkdir(parents=True, exist_ok=True)
    run_folder = Path(tempfile.mkdtemp(prefix="read_check-", dir=run_root))
    print(f"sta: reading {len(libs)} Liberty, {len(verilog)} Verilog and {len(spefs)} SPEF files in {run_folder}")
    output, problems = run_logged(sta_command(SCRIPT), run_folder, environment, "sta.log", MARKER, "sta", StaError)
    if problems:
        raise StaError(f"OpenSTA read check failed (log {run_folder / 'sta.log'}):\n  " + "\n  ".join(problems))
    print("sta: read check passed")
    return output
