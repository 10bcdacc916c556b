import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from model.logic import Logic

PERIOD_NS = 20
OUTPUTS = ["band", "ftw", "dtc_code", "div_n", "div_rst", "slip", "slip_dir", "helper_en", "dco_en",
           "bias_en", "cnt_win", "cnt_clr", "locked", "reg_rdata"]


class Mismatch(AssertionError):
    pass


def unknown_bits(value):
    text = str(value).lower()
    return sum(text.count(letter) for letter in "xzuw-")


class Pair:
    """metsync_logic and its Python copy driven with the same inputs, compared every cycle."""

    def __init__(self, dut):
        self.dut = dut
        self.model = Logic()
        self.cycles = 0
        self.outputs = dict(self.model.outputs)
        self.read_address = 0

    async def reset(self, cycles=3):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.therm.value = 0x00FF
        dut.din.value = 0
        dut.cnt.value = 0
        cocotb.start_soon(Clock(dut.ref_clk, PERIOD_NS, unit="ns").start())
        for _ in range(cycles):
            await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        dut.rst_n.value = 1
        self.model.reset()

    async def reset_again(self):
        """Reset in mid-run, with the clock going on."""
        self.dut.rst_n.value = 0
        await RisingEdge(self.dut.ref_clk)
        await RisingEdge(self.dut.ref_clk)
        await Timer(1, unit="ns")
        self.dut.rst_n.value = 1
        self.model.reset()
        self.outputs = dict(self.model.outputs)

    def rtl_outputs(self):
        result = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise Mismatch(f"cycle {self.cycles}: {name} is {value}")
            result[name] = value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)
        return result

    async def cycle(self, therm, din, cnt, write=None):
        """One reference cycle; write is (address, data) or None."""
        dut = self.dut
        dut.therm.value = therm & 0xFFFF
        dut.din.value = din & 1
        dut.cnt.value = cnt & 0xFFF
        if write is None:
            dut.reg_write.value = 0
            dut.reg_addr.value = self.read_address
            dut.reg_wdata.value = 0
        else:
            dut.reg_write.value = 1
            dut.reg_addr.value = write[0] & 0x1F
            dut.reg_wdata.value = write[1] & 0xFFFF
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        rtl = self.rtl_outputs()
        if write is None:
            expected = self.model.cycle(therm, din, cnt, 0, self.read_address, 0)
        else:
            expected = self.model.cycle(therm, din, cnt, 1, write[0] & 0x1F, write[1] & 0xFFFF)
        self.cycles += 1
        if rtl != expected:
            differ = {name: (rtl[name], expected[name]) for name in OUTPUTS if rtl[name] != expected[name]}
            raise Mismatch(f"cycle {self.cycles}: rtl against model {differ}")
        await Timer(1, unit="ns")
        self.outputs = rtl
        return rtl


class ModelPair:
    """The Python copy alone, with the interface of Pair."""

    def __init__(self):
        self.model = Logic()
        self.outputs = dict(self.model.outputs)
        self.read_address = 0

    async def reset_again(self):
        self.model.reset()
        self.outputs = dict(self.model.outputs)

    async def cycle(self, therm, din, cnt, write=None):
        if write is None:
            self.outputs = self.model.cycle(therm, din, cnt, 0, self.read_address, 0)
        else:
            self.outputs = self.model.cycle(therm, din, cnt, 1, write[0] & 0x1F, write[1] & 0xFFFF)
        return self.outputs
