#!/usr/bin/env python3
"""Hand bench sampler_window: python3 benches/sampler_window.py CORNER FOLDER"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weave import sampler_window, spice  # noqa: E402

if __name__ == "__main__":
    try:
        sampler_window.main()
    except (spice.SimulationError, ValueError) as problem:
        print(f"sampler_window bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
