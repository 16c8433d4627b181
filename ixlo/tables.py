"""TOML table files."""

import tomllib
from pathlib import Path


def read_tables(path, key, error):
    """The text and the [[key]] tables of a TOML file that holds nothing else; any fault raises error."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: cannot read the file: {problem}") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML: {problem}") from None

    # Check the top level
    unknown = sorted(set(document) - {key})
    if unknown:
        raise error(f"{path}: unknown top-level key {unknown[0]!r}; the file holds [[{key}]] tables only")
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
