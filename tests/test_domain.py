"""Method domain tests on the characterised tables."""

from dataclasses import replace

from ixlo.cells.table import find_arc, load_char
from ixlo.corners import corner
from ixlo.delay.ceff import analyze
from ixlo.delay.domain import in_domain, ratio, within_drive
from ixlo.kit import liberty_header
from ixlo.nets.ladder import build_ladder
from ixlo.nets.routes import load_routes

COLD = corner("ss_n40C_1v60")


def sweep(loads_ff, route_name="fit_m2_200_min", cell="inv_2", slew=0.4, edge="fall"):
    char = load_char(cell, COLD.name)
    index = find_arc(char, "A", "Y" if cell == "inv_2" else "X")
    header = liberty_header(COLD.name)
    base = next(route for route in load_routes("nets/default.toml") if route.name == route_name)
    for load in loads_ff:
        ladder = build_ladder(replace(base, load_ff=load), COLD)
        yield load, ladder, char, analyze(ladder, char, index, edge, slew, header)


def test_ratio_has_no_jump_and_the_path_changes_once():
    print("inv_2, 200 um of minimum met2, 0.4 ns input, falling output: loads 30 to 60 fF in 1 fF steps")
    results = list(sweep(range(30, 61)))
    ratios = [ratio(result) for *_, result in results]
    slews = [result.far_end["far"][1] for *_, result in results]
    paths = [in_domain(result) for *_, result in results]
    for load, value in zip(range(30, 61), ratios):
        print(f"  {load} fF: ratio {value:.5f}")
    steps = [abs(later / earlier - 1) for earlier, later in zip(ratios, ratios[1:])]
    assert max(steps) < 0.02, f"the ratio jumps by {100 * max(steps):.2f}% between loads 1 fF apart"
    assert all(later >= earlier for earlier, later in zip(slews, slews[1:])), "far slew falls somewhere as load grows"
    assert sum(first != second for first, second in zip(paths, paths[1:])) <= 1


def test_net_past_max_capacitance_leaves_the_domain():
    print("a net just past inv_2's max_capacitance leaves the domain, one just inside stays")
    char = load_char("inv_2", COLD.name)
    limit_ff = char["pins"]["Y"]["max_capacitance"] * 1000
    base = next(route for route in load_routes("nets/default.toml") if route.name == "fit_m3_50_min")
    wire_ff = sum(build_ladder(replace(base, load_ff=0), COLD).grounded) * 1e15
    inside = build_ladder(replace(base, load_ff=limit_ff - wire_ff - 0.01), COLD)
    past = build_ladder(replace(base, load_ff=limit_ff - wire_ff + 0.01), COLD)
    assert within_drive(inside, char, "Y")
    assert not within_drive(past, char, "Y")
