"""Analysed ladders and the drawn-route comparison."""

import subprocess
import sys

import pytest

from ixlo.corners import CORNERS
from ixlo.nets import analysed
from ixlo.nets.ladder import build_ladder
from ixlo.nets.routes import load_routes
from ixlo.paths import ROOT

# Modules of the nets package that each one may not load, directly or through another
SEPARATE = {
    "ixlo.nets.drawn": ("ixlo.nets.ladder", "ixlo.nets.split", "ixlo.nets.analysed"),
    "ixlo.nets.ladder": ("ixlo.nets.drawn", "ixlo.nets.split", "ixlo.nets.analysed"),
    "ixlo.nets.split": ("ixlo.nets.drawn", "ixlo.nets.analysed"),
}


@pytest.mark.parametrize("module", sorted(SEPARATE))
def test_nets_modules_load_without_each_other(module):
    print(f"{module} alone in a fresh interpreter must not load {', '.join(SEPARATE[module])}")
    probe = f"import sys, {module}; print(' '.join(name for name in {SEPARATE[module]!r} if name in sys.modules))"
    run = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, check=True)
    assert run.stdout.strip() == ""


def test_tech_file_route_takes_the_tech_file_ladder():
    route = next(route for route in load_routes("nets/default.toml") if route.set == "resistive")
    for corner in CORNERS.values():
        print(f"{route.name} at {corner.name}: the analysed ladder is the tech-file ladder")
        assert analysed.route_ladder(route, corner) == build_ladder(route, corner)


def test_comparison_refuses_an_unknown_route(capsys):
    assert analysed.main(["--route", "nokit_route"]) == 1
    message = capsys.readouterr().err.strip()
    print(f"refused: {message}")
    assert message.startswith("drawn: error:") and "no drawn route nokit_route" in message
