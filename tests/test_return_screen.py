"""Return-path screen tests."""

import pytest

from ixlo import spice
from ixlo.cells.drivers import driver
from ixlo.cells.extract import netlist_path
from ixlo.corners import corner
from ixlo.delay import direct
from ixlo.nets.slices import load_slices
from ixlo.paths import ROOT
from ixlo.screens import return_path
from ixlo.screens.slice_direct import INPUT, SLICE_INPUT_NS, window_ns
from ixlo.screens.slice_network import segments, slice_network

HOT = corner("ss_100C_1v60")


def slice_named(name):
    return next(found for found in load_slices(ROOT / "nets" / "slices.toml") if found.name == name)


def test_straps_without_resistance_push_nothing(monkeypatch):
    print("with the straps' resistance gone, as the rail_zero fault makes it, every push is exactly zero and nothing "
          "is refused")
    network = slice_network

    monkeypatch.setattr(return_path, "slice_network", lambda slice, corner, ideal=False: network(slice, corner, True))
    pushes = return_path.screen_pushes(slice_named("m3_buf8_1mm_r102"), HOT, SLICE_INPUT_NS)
    assert len(pushes) == 8
    assert all(push.push_pct == 0 and push.vpwr_push_pct == 0 and push.vgnd_push_pct == 0 for push in pushes.values())


def test_rail_readings_bracket_the_midpoint():
    print("equal straps bounce alike, so all three readings agree; unequal straps bounce apart, and the midpoint lies "
          "between the readings against VPWR and VGND, the narrow VPWR strap giving the larger push")
    for push in return_path.screen_pushes(slice_named("m3_buf8_1mm_r102"), HOT, SLICE_INPUT_NS).values():
        assert push.vpwr_push_pct == pytest.approx(push.push_pct, abs=1e-6)
        assert push.vgnd_push_pct == pytest.approx(push.push_pct, abs=1e-6)
    for (signal, edge), push in return_path.screen_pushes(slice_named("m3_buf8_1mm_unequal"), HOT,
                                                          SLICE_INPUT_NS).items():
        assert push.vgnd_push_pct < push.push_pct < push.vpwr_push_pct, (signal, edge)
        assert push.worst_pct == push.vpwr_push_pct


@pytest.mark.parametrize("factor, refused", [(1.0001, True), (0.9999, False)])
def test_anchor_just_past_the_table_is_refused(factor, refused):
    print(f"an anchor at {factor} times inv_2's last load is {'refused' if refused else 'taken'}")
    from ixlo.cells.table import find_arc, load_char
    from ixlo.delay.csm import load_arc
    from ixlo.kit import liberty_header

    char = load_char("inv_2", HOT)
    last = char["arcs"][find_arc(char, "A", "Y")]["index_2"][-1]
    stages = load_arc("inv_2", HOT, "A", "Y")
    if refused:
        with pytest.raises(return_path.PastTable, match="past the table's last load"):
            return_path.anchor_shift("inv_2", HOT, stages, 0.06, "rise", last * factor, liberty_header(HOT))
    else:
        assert return_path.anchor_shift("inv_2", HOT, stages, 0.06, "rise", last * factor, liberty_header(HOT)) < 1


def test_heavy_slice_is_not_screened():
    with pytest.raises(return_path.PastTable, match="inv_2 at ss_100C_1v60: a signal of 604.2 fF"):
        return_path.screen_pushes(slice_named("m3_inv2_2mm_r102"), HOT, SLICE_INPUT_NS)


def network_cards(network, tag):
    """The screen's network as R and C cards, ground being node 0; strap nodes carry their bounce from their rail."""
    def name(node):
        return "0" if node is None else f"{tag}n{node}"

    cards = [f"R{tag}_{k} {name(a)} {name(b)} {ohm:.12g}" for k, (a, b, ohm) in enumerate(network.resistors)]
    cards += [f"C{tag}_{k} {name(a)} {name(b)} {farad:.12g}" for k, (a, b, farad) in enumerate(network.capacitors)]
    return cards, name


def test_screen_push_against_its_own_network_in_ngspice():
    print("m3_buf8_1mm_r102 at ss_100C_1v60: the screen's network written out and driven in ngspice by the extracted "
          "buf_8 cells gives the screen's push within 0.2 point for every signal and edge")
    slice = slice_named("m3_buf8_1mm_r102")
    vdd, level = HOT.vdd, direct.levels(HOT)
    netlist = netlist_path("buf_8")
    window = window_ns([slice], HOT, SLICE_INPUT_NS)
    source, full = direct.ramp(INPUT, SLICE_INPUT_NS, window, vdd, level)
    count = segments(slice)

    instances, loads, measures, saves, names = [], [], [], [f"v({INPUT})"], {}
    for case, ideal in (("r", False), ("i", True)):
        network = slice_network(slice, HOT, ideal)
        cards, name = network_cards(network, case)
        loads += cards
        for signal in slice.signals:
            tag = f"{case}_{signal.name}"
            instances.append(direct.instance("buf_8", netlist, tag, INPUT, name(network.ports[signal.name])))
            far = name(network.outputs[signal.name])
            bounce = [f"v({name(network.outputs[key])})" for key in (f"VPWR:{count}", f"VGND:{count}")
                      if key in network.outputs]
            probe = f"{tag}_rx"
            loads.append(f"B{probe} {probe} 0 V=v({far})" + (f"-0.5*({'+'.join(bounce)})" if bounce else ""))
            saves.append(f"v({probe})")
            measures += direct.crossing_measures(tag, INPUT, probe, "buf_8", vdd, level)
            names[tag] = (signal.name, ideal)
    setup = direct.own_setup("buf_8", HOT, "return_network_buf_8")
    deck = spice.render("slice_direct", cells="buf_8", corner=HOT.name, title="screen network", header=setup.header,
                        includes=f'.include "{netlist}"', vdd=f"{vdd:g}", source=source, instances="\n".join(instances),
                        slices="\n".join(loads), saves=" ".join(saves), step="1p",
                        stop=f"{direct.START_NS + 2 * full + 2 * window:.6g}n",
                        max_step=f"{direct.max_step([SLICE_INPUT_NS], HOT) * 1000:.4g}p", measures="\n".join(measures))
    values = spice.measures(spice.run(deck, "return_network_buf_8", netlists=[netlist]), "return_network_buf_8")

    screened = return_path.screen_pushes(slice, HOT, SLICE_INPUT_NS)
    for signal in slice.signals:
        for edge in ("rise", "fall"):
            straps, rails = values[f"d_r_{signal.name}_{edge}"], values[f"d_i_{signal.name}_{edge}"]
            push = (straps - rails) / rails * 100
            print(f"  {signal.name} {edge}: ngspice on the network {push:.3f}%, screen {screened[signal.name, edge].push_pct:.3f}%")
            assert screened[signal.name, edge].push_pct == pytest.approx(push, abs=0.2)
