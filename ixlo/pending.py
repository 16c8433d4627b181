"""Pending-list guard."""

import re
import sys
from pathlib import Path

# Accuracy gates may never be pending: the kit median, the arcs and the delay, playback and paths benches.
GATES = (
    re.compile(r"^[^:\s]+:reference(:|$)"),
    re.compile(r"^[^:\s]+:arcs(:|$)"),
    re.compile(r"^[^:\s]+:spec:(delay|playback|paths)[\w*]*$"),
)
KEY = re.compile(r"^[\w*.-]+(:[\w*./-]+){1,2}$")


class PendingError(ValueError):
    pass


def rows(path):
    """(line number, key, reason) of each row; a row with no key or no reason is an error."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: a row is a key and a reason: {line.strip()!r}")
        found.append((number, parts[0], parts[1].strip()))
    return found


def gates(path):
    """The rows that name an accuracy gate."""
    return [(number, key) for number, key, _ in rows(path) if any(gate.match(key) for gate in GATES)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        found = gates(path)
    except PendingError as error:
        print(f"pending: {error}")
        return 1
    for number, key in found:
        print(f"pending: {path}:{number}: {key} is an accuracy gate, which may never be pending")
    print(f"pending: {len(rows(path))} rows, {len(found)} accuracy gates")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
