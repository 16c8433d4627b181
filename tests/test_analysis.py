"""Route analysis over workers."""

import re
import time
from dataclasses import replace

import pytest

from ixlo import analysis
from ixlo.corners import corner
from ixlo.delay import domain
from ixlo.nets.routes import load_routes

SLEWS = (0.06, 0.4)
COLD, HOT = corner("ss_n40C_1v60"), corner("ss_100C_1v60")


def fake_model_outcomes(cell, corner, routes, slews_ns, *args, **kwargs):
    """Every net on the model with figures that name it; nets whose name starts with "fit_m4" leave the domain."""
    outcomes, leaving = {}, []
    for number, route in enumerate(routes):
        for slew in slews_ns:
            for edge in ("rise", "fall"):
                outcomes[route.name, slew, edge] = domain.Outcome(
                    route.name, slew, edge, "model", None, 0.1, 0.01 * number, 0.1, 0.1, 0.1 + number, 0.2, 0.3, 0.4)
        if route.name.startswith("fit_m4"):
            outcomes = {key: replace(value, reason=domain.RATIO) if key[0] == route.name else value
                        for key, value in outcomes.items()}
            leaving.append(domain.Leaving(route, None, [1.0]))
    return outcomes, {}, leaving


def fake_direct_net(cell, corner, net, slews_ns, use_cache=True):
    if net.route.name == "fit_m4_3000_min" and cell == "buf_8":
        raise RuntimeError("ngspice failed on purpose")
    return {(slew, edge): {"d_drv": 9.0, "s_drv": 9.1, "d_far": 9.2, "s_far": 9.3} for slew in slews_ns
            for edge in ("rise", "fall")}


@pytest.fixture
def fakes(monkeypatch):
    monkeypatch.setattr(domain, "model_outcomes", fake_model_outcomes)
    monkeypatch.setattr(domain, "direct_net", fake_direct_net)


@pytest.mark.parametrize("jobs", [1, 3])
def test_rows_in_corner_driver_and_file_order_with_direct_nets_applied(fakes, jobs):
    print(f"{jobs} workers: every case of every driver and corner, in order; direct nets carry their run's figures")
    routes = [route for route in load_routes("nets/default.toml") if route.set == "fit" and route.name != "fit_m4_3000_min"]
    messages = []
    rows = analysis.analyze_all(routes, ("inv_2", "buf_8"), (COLD, HOT), SLEWS, jobs, messages.append)
    print("\n".join(messages[-3:]))

    # Check the order
    expected = [(corner, cell, route.name, slew, edge) for corner in ("ss_n40C_1v60", "ss_100C_1v60")
                for cell in ("inv_2", "buf_8") for route in analysis.routes_of(cell, routes)
                for slew in SLEWS for edge in ("rise", "fall")]
    assert [(row["corner"], row["driver"], row["route"], row["input_ns"], row["output_edge"]) for row in rows] == expected

    # Check the paths and figures
    for row in rows:
        if row["route"].startswith("fit_m4"):
            assert row["path"] == "direct" and row["reason"] == domain.RATIO and row["far_slew_ns"] == 9.3
        else:
            assert row["path"] == "model" and row["reason"] == "" and row["far_slew_ns"] == 0.4
    leaving = sum(1 for cell in ("inv_2", "buf_8") for route in analysis.routes_of(cell, routes)
                  if route.name.startswith("fit_m4")) * 2
    nets = sum(len(analysis.routes_of(cell, routes)) for cell in ("inv_2", "buf_8")) * 2
    assert messages[-1] == f"analyze: {nets} of {nets} nets done; direct runs {leaving} of {leaving} done, 0 under way"
    assert any("go direct" in message for message in messages)


def test_a_failed_direct_run_fails_the_analysis(fakes):
    routes = [route for route in load_routes("nets/default.toml") if route.name == "fit_m4_3000_min"]
    with pytest.raises(RuntimeError, match="ngspice failed on purpose"):
        analysis.analyze_all(routes, ("inv_2", "buf_8"), (COLD,), SLEWS, 2, lambda message: None)


def test_a_driver_analyses_only_its_routes():
    routes = load_routes("nets/default.toml")
    only_buf = [route.name for route in routes if route.drivers == ("buf_8",)]
    assert only_buf and not set(only_buf) & {route.name for route in analysis.routes_of("inv_2", routes)}
    assert set(only_buf) <= {route.name for route in analysis.routes_of("buf_8", routes)}


def slow_direct_net(cell, corner, net, slews_ns, use_cache=True):
    time.sleep(0.3)
    return fake_direct_net(cell, corner, net, slews_ns)


def test_direct_runs_under_way_never_exceed_the_workers(monkeypatch):
    print("two workers and eight slow direct runs: no progress line shows more than two under way")
    monkeypatch.setattr(domain, "model_outcomes", fake_model_outcomes)
    monkeypatch.setattr(domain, "direct_net", slow_direct_net)
    routes = [route for route in load_routes("nets/default.toml") if route.name.startswith("fit_m4")][:4]
    messages = []
    analysis.analyze_all(routes, ("inv_2",), (COLD, HOT), SLEWS, 2, messages.append)
    counts = [int(re.search(r"(\d+) under way", message).group(1)) for message in messages if "under way" in message]
    print(f"under way: {counts}")
    assert counts and max(counts) <= 2 and counts[-1] == 0


def test_a_repeated_driver_or_corner_is_refused(fakes):
    routes = load_routes("nets/default.toml")[:1]
    for cells, corners in ((("inv_2", "inv_2"), (COLD,)), (("inv_2",), (COLD, COLD))):
        with pytest.raises(ValueError, match="given twice"):
            analysis.analyze_all(routes, cells, corners, SLEWS, 1, lambda message: None)
