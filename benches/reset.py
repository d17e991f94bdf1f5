#!/usr/bin/env python3
"""Bench reset: dll_ctrl's outputs after rst_n from unknown and from fixed inputs, in Icarus."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weave import logicsim  # noqa: E402

if __name__ == "__main__":
    logicsim.reset_main()
