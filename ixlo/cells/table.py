"""Timing tables."""

import bisect
import fcntl
import json
import math
import os
from pathlib import Path

from ixlo.corners import LIBRARY
from ixlo.paths import BUILD, ROOT

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


class OutsideTable(ValueError):
    """A lookup below the first or past the last index of a table."""


class CharError(ValueError):
    """A characterisation file that is missing or cannot be used."""


# Lookup

def _interval(index, value, axis, name):
    """The left end k of the grid interval [index[k], index[k+1]] that holds value."""
    if not math.isfinite(value):
        raise OutsideTable(f"{name}: {axis} {value!r} is not a finite number")
    if value < index[0] or value > index[-1]:
        raise OutsideTable(
            f"{name}: {axis} {value:.6g} lies outside the table ({index[0]:.6g} to {index[-1]:.6g})"
        )
    return min(bisect.bisect_right(index, value) - 1, len(index) - 2)


def _cell(index_1, index_2, x, y, name):
    i = _interval(index_1, x, "index_1", name)
    j = _interval(index_2, y, "index_2", name)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return i, j, u, v


def lookup(index_1, index_2, values, x, y, name="table"):
    """Bilinear value at (x, y); a point off either end of an axis raises OutsideTable."""
    i, j, u, v = _cell(index_1, index_2, x, y, name)
    low = values[i][j] + v * (values[i][j + 1] - values[i][j])
    high = values[i + 1][j] + v * (values[i + 1][j + 1] - values[i + 1][j])
    return low + u * (high - low)


def slope_2(index_1, index_2, values, x, y, name="table"):
    """Derivative of the bilinear surface along index_2 at (x, y).

    On a grid line of index_2 the interval above the point is used, and on the
    last grid line the last interval.
    """
    i, j, u, _ = _cell(index_1, index_2, x, y, name)
    width = index_2[j + 1] - index_2[j]
    low = (values[i][j + 1] - values[i][j]) / width
    high = (values[i + 1][j + 1] - values[i + 1][j]) / width
    return low + u * (high - low)


# Characterisation files

def char_path(cell, corner, root=BUILD):
    return Path(root) / "char" / cell / f"{corner.name}.json"


def unreadable_path(path):
    return Path(path).with_name(Path(path).name + ".unreadable")


def merge_char_file(path, update, error, log=print):
    """Rewrite a characterisation file as update(previous document, or None) under a lock, atomically.

    The stage tables and the timing tables of one cell and corner are written by separate runs that may overlap, so
    each reads, changes and replaces the file while it holds the lock. A file that is not a JSON object, such as a
    truncated copy, is moved aside to NAME.unreadable with a line through log, and a new file is begun. A file that
    cannot be opened raises error.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        previous = None
        if path.exists():
            try:
                previous = json.loads(path.read_text(encoding="utf-8"))
            except OSError as problem:
                raise error(f"{path}: cannot read the characterisation file to merge into ({problem})") from None
            except (UnicodeDecodeError, json.JSONDecodeError) as problem:
                previous = problem
            if not isinstance(previous, dict):
                aside = unreadable_path(path)
                os.replace(path, aside)
                reason = previous if isinstance(previous, Exception) else "the top level is not an object"
                log(f"{path}: not a readable characterisation file ({reason}); moved aside to {aside} and begun anew")
                previous = None
        document = update(previous)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps(document, indent=1) + "\n")
        os.replace(temporary, path)
    return path


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _short_name(cell):
    prefix = f"{LIBRARY}__"
    return cell[len(prefix):] if cell.startswith(prefix) else cell


def _number_list(value, path, where):
    if not isinstance(value, list) or len(value) < 2:
        raise CharError(f"{path}: {where} must be a list of at least two numbers")
    for k, item in enumerate(value):
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise CharError(f"{path}: {where}[{k}] is not a finite number ({item!r})")
    return [float(item) for item in value]


def _check_index(value, path, where):
    index = _number_list(value, path, where)
    for k in range(1, len(index)):
        if not index[k] > index[k - 1]:
            raise CharError(
                f"{path}: {where} is not strictly ascending at position {k} ({index[k - 1]!r}, {index[k]!r})"
            )
    return index


def _check_values(value, rows, columns, path, where):
    if not isinstance(value, list) or len(value) != rows:
        count = len(value) if isinstance(value, list) else type(value).__name__
        raise CharError(f"{path}: {where} has {count} rows, index_1 has {rows} points")
    table = []
    for i, row in enumerate(value):
        if not isinstance(row, list) or len(row) != columns:
            count = len(row) if isinstance(row, list) else type(row).__name__
            raise CharError(f"{path}: {where}[{i}] has {count} values, index_2 has {columns} points")
        table.append(_number_list(row, path, f"{where}[{i}]"))
    return table


def _check_arc(arc, path, where):
    if not isinstance(arc, dict):
        raise CharError(f"{path}: {where} is not an object")
    for key in ("related_pin", "pin", "timing_sense"):
        if not isinstance(arc.get(key), str):
            raise CharError(f"{path}: {where} has no {key}")
    if "when" in arc and arc["when"] is not None and not isinstance(arc["when"], str):
        raise CharError(f"{path}: {where}.when must be a string or null")
    index_1 = _check_index(arc.get("index_1"), path, f"{where}.index_1")
    index_2 = _check_index(arc.get("index_2"), path, f"{where}.index_2")
    arc["index_1"], arc["index_2"] = index_1, index_2

    # A disable arc ends in high impedance, so it has delays and no transitions
    required = TIMING_TABLES[:2] if arc.get("timing_type") == "three_state_disable" else TIMING_TABLES
    for table in TIMING_TABLES + POWER_TABLES:
        if table not in arc:
            if table in required:
                raise CharError(f"{path}: {where} has no {table} table")
            continue
        arc[table] = _check_values(arc[table], len(index_1), len(index_2), path, f"{where}.{table}")


def read_char_file(cell, corner, root=BUILD):
    """The characterisation file of a cell (short name, as buf_8) at a corner, read and checked for its identity."""
    cell = _short_name(cell)
    path = char_path(cell, corner, root)

    # Read the file
    rebuild = (f"; rebuild it with `ixlo characterize --cells {cell} --corners {corner.name}`, adding "
               f"--characterize {cell} where its timing tables are characterised afresh; an unreadable file is moved "
               "aside")
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CharError(f"{path}: no characterisation file{rebuild}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CharError(f"{path}: cannot read characterisation file ({error}){rebuild}") from None
    try:
        char = json.loads(text)
    except json.JSONDecodeError as error:
        raise CharError(f"{path}, line {error.lineno}: not valid JSON ({error.msg}){rebuild}") from None

    # Check identity
    if not isinstance(char, dict):
        raise CharError(f"{path}: top level is not an object{rebuild}")
    if char.get("cell") != f"{LIBRARY}__{cell}":
        raise CharError(f"{path}: cell is {char.get('cell')!r}, expected {LIBRARY}__{cell}")
    if char.get("corner") != corner.name:
        raise CharError(f"{path}: corner is {char.get('corner')!r}, expected {corner.name}")
    return char, path


def timing_from_liberty(cell, corner, library_folder):
    """The pins and arcs of a cell as the committed Liberty of the corner holds them, in the characterisation layout."""
    from ixlo.cells.liberty_reader import LibertyReadError, read_liberty

    path = committed_liberty(corner, library_folder)
    try:
        record = read_liberty(path).one("cell", f"{LIBRARY}__{_short_name(cell)}")
        pins, arcs = {}, []
        for pin in record.find("pin"):
            name = pin.arguments[0]
            pins[name] = {"direction": pin.simple.get("direction")}
            for key in ("capacitance", "max_capacitance"):
                if key in pin.simple:
                    pins[name][key] = pin.number(key)
            for timing in pin.find("timing"):
                arc = {"related_pin": timing.simple.get("related_pin"), "pin": name,
                       "timing_sense": timing.simple.get("timing_sense"),
                       "timing_type": timing.simple.get("timing_type", "combinational"), "when": timing.simple.get("when")}
                for table in TIMING_TABLES:
                    found = timing.find(table)
                    if found and found[0].arguments != ["scalar"]:
                        arc["index_1"], arc["index_2"], arc[table] = found[0].table()
                arcs.append(arc)
    except LibertyReadError as problem:
        raise CharError(f"{path}: {problem}") from None
    return pins, arcs, path


def committed_liberty(corner, library_folder=None):
    """The committed Liberty of a corner (lib/ixlo_CORNER.lib unless library_folder is given)."""
    return Path(library_folder or ROOT / "lib") / f"ixlo_{corner.name}.lib"


def withheld_liberty(corner, library_folder=None):
    """The timing groups withheld from the committed Liberty of a corner (lib/withheld/ixlo_CORNER.lib unless
    library_folder is given)."""
    return Path(library_folder or ROOT / "lib") / "withheld" / f"ixlo_{corner.name}.lib"


def in_committed_liberty(cell, corner, library_folder=None):
    """True where the committed Liberty of the corner holds the cell; a missing file holds none."""
    path = committed_liberty(corner, library_folder)
    return path.is_file() and f'cell ("{LIBRARY}__{_short_name(cell)}")' in path.read_text()


def unconverged(char, path):
    """The arcs of a characterisation whose grid refinement did not converge, each as text. A file written before the
    arcs carried their own verdict is judged by its overall one, which then names every arc."""
    refinement = char.get("refinement")
    overall = refinement.get("converged") if isinstance(refinement, dict) else None
    found = []
    for arc in char["arcs"]:
        verdict = arc.get("converged", overall)
        if not isinstance(verdict, bool):
            raise CharError(f"{path}: arc {arc.get('related_pin')}->{arc.get('pin')} has no refinement verdict "
                            "(converged true or false)")
        if not verdict:
            when = f" when {arc['when']}" if arc.get("when") else ""
            kind = f" ({arc['timing_type']})" if arc.get("timing_type", "combinational") != "combinational" else ""
            found.append(f"{arc['related_pin']}->{arc['pin']}{when}{kind}")
    return found


def load_char(cell, corner, root=BUILD, library_folder=None, committed=None):
    """The characterisation of a cell (short name, as buf_8) at a corner, checked.

    The pins and timing tables come from the committed Liberty of the corner in library_folder (lib/ by default) where
    committed is true, and from the file itself where it is false. Where committed is None, a driver of the CI sample
    takes the file's own tables if it holds any, and every other driver the committed ones, whatever an earlier run
    left in its file. Timing tables from the file itself must have converged in their refinement.
    """
    from ixlo.cells.drivers import SAMPLE

    char, path = read_char_file(cell, corner, root)
    short = _short_name(cell)
    holds = "arcs" in char or "pins" in char
    if committed is False and not holds:
        raise CharError(f"{path}: holds no timing tables of {short}; characterise them with `ixlo characterize --cells "
                        f"{short} --corners {corner.name} --characterize {short}`")
    fresh = holds and (committed is False or (committed is None and short in SAMPLE))
    source = path
    if not fresh:
        char["pins"], char["arcs"], source = timing_from_liberty(cell, corner, library_folder)
        path = f"{path} with the timing tables of {source}"
    char["tables"] = _shown(source)

    # Check pins and arcs
    if not isinstance(char.get("pins"), dict) or not char["pins"]:
        raise CharError(f"{path}: no pins")
    arcs = char.get("arcs")
    if not isinstance(arcs, list) or not arcs:
        raise CharError(f"{path}: no arcs")
    for k, arc in enumerate(arcs):
        _check_arc(arc, path, f"arcs[{k}]")

    # Refuse a table whose refinement did not converge
    if fresh:
        missed = unconverged(char, path)
        if missed:
            if in_committed_liberty(short, corner, library_folder):
                advice = (f"analyse {short} on the committed Liberty's tables by leaving it out of --characterize, or "
                          f"characterise it against lighter routes with `ixlo characterize --routes FILE` and then "
                          f"`ixlo analyze` your routes (those heavier than the table go direct)")
            else:
                advice = (f"{short} is not in the committed Liberty at {corner.name} either, so characterise it "
                          f"against lighter routes with `ixlo characterize --routes FILE` and then `ixlo analyze` your "
                          f"routes (those heavier than the table go direct)")
            raise CharError(f"{short} at {corner.name}: the refinement of arc {', '.join(missed)} did not converge "
                            f"({path}), so its tables are not used; {advice}")

    char["path"] = str(path)
    return char


def find_arc(char, related_pin, pin, when=None, timing_type=None):
    """Index of the one arc from related_pin to pin under the condition when, of the timing type where one is given
    (an enable and a disable arc share their pins and when)."""
    matches = [
        k for k, arc in enumerate(char["arcs"])
        if arc["related_pin"] == related_pin and arc["pin"] == pin and arc.get("when") == when
        and timing_type in (None, arc.get("timing_type", "combinational"))
    ]
    source = char.get("path", char.get("cell", "characterisation"))
    if not matches:
        known = ", ".join(f"{arc['related_pin']}->{arc['pin']} when {arc.get('when')}" for arc in char["arcs"])
        raise CharError(f"{source}: no arc {related_pin}->{pin} when {when}; the file holds {known}")
    if len(matches) > 1:
        raise CharError(f"{source}: {len(matches)} arcs {related_pin}->{pin} when {when}")
    return matches[0]
