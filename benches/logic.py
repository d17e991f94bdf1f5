#!/usr/bin/env python3
"""Bench logic: dll_ctrl closed around the phase-domain model in cocotb and Icarus."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weave import logicsim  # noqa: E402

if __name__ == "__main__":
    logicsim.main()
