"""ngspice runner."""

import functools
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

from ixlo.paths import BUILD, pdk_root
from ixlo.spice import cache
from ixlo.spice.errors import SpiceError
from ixlo.spice.measure import FAILED_MEASURE

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
TEMPLATES = Path(__file__).resolve().parent / "templates"
RUN_NAME = re.compile(r"^[A-Za-z0-9_.+-]+$")

ERROR_AT_START = re.compile(r"^\s*(error|fatal)", re.IGNORECASE)
ERROR_ANYWHERE = re.compile(
    r"simulation\(s\) aborted|timestep too small|no such command|unable to open"
    r"|too (few|many) parameters for subcircuit|undefined parameter"
    r"|is not available or has zero length|^\s*\S+\s*=\s*failed\s*$",
    re.IGNORECASE,
)


def model_library():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def model_lines(corner):
    """The deck lines that load the kit's device models at the corner."""
    library = model_library()
    if not library.is_file():
        raise SpiceError(f"{library}: kit model library not found")
    return [
        f'.lib "{library}" {corner.process}',
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]


def render(template_name, **values):
    """A deck from ixlo/spice/templates/<name>.sp; a value left unset is an error."""
    path = TEMPLATES / f"{template_name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read template: {error}") from None
    try:
        return Template(text).substitute(values)
    except (KeyError, ValueError) as error:
        raise SpiceError(f"{path}: template value missing or malformed: {error}") from None


@functools.cache
def ngspice_version():
    """The first line of `ngspice -v` that names the version."""
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run([program, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    for line in (result.stdout + result.stderr).splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise SpiceError(f"`ngspice -v` names no version: {result.stdout!r}")


def scan_errors(log_text, folder):
    """Raise on the first line of the log that reports an error or a failed measure."""
    for number, line in enumerate(log_text.splitlines(), start=1):
        if ERROR_AT_START.match(line) or ERROR_ANYWHERE.search(line) or FAILED_MEASURE.match(line):
            raise SpiceError(f"{folder}: ngspice log line {number}: {line.strip()}")


def run_folder(name):
    if not RUN_NAME.match(name):
        raise SpiceError(f"run name {name!r} may hold only letters, digits and _ . + -")
    return BUILD / "runs" / name


def run(deck_text, name, netlists=(), use_cache=True, outputs=()):
    """Run a deck with ngspice in build/runs/<name>/ and return the log text; use_cache=False always runs it.

    outputs names the files that the deck writes in its run folder. They are
    cached with the log and restored on a cache hit; one that the run did not
    write is an error.
    """
    folder = run_folder(name)
    outputs = tuple(outputs)
    for output in outputs:
        if not RUN_NAME.match(output):
            raise SpiceError(f"{folder}: output name {output!r} may hold only letters, digits and _ . + -")
    folder.mkdir(parents=True, exist_ok=True)
    version = ngspice_version()
    key = cache.cache_key(deck_text, netlists, folder, version)

    # Write deck and settings, and clear the outputs of an earlier run
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / "deck.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    # Reuse a cached log only when deck, netlists, models and version all match
    cached = cache.read(key, outputs) if use_cache else None
    if cached is not None:
        scan_errors(cached, folder)
        log.write_text(cached)
        cache.restore(key, outputs, folder)
        return cached

    # Run in batch mode
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    )
    log_text = result.stdout
    log.write_text(log_text)

    # Check before caching
    if result.returncode != 0:
        scan_errors(log_text, folder)
        raise SpiceError(f"{folder}: ngspice exited with status {result.returncode}; see {log}")
    scan_errors(log_text, folder)
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SpiceError(f"{folder}: the deck wrote no {', '.join(missing)}; see {log}")
    cache.write(key, log_text, [folder / output for output in outputs])
    return log_text
