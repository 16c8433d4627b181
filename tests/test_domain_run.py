"""Domain measurement of the domain bench."""

import pytest

from ixlo.bench import domain as domain_run


def rows(*pairs):
    return [{"ratio": ratio, "worst": worst} for ratio, worst in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_limit_stops_before_the_first_failing_case(order):
    print("cases at ratios 0.1 to 0.4; the one at 0.3 is 0.01 points past the 4% margin; taken in both orders")
    cases = rows((0.1, 3.9), (0.2, 4.0), (0.3, 4.01), (0.4, 1.0))[::order]
    assert domain_run.limit_along(cases, "ratio") == (0.2, False)


@pytest.mark.parametrize("order", [1, -1])
def test_limit_with_no_failing_case_is_the_largest(order):
    cases = rows((0.7, 2.0), (0.3, 4.0), (0.5, 0.1))[::order]
    assert domain_run.limit_along(cases, "ratio") == (0.7, True)


def test_limit_when_the_first_case_fails():
    assert domain_run.limit_along(rows((0.1, 4.0001), (0.2, 1.0)), "ratio") == (0.0, False)


def write_run(folder, cell, corner, text):
    (folder / f"{cell}_{corner}.txt").write_text(text)


def report(ratios, loads, failed=()):
    """The limit lines of a domain report, one set for each fit input transition."""
    lines = []
    for slew, ratio, load in zip(domain_run.SLEWS_NS, ratios, loads):
        lines += [f"domain_ratio_limit_at_{slew:g}_ns = {ratio!r}", f"domain_load_limit_at_{slew:g}_ns = {load!r}",
                  f"domain limits at {slew:g} ns are " + ("measured: a fit case failed" if slew in failed
                                                          else "lower bounds: no fit case failed")]
    return "\n".join(lines) + "\n"


def test_collect_writes_every_run(tmp_path, monkeypatch):
    print("collect: two complete runs give two limits with one value for each fit transition; a run without all its "
          "limits fails")
    monkeypatch.setattr(domain_run, "LIMITS", tmp_path / "limits.toml")
    write_run(tmp_path, "inv_2", "ss_n40C_1v60", report((0.5, 0.6, 0.7, 0.8), (2.5, 2.5, 2.5, 2.5)))
    write_run(tmp_path, "buf_8", "ss_100C_1v60", report((2.2, 2.3, 2.2, 1.4), (1.0, 1.0, 1.0, 0.9), failed=(5.0,)))
    assert domain_run.collect() == 0
    from ixlo.delay.domain import load_limits
    limits = load_limits(tmp_path / "limits.toml")
    assert all(limits["inv_2", "ss_n40C_1v60"].lower_bound)
    assert limits["buf_8", "ss_100C_1v60"].lower_bound == (True, True, True, False)
    assert limits["buf_8", "ss_100C_1v60"].ratio == (2.2, 2.3, 2.2, 1.4)
    assert limits["buf_8", "ss_100C_1v60"].input_ns == domain_run.SLEWS_NS
    write_run(tmp_path, "buf_8", "ss_n40C_1v60", report((0.1, 0.2, 0.3), (1.0, 1.0, 1.0)))
    with pytest.raises(SystemExit, match="no complete domain run"):
        domain_run.collect()


def test_limits_keep_every_digit(tmp_path, monkeypatch):
    print("a load limit measured on a 289.339 fF net against 86.84 fF comes back from limits.toml exactly, "
          "so that net stays inside it and one 1e-9 fF heavier does not")
    monkeypatch.setattr(domain_run, "LIMITS", tmp_path / "limits.toml")
    total, max_capacitance = 0.289339, 0.08684
    measured = total / max_capacitance
    write_run(tmp_path, "inv_2", "ss_100C_1v60", report((0.70601234567,) * 4, (measured,) * 4))
    domain_run.collect()
    from ixlo.delay.domain import load_limits, past_load
    limit = load_limits(tmp_path / "limits.toml")["inv_2", "ss_100C_1v60"]
    assert limit.ratio[0] == 0.70601234567 and limit.load_per_max_capacitance[0] == measured
    assert not past_load(total, max_capacitance, limit, (0.06,))
    assert past_load(total + 1e-12, max_capacitance, limit, (0.06,))
