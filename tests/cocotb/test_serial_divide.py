import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from model.logic import DIVIDE_STEPS, divide


async def quotient(dut, numerator, denominator):
    """Start a division and return (quotient, cycles until done)."""
    dut.numerator.value = numerator
    dut.denominator.value = denominator
    dut.start.value = 1
    await RisingEdge(dut.ref_clk)
    await Timer(1, unit="ns")
    dut.start.value = 0
    for cycles in range(1, 40):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if dut.done.value:
            result = dut.quotient.value.to_unsigned()
            await Timer(1, unit="ns")
            return result, cycles
        await Timer(1, unit="ns")
    raise AssertionError("no done pulse")


@cocotb.test()
async def against_model(dut):
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.numerator.value = 0
    dut.denominator.value = 1
    cocotb.start_soon(Clock(dut.ref_clk, 20, unit="ns").start())
    await RisingEdge(dut.ref_clk)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1

    # operands wider than the instance's WIDTH are never presented
    width = int(dut.WIDTH.value)
    top = 2**width - 1
    rng = random.Random(2)
    cases = [(100, 7), (7, 100), (65535 * 3, 3), (65536 * 3, 3), (5, 0), (0, 9), (top, 1),
             (top, 2 ** (width - 1)), (2**16 * 200 - 1, 200), (2**16 * 200, 200)]
    for _ in range(300):
        denominator = rng.randint(1, 2 ** rng.randint(1, width - 1))
        cases.append((rng.randint(0, min(top, denominator * 2**rng.randint(0, 17))), denominator))
    for numerator, denominator in cases:
        result, cycles = await quotient(dut, numerator, denominator)
        assert cycles == DIVIDE_STEPS, f"{numerator} / {denominator} took {cycles} cycles"
        assert result == divide(numerator, denominator), f"{numerator} / {denominator} gave {result}"
