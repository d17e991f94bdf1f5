#!/usr/bin/env python3
"""Bench mismatch: duty and spacing of the x12 output from the line and combiner on transistors, no trim."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weave import mismatch  # noqa: E402

mismatch.main()
