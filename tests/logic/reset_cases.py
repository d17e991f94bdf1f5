"""Reset of dll_ctrl from unknown inputs, then from inputs at 0 and at 1."""

import cocotb
from cocotb.triggers import Timer

from harness import OUTPUTS, Case

INPUTS = ("ref_clk", "ph0", "early", "late", "long_delay", "inper", "sat_lo", "sat_hi", "mult_code",
          "band_ovr_en", "band_ovr")


def unknown_bits(dut):
    """Output bits that read X or Z, by name."""
    found = {}
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        count = sum(text.lower().count(letter) for letter in "xz")
        if count:
            found[name] = count
    return found


def level(dut, name, value):
    width = len(getattr(dut, name))
    getattr(dut, name).value = cocotb.types.LogicArray(value * width) if width > 1 else cocotb.types.Logic(value)


@cocotb.test()
async def reset_from_levels(dut):
    current = Case("reset")
    for value in ("X", "0", "1"):
        for name in INPUTS + ("rst_n",):
            level(dut, name, value)
        await Timer(5, "ns")

        # rst_n low, no clock edge
        dut.rst_n.value = 0
        await Timer(5, "ns")
        found = unknown_bits(dut)
        current.check(f"inputs at {value}, no ref_clk edge", not found, found, unknown=sum(found.values()))

        # a ref_clk and a ph0 edge while rst_n stays low
        dut.ref_clk.value = 0
        dut.ph0.value = 0
        await Timer(5, "ns")
        dut.ref_clk.value = 1
        dut.ph0.value = 1
        await Timer(5, "ns")
        found = unknown_bits(dut)
        current.check(f"inputs at {value}, ref_clk edge", not found, found, unknown=sum(found.values()))
    current.end()
