#!/usr/bin/env python3
"""Synthetic characterisation cases."""

# The numbers below come from a made-up first-order driver model (intrinsic delay,
# slew feed-through and drive resistance times load). They only have to be plausible
# and differ per cell and corner; they stand for no silicon and no kit table.

import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
GENERATOR = "tests/cases/char/make_cases.py (synthetic test data, not a characterisation)"
CORNERS = ("ss_n40C_1v60", "ss_100C_1v60")

# Hot corner runs slower
CORNER_SCALE = {"ss_n40C_1v60": 1.0, "ss_100C_1v60": 1.17}


def table(index_1, index_2, intrinsic, feed, resistance, bend):
    return [
        [round(intrinsic + feed * slew + resistance * load + bend * slew * load, 7) for load in index_2]
        for slew in index_1
    ]


def arc(related_pin, pin, sense, index_1, index_2, drive, scale, kind="combinational", when=None, power=True,
        transitions=True):
    resistance = drive["resistance"] * scale
    record = {
        "related_pin": related_pin,
        "pin": pin,
        "timing_sense": sense,
        "timing_type": kind,
        "when": when,
        "index_1": index_1,
        "index_2": index_2,
        "cell_rise": table(index_1, index_2, drive["intrinsic"] * scale * 1.2, 0.31, resistance * 1.4, 0.05),
        "cell_fall": table(index_1, index_2, drive["intrinsic"] * scale, 0.24, resistance, 0.04),
    }
    if transitions:
        record["rise_transition"] = table(index_1, index_2, 0.011 * scale, 0.09, resistance * 2.9, 0.02)
        record["fall_transition"] = table(index_1, index_2, 0.008 * scale, 0.07, resistance * 2.1, 0.015)
    if power:
        record["rise_power"] = table(index_1, index_2, drive["energy"], 0.0021, 0.013, 0.0004)
        record["fall_power"] = table(index_1, index_2, drive["energy"] * 0.8, 0.0017, 0.009, 0.0003)
    return record


def document(cell, corner, area, pins, leakage, arcs, converged=True):
    return {
        "generator": GENERATOR,
        "cell": f"sky130_fd_sc_hd__{cell}",
        "corner": corner,
        "netlist": "synthetic",
        "netlist_sha256": "0" * 64,
        "area": area,
        "pins": pins,
        "leakage": leakage,
        "arcs": arcs,
        "refinement": {
            "rounds": 3 if converged else 6,
            "converged": converged,
            "worst_midpoint_error": {"table": "cell_rise", "relative": 0.004 if converged else 0.031},
        },
    }


def input_pin(capacitance, rise, fall):
    return {"direction": "input", "capacitance": capacitance, "rise_capacitance": rise, "fall_capacitance": fall}


def inv_2(corner, scale):
    index_1 = [0.012, 0.035, 0.09, 0.26, 0.71, 1.9, 4.4]
    index_2 = [0.0006, 0.0021, 0.0074, 0.024, 0.081, 0.23]
    drive = {"intrinsic": 0.019, "resistance": 5.1, "energy": 0.0093}
    pins = {
        "A": input_pin(0.00452, 0.00468, 0.00436),
        "Y": {"direction": "output", "function": "(!A)", "max_capacitance": 0.23},
    }
    leakage = [{"when": "A", "value": round(7.3 * scale, 4)}, {"when": "!A", "value": round(1.24 * scale, 4)}]
    arcs = [arc("A", "Y", "negative_unate", index_1, index_2, drive, scale)]
    return document("inv_2", corner, 3.91, pins, leakage, arcs)


def buf_8(corner, scale):
    index_1 = [0.01, 0.022, 0.05, 0.13, 0.36, 0.95, 2.3, 4.6]
    index_2 = [0.0008, 0.004, 0.017, 0.062, 0.19, 0.51, 1.1]
    drive = {"intrinsic": 0.083, "resistance": 0.92, "energy": 0.047}
    pins = {
        "A": input_pin(0.00237, 0.00245, 0.00229),
        "X": {"direction": "output", "function": "(A)", "max_capacitance": 1.1},
    }
    leakage = [{"when": "A", "value": round(11.6 * scale, 4)}, {"when": "!A", "value": round(8.9 * scale, 4)}]
    arcs = [arc("A", "X", "positive_unate", index_1, index_2, drive, scale)]
    return document("buf_8", corner, 14.62, pins, leakage, arcs)


def ebufn_2(corner, scale):
    index_1 = [0.015, 0.06, 0.21, 0.68, 2.1, 4.8]
    index_2 = [0.0029, 0.0062, 0.015, 0.037, 0.091, 0.24]
    drive = {"intrinsic": 0.11, "resistance": 3.4, "energy": 0.012}
    enable = {"intrinsic": 0.14, "resistance": 3.6, "energy": 0.0105}
    pins = {
        "A": input_pin(0.00181, 0.00187, 0.00175),
        "TE_B": input_pin(0.00409, 0.00437, 0.00381),
        "Z": {"direction": "output", "function": "(A)", "three_state": "(TE_B)", "capacitance": 0.00262,
              "max_capacitance": 0.24},
    }
    leakage = [
        {"when": "A&TE_B", "value": round(7.1 * scale, 4)},
        {"when": "A&!TE_B", "value": round(5.5 * scale, 4)},
        {"when": "!A&TE_B", "value": round(4.4 * scale, 4)},
        {"when": "!A&!TE_B", "value": round(5.0 * scale, 4)},
    ]
    arcs = [
        arc("A", "Z", "positive_unate", index_1, index_2, drive, scale),
        arc("TE_B", "Z", "negative_unate", index_1, index_2, enable, scale, kind="three_state_enable"),
        arc("TE_B", "Z", "positive_unate", index_1, index_2, enable, scale, kind="three_state_disable",
            power=False, transitions=False),
    ]
    return document("ebufn_2", corner, 11.47, pins, leakage, arcs)


def clkbuf_4(corner, scale):
    # Stands for a cell whose grid refinement ran out of rounds
    record = buf_8(corner, scale)
    record.update(cell="sky130_fd_sc_hd__clkbuf_4", area=7.83)
    record["refinement"] = document("clkbuf_4", corner, 7.83, {}, [], [], converged=False)["refinement"]
    return record


def main():
    makers = {"inv_2": inv_2, "buf_8": buf_8, "ebufn_2": ebufn_2, "clkbuf_4": clkbuf_4}
    for cell, maker in makers.items():
        for corner in CORNERS:
            path = HERE / cell / f"{corner}.json"
            path.parent.mkdir(exist_ok=True)
            path.write_text(json.dumps(maker(corner, CORNER_SCALE[corner]), indent=1) + "\n")
            print(f"make_cases: wrote {path.relative_to(HERE)}")


if __name__ == "__main__":
    main()
