#!/usr/bin/env python3
"""Hand bench port_range: python3 benches/port_range.py FIT FOLDER"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weave import model, port  # noqa: E402


def main(fit, folder):
    start = time.process_time()
    params = model.Params.load(fit)
    table = port.band_table(params)
    lines = [f"# fit {fit}, corner {params.corner}"]
    for band in range(4):
        lines += [f"band{band}_fmin_mhz = {table['fmin'][band] / 1e6:.2f}",
                  f"band{band}_fmax_mhz = {table['fmax'][band] / 1e6:.2f}",
                  f"band{band}_span = {table['span'][band]:.3f}",
                  f"band{band}_gain_slow = {table['gain_slow'][band]:.3f}",
                  f"band{band}_gain_fast = {table['gain_fast'][band]:.3f}",
                  f"band{band}_exponent = {table['exponent'][band]:.3f}"]
    lines += [f"overlap_min_pct = {table['overlap_min']:.1f}"]
    lines += [f"{name} = {value:.4g}" for name, value in port.range_figures(params).items()]
    lines += [f"cpu_s = {time.process_time() - start:.2f}"]
    text = "\n".join(lines) + "\n"
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "figures.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError, TypeError, KeyError) as problem:
        print(f"port_range failed: {problem}", file=sys.stderr)
        sys.exit(1)
