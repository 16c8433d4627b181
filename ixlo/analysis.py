"""Route analysis over workers."""

import multiprocessing
import os
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass

from ixlo.corners import Corner
from ixlo.progress import PERIOD_S

FIELDS = ("corner", "extrapolated", "driver", "arc", "tables", "route", "set", "layer", "length_um", "load_ff", "input_ns", "output_edge",
          "path", "reason", "ratio", "ceff_pf", "ceff_source", "table_delay_ns", "table_slew_ns", "driver_delay_ns",
          "driver_slew_ns", "far_delay_ns", "far_slew_ns", "wire_delay_ns")


@dataclass(frozen=True)
class ModelJob:
    cell: str
    corner: Corner
    routes: tuple
    slews_ns: tuple
    arc: object = None
    committed: bool | None = None


@dataclass(frozen=True)
class DirectJob:
    cell: str
    corner: Corner
    net: object
    slews_ns: tuple


def routes_of(cell, routes):
    """The routes that a driver analyses, in file order."""
    return tuple(route for route in routes if not route.drivers or cell in route.drivers)


def arc_groups(cell, routes, chosen=None):
    """The routes of a driver grouped by the arc that drives them, each group in file order."""
    from ixlo.nets.routes import arc_of

    groups = {}
    for route in routes_of(cell, routes):
        groups.setdefault(arc_of(route, cell, chosen), []).append(route)
    return [(arc, tuple(group)) for arc, group in groups.items()]


# Count of direct runs under way, shared with the workers; a queued call already counts as running in the pool's own
# view, so the workers count themselves
under_way = None


def _share(counter):
    global under_way
    under_way = counter


def run_model(job):
    from ixlo.cells.table import load_char
    from ixlo.delay.domain import model_outcomes

    char = load_char(job.cell, job.corner, committed=job.committed)
    outcomes, _, leaving = model_outcomes(job.cell, job.corner, job.routes, job.slews_ns, char=char,
                                          arc=job.arc)
    return outcomes, leaving, char["tables"]


def run_direct(job):
    from ixlo.delay.domain import direct_net

    with under_way.get_lock():
        under_way.value += 1
    try:
        return direct_net(job.cell, job.corner, job.net, job.slews_ns)
    finally:
        with under_way.get_lock():
            under_way.value -= 1


def analyze_all(routes, cells, corners, slews_ns, jobs=0, log=print, chosen=None, committed=None):
    """Result rows of every driver, corner, route, input transition and output edge, in corner, driver and file order.

    Each route takes its own arc, else the arc chosen for its driver ({cell: (input pin, when)}), else the driver's
    first. Where committed is given, its drivers take the committed Liberty's timing tables and every other driver its
    own fresh ones; where it is None, load_char chooses for each driver. The model runs of each driver, corner and arc
    go to one worker; every net that leaves the domain then gets a direct run of its own on the next free worker.
    Progress is logged as each job ends.
    """
    from ixlo.cells.drivers import arc_label
    from ixlo.delay.domain import apply_direct

    workers = jobs or os.cpu_count() or 1
    pairs = [(cell, corner) for corner in corners for cell in cells]
    if len(set(pairs)) != len(pairs):
        raise ValueError("analyze: a driver or a corner is given twice")
    model_jobs = [ModelJob(cell, corner, group, tuple(slews_ns), arc, None if committed is None else cell in committed)
                  for cell, corner in pairs
                  for arc, group in arc_groups(cell, routes, chosen)]
    total = sum(len(job.routes) for job in model_jobs)
    outcomes, tables = {}, {}
    nets_done, direct_done, direct_total = 0, 0, 0

    counter = multiprocessing.Value("i", 0)
    pool = ProcessPoolExecutor(max_workers=max(1, workers), initializer=_share, initargs=(counter,))
    try:
        pending = {pool.submit(run_model, job): job for job in model_jobs}
        log(f"analyze: {total} nets of {len(cells)} drivers at {len(corners)} corners on {workers} workers")
        while pending:
            finished, _ = wait(pending, timeout=PERIOD_S, return_when=FIRST_COMPLETED)

            # Print the progress line again when no job has ended for a while
            if not finished:
                log(f"analyze: still running, {nets_done} of {total} nets done; direct runs {direct_done} of "
                    f"{direct_total} done, {counter.value} under way")
                continue
            for future in finished:
                job = pending.pop(future)
                result = future.result()

                # Queue a direct run for each net that leaves the domain
                if isinstance(job, ModelJob):
                    found, leaving, tables[job.cell, job.corner] = result
                    outcomes.setdefault((job.cell, job.corner), {}).update(found)
                    nets_done += len(job.routes) - len(leaving)
                    direct_total += len(leaving)
                    for net in leaving:
                        pending[pool.submit(run_direct, DirectJob(job.cell, job.corner, net, job.slews_ns))] = \
                            DirectJob(job.cell, job.corner, net, job.slews_ns)
                    log(f"analyze: {job.cell} {arc_label(job.arc)} at {job.corner.name} on the model, {len(leaving)} of "
                        f"{len(job.routes)} nets go direct")
                else:
                    apply_direct(outcomes[job.cell, job.corner], job.net, result, job.corner)
                    nets_done += 1
                    direct_done += 1
            running = counter.value
            log(f"analyze: {nets_done} of {total} nets done; direct runs {direct_done} of {direct_total} done, "
                f"{running} under way")
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    pool.shutdown()

    return rows(routes, cells, corners, slews_ns, outcomes, chosen, tables)


def wire_delay(outcome):
    """Far-end delay less driver delay, or None where either is missing."""
    if outcome.far_delay_ns is None or outcome.driver_delay_ns is None:
        return None
    return outcome.far_delay_ns - outcome.driver_delay_ns


def rows(routes, cells, corners, slews_ns, outcomes, chosen=None, tables=None):
    """One row per case in corner, driver, route, input transition and edge order; an enable arc times one edge.
    tables names the source of each driver's timing tables at each corner."""
    from ixlo.cells.drivers import arc_label, driver
    from ixlo.nets.routes import arc_of

    table = []
    for corner in corners:
        name = corner.name
        for cell in cells:
            for route in routes_of(cell, routes):
                arc = arc_of(route, cell, chosen)
                for slew in slews_ns:
                    for edge in driver(cell).output_edges(arc):
                        outcome = outcomes[cell, corner][route.name, slew, edge]
                        table.append({
                            "corner": name, "extrapolated": corner.extrapolated, "driver": cell,
                            "arc": arc_label(arc), "tables": (tables or {}).get((cell, corner), ""),
                            "route": route.name,
                            "set": route.set, "layer": route.layer, "length_um": route.length_um,
                            "load_ff": route.load_ff, "input_ns": slew, "output_edge": edge, "path": outcome.path,
                            "reason": outcome.reason or "", "ratio": outcome.ratio, "ceff_pf": outcome.ceff_pf,
                            "ceff_source": outcome.ceff_source or "",
                            "table_delay_ns": outcome.table_delay_ns, "table_slew_ns": outcome.table_slew_ns,
                            "driver_delay_ns": outcome.driver_delay_ns, "driver_slew_ns": outcome.driver_slew_ns,
                            "far_delay_ns": outcome.far_delay_ns, "far_slew_ns": outcome.far_slew_ns,
                            "wire_delay_ns": wire_delay(outcome)})
    return table
