"""Closes dll_ctrl around the phase-domain model, one reference cycle at a time."""

import functools
import json
import os
from pathlib import Path

from cocotb.triggers import Timer

from weave import model

PRESET, TRACK, LOCKED = 0, 1, 2
STATE_NAMES = {PRESET: "PRESET", TRACK: "TRACK", LOCKED: "LOCKED"}

# set and reset taps of each mult_code
TAPS = {
    0: ((0, 12), (6, 18)),
    1: ((0, 6, 12, 18), (3, 9, 15, 21)),
    2: ((0, 4, 8, 12, 16, 20), (2, 6, 10, 14, 18, 22)),
    3: (tuple(range(0, 24, 2)), tuple(range(1, 24, 2))),
}
OUTPUTS = ("band", "preset", "pfd_hold", "hlock_en", "out_en", "set_en", "rst_en", "lock", "cal_fail", "state")
FLAGS = ("early", "late", "long_delay", "inper", "sat_lo", "sat_hi")


def enables(code):
    """set_en and rst_en words expected for a mult_code."""
    sets, resets = TAPS[code]
    return sum(1 << tap for tap in sets), sum(1 << tap for tap in resets)


# histories of the running case, written out when it fails or LOGIC_TRACE is set
traces = []


def record(**fields):
    with open(os.environ["LOGIC_RECORDS"], "a") as stream:
        stream.write(json.dumps(fields) + "\n")


def params(corner="tt"):
    return model.Params.load(os.environ["LOGIC_PARAMS" if corner == "tt" else f"LOGIC_{corner.upper()}_PARAMS"])


class Case:
    """Start, checks and end of one bench case in the record file."""

    def __init__(self, name):
        self.name = name
        self.failed = []
        record(kind="start", case=name)

    def check(self, name, passed, detail="", **figures):
        passed = bool(passed)
        record(kind="check", case=self.name, check=name, passed=passed, detail=str(detail), **figures)
        if not passed:
            self.failed.append(f"{name} ({detail})")
        return passed

    def known_miss(self, name, passed, detail=""):
        """A check listed in signoff/pending: it is recorded and reported, and does not end the case."""
        passed = bool(passed)
        record(kind="check", case=self.name, check=name, passed=passed, detail=str(detail), known_miss=True)
        return passed

    def end(self):
        record(kind="end", case=self.name)
        if self.failed or os.environ.get("LOGIC_TRACE"):
            trace = Path(os.environ["LOGIC_RECORDS"]).with_name(f"{self.name}.trace")
            trace.write_text("\n".join(json.dumps(codes) for history in traces for codes in history) + "\n")
        traces.clear()
        assert not self.failed, "; ".join(self.failed)


def case(function):
    """A cocotb test body that gets a Case named after it."""
    @functools.wraps(function)
    async def run(dut):
        current = Case(function.__name__)
        await function(dut, current)
        current.end()
    return run


class Bench:
    """The RTL and one model loop, stepped together.

    Each step raises ref_clk (unless the reference edge is missing), reads the
    codes, runs the model over the period with those codes, pulses ph0 once for
    every ph0 rise the model made, and leaves the flags for the next rise.
    """

    def __init__(self, dut, fref, seed=0, band=3, vctrl=None, fit=None, duty=0.5):
        # ref_clk must stay high past the ph0 pulses, which take up to an eighth of the period
        if not 0.25 < duty < 1:
            raise ValueError(f"reference duty {duty!r} out of 0.25 to 1")
        self.dut = dut
        self.duty = duty
        self.params = fit or params()
        self.loop = model.Loop(self.params, fref, band=band, vctrl=vctrl, seed=seed)
        self.cycles = 0
        self.history = []
        self.edge_missing = False
        self.forced = None
        self.ph0_stalled = False
        traces.append(self.history)

    # pins
    def read(self):
        return {name: int(getattr(self.dut, name).value) for name in OUTPUTS}

    def drive(self, **pins):
        for name, value in pins.items():
            getattr(self.dut, name).value = value

    def configure(self, mult_code=3, band_ovr_en=0, band_ovr=0):
        self.drive(mult_code=mult_code, band_ovr_en=band_ovr_en, band_ovr=band_ovr)

    async def reset(self, cycles=3, **config):
        """rst_n low for some reference cycles, released between edges."""
        self.drive(ref_clk=0, ph0=0, rst_n=0, **{name: 0 for name in FLAGS})
        self.configure(**config)
        await Timer(1, "ns")
        for _ in range(cycles):
            await self.step()
        self.drive(rst_n=1)
        self.cycles = 0
        self.history.clear()

    # one reference cycle
    async def step(self):
        period = round(self.loop.period * 1e12)
        if self.loop.reference is not None and not self.edge_missing:
            self.drive(ref_clk=1)
            self.cycles += 1
        self.edge_missing = False
        await Timer(period // 8, "ps")

        codes = self.read()
        flags = self.loop.cycle(codes["band"], codes["preset"], codes["pfd_hold"], codes["hlock_en"])
        if self.forced is not None:
            flags = model.Flags(**{**dict.fromkeys(FLAGS, False), **self.forced, "ph0_edges": flags.ph0_edges})
        if self.ph0_stalled:
            flags.ph0_edges = 0
        codes.update(cycle=self.cycles, vctrl=self.loop.vctrl, error=self.loop.error,
                     delay=self.loop.delay, period=self.loop.period,
                     **{name: int(getattr(flags, name)) for name in FLAGS + ("ph0_edges",)})
        self.history.append(codes)

        width = period // (8 * max(flags.ph0_edges, 1) * 2)
        for _ in range(flags.ph0_edges):
            self.drive(ph0=1)
            await Timer(width, "ps")
            self.drive(ph0=0)
            await Timer(width, "ps")
        self.drive(**{name: int(getattr(flags, name)) for name in FLAGS})

        high = round(period * self.duty)
        await Timer(high - period // 8 - 2 * width * flags.ph0_edges, "ps")
        self.drive(ref_clk=0)
        await Timer(period - high, "ps")

    async def run(self, cycles, until=None):
        """Step up to cycles times, stopping after a step whose codes satisfy until."""
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self.history[-1]):
                return True
        return until is None

    async def lock(self, limit=200):
        """Cycles from the release of reset to the first LOCKED, or None."""
        return await self.until(lambda codes: codes["state"] == LOCKED, limit)

    async def until(self, condition, limit):
        """Step until the codes satisfy condition; returns their cycle, or None after limit steps."""
        found = await self.run(limit, condition)
        return self.history[-1]["cycle"] if found else None

    def skip_edge(self):
        self.loop.skip_edge()
        self.edge_missing = True

    # summaries of the history
    def since(self, start):
        return self.history[start:]

    def bands(self, start=0):
        """Bands in the order visited, repeats dropped."""
        visited = []
        for codes in self.history[start:]:
            if not visited or visited[-1] != codes["band"]:
                visited.append(codes["band"])
        return visited

    def describe(self, codes):
        return (f"cycle {codes['cycle']}, {STATE_NAMES.get(codes['state'], codes['state'])}, band {codes['band']}, "
                f"vctrl {codes['vctrl']:.3f} V, D/T {codes['delay'] / codes['period']:.3f}, "
                f"error {codes['error'] * 1e12:.0f} ps")
