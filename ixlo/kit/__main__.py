"""Kit facts printout."""

from ixlo.corners import CORNERS
from ixlo.kit import METAL_LAYERS, liberty_header, metal, metal_tc, resistance_scale
from ixlo.kit.liberty import THRESHOLD_KEYS


def main():
    # Print metals in both extraction styles
    for style in ("ngspice()", "ngspice(hrhc)"):
        print(f"extraction style {style}")
        for layer in METAL_LAYERS:
            layer_metal = metal(layer, style)
            print(
                f"  {layer}: sheet_res {layer_metal.sheet_res:.4g} ohm/sq"
                f"  area_cap {layer_metal.area_cap * 1e18:.4g} aF/um^2"
                f"  fringe_cap {layer_metal.fringe_cap * 1e18:.4g} aF/um"
                f"  sidewall {layer_metal.sidewall_cap * 1e18:.4g} aF / (s + {layer_metal.sidewall_offset:.4g} um)"
                f"  height {layer_metal.height:.4g} um  thickness {layer_metal.thickness:.4g} um"
                f"  min_width {layer_metal.min_width:.4g} um  min_spacing {layer_metal.min_spacing:.4g} um"
                f"  dielectric_constant {layer_metal.dielectric_constant:.4f}"
            )

    # Print temperature scaling of resistance
    for layer in METAL_LAYERS:
        tc1, tc2, tref = metal_tc(layer)
        scales = "  ".join(f"{item.temp:g} C {resistance_scale(layer, item.temp):.9f}" for item in CORNERS.values())
        print(f"{layer}: tc1 {tc1:g}  tc2 {tc2:g}  tref {tref:g} C  resistance scale {scales}")

    # Print Liberty thresholds of each corner
    for name, corner in CORNERS.items():
        header = liberty_header(corner)
        print(f"{name}: " + "  ".join(f"{key} {header[key]:g}" for key in THRESHOLD_KEYS))
        print(f"  time_unit {header['time_unit']}  capacitive_load_unit {header['capacitive_load_unit']}"
              f"  nom_voltage {header['nom_voltage']:g}  nom_temperature {header['nom_temperature']:g}")


if __name__ == "__main__":
    main()
