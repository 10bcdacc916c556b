import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from model.loop_filter import LockDetect

PERIOD_NS = 20
GOOD = (0, False)
SATURATED = (8, True)


async def start(dut):
    dut.rst_n.value = 0
    dut.enable.value = 1
    dut.error.value = 0
    dut.saturated.value = 0
    cocotb.start_soon(Clock(dut.ref_clk, PERIOD_NS, unit="ns").start())
    for _ in range(3):
        await RisingEdge(dut.ref_clk)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1


async def reading(dut, error, saturated):
    """Apply one reading and return (locked, lock_lost) after the next rising edge."""
    dut.error.value = error & 0x3F
    dut.saturated.value = int(saturated)
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    result = (bool(dut.locked.value), bool(dut.lock_lost.value))
    await Timer(1, unit="ns")
    return result


async def lock(dut):
    for _ in range(16):
        locked, _ = await reading(dut, *GOOD)
    assert locked


@cocotb.test()
async def lock_after_16_good(dut):
    await start(dut)
    errors = [2, -2, 1, 0, -1, 2, 0, 0, -2, 1, 1, 0, -1, 2, -2]
    for error in errors:
        locked, _ = await reading(dut, error, False)
        assert not locked

    # a reading of 3 steps restarts the count
    locked, _ = await reading(dut, 3, False)
    assert not locked
    for _ in range(15):
        locked, _ = await reading(dut, -2, False)
        assert not locked
    locked, lost = await reading(dut, 0, False)
    assert locked and not lost


@cocotb.test()
async def loss_on_saturated_run(dut):
    """The second successive saturated reading already falls within 64 cycles."""
    await start(dut)
    await lock(dut)
    locked, lost = await reading(dut, *SATURATED)
    assert locked and not lost
    locked, lost = await reading(dut, -8, True)
    assert not locked and lost
    locked, lost = await reading(dut, *SATURATED)
    assert not locked and not lost, "lock_lost must be a single-cycle pulse"


@cocotb.test()
async def loss_on_two_within_64(dut):
    await start(dut)
    await lock(dut)
    await reading(dut, *SATURATED)
    for _ in range(62):
        locked, lost = await reading(dut, *GOOD)
        assert locked and not lost
    locked, lost = await reading(dut, *SATURATED)
    assert not locked and lost, "second saturated reading 63 cycles later"


@cocotb.test()
async def no_loss_64_apart(dut):
    await start(dut)
    await lock(dut)
    for _ in range(3):
        await reading(dut, *SATURATED)
        for _ in range(63):
            locked, lost = await reading(dut, *GOOD)
            assert locked and not lost
    locked, lost = await reading(dut, *SATURATED)
    assert locked and not lost
    locked, lost = await reading(dut, *SATURATED)
    assert not locked and lost


@cocotb.test()
async def not_armed_before_lock(dut):
    await start(dut)
    rng = random.Random(3)
    for _ in range(200):
        if rng.random() < 0.5:
            locked, lost = await reading(dut, rng.choice([-8, 8]), True)
        else:
            locked, lost = await reading(dut, rng.randint(-7, 7), False)
        assert not lost
        if locked:
            break
    for _ in range(40):
        locked, lost = await reading(dut, rng.choice([-8, 8]), True)
        assert not locked and not lost


@cocotb.test()
async def random_against_model(dut):
    await start(dut)
    rng = random.Random(5)
    model = LockDetect()
    for cycle in range(3000):
        phase = (cycle // 150) % 3
        if phase == 0:
            error = rng.randint(-3, 3)
            saturated = rng.random() < 0.02
        elif phase == 1:
            error = rng.randint(-2, 2)
            saturated = rng.random() < 0.01
        else:
            error = rng.randint(-8, 8)
            saturated = rng.random() < 0.05
        if saturated:
            error = rng.choice([-8, 8])
        expected = model.update(error, saturated)
        got = await reading(dut, error, saturated)
        assert got == expected, f"cycle {cycle}: rtl {got}, model {expected}"
