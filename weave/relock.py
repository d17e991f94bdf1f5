"""Relock after a reference step, with the RTL in Icarus closed around the model (a cocotb module)."""

import json
import os

import cocotb
from harness import LOCKED, Bench, record

from weave import model


@cocotb.test()
async def relock_after_step(dut):
    job = json.loads(open(os.environ["RELOCK_JOB"]).read())
    fit = model.Params.load(job["params"])
    bench = Bench(dut, job["before"], fit=fit)
    await bench.reset()
    first = await bench.lock(job["limit"])
    if first is None:
        record(case="relock", locked_before=False, cycles=None, delay=None, period=None)
        return

    # the step, then out of LOCKED and back in
    bench.loop.set_reference(1 / job["after"])
    step = bench.cycles
    left = await bench.until(lambda codes: codes["state"] != LOCKED, job["limit"])
    back = None
    if left is not None:
        back = await bench.until(lambda codes: codes["state"] == LOCKED, job["limit"])
    last = bench.history[-1]
    record(case="relock", locked_before=True, cycles=None if back is None else back - step,
           delay=last["delay"], period=last["period"])
