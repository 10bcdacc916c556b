import random
from pathlib import Path

import cocotb

from logic_pair import Pair
from model import plant
from model.logic import ADDRESS, F_REF, RESET, SEARCH_WINDOW, table_writes, tracking_gains
from model.params import BlockParams

CASE = Path(__file__).resolve().parents[1] / "cases" / "logic_block_params.json"


def thermometer(count):
    return (1 << count) - 1


def random_write(rng):
    address = rng.choice([0, 1, 1, 1, 2, 3, 4, 5, 6, 6, 7, 8, 9, 10, 11, 16, 31])
    kind = rng.random()
    if kind < 0.15:
        data = rng.getrandbits(16)
    elif kind < 0.25:
        data = 0
    elif address == 0:
        data = rng.choice([1, 1, 1, 3, 4, 0, 2])
    elif address == 1:
        data = rng.randint(6, 18)
    else:
        data = rng.randint(1, 600)
    return address, data


@cocotb.test()
async def random_inputs(dut):
    """Random readings, counts and register writes, refused ones among them."""
    pair = Pair(dut)
    await pair.reset()
    rng = random.Random(17)
    count = 0
    for cycle in range(30000):
        if cycle % 3000 == 0:
            count = rng.randint(200, 1800)
        kind = rng.random()
        if kind < 0.5:
            therm = thermometer(rng.randint(6, 10))
        elif kind < 0.8:
            therm = rng.choice([0, 0xFFFF])
        elif kind < 0.95:
            therm = thermometer(rng.randint(0, 16))
        else:
            therm = rng.getrandbits(16)
        din = int(rng.random() < 0.5)
        cnt = count + rng.randint(-40, 40)
        write = None
        if cycle < 3 or rng.random() < 0.01:
            write = (ADDRESS["CONTROL"], 1) if cycle == 1 else random_write(rng)
        if rng.random() < 0.05:
            pair.read_address = rng.randint(0, 31)
        await pair.cycle(therm, din, cnt, write)


@cocotb.test()
async def closed_on_plant(dut):
    """Cold start, N steps, drift and slips with the plant model in the loop."""
    params = BlockParams.load(CASE)
    pair = Pair(dut)
    await pair.reset()
    dco = plant.Plant(params, n=16, band=8, ftw=256)
    reading = dict(therm=0x00FF, din=0, cnt=0)
    script = {1: (ADDRESS["DIVIDE"], 12), 2: (ADDRESS["CONTROL"], 1)}
    for n, at in zip([16, 8, 11, 16, 9], range(4000, 10000, 1200)):
        script[at] = (ADDRESS["DIVIDE"], n)
    script[9700] = (ADDRESS["GAIN_P"], 80)
    pair.read_address = 16
    for cycle in range(11000):
        if cycle == 10000:
            dco.drift = 0.02
        if cycle in (7000, 7100):
            dco.inject_slip(1)
        outputs = await pair.cycle(reading["therm"], reading["din"], reading["cnt"], script.get(cycle))
        reading = dco.cycle(outputs)
    assert pair.model.regs.kp != RESET["KP"], "gains never computed"


@cocotb.test()
async def garbled_tables(dut):
    """KP and KI from a band without width, and with the target below and above the band,
    as tracking_gains gives them."""
    pair = Pair(dut)
    await pair.reset()
    n = 10
    for ends in ((640, 640), (700, 800), (500, 600), (700, 650)):
        counts = [(4000, 4001)] * 16
        counts[5] = ends
        low = [low * F_REF / SEARCH_WINDOW for low, _ in counts]
        high = [high * F_REF / SEARCH_WINDOW for _, high in counts]
        writes = table_writes(low, high) + [(ADDRESS["TDC_SCALE"], 700), (ADDRESS["DIVIDE"], n),
                                            (ADDRESS["CONTROL"], 3)]
        for write in writes:
            await pair.cycle(0x00FF, 0, 32 * n, write)
        for _ in range(250):
            await pair.cycle(0x00FF, 0, 32 * n)
        band = pair.outputs["band"]
        assert band == 5, f"band {band} chosen for a table with {ends}"
        gains = []
        for name in ("KP", "KI"):
            pair.read_address = ADDRESS[name]
            await pair.cycle(0x00FF, 0, 32 * n)
            await pair.cycle(0x00FF, 0, 32 * n)
            gains.append(pair.outputs["reg_rdata"])
        expected = tracking_gains(low, high, 700, n, band)
        assert tuple(gains) == expected, f"KP, KI {gains} for a band of {ends}, {expected} expected"
        await pair.reset_again()
