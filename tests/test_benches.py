"""Bench logic tests."""

import math
from types import SimpleNamespace

import pytest

from ixlo.bench import common, delay
from ixlo.corners import corner
from ixlo.delay import direct, domain
from ixlo.nets.ladder import build_ladder
from ixlo.nets.routes import load_routes

COLD = corner("ss_n40C_1v60")


def case(quantity, spice_ps, ixlo_ps):
    return common.error_case(quantity, "r", 0.06, "rise", ixlo_ps / 1000, spice_ps / 1000)


def test_worst_percent_picks_largest_either_order():
    print("worst percent error in both orders")
    small, large = case("far_delay", 100, 101), case("far_delay", 100, 96)
    for cases in ([small, large], [large, small]):
        figures = common.worst(cases, "far_delay")
        assert figures["far_delay_pct"] is large
        assert "far_delay_ps" not in figures


def test_worst_picosecond_picks_largest_either_order():
    print("worst picosecond error in both orders")
    small, large = case("driver_slew", 30, 31), case("driver_slew", 20, 17.5)
    for cases in ([small, large], [large, small]):
        assert common.worst(cases, "driver_slew")["driver_slew_ps"] is large


def test_split_at_forty_picoseconds():
    print("a reference of 40 ps is judged in percent of itself, one just under against 40 ps")
    at, under = case("driver_delay", 40.0, 42.0), case("driver_delay", 39.99, 41.99)
    assert set(common.worst([at], "driver_delay")) == {"driver_delay_pct"}
    assert set(common.worst([under], "driver_delay")) == {"driver_delay_pct", "driver_delay_ps"}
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
        assert common.worst(cases, "driver_slew")["driver_slew_pct"] is short


def test_error_sign_and_size():
    found = case("far_slew", 200, 210)
    assert found["error_pct"] == pytest.approx(5.0)
    assert found["error_ps"] == pytest.approx(10.0)


def test_withheld_marks_missing_cell(tmp_path):
    print("a cell absent from the committed Liberty is withheld")
    (tmp_path / "ixlo_ss_n40C_1v60.lib").write_text('library (x) {\n  cell ("sky130_fd_sc_hd__inv_2") {\n  }\n}\n')
    assert common.withheld("buf_8", COLD, tmp_path)
    assert not common.withheld("inv_2", COLD, tmp_path)
    assert common.withheld("inv_2", corner("ss_100C_1v60"), tmp_path)


def test_delay_bench_on_withheld_table_runs_and_is_marked(tmp_path, monkeypatch, capsys):
    print("the delay bench of a withheld cell still runs and marks its output")
    monkeypatch.setattr(common, "ROOT", tmp_path)
    routes = common.routes_for("inv_2", ("resistive", "unseen"))[:1]
    asymmetric = common.routes_for("inv_2", ("asymmetric",))
    monkeypatch.setattr(delay, "routes_for", lambda cell, sets: asymmetric if sets == ("asymmetric",) else routes)
    monkeypatch.setattr(delay, "setup", lambda cell, at, bench: direct.Setup(COLD, tmp_path / "h", tmp_path / "n", "t"))
    outcome = domain.Outcome(routes[0].name, 0.06, "rise", "model", None, 0.01, 0.02, 0.099, 0.049, 0.100, 0.050, 0.120,
                             0.060)
    outcomes = {(routes[0].name, slew, edge): outcome for slew in common.INPUT_SLEWS_NS for edge in ("rise", "fall")}
    model = SimpleNamespace(far_end={"far": (0.12, 0.06)})

    def fake_analyze(cell, corner, chosen, *args, **kwargs):
        return outcomes, {(route.name, slew, "rise"): model for route in chosen for slew in common.INPUT_SLEWS_NS}

    monkeypatch.setattr(delay, "analyze_routes", fake_analyze)
    measured = {(tag, 0, edge): {"d_drv": 0.101, "s_drv": 0.051, "d_far": 0.121, "s_far": 0.061}
                for tag in ("r0", "r1") for edge in ("rise", "fall")}
    measured |= {(tag, 0, edge): {"d_drv": value} for tag, value in (("p0", 0.102), ("p1", 0.0995))
                 for edge in ("rise", "fall")}
    monkeypatch.setattr(direct, "run", lambda *args, **kwargs: measured)
    cases, figures = delay.delay_bench("inv_2", COLD)
    out = capsys.readouterr().out
    assert "withheld from the committed Liberty" in out
    assert "driver_delay_pct = 0.9901" in out
    assert "model_share_pct = 100.0000" in out
    assert len(cases) == 4 * 2 * len(common.INPUT_SLEWS_NS)
    print("the same batch gives the playback figures: 0.102 ns against 0.101 ns, and 0.0995 ns on the asymmetric route")
    assert "playback_delay_pct = 0.9901" in out and "playback_asymmetric_delay_pct = 1.4851" in out


def test_reference_batches_keep_each_transition_apart(monkeypatch):
    """Batches of each input transition, each with the 2.5 ps step and the window of its own loads and its own run
    folder; the results go back under their own transition whichever batch ends first."""
    calls = []

    def fake_run(cell, setup, loads, slews_ns, window_ns, title, use_cache=True, max_step_ns=None):
        calls.append((slews_ns, window_ns, title, max_step_ns, sorted(loads)))
        (slew,) = slews_ns
        return {(tag, 0, edge): {"d_drv": slew * 10 + (edge == "rise")} for tag in loads for edge in ("rise", "fall")}

    monkeypatch.setattr(direct, "run", fake_run)
    run = direct.Setup(COLD, "h", "n", "t")
    far = {"r0": {0.06: 0.7, 0.4: 1.6}}
    measured = common.reference_batches("inv_2", run, {"r0": None}, far, (0.06, 0.4))
    for slews, window, title, step, tags in sorted(calls, key=lambda call: call[0]):
        print(f"batch {title}: transition {slews[0]} ns, window {window} ns, maximum step {step * 1000:g} ps, {tags}")
    assert sorted(call[:3] for call in calls) == [((0.06,), 3.0, "reference0_0"), ((0.4,), 6.0, "reference1_0")]
    assert all(math.isclose(call[3], 0.0025) for call in calls)
    assert measured[("r0", 0, "fall")]["d_drv"] == pytest.approx(0.6)
    assert measured[("r0", 1, "fall")]["d_drv"] == pytest.approx(4.0)
    assert measured[("r0", 1, "rise")]["d_drv"] == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_loads_are_batched_by_their_own_window(order):
    print("eight loads of windows 2 to 64 ns in three batches of about equal cost, in both orders of the tags; no "
          "batch runs longer than its longest own load")
    windows = dict(list({"a": 2.0, "b": 2.0, "c": 4.0, "d": 8.0, "e": 16.0, "f": 16.0, "g": 32.0, "h": 64.0}.items())[::order])
    batches = common.split_by_window(windows)
    print(batches)
    assert batches == [(["a", "b", "c", "d", "e"], 16.0), (["f", "g"], 32.0), (["h"], 64.0)]
    assert sorted(tag for tags, _ in batches for tag in tags) == sorted(windows)
    for tags, window in batches:
        assert window == max(windows[tag] for tag in tags)
    even = {f"t{k}": 10.0 for k in range(9)}
    assert [len(tags) for tags, _ in common.split_by_window(even)] == [3, 3, 3]
    assert common.split_by_window({"only": 7.0}) == [(["only"], 7.0)]


def test_load_without_a_model_time_fails_the_bench():
    with pytest.raises(common.BenchError, match="no model far-end time to size the window of r1"):
        common.reference_batches("inv_2", direct.Setup(COLD, "h", "n", "t"), {"r0": None, "r1": None},
                                  {"r0": {0.06: 1.0}, "r1": {0.4: 1.0}}, (0.06,))


def test_max_step_of_each_input_transition():
    print("the step is a twentieth of the 0-100% input ramp up to 2.5 ps, which it reaches at a 0.03 ns input")
    for at in (COLD, corner("ss_100C_1v60")):
        for slews, step_ps in (((0.06,), 2.5), ((0.4,), 2.5), ((0.06, 0.4), 2.5), ((0.0299,), 0.0299 / 0.6 / 20 * 1000),
                               ((0.03,), 2.5), ((0.0301,), 2.5), ((0.02, 0.4), 0.02 / 0.6 / 20 * 1000)):
            found = direct.max_step(slews, at) * 1000
            print(f"{at.name}, input {slews} ns: maximum step {found:.4f} ps")
            assert found == pytest.approx(step_ps, rel=1e-9)
    assert direct.max_step((0.0299,), COLD) < direct.max_step((0.0301,), COLD) == 0.0025


def test_every_reference_batch_takes_the_bench_step(monkeypatch):
    print("both batches of the bench's transitions run at the 2.5 ps of the step rule")
    steps = {}

    def fake_run(cell, setup, loads, slews_ns, window_ns, title, use_cache=True, max_step_ns=None, **options):
        steps[slews_ns] = max_step_ns
        return {}

    monkeypatch.setattr(direct, "run", fake_run)
    far = {"r0": {slew: 0.7 for slew in common.INPUT_SLEWS_NS}}
    common.reference_batches("inv_2", direct.Setup(COLD, "h", "n", "t"), {"r0": None}, far)
    assert common.INPUT_SLEWS_NS == (0.06, 0.4)
    assert steps == {(0.06,): pytest.approx(0.0025, rel=1e-12), (0.4,): pytest.approx(0.0025, rel=1e-12)}


def test_a_failed_reference_batch_fails_the_bench(monkeypatch):
    print("a reference batch that fails fails the whole bench")

    def fake_run(cell, setup, loads, slews_ns, *args, **kwargs):
        if slews_ns == (0.4,):
            raise direct.DirectError("reference1: node sat at 0.8 V")
        return {}

    monkeypatch.setattr(direct, "run", fake_run)
    far = {"r0": {0.06: 0.7, 0.4: 0.7}}
    with pytest.raises(direct.DirectError, match="reference1"):
        common.reference_batches("inv_2", direct.Setup(COLD, "h", "n", "t"), {"r0": None}, far, (0.06, 0.4))


def test_bench_without_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(common.BenchError, match="no corner"):
        common.bench_corner(None)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_100C_1v60")
    print("SIGNOFF_CORNER comes before the corner named on the command line")
    assert common.bench_corner("ss_n40C_1v60") == corner("ss_100C_1v60")


def test_unknown_route_set_fails():
    with pytest.raises(common.BenchError):
        common.routes_for("inv_2", ("slices",))


LIMIT = domain.Limit("inv_2", "ss_n40C_1v60", input_ns=(0.03, 0.2, 0.8, 5.0), ratio=(0.5, 0.7, 0.6, 0.3),
                     load_per_max_capacitance=(3.0, 3.5, 2.5, 2.0), lower_bound=(True, True, False, False))


def cases(*ratios, slew=0.06):
    return [SimpleNamespace(ratio=value, input_slew_ns=slew) for value in ratios]


def test_limits_of_each_input_transition():
    print("a case at a fit transition takes its limits, one between two takes the smaller of both, one below the "
          "fastest or past the slowest has none")
    assert LIMIT.at(0.03) == (0.5, 3.0) and LIMIT.at(0.2) == (0.7, 3.5) and LIMIT.at(5.0) == (0.3, 2.0)
    assert LIMIT.at(0.06) == (0.5, 3.0) and LIMIT.at(0.4) == (0.6, 2.5) and LIMIT.at(2.0) == (0.3, 2.0)
    assert LIMIT.at(0.8) == (0.6, 2.5)
    assert LIMIT.at(0.0299) is None and LIMIT.at(0.005) is None and LIMIT.at(5.0001) is None
    reversed_ratios = domain.Limit("x", "y", (0.03, 0.2), (0.7, 0.5), (3.5, 3.0), (True, True))
    assert reversed_ratios.at(0.06) == (0.5, 3.0)
    assert domain.UNLIMITED.at(0.005) == (math.inf, math.inf) and domain.UNLIMITED.at(0.0) == (math.inf, math.inf)


def test_domain_ratio_just_past():
    print("a net whose highest ratio is at the limit of its transition stays on the model, one just past it goes "
          "direct, in both orders")
    assert domain.outside(cases(0.5, 0.1), 0.1, 0.1, LIMIT) is None
    assert domain.outside(cases(0.1, 0.5), 0.1, 0.1, LIMIT) is None
    assert domain.outside(cases(0.1, 0.5005), 0.1, 0.1, LIMIT) == domain.RATIO
    assert domain.outside(cases(0.5005, 0.1), 0.1, 0.1, LIMIT) == domain.RATIO
    assert domain.outside(cases(0.69, slew=0.2), 0.1, 0.1, LIMIT) is None
    assert domain.outside(cases(0.69, slew=0.4), 0.1, 0.1, LIMIT) == domain.RATIO


def test_input_transition_below_the_fit_set_goes_direct():
    assert domain.outside(cases(0.01, slew=0.005), 0.1, 0.1, LIMIT) == domain.INPUT_TRANSITION
    assert domain.past_load(0.1, 0.1, LIMIT, (0.005,))


def test_domain_load_just_past():
    print("a net at 2.5 times max_capacitance stays on the model at 0.4 ns, one just past it goes direct, with both "
          "reasons where both apply")
    assert domain.outside(cases(0.1, slew=0.4), 0.25, 0.1, LIMIT) is None
    assert domain.outside(cases(0.1, slew=0.4), 0.25025, 0.1, LIMIT) == domain.MAX_CAPACITANCE
    assert domain.outside(cases(0.7, slew=0.4), 0.25025, 0.1, LIMIT) == "max_capacitance, ratio"
    assert domain.outside(cases(0.1, slew=0.06), 0.25025, 0.1, LIMIT) is None


def test_domain_limits_file(tmp_path):
    print("the limits file: a good table is read, each fault is refused")
    good = ('cell = "inv_2"\ncorner = "ss_n40C_1v60"\ninput_ns = [0.03, 0.2, 0.8, 5.0]\nratio = [0.5, 0.7, 0.6, 0.3]\n'
            'load_per_max_capacitance = [3.0, 3.5, 2.5, 2.0]\nlower_bound = [true, true, false, false]\n')
    path = tmp_path / "limits.toml"
    path.write_text("# comment\n[[limit]]\n" + good)
    assert domain.limit_for("inv_2", COLD, path) == LIMIT
    with pytest.raises(domain.DomainError, match="no limit for buf_8"):
        domain.limit_for("buf_8", COLD, path)
    for text, message in (("[[limit]]\n" + good.replace("0.5,", "-0.5,"), "ratio must hold positive numbers"),
                          ("[[limit]]\n" + good.replace("[true,", '["yes",'), "lower_bound must hold true or false"),
                          ("[[limit]]\n" + good.replace("0.3]", "0.3, 0.2]"), "ratio must be a list of one value"),
                          ("[[limit]]\n" + good.replace("0.2, 0.8", "0.8, 0.2"), "input_ns must rise"),
                          ("[[limit]]\n" + good.replace("ratio = [0.5, 0.7, 0.6, 0.3]", "ratio = 0.5"),
                           "ratio must be a list"),
                          ("[[limit]]\n" + good + "[[limit]]\n" + good, "a second limit"),
                          ("[[limit]]\n" + good.replace("ratio = [0.5, 0.7, 0.6, 0.3]\n", ""), "missing key 'ratio'"),
                          ("[[limit]\n" + good, "not valid TOML")):
        path.write_text(text)
        with pytest.raises(domain.DomainError, match=message):
            domain.load_limits(path)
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
    print("the window is 3.5 times the slowest far end, in whole ns, at least 2 ns, whichever comes first")
    assert domain.window_ns([0.1]) == 2.0 and domain.window_ns([0.57]) == 2.0 and domain.window_ns([0.58]) == 3.0
    assert domain.window_ns([2.0, 1.0]) == 7.0
    assert domain.window_ns([1.0, 2.0]) == 7.0
    assert domain.window_ns([1.0, 2.01]) == 8.0
