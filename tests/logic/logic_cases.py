"""Cases of bench logic: dll_ctrl closed around the phase-domain model."""

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from harness import LOCKED, PRESET, TRACK, Bench, case, enables, params

from weave import model

LOCK_LIMIT = 200
SETTLED_PS = 25  # |ph24 - ph0| in lock, as in the closed-loop bench
PRESET_CYCLES = 16
STEP_CAPTURES = 4
FAIL_CAPTURES = 32  # a step past band 0 or band 3
SYNC = 2  # reset synchroniser
LATENCY = 2  # the Nth capture of changed flags is acted on N + 2 edges after the change
IGNORED = 3  # the capture taken as PRESET ends and the two after it


def fref_at(fit, band, vctrl):
    return 1 / fit.line_delay(band, vctrl)


def band_for(fit, fref):
    """Fastest band whose window holds D = T, as the search from band 3 finds it."""
    for band in (3, 2, 1, 0):
        if fit.v_lo < fit.vctrl_for(band, 1 / fref) < fit.v_hi:
            return band
    raise ValueError(f"no band holds {fref / 1e6:.1f} MHz")


def at_t(codes):
    return abs(codes["delay"] / codes["period"] - 1) < 0.01


async def lock_from_reset(dut, current, fref, **config):
    bench = Bench(dut, fref)
    await bench.reset(**config)
    cycles = await bench.lock(LOCK_LIMIT)
    current.check("locked from reset", cycles is not None, f"{cycles} cycles at {fref / 1e6:.2f} MHz")
    return bench, cycles


async def settle(bench, current, cycles=40):
    await bench.run(cycles)
    last = bench.history[-1]
    current.check("settled", last["state"] == LOCKED and abs(last["error"]) * 1e12 < SETTLED_PS,
                  bench.describe(last))


async def relock(bench, current, name, cycles=LOCK_LIMIT):
    """Run on after a disturbance; the loop must end LOCKED with D at T and the error settled."""
    start = len(bench.history)
    await bench.run(cycles)
    after = bench.since(start)
    entry = next((index for index in range(len(after) - 1, -1, -1) if after[index]["state"] != LOCKED), -1) + 1
    last = after[-1]
    current.check(name, last["state"] == LOCKED and at_t(last) and abs(last["error"]) * 1e12 < SETTLED_PS,
                  f"LOCKED from {entry} cycles on, {bench.describe(last)}")
    return start


# lock from reset
async def lock_at(dut, current, fref):
    bench, cycles = await lock_from_reset(dut, current, fref)
    if cycles is None:
        return
    first_lock = next(codes["cycle"] for codes in bench.history if codes["state"] == LOCKED)
    first_out = next((codes["cycle"] for codes in bench.history if codes["out_en"]), None)
    current.check("out_en rises with the first lock", first_out == first_lock, f"{first_out} against {first_lock}")
    current.check("cal_fail low", not any(codes["cal_fail"] for codes in bench.history))
    await settle(bench, current)
    current.check("D at T", at_t(bench.history[-1]), bench.describe(bench.history[-1]))


@cocotb.test()
@case
async def lock_50mhz(dut, current):
    await lock_at(dut, current, 50e6)


@cocotb.test()
@case
async def lock_25mhz(dut, current):
    await lock_at(dut, current, 25e6)


# band search
@cocotb.test()
@case
async def search_down(dut, current):
    fit = params()
    fref = 0.95 * fref_at(fit, 2, fit.v_lo)
    bench, cycles = await lock_from_reset(dut, current, fref)
    visited = bench.bands()
    current.check("bands stepped down one at a time", visited == list(range(3, visited[-1] - 1, -1))
                  and visited[-1] < 2, visited)
    current.check("cal_fail low", not any(codes["cal_fail"] for codes in bench.history))


@cocotb.test()
@case
async def search_up(dut, current):
    bench = Bench(dut, 50e6)
    await bench.reset(band_ovr_en=1, band_ovr=0)
    await bench.run(40, lambda codes: codes["band"] == 0 and codes["state"] != PRESET)
    start = len(bench.history)
    bench.configure(band_ovr_en=0)
    found = await bench.run(LOCK_LIMIT, lambda codes: codes["state"] == LOCKED)
    visited = bench.bands(start)
    current.check("locked", found, bench.describe(bench.history[-1]))
    current.check("bands stepped up one at a time", visited == list(range(0, visited[-1] + 1))
                  and visited[-1] > 0, visited)
    current.check("cal_fail low", not any(codes["cal_fail"] for codes in bench.history))


@cocotb.test()
@case
async def start_near_2t(dut, current):
    # locked at 25 MHz, the line meets a 50 MHz reference with D = 2T
    bench, cycles = await lock_from_reset(dut, current, 25e6)
    await bench.run(20)
    bench.loop.set_reference(20e-9)
    start = await relock(bench, current, "relocked at T")
    ratios = [codes["delay"] / codes["period"] for codes in bench.since(start)]
    current.check("started near 2T", 1.8 < ratios[0] < 2.2, f"D/T {ratios[0]:.2f}")
    after = bench.since(start)
    current.check("no lock at 2T", not any(
        now["state"] == LOCKED and before["state"] != LOCKED and now["delay"] > 1.5 * now["period"]
        for before, now in zip(after, after[1:])))


# references out of range
async def out_of_range(dut, current, fref, back):
    bench = Bench(dut, fref)
    await bench.reset()
    await bench.run(700)
    history = bench.history
    current.check("cal_fail rises", any(codes["cal_fail"] for codes in history))
    current.check("never locked", not any(codes["state"] == LOCKED for codes in history))
    wraps = sum(1 for before, after in zip(history, history[1:])
                if after["state"] == PRESET and before["state"] != PRESET and after["band"] == 3 and after["cal_fail"])
    current.check("search wraps to band 3 and goes on", wraps >= 2, f"{wraps} restarts in band 3 with cal_fail")

    bench.loop.set_reference(1 / back)
    start = await relock(bench, current, f"locks once the reference is back at {back / 1e6:.0f} MHz")
    locked = next((codes for codes in bench.since(start) if codes["state"] == LOCKED), None)
    current.check("lock clears cal_fail", locked is not None and not locked["cal_fail"]
                  and not bench.history[-1]["cal_fail"])


@cocotb.test()
@case
async def below_range(dut, current):
    fit = params()
    await out_of_range(dut, current, 0.8 * fref_at(fit, 0, fit.v_lo), 25e6)


@cocotb.test()
@case
async def above_range(dut, current):
    fit = params()
    await out_of_range(dut, current, 1.25 * fref_at(fit, 3, fit.v_hi), 50e6)


# At tt, band 0 reaches 13.5 MHz at vclamp, so 15 MHz can lock at D = T with vctrl under v_lo. The
# logic cannot tell that lock from one a few mV inside v_lo with a comparator offset. The first check
# takes either ending, as long as a wrong-pairing PRESET does not repeat without end. The stricter
# check that 15 MHz ends in cal_fail misses for that reason and is listed in signoff/pending.
@cocotb.test()
@case
async def at_15mhz(dut, current):
    bench = Bench(dut, 15e6)
    await bench.reset()
    await bench.run(700)
    history = bench.history
    last = history[-200:]
    locked = all(codes["state"] == LOCKED and at_t(codes) and not codes["cal_fail"] for codes in last)
    failed = any(codes["cal_fail"] for codes in last) and not any(codes["state"] == LOCKED for codes in last)
    current.check("ends LOCKED at T or in cal_fail", locked or failed, bench.describe(history[-1]))
    current.known_miss("ends in cal_fail", failed, bench.describe(history[-1]))
    repeats = sum(1 for before, after in zip(last, last[1:])
                  if after["state"] == PRESET and before["state"] == TRACK and after["band"] == before["band"])
    current.check("no PRESET in the same band over the last 200 cycles", repeats == 0, f"{repeats}")

    bench.loop.set_reference(1 / 25e6)
    await relock(bench, current, "locks once the reference is back at 25 MHz")


@cocotb.test()
@case
async def at_120mhz(dut, current):
    await out_of_range(dut, current, 120e6, 50e6)


# The sampler reads rising edges only, so a 40 % reference must lock as a 50 % one does. At fast,
# 25 MHz lies under band 1 and the search passes bands 3 to 1 with the line short of T.
@cocotb.test()
@case
async def duty_40_at_fast(dut, current):
    fit = params("fast")
    bench = Bench(dut, 25e6, fit=fit, duty=0.4)
    await bench.reset()
    cycles = await bench.lock(LOCK_LIMIT)
    current.check("locked from reset", cycles is not None, f"{cycles} cycles")
    shares = cocotb.start_soon(high_shares(dut, 4))
    await settle(bench, current)
    shares = await shares
    current.check("ref_clk high for 40 % of T", all(abs(share - 0.4) < 0.002 for share in shares),
                  [round(share, 4) for share in shares])
    history = bench.history
    current.check("D at T", at_t(history[-1]), bench.describe(history[-1]))
    current.check("band of 25 MHz", history[-1]["band"] == band_for(fit, 25e6), bench.bands())
    current.check("cal_fail low", not any(codes["cal_fail"] for codes in history))
    repeats = [after["cycle"] for before, after in zip(history, history[1:])
               if after["state"] == PRESET and before["state"] != PRESET and after["band"] == before["band"]]
    current.check("no PRESET in the same band", not repeats, repeats)


# Lock 5 mV inside an outer band edge, with a comparator offset that fires there.
# These references lie outside 25 to 50 MHz, where the lock-time limit does not
# apply, and below D = T/2 the sampler reads late, so the search down to band 0
# goes by timeouts. The lock is therefore allowed twice the usual cycles.
async def band_edge(dut, current, band, vctrl, offset):
    fit = params()
    fref = fref_at(fit, band, vctrl)
    bench = Bench(dut, fref)
    bench.loop.offsets(offset, offset)
    await bench.reset()
    cycles = await bench.lock(2 * LOCK_LIMIT)
    current.check("locked", cycles is not None, f"{cycles} cycles at {fref / 1e6:.2f} MHz")
    await bench.run(100)
    current.check("cal_fail low", not any(codes["cal_fail"] for codes in bench.history))
    current.check("stays locked in its band", cycles is not None and all(
        codes["state"] == LOCKED and codes["band"] == band for codes in bench.history[cycles:]),
        bench.describe(bench.history[-1]))


@cocotb.test()
@case
async def band_edge_plus_10mv(dut, current):
    fit = params()
    await band_edge(dut, current, 0, fit.v_lo + 0.005, 0.010)


@cocotb.test()
@case
async def band_edge_minus_10mv(dut, current):
    fit = params()
    await band_edge(dut, current, 3, fit.v_hi - 0.005, -0.010)


# disturbances in lock
@cocotb.test()
@case
async def phase_step(dut, current):
    bench, cycles = await lock_from_reset(dut, current, 50e6)
    await settle(bench, current)
    start = len(bench.history)
    bench.loop.phase_step(0.5e-9)
    await bench.run(60)
    after = bench.since(start)
    current.check("out_en stays high", all(codes["out_en"] for codes in after),
                  [codes["cycle"] for codes in after if not codes["out_en"]])
    current.check("error seen", max(abs(codes["error"]) for codes in after) > 0.4e-9)
    current.check("settled again", after[-1]["state"] == LOCKED and abs(after[-1]["error"]) * 1e12 < SETTLED_PS,
                  bench.describe(after[-1]))


@cocotb.test()
@case
async def stopped_reference(dut, current):
    bench, cycles = await lock_from_reset(dut, current, 50e6)
    await settle(bench, current, 20)
    before = dict(bench.history[-1])
    start = len(bench.history)
    bench.loop.set_reference(None)
    await bench.run(20)
    keys = ("state", "band", "lock", "out_en", "cal_fail", "preset")
    current.check("codes hold while the reference is away", all(
        all(codes[key] == before[key] for key in keys) for codes in bench.since(start)))
    bench.loop.set_reference(20e-9)
    await relock(bench, current, "relocked")
    current.check("error seen", max(abs(codes["error"]) for codes in bench.since(start)) > 0.2e-9)


async def high_shares(dut, cycles):
    """ref_clk's high time over its period, for cycles periods."""
    await RisingEdge(dut.ref_clk)
    shares = []
    for _ in range(cycles):
        rise = get_sim_time("ps")
        await FallingEdge(dut.ref_clk)
        fall = get_sim_time("ps")
        await RisingEdge(dut.ref_clk)
        shares.append((fall - rise) / (get_sim_time("ps") - rise))
    return shares


async def stop_in_lock(dut, current):
    """Lock at 50 MHz, settle, then stop the reference for 50 cycles; returns (bench, band, stop's first cycle)."""
    bench, _ = await lock_from_reset(dut, current, 50e6)
    await settle(bench, current, 20)
    band = bench.history[-1]["band"]
    start = len(bench.history)
    bench.loop.set_reference(None)
    await bench.run(50)
    return bench, band, start


# A stop leaves the logic LOCKED with no clock. The model holds DN from the last ph24 and so ends
# at the low clamp, where the first ph0 after the restart pairs correctly.
@cocotb.test()
@case
async def restart_at_low_rail(dut, current):
    fit = params()
    bench, band, start = await stop_in_lock(dut, current)
    current.check("vctrl at vclamp", abs(bench.history[-1]["vctrl"] - fit.vclamp) < 1e-3,
                  bench.describe(bench.history[-1]))
    bench.loop.set_reference(20e-9)
    restart = await relock(bench, current, "relocked")
    current.check("sat_lo with late after the restart",
                  any(codes["sat_lo"] and codes["late"] for codes in bench.since(restart)[:8]))
    await mispairing_outcome(bench, current, band, start)


# The high rail, as a stop with the pump off would leave it, is set by hand because the model's stop
# ends at the low clamp. The line is empty after the stop, so each ph0 then pairs with its own ph24.
@cocotb.test()
@case
async def restart_at_high_rail(dut, current):
    fit = params()
    bench, band, start = await stop_in_lock(dut, current)
    bench.loop = model.Loop(fit, 50e6, band=band, vctrl=fit.vclamph, seed=1)
    bench.loop.release("ref")
    restart = await relock(bench, current, "relocked")
    current.check("sat_hi with early for 4 cycles", held_for(bench.since(restart), ("sat_hi", "early"), STEP_CAPTURES))
    await mispairing_outcome(bench, current, band, start, repaired=True)


# In lock, the PFD paired fb-first with vctrl at the low clamp, where band 3 gives 1.31T at tt
# and the detector stays quiet, so only the logic can end it.
@cocotb.test()
@case
async def mispaired_at_low_rail(dut, current):
    fit = params()
    bench, cycles = await lock_from_reset(dut, current, 50e6)
    await settle(bench, current, 20)
    band = bench.history[-1]["band"]
    start = len(bench.history)
    bench.loop = model.Loop(fit, 50e6, band=band, vctrl=fit.vclamp, seed=1)
    bench.loop.release("fb")
    await relock(bench, current, "relocked")
    after = bench.since(start)
    current.check("line between T and 1.5T", 1 < after[0]["delay"] / after[0]["period"] < 1.5, bench.describe(after[0]))
    current.check("sat_lo with late for 4 cycles", held_for(after, ("sat_lo", "late"), STEP_CAPTURES))
    await mispairing_outcome(bench, current, band, start, repaired=True)


def held_for(history, names, count):
    """True if every flag in names was high together for count cycles in a row."""
    run = 0
    for codes in history:
        run = run + 1 if all(codes[name] for name in names) else 0
        if run >= count:
            return True
    return False


async def mispairing_outcome(bench, current, band, start, repaired=False):
    after = bench.since(start)
    current.check("band kept", all(codes["band"] == band for codes in after), bench.bands(start))
    current.check("cal_fail low", not any(codes["cal_fail"] for codes in bench.history))
    if repaired:
        entry = next((index for index, codes in enumerate(after) if codes["state"] == PRESET), None)
        current.check("PRESET in the same band", entry is not None and after[entry]["band"] == band,
                      bench.describe(after[entry]) if entry is not None else "no PRESET")


@cocotb.test()
@case
async def missing_edge(dut, current):
    bench, cycles = await lock_from_reset(dut, current, 50e6)
    await settle(bench, current, 20)
    band = bench.history[-1]["band"]
    bench.skip_edge()
    start = await relock(bench, current, "locked after the missing edge", 120)
    current.check("error seen", max(abs(codes["error"]) for codes in bench.since(start)) > 0.2e-9)
    current.check("band kept", all(codes["band"] == band for codes in bench.since(start)))
    current.check("cal_fail low", not any(codes["cal_fail"] for codes in bench.history))


@cocotb.test()
@case
async def step_50_to_25mhz(dut, current):
    bench, cycles = await lock_from_reset(dut, current, 50e6)
    await settle(bench, current, 20)
    high_band = bench.history[-1]["band"]
    bench.loop.set_reference(40e-9)
    start = await relock(bench, current, "relocked at 25 MHz")
    current.check("slower band", bench.history[-1]["band"] < high_band, bench.bands(start))


# configuration
@cocotb.test()
@case
async def mult_code_change(dut, current):
    bench, cycles = await lock_from_reset(dut, current, 50e6)
    await bench.run(10)
    last = bench.history[-1]
    current.check("x12 enables after reset", (last["set_en"], last["rst_en"]) == enables(3),
                  f"{last['set_en']:06x} {last['rst_en']:06x}")
    for code in (0, 1, 2, 3):
        start = len(bench.history)
        old = (bench.history[-1]["set_en"], bench.history[-1]["rst_en"])
        bench.configure(mult_code=code)
        await bench.run(8)
        after = bench.since(start)
        low = [index for index, codes in enumerate(after) if not codes["out_en"]]
        current.check(f"out_en low two cycles for code {code}",
                      len(low) == 2 and low[1] == low[0] + 1 and after[-1]["out_en"], low)
        changed = [index for index, codes in enumerate(after) if (codes["set_en"], codes["rst_en"]) != old]
        current.check(f"enables of code {code}", (after[-1]["set_en"], after[-1]["rst_en"]) == enables(code)
                      and changed and low and low[0] < changed[0] <= low[-1],
                      f"{after[-1]['set_en']:06x} {after[-1]['rst_en']:06x}, low {low}, changed {changed[:1]}")


@cocotb.test()
@case
async def band_override(dut, current):
    fit = params()
    band = band_for(fit, 50e6)
    bench, cycles = await lock_from_reset(dut, current, 50e6, band_ovr_en=1, band_ovr=band)
    await bench.run(40)
    current.check("band fixed", bench.bands() in ([band], [3, band]), bench.bands())
    current.check("D at T", at_t(bench.history[-1]), bench.describe(bench.history[-1]))

    # a new override band is entered through PRESET and kept
    start = len(bench.history)
    other = 0 if band else 3
    bench.configure(band_ovr_en=1, band_ovr=other)
    await bench.run(150)
    after = bench.since(start)
    moved = next((index for index, codes in enumerate(after) if codes["band"] == other), None)
    current.check("new override band through PRESET", moved is not None and after[moved]["state"] == PRESET
                  and all(codes["band"] == other for codes in after[moved:]), bench.bands(start))
    current.check("cal_fail low", not any(codes["cal_fail"] for codes in bench.history))


@cocotb.test()
@case
async def reset_mid_lock(dut, current):
    bench, cycles = await lock_from_reset(dut, current, 50e6)
    await bench.run(10)
    bench.drive(rst_n=0)
    await Timer(1, "ps")
    codes = bench.read()
    expected = {"state": PRESET, "band": 3, "preset": 1, "pfd_hold": 1, "hlock_en": 0, "lock": 0, "out_en": 0,
                "cal_fail": 0}
    wrong = {key: codes[key] for key, value in expected.items() if codes[key] != value}
    current.check("reset acts before the next edge", not wrong, wrong)
    await bench.run(3)
    bench.drive(rst_n=1)
    bench.cycles = 0
    start = len(bench.history)
    found = await bench.run(LOCK_LIMIT, lambda codes: codes["state"] == LOCKED)
    current.check("locks again after reset", found, bench.describe(bench.history[-1]))
    current.check("PRESET first after reset", bench.history[start]["state"] == PRESET)


# every count of the sequencer, with the flags forced by the bench
def state_is(state):
    return lambda codes: codes["state"] == state


@cocotb.test()
@case
async def rule_counts(dut, current):
    bench = Bench(dut, 50e6)
    too_fast, settled = {"sat_lo": True, "early": True}, {"inper": True}

    # step down after the ignored captures and the counted ones
    bench.forced = too_fast
    await bench.reset()
    track = await bench.until(state_is(TRACK), 40)
    current.check("PRESET after reset", track == SYNC + PRESET_CYCLES, track)
    step = await bench.until(state_is(PRESET), 40)
    current.check("band - 1 after STEP_CAPTURES of sat_lo with early", step is not None and step - track == IGNORED + STEP_CAPTURES
                  and bench.history[-1]["band"] == 2, f"{step} after {track}, band {bench.history[-1]['band']}")

    # PRESET length and lock count
    bench.forced = settled
    track = await bench.until(state_is(TRACK), 40)
    current.check("PRESET lasts PRESET_CYCLES", track is not None and track - step == PRESET_CYCLES, track)
    locked = await bench.until(state_is(LOCKED), 60)
    last = bench.history[-1]
    current.check("LOCKED after 16 settled captures", locked is not None and locked - track == IGNORED + 16,
                  f"{locked} after {track}")
    current.check("lock and out_en with LOCKED", last["lock"] and last["out_en"] and not last["preset"])

    # captures outside the window
    bench.forced = {"inper": True, "early": True}
    left = await bench.until(state_is(TRACK), 40)
    last = bench.history[-1]
    current.check("LOCKED left after 16 captures outside the window", left is not None
                  and left - locked == LATENCY + 16, f"{left} after {locked}")
    current.check("lock low and out_en high in TRACK", not last["lock"] and last["out_en"])

    # timeout to the next band of the search
    timeout = await bench.until(state_is(PRESET), 80)
    last = bench.history[-1]
    current.check("64 cycles without lock: next band", timeout is not None and timeout - left == 64
                  and last["band"] == 1 and not last["out_en"], f"{timeout} after {left}, band {last['band']}")

    # two captures of long
    bench.forced = settled
    locked = await bench.until(state_is(LOCKED), 60)
    bench.forced = {"inper": True, "long_delay": True}
    left = await bench.until(state_is(TRACK), 20)
    current.check("LOCKED left after 2 captures of long", locked is not None and left is not None
                  and left - locked == LATENCY + 2, f"{left} after {locked}")

    # ph0 stalled in LOCKED, then in TRACK
    bench.forced = settled
    locked = await bench.until(state_is(LOCKED), 60)
    bench.ph0_stalled = True
    left = await bench.until(state_is(TRACK), 20)
    current.check("LOCKED left after ph0 stalled 2 cycles", locked is not None and left is not None
                  and left - locked == LATENCY + 2, f"{left} after {locked}")
    stalled = await bench.until(state_is(PRESET), 20)
    last = bench.history[-1]
    current.check("TRACK with ph0 stalled 2 cycles: next band", stalled is not None and stalled - left == 2
                  and last["band"] == 0, f"{stalled} after {left}, band {last['band']}")
    bench.ph0_stalled = False

    # a step past band 0 wraps to band 3 with cal_fail, and lock clears it
    bench.forced = too_fast
    track = await bench.until(state_is(TRACK), 20)
    wrapped = await bench.until(lambda codes: codes["band"] == 3, 60)
    last = bench.history[-1]
    current.check("step past band 0: band 3 and cal_fail", wrapped is not None and last["cal_fail"]
                  and last["state"] == PRESET, bench.describe(last))
    current.check("step past band 0 after FAIL_CAPTURES", track is not None and wrapped is not None
                  and wrapped - track == IGNORED + FAIL_CAPTURES, f"{wrapped} after {track}")
    bench.forced = settled
    locked = await bench.until(state_is(LOCKED), 60)
    current.check("lock clears cal_fail", locked is not None and not bench.history[-1]["cal_fail"]
                  and bench.history[-2]["cal_fail"])

    # a step past band 3 stays in band 3 with cal_fail; TRACK entered from LOCKED ignores no capture
    bench.forced = {"inper": True, "sat_hi": True, "late": True}
    track = await bench.until(state_is(TRACK), 40)
    step = await bench.until(state_is(PRESET), 40)
    last = bench.history[-1]
    current.check("step past band 3: band 3 and cal_fail", step is not None and last["band"] == 3
                  and last["cal_fail"], bench.describe(last))
    current.check("step past band 3 after FAIL_CAPTURES", track is not None and step is not None
                  and step - track == FAIL_CAPTURES, f"{step} after {track}")


@cocotb.test()
@case
async def pairing_counts(dut, current):
    bench = Bench(dut, 50e6)
    pointing_in = {"inper": True, "sat_hi": True, "early": True}

    # sat_hi with early: PRESET in band 3 again, no cal_fail
    bench.forced = pointing_in
    await bench.reset()
    track = await bench.until(state_is(TRACK), 40)
    step = await bench.until(state_is(PRESET), 40)
    last = bench.history[-1]
    current.check("sat_hi with early: PRESET after STEP_CAPTURES", track is not None and step is not None
                  and step - track == IGNORED + STEP_CAPTURES, f"{step} after {track}")
    current.check("same band, cal_fail low", last["band"] == 3 and not last["cal_fail"], bench.describe(last))

    # the band's 64 cycles run on through those PRESETs, then the search moves on
    start = len(bench.history) - 1
    moved = await bench.until(lambda codes: codes["band"] != 3, 400)
    visited = bench.since(start)
    tracking = sum(1 for codes in visited if codes["state"] == TRACK and codes["band"] == 3)
    repeats = sum(1 for before, after in zip(visited, visited[1:])
                  if after["state"] == PRESET and before["state"] == TRACK and after["band"] == 3)
    current.check("band 3 left after 64 TRACK cycles in all", moved is not None and tracking + IGNORED + STEP_CAPTURES
                  == 64 and bench.history[-1]["band"] == 2, f"{tracking} more TRACK cycles, band {bench.history[-1]['band']}")
    current.check("nine PRESETs for the pairing in band 3", repeats == 8, f"{repeats} after the first")

    # sat_lo with late, in band 2
    bench.forced = {"inper": True, "sat_lo": True, "late": True}
    track = await bench.until(state_is(TRACK), 40)
    step = await bench.until(state_is(PRESET), 40)
    last = bench.history[-1]
    current.check("sat_lo with late: PRESET in the same band", track is not None and step is not None
                  and step - track == IGNORED + STEP_CAPTURES and last["band"] == 2 and not last["cal_fail"],
                  f"{step} after {track}, {bench.describe(last)}")

    # long takes priority: sat_hi with early and long steps the band up
    bench.forced = {**pointing_in, "long_delay": True}
    track = await bench.until(state_is(TRACK), 40)
    step = await bench.until(state_is(PRESET), 40)
    last = bench.history[-1]
    current.check("long first: band + 1", track is not None and step is not None
                  and step - track == IGNORED + STEP_CAPTURES and last["band"] == 3, bench.describe(last))
    track = await bench.until(state_is(TRACK), 40)
    step = await bench.until(state_is(PRESET), 60)
    last = bench.history[-1]
    current.check("long first in band 3: cal_fail after FAIL_CAPTURES", track is not None and step is not None
                  and step - track == IGNORED + FAIL_CAPTURES and last["band"] == 3 and last["cal_fail"],
                  f"{step} after {track}, {bench.describe(last)}")

    # LOCKED keeps its own rules: 16 captures out of the window, then 4 in TRACK
    bench.forced = {"inper": True}
    locked = await bench.until(state_is(LOCKED), 60)
    bench.forced = pointing_in
    left = await bench.until(state_is(TRACK), 40)
    step = await bench.until(state_is(PRESET), 20)
    last = bench.history[-1]
    current.check("LOCKED left after 16 captures", locked is not None and left is not None
                  and left - locked == LATENCY + 16, f"{left} after {locked}")
    current.check("then PRESET after STEP_CAPTURES", left is not None and step is not None
                  and step - left == STEP_CAPTURES and last["band"] == 3, f"{step} after {left}")
