"""Kit file access."""

import functools
from pathlib import Path

from ixlo.kit import KitError
from ixlo.paths import pdk_root


def kit_path(*parts):
    """A file under $PDK_ROOT/sky130A; a missing or wrong kit is a KitError."""
    try:
        root = pdk_root()
    except RuntimeError as error:
        raise KitError(str(error)) from None
    return root.joinpath(*parts)


def checked(path):
    """Status of a kit file that must exist."""
    path = Path(path)
    try:
        stat = path.stat()
    except OSError:
        raise KitError(f"{path}: kit file not found") from None
    if not path.is_file():
        raise KitError(f"{path}: not a file")
    return stat


def read_lines(path):
    """The lines of a kit file, without line ends."""
    stat = checked(path)
    return _cached_lines(str(path), stat.st_mtime_ns, stat.st_size)


def stream_lines(path):
    """(line number, line) of a kit file, read as far as the caller goes."""
    checked(path)
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            for index, raw in enumerate(handle, start=1):
                yield index, raw.rstrip("\r\n")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot be read ({error})") from None


@functools.lru_cache(maxsize=16)
def _cached_lines(path, mtime_ns, size):
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            return tuple(handle.read().splitlines())
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot be read ({error})") from None


def number(text, path, line):
    """A float from a kit file, or a KitError naming the file and line."""
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"{path}:{line}: garbled number {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise KitError(f"{path}:{line}: garbled number {text!r}")
    return value
