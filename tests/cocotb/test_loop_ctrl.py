import os
import random

import cocotb
from cocotb.triggers import ReadOnly, Timer

from model.loop_filter import LoopFilter

HALF_PERIOD_NS = 10
PRESETS = {name: int(os.environ[f"LOOP_CTRL_{name}"]) for name in
           ("BAND", "FTW_INIT", "DTC_CODE", "N_DIV", "KP", "KI", "SAT")}
START_CYCLES = 2


class Inputs:
    """ctrl_in is one packed vector, so the clock is driven bit by bit here."""

    def __init__(self, dut):
        self.dut = dut
        self.ref_clk = 0
        self.rst_n = 0
        self.therm = 0x00FF

    def apply(self):
        self.dut.ctrl_in.value = (self.therm << 2) | (self.rst_n << 1) | self.ref_clk

    async def cycle(self):
        """One reference cycle from just after a rising edge; returns ctrl_out."""
        await Timer(HALF_PERIOD_NS, unit="ns")
        self.ref_clk = 0
        self.apply()
        await Timer(HALF_PERIOD_NS, unit="ns")
        self.ref_clk = 1
        self.apply()
        await ReadOnly()
        value = self.dut.ctrl_out.value
        await Timer(1, unit="ps")
        return value


def field(value, low, width):
    return (value.to_unsigned() >> low) & ((1 << width) - 1)


@cocotb.test()
async def no_unknown_after_reset(dut):
    inputs = Inputs(dut)
    inputs.apply()
    for _ in range(3):
        await inputs.cycle()

    value = await inputs.cycle()
    assert value.is_resolvable, f"unknown output in reset: {value}"
    assert field(value, 0, 9) == PRESETS["FTW_INIT"]
    assert field(value, 28, 1) == 1, "div_rst low in reset"

    inputs.rst_n = 1
    inputs.apply()
    rng = random.Random(9)
    filt = LoopFilter(PRESETS["KP"], PRESETS["KI"], PRESETS["SAT"], PRESETS["FTW_INIT"])
    therm = inputs.therm
    for cycle in range(60):
        value = await inputs.cycle()
        assert value.is_resolvable, f"cycle {cycle}: unknown output {value}"
        if cycle < START_CYCLES:
            assert field(value, 0, 9) == PRESETS["FTW_INIT"], f"cycle {cycle}: filter closed early"
        else:
            assert field(value, 0, 9) == filt.update(therm), f"cycle {cycle}: ftw"
        assert field(value, 28, 1) == 0, "div_rst after reset"
        assert field(value, 9, 4) == PRESETS["BAND"]
        assert field(value, 13, 5) == PRESETS["DTC_CODE"]
        assert field(value, 18, 5) == PRESETS["N_DIV"] % 32
        assert field(value, 23, 3) == 0, "slip, slip_dir and helper_en"
        assert field(value, 26, 2) == 3, "dco_en and bias_en"
        assert field(value, 29, 2) == 0, "cnt_win and cnt_clr"

        therm = rng.choice([0x00FF, 0x01FF, 0x007F, 0xFFFF, 0x0000, rng.getrandbits(16)])
        inputs.therm = therm
        inputs.apply()


@cocotb.test()
async def locks_on_zero_error(dut):
    inputs = Inputs(dut)
    inputs.apply()
    for _ in range(3):
        await inputs.cycle()
    inputs.rst_n = 1
    inputs.apply()

    for cycle in range(16 + START_CYCLES):
        value = await inputs.cycle()
        assert field(value, 31, 1) == int(cycle == 15 + START_CYCLES), f"locked at cycle {cycle}"

    inputs.therm = 0xFFFF
    inputs.apply()
    await inputs.cycle()
    value = await inputs.cycle()
    assert field(value, 31, 1) == 0, "lock kept after two saturated readings"
