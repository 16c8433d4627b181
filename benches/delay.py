#!/usr/bin/env python3
"""Delay bench command."""

import sys
from pathlib import Path

# Import the package of this tree, so that a patched copy runs its own code
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ixlo.benches import main  # noqa: E402

sys.exit(main("delay"))
