import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.loop_filter import LoopFilter, decode

PERIOD_NS = 20


def thermometer(count):
    return (1 << count) - 1


def random_reading(rng):
    kind = rng.random()
    if kind < 0.4:
        return thermometer(rng.randint(5, 11))
    if kind < 0.6:
        return rng.choice([0x0000, 0xFFFF])
    if kind < 0.8:
        return thermometer(rng.randint(0, 16))
    return rng.getrandbits(16)


async def start(dut):
    dut.rst_n.value = 0
    dut.enable.value = 0
    dut.boost_en.value = 1
    dut.therm.value = thermometer(8)
    dut.kp.value = 0
    dut.ki.value = 0
    dut.sat_value.value = 20
    dut.ftw_init.value = 256
    cocotb.start_soon(Clock(dut.ref_clk, PERIOD_NS, unit="ns").start())
    for _ in range(3):
        await RisingEdge(dut.ref_clk)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1


async def section(dut, filt, readings):
    """Enable the filter with the model's settings and compare every cycle."""
    dut.enable.value = 0
    dut.boost_en.value = int(filt.boost)
    dut.kp.value = filt.kp
    dut.ki.value = filt.ki
    dut.sat_value.value = filt.sat_value
    dut.ftw_init.value = filt.ftw_init
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert dut.ftw.value.to_unsigned() == filt.ftw_init, "preset not loaded while disabled"
    await Timer(1, unit="ns")
    dut.enable.value = 1
    filt.reset()

    for cycle, therm in enumerate(readings):
        dut.therm.value = therm

        await FallingEdge(dut.ref_clk)
        await ReadOnly()
        error, saturated, _ = decode(therm, filt.sat_value)
        assert dut.error.value.to_signed() == error, f"cycle {cycle}: error for {therm:#06x}"
        assert bool(dut.saturated.value) == saturated, f"cycle {cycle}: saturated for {therm:#06x}"

        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        expected = filt.update(therm)
        got = dut.ftw.value.to_unsigned()
        assert got == expected, f"cycle {cycle}: ftw {got}, model {expected}, therm {therm:#06x}"
        await Timer(1, unit="ns")


@cocotb.test()
async def known_answer(dut):
    """Fixed reading of 11 ones (+3 steps), gains of 1 and 1/4 LSB per step."""
    await start(dut)
    filt = LoopFilter(kp=256, ki=1024, sat_value=20, ftw_init=100)
    readings = [thermometer(11)] * 24
    await section(dut, filt, readings)

    # hand-written trajectory: 100 + 0.75 per cycle of integral, 3 or 6 proportional
    filt.reset()
    for cycle in range(24):
        proportional = 6 if cycle < 16 else 3
        expected = int(100 + 0.75 * cycle + proportional + 0.5)
        assert filt.update(thermometer(11)) == expected


@cocotb.test()
async def known_answer_without_boost(dut):
    """The same reading with the boost off, as in manual mode: 3 proportional from the first cycle."""
    await start(dut)
    filt = LoopFilter(kp=256, ki=1024, sat_value=20, ftw_init=100, boost=False)
    await section(dut, filt, [thermometer(11)] * 20)

    filt.reset()
    for cycle in range(20):
        assert filt.update(thermometer(11)) == int(100 + 0.75 * cycle + 3 + 0.5)
    filt = LoopFilter(kp=256, ki=1024, sat_value=20, ftw_init=100, boost=False)
    assert filt.update(thermometer(5)) == 97


@cocotb.test()
async def random_readings(dut):
    await start(dut)
    rng = random.Random(7)
    for _ in range(16):
        filt = LoopFilter(
            kp=rng.randint(0, 4095),
            ki=rng.randint(0, 4095),
            sat_value=rng.choice([0, 16, 20, 24, 31, rng.randint(0, 31)]),
            ftw_init=rng.choice([0, 511, rng.randint(0, 511)]),
            boost=rng.random() < 0.7,
        )
        readings = [random_reading(rng) for _ in range(rng.randint(20, 120))]
        await section(dut, filt, readings)


@cocotb.test()
async def saturated_runs(dut):
    """Long saturated runs pin the word at both ends, then the sign reverses."""
    await start(dut)
    rng = random.Random(11)
    for kp, ki, sat_value in [(4095, 4095, 31), (300, 2000, 20), (0, 50, 16)]:
        filt = LoopFilter(kp=kp, ki=ki, sat_value=sat_value, ftw_init=rng.randint(100, 400))
        readings = [0xFFFF] * 80 + [0x0000] * 160 + [0xFFFF] * 40 + [thermometer(9)] * 20
        await section(dut, filt, readings)


@cocotb.test()
async def reset_mid_run(dut):
    """Reset gives the mid-range word, and the preset and gain boost restart after it."""
    await start(dut)
    filt = LoopFilter(kp=1000, ki=800, sat_value=20, ftw_init=300)
    await section(dut, filt, [thermometer(12)] * 10)

    dut.rst_n.value = 0
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert dut.ftw.value.to_unsigned() == 256
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    await section(dut, filt, [thermometer(4)] * 20)
