"""Deck pieces shared by the Python benches: includes, supply, reference driver and bias start."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TAPS = " ".join(f"ph{k}" for k in range(25))

# thresholds and ladder taps as fractions of vdd
V_LO = 0.333
V_HI = 0.625
V_PRE = 0.583


def head(title, header, netlist, vdd, core=False):
    """Title line, the signoff model header and cell netlist, and the supply."""
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    if core:
        lines.append(f'.include "{ROOT}/cells/dll_core.spice"')
    lines.append(f"vsupply vdd 0 {vdd}")
    return "\n".join(lines)


def band_bits(band):
    """Nodes for band0 and band1."""
    if band not in (0, 1, 2, 3):
        raise ValueError(f"band must be 0 to 3, got {band!r}")
    return ["vdd" if band >> bit & 1 else "0" for bit in (0, 1)]


def reference_source(edges, period, vdd, rise=250e-12, node="ref_in", name="vref"):
    """PWL reference through 1 kOhm, rising at each time in edges and falling half a period later."""
    points = [(0.0, 0.0)]
    for time in edges:
        for at, level in ((time, 0), (time + rise, vdd), (time + period / 2, vdd), (time + period / 2 + rise, 0)):
            points.append((at, level))
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError("reference edges overlap")
    text = " ".join(f"{at:.6e} {level:g}" for at, level in points)
    return f"{name} {node}_src 0 pwl({text})\nr{name} {node}_src {node} 1k"


def bias_guess(prefix, vdd=1.2):
    """Start the line's bias near its operating point.

    At slow process and -40 C the operating point still failed now and then from this
    guess, so gmin stepping is taken at once (noopiter) and every node gets 1 TOhm to
    ground (rshunt), which moves no current that the benches read.
    """
    shares = {"vbn": 0.35, "vbx": 0.35, "vbp": 0.51, "gv": 0.58, "gf": 0.51, "gs": 0.53, "vs": 0.273, "vf": 0.455}
    guess = " ".join(f"v({prefix}.{node})={share * vdd:.3f}" for node, share in shares.items())
    return f".nodeset {guess}\n.option noopiter rshunt=1e12"


def control(*commands):
    """A control section that runs one thread."""
    return "\n".join([".control", "set num_threads=1", *commands, ".endc", ".end"]) + "\n"
