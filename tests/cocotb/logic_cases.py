import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from logic_pair import OUTPUTS, Pair, PERIOD_NS, unknown_bits
from logic_scenarios import CASES


def make_case(name, body):
    async def case(dut):
        pair = Pair(dut)
        await pair.reset()
        await body(pair)

    case.__name__ = case.__qualname__ = name
    case.__doc__ = body.__doc__
    return cocotb.test()(case)


for case_name, case_body in CASES.items():
    globals()[case_name] = make_case(case_name, case_body)


@cocotb.test()
async def reset_outputs(dut):
    """Unknown output bits from reset, asserted before any clock edge, to 16 cycles after it.

    The analog inputs are left undriven, as they can be at power-up.
    """
    def unknown():
        return sum(unknown_bits(getattr(dut, name).value) for name in OUTPUTS)

    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.ref_clk.value = 0
    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    counts = [unknown()]
    cocotb.start_soon(Clock(dut.ref_clk, PERIOD_NS, unit="ns").start())
    for _ in range(3):
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        counts.append(unknown())
    dut.rst_n.value = 1
    for _ in range(16):
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        counts.append(unknown())
    path = os.environ.get("LOGIC_RESET_RESULT")
    if path:
        with open(path, "w") as handle:
            json.dump({"reset_unknown_outputs": max(counts), "counts": counts}, handle)
