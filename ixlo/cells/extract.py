"""Driver extraction."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from ixlo.paths import BUILD, pdk_root

LIBRARY = "sky130_fd_sc_hd"
DRIVERS = ("buf_8", "clkbuf_4", "inv_2", "nand3_1", "mux2i_2", "ebufn_2")
STYLE = "ngspice(hrhc)"
SCRIPT = Path(__file__).with_name("extract.tcl")


class ExtractionError(RuntimeError):
    pass


def full_name(cell):
    return cell if cell.startswith(f"{LIBRARY}__") else f"{LIBRARY}__{cell}"


def short_name(cell):
    return cell.removeprefix(f"{LIBRARY}__")


def extract_folder(style=STYLE):
    return BUILD / "extract" if style == STYLE else BUILD / "extract" / re.sub(r"\W", "", style)


def netlist_path(cell, style=STYLE):
    """The extracted netlist of a driver; a missing file is an error."""
    path = extract_folder(style) / f"{full_name(cell)}.spice"
    if not path.is_file():
        raise ExtractionError(f"{path} is missing; run `python3 -m ixlo.cells.extract {short_name(cell)}` first")
    return path


def check_netlist(path, cell):
    """Raise unless the netlist holds the cell's subcircuit with devices and its supply ports."""
    text = path.read_text()
    header = re.search(rf"^\.subckt\s+{re.escape(full_name(cell))}\s+(.*)$", text, re.M)
    if not header:
        raise ExtractionError(f"{path}: no .subckt line for {full_name(cell)}")
    ports = header[1].split()
    missing = {"VPWR", "VGND", "VPB", "VNB"} - set(ports)
    if missing:
        raise ExtractionError(f"{path}: .subckt {full_name(cell)} lacks ports {sorted(missing)}")
    if not re.search(r"^X\S*\s.*sky130_fd_pr__[np]fet_01v8", text, re.M):
        raise ExtractionError(f"{path}: no transistor in the extracted netlist")
    if not re.search(r"^R\S*\s", text, re.M):
        raise ExtractionError(f"{path}: no resistor; extresist did not run")
    return ports


def canonical_capacitors(path):
    """Sort the coupling capacitor cards, whose order and node order Magic varies from run to run."""
    lines = path.read_text().splitlines()
    cards = [line for line in lines if re.match(r"^C\d+\s", line)]
    if not cards:
        return
    first = lines.index(cards[0])
    others = [line for line in lines if line not in set(cards)]
    shaped = []
    for card in cards:
        words = card.split()
        if len(words) != 4:
            raise ExtractionError(f"{path}: capacitor card not understood: {card}")
        shaped.append((*sorted(words[1:3]), words[3]))
    shaped.sort()
    renamed = [f"C{k} {a} {b} {value}" for k, (a, b, value) in enumerate(shaped)]
    path.write_text("\n".join(others[:first] + renamed + others[first:]) + "\n")


def extract(cells=DRIVERS, style=STYLE):
    """Extract each driver from the kit's GDS with Magic; returns the netlist paths."""
    folder = extract_folder(style)
    folder.mkdir(parents=True, exist_ok=True)
    rcfile = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    paths = []
    for cell in cells:
        print(f"extract: {full_name(cell)} ({style})", flush=True)
        env = dict(os.environ, IXLO_CELL=full_name(cell), IXLO_OUT=str(folder), IXLO_STYLE=style)
        log = folder / f"{full_name(cell)}.magic.log"
        with open(log, "w") as handle:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                                  stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env, cwd=folder)
        path = folder / f"{full_name(cell)}.spice"
        if done.returncode != 0 or not path.is_file():
            raise ExtractionError(f"Magic failed on {full_name(cell)} (exit {done.returncode}); see {log}")
        canonical_capacitors(path)
        check_netlist(path, cell)
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the drivers from the kit's GDS with Magic.")
    parser.add_argument("cells", nargs="*", default=list(DRIVERS))
    parser.add_argument("--style", default=STYLE)
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if short_name(cell) not in DRIVERS]
    if unknown:
        parser.error(f"not a driver of Ixlo: {', '.join(unknown)}")
    for path in extract(args.cells, args.style):
        print(f"extract: wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
