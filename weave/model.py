"""Phase-domain model of the DLL, stepped one reference cycle at a time."""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy
from scipy.optimize import brentq

from weave import predict

STAGES = 24
TABLE_STEP = 1e-3  # V between the points of the lookup tables
TAPS = (6, 8, 12, 16, 23, 24)


@dataclass
class Params:
    """Blocks of one corner, as measured by the block decks and fitted here."""

    corner: str
    vdd: float
    line_vctrl: list  # V, ascending
    delay: list  # [band][point], ph0 to ph24 (s)
    pump_vctrl: list  # V, ascending
    i_up: list  # [band][point], A into vctrl
    i_dn: list  # [band][point], A out of vctrl
    i_fwin: list  # [band][point], A into vctrl while fwin is high
    leakage: list  # [band][point], A into vctrl with the pump idle
    reset_width: float  # s
    cap_vctrl: list  # V, ascending
    loop_cap: list  # F at each cap_vctrl point
    v_lo: float
    v_hi: float
    vpre: float
    vclamp: float
    vclamph: float  # V, the high clamp's threshold, over which vctrl never rises
    preset_tau: float  # s, vctrl toward vpre while preset is high; None where not measured
    sampler_delay: list  # s, line delay D at each sampler measurement, rising
    early: list  # s, ph24 - ph0 below which early is set, at each sampler_delay
    late: list  # s, ph24 - ph0 above which late is set, at each sampler_delay
    bias_lag: float  # s, first-order lag of the line's bias behind vctrl
    gain_band: int  # band and vctrl of the PFD and pump deck
    gain_vctrl: float
    gain_period: float  # s, its reference period
    gain_late: float  # V/s, vctrl moved per second of late error
    gain_early: float  # V/s, the same for an early error
    balance: float  # s, error at which up and down charges cancel
    edge_jitter: float = 0.0  # s rms, random part of one edge's trip down the line
    bias_tail: list = field(default_factory=list)  # [from, to, share] after a vctrl change, beyond the lag
    spacing_gain: float = 0.0  # s that an edge gains per s by which its launch comes late on the one before
    noise: dict = field(default_factory=dict)

    def __post_init__(self):
        self.check()
        self._tables = None
        self._pfd = None

    def bands(self):
        """Bands whose line and pump were measured."""
        return [band for band in range(4) if self.delay[band] is not None]

    def check(self):
        bands = len(self.delay)
        if bands != 4:
            raise ValueError(f"{self.corner}: 4 bands of line delay needed, got {bands}")
        measured = self.bands()
        if not measured:
            raise ValueError(f"{self.corner}: no band of line delay")
        for name in ("line_vctrl", "pump_vctrl"):
            grid = numpy.asarray(getattr(self, name), dtype=float)
            if grid.ndim != 1 or len(grid) < 2 or not numpy.all(numpy.diff(grid) > 0):
                raise ValueError(f"{self.corner}: {name} must rise and hold two points or more")
        for name, grid, positive in (("delay", self.line_vctrl, True), ("i_up", self.pump_vctrl, True),
                                     ("i_dn", self.pump_vctrl, True), ("i_fwin", self.pump_vctrl, True),
                                     ("leakage", self.pump_vctrl, False)):
            rows = getattr(self, name)
            if len(rows) != 4 or [band for band in range(4) if rows[band] is not None] != measured:
                raise ValueError(f"{self.corner}: {name} must hold bands {measured} and no other")
            table = numpy.asarray([rows[band] for band in measured], dtype=float)
            if table.shape != (len(measured), len(grid)):
                raise ValueError(f"{self.corner}: {name} must be bands of {len(grid)} points, got {table.shape}")
            if not numpy.all(numpy.isfinite(table)) or (positive and not numpy.all(table > 0)):
                raise ValueError(f"{self.corner}: {name} holds a value that is not finite{' and positive' * positive}")
        for band in measured:
            if not numpy.all(numpy.diff(self.delay[band]) < 0):
                raise ValueError(f"{self.corner}: band {band} delay does not fall as vctrl rises")
        grid = numpy.asarray(self.cap_vctrl, dtype=float)
        if grid.ndim != 1 or len(grid) < 2 or not numpy.all(numpy.diff(grid) > 0):
            raise ValueError(f"{self.corner}: cap_vctrl must rise and hold two points or more")
        table = numpy.asarray(self.loop_cap, dtype=float)
        if table.shape != grid.shape:
            raise ValueError(f"{self.corner}: loop_cap must hold one value per cap_vctrl point, got {table.shape}")
        if not numpy.all(numpy.isfinite(table) & (table > 0)):
            raise ValueError(f"{self.corner}: loop_cap holds a value that is not finite and positive")
        scalars = ("vdd", "reset_width", "v_lo", "v_hi", "vpre", "vclamp", "vclamph", "gain_vctrl", "gain_period",
                   "gain_late", "gain_early")
        optional = ("preset_tau",) if self.preset_tau is None else ()
        for name in scalars + ("preset_tau", "edge_jitter", "bias_lag", "balance"):
            value = getattr(self, name)
            if name in optional:
                continue
            if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ValueError(f"{self.corner}: {name} is not a finite number: {value!r}")
        for name in scalars + ("preset_tau",):
            if name not in optional and getattr(self, name) <= 0:
                raise ValueError(f"{self.corner}: {name} must be positive")
        if self.bias_lag < 0:
            raise ValueError(f"{self.corner}: bias_lag must not be negative")
        check_tail(self.bias_tail, self.corner)
        if isinstance(self.spacing_gain, bool) or not (isinstance(self.spacing_gain, (int, float))
                                                         and abs(self.spacing_gain) < 1):
            raise ValueError(f"{self.corner}: spacing_gain must be a number between -1 and 1")
        if not self.vclamp < self.v_lo < self.vpre < self.v_hi < self.vclamph < self.vdd:
            raise ValueError(f"{self.corner}: levels out of order (vclamp < v_lo < vpre < v_hi < vclamph < vdd)")
        self._check_sampler()
        if self.gain_band not in measured or isinstance(self.gain_band, bool):
            raise ValueError(f"{self.corner}: the PFD and pump deck's band {self.gain_band!r} was not measured")
        if not abs(self.balance) < self.gain_period / 4:
            raise ValueError(f"{self.corner}: pump balance {self.balance!r} s is not a phase error")

    def _check_sampler(self):
        rows = {}
        for name in ("sampler_delay", "early", "late"):
            values = getattr(self, name)
            if not isinstance(values, (list, tuple)) or any(isinstance(value, bool) for value in values):
                raise ValueError(f"{self.corner}: {name} must be a list of numbers, got {values!r}")
            rows[name] = numpy.asarray(values, dtype=float)
            if rows[name].ndim != 1 or not numpy.all(numpy.isfinite(rows[name])):
                raise ValueError(f"{self.corner}: {name} holds a value that is not a finite number")
        delays = rows["sampler_delay"]
        if delays.size < 2 or rows["early"].shape != delays.shape or rows["late"].shape != delays.shape:
            raise ValueError(f"{self.corner}: the sampler needs two or more delays with one early and one late "
                             "threshold each")
        if not (delays[0] > 0 and numpy.all(numpy.diff(delays) > 0)):
            raise ValueError(f"{self.corner}: sampler_delay must be positive and rise")
        self._sampler = {name: numpy.polyfit(delays, rows[name], 1) for name in ("early", "late")}
        # the fit holds over every delay the line gives, so both ends of that range are checked too
        line = [value for band in self.bands() for value in self.delay[band]]
        for delay in (min(line), max(line), *delays):
            if not self.threshold("early", delay) < self.threshold("late", delay):
                raise ValueError(f"{self.corner}: sampler early threshold must lie below the late one "
                                 f"at D = {delay * 1e9:.2f} ns")

    def threshold(self, name, delay):
        """The sampler's early or late threshold (s) at line delay `delay`, on the straight line
        through the measured points."""
        slope, intercept = self._sampler[name]
        return float(intercept + slope * delay)

    # files
    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        data.pop("comment", None)
        return cls(**data)

    def save(self, path, comment=""):
        data = {"comment": comment} if comment else {}
        data.update({key: value for key, value in asdict(self).items() if not key.startswith("_")})
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    # fitted blocks
    def _build(self):
        grid = _grid(self.vdd)
        pump = numpy.asarray(self.pump_vctrl)
        tables = {"log_delay": [], "k_dl": [], "i_up": [], "i_dn": [], "i_fwin": [], "leakage": []}
        for band in range(4):
            if self.delay[band] is None:
                for name in tables:
                    tables[name].append(None)
                continue
            log_delay, k_dl = _line_tables(self.line_vctrl, self.delay[band], grid)
            tables["log_delay"].append(log_delay)
            tables["k_dl"].append(k_dl)
            for name in ("i_up", "i_dn", "i_fwin", "leakage"):
                tables[name].append(numpy.interp(grid, pump, getattr(self, name)[band]).tolist())
        tables["loop_cap"] = numpy.interp(grid, self.cap_vctrl, self.loop_cap).tolist()
        self._tables = tables

    def _lookup(self, name, band, vctrl):
        if self._tables is None:
            self._build()
        table = self._tables[name] if band is None else self._tables[name][band]
        if table is None:
            raise ValueError(f"{self.corner}: band {band} was not measured")
        return _interpolate(table, vctrl, self.vdd)

    def pfd(self):
        """(up scale, down scale, up overlap): the PFD and pump as the deck measured them.

        The DC currents are scaled so that the model moves vctrl exactly as the deck did for a late and an
        early error, and the up pulse after the later edge is given its own width so that up and down cancel
        at the deck's balance error. Both carry over to every band and vctrl as ratios.
        """
        if self._pfd is None:
            self._pfd = pfd_scales(self.gain_late, self.gain_early, self.balance, self.reset_width,
                                   self.gain_period, self.capacitance(self.gain_vctrl),
                                   *self.pump_dc(self.gain_band, self.gain_vctrl))
        return self._pfd

    def line_delay(self, band, vctrl):
        """D, ph0 to ph24 (s)."""
        return math.exp(self._lookup("log_delay", band, vctrl))

    def k_dl(self, band, vctrl):
        """-dD/dvctrl (s/V)."""
        return self._lookup("k_dl", band, vctrl)

    def pump_dc(self, band, vctrl):
        """Up, down and leakage currents from the DC sweeps (A)."""
        return tuple(self._lookup(name, band, vctrl) for name in ("i_up", "i_dn", "leakage"))

    def pump(self, band, vctrl):
        """Up and down currents as the PFD drives them, fwin and leakage currents (A)."""
        up_scale, down_scale, _ = self.pfd()
        return (up_scale * self._lookup("i_up", band, vctrl), down_scale * self._lookup("i_dn", band, vctrl),
                self._lookup("i_fwin", band, vctrl), self._lookup("leakage", band, vctrl))

    def capacitance(self, vctrl):
        """Small-signal loop capacitance at vctrl (F); held at the end values outside the measured points."""
        return self._lookup("loop_cap", None, vctrl)

    def loop_gain(self, band, vctrl):
        """a = I_cp * K_DL / C, with I_cp the mean of up and down as the PFD drives them and C at the same vctrl."""
        up, down, _, _ = self.pump(band, vctrl)
        return predict.loop_gain((up + down) / 2, self.k_dl(band, vctrl), self.capacitance(vctrl))

    def vctrl_for(self, band, delay):
        """vctrl that gives a line delay, by bisection over 0 to vdd; clipped at the ends."""
        low, high = 0.0, self.vdd
        if delay >= self.line_delay(band, low):
            return low
        if delay <= self.line_delay(band, high):
            return high
        for _ in range(50):
            middle = (low + high) / 2
            if self.line_delay(band, middle) > delay:
                low = middle
            else:
                high = middle
        return (low + high) / 2


class LineFit:
    """Line delay against vctrl in every band, fitted exactly as Params fits it, from the line decks alone."""

    def __init__(self, vdd, line_vctrl, delay):
        self.vdd = vdd
        self._log_delay = [_line_tables(line_vctrl, points, _grid(vdd))[0] for points in delay]

    def line_delay(self, band, vctrl):
        """D, ph0 to ph24 (s)."""
        return math.exp(_interpolate(self._log_delay[band], vctrl, self.vdd))

    vctrl_for = Params.vctrl_for


def pfd_scales(gain_late, gain_early, balance, reset_width, period, capacitance, up, down, leakage):
    """Up and down current scales and the up overlap (s) that reproduce a PFD and pump deck.

    A late error e moves vctrl by gain_late * e plus the offset of a zero error, an early one by
    gain_early * e plus the same offset, and the offset is what puts the balance at `balance`.
    In the model a comparison moves C * dv = s_up * up * (e + w_up) - s_down * down * w + leakage * T
    for e >= 0, where w is the reset width.
    """
    for name, value in (("gain_late", gain_late), ("gain_early", gain_early), ("reset_width", reset_width),
                        ("period", period), ("capacitance", capacitance), ("up", up), ("down", down)):
        if isinstance(value, bool) or not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value!r}")
    if not (math.isfinite(balance) and math.isfinite(leakage)):
        raise ValueError("balance and leakage must be finite")
    up_scale = gain_late * capacitance / up
    down_scale = gain_early * capacitance / down
    offset = -capacitance * (gain_late if balance >= 0 else gain_early) * balance
    overlap = (offset + down_scale * down * reset_width - leakage * period) / (up_scale * up)
    if not overlap > 0:
        raise ValueError(f"a balance of {balance * 1e12:.1f} ps needs an up pulse of {overlap * 1e12:.1f} ps")
    return up_scale, down_scale, overlap


# lookup tables
def _grid(vdd):
    return numpy.arange(0.0, vdd + TABLE_STEP / 2, TABLE_STEP)


def _line_tables(line_vctrl, delay, grid):
    """log D and K_DL of one band on grid.

    log D is interpolated linearly between the measured points and extended along the end segments.
    """
    line = numpy.asarray(line_vctrl)
    log_points = numpy.log(delay)
    slopes = numpy.diff(log_points) / numpy.diff(line)
    segment = numpy.clip(numpy.searchsorted(line, grid, side="right") - 1, 0, len(slopes) - 1)
    log_delay = log_points[segment] + slopes[segment] * (grid - line[segment])
    return log_delay.tolist(), (-slopes[segment] * numpy.exp(log_delay)).tolist()


def _interpolate(table, vctrl, vdd):
    position = min(max(vctrl, 0.0), vdd) / TABLE_STEP
    index = min(int(position), len(table) - 2)
    part = position - index
    return table[index] + part * (table[index + 1] - table[index])


@dataclass
class Flags:
    early: bool
    late: bool
    long_delay: bool
    inper: bool
    sat_lo: bool
    sat_hi: bool
    ph0_edges: int


class Edge:
    """One reference edge travelling down the line."""

    __slots__ = ("position", "high", "next_tap")

    def __init__(self, position, high):
        self.position = position
        self.high = high
        self.next_tap = next(tap for tap in TAPS if tap > position)


class Loop:
    """The analog loop: line, PFD, pump, clamps, preset, detector, sampler and comparators.

    Each call to cycle() runs from one reference edge to the next. Within a cycle the
    line moves every edge in flight at the rate set by its bias at that moment, and the
    bias follows vctrl with the measured lag, so an edge that is already part-way down
    sees only the rest of a vctrl change, and only as far as the bias has followed it.
    The bias tail adds its share of each cycle's vctrl change at the ages it was measured.
    """

    def __init__(self, params, fref, band=3, vctrl=None, seed=0):
        self.params = params
        self.period = 1 / fref
        self.reference = self.period
        self.band = band
        self.vctrl = params.vpre if vctrl is None else float(vctrl)
        self.bias = self.vctrl
        self.changes = []  # [time, vctrl change, weight] of each cycle while the tail still holds it
        self.random = numpy.random.default_rng(seed)
        self.offset_lo = 0.0
        self.offset_hi = 0.0

        self.now = 0.0
        self.shift = 0.0
        self.stretch = 0.0
        self.skip = False
        self.edges = []
        self._rises = []
        self._latch = []
        self.last_ph0 = None
        self.error = 0.0

        # PFD
        self.up = False
        self.down = False
        self.enabled = False
        self.resetting_until = None
        self.up_until = None
        self.down_until = None
        self.hold = True

        # detector and sampler registers
        self.window_long = False
        self.window_per = False
        self.window_force = False
        self.hit8 = True
        self.hit23 = True
        self.long = False
        self.inper = False
        self.early = False
        self.late = False
        self.sat_lo = False
        self.sat_hi = False
        self.pending = []
        self.hold_input = True
        self.hlock_en = False
        self.preset = False

        self._fill_line()

    @property
    def delay(self):
        """D that the line's bias gives now (s)."""
        return self.params.line_delay(self.band, self.bias)

    # reference control
    def set_reference(self, period):
        """New reference period (s); None stops the reference."""
        if period is not None and not period > 0:
            raise ValueError(f"reference period must be positive, got {period!r}")
        self.reference = period
        if period is not None:
            self.period = period

    def skip_edge(self):
        self.skip = True

    def phase_step(self, seconds):
        """Delay every later reference edge by seconds (negative: earlier)."""
        if not abs(seconds) < self.period:
            raise ValueError("a phase step must be shorter than a period")
        self.shift += seconds

    def release(self, first="fb"):
        """Free the PFD now, paired as if ph24 ("fb") or ph0 ("ref") had just set its flop."""
        if first not in ("fb", "ref"):
            raise ValueError(f"first must be 'fb' or 'ref', got {first!r}")
        self.hold_input = self.hold = False
        self.enabled = True
        self.up, self.down = first == "ref", first == "fb"

    def offsets(self, lo=0.0, hi=0.0):
        """Comparator threshold offsets (V)."""
        self.offset_lo = lo
        self.offset_hi = hi

    # line
    def _fill_line(self):
        """Edges of earlier reference cycles still in flight, as if vctrl had been steady."""
        delay = self.delay
        back = 1
        while STAGES * back * self.period / delay < STAGES:
            self.edges.insert(0, Edge(STAGES * back * self.period / delay, self.period / 2))
            back += 1
        self._rises = [(delay % self.period - self.period, self.period / 2)]

        # the sampler's latch: set by each ph12 rise and cleared by each ph24 rise
        past = []
        for back in range(1, math.ceil(2 * delay / self.period) + 2):
            launch = -back * self.period
            past += [(launch + delay / 2, True), (launch + delay, False)]
        self._latch = sorted(event for event in past if event[0] < 0)[-4:]

    def _latch_at(self, time):
        before = [state for at, state in self._latch if at <= time]
        return before[-1] if before else False

    # one reference cycle
    def cycle(self, band=None, preset=False, pfd_hold=False, hlock_en=True):
        p = self.params
        if band is not None:
            self.band = band
        self.hold_input = bool(pfd_hold)
        self.hlock_en = bool(hlock_en)
        self.preset = bool(preset)

        start = self.now
        running = self.reference is not None
        ph0_edges = 0
        if running and not self.skip:
            # comparators decide at the ref_clk rise
            self.sat_lo = self.vctrl < p.v_lo + self.offset_lo
            self.sat_hi = self.vctrl > p.v_hi + self.offset_hi
            self._update_hold(start)
            self._ph0(start, self.stretch)
            ph0_edges = 1
        else:
            self._update_hold(start)
        self.skip = False

        end = start + self.period + self.shift
        self.stretch, self.shift = self.shift, 0.0
        if p.bias_tail:
            reach = max(row[1] for row in p.bias_tail)
            self.changes = [change for change in self.changes if start - change[0] < reach] + [[start, 0.0, 0.0]]
        self._run(start, end)
        self.now = end
        return Flags(self.early, self.late, self.long, self.inper, self.sat_lo, self.sat_hi, ph0_edges)

    def _update_hold(self, time):
        hold = self.hold_input or self.long
        if hold:
            self.up = self.down = False
            self.enabled = False
            self.resetting_until = self.up_until = self.down_until = None
        self.hold = hold

    def _run(self, start, end):
        p = self.params
        time = start
        step_limit = self.period / 64
        lag = p.bias_lag
        while time < end:
            vctrl = self.vctrl
            offset = self._tail_offset(time)
            rate = STAGES / p.line_delay(self.band, self.bias + offset)

            # next event: a tap, a pending sample, the PFD reset or the cycle end
            stop = end
            moving = None
            for edge in self.edges:
                at = time + (edge.next_tap - edge.position) / rate
                if at < stop:
                    stop, moving = at, edge
            for at, _ in self.pending:
                if at < stop:
                    stop, moving = at, None
            for until in (self.up_until, self.down_until, self.resetting_until):
                if until is not None and until < stop:
                    stop, moving = until, None
            bound = self._tail_bound(time, stop)
            if bound is not None:
                stop, moving = bound, None

            fwin = self.hlock_en and self.window_force and not self.hit8
            pumping = self.up or self.down or fwin or self.preset
            following = lag > 0 and abs(vctrl - self.bias) > 1e-6
            limit = step_limit if pumping else 4 * step_limit if following else None
            if limit is not None and stop - time > limit:
                stop, moving = time + limit, None

            # charge, bias and line progress over the step
            span = stop - time
            up, down, forced, leak = p.pump(self.band, vctrl)
            current = leak + (up if self.up else 0.0) - (down if self.down else 0.0) + (forced if fwin else 0.0)
            vctrl += current * span / p.capacitance(vctrl)
            if self.preset:
                if p.preset_tau is None:
                    raise ValueError(f"{p.corner}: preset asked of a fit without preset_tau")
                vctrl = p.vpre + (vctrl - p.vpre) * math.exp(-span / p.preset_tau)
            vctrl = min(max(vctrl, p.vclamp), p.vclamph)
            mean_bias, self.bias = follow(self.bias, self.vctrl, vctrl, span, lag)
            if self.changes and vctrl != self.vctrl:
                self._record(time + span / 2, vctrl - self.vctrl)
            self.vctrl = vctrl
            if lag > 0:
                rate = STAGES / p.line_delay(self.band, mean_bias + offset)
            for edge in self.edges:
                edge.position += rate * span
            time = stop

            # events at the new time
            if moving is not None:
                moving.position = moving.next_tap
                self._tap(moving, time)
            if self.up_until is not None and time >= self.up_until:
                self.up, self.up_until = False, None
            if self.down_until is not None and time >= self.down_until:
                self.down, self.down_until = False, None
            if self.resetting_until is not None and time >= self.resetting_until:
                self.up = self.down = False
                self.resetting_until = None
            due = [item for item in self.pending if item[0] <= time]
            if due:
                self.pending = [item for item in self.pending if item[0] > time]
                for at, name in due:
                    self._sample(name, at)

    def _record(self, time, change):
        """Add a vctrl change to this cycle's, timed at the mean of its parts weighted by their size.

        An early error's pump pulse starts before the delayed reference edge, so the cycle start
        would date that change a whole period late.
        """
        entry = self.changes[-1]
        weight = abs(change)
        entry[0] = (entry[0] * entry[2] + time * weight) / (entry[2] + weight)
        entry[1] += change
        entry[2] += weight

    def _tail_offset(self, time):
        tail = self.params.bias_tail
        return sum(tail_share(tail, time - at) * change for at, change, _ in self.changes) if tail else 0.0

    def _tail_bound(self, time, stop):
        """First time between time and stop at which the tail's share of a past change steps, or None.

        The open cycle's change moves its time a little at every step while the pump or preset
        acts, so a bound closer than a 256th of a period is left to the next step, or the steps
        would shrink without end.
        """
        near = time + self.period / 256
        found = [at + age for at, _, _ in self.changes for row in self.params.bias_tail for age in row[:2]
                 if near < at + age < stop]
        return min(found) if found else None

    # taps
    def _ph0(self, time, gap=0.0):
        """ph0 rises and launches an edge; gap is how much later than a period after the last launch it comes.

        An edge launched after a longer gap runs faster through the first half of the line, and the
        edge after it is on time again, so the model starts that edge further down by spacing_gain * gap.
        """
        p = self.params
        jitter = self.random.normal(0.0, p.edge_jitter) * STAGES / self.delay if p.edge_jitter else 0.0
        ahead = p.spacing_gain * gap * STAGES / self.delay
        self.edges.append(Edge(ahead - jitter, self.period / 2))
        self.last_ph0 = time

        # registers clocked by ph0, then the windows it opens and closes
        self.long = not self.hit8
        self.inper = self.hit23
        self.window_long = True
        self.window_per = False
        self.window_force = True
        delay = self.delay
        for name in ("early", "late"):
            threshold = self.params.threshold(name, delay)
            if threshold <= 0:
                self._sample(name, time + threshold)
            else:
                self.pending.append((time + threshold, name))

        # nearest ph24 comes before this ph0
        if self._rises and time - self._rises[-1][0] < self.period / 2:
            self.error = self._rises[-1][0] - time

        self._update_hold(time)
        if self.enabled and self.resetting_until is None:
            self.up = True
            self._both(time)

    def _tap(self, edge, time):
        if edge.next_tap == 24:
            self.edges.remove(edge)
            self._rises.append((time, edge.high))
            del self._rises[:-4]
            self._latch = self._latch[-3:] + [(time, False)]
            if self.last_ph0 is not None and time - self.last_ph0 <= self.period / 2:
                self.error = time - self.last_ph0
            if self.enabled and self.resetting_until is None:
                self.down = True
                self._both(time)
            return
        tap = edge.next_tap
        edge.next_tap = next(later for later in TAPS if later > tap)
        if tap == 6:
            self.window_force = False
        elif tap == 12:
            self._latch = self._latch[-3:] + [(time, True)]
        elif tap == 8:
            self.hit8 = self.window_long
            self.window_per = True
            if not self.hold:
                self.enabled = True
        elif tap == 16:
            self.window_long = False
        elif tap == 23:
            self.hit23 = self.window_per

    def _both(self, time):
        if self.up and self.down:
            overlap, width = self.params.pfd()[2], self.params.reset_width
            self.up_until, self.down_until = time + overlap, time + width
            self.resetting_until = time + max(overlap, width)

    def _sample(self, name, time):
        """The sampler's flops at ph0 - delta (early: the latch was cleared) and ph0 + delta (late: still set)."""
        latch = self._latch_at(time)
        if name == "early":
            self.early = not latch
        else:
            self.late = latch


def check_tail(tail, name="tail"):
    """A bias tail is rows of [from, to, share], in order, from 0 s on, with shares under a half."""
    last = 0.0
    for row in tail:
        if len(row) != 3 or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in row):
            raise ValueError(f"{name}: bias tail row {row!r} is not three finite numbers")
        if not (last <= row[0] < row[1] and abs(row[2]) < 0.5):
            raise ValueError(f"{name}: bias tail row {row!r} is out of order or too large")
        last = row[0]


def tail_share(tail, age):
    """Share of a vctrl change that the tail adds to the bias `age` seconds after it."""
    return sum(share for start, stop, share in tail if start <= age < stop)


def tail_means(tail, period, count):
    """Tail share averaged over the transit of the edges launched 0, T, 2T, ... after a change."""
    means = numpy.zeros(count)
    for start, stop, share in tail:
        for j in range(count):
            overlap = min(stop, (j + 1) * period) - max(start, j * period)
            if overlap > 0:
                means[j] += share * overlap / period
    return means


def follow(bias, start, end, span, lag):
    """(mean bias over the span, bias at its end) for a bias that follows vctrl with the time constant lag,
    while vctrl moves at an even rate from start to end over span."""
    if lag <= 0 or span <= 0:
        return end, end
    slope = (end - start) / span
    gap = bias - start + slope * lag
    decay = math.exp(-span / lag)
    final = end - slope * lag + gap * decay
    mean = start + slope * span / 2 - slope * lag + gap * lag / span * (1 - decay)
    return mean, final


def line_response(z, lag, period, tail=()):
    """G(z) = (z - 1) F(z), where F(z) is the line delay's response, comparison by comparison, to a
    vctrl step made at a comparison.

    The edge launched as the pump acts sees the share f(0) of the step averaged over its transit, and
    the edge launched j periods later f(jT) = 1 - beta q^j, with q = exp(-T/lag) and
    beta = (lag/T)(1 - q). So F(z) = 1/(z - 1) - beta/(z - q), G(z) = 1 - beta (z - 1)/(z - q),
    and G = 1 without lag, which gives the first-order a/(z - 1 + a). The tail adds its mean share
    t_j over each edge's transit, so F gains the sum of t_j z^-(j+1).
    """
    if not (math.isfinite(lag) and lag >= 0 and math.isfinite(period) and period > 0):
        raise ValueError(f"lag must be finite and not negative and period positive, got {lag!r}, {period!r}")
    check_tail(tail)
    z = numpy.asarray(z, dtype=complex)
    response = numpy.ones_like(z)
    if lag > 0:
        q = math.exp(-period / lag)
        beta = lag / period * (1 - q)
        response = response - beta * (z - 1) / (z - q)
    if tail:
        means = tail_means(tail, period, int(math.ceil(max(row[1] for row in tail) / period)) + 1)
        response = response + (z - 1) * sum(mean * z ** -(j + 1) for j, mean in enumerate(means))
    return response


def tracking(fraction, a, lag, period, tail=()):
    """|a G / (z - 1 + a G)| at a frequency given as a fraction of fref: how the line's phase follows the reference's."""
    z = numpy.exp(2j * math.pi * numpy.asarray(fraction, dtype=float))
    gain = a * line_response(z, lag, period, tail)
    return numpy.abs(gain / (z - 1 + gain))


def bandwidth_fraction(a, lag, period, tail=()):
    """First frequency, as a fraction of fref, at which the tracking response falls under -3 dB; 0.5 if it
    never does below fref/2, the most a sampled loop can show."""
    if not (math.isfinite(a) and a > 0):
        raise ValueError(f"loop gain must be positive, got {a!r}")
    level = 1 / math.sqrt(2)
    grid = numpy.geomspace(1e-5, 0.5, 2000)
    below = numpy.flatnonzero(tracking(grid, a, lag, period, tail) < level)
    if below.size == 0:
        return 0.5
    if below[0] == 0:
        raise ValueError(f"the response with a = {a} is under -3 dB at {grid[0]:g} fref")
    low, high = grid[below[0] - 1], grid[below[0]]
    return float(brentq(lambda fraction: tracking(fraction, a, lag, period, tail) - level, low, high, xtol=1e-12))


def bandwidths(params):
    """Loop bandwidth as a fraction of fref at v_lo and v_hi of every band: {(band, end): fraction}.

    Each end is taken with the reference at the line's delay there, with the bias lag.
    """
    found = {}
    for band in range(4):
        for end, vctrl in (("lo", params.v_lo), ("hi", params.v_hi)):
            found[(band, end)] = bandwidth_fraction(params.loop_gain(band, vctrl), params.bias_lag,
                                                    params.line_delay(band, vctrl), params.bias_tail)
    return found


# random jitter
SOURCES = ("line", "pump", "receiver")
SET_TAPS = numpy.arange(0, 24, 2)


def white_level(frequency, spectrum, low=1e8, high=1e9):
    """Median of a noise spectrum between low and high (Hz), taken as its white level."""
    frequency = numpy.asarray(frequency, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if not numpy.any(inside):
        raise ValueError(f"no noise points between {low:g} and {high:g} Hz")
    return float(numpy.median(numpy.asarray(spectrum, dtype=float)[inside]))


def edge_jitter(sources):
    """Random jitter of one edge down the whole line from the stages' own white noise (s rms)."""
    if not sources:
        return 0.0
    variance = sum(white_level(sources["frequency"], node["own"]) / 2 * node["isf_square"]
                   for node in sources["nodes"])
    return math.sqrt(STAGES * variance)


def output_spectrum(params, fref, frequency=None):
    """Estimated time-error spectra (s^2/Hz, one-sided) of the x12 output edges by source, averaged over its set taps.

    Each reference edge samples the noise once, so every spectrum lives on 0 to fref/2. The
    line's own stage noise is independent stage to stage and node to node, and the loop takes
    out its slow part; its bias noise moves every starved node of every stage together. Pump noise flows only for the reset width each
    cycle and reaches the taps through the loop's low-pass. Receiver noise moves every tap alike.
    """
    sources = params.noise
    if not sources:
        raise ValueError(f"{params.corner}: the fit holds no noise measurements")
    if frequency is None:
        frequency = numpy.logspace(4, math.log10(fref / 2), 200)
    frequency = numpy.asarray(frequency, dtype=float)
    band, vctrl = sources["band"], sources["vctrl"]
    a = params.loop_gain(band, vctrl)
    z = numpy.exp(2j * math.pi * frequency / fref)
    line = line_response(z, params.bias_lag, 1 / fref, params.bias_tail)
    high_pass = numpy.abs((z - 1) / (z - 1 + a * line)) ** 2
    low_pass = numpy.abs(line / (z - 1 + a * line)) ** 2
    linear = numpy.mean(SET_TAPS / STAGES)
    square = numpy.mean((SET_TAPS / STAGES) ** 2)

    grid = numpy.asarray(sources["frequency"], dtype=float)

    def at(spectrum):
        return numpy.exp(numpy.interp(numpy.log(numpy.maximum(frequency, grid[0])), numpy.log(grid), numpy.log(
            numpy.maximum(numpy.asarray(spectrum, dtype=float), 1e-60))))

    # line: own white and flicker per stage, and bias noise common to all stages
    stage_white = numpy.zeros_like(frequency)
    stage_flicker = numpy.zeros_like(frequency)
    shared = numpy.zeros_like(frequency)
    for node in sources["nodes"]:
        own_white = white_level(grid, node["own"])
        stage_white += own_white / 2 * node["isf_square"] * 2 / fref
        stage_flicker += numpy.maximum(at(node["own"]) - own_white, 0.0) * node["isf_mean"] ** 2
        shared += node["isf_mean"] * numpy.sqrt(at(node["bias"]))
    bias = (STAGES * shared) ** 2
    line_noise = (STAGES * linear * (stage_white + stage_flicker) + square * bias) * high_pass

    # pump: charge noise in each reset pulse, as a delay step through K_DL
    width = params.reset_width
    pump_white = white_level(grid, sources["pump"])
    charge = pump_white * width / fref + numpy.maximum(at(sources["pump"]) - pump_white, 0.0) * width ** 2
    step = (params.k_dl(band, vctrl) / params.capacitance(vctrl)) ** 2 * charge
    pump_noise = square * step * low_pass

    receiver = numpy.full_like(frequency, 2 * sources["receiver_jitter"] ** 2 / fref)
    return {"frequency": frequency, "line": line_noise, "pump": pump_noise, "receiver": receiver}


def rms_jitter(spectrum, sources=SOURCES, low=1e4, high=None):
    """rms time error (s) of the chosen sources between low and high (Hz, default the top of the spectrum)."""
    frequency = numpy.asarray(spectrum["frequency"], dtype=float)
    densities = [numpy.asarray(spectrum[source], dtype=float) for source in sources]
    if not numpy.all(numpy.isfinite(frequency)) or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("the spectrum's frequencies must be finite and rising")
    for density in densities:
        if density.shape != frequency.shape or not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0):
            raise ValueError("every density must be finite and not negative at every frequency")
    high = frequency[-1] if high is None else high
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2:
        raise ValueError("fewer than two spectrum points inside the band")
    total = sum(density[inside] for density in densities)
    return math.sqrt(numpy.trapezoid(total, frequency[inside]))


def phase_noise_dbc(spectrum, source, carrier):
    """Single-sideband phase noise (dBc/Hz) of a carrier (Hz) from a time-error spectrum."""
    return 10 * numpy.log10((2 * math.pi * carrier) ** 2 * numpy.asarray(spectrum[source]) / 2)
