#!/usr/bin/env python3
"""Benches model and loop, one script: python3 benches/loop.py model|loop"""

import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weave import spice  # noqa: E402

BENCHES = {"model": "weave.model_bench", "loop": "weave.loop_bench"}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(BENCHES)}")
    try:
        importlib.import_module(BENCHES[sys.argv[1]]).main()
    except (spice.SimulationError, ValueError) as problem:
        print(f"{sys.argv[1]} bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
