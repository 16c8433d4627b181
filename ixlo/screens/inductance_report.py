"""Inductance report."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from ixlo.kit import metal
from ixlo.nets.routes import Route, width
from ixlo.screens.inductance import M_PER_UM, InductanceError, bounds, flagged, line_of, slope_margin
from ixlo.screens.network import STRAP

SLICE_SET = "slice"
FROM_RESULTS = "results.csv"
FROM_MODEL = "model"
FROM_DIRECT = "direct"

FIELDS = ("set", "route", "layers", "layer", "length_um", "layer_length_um", "driver", "corner", "input_ns",
          "tr_ps", "tr_source", "r_ohm_per_mm", "c_ff_per_mm", "l_nh_per_mm", "flight_ps_per_mm", "z0_ohm",
          "lower_mm", "upper_mm", "layer_inside", "total_c_ff", "margin", "verdict")


@dataclass(frozen=True)
class Case:
    """One net that the screen judges: a route of a route file, or a slice signal on a stand-in route of its layer,
    width, length and load. coupling_f_per_um is the sidewall capacitance to quiet conductors beside it."""

    set: str
    name: str
    route: Route
    drivers: tuple
    coupling_f_per_um: float = 0.0


@dataclass(frozen=True)
class Transition:
    """The driver-pin transition of one net, driver and corner (ns), the input transition it was found at, and where
    it came from; transition is None where the analysis gave none."""

    transition_ns: float | None
    input_ns: float | None
    source: str
    reason: str = ""


# Cases

def route_cases(routes, cells):
    """A case for each route, with the drivers among cells that analyse it."""
    return [Case(route.set, route.name, route, tuple(cell for cell in cells if not route.drivers or cell in
                                                     route.drivers)) for route in routes]


def quiet_coupling(slice, index):
    """Sidewall capacitance (F/um) of a slice's conductor to the neighbours on its own layer that do not switch: the
    straps, and any signal written as quiet. A switching neighbour is no return."""
    conductors = slice.conductors
    own = conductors[index]
    sides = []
    if index > 0 and own.gap_um is not None:
        sides.append((conductors[index - 1], own.gap_um))
    if index + 1 < len(conductors) and conductors[index + 1].gap_um is not None:
        sides.append((conductors[index + 1], conductors[index + 1].gap_um))
    return math.fsum(metal(own.layer).coupling_per_um(gap) for neighbour, gap in sides
                     if neighbour.layer == own.layer and (neighbour.kind == STRAP or not neighbour.switching))


def slice_cases(slices):
    """A case for each signal of each slice, on a route of the signal's layer, width, length and load."""
    cases = []
    for slice in slices:
        for index, conductor in enumerate(slice.conductors):
            if conductor.kind == STRAP:
                continue
            name = f"{slice.name}.{conductor.name}"
            route = Route(name=f"{slice.name}_{conductor.name}", set=SLICE_SET, layer=conductor.layer,
                          width_um=conductor.width_um, length_um=slice.length_um, load_ff=conductor.load_ff,
                          drivers=(conductor.driver,), source=slice.where, line=0)
            cases.append(Case(SLICE_SET, name, route, (conductor.driver,), quiet_coupling(slice, index)))
    return cases


# Lines

def route_lines(case, corner):
    """[(layer, length of the route on it in um, Line)] in the order the route first reaches each layer."""
    lengths = {}
    for layer, length_um, _ in case.route.legs:
        lengths[layer] = lengths.get(layer, 0.0) + length_um
    lines = []
    for layer, length_um in lengths.items():
        try:
            drawn = width(case.route, layer)
            line = line_of(layer, drawn, corner, case.coupling_f_per_um)
        except (InductanceError, ValueError) as error:
            raise InductanceError(f"{case.set} {case.name}: {error}") from None
        lines.append((layer, length_um, line))
    return lines


@dataclass(frozen=True)
class Judgement:
    flagged: bool
    margin: float
    inside: tuple
    total_capacitance: tuple


def judge(length_um, transition_s, lines, load_ff):
    """The route's verdict: flagged where the line of any of its layers, taken over the route's whole length, satisfies
    the inequality. Each line's margin takes the net's capacitance as that line over the whole length with the load,
    so that a margin above 1 leaves that line unflagged; the route's margin is the smallest."""
    totals = tuple(line.capacitance * length_um * M_PER_UM + load_ff * 1e-15 for _, _, line in lines)
    inside = tuple(flagged(length_um * M_PER_UM, transition_s, line) for _, _, line in lines)
    margin = min(slope_margin(transition_s, total, line) for total, (_, _, line) in zip(totals, lines))
    return Judgement(any(inside), margin, inside, totals)


# Driver-pin transitions

def slowest_edge(outcomes, route_name, slews_ns, edges):
    """The slower output edge's driver slew at each input transition, and the smallest of those with its input
    transition; None where a case has no driver slew."""
    found = []
    for slew in slews_ns:
        values = [outcomes[route_name, slew, edge] for edge in edges]
        if any(value is None for value in values):
            return None
        found.append((max(values), slew))
    return min(found)


def read_results(folder, route_files):
    """{(corner, driver, route): rows} of an analysis's results.csv, read as the report reads it, and the route files
    that its provenance names with the same SHA-256 as now; {} where either file is missing. A garbled file is an
    error."""
    from ixlo.report.provenance import ProvenanceError, file_hash, read
    from ixlo.report.summary import ReportError, read_results as read_rows

    path, facts = Path(folder) / "results.csv", Path(folder) / "provenance.json"
    if not path.is_file() or not facts.is_file():
        return {}, set()
    try:
        named = {Path(entry["path"]).name: entry["sha256"] for entry in read(facts)["route_files"]}
        found = read_rows(path)
    except (ProvenanceError, ReportError, KeyError, TypeError) as error:
        raise InductanceError(f"cannot take transitions from an earlier analysis: {error}") from None
    same = {Path(file).resolve() for file in route_files if named.get(Path(file).name) == file_hash(file)}
    rows = {}
    for row in found:
        rows.setdefault((row["corner"], row["driver"], row["route"]), []).append(row)
    return rows, same


def reused(rows, route, cell, corner, arc, slews_ns, edges):
    """A route's transition from an earlier analysis's rows, or None where they do not describe this route, arc, input
    transitions and edges, or hold a case with no driver slew."""
    from ixlo.cells.drivers import arc_label

    found = rows.get((corner.name, cell, route.name), [])
    try:
        same = all(row["set"] == route.set and row["layer"] == route.layer
                   and float(row["length_um"]) == route.length_um and float(row["load_ff"]) == route.load_ff
                   and row["arc"] == arc_label(arc) for row in found)
        slews = {(float(row["input_ns"]), row["output_edge"]):
                 float(row["driver_slew_ns"]) if row["driver_slew_ns"] else None for row in found}
    except ValueError as error:
        raise InductanceError(f"results.csv: {route.name} {cell} {corner.name}: {error}") from None
    if not found or not same or set(slews) != {(slew, edge) for slew in slews_ns for edge in edges}:
        return None
    chosen = slowest_edge({(route.name, slew, edge): value for (slew, edge), value in slews.items()}, route.name,
                          slews_ns, edges)
    return None if chosen is None else Transition(chosen[0], chosen[1], FROM_RESULTS)


def driver_transitions(cases, corners, slews_ns, chosen=None, results=None, log=print):
    """{(case name, driver, corner name): Transition} for every case, driver and corner.

    A route takes the rows of results (read_results) where they describe it; every other route, and every slice
    signal, is analysed here as the analysis does it, on the model and in ngspice outside the model's domain. Slice
    signals of one driver, layer, width, length and load share one analysis.
    """
    from ixlo.analysis import arc_groups
    from ixlo.cells.drivers import driver
    from ixlo.delay.domain import analyze_routes
    from ixlo.nets.routes import arc_of

    rows, trusted = results or ({}, set())
    found = {}
    for corner in corners:
        cells = list(dict.fromkeys(cell for case in cases for cell in case.drivers))
        for cell in cells:
            mine = [case for case in cases if cell in case.drivers]

            # Take an earlier analysis's rows where they describe the route
            to_run, stand_ins = [], {}
            for case in mine:
                arc = arc_of(case.route, cell, chosen)
                edges = driver(cell).output_edges(arc)
                earlier = None
                if case.set != SLICE_SET and Path(case.route.source).resolve() in trusted:
                    earlier = reused(rows, case.route, cell, corner, arc, slews_ns, edges)
                if earlier is not None:
                    found[case.name, cell, corner.name] = earlier
                    continue
                key = (case.route.layer, case.route.width_um, case.route.length_um, case.route.load_ff)
                if case.set == SLICE_SET and key in stand_ins:
                    stand_ins[key].append(case)
                    continue
                stand_ins[key if case.set == SLICE_SET else case.name] = [case]
                to_run.append(case.route)
            if not to_run:
                continue

            # Analyse the rest, each arc's routes together
            log(f"inductance: analysing {len(to_run)} nets of {cell} at {corner.name}")
            groups = {case.route.name: group for group in stand_ins.values() for case in group[:1]}
            for arc, routes in arc_groups(cell, to_run, chosen):
                outcomes, _ = analyze_routes(cell, corner, routes, slews_ns, arc=arc)
                edges = driver(cell).output_edges(arc)
                for route in routes:
                    slews = {(route.name, slew, edge): outcomes[route.name, slew, edge].driver_slew_ns
                             for slew in slews_ns for edge in edges}
                    paths = {outcomes[route.name, slew, edge].path for slew in slews_ns for edge in edges}
                    chosen_slew = slowest_edge(slews, route.name, slews_ns, edges)
                    source = FROM_DIRECT if FROM_DIRECT in paths else FROM_MODEL
                    transition = (Transition(None, None, source, f"no driver slew ({', '.join(sorted(paths))})")
                                  if chosen_slew is None else Transition(chosen_slew[0], chosen_slew[1], source))
                    for case in groups[route.name]:
                        found[case.name, cell, corner.name] = transition
    return found


# Rows

def case_rows(cases, corners, transitions):
    """One row for each case, driver, corner and layer of the route, in case, driver and corner order."""
    rows = []
    for case in cases:
        for cell in case.drivers:
            for corner in corners:
                lines = route_lines(case, corner)
                transition = transitions[case.name, cell, corner.name]
                common = {"set": case.set, "route": case.name, "layers": "+".join(layer for layer, _, _ in lines),
                          "length_um": f"{case.route.length_um:g}", "driver": cell, "corner": corner.name,
                          "tr_source": transition.source}
                judged = None
                if transition.transition_ns is not None:
                    judged = judge(case.route.length_um, transition.transition_ns * 1e-9, lines, case.route.load_ff)
                for k, (layer, layer_um, line) in enumerate(lines):
                    row = common | {
                        "layer": layer, "layer_length_um": f"{layer_um:g}",
                        "r_ohm_per_mm": f"{line.resistance * 1e-3:.6g}", "c_ff_per_mm": f"{line.capacitance * 1e12:.6g}",
                        "l_nh_per_mm": f"{line.inductance * 1e6:.6g}", "flight_ps_per_mm": f"{line.flight * 1e9:.6g}",
                        "z0_ohm": f"{line.impedance:.6g}"}
                    if judged is None:
                        rows.append(row | {"input_ns": "", "tr_ps": "", "lower_mm": "", "upper_mm": "",
                                           "layer_inside": "", "total_c_ff": "", "margin": "",
                                           "verdict": f"undecided: {transition.reason}"})
                        continue
                    lower, upper = bounds(transition.transition_ns * 1e-9, line)
                    rows.append(row | {
                        "input_ns": f"{transition.input_ns:g}", "tr_ps": f"{transition.transition_ns * 1000:.6g}",
                        "lower_mm": f"{lower * 1e3:.6g}", "upper_mm": f"{upper * 1e3:.6g}",
                        "layer_inside": "yes" if judged.inside[k] else "no",
                        "total_c_ff": f"{judged.total_capacitance[k] * 1e15:.6g}", "margin": f"{judged.margin:.6g}",
                        "verdict": "flagged" if judged.flagged else "not flagged"})
    return rows


def report_lines(rows, sources, corners):
    """inductance.md: the caution, the flagged routes, the smallest margin, and each route's smallest margin at each
    corner."""
    decided = [row for row in rows if row["margin"]]
    undecided = [row for row in rows if not row["margin"]]
    flagged_rows = [row for row in decided if row["verdict"] == "flagged"]
    lines = ["# Ixlo inductance screen", "",
             f"Generated by ixlo inductance from {', '.join(sources)} at {', '.join(corner.name for corner in corners)}.",
             "",
             "The screen judges every route and slice signal by the two-sided inequality of the power grid noise paper, "
             "tr / (2 sqrt(LC)) < l < (2 / R) sqrt(L / C). As the seminar notes caution, the relation assumes a "
             "lossless, uniform line. No inductance extractor is run. L is found from the capacitance per unit length "
             "to every quiet conductor as L = er / (c0^2 C), with er the tech file's dielectric constant of the layer. "
             "tr is Ixlo's driver-pin transition, the slower output edge at the run's input transition that gives the "
             "faster one. The margin is the driver's transition over the net's whole capacitance, over twice the line "
             "impedance, and a route with a margin above 1 cannot be flagged.", ""]
    if flagged_rows:
        names = sorted({f"{row['route']} ({row['driver']}, {row['corner']})" for row in flagged_rows})
        lines.append(f"Flagged: {', '.join(names)}.")
    else:
        lines.append("No route is flagged.")
    if decided:
        worst = min(decided, key=lambda row: float(row["margin"]))
        lines.append(f"The smallest margin is {float(worst['margin']):.3g}, on {worst['route']} driven by "
                     f"{worst['driver']} at {worst['corner']}.")
    if undecided:
        names = sorted({f"{row['route']} ({row['driver']}, {row['corner']})" for row in undecided})
        lines.append(f"Undecided, with no driver-pin transition: {', '.join(names)}.")
    lines += ["", "| Set | Route | Layers | Length (um) | Corner | Driver of the smallest margin | tr (ps) | "
              "Lower bound (mm) | Upper bound (mm) | Margin | Verdict |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    groups = {}
    for row in rows:
        groups.setdefault((row["set"], row["route"], row["corner"]), []).append(row)
    for (set_name, route, corner), found in groups.items():
        known = [row for row in found if row["margin"]]
        if len(known) < len(found):
            lines.append(f"| {set_name} | {route} | {found[0]['layers']} | {found[0]['length_um']} | {corner} | | | | | "
                         "| undecided |")
            continue
        worst = min(known, key=lambda row: float(row["margin"]))
        same = [row for row in known if row["driver"] == worst["driver"]]
        lower = min(float(row["lower_mm"]) for row in same)
        upper = max(float(row["upper_mm"]) for row in same)
        verdict = "flagged" if any(row["verdict"] == "flagged" for row in found) else "not flagged"
        lines.append(f"| {set_name} | {route} | {worst['layers']} | {worst['length_um']} | {corner} | {worst['driver']} | "
                     f"{float(worst['tr_ps']):.1f} | {lower:.4g} | {upper:.4g} | {float(worst['margin']):.3g} | "
                     f"{verdict} |")
    return lines + [""]


def write_report(folder, rows, sources, corners):
    """Write inductance.csv and inductance.md into folder; the paths written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "inductance.csv"
    with open(table, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    summary = folder / "inductance.md"
    summary.write_text("\n".join(report_lines(rows, sources, corners)))
    return table, summary

