"""Slice reader and the 2X rule."""

from fractions import Fraction

import pytest

from ixlo.corners import CORNERS
from ixlo.kit import metal, resistance_scale
from ixlo.nets.slices import SliceError, load_slices
from ixlo.screens.network import SIGNAL, STRAP, VGND, VPWR, Conductor, NetworkError, Slice
from ixlo.screens.return_path import two_x

SLICE = """\
[[slice]]
name = "hand"
set = "return"
length_um = 100
strap_layer = "met3"
vpwr_width_um = 0.4
vgnd_width_um = 0.8
vgnd_spacing_um = 0.5
signals = [
    {layer = "met3", width_um = "min", spacing_um = "min", driver = "buf_8", load_ff = 10},
    {layer = "met3", width_um = 0.5, spacing_um = 0.35, driver = "inv_2", load_ff = 5, name = "wide"},
    {layer = "met2", width_um = "min", driver = "clkbuf_4", load_ff = 10, switching = false},
]
"""


def write(tmp_path, old=None, new=None, text=SLICE):
    """A slice file, with one piece of the hand slice replaced."""
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "slices.toml"
    path.write_text(text)
    return path


def refused(path, line, *words):
    """Load the file and expect a SliceError naming the file and the line."""
    with pytest.raises(SliceError) as caught:
        load_slices(path)
    message = str(caught.value)
    print(f"refused: {message}")
    assert f"{path}:{line}:" in message
    for word in words:
        assert word in message
    return message


def straps_and_signals(vpwr, vgnd, count=4, width=0.3):
    """A met3 slice of equal signals between straps of the given widths."""
    signals = tuple(Conductor(f"s{k}", SIGNAL, "met3", width, 0.3, driver="buf_8", load_ff=10, switching=True)
                    for k in range(1, count + 1))
    conductors = (Conductor(VPWR, STRAP, "met3", vpwr, None), *signals, Conductor(VGND, STRAP, "met3", vgnd, 0.3))
    return Slice(name="made", set="return", length_um=1000, conductors=conductors, where="made")


# Committed slices

def test_committed_slices_load():
    slices = load_slices("nets/slices.toml")
    print(f"{len(slices)} slices in nets/slices.toml")
    assert len(slices) == 14
    assert len({item.name for item in slices}) == len(slices)
    for item in slices:
        assert item.conductors[0].name == VPWR
        on_strap_layer = [wire for wire in item.conductors if wire.layer == item.strap_layer]
        assert on_strap_layer[-1].name == VGND
        assert item.activity == len(item.signals)
    drivers = {(item.signals[0].driver, item.length_um) for item in slices if item.name.endswith(("r102", "r098"))}
    assert drivers == {(driver, length) for driver in ("buf_8", "inv_2", "clkbuf_4") for length in (1000.0, 2000.0)}


@pytest.mark.parametrize("corner", CORNERS.values(), ids=CORNERS)
def test_committed_ratios_are_exact(corner):
    print(f"2X ratio of every committed slice at {corner.name}")
    for item in load_slices("nets/slices.toml"):
        result = two_x(item, corner)
        print(f"  {item.name}: {result.ratio} ({float(result.ratio):.6f}), passes {result.passes}")
        if item.name.endswith("r102"):
            assert result == (Fraction("1.02"), True)
        elif item.name.endswith("r098"):
            assert result == (Fraction("0.98"), False)
        elif item.name == "m3_buf8_1mm_unequal":
            assert (item.straps[0].width_um, item.straps[1].width_um) == (0.4, 0.8)
            assert result == (Fraction(1), True)


@pytest.mark.parametrize("corner", CORNERS.values(), ids=CORNERS)
def test_two_layer_ratio_by_hand(corner):
    (item,) = [item for item in load_slices("nets/slices.toml") if item.name == "m2m3_buf8_1mm"]
    assert item.switching_layers == ("met3", "met2")

    # Work out the ratio with the weakest signal on met2
    met2, met3 = metal("met2"), metal("met3")
    scale2 = Fraction(repr(resistance_scale("met2", corner.temp)))
    scale3 = Fraction(repr(resistance_scale("met3", corner.temp)))
    strap_sum = sum(Fraction(repr(strap.width_um)) for strap in item.straps)
    hand = (strap_sum * Fraction(repr(met2.sheet_res)) * scale2
            / (8 * Fraction(repr(met3.sheet_res)) * scale3 * Fraction(repr(met2.min_width))))
    result = two_x(item, corner)
    print(f"two-layer slice at {corner.name}: {float(result.ratio):.9f}, formula {float(hand):.9f}")
    assert float(result.ratio) == pytest.approx(1.224 * 0.125 * float(scale2) / (8 * 0.047 * float(scale3) * 0.14),
                                                rel=1e-12)
    assert result.ratio == hand
    assert result.passes


def test_ratios_either_side_of_one_with_unequal_straps():
    corner = CORNERS["ss_100C_1v60"]
    for vpwr, vgnd, expected in ((0.4, 0.80012, "1.0001"), (0.80012, 0.4, "1.0001"),
                                 (0.4, 0.79988, "0.9999"), (0.79988, 0.4, "0.9999")):
        result = two_x(straps_and_signals(vpwr, vgnd), corner)
        print(f"VPWR {vpwr} um, VGND {vgnd} um: ratio {result.ratio}, passes {result.passes}")
        assert result.ratio == Fraction(expected)
        assert result.passes == (expected == "1.0001")


def test_weakest_signal_sets_the_ratio_in_either_place():
    corner = CORNERS["ss_n40C_1v60"]
    for widths in ((0.3, 0.6), (0.6, 0.3)):
        made = straps_and_signals(0.6, 0.6, count=2)
        signals = [Conductor(signal.name, SIGNAL, "met3", width, 0.3, driver="buf_8", switching=True)
                   for signal, width in zip(made.signals, widths)]
        made = Slice("made", "return", 1000, (made.conductors[0], *signals, made.conductors[-1]), "made")
        result = two_x(made, corner)
        print(f"signal widths {widths}: ratio {result.ratio}")
        assert result.ratio == Fraction(2)


def test_quiet_slice_is_refused():
    made = straps_and_signals(0.6, 0.6)
    quiet = tuple(Conductor(**{**wire.__dict__, "switching": False}) for wire in made.conductors)
    with pytest.raises(NetworkError, match="no switching signal") as caught:
        two_x(Slice("quiet", "return", 1000, quiet, "quiet.toml:3"), CORNERS["ss_n40C_1v60"])
    print(f"refused: {caught.value}")


# Reader

def test_hand_slice_reads_in_cross_section_order(tmp_path):
    (item,) = load_slices(write(tmp_path))
    print([(wire.name, wire.layer, wire.width_um, wire.gap_um) for wire in item.conductors])
    assert [wire.name for wire in item.conductors] == [VPWR, "s1", "wide", VGND, "s3"]
    assert [wire.gap_um for wire in item.conductors] == [None, 0.3, 0.35, 0.5, None]
    assert item.conductors[1].width_um == metal("met3").min_width
    assert item.conductors[4].width_um == metal("met2").min_width
    assert item.activity == 2
    assert item.switching_layers == ("met3",)
    assert item.where == f"{tmp_path / 'slices.toml'}:2: slice 'hand'"


def test_missing_strap_fails(tmp_path):
    refused(write(tmp_path, "vgnd_width_um = 0.8\n", ""), 1, "missing key 'vgnd_width_um'")


@pytest.mark.parametrize("old, new, line, words", [
    ("vpwr_width_um = 0.4", "vpwr_width_um = -0.4", 6, ("vpwr_width_um must be positive",)),
    ("width_um = 0.5,", "width_um = -0.5,", 11, ("width_um must be positive",)),
    ("spacing_um = 0.35", "spacing_um = 0", 11, ("spacing_um must be positive",)),
    ("spacing_um = 0.35", "spacing_um = 0.29", 11, ("below the met3 minimum spacing",)),
    ("vpwr_width_um = 0.4", "vpwr_width_um = 0.29", 6, ("below the met3 minimum width",)),
    ("width_um = 0.5,", 'width_um = "mini",', 11, ('width_um must be a number or "min"',)),
    ("vgnd_spacing_um = 0.5", "vgnd_spacing_um = 0.2", 8, ("below the met3 minimum spacing",)),
    ('{layer = "met2"', '{layer = "met9"', 12, ("unknown layer 'met9'",)),
    ('strap_layer = "met3"', 'strap_layer = "poly"', 5, ("unknown strap_layer 'poly'",)),
    ('driver = "inv_2"', 'driver = "inv_9"', 11, ("no driver 'inv_9'",)),
    ("length_um = 100\n", "length_um = 100\ncolour = 1\n", 5, ("unknown key 'colour'",)),
    ("load_ff = 5,", "load_ff = 5, colour = 1,", 11, ("unknown key 'colour'",)),
    ("load_ff = 5,", "loads_ff = 5,", 11, ("missing key 'load_ff'",)),
    ('driver = "clkbuf_4"', 'spacing_um = 0.2, driver = "clkbuf_4"', 12, ("leave spacing_um out",)),
    (' spacing_um = 0.35,', "", 11, ("missing key 'spacing_um'",)),
    ('name = "wide"', 'name = "s1"', 11, ("'s1' is used twice",)),
    ("width_um = 0.5,", "width_um = 0.5 um,", 11, ("not valid TOML",)),
    ("length_um = 100", "length_um = ", 4, ("not valid TOML",)),
    ("switching = false", 'switching = "no"', 12, ("switching must be true or false",)),
])
def test_bad_slice_fails_on_its_line(tmp_path, old, new, line, words):
    refused(write(tmp_path, old, new), line, *words)


def test_layers_written_apart_fail(tmp_path):
    signal = '    {layer = "met3", width_um = "min", spacing_um = "min", driver = "buf_8", load_ff = 10},\n'
    refused(write(tmp_path, "},\n]\n", "},\n" + signal + "]\n"), 13, "write each layer's signals together")


def test_duplicate_slice_name_fails(tmp_path):
    refused(write(tmp_path, text=SLICE + "\n" + SLICE), 16, "duplicate name", "first defined at line 2")


def test_garbled_and_empty_files_fail(tmp_path):
    refused(write(tmp_path, text="[[slice]\n"), 1, "not valid TOML")
    with pytest.raises(SliceError, match="no \\[\\[slice\\]\\] table") as caught:
        load_slices(write(tmp_path, text="# nothing\n"))
    print(f"refused: {caught.value}")
    with pytest.raises(SliceError, match="cannot read") as caught:
        load_slices(tmp_path / "absent.toml")
    print(f"refused: {caught.value}")
