"""Admittance moments and pi model."""

import numpy as np
import pytest
import scipy.sparse
import scipy.sparse.linalg

from ixlo.nets.ladder import Ladder
from ixlo.reduce.moments import LadderError, admittance_moments
from ixlo.reduce.pi import Pi, PiError, lumped_ladder, pi_ladder, pi_model

FF = 1e-15


def two_sections(c0=10 * FF, c1=20 * FF, c2=30 * FF, r1=100.0, r2=250.0):
    return Ladder(nodes=["in", "mid", "far"], resistors=[(0, 1, r1), (1, 2, r2)], grounded=[c0, c1, c2],
                  sinks={"far": 2}, segments=[10.0, 10.0], name="two sections")


def chain(count, ohm, farad, load=0.0):
    grounded = [farad] * (count + 1)
    grounded[-1] += load
    return Ladder(nodes=[f"n{k}" for k in range(count + 1)], resistors=[(k, k + 1, ohm) for k in range(count)],
                  grounded=grounded, sinks={"far": count}, segments=[1.0] * count, name=f"chain of {count}")


def test_two_sections_written_out():
    print("two-section ladder: R1 100 ohm, R2 250 ohm, C 10, 20, 30 fF")

    # First voltage moments: m1(mid) = -R1 (C1 + C2), m1(far) = m1(mid) - R2 C2
    m1_mid = -100 * 50e-15                      # -5e-12
    m1_far = m1_mid - 250 * 30e-15              # -12.5e-12

    # Admittance: y1 = sum C, y2 = sum C m1
    y1 = 60e-15
    y2 = 20e-15 * m1_mid + 30e-15 * m1_far      # -4.75e-25

    # Second voltage moments and y3 = sum C m2
    m2_mid = -100 * y2                          # 4.75e-23
    m2_far = m2_mid - 250 * 30e-15 * m1_far     # 1.4125e-22
    y3 = 20e-15 * m2_mid + 30e-15 * m2_far      # 5.1875e-36
    assert (y2, y3) == pytest.approx((-4.75e-25, 5.1875e-36), rel=1e-12)

    # Pi: C2 = y2^2 / y3, R = -y3^2 / y2^3, C1 = y1 - C2
    c2 = 361 / 8300 * 1e-12                     # 43.49398 fF
    r = 1722250 / 6859                          # 251.09345 ohm
    c1 = 137 / 8300 * 1e-12                     # 16.50602 fF
    assert c2 == pytest.approx(y2 ** 2 / y3, rel=1e-12)
    assert r == pytest.approx(-y3 ** 2 / y2 ** 3, rel=1e-12)

    ladder = two_sections()
    assert admittance_moments(ladder) == pytest.approx((y1, y2, y3), rel=1e-9)
    pi = pi_model(ladder)
    assert (pi.c1, pi.r, pi.c2) == pytest.approx((c1, r, c2), rel=1e-9)


def matrix_moments(ladder, count):
    """y1 .. y_count from the nodal equations with node 0 held by a unit source."""
    size = len(ladder.nodes)
    conductance = np.zeros((size, size))
    for a, b, ohm in ladder.resistors:
        conductance[[a, b], [a, b]] += 1 / ohm
        conductance[a, b] -= 1 / ohm
        conductance[b, a] -= 1 / ohm
    capacitance = np.asarray(ladder.grounded)
    inner = scipy.sparse.csc_matrix(conductance[1:, 1:])
    moment = np.ones(size)
    result = []
    for _ in range(count):
        result.append(capacitance @ moment)
        following = np.zeros(size)
        following[1:] = -scipy.sparse.linalg.spsolve(inner, capacitance[1:] * moment[1:])
        moment = following
    return result


def test_branched_tree_against_nodal_solution():
    print("branched tree with the branches listed out of order")
    ladder = Ladder(
        nodes=["in", "a", "b", "c", "d", "e"],
        resistors=[(3, 1, 40.0), (0, 1, 120.0), (1, 2, 75.0), (2, 4, 310.0), (5, 3, 60.0)],
        grounded=[3 * FF, 7 * FF, 11 * FF, 2 * FF, 19 * FF, 5 * FF],
        sinks={"d": 4, "e": 5}, segments=[], name="tree",
    )
    assert admittance_moments(ladder) == pytest.approx(matrix_moments(ladder, 3), rel=1e-9)


def test_long_chain_against_nodal_solution():
    print("300-section chain")
    ladder = chain(300, 4.5, 0.3 * FF, load=5 * FF)
    assert admittance_moments(ladder) == pytest.approx(matrix_moments(ladder, 3), rel=1e-9)


def test_pi_matches_moments():
    ladder = chain(60, 30.0, 2 * FF, load=10 * FF)
    pi = pi_model(ladder)
    y1, y2, y3 = admittance_moments(ladder)
    print(f"pi {pi}")
    assert pi.c1 + pi.c2 == pytest.approx(y1, rel=1e-12)
    assert -pi.r * pi.c2 ** 2 == pytest.approx(y2, rel=1e-12)
    assert pi.r ** 2 * pi.c2 ** 3 == pytest.approx(y3, rel=1e-12)


def test_lumped_load_is_exact():
    print("a single node, and a ladder of zero-ohm resistors")
    assert pi_model(lumped_ladder(42 * FF)) == Pi(c1=42 * FF, r=0.0, c2=0.0)
    ladder = two_sections(r1=0.0, r2=0.0)
    assert admittance_moments(ladder)[1:] == (0.0, 0.0)
    assert pi_model(ladder) == Pi(c1=60 * FF, r=0.0, c2=0.0)


def test_wrong_sign_moment_raises():
    print("negative capacitance at the far node")
    ladder = two_sections(c0=100 * FF, c1=10 * FF, c2=-30 * FF)
    y1, y2, y3 = admittance_moments(ladder)
    assert y1 > 0 and not (y2 < 0 and y3 > 0)
    with pytest.raises(PiError, match="two sections: y[23]"):
        pi_model(ladder)


def test_negative_near_capacitance_raises():
    print("negative capacitance at the driving point")
    ladder = two_sections(c0=-30 * FF)
    y1, y2, y3 = admittance_moments(ladder)
    assert y1 > 0 and y2 < 0 and y3 > 0
    with pytest.raises(PiError, match="near capacitance C1 = .* is negative"):
        pi_model(ladder)


def test_non_positive_total_raises():
    with pytest.raises(PiError, match="y1 = .* is not positive"):
        pi_model(lumped_ladder(0.0))


@pytest.mark.parametrize("resistors, grounded, message", [
    ([(0, 1, 10.0), (1, 2, 10.0), (2, 0, 10.0)], [FF] * 3, "3 resistors for 3 nodes"),
    ([(0, 1, 10.0), (0, 1, 20.0)], [FF] * 3, "loop through node n1"),
    ([(0, 1, 10.0), (1, 3, 10.0)], [FF] * 3, "does not join two nodes"),
    ([(0, 1, 10.0), (1, 2, -10.0)], [FF] * 3, "has value -10.0"),
    ([(0, 1, 10.0), (1, 2, 10.0)], [FF] * 2, "2 capacitances for 3 nodes"),
    ([(0, 1, 10.0), (1, 2, 10.0)], [FF, float("nan"), FF], "capacitance of node n1 is not finite"),
])
def test_bad_ladder_raises(resistors, grounded, message):
    print(f"bad ladder: {message}")
    ladder = Ladder(nodes=["n0", "n1", "n2"], resistors=resistors, grounded=grounded, sinks={}, segments=[],
                    name="bad")
    with pytest.raises(LadderError, match=message):
        admittance_moments(ladder)


def test_disconnected_ladder_raises():
    ladder = Ladder(nodes=["n0", "n1", "n2", "n3"], resistors=[(0, 1, 10.0), (2, 3, 10.0), (3, 2, 20.0)],
                    grounded=[FF] * 4, sinks={}, segments=[], name="split")
    with pytest.raises(LadderError, match="node n2 is not connected to node 0"):
        admittance_moments(ladder)


def test_pi_ladder_round_trip():
    pi = pi_model(chain(30, 25.0, 3 * FF, load=4 * FF))
    ladder = pi_ladder(pi)
    print(f"pi ladder {ladder.nodes} {ladder.resistors}")
    assert ladder.nodes == ["near", "far"]
    assert ladder.grounded == [pi.c1, pi.c2]
    again = pi_model(ladder)
    assert (again.c1, again.r, again.c2) == pytest.approx((pi.c1, pi.r, pi.c2), rel=1e-12)


def test_pi_ladder_of_lumped_pi():
    ladder = pi_ladder(Pi(c1=12 * FF, r=0.0, c2=0.0))
    assert ladder.nodes == ["near"] and ladder.resistors == [] and ladder.grounded == [12 * FF]
