"""Lock from reset for the model bench: cycles to LOCKED for each reference and comparator offset."""

import json
import os
from pathlib import Path

import cocotb

from harness import Bench, record
from weave import model


@cocotb.test()
async def lock_from_reset(dut):
    job = json.loads(Path(os.environ["LOGIC_JOB"]).read_text())
    fit = model.Params.load(job["params"])
    for run in job["runs"]:
        bench = Bench(dut, run["fref"], fit=fit)
        bench.loop.offsets(run["offset_lo"], run["offset_hi"])
        await bench.reset()
        cycles = await bench.lock(job["limit"])
        record(fref=run["fref"], offset_lo=run["offset_lo"], offset_hi=run["offset_hi"], cycles=cycles)
