"""Run provenance."""

import datetime
import hashlib
import json
import subprocess
from pathlib import Path

from ixlo.paths import ROOT, pdk_root

KEYS = ("date", "commit", "ngspice", "magic", "kit", "driver_extraction", "wire_extraction", "route_files")


class ProvenanceError(RuntimeError):
    """A fact of the run that cannot be found or read."""


def _output(command, what):
    try:
        run = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=ROOT)
    except OSError as error:
        raise ProvenanceError(f"{what}: {' '.join(command)} could not be started ({error})") from None
    if run.returncode != 0:
        raise ProvenanceError(f"{what}: {' '.join(command)} exited with status {run.returncode}: {run.stderr.strip()}")
    return run.stdout.strip()


def commit():
    """The commit of the tree, marked where files differ from it; a tree outside git says so."""
    try:
        head = _output(["git", "rev-parse", "HEAD"], "commit")
    except ProvenanceError as error:
        return f"not a git checkout ({error})"
    changed = _output(["git", "status", "--porcelain", "--untracked-files=no"], "commit")
    return head + (" with uncommitted changes" if changed else "")


def kit_version():
    """Node, open_pdks build and the standard cells' commit from the kit's own nodeinfo.json."""
    path = pdk_root() / ".config" / "nodeinfo.json"
    try:
        info = json.loads(path.read_text())
        return (f"{info['node']}, open_pdks {info['build']['open_pdks']}, sky130_fd_sc_hd "
                f"{info['stdcells']['sky130_fd_sc_hd'][:12]}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ProvenanceError(f"{path}: cannot read the kit's version ({error!r})") from None


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def gather(route_files):
    """Every fact that the report states about the run."""
    from ixlo.cells.extract import STYLE as DRIVER_STYLE
    from ixlo.nets.drawn import STYLE as WIRE_STYLE
    from ixlo.spice import ngspice_version

    files = []
    for path in route_files:
        path = Path(path).resolve()
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        files.append({"path": str(shown), "sha256": file_hash(path)})
    if not files:
        raise ProvenanceError("no route file to name")
    return {
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": commit(),
        "ngspice": ngspice_version(),
        "magic": _output(["magic", "--version"], "Magic version"),
        "kit": kit_version(),
        "driver_extraction": f"Magic {DRIVER_STYLE}",
        "wire_extraction": f"tech-file ladders; drawn routes by Magic {WIRE_STYLE} with extresist",
        "route_files": files,
    }


def write(path, facts):
    Path(path).write_text(json.dumps(facts, indent=1) + "\n")


def read(path):
    """The facts of a provenance file, each present; a missing or garbled file is an error."""
    path = Path(path)
    try:
        facts = json.loads(path.read_text())
    except FileNotFoundError:
        raise ProvenanceError(f"{path} is missing; run `ixlo analyze` first") from None
    except (OSError, ValueError) as error:
        raise ProvenanceError(f"{path}: cannot read ({error})") from None
    if not isinstance(facts, dict):
        raise ProvenanceError(f"{path}: the top level is not an object")
    missing = [key for key in KEYS if not facts.get(key)]
    if missing:
        raise ProvenanceError(f"{path}: no {', '.join(missing)}; run `ixlo analyze` again")
    return facts
