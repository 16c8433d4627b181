#!/usr/bin/env python3
"""Synthetic driver tables."""

# The tables come from made-up closed-form expressions in input slew s (ns) and load
# c (pF), with a square-root term so that they are not bilinear. They stand for no
# silicon and no kit table; they only have to be smooth and plausible.

import json
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
GENERATOR = "tests/cases/delay/make_cases.py (synthetic test data, not a characterisation)"
CELL = "buf_8"

INDEX_1 = [0.005, 0.021, 0.083, 0.31, 1.2, 5.0]
INDEX_2 = [0.0005, 0.0019, 0.0071, 0.027, 0.1, 0.37, 1.4, 5.0]

# Hot corner runs slower
SCALE = {"ss_n40C_1v60": 1.0, "ss_100C_1v60": 1.13}


def table(expression):
    return [[round(expression(s, c), 9) for c in INDEX_2] for s in INDEX_1]


def arc(scale):
    return {
        "related_pin": "A",
        "pin": "X",
        "timing_sense": "positive_unate",
        "timing_type": "combinational",
        "when": None,
        "index_1": INDEX_1,
        "index_2": INDEX_2,
        "cell_rise": table(lambda s, c: scale * (0.118 + 0.21 * s + 1.52 * c + 0.006 * math.sqrt(c) + 0.04 * s * c)),
        "cell_fall": table(lambda s, c: scale * (0.131 + 0.19 * s + 1.21 * c + 0.005 * math.sqrt(c) + 0.03 * s * c)),
        "rise_transition": table(lambda s, c: scale * (0.021 + 0.07 * s + 2.35 * c + 0.011 * math.sqrt(c))),
        "fall_transition": table(lambda s, c: scale * (0.018 + 0.05 * s + 1.83 * c + 0.009 * math.sqrt(c))),
        "rise_power": table(lambda s, c: 0.041 + 0.002 * s + 0.001 * c),
        "fall_power": table(lambda s, c: 0.037 + 0.002 * s + 0.001 * c),
    }


def document(corner):
    scale = SCALE[corner]
    return {
        "generator": GENERATOR,
        "cell": f"sky130_fd_sc_hd__{CELL}",
        "corner": corner,
        "netlist": "synthetic",
        "netlist_sha256": "0" * 64,
        "area": 15.0144,
        "pins": {
            "A": {"direction": "input", "capacitance": 0.0023, "rise_capacitance": 0.0024, "fall_capacitance": 0.0022},
            "X": {"direction": "output", "function": "A", "max_capacitance": 5.0},
        },
        "leakage": [{"when": "A", "value": round(3.1 * scale, 6)}, {"when": "!A", "value": round(2.7 * scale, 6)}],
        "arcs": [arc(scale)],
        "refinement": {"rounds": 0, "converged": True, "worst_midpoint_error": {}},
    }


def main():
    for corner in SCALE:
        path = HERE / "char" / CELL / f"{corner}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(document(corner), indent=1) + "\n")
        print(f"wrote {path.relative_to(HERE)}")


if __name__ == "__main__":
    main()
