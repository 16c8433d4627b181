#!/usr/bin/env python3
"""Timed path bench command."""

import sys
from pathlib import Path

# Let the script run from a checkout that is not installed
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ixlo.paths_bench import main  # noqa: E402

sys.exit(main())
