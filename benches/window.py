#!/usr/bin/env python3
"""Bench window: python3 benches/window.py"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weave import spice, window  # noqa: E402

if __name__ == "__main__":
    try:
        window.main()
    except (spice.SimulationError, ValueError) as problem:
        print(f"window bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
