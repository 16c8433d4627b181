"""Disable pull of ebufn_2."""

import pytest

from ixlo.cells.pull import CANDIDATE_OHMS, PullError, disable_pull_ohms, held_levels, holds, strongest_holding
from ixlo.corners import corner

VDD = 1.6


def test_held_level_just_inside_and_just_past_a_tenth_of_the_swing():
    print("a level 0.16 V from its rail holds, 0.1601 V gives way, whichever rail and in both orders of the rails")
    assert holds({1: 1.44, 0: 0.16}, VDD) and holds({0: 0.16, 1: 1.44}, VDD)
    assert not holds({1: 1.4399, 0: 0.0}, VDD) and not holds({0: 0.0, 1: 1.4399}, VDD)
    assert not holds({1: 1.6, 0: 0.1601}, VDD) and not holds({0: 0.1601, 1: 1.6}, VDD)


def test_bad_levels_are_refused():
    with pytest.raises(PullError, match="no held level"):
        holds({}, VDD)
    with pytest.raises(PullError, match="0 or 1"):
        holds({2: 1.5}, VDD)


def test_strongest_pull_held_at_every_corner():
    print("the lowest resistance that holds at both corners; one that holds at one corner only is passed over, in "
          "both orders of the corners")
    found = {("cold", 10e3): {1: 1.50, 0: 0.05}, ("hot", 10e3): {1: 1.30, 0: 0.05},
             ("cold", 20e3): {1: 1.55, 0: 0.03}, ("hot", 20e3): {1: 1.45, 0: 0.04},
             ("cold", 50e3): {1: 1.58, 0: 0.01}, ("hot", 50e3): {1: 1.55, 0: 0.02}}
    vdds = {"cold": VDD, "hot": VDD}
    assert strongest_holding(found, vdds) == 20e3
    swapped = {(("hot" if corner == "cold" else "cold"), ohms): levels for (corner, ohms), levels in found.items()}
    assert strongest_holding(swapped, vdds) == 20e3
    with pytest.raises(PullError, match="not measured at hot"):
        strongest_holding({key: value for key, value in found.items() if key != ("hot", 20e3)}, vdds)
    with pytest.raises(PullError, match="no candidate pull"):
        strongest_holding({key: {1: 1.0, 0: 0.5} for key in found}, vdds)


@pytest.mark.parametrize("corner_name", ["ss_n40C_1v60", "ss_100C_1v60"])
def test_ebufn_2_holds_100_kohm_and_gives_way_to_50_kohm(corner_name):
    print(f"ebufn_2 at {corner_name}, operating points of the extracted cell: Z held within 0.16 V of its rail against "
          "100 kOhm and not against 50 kOhm")
    found = held_levels("ebufn_2", corner(corner_name))
    for ohms in CANDIDATE_OHMS:
        print(f"  {ohms / 1e3:g} kOhm: {found[ohms][1]:.4f} V high, {found[ohms][0]:.4f} V low")
    assert holds(found[100e3], VDD) and not holds(found[50e3], VDD)
    assert found[10e3][1] < 0.8 and found[100e3][1] > 1.44


def test_disable_pull_of_ebufn_2():
    assert disable_pull_ohms("ebufn_2") == 100e3


def test_driver_without_three_state_output_has_no_pull():
    with pytest.raises(PullError, match="no three-state output"):
        held_levels("inv_2", corner("ss_n40C_1v60"))
