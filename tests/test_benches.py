"""Bench logic tests."""

import math
from types import SimpleNamespace

import pytest

from ixlo import benches
from ixlo.corners import corner
from ixlo.delay import direct, domain
from ixlo.nets.ladder import build_ladder
from ixlo.nets.routes import load_routes

COLD = corner("ss_n40C_1v60")


def case(quantity, spice_ps, ixlo_ps):
    return benches.error_case(quantity, "r", 0.06, "rise", ixlo_ps / 1000, spice_ps / 1000)


def test_worst_percent_picks_largest_either_order():
    print("worst percent error in both orders")
    small, large = case("far_delay", 100, 101), case("far_delay", 100, 96)
    for cases in ([small, large], [large, small]):
        figures = benches.worst(cases, "far_delay")
        assert figures["far_delay_pct"] is large
        assert "far_delay_ps" not in figures


def test_worst_picosecond_picks_largest_either_order():
    print("worst picosecond error in both orders")
    small, large = case("driver_slew", 30, 31), case("driver_slew", 20, 17.5)
    for cases in ([small, large], [large, small]):
        assert benches.worst(cases, "driver_slew")["driver_slew_ps"] is large


def test_split_at_forty_picoseconds():
    print("a reference of 40 ps is judged in percent of itself, one just under against 40 ps")
    at, under = case("driver_delay", 40.0, 42.0), case("driver_delay", 39.99, 41.99)
    assert set(benches.worst([at], "driver_delay")) == {"driver_delay_pct"}
    assert set(benches.worst([under], "driver_delay")) == {"driver_delay_pct", "driver_delay_ps"}
    assert at["judged_pct"] == pytest.approx(5.0)
    assert under["judged_pct"] == pytest.approx(5.0)


def test_two_picoseconds_is_the_bound_under_forty():
    print("2 ps under 40 ps is exactly the 5% bound of the percent figure; 2.01 ps is past it")
    assert case("far_slew", 25.0, 27.0)["judged_pct"] == pytest.approx(5.0)
    assert case("far_slew", 25.0, 27.01)["judged_pct"] > 5.0


def test_percent_figure_covers_short_and_long_cases_in_both_orders():
    print("a short case with 3 ps outranks a long case with 6%, whichever comes first")
    short, long = case("driver_slew", 30, 33), case("driver_slew", 100, 106)
    for cases in ([short, long], [long, short]):
        assert benches.worst(cases, "driver_slew")["driver_slew_pct"] is short


def test_error_sign_and_size():
    found = case("far_slew", 200, 210)
    assert found["error_pct"] == pytest.approx(5.0)
    assert found["error_ps"] == pytest.approx(10.0)


def test_withheld_marks_missing_cell(tmp_path):
    print("a cell absent from the committed Liberty is withheld")
    (tmp_path / "ixlo_ss_n40C_1v60.lib").write_text('library (x) {\n  cell ("sky130_fd_sc_hd__inv_2") {\n  }\n}\n')
    assert benches.withheld("buf_8", COLD, tmp_path)
    assert not benches.withheld("inv_2", COLD, tmp_path)
    assert benches.withheld("inv_2", corner("ss_100C_1v60"), tmp_path)


def test_delay_bench_on_withheld_table_runs_and_is_marked(tmp_path, monkeypatch, capsys):
    print("the delay bench of a withheld cell still runs and marks its output")
    monkeypatch.setattr(benches, "ROOT", tmp_path)
    routes = benches.routes_for("inv_2", ("resistive", "unseen"))[:1]
    asymmetric = benches.routes_for("inv_2", ("asymmetric",))
    monkeypatch.setattr(benches, "routes_for", lambda cell, sets: asymmetric if sets == ("asymmetric",) else routes)
    monkeypatch.setattr(benches, "setup", lambda cell, name, bench: direct.Setup(COLD, tmp_path / "h", tmp_path / "n", "t"))
    outcome = domain.Outcome(routes[0].name, 0.06, "rise", "model", None, 0.01, 0.02, 0.099, 0.049, 0.100, 0.050, 0.120,
                             0.060)
    outcomes = {(routes[0].name, slew, edge): outcome for slew in benches.INPUT_SLEWS_NS for edge in ("rise", "fall")}
    model = SimpleNamespace(far_end={"far": (0.12, 0.06)})
    models = {(routes[0].name, slew, "rise"): model for slew in benches.INPUT_SLEWS_NS}
    monkeypatch.setattr(benches, "analyze_routes", lambda *args, **kwargs: (outcomes, models))
    measured = {(tag, 0, edge): {"d_drv": 0.101, "s_drv": 0.051, "d_far": 0.121, "s_far": 0.061}
                for tag in ("r0", "r1") for edge in ("rise", "fall")}
    measured |= {(tag, 0, edge): {"d_drv": value} for tag, value in (("p0", 0.102), ("p1", 0.0995))
                 for edge in ("rise", "fall")}
    monkeypatch.setattr(direct, "run", lambda *args, **kwargs: measured)
    cases, figures = benches.delay_bench("inv_2", "ss_n40C_1v60")
    out = capsys.readouterr().out
    assert "withheld from the committed Liberty" in out
    assert "driver_delay_pct = 0.9901" in out
    assert "model_share_pct = 100.0000" in out
    assert len(cases) == 4 * 2 * len(benches.INPUT_SLEWS_NS)
    print("the same batch gives the playback figures: 0.102 ns against 0.101 ns, and 0.0995 ns on the asymmetric route")
    assert "playback_delay_pct = 0.9901" in out and "playback_asymmetric_delay_pct = 1.4851" in out


def test_reference_batches_keep_each_transition_apart(monkeypatch):
    """One batch for each input transition, each with the 5 ps step of the fastest transition and its own window and
    run folder; the results go back under their own transition whichever batch ends first."""
    calls = []

    def fake_run(cell, setup, loads, slews_ns, window_ns, title, use_cache=True, max_step_ns=None):
        calls.append((slews_ns, window_ns, title, max_step_ns))
        (slew,) = slews_ns
        return {("r0", 0, edge): {"d_drv": slew * 10 + (edge == "rise")} for edge in ("rise", "fall")}

    monkeypatch.setattr(direct, "run", fake_run)
    run = direct.Setup(COLD, "h", "n", "t")
    models = {("a", 0.06, "rise"): SimpleNamespace(far_end={"far": (0.5, 0.2)}),
              ("a", 0.4, "rise"): SimpleNamespace(far_end={"far": (1.2, 0.4)})}
    measured = benches.reference_batches("inv_2", run, {}, models, (0.06, 0.4))
    for slews, window, title, step in sorted(calls, key=lambda call: call[0]):
        print(f"batch {title}: transition {slews[0]} ns, window {window} ns, maximum step {step * 1000:g} ps")
    assert sorted((call[0], call[1], call[2]) for call in calls) == [((0.06,), 5.0, "reference0"),
                                                                     ((0.4,), 10.0, "reference1")]
    assert all(math.isclose(call[3], 0.005) for call in calls)
    assert measured[("r0", 0, "fall")]["d_drv"] == pytest.approx(0.6)
    assert measured[("r0", 1, "fall")]["d_drv"] == pytest.approx(4.0)
    assert measured[("r0", 1, "rise")]["d_drv"] == pytest.approx(5.0)


def test_a_failed_reference_batch_fails_the_bench(monkeypatch):
    print("a reference batch that fails fails the whole bench")

    def fake_run(cell, setup, loads, slews_ns, *args, **kwargs):
        if slews_ns == (0.4,):
            raise direct.DirectError("reference1: node sat at 0.8 V")
        return {}

    monkeypatch.setattr(direct, "run", fake_run)
    models = {("a", slew, "rise"): SimpleNamespace(far_end={"far": (0.5, 0.2)}) for slew in (0.06, 0.4)}
    with pytest.raises(direct.DirectError, match="reference1"):
        benches.reference_batches("inv_2", direct.Setup(COLD, "h", "n", "t"), {}, models, (0.06, 0.4))


def test_bench_without_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(benches.BenchError, match="no corner"):
        benches.setup("inv_2", None, "delay")


def test_unknown_route_set_fails():
    with pytest.raises(benches.BenchError):
        benches.routes_for("inv_2", ("slices",))


LIMIT = domain.Limit("inv_2", "ss_n40C_1v60", ratio=0.5, load_per_max_capacitance=3.0, lower_bound=True)


def cases(*ratios):
    return [SimpleNamespace(ratio=value) for value in ratios]


def test_domain_ratio_just_past():
    print("a net whose highest ratio is at the limit stays on the model, one just past it goes direct, in both orders")
    assert domain.outside(cases(0.5, 0.1), 0.1, 0.1, LIMIT) is None
    assert domain.outside(cases(0.1, 0.5), 0.1, 0.1, LIMIT) is None
    assert domain.outside(cases(0.1, 0.5005), 0.1, 0.1, LIMIT) == domain.RATIO
    assert domain.outside(cases(0.5005, 0.1), 0.1, 0.1, LIMIT) == domain.RATIO


def test_domain_load_just_past():
    print("a net at three times max_capacitance stays on the model, one just past it goes direct, with both reasons "
          "where both apply")
    assert domain.outside(cases(0.1), 0.3, 0.1, LIMIT) is None
    assert domain.outside(cases(0.1), 0.3003, 0.1, LIMIT) == domain.MAX_CAPACITANCE
    assert domain.outside(cases(0.6), 0.3003, 0.1, LIMIT) == "max_capacitance, ratio"


def test_domain_limits_file(tmp_path):
    print("the limits file: a good table is read, each fault is refused")
    good = 'cell = "inv_2"\ncorner = "ss_n40C_1v60"\nratio = 0.5\nload_per_max_capacitance = 3.0\nlower_bound = true\n'
    path = tmp_path / "limits.toml"
    path.write_text("# comment\n[[limit]]\n" + good)
    assert domain.limit_for("inv_2", "ss_n40C_1v60", path) == LIMIT
    with pytest.raises(domain.DomainError, match="no limit for buf_8"):
        domain.limit_for("buf_8", "ss_n40C_1v60", path)
    for text, message in (("[[limit]]\n" + good.replace("0.5", "-0.5"), "ratio must be a positive number"),
                          ("[[limit]]\n" + good.replace("true", '"yes"'), "lower_bound must be true or false"),
                          ("[[limit]]\n" + good + "[[limit]]\n" + good, "a second limit"),
                          ("[[limit]]\n" + good.replace("ratio = 0.5\n", ""), "missing key 'ratio'"),
                          ("[[limit]\n" + good, "not valid TOML")):
        path.write_text(text)
        with pytest.raises(domain.DomainError, match=message):
            domain.load_limits(path)
    with pytest.raises(domain.DomainError, match="cannot read"):
        domain.load_limits(tmp_path / "none.toml")


def test_ladder_cards_keep_totals():
    print("the direct-run cards of a ladder carry its total resistance and capacitance")
    route = next(route for route in load_routes("nets/default.toml") if route.name == "res_m2_1000_min")
    ladder = build_ladder(route, COLD)
    cards = direct.ladder_cards(ladder, "x").splitlines()
    total_r = sum(float(card.split()[3]) for card in cards if card.startswith("R"))
    total_c = sum(float(card.split()[3]) for card in cards if card.startswith("C"))
    assert total_r == pytest.approx(sum(r for _, _, r in ladder.resistors), rel=1e-9)
    assert total_c == pytest.approx(sum(ladder.grounded), rel=1e-9)
    assert any(" x_in " in card for card in cards) and any(" x_out " in card for card in cards)


def test_window_has_a_floor_and_grows():
    assert domain.window_ns([0.1]) == 2.0
    assert domain.window_ns([1.0, 0.5]) == 6.0
    assert domain.window_ns([0.5, 1.0]) == 6.0
    assert domain.window_ns([0.5, 1.01]) == 7.0
