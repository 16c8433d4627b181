"""Run cache."""

import hashlib
import os
import re
import shlex
import shutil
from pathlib import Path

from ixlo.paths import BUILD
from ixlo.spice.errors import SpiceError

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.IGNORECASE)
LIBRARY_START = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
LIBRARY_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)

_file_hashes = {}


def cache_folder():
    return BUILD / "cache"


def file_sha256(path):
    """SHA-256 of a file, remembered while its size and time stamp stay."""
    path = Path(path)
    try:
        status = path.stat()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read: {error}") from None
    stamp = (str(path), status.st_size, status.st_mtime_ns)
    if stamp not in _file_hashes:
        _file_hashes[stamp] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _file_hashes[stamp]


def _include_target(argument):
    """Split the argument of an include or lib line into path and section."""
    words = shlex.split(argument, comments=False, posix=True)
    if not words:
        return None, None
    return words[0], (words[1] if len(words) > 1 else None)


def _walk(lines, folder, source, found, seen_sections):
    """Collect every file that the include and lib lines reach."""
    for number, line in enumerate(lines, start=1):
        match = INCLUDE.match(line)
        if not match:
            continue
        kind = match.group(1).lower()
        target, section = _include_target(match.group(2))

        # A bare ".lib name" opens a section of the file being read
        if kind == "lib" and section is None and LIBRARY_START.match(line) and not Path(target).suffix:
            continue
        if target is None:
            raise SpiceError(f"{source}, line {number}: {kind} line without a file")
        path = Path(target)
        if not path.is_absolute():
            path = folder / path
        path = path.resolve()
        if not path.is_file():
            raise SpiceError(f"{source}, line {number}: cannot open {path}")

        key = (path, section)
        if key in seen_sections:
            continue
        seen_sections.add(key)
        found.add(path)
        text_lines = path.read_text(errors="replace").splitlines()
        if kind == "lib" and section is not None:
            text_lines = _section(text_lines, section, path)
        _walk(text_lines, path.parent, path, found, seen_sections)


def _section(lines, section, path):
    """The lines of one .lib section of a library file."""
    inside = False
    body = []
    for line in lines:
        start = LIBRARY_START.match(line)
        if start and not inside and start.group(1).lower() == section.lower():
            inside = True
            continue
        if inside and LIBRARY_END.match(line):
            return body
        if inside:
            body.append(line)
    raise SpiceError(f"{path}: no .lib section {section}")


def loaded_files(deck_text, folder):
    """Every model or include file the deck loads, directly or through others."""
    found = set()
    _walk(deck_text.splitlines(), Path(folder), "deck", found, set())
    return sorted(found)


def cache_key(deck_text, netlists, folder, version):
    """SHA-256 over the deck, its netlists, the files it loads and the simulator version."""
    digest = hashlib.sha256()
    digest.update(b"deck\0" + deck_text.encode())
    for netlist in netlists:
        path = Path(netlist)
        try:
            digest.update(b"netlist\0" + path.read_bytes())
        except OSError as error:
            raise SpiceError(f"{path}: cannot read netlist: {error}") from None
    for path in loaded_files(deck_text, folder):
        digest.update(b"file\0" + file_sha256(path).encode())
    digest.update(b"version\0" + version.encode())
    return digest.hexdigest()


def output_path(key, name):
    return cache_folder() / f"{key}.out.{name}"


def read(key, outputs=()):
    """The cached log, or None; a log whose output files are not all stored counts as absent."""
    path = cache_folder() / f"{key}.log"
    if not path.is_file():
        return None
    if not all(output_path(key, name).is_file() for name in outputs):
        return None
    return path.read_text()


def restore(key, outputs, folder):
    """Copy the stored output files of a cached run into its run folder."""
    for name in outputs:
        temporary = Path(folder) / f".{name}.{os.getpid()}.tmp"
        shutil.copyfile(output_path(key, name), temporary)
        os.replace(temporary, Path(folder) / name)


def write(key, log_text, outputs=()):
    """Store a log and the output files (paths) of its run.

    Each file goes to a private name first so that parallel jobs never see half
    a file, and the log goes last so that a stored log has its outputs beside it.
    """
    folder = cache_folder()
    folder.mkdir(parents=True, exist_ok=True)
    for source in outputs:
        source = Path(source)
        temporary = folder / f".{key}.{source.name}.{os.getpid()}.tmp"
        shutil.copyfile(source, temporary)
        os.replace(temporary, output_path(key, source.name))
    temporary = folder / f".{key}.{os.getpid()}.tmp"
    temporary.write_text(log_text)
    os.replace(temporary, folder / f"{key}.log")
