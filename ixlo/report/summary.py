"""Route report."""

import csv
from pathlib import Path

from ixlo.analysis import FIELDS
from ixlo.cells.liberty_reader import LibertyReadError, read_liberty
from ixlo.cells.table import committed_liberty, in_committed_liberty
from ixlo.corners import corner as corner_named
from ixlo.report import provenance

SHIPPED_C = (-40.0, 100.0)
PARTS_C = (-40.0, 125.0)
RANKED = 10
PS_PER_NS = 1000.0
FF_PER_PF = 1000.0


def temperature_statement(corner_names):
    """What the run's corners say about the kit's shipped range and the parts' range, stated exactly."""
    temps = {name: corner_named(name).temp for name in corner_names}
    lines = [f"The kit ships sky130_fd_sc_hd corners from {SHIPPED_C[0]:g} C to {SHIPPED_C[1]:g} C, so its hottest shipped corner is "
             f"{SHIPPED_C[1]:g} C, while the parts run from {PARTS_C[0]:g} C to {PARTS_C[1]:g} C."]
    shipped = [name for name, temp in temps.items() if SHIPPED_C[0] <= temp <= SHIPPED_C[1]]
    beyond = [name for name, temp in temps.items() if name not in shipped]
    outside_parts = [name for name, temp in temps.items() if not PARTS_C[0] <= temp <= PARTS_C[1]]
    listed = ", ".join(f"{name} ({temp:g} C)" for name, temp in temps.items())
    if not beyond:
        lines.append(f"This run's results lie at {listed}, all within the shipped corners and within the parts' range, "
                     f"so none extrapolates the kit. No result covers {SHIPPED_C[1]:g} C to {PARTS_C[1]:g} C.")
    else:
        lines.append("Results at " + ", ".join(f"{name} ({temps[name]:g} C)" for name in beyond) + " lie beyond the "
                     "shipped corners and extrapolate the kit; their rows are marked extrapolated.")
    if outside_parts:
        lines.append("Results at " + ", ".join(f"{name} ({temps[name]:g} C)" for name in outside_parts) + " lie outside "
                     "the parts' range as well.")
    return " ".join(lines)


class ReportError(ValueError):
    """Results that cannot make a report."""


def number(row, key):
    """A figure of a result row as a float, or None where the row leaves it blank."""
    text = row[key]
    if text in ("", "None"):
        return None
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"row {row['route']} {row['driver']} {row['corner']}: {key} is {text!r}, not a number") from None


def read_results(results_path):
    """The rows of results.csv; a missing file, a missing column or an empty file is an error."""
    results_path = Path(results_path)
    if not results_path.is_file():
        raise FileNotFoundError(f"{results_path} is missing; run `ixlo analyze` first")
    with open(results_path, newline="") as stream:
        reader = csv.DictReader(stream)
        rows = list(reader)
        missing = [name for name in FIELDS if name not in (reader.fieldnames or ())]
    if missing:
        raise ReportError(f"{results_path} lacks the columns {', '.join(missing)}; run `ixlo analyze` again")
    if not rows:
        raise ReportError(f"{results_path} holds no result")
    return rows


def max_transitions(corner_name, library_folder=None):
    """The committed Liberty's max_transition of each cell's output pins at a corner, as {cell: ns}, with the library's
    default_max_transition under None for every other pin."""
    path = committed_liberty(corner_named(corner_name), library_folder)
    try:
        library = read_liberty(path)
        limits = {None: library.number("default_max_transition")}
        for cell in library.find("cell"):
            for pin in cell.find("pin"):
                if pin.simple.get("direction") == "output" and "max_transition" in pin.simple:
                    limits[cell.arguments[0].removeprefix("sky130_fd_sc_hd__")] = pin.number("max_transition")
    except (LibertyReadError, OSError) as error:
        raise ReportError(f"{path}: cannot read max_transition ({error})") from None
    return limits


def over_limit(row, limits):
    """The slews of a row past max_transition, as text (empty when none is): the driver pin against the driver's own
    output pin limit, and the far end against the library default, which holds for the sink's input pin."""
    found = []
    for key, limit, where in (("driver_slew_ns", limits.get(row["driver"], limits[None]), "driver"),
                              ("far_slew_ns", limits[None], "far end")):
        value = number(row, key)
        if value is not None and value > limit:
            found.append(f"{where} {value * PS_PER_NS:.0f} ps > {limit * PS_PER_NS:.0f} ps")
    return "; ".join(found)


def ranked(rows, key, count=RANKED):
    """The rows with the largest figure under key, largest first, ties in their given order; rows without the figure
    take no place."""
    timed = [(number(row, key), position, row) for position, row in enumerate(rows)]
    timed = [entry for entry in timed if entry[0] is not None]
    timed.sort(key=lambda entry: (-entry[0], entry[1]))
    return [row for _, _, row in timed[:count]]


def ps(row, key):
    value = number(row, key)
    return "" if value is None else f"{value * PS_PER_NS:.1f}"


def ceff_text(row):
    value = number(row, "ceff_pf")
    if value is None:
        return ""
    return f"{value * FF_PER_PF:.1f}" + ("*" if row["ceff_source"] == "direct slew" else "")


def path_text(row):
    return row["path"] + (f" ({row['reason']})" if row["path"] == "direct" and row["reason"] else "")


def provenance_lines(facts, rows):
    files = ", ".join(f"{entry['path']} (sha256 {entry['sha256'][:16]})" for entry in facts["route_files"])
    tables = []
    for corner in dict.fromkeys(row["corner"] for row in rows):
        sources = {}
        for row in rows:
            if row["corner"] == corner:
                sources.setdefault(row["driver"], set()).add(row["tables"])
        for cell, found in sources.items():
            if len(found) != 1 or not next(iter(found)):
                raise ReportError(f"the rows of {cell} at {corner} do not name one source of timing tables; run "
                                  "`ixlo analyze` again")
        tables.append(f"{corner}: " + ", ".join(f"{cell} {next(iter(found))}" for cell, found in sources.items()))
    return ["| Item | Value |", "|---|---|",
            f"| Date | {facts['date']} |", f"| Commit | {facts['commit']} |", f"| Route files | {files} |",
            f"| ngspice | {facts['ngspice']} |", f"| Magic | {facts['magic']} |", f"| Kit | {facts['kit']} |",
            f"| Driver extraction | {facts['driver_extraction']} |", f"| Wire extraction | {facts['wire_extraction']} |",
            f"| Timing tables | {'; '.join(tables)} |", ""]


def write_report(results_path, out_path, library_folder=None, provenance_path=None):
    """report.md from results.csv and the run's provenance; a driver missing from the committed Liberty in
    library_folder (lib/ by default) is marked, and every slew past that Liberty's max_transition is flagged."""
    results_path, out_path = Path(results_path), Path(out_path)
    rows = read_results(results_path)
    facts = provenance.read(provenance_path or results_path.parent / "provenance.json")
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    limits = {corner: max_transitions(corner, library_folder) for corner in corners}
    flags = {id(row): over_limit(row, limits[row["corner"]]) for row in rows}

    lines = ["# Ixlo route report", "", "Generated by ixlo report from results.csv and provenance.json.", "",
             "## Run", ""] + provenance_lines(facts, rows) + [temperature_statement(corners), ""]

    # Counts for each corner and driver
    lines += ["## Summary", "", "| Corner | Driver | Nets on the model | Nets direct | Nets not converged | Rows over "
              "max_transition | Notes |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        for cell in dict.fromkeys(row["driver"] for row in rows if row["corner"] == corner):
            chosen = [row for row in rows if row["corner"] == corner and row["driver"] == cell]
            nets = {path: len({row["route"] for row in chosen if row["path"] == path})
                    for path in ("model", "direct", "not converged")}
            notes = []
            if not in_committed_liberty(cell, corner_named(corner), library_folder):
                notes.append("rests on a table withheld from the committed Liberty")
            if any(row["extrapolated"] == "True" for row in chosen):
                notes.append("extrapolated")
            over = sum(1 for row in chosen if flags[id(row)])
            lines.append(f"| {corner} | {cell} | {nets['model']} | {nets['direct']} | {nets['not converged']} | {over} | "
                         f"{'; '.join(notes)} |")
    lines.append("")

    # Slowest nets of each corner
    for corner in corners:
        chosen = [row for row in rows if row["corner"] == corner]
        for key, title in (("far_delay_ns", "far-end delay"), ("far_slew_ns", "far-end slew")):
            lines += [f"## Slowest nets at {corner} by {title}", "",
                      "| Rank | Route | Driver | Arc | Input (ns) | Output | Far delay (ps) | Far slew (ps) | Path |",
                      "|---|---|---|---|---|---|---|---|---|"]
            for rank, row in enumerate(ranked(chosen, key), 1):
                lines.append(f"| {rank} | {row['route']} | {row['driver']} | {row['arc']} | {row['input_ns']} | "
                             f"{row['output_edge']} | {ps(row, 'far_delay_ns')} | {ps(row, 'far_slew_ns')} | {path_text(row)} |")
            lines.append("")

    # Slews past max_transition
    lines += ["## Slews over max_transition", ""]
    flagged = [row for row in rows if flags[id(row)]]
    if not flagged:
        lines += ["No driver or far-end slew exceeds max_transition (" + ", ".join(
            f"{limits[corner][None] * PS_PER_NS:.0f} ps at {corner}" for corner in corners) + ").", ""]
    else:
        lines += ["| Corner | Route | Driver | Input (ns) | Output | Over |", "|---|---|---|---|---|---|"]
        lines += [f"| {row['corner']} | {row['route']} | {row['driver']} | {row['input_ns']} | {row['output_edge']} | "
                  f"{flags[id(row)]} |" for row in flagged]
        lines.append("")

    # Every route in the route file's order, both corners side by side
    lines += ["## Routes", "", "Each route's rows give both corners side by side. Ceff is found on the driver's table; "
              "a Ceff marked * belongs to a net heavier than the table and comes from the charge that a ramp with the "
              "direct run's driver slew delivers into the net's pi model. Wire delay is the far-end delay less the "
              "driver delay.", ""]
    by_case = {}
    for row in rows:
        by_case.setdefault((row["route"], row["driver"], row["arc"], row["input_ns"], row["output_edge"]), {})[row["corner"]] = row
    columns = ["Path", "Ceff (fF)", "Driver delay (ps)", "Driver slew (ps)", "Wire delay (ps)", "Far delay (ps)",
               "Far slew (ps)"]
    header = ["Driver", "Arc", "Input (ns)", "Output"] + [f"{name} {corner}" for name in columns for corner in corners] + \
             ["Flags"]
    for route in dict.fromkeys(row["route"] for row in rows):
        first = next(row for row in rows if row["route"] == route)
        lines += [f"### {route}", "", f"Set {first['set']}, {first['layer']}, {float(first['length_um']):g} um, "
                  f"{float(first['load_ff']):g} fF at the far end.", "",
                  "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for (name, cell, arc, slew, edge), found in by_case.items():
            if name != route:
                continue
            cells = [cell, arc, slew, edge]
            for column in columns:
                for corner in corners:
                    row = found.get(corner)
                    if row is None:
                        cells.append("")
                    elif column == "Path":
                        cells.append(path_text(row))
                    elif column == "Ceff (fF)":
                        cells.append(ceff_text(row))
                    else:
                        key = {"Driver delay (ps)": "driver_delay_ns", "Driver slew (ps)": "driver_slew_ns",
                               "Wire delay (ps)": "wire_delay_ns", "Far delay (ps)": "far_delay_ns",
                               "Far slew (ps)": "far_slew_ns"}[column]
                        cells.append(ps(row, key))
            cells.append("; ".join(f"{corner}: {flags[id(row)]}" for corner, row in found.items() if flags[id(row)]))
            lines.append("| " + " | ".join(str(cell_text) for cell_text in cells) + " |")
        lines.append("")

    # Link the comparison with OpenSTA where one was made, whichever step ran first
    from ixlo.report.compare import report_section

    lines += report_section(out_path.parent)
    out_path.write_text("\n".join(lines))
    return out_path
