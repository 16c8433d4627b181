"""TOML table files."""

import re
import tomllib
from pathlib import Path

HEADER = re.compile(r"\s*\[\[?\s*([A-Za-z0-9_.-]+)\s*\]\]?")
TOML_PLACE = re.compile(r"\(at line (\d+), column \d+\)")
ASSIGNMENT = re.compile(r"\s*(?:([A-Za-z0-9_-]+)|\"([A-Za-z0-9_-]+)\"|'([A-Za-z0-9_-]+)')\s*=")


def read_tables(path, key, error, extra=()):
    """The text and the [[key]] tables of a TOML file that holds nothing else but the top-level keys in extra; any
    fault raises error."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: cannot read the file: {problem}") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        place = TOML_PLACE.search(str(problem))
        raise error(f"{path}{':' + place.group(1) if place else ''}: not valid TOML: {problem}") from None

    # Check the top level
    unknown = sorted(set(document) - {key, *extra})
    if unknown:
        allowed = f"[[{key}]] tables" + "".join(f" and [{name}]" for name in extra)
        raise error(f"{path}: unknown top-level key {unknown[0]!r}; the file holds {allowed} only")
    tables = document.get(key)
    if not isinstance(tables, list) or not tables or not all(isinstance(table, dict) for table in tables):
        raise error(f"{path}: no [[{key}]] table")
    return text, tables


def check_keys(table, required, optional, where, error):
    """Raise error for a missing required key or a key that is neither required nor optional."""
    for key in required:
        if key not in table:
            raise error(f"{where}: missing key {key!r}")
    for key in table:
        if key not in (*required, *optional):
            raise error(f"{where}: unknown key {key!r}")


def key_lines(text, key):
    """For each [[key]] table of a TOML text, in file order, its header line and the line of each of its keys.

    Returns [(header line, {key name: line})]. Only keys written one to a line as `name = value`, bare or quoted, are
    found; a key that is not found falls back to the header line.
    """
    found = []
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        header = HEADER.match(line)
        if header and not ASSIGNMENT.match(line):
            current = None
            if line.lstrip().startswith("[[") and header.group(1) == key:
                current = {}
                found.append((number, current))
            continue
        assignment = ASSIGNMENT.match(line)
        if current is not None and assignment:
            current.setdefault(_key(assignment), number)
    return found


def top_level_lines(text, table):
    """The line of each key of the top-level [table] of a TOML text, and of its header (key None)."""
    lines = {}
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        header = HEADER.match(line)
        if header and not ASSIGNMENT.match(line):
            inside = not line.lstrip().startswith("[[") and header.group(1) == table
            if inside:
                lines[None] = number
            continue
        assignment = ASSIGNMENT.match(line)
        if inside and assignment:
            lines.setdefault(_key(assignment), number)
    return lines


def _key(assignment):
    return next(group for group in assignment.groups() if group is not None)
