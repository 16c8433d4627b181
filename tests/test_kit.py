"""Kit reader tests."""

import shutil

import pytest

from ixlo.corners import corner
from ixlo.kit import (
    FEATURE_SIZE_UM,
    KitError,
    cell_area,
    cell_pins,
    cell_size,
    liberty_header,
    metal,
    metal_tc,
    resistance_scale,
)
from ixlo.kit.lef import lef_file
from ixlo.kit.models import models_file
from ixlo.kit.tech import tech_file

CORNER_NAMES = ("ss_n40C_1v60", "ss_100C_1v60")


def garbled_copy(source, tmp_path, is_target, replace):
    """Copy a kit file, rewrite the first line is_target picks, return (copy, line number)."""
    copy = tmp_path / source.name
    lines = source.read_text().splitlines(keepends=True)
    for index, line in enumerate(lines):
        if is_target(line):
            lines[index] = replace(line)
            copy.write_text("".join(lines))
            return copy, index + 1
    raise AssertionError(f"{source} holds no line the test looks for")


def words(line):
    return line.split()


# Magic tech file, extract style ngspice()

def test_met3_against_tech_file():
    print("met3 in style ngspice() against sky130A.tech lines")
    layer = metal("met3")

    # sky130A.tech, style ngspice(): resist (allm3)/metal3 47
    assert layer.sheet_res == pytest.approx(47e-3, rel=1e-12)
    # sky130A.tech, style ngspice(): defaultareacap allm3 metal3 12.37
    assert layer.area_cap == pytest.approx(12.37e-18, rel=1e-12)
    # sky130A.tech, style ngspice(): defaultperimeter allm3 metal3 40.99
    assert layer.fringe_cap == pytest.approx(40.99e-18, rel=1e-12)
    # sky130A.tech, style ngspice(): defaultsidewall allm3 metal3 74.0 0.40
    assert layer.sidewall_cap == pytest.approx(74.0e-18, rel=1e-12)
    assert layer.sidewall_offset == pytest.approx(0.40, rel=1e-12)
    # sky130A.tech, extract: height allm3 2.7861 0.845
    assert layer.height == pytest.approx(2.7861, rel=1e-12)
    assert layer.thickness == pytest.approx(0.845, rel=1e-12)
    # sky130A.tech, drc: width allm3,m3fill 300 and spacing allm3 allm3,obsm3,m3fill 300 (scalefactor 10, 10 nanometers)
    assert layer.min_width == pytest.approx(0.300, rel=1e-12)
    assert layer.min_spacing == pytest.approx(0.300, rel=1e-12)
    assert layer.coupling_per_um(0.6) == pytest.approx(74.0e-18 / 1.0, rel=1e-12)


def test_met2_and_met4_against_tech_file():
    print("met2 and met4 in style ngspice() against sky130A.tech lines")
    met2 = metal("met2")
    met4 = metal("met4")

    # sky130A.tech, style ngspice(): resist (allm2)/metal2 125
    assert met2.sheet_res == pytest.approx(0.125, rel=1e-12)
    # sky130A.tech, style ngspice(): defaultareacap allm2 metal2 17.5; height allm2 2.0061 0.36
    assert met2.dielectric_constant == pytest.approx(17.5e-6 * 2.0061e-6 / 8.8541878128e-12, rel=1e-9)
    assert 3.5 < met2.dielectric_constant < 4.3
    # sky130A.tech, drc: width allm2,m2fill 140
    assert met2.min_width == pytest.approx(0.140, rel=1e-12)
    # sky130A.tech, style ngspice(): defaultsidewall allm4 metal4 94.0 0.57
    assert met4.sidewall_cap == pytest.approx(94.0e-18, rel=1e-12)
    assert met4.sidewall_offset == pytest.approx(0.57, rel=1e-12)


def test_hrhc_style():
    print("met3 in style ngspice(hrhc)")
    layer = metal("met3", "ngspice(hrhc)")

    # sky130A.tech, variants (hrhc),(hrlc): resist (allm3)/metal3 56
    assert layer.sheet_res == pytest.approx(56e-3, rel=1e-12)
    # sky130A.tech, variants (hrhc),(lrhc): defaultareacap allm3 metal3 16.3
    assert layer.area_cap == pytest.approx(16.3e-18, rel=1e-12)


def test_unknown_layer_and_style():
    print("unknown layer and style")
    with pytest.raises(KitError, match="met9"):
        metal("met9")
    with pytest.raises(KitError, match="no style 'nostyle'"):
        metal("met3", "nostyle")


def test_tech_garbled_resist(tmp_path):
    print("garbled resist line")
    copy, line = garbled_copy(
        tech_file(), tmp_path,
        lambda text: words(text)[:2] == ["resist", "(allm3)/metal3"],
        lambda text: text.replace("47", "4x7"),
    )
    with pytest.raises(KitError, match=f"{copy}:{line}: garbled number '4x7'"):
        metal("met3", path=copy)


def test_tech_garbled_height_and_width(tmp_path):
    print("garbled height and DRC width lines")
    copy, line = garbled_copy(
        tech_file(), tmp_path,
        lambda text: words(text)[:2] == ["height", "allm4"],
        lambda text: text.replace("4.0211", "4.02.11"),
    )
    with pytest.raises(KitError, match=f"{copy}:{line}: garbled number"):
        metal("met4", path=copy)

    copy, line = garbled_copy(
        tech_file(), tmp_path,
        lambda text: words(text)[:2] == ["width", "allm2,m2fill"],
        lambda text: text.replace("140", "one"),
    )
    with pytest.raises(KitError, match=f"{copy}:{line}: garbled number 'one'"):
        metal("met2", path=copy)


def test_tech_missing_areacap(tmp_path):
    print("no defaultareacap for metal3")
    copy, _ = garbled_copy(
        tech_file(), tmp_path,
        lambda text: words(text)[:3] == ["defaultareacap", "allm3", "metal3"],
        lambda text: "# removed\n",
    )
    with pytest.raises(KitError, match=f"{copy}: no defaultareacap line for allm3 metal3"):
        metal("met3", path=copy)


def test_tech_missing_file(tmp_path):
    print("missing tech file")
    with pytest.raises(KitError, match="kit file not found"):
        metal("met3", path=tmp_path / "sky130A.tech")


# Small tech files for the syntax cases

DRC_AND_CIF = """\
tech
  format 35
  small
end

cifoutput
style drc
 scalefactor 10 nanometers
end

drc
 style drc variants (fast),(full)
 scalefactor 10
 cifstyle drc
 width allm3,m3fill 300 "Metal3 width < %d (met3.1)"
 spacing allm3 allm3,obsm3,m3fill 300 touching_ok \\
\t"Metal3 spacing < %d (met3.2)"
end
"""

EXTRACT_HEAD = """\
extract
 style ngspice variants (),(hrhc)
 cscale 1
 units microns
 height allm3 2.7861 0.845
"""

EXTRACT_CAPS = """\
variants *
 defaultsidewall allm3 metal3 74.0 0.40
 defaultareacap allm3 metal3 12.37
 defaultperimeter allm3 metal3 40.99
end
"""


def small_tech(tmp_path, body, head=EXTRACT_HEAD):
    path = tmp_path / "small.tech"
    path.write_text(DRC_AND_CIF + "\n" + head + body + EXTRACT_CAPS)
    return path


def test_variant_blocks_in_both_orders(tmp_path):
    print("variant blocks in both orders")
    nominal = "variants ()\n resist (allm3)/metal3 47\n"
    high = "variants (hrhc)\n resist (allm3)/metal3 56\n"
    for body in (nominal + high, high + nominal):
        path = small_tech(tmp_path, body)
        assert metal("met3", path=path).sheet_res == pytest.approx(0.047, rel=1e-12)
        assert metal("met3", "ngspice(hrhc)", path=path).sheet_res == pytest.approx(0.056, rel=1e-12)
        assert metal("met3", path=path).min_spacing == pytest.approx(0.3, rel=1e-12)


def test_conflicting_lines_in_both_orders(tmp_path):
    print("two resist lines for one variant, both orders")
    for first, second in (("47", "56"), ("56", "47")):
        body = f"variants ()\n resist (allm3)/metal3 {first}\n resist (allm3)/metal3 {second}\n"
        path = small_tech(tmp_path, body)
        with pytest.raises(KitError, match=f"{path}:\\d+: resist line .* is {float(second)}, but line \\d+ gives {float(first)}"):
            metal("met3", path=path)


def test_units_and_sidewall_offset(tmp_path):
    print("units lambda, no units line, sidewall without offset")
    body = "variants *\n resist (allm3)/metal3 47\n"
    path = small_tech(tmp_path, body, EXTRACT_HEAD.replace("units microns", "units lambda"))
    with pytest.raises(KitError, match="units 'lambda'"):
        metal("met3", path=path)

    path = small_tech(tmp_path, body, EXTRACT_HEAD.replace(" units microns\n", ""))
    with pytest.raises(KitError, match="no units line"):
        metal("met3", path=path)

    path = tmp_path / "offset.tech"
    path.write_text(
        DRC_AND_CIF + "\n" + EXTRACT_HEAD + body + EXTRACT_CAPS.replace("74.0 0.40", "74.0")
    )
    with pytest.raises(KitError, match=f"{path}:\\d+: defaultsidewall needs a capacitance and an offset"):
        metal("met3", path=path)


def test_unclosed_section_and_continuation(tmp_path):
    print("section without end, continuation past the end")
    path = tmp_path / "open.tech"
    path.write_text(DRC_AND_CIF + "\n" + EXTRACT_HEAD + " resist (allm3)/metal3 47\n")
    with pytest.raises(KitError, match="section 'extract' has no end line"):
        metal("met3", path=path)

    path.write_text(DRC_AND_CIF + "\n" + EXTRACT_HEAD + " resist (allm3)/metal3 47 \\\n")
    with pytest.raises(KitError, match="continuation runs past the end"):
        metal("met3", path=path)


# Resistor models

def test_metal_tc_against_models_file():
    print("metal_tc against models_resistors.spice")
    # models_resistors.spice: .param tc1sky130_fd_pr__res_generic_m3= 3.424e-3, tc2...m3= -7.739e-7; .model ... m3 ... tref = 30
    assert metal_tc("met3") == pytest.approx((3.424e-3, -7.739e-7, 30.0), rel=1e-12)
    # models_resistors.spice: .param tc1sky130_fd_pr__res_generic_m2= 3.161e-3, tc2...m2= -7.272e-7
    assert metal_tc("met2") == pytest.approx((3.161e-3, -7.272e-7, 30.0), rel=1e-12)


def test_met3_temperature_scaling_against_hand_value():
    print("temperature scaling of met3 resistance at 100 C and -40 C")
    tc1, tc2, tref = 3.424e-3, -7.739e-7, 30.0
    assert resistance_scale("met3", 100.0) == pytest.approx(1 + tc1 * 70 + tc2 * 4900, abs=1e-9)
    assert resistance_scale("met3", 100.0) == pytest.approx(1.23588789, abs=1e-9)
    assert resistance_scale("met3", -40.0) == pytest.approx(1 - tc1 * 70 + tc2 * 4900, abs=1e-9)
    assert resistance_scale("met3", -40.0) == pytest.approx(0.75652789, abs=1e-9)
    assert resistance_scale("met3", tref) == 1.0


def test_models_garbled_param(tmp_path):
    print("garbled tc1 parameter")
    copy, line = garbled_copy(
        models_file(), tmp_path,
        lambda text: text.startswith(".param") and "tc1sky130_fd_pr__res_generic_m3=" in text,
        lambda text: text.replace("3.424e-3", "3.424e-3e"),
    )
    with pytest.raises(KitError, match=f"{copy}:{line}: garbled number"):
        metal_tc("met3", path=copy)


def test_models_missing_model_and_expression(tmp_path):
    print("missing model card, tc given as an expression")
    copy, _ = garbled_copy(
        models_file(), tmp_path,
        lambda text: text.startswith(".model sky130_fd_pr__res_generic_m4 "),
        lambda text: "* removed\n",
    )
    with pytest.raises(KitError, match="no .model sky130_fd_pr__res_generic_m4"):
        metal_tc("met4", path=copy)

    copy, line = garbled_copy(
        models_file(), tmp_path,
        lambda text: text.startswith(".model sky130_fd_pr__res_generic_m2 "),
        lambda text: text.replace("{tc1sky130_fd_pr__res_generic_m2}", "{2*tc1rsn}"),
    )
    with pytest.raises(KitError, match=f"{copy}:{line}: tc1 = .* expression"):
        metal_tc("met2", path=copy)


def test_models_missing_file_and_layer(tmp_path):
    print("missing models file, unknown layer")
    with pytest.raises(KitError, match="kit file not found"):
        metal_tc("met3", path=tmp_path / "models_resistors.spice")
    with pytest.raises(KitError, match="met9"):
        resistance_scale("met9", 100.0)


# Liberty header

@pytest.mark.parametrize("name", CORNER_NAMES)
def test_liberty_header_against_kit(name):
    print(f"Liberty header of {name}")
    header = liberty_header(corner(name))

    # time_unit : "1ns";
    assert header["time_unit"] == "1ns"
    # capacitive_load_unit(1.0000000000, "pf");
    assert header["capacitive_load_unit"] == (1.0, "pf")
    # pulling_resistance_unit : "1kohm";
    assert header["pulling_resistance_unit"] == "1kohm"
    # input_threshold_pct_rise : 50.000000000;
    assert header["input_threshold_pct_rise"] == 50.0
    # slew_lower_threshold_pct_fall : 20.000000000;
    assert header["slew_lower_threshold_pct_fall"] == 20.0
    # slew_upper_threshold_pct_rise :  80.00000000;
    assert header["slew_upper_threshold_pct_rise"] == 80.0
    # nom_voltage : 1.6000000000;
    assert header["nom_voltage"] == 1.6
    # voltage_map("VGND", 0.0000000000); voltage_map("VPWR", 1.6000000000);
    assert header["voltage_map"]["VGND"] == 0.0
    assert header["voltage_map"]["VPWR"] == 1.6
    # delay_model : "table_lookup";
    assert header["delay_model"] == "table_lookup"
    assert header["default_operating_conditions"] == name
    assert header["operating_conditions"][name]["tree_type"] == "balanced_tree"


def test_liberty_temperatures():
    print("nom_temperature of both corners")
    # sky130_fd_sc_hd__ss_n40C_1v60.lib: nom_temperature : -40.000000000;
    assert liberty_header(corner("ss_n40C_1v60"))["nom_temperature"] == -40.0
    # sky130_fd_sc_hd__ss_100C_1v60.lib: temperature : 100.00000000; (operating_conditions)
    assert liberty_header(corner("ss_100C_1v60"))["operating_conditions"]["ss_100C_1v60"]["temperature"] == 100.0


def liberty_copy(tmp_path, is_target, replace):
    return garbled_copy(corner("ss_n40C_1v60").kit_liberty, tmp_path, is_target, replace)


def test_liberty_garbled_number(tmp_path):
    print("garbled slew_derate_from_library")
    copy, line = liberty_copy(
        tmp_path,
        lambda text: text.strip().startswith("slew_derate_from_library"),
        lambda text: text.replace("1.0000000000", "1.0.0"),
    )
    with pytest.raises(KitError, match=f"{copy}:{line}: garbled number '1.0.0'"):
        liberty_header(corner("ss_n40C_1v60"), path=copy)


def test_liberty_missing_key_and_unparsed_line(tmp_path):
    print("missing key, unparsed line")
    copy, _ = liberty_copy(
        tmp_path,
        lambda text: text.strip().startswith("slew_lower_threshold_pct_rise"),
        lambda text: "\n",
    )
    with pytest.raises(KitError, match=f"{copy}: no slew_lower_threshold_pct_rise in the library header"):
        liberty_header(corner("ss_n40C_1v60"), path=copy)

    copy, line = liberty_copy(
        tmp_path,
        lambda text: text.strip().startswith("nom_process"),
        lambda text: text.replace(";", ""),
    )
    with pytest.raises(KitError, match=f"{copy}:{line}: unparsed line"):
        liberty_header(corner("ss_n40C_1v60"), path=copy)


def test_liberty_wrong_corner_and_truncated(tmp_path):
    print("file of the other corner, header without a cell")
    other = corner("ss_100C_1v60").kit_liberty
    with pytest.raises(KitError, match="default_operating_conditions is 'ss_100C_1v60'"):
        liberty_header(corner("ss_n40C_1v60"), path=other)

    truncated = tmp_path / "truncated.lib"
    with open(corner("ss_n40C_1v60").kit_liberty) as source:
        truncated.write_text("".join(next(source) for _ in range(60)))
    with pytest.raises(KitError, match="no cell group"):
        liberty_header(corner("ss_n40C_1v60"), path=truncated)


def test_liberty_unknown_corner_and_missing_file(tmp_path):
    print("unknown corner, missing Liberty")
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        liberty_header(corner("nokit"))
    with pytest.raises(KitError, match="kit file not found"):
        liberty_header(corner("ss_n40C_1v60"), path=tmp_path / "missing.lib")


# Library headers as the line reader of the kit Liberty gave them before the group reader took its place
COLD_HEADER = {"time_unit": "1ns",
               "voltage_unit": "1V",
               "current_unit": "1mA",
               "pulling_resistance_unit": "1kohm",
               "leakage_power_unit": "1nW",
               "default_operating_conditions": "ss_n40C_1v60",
               "delay_model": "table_lookup",
               "input_threshold_pct_rise": 50.0,
               "input_threshold_pct_fall": 50.0,
               "output_threshold_pct_rise": 50.0,
               "output_threshold_pct_fall": 50.0,
               "slew_lower_threshold_pct_rise": 20.0,
               "slew_lower_threshold_pct_fall": 20.0,
               "slew_upper_threshold_pct_rise": 80.0,
               "slew_upper_threshold_pct_fall": 80.0,
               "slew_derate_from_library": 1.0,
               "nom_process": 1.0,
               "nom_voltage": 1.6,
               "nom_temperature": -40.0,
               "default_max_transition": 1.5,
               "capacitive_load_unit": (1.0, "pf"),
               "voltage_map": {"KAPWR": 1.6,
                               "LOWLVPWR": 1.6,
                               "VGND": 0.0,
                               "VNB": 0.0,
                               "VPB": 1.6,
                               "VPWR": 1.6,
                               "VPWRIN": 1.6},
               "operating_conditions": {"ss_n40C_1v60": {"voltage": 1.6,
                                                         "process": 1.0,
                                                         "temperature": -40.0,
                                                         "tree_type": "balanced_tree"}}}
HEADERS = {
    "ss_n40C_1v60": COLD_HEADER,
    "ss_100C_1v60": dict(COLD_HEADER,
                         default_operating_conditions="ss_100C_1v60",
                         nom_temperature=100.0,
                         voltage_map={"VPWR": 1.6,
                                      "VSS": 0.0,
                                      "KAPWR": 1.6,
                                      "LOWLVPWR": 1.6,
                                      "VGND": 0.0,
                                      "VNB": 0.0,
                                      "VPB": 1.6,
                                      "VPWRIN": 1.6},
                         operating_conditions={"ss_100C_1v60": {"voltage": 1.6,
                                                                "process": 1.0,
                                                                "temperature": 100.0,
                                                                "tree_type": "balanced_tree"}}),
}


@pytest.mark.parametrize("name", CORNER_NAMES)
def test_liberty_header_unchanged(name):
    print(f"Liberty header of {name} against the header recorded from the line reader")
    header = liberty_header(corner(name))
    assert header == HEADERS[name]
    assert list(header) == list(HEADERS[name])
    assert list(header["voltage_map"]) == list(HEADERS[name]["voltage_map"])
    assert isinstance(header["capacitive_load_unit"], tuple)


def test_liberty_header_read_once_and_copied():
    print("a second call is served from the cache, as a copy the caller may change")
    from ixlo.kit.liberty import _header
    first = liberty_header(corner("ss_100C_1v60"))
    hits = _header.cache_info().hits
    first["voltage_map"].clear()
    second = liberty_header(corner("ss_100C_1v60"))
    assert _header.cache_info().hits == hits + 1
    assert second == HEADERS["ss_100C_1v60"]


@pytest.mark.parametrize("target, replace, message", [
    ("time_unit", lambda text: text.replace('"1ns";', '"1ns'), "no end|unparsed"),
    ("nom_voltage", lambda text: text.replace(":", "@"), "cannot read line"),
    ("operating_conditions", lambda text: text.replace("{", ""), "no cell group"),
    ("default_max_transition", lambda text: text + "    default_max_transition : 2.0;\n", "repeated with another value"),
])
def test_liberty_garbled_header(tmp_path, target, replace, message):
    print(f"garbled header at {target}: {message}")
    copy, _ = liberty_copy(tmp_path, lambda text: text.strip().startswith(target), replace)
    with pytest.raises(KitError, match=message):
        liberty_header(corner("ss_n40C_1v60"), path=copy)


# Cell LEF

def test_lef_against_kit():
    print("LEF SIZE and pins")
    # MACRO sky130_fd_sc_hd__buf_8: SIZE 5.520 BY 2.720 ;
    assert cell_size("buf_8") == (5.52, 2.72)
    assert cell_area("sky130_fd_sc_hd__buf_8") == pytest.approx(5.52 * 2.72, rel=1e-12)
    assert cell_pins("buf_8") == {"A": "input", "X": "output"}
    # MACRO sky130_fd_sc_hd__dfrtp_1: PIN CLK DIRECTION INPUT ; USE CLOCK ;
    assert cell_pins("dfrtp_1") == {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"}


def test_lef_garbled_size(tmp_path):
    print("garbled SIZE of buf_8")
    source = lef_file()
    lines = source.read_text().splitlines(keepends=True)
    start = lines.index("MACRO sky130_fd_sc_hd__buf_8\n")
    offset = next(i for i in range(start, len(lines)) if lines[i].strip().startswith("SIZE"))
    lines[offset] = lines[offset].replace("5.520", "5,520")
    copy = tmp_path / source.name
    copy.write_text("".join(lines))
    with pytest.raises(KitError, match=f"{copy}:{offset + 1}: garbled number '5,520'"):
        cell_size("buf_8", path=copy)


SMALL_LEF = """\
VERSION 5.7 ;
MACRO sky130_fd_sc_hd__small_1
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.1 0.1 0.2 0.2 ;
    END
  END A
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
END sky130_fd_sc_hd__small_1
END LIBRARY
"""


def test_lef_syntax_cases(tmp_path):
    print("pin without DIRECTION, unknown cell, unclosed MACRO, missing file")
    path = tmp_path / "small.lef"
    path.write_text(SMALL_LEF)
    assert cell_size("small_1", path=path) == (0.46, 2.72)
    with pytest.raises(KitError, match=f"{path}:5: signal pin A has no DIRECTION"):
        cell_pins("small_1", path=path)
    with pytest.raises(KitError, match="no MACRO sky130_fd_sc_hd__nocell_1"):
        cell_area("nocell_1", path=path)

    path.write_text(SMALL_LEF.replace("END sky130_fd_sc_hd__small_1\n", ""))
    with pytest.raises(KitError, match=f"{path}:16: END LIBRARY does not close sky130_fd_sc_hd__small_1"):
        cell_size("small_1", path=path)
    path.write_text(SMALL_LEF.replace("END sky130_fd_sc_hd__small_1\nEND LIBRARY\n", ""))
    with pytest.raises(KitError, match="MACRO sky130_fd_sc_hd__small_1 has no END line"):
        cell_size("small_1", path=path)

    with pytest.raises(KitError, match="kit file not found"):
        cell_pins("buf_8", path=tmp_path / "missing.lef")


# Wrong kit

def test_wrong_kit(tmp_path, monkeypatch):
    print("PDK_ROOT pointing to nokit")
    wrong = tmp_path / "nokit"
    wrong.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(wrong))
    for reader in (lambda: metal("met3"), lambda: metal_tc("met3"), lambda: cell_size("buf_8"),
                   lambda: liberty_header(corner("ss_n40C_1v60"))):
        with pytest.raises(KitError, match="nokit"):
            reader()

    # Hold an empty sky130A folder, so every file is missing
    (wrong / "sky130A").mkdir()
    for reader in (lambda: metal("met3"), lambda: metal_tc("met3"), lambda: cell_pins("buf_8"),
                   lambda: liberty_header(corner("ss_100C_1v60"))):
        with pytest.raises(KitError, match="nokit.*kit file not found"):
            reader()


def test_feature_size():
    assert FEATURE_SIZE_UM == 0.13


def test_copy_of_kit_reads_the_same(tmp_path):
    print("plain copies read the same as the kit")
    for source, read in (
        (tech_file(), lambda path: metal("met3", path=path)),
        (models_file(), lambda path: metal_tc("met3", path=path)),
    ):
        copy = tmp_path / source.name
        shutil.copyfile(source, copy)
        assert read(copy) == read(None)
