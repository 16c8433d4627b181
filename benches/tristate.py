#!/usr/bin/env python3
"""Tristate bench command."""

import sys
from pathlib import Path

# Import the package of this tree, so that a patched copy runs its own code
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ixlo.tristate_bench import main  # noqa: E402

sys.exit(main())
