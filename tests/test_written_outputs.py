"""OpenSTA and Yosys on the files Ixlo wrote."""

import pytest

from ixlo import cli
from ixlo.corners import CORNERS
from ixlo.paths import BUILD, ROOT
from ixlo.sta import read_check
from ixlo.synth import map_design

LIBRARIES = [ROOT / "lib" / f"ixlo_{name}.lib" for name in CORNERS] + [BUILD / "lib" / f"ixlo_{name}.lib" for name in CORNERS]


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: f"{path.parent.parent.name}/{path.parent.name}/{path.name}")
def test_opensta_reads_library(library, tmp_path):
    print(f"OpenSTA reads {library}")
    read_check([library], run_root=tmp_path)


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: f"{path.parent.parent.name}/{path.parent.name}/{path.name}")
def test_yosys_maps_chain(library, tmp_path):
    print(f"Yosys maps the chain with {library}")
    counts = map_design(library, run_root=tmp_path)
    assert counts.get("sky130_fd_sc_hd__inv_2", 0) > 0
    assert counts.get("sky130_fd_sc_hd__buf_8", 0) > 0


@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_reads_route_spef(corner, tmp_path, monkeypatch):
    print(f"OpenSTA reads the SPEF of every route at {corner}")
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    cli.main(["nets", "--corners", corner])
    folder = tmp_path / "nets" / corner
    read_check([ROOT / "lib" / f"ixlo_{corner}.lib"], spefs=[folder / "routes.spef"], verilog=folder / "routes.v",
               top="ixlo_routes", run_root=tmp_path)
