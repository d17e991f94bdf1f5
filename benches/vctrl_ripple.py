#!/usr/bin/env python3
"""Bench vctrl_ripple: vctrl ripple of the held loop at lock, and PRESET settling."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weave import pump, spice  # noqa: E402

if __name__ == "__main__":
    try:
        pump.main()
    except (spice.SimulationError, ValueError) as problem:
        print(f"vctrl_ripple bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
