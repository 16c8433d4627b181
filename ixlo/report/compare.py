"""OpenSTA beside Ixlo and ngspice."""

import csv
import datetime
import math
import os
import re
import shutil
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ixlo import progress
from ixlo.bench.common import ROUTES, error_case, far_times, reference_batches, reference_loads, routes_for
from ixlo.cells.drivers import driver
from ixlo.cells.table import committed_liberty, in_committed_liberty, load_char
from ixlo.delay import direct
from ixlo.delay.domain import analyze_routes
from ixlo.nets.routes import DRAWN, load_routes
from ixlo.nets.sta_nets import DESIGN, write_sta_nets
from ixlo.paths import BUILD, ROOT
from ixlo.sta import run_logged, sta_command

SETS = ("unseen", "resistive", DRAWN)

# Drivers whose reference batches take longest, from the delay benches' times
SLOWEST = ("mux2i_2", "ebufn_2", "nand3_1")
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima", "lumped_cap")
METHODS = ("ixlo", *CALCULATORS)
QUANTITIES = ("driver_delay", "driver_slew", "far_delay", "far_slew")
EDGES = ("rise", "fall")
POINTS = {"driver": ("driver_delay", "driver_slew"), "far": ("far_delay", "far_slew")}
SCRIPT = ROOT / "sta" / "compare.tcl"
MARKER = "ixlo sta compare done"
PROGRESS_LINE = re.compile(r"ixlo sta (liberty read|linked \S+|spef read|calculator \S+)\Z")
VALUE_LINE = re.compile(r"ixlo value (\S+) (driver|far) (\S+) (\S+) (\S+) (\S+)\Z")
DCALC_LINE = re.compile(r"ixlo dcalc (begin|end) (\S+)\Z")
REPORT = BUILD / "report"
FOLDER = REPORT / "compare"
TABLE = REPORT / "compare.csv"
SUMMARY = REPORT / "compare.md"
HISTOGRAMS = REPORT / "histograms"
SECTION = "## Comparison with OpenSTA"
FIELDS = ("corner", "driver", "route", "set", "layer", "input_ns", "output_edge", "quantity", "ngspice_ns", "ixlo_ns",
          "ixlo_path", *(f"{calculator}_ns" for calculator in CALCULATORS),
          *(f"{method}_error_pct" for method in METHODS), "note")
DRIVER_NOTES = {"ebufn_2": "OpenSTA adds Z's own pin capacitance to the route, which Ixlo's driver model already holds"}
NOTES = (
    "The error of a method is its value less ngspice's, in percent of ngspice's value, or in percent of 40 ps where "
    "ngspice's value is shorter, as the delay bench judges its cases.",
    "Every OpenSTA calculator and Ixlo's model read the timing tables of the committed Liberty of the corner.",
    "ccs_ceff is not applicable, because the committed Liberty holds no CCS groups.",
    "OpenSTA adds ebufn_2's own Z pin capacitance to the route, which Ixlo's driver model already holds, so the "
    "calculators see ebufn_2 with that capacitance counted twice.",
    "prima falls back to the dmp_ceff_elmore result without a message, because the Liberty holds no output current "
    "data.",
    "A drawn route that changes layer counts under the layer that the route file gives it, which is the layer at its "
    "driver (drawn_m2_m4_1500_min counts under met2).",
)


class CompareError(RuntimeError):
    """A case that one of the methods could not give a value for."""


# Cases

def compared_cells(cells, corner, log=print):
    """The drivers among cells that the committed Liberty of the corner holds."""
    held = [cell for cell in cells if in_committed_liberty(cell, corner)]
    for cell in cells:
        if cell not in held:
            log(f"compare: {cell} left out at {corner.name}, because {committed_liberty(corner)} does not hold it")
    return held


def check_no_ccs(liberty):
    """Refuse a Liberty with output current groups, where the notes on ccs_ceff and prima would no longer hold."""
    if re.search(r"\boutput_current_(rise|fall)\b", Path(liberty).read_text()):
        raise CompareError(f"{liberty} holds CCS output current groups, so ccs_ceff applies and prima no longer falls "
                           "back to dmp_ceff_elmore; the comparison runs neither case")


def drawn_routes():
    return [route for path in ROUTES for route in load_routes(path) if route.set == DRAWN]


# ngspice and Ixlo

def reference_values(cell, corner, routes, slews_ns, models, processes):
    """ngspice's values on the reference ladders as the delay bench makes them: {(route, input, edge): values}."""
    run = direct.own_setup(cell, corner, f"compare_{cell}_{corner.name}")
    loads = reference_loads(routes, corner)
    far = {f"r{k}": far_times(models, route.name) for k, route in enumerate(routes)}
    measured = reference_batches(cell, run, loads, far, slews_ns, processes=processes)
    return {(route.name, slew, edge): measured[f"r{k}", group, edge] for k, route in enumerate(routes)
            for group, slew in enumerate(slews_ns) for edge in driver(cell).output_edges(driver(cell).arcs[0])}


def ixlo_values(cell, corner, routes, slews_ns):
    """Ixlo's outcomes on the committed Liberty's tables, and the models that size the reference windows."""
    char = load_char(cell, corner, committed=True)
    outcomes, models = analyze_routes(cell, corner, routes, slews_ns, char=char)
    unsettled = [key for key, outcome in outcomes.items() if not outcome.converged]
    if unsettled:
        raise CompareError(f"Ixlo's Ceff of {cell} at {corner.name} did not converge for {len(unsettled)} cases, "
                           f"first {unsettled[0]}")
    return outcomes, models


# OpenSTA

def sta_environment(liberty, nets, calculator, slew_ns):
    environment = dict(os.environ)
    environment["IXLO_STA_LIBERTY"] = str(Path(liberty).resolve())
    environment["IXLO_STA_VERILOG"] = str(nets.verilog.resolve())
    environment["IXLO_STA_SPEF"] = str(nets.spef.resolve())
    environment["IXLO_STA_TOP"] = DESIGN
    environment["IXLO_STA_CALCULATOR"] = calculator
    environment["IXLO_STA_INPUT_TRANSITION"] = f"{slew_ns:.12g}"
    lines = []
    for net in nets.nets:
        arc = driver(net.cell).arcs[0]
        lines.append(f"{net.net} {arc.related_pin} {arc.pin}")
    environment["IXLO_STA_NETS"] = "\n".join(lines)
    return environment


def sta_number(text, net, point, name, source, number):
    """A positive finite value of the timing graph; NA or anything else is an error."""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise CompareError(f"{source}:{number}: no value of {name} at the {point} of {net} (OpenSTA gave {text!r})")
    return value


def parse_sta_output(output, names, source="OpenSTA output"):
    """({(net, quantity, edge): ns}, {net: report_dcalc text}) from sta/compare.tcl's output.

    Every net must have both points and its report, and every line outside a report must be one the script prints.
    """
    values, reports = {}, {}
    inside, text = None, []
    for number, line in enumerate(output.splitlines(), 1):
        stripped = line.strip()
        match = DCALC_LINE.match(stripped)

        # Keep a report's lines as they are
        if inside is not None:
            if match and match.groups() == ("end", inside):
                reports[inside] = "\n".join(text) + "\n"
                inside, text = None, []
            elif match:
                raise CompareError(f"{source}:{number}: {stripped!r} inside the report of {inside}")
            else:
                text.append(line)
            continue
        if match:
            kind, net = match.groups()
            if kind != "begin" or net not in names or net in reports:
                raise CompareError(f"{source}:{number}: unexpected line {line!r}")
            inside = net
            continue

        if not stripped or stripped == MARKER or PROGRESS_LINE.match(stripped):
            continue
        match = VALUE_LINE.match(stripped)
        if not match:
            raise CompareError(f"{source}:{number}: unparsed line {line!r}")
        net, point, *figures = match.groups()
        if net not in names:
            raise CompareError(f"{source}:{number}: net {net!r} was not asked for")
        delay, slew = POINTS[point]
        found = {}
        for (quantity, edge), figure in zip(((delay, "rise"), (delay, "fall"), (slew, "rise"), (slew, "fall")),
                                            figures):
            found[net, quantity, edge] = sta_number(figure, net, point, f"{quantity} {edge}", source, number)
        if any(key in values for key in found):
            raise CompareError(f"{source}:{number}: the {point} of {net} is reported twice")
        values |= found

    if inside is not None:
        raise CompareError(f"{source}: the report of {inside} does not end")
    missing = [f"{net} {quantity} {edge}" for net in names for quantity in QUANTITIES for edge in EDGES
               if (net, quantity, edge) not in values]
    missing += [f"report_dcalc of {net}" for net in names if net not in reports]
    if missing:
        raise CompareError(f"{source}: no value for {len(missing)} items, first {', '.join(missing[:4])}")
    return values, reports


def check_sta_run(output, problems, calculator, log):
    """Refuse a run whose output holds a warning or an error, ends early or failed."""
    if problems:
        raise CompareError(f"OpenSTA with {calculator} failed (log {log}):\n  " + "\n  ".join(problems))


def sta_timing(liberty, nets, calculator, slew_ns, folder):
    """One OpenSTA process for one calculator and input transition: its values, with each driver arc's report_dcalc
    written beside them in folder/timing.txt."""
    if shutil.which("sta") is None:
        raise CompareError("OpenSTA (sta) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    environment = sta_environment(liberty, nets, calculator, slew_ns)
    output, problems = run_logged(sta_command(SCRIPT), folder, environment, "sta.log", MARKER, "sta", CompareError)
    check_sta_run(output, problems, calculator, folder / "sta.log")
    names = [net.net for net in nets.nets]
    values, reports = parse_sta_output(output, names, folder / "sta.log")

    # Write the values and the report of each net together
    lines = [f"OpenSTA {calculator}, input transition {slew_ns:g} ns, Liberty {liberty}", ""]
    for name in names:
        lines.append(f"{name}")
        for quantity in QUANTITIES:
            lines.append(f"  {quantity}: rise {values[name, quantity, 'rise']:.6f} ns, "
                         f"fall {values[name, quantity, 'fall']:.6f} ns")
        lines += [reports[name], ""]
    (folder / "timing.txt").write_text("\n".join(lines))
    return values


# Table

def signed_error(quantity, value, reference):
    """The judged error in percent (of the reference, or of 40 ps below it), with the sign of the difference."""
    case = error_case(quantity, "", 0.0, "", value, reference)
    return math.copysign(case["judged_pct"], case["error_ps"])


def table_rows(corner, cell, routes, slews_ns, reference, outcomes, sta):
    """The table's rows of one driver at one corner; sta maps a calculator and input transition to its values."""
    rows = []
    outcome_fields = {"driver_delay": "driver_delay_ns", "driver_slew": "driver_slew_ns", "far_delay": "far_delay_ns",
                      "far_slew": "far_slew_ns"}
    reference_fields = {"driver_delay": "d_drv", "driver_slew": "s_drv", "far_delay": "d_far", "far_slew": "s_far"}
    for route in routes:
        net = f"{route.name}__{cell}"
        for slew in slews_ns:
            for edge in driver(cell).output_edges(driver(cell).arcs[0]):
                outcome = outcomes[route.name, slew, edge]
                for quantity in QUANTITIES:
                    spice_ns = reference[route.name, slew, edge][reference_fields[quantity]]
                    values = {"ixlo": getattr(outcome, outcome_fields[quantity])}
                    values |= {calculator: sta[calculator, slew][net, quantity, edge] for calculator in CALCULATORS}
                    row = {"corner": corner.name, "driver": cell, "route": route.name, "set": route.set,
                           "layer": route.layer, "input_ns": f"{slew:g}", "output_edge": edge, "quantity": quantity,
                           "ngspice_ns": f"{spice_ns:.6f}", "ixlo_ns": f"{values['ixlo']:.6f}",
                           "ixlo_path": outcome.path}
                    row |= {f"{calculator}_ns": f"{values[calculator]:.6f}" for calculator in CALCULATORS}
                    row |= {f"{method}_error_pct": f"{signed_error(quantity, values[method], spice_ns):.3f}"
                            for method in METHODS}
                    row["note"] = DRIVER_NOTES.get(cell, "")
                    rows.append(row)
    return rows


def write_table(rows, path=TABLE):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path


# Summary

def worst(errors):
    """The error of the largest magnitude, with its sign."""
    if not errors:
        raise CompareError("no error to take the worst of")
    return max(errors, key=abs)


def median(errors):
    """The median of the errors' magnitudes."""
    if not errors:
        raise CompareError("no error to take the median of")
    return statistics.median(abs(error) for error in errors)


def groups(rows, keys):
    """Rows grouped by the values of keys, in the order the groups first appear."""
    found = {}
    for row in rows:
        found.setdefault(tuple(row[key] for key in keys), []).append(row)
    return found


def run_header(command):
    """Lines that name the run: command, commit and date."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                             text=True)
    if commit.returncode or changed.returncode:
        raise CompareError(f"git cannot name the commit of {ROOT}: {(commit.stderr or changed.stderr).strip()}")
    state = " with uncommitted changes" if changed.stdout.strip() else ""
    when = datetime.datetime.now(datetime.timezone.utc)
    return [f"Generated by ixlo compare with `{command}` at commit {commit.stdout.strip()}{state} on "
            f"{when:%Y-%m-%d %H:%M} UTC."]


def summary_lines(rows, header):
    """compare.md: per corner, method and layer, the worst and median error of each quantity."""
    cells = list(dict.fromkeys(row["driver"] for row in rows))
    slews = list(dict.fromkeys(row["input_ns"] for row in rows))
    lines = ["# Ixlo and OpenSTA against ngspice", "", *header, "",
             f"Drivers {', '.join(cells)} on their first arc, on every unseen, resistive and drawn route, at input "
             f"transitions of {', '.join(slews)} ns. Errors are in percent. The worst error keeps its sign, and the "
             "median is that of the errors' magnitudes. Each line of a table takes every driver of the corner "
             "together.", ""]
    lines += [f"- {note}" for note in NOTES] + [""]
    heads = [f"{quantity.replace('_', ' ')} {figure}" for quantity in QUANTITIES for figure in ("worst", "median")]
    for (corner,), chosen in groups(rows, ("corner",)).items():
        lines += [f"## {corner}", "", "| Method | Layer | Cases | " + " | ".join(heads) + " |",
                  "|---|---|---|" + "---|" * len(heads)]
        for method in METHODS:
            for (layer,), layered in groups(chosen, ("layer",)).items():
                figures = []
                for quantity in QUANTITIES:
                    errors = [float(row[f"{method}_error_pct"]) for row in layered if row["quantity"] == quantity]
                    figures += [f"{worst(errors):+.2f}", f"{median(errors):.2f}"]
                cases = sum(1 for row in layered if row["quantity"] == QUANTITIES[0])
                lines.append(f"| {method} | {layer} | {cases} | " + " | ".join(figures) + " |")
        lines.append("")
    return lines


def report_section(report_folder=REPORT):
    """The section of report.md that links the comparison, or no lines where none was made."""
    report_folder = Path(report_folder)
    if not (report_folder / SUMMARY.name).is_file():
        return []
    lines = [SECTION, "", f"The comparison of Ixlo and OpenSTA's delay calculators with ngspice is in "
             f"[{SUMMARY.name}]({SUMMARY.name}), with every case in [{TABLE.name}]({TABLE.name}). Its error "
             "histograms follow, one for each corner, driver and layer.", ""]
    for path in sorted((report_folder / HISTOGRAMS.name).glob("*.png")):
        lines.append(f"- [{path.stem}]({HISTOGRAMS.name}/{path.name})")
    return lines + [""]


def link_in_report(report_path):
    """Put the comparison's section at the end of report.md, in place of an earlier one."""
    report_path = Path(report_path)
    if not report_path.is_file():
        return False
    text = report_path.read_text()
    kept = text.split(f"\n{SECTION}\n")[0].rstrip("\n") + "\n\n"
    report_path.write_text(kept + "\n".join(report_section(report_path.parent)))
    return True


# Step

def compare(cells, corners, slews_ns, processes, command, log=print):
    """The whole comparison: the table, the histograms, the summary and report.md's links."""
    from ixlo.nets.drawn import draw_and_extract
    from ixlo.report.histograms import write_histograms

    # Name the run by the commit it starts from
    header = run_header(command)

    draw_and_extract(drawn_routes(), log=log)
    jobs, sta = [], {}
    for corner in corners:
        held = compared_cells(cells, corner, log)
        if not held:
            raise CompareError(f"no driver of {', '.join(cells)} is in {committed_liberty(corner)}")
        routes = {cell: routes_for(cell, SETS) for cell in held}
        ordered = list({route.name: route for cell in held for route in routes[cell]}.values())
        folder = FOLDER / corner.name
        nets = write_sta_nets(ordered, held, corner, folder)
        liberty = committed_liberty(corner)
        check_no_ccs(liberty)

        # Run OpenSTA once for each calculator and input transition
        for calculator in CALCULATORS:
            for slew in slews_ns:
                sta[corner, calculator, slew] = sta_timing(liberty, nets, calculator, slew,
                                                           folder / f"{calculator}_{slew:g}ns")
        log(f"compare: OpenSTA timed {len(nets.nets)} nets at {corner.name} with {len(CALCULATORS)} calculators")
        jobs += [(corner, cell, routes[cell]) for cell in held]

    # Run Ixlo and the ngspice references of every driver and corner, several side by side with two ngspice
    # processes each, so that no driver waits for the slowest batch of another
    per_job = min(2, processes)
    side_by_side = max(1, processes // per_job)

    def timed(job):
        corner, cell, routes = job
        heartbeat.note(f"compare: {cell} at {corner.name} started")
        outcomes, models = ixlo_values(cell, corner, routes, slews_ns)
        reference = reference_values(cell, corner, routes, slews_ns, models, per_job)
        done.append(f"{cell} at {corner.name}")
        heartbeat.note(f"compare: {cell} at {corner.name} done, {len(done)} of {len(jobs)} drivers and corners")
        log(f"compare: {cell} at {corner.name}, {len(routes)} routes against ngspice ({len(done)} of {len(jobs)})")
        found = {(calculator, slew): sta[corner, calculator, slew] for calculator in CALCULATORS for slew in slews_ns}
        return table_rows(corner, cell, routes, slews_ns, reference, outcomes, found)

    # Start the drivers with the slowest reference batches first, with a line at least once a minute
    slowest_first = sorted(jobs, key=lambda job: SLOWEST.index(job[1]) if job[1] in SLOWEST else len(SLOWEST))
    done = []
    with progress.Heartbeat("compare", log) as heartbeat, ThreadPoolExecutor(max_workers=side_by_side) as pool:
        found = dict(zip(((corner.name, cell) for corner, cell, _ in slowest_first), pool.map(timed, slowest_first)))
    rows = [row for corner, cell, _ in jobs for row in found[corner.name, cell]]

    write_table(rows)
    if HISTOGRAMS.is_dir():
        shutil.rmtree(HISTOGRAMS)
    counts = write_histograms(rows, HISTOGRAMS)
    SUMMARY.write_text("\n".join(summary_lines(rows, header)))
    linked = link_in_report(REPORT / "report.md")
    log(f"compare: {len(rows)} rows in {TABLE}, {len(counts)} histograms in {HISTOGRAMS}, summary in {SUMMARY}"
        + (", linked from report.md" if linked else ""))
    return rows
