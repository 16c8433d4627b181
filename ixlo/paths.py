"""Project folders."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("IXLO_BUILD", ROOT / "build"))


def pdk_root():
    """The kit's root folder, from $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; Ixlo reads every kit fact from the kit")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise RuntimeError(f"PDK_ROOT={root} holds no sky130A folder")
    return path
