#!/usr/bin/env python3
"""Bench line: band edges, overlaps, ph24 high time and loop gain of the line on transistors."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weave import line  # noqa: E402

line.main()
