"""Ixlo command line."""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

from ixlo.corners import CORNERS, corner as corner_named
from ixlo.paths import BUILD, ROOT

DEFAULT_ROUTES = "nets/default.toml"
DRAWN_ROUTES = "nets/drawn.toml"
DEFAULT_DRIVERS = ("inv_2", "buf_8", "clkbuf_4", "nand3_1", "mux2i_2", "ebufn_2")
SAMPLE = ("inv_2", "buf_8")
DEFAULT_INPUT_TRANSITIONS_NS = (0.06, 0.4)
ROUTE_STEPS = ("characterize", "nets", "analyze", "run")
TRANSITION_STEPS = (*ROUTE_STEPS, "compare", "inductance")


class CommandError(Exception):
    """A fault in what the command was given, reported in one line."""


def extract(args):
    """The drivers, and the drawn routes of the route file, each extracted with Magic."""
    from ixlo.cells.extract import extract as run_extract

    run_extract(args.cells)
    route_set = getattr(args, "route_set", None)
    if route_set is not None:
        from ixlo.nets.drawn import draw_and_extract

        draw_and_extract(route_set.routes)


def characterize(args):
    """Stage tables of every driver at every corner, then fresh timing tables of the drivers in --characterize, whose
    load axis reaches the heaviest route; each of those must have converged."""
    from ixlo.cells import characterize as timing

    committed = [cell for cell in args.cells if cell not in args.characterize]
    if committed:
        print(f"characterize: stage tables only for {', '.join(committed)}, whose timing tables come from "
              "lib/ixlo_CORNER.lib (--characterize CELL characterises them afresh)", flush=True)

    # Run the stage tables in a process of their own beside the timing tables, sharing the cores
    workers = args.jobs or os.cpu_count() or 1
    timing_workers = min(len(args.characterize) * len(args.corners), max(1, workers - 1))
    stage_workers = max(1, workers - timing_workers) if args.characterize else workers
    names = [corner.name for corner in args.corners]
    stage_command = [sys.executable, "-m", "ixlo.cells.stages", "--cells", *args.cells, "--corners", *names,
                     "--jobs", str(stage_workers)]
    stage_run = subprocess.Popen(stage_command, cwd=ROOT)
    try:
        failed = []
        if args.characterize:
            argv = ["--cells", *args.characterize, "--corners", *names, "--routes", args.routes,
                    "--jobs", str(timing_workers)]
            if timing.main(argv):
                failed.append(f"the timing tables of {', '.join(args.characterize)}")
        if stage_run.wait():
            failed.append(f"the stage tables of {', '.join(args.cells)}")
    finally:
        if stage_run.poll() is None:
            stage_run.terminate()
            stage_run.wait()
    if failed:
        raise CommandError(f"characterisation failed ({' and '.join(failed)}); see the messages above")
    check_tables(args)


def check_tables(args):
    """Stop on a driver whose timing tables cannot be used: a fresh table that did not converge, a file that cannot
    be read, or a committed Liberty without the driver."""
    from ixlo.cells.table import CharError, load_char

    for corner in args.corners:
        for cell in args.cells:
            try:
                load_char(cell, corner, committed=cell not in args.characterize)
            except CharError as error:
                raise CommandError(str(error)) from None


def nets(args):
    """Write each route's ladder as SPEF, with a netlist of one instance of every analysed driver per route."""
    from ixlo.nets.sta_nets import write_sta_nets

    for corner in args.corners:
        folder = BUILD / "nets" / corner.name
        written = write_sta_nets(args.route_set.routes, args.cells, corner, folder, args.chosen_arcs)
        print(f"nets: {len(written.nets)} nets of {len(args.route_set.routes)} routes at {corner.name} written to "
              f"{folder}")


def analyze(args):
    """Ixlo's delay and slew for every route, driver, corner and edge; nets outside the domain run in ngspice."""
    from ixlo.analysis import FIELDS, analyze_all
    from ixlo.report import provenance

    check_tables(args)
    facts = provenance.gather(args.route_set.files)
    committed = tuple(cell for cell in args.cells if cell not in args.characterize)
    rows = analyze_all(args.route_set.routes, args.cells, args.corners, args.input_transitions, args.jobs,
                       log=lambda message: print(message, flush=True), chosen=args.chosen_arcs, committed=committed)
    folder = BUILD / "report"
    folder.mkdir(parents=True, exist_ok=True)
    provenance.write(folder / "provenance.json", facts)
    path = folder / "results.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"analyze: {len(rows)} results in {path}")


def sdf(args):
    """SDF of every timed path of the default design at every corner, in build/nets/CORNER/, read back by OpenSTA."""
    from ixlo.bench.paths import design_sdf, load_paths
    from ixlo.cells.drivers import driver
    from ixlo.cells.table import committed_liberty

    for timed in load_paths():
        missing = sorted({driver(stage.cell).name for stage in timed.stages} - set(args.cells))
        if missing:
            print(f"sdf: {timed.name} left out, because {', '.join(missing)} are not among --cells")
            continue
        for corner in args.corners:
            path, arrivals = design_sdf(timed, corner, committed_liberty(corner), BUILD / "nets" / corner.name)
            print(f"sdf: {timed.name} at {corner.name} in {path}, read by OpenSTA with no warning; path delay "
                  f"{arrivals['rise'][0] * 1000:.1f} ps to a rising and {arrivals['fall'][0] * 1000:.1f} ps to a "
                  "falling output", flush=True)


def screen_return(args):
    """The return-path screen of every slice of the slice file at every corner, into build/report/return.csv and
    return.md."""
    from ixlo.nets.slices import load_slices
    from ixlo.screens.return_path import FIELDS, report_lines, screen_rows
    from ixlo.screens.slice_direct import SLICE_INPUT_NS

    slices = load_slices(args.slices)
    rows = screen_rows(slices, args.corners, SLICE_INPUT_NS)
    folder = BUILD / "report"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "return.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    (folder / "return.md").write_text("\n".join(report_lines(rows, args.slices, SLICE_INPUT_NS)))
    print(f"return: {len(slices)} slices at {len(args.corners)} corners, {len(rows)} rows in {folder / 'return.csv'} "
          f"and {folder / 'return.md'}")


def inductance(args):
    """The inductance screen of every route of --routes and the drawn route file, and of every signal of the slice
    file, for each analysing driver and corner, into build/report/inductance.csv and inductance.md."""
    from ixlo.nets.routes import check_analysed, load_route_set
    from ixlo.nets.slices import load_slices
    from ixlo.screens import inductance_report as screen

    # Add the drawn routes unless --routes already holds them
    route_set = args.route_set
    files = [Path(path).resolve() for path in route_set.files]
    routes = list(route_set.routes)
    drawn = (ROOT / DRAWN_ROUTES).resolve()
    if drawn not in files:
        routes += load_route_set(DRAWN_ROUTES).routes
        files.append(drawn)
    check_analysed(routes, args.cells)
    slices = load_slices(args.slices)

    cases = screen.route_cases(routes, args.cells) + screen.slice_cases(slices)
    folder = BUILD / "report"
    results = screen.read_results(folder, files)
    transitions = screen.driver_transitions(cases, args.corners, args.input_transitions, args.chosen_arcs, results,
                                            log=lambda message: print(message, flush=True))
    rows = screen.case_rows(cases, args.corners, transitions)
    sources = [str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path) for path in files]
    table, summary = screen.write_report(folder, rows, [*sources, str(args.slices)], args.corners)
    reused = sum(1 for transition in transitions.values() if transition.source == screen.FROM_RESULTS)
    flagged = sorted({row["route"] for row in rows if row["verdict"] == "flagged"})
    undecided = sorted({row["route"] for row in rows if row["verdict"].startswith("undecided")})
    print(f"inductance: {len(rows)} rows of {len(cases)} nets at {len(args.corners)} corners in {table} and {summary}; "
          f"{reused} of {len(transitions)} driver transitions from an earlier results.csv; "
          f"{len(flagged)} routes flagged{': ' + ', '.join(flagged) if flagged else ''}")
    if undecided:
        raise CommandError(f"no driver-pin transition for {', '.join(undecided)}, so their verdicts are undecided")


def report(args):
    from ixlo.report.summary import write_report

    path = write_report(BUILD / "report" / "results.csv", BUILD / "report" / "report.md")
    print(f"report: {path}")


def compare(args):
    """Ixlo and OpenSTA's delay calculators against ngspice on the unseen, resistive and drawn routes."""
    from ixlo.report.compare import compare as run_compare

    if args.arc:
        print("compare: --arc is not used here, because every driver is compared on its first arc")
    command = " ".join(["python3 -m ixlo.cli", *args.argv])
    run_compare(args.cells, args.corners, args.input_transitions, args.jobs or os.cpu_count() or 1, command,
                log=lambda message: print(message, flush=True))


def run(args):
    """Every step; the routes were read and checked before extraction starts."""
    extract(args)
    characterize(args)
    from ixlo.cells.liberty import write_liberty

    for corner in args.corners:
        path = BUILD / "lib" / f"ixlo_{corner.name}.lib"

        # Remove an earlier run's Liberty rather than leave it looking like this run's
        if not args.characterize:
            if path.exists():
                path.unlink()
                print(f"run: no driver was characterised afresh, so the earlier {path} was removed")
            continue
        written, left_out = write_liberty(corner, args.characterize, path)
        for cell, reason in left_out:
            print(f"run: {cell} left out of {path}: {reason}")
    nets(args)
    sdf(args)
    analyze(args)
    report(args)
    compare(args)
    inductance(args)


def input_transitions(args):
    """The command line's input transitions, else the route file's, else the default; with the place that set them."""
    from ixlo.nets.routes import check_input_transitions

    if args.input_transitions is not None:
        return check_input_transitions(args.input_transitions, "--input-transitions"), "--input-transitions"
    if args.route_set.input_transitions_ns is not None:
        return args.route_set.input_transitions_ns, args.route_set.transitions_where
    return DEFAULT_INPUT_TRANSITIONS_NS, "the default"


def check_arguments(args):
    """Check the drivers, corners and route files before any step runs."""
    from ixlo.cells.characterize import SLEW_FIRST, SLEW_LAST
    from ixlo.cells.drivers import DRIVERS
    from ixlo.nets.routes import check_analysed, load_route_set

    for cell in args.cells:
        if cell not in DRIVERS:
            raise CommandError(f"--cells: no driver {cell!r}; known drivers are {', '.join(DRIVERS)}")
    for name in args.corners:
        if name not in CORNERS:
            raise CommandError(f"--corners: no corner {name!r}; known corners are {', '.join(CORNERS)}")
    if args.characterize is None:
        args.characterize = [cell for cell in SAMPLE if cell in args.cells]
    for cell in args.characterize:
        if cell not in args.cells:
            raise CommandError(f"--characterize: {cell} is not among the analysed cells ({', '.join(args.cells)})")
    for option, values in (("--cells", args.cells), ("--corners", args.corners), ("--characterize", args.characterize)):
        repeated = sorted({value for value in values if values.count(value) > 1})
        if repeated:
            raise CommandError(f"{option}: {', '.join(repeated)} given twice")
    args.corners = [corner_named(name) for name in args.corners]
    if args.jobs < 0:
        raise CommandError(f"--jobs must be 0 (every core) or a positive count, not {args.jobs}")
    args.chosen_arcs = chosen_arcs(args.arc, args.cells)

    # Refuse a driver that has no timing tables to read, before any step runs
    if args.command in ("characterize", "analyze", "run", "inductance"):
        from ixlo.cells.table import committed_liberty, in_committed_liberty

        for corner in args.corners:
            for cell in args.cells:
                if cell not in args.characterize and not in_committed_liberty(cell, corner):
                    raise CommandError(f"{cell} is not in the committed {committed_liberty(corner)} at {corner.name}; "
                                       f"give --characterize {cell} to characterise its timing tables afresh")
    if args.command in TRANSITION_STEPS:
        args.route_set = load_route_set(args.routes)

        # Compare takes the bench's route files, so it reads --routes for its input transitions alone
        if args.command != "compare":
            check_analysed(args.route_set.routes, args.cells)
        args.input_transitions, where = input_transitions(args)

        # Refuse a transition past the input axis that characterisation writes, before any step runs
        for value in args.input_transitions:
            if not SLEW_FIRST <= value <= SLEW_LAST:
                raise CommandError(f"{where}: input transition {value:g} ns lies outside the characterised input axis "
                                   f"({SLEW_FIRST:g} to {SLEW_LAST:g} ns)")
        routes = f"{len(args.route_set.routes)} routes from {args.routes}"
        if args.command == "compare":
            from ixlo.bench.common import ROUTES

            routes = f"the unseen, resistive and drawn routes of {' and '.join(ROUTES)}"
        print(f"ixlo {args.command}: {routes}, input transitions "
              f"{', '.join(f'{value:g}' for value in args.input_transitions)} ns from {where}")


def chosen_arcs(values, cells):
    """{cell: (input pin, when)} from --arc CELL:PIN[:WHEN], each checked against the driver's arcs."""
    from ixlo.cells.drivers import written_route_arc

    chosen = {}
    for value in values or ():
        cell, _, rest = value.partition(":")
        pin, _, when = rest.partition(":")
        if not cell or not pin:
            raise CommandError(f"--arc {value!r}: write CELL:PIN or CELL:PIN:WHEN (for example mux2i_2:S:A0&!A1)")
        if cell not in cells:
            raise CommandError(f"--arc {value!r}: {cell} is not among the analysed cells ({', '.join(cells)})")
        if cell in chosen:
            raise CommandError(f"--arc: {cell} is given twice")
        try:
            written_route_arc(cell, pin, when or None)
        except ValueError as error:
            raise CommandError(f"--arc {value!r}: {error}") from None
        chosen[cell] = (pin, when or None)
    return chosen


def one_line(error):
    return "; ".join(line.strip() for line in str(error).splitlines() if line.strip()) or type(error).__name__


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ixlo", description="Long-route delay and slew on sky130 blocks.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="STEP")
    steps = {
        "extract": (extract, "extract the drivers from the kit's GDS with Magic"),
        "characterize": (characterize, "characterise the drivers' stage and timing tables with ngspice"),
        "nets": (nets, "write each route as SPEF and Verilog for OpenSTA"),
        "analyze": (analyze, "find Ceff, driver and far-end delay and slew of every route"),
        "sdf": (sdf, "write the SDF of the timed paths in designs/paths.toml and have OpenSTA read it"),
        "return": (screen_return, "screen the slices of the slice file for return-path delay push and the 2X rule"),
        "inductance": (inductance, "screen the routes and slice signals for inductance by the two-sided length "
                                   "inequality"),
        "report": (report, "write build/report/report.md from the results"),
        "compare": (compare, "compare Ixlo and OpenSTA's delay calculators with ngspice, with error histograms"),
        "run": (run, "every step above, with the Liberty of the drivers characterised afresh in build/lib/"),
    }
    for name, (function, text) in steps.items():
        sub = commands.add_parser(name, help=text, description=text)
        sub.add_argument("--cells", nargs="+", default=list(DEFAULT_DRIVERS), metavar="CELL",
                         help=f"drivers to extract, characterise and analyse (default: {' '.join(DEFAULT_DRIVERS)})")
        sub.add_argument("--characterize", nargs="*", default=None, metavar="CELL",
                         help="drivers among --cells whose timing tables are characterised afresh with the route "
                              "file's load axis; every other driver is analysed on the timing tables of the committed "
                              f"lib/ixlo_CORNER.lib (default: those of {' '.join(SAMPLE)} among --cells)")
        sub.add_argument("--corners", nargs="+", default=list(CORNERS), metavar="CORNER",
                         help=f"corners (default: {' '.join(CORNERS)})")
        sub.add_argument("--routes", default=DEFAULT_ROUTES, metavar="FILE",
                         help="route file, or a quoted glob of route files, read by characterisation for its load "
                              f"axis and by nets and analyze (default: {DEFAULT_ROUTES})")
        sub.add_argument("--slices", default="nets/slices.toml", metavar="FILE",
                         help="slice file that the return and inductance steps screen (default: nets/slices.toml)")
        sub.add_argument("--jobs", type=int, default=0, metavar="N",
                         help="worker processes for characterisation and analysis (default 0: every core)")
        sub.add_argument("--input-transitions", type=float, nargs="+", default=None, metavar="NS",
                         help="input transitions in ns at which routes are analysed (default: the route file's "
                              "[analysis] input_transitions_ns, else "
                              f"{' '.join(f'{value:g}' for value in DEFAULT_INPUT_TRANSITIONS_NS)})")
        sub.add_argument("--arc", action="append", metavar="CELL:PIN[:WHEN]",
                         help="the arc through which a driver drives every route that names no arc of its own: its "
                              "input pin and, where the pin has several side states, the when (for example "
                              "mux2i_2:S:A0&!A1); repeat for each driver (default: each driver's first arc)")
        sub.add_argument("--debug", action="store_true", help="print the traceback of an error")
        sub.set_defaults(function=function)
    args = parser.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    os.chdir(ROOT)

    # Report every error in one line; the traceback only with --debug
    try:
        check_arguments(args)
        args.function(args)
    except KeyboardInterrupt:
        print(f"ixlo {args.command}: interrupted", file=sys.stderr)
        return 130
    except Exception as error:
        if args.debug:
            raise
        known = isinstance(error, (CommandError, ValueError, OSError, RuntimeError))
        kind = "error" if known else f"internal error ({type(error).__name__})"
        print(f"ixlo {args.command}: {kind}: {one_line(error)} (--debug prints the traceback)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
