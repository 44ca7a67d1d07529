# Loop model around the RTL under cocotb

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.constants import TREF
from model.plant import LIMITS, Controls


async def run_rtl(dut, model, codes, cycles, first_error):
    """Phase error per reference edge with the RTL's ophid_filter in the loop.

    The model's Loop gives each edge's converter result, the result is driven onto
    cnt, sign and ovr before the next rising edge of clk, and the dac that the filter
    shows after that edge drives the ring from it on.
    """
    period_ns = round(TREF * 1e9)
    cocotb_clock = Clock(dut.clk, period_ns, unit="ns")
    cocotb_clock.start()

    # reset, then load the preset word with the loop still open
    for name in ("cnt", "sign", "ovr", "live", "hold", "load", "load_word"):
        getattr(dut, name).value = 0
    dut.ki.value = codes["ki"]
    dut.rst_n.value = 0
    await Timer(period_ns // 4, unit="ns")
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.load.value = 1
    dut.load_word.value = codes["integ"] << (len(dut.load_word) - 11)
    await FallingEdge(dut.clk)
    dut.load.value = 0
    if int(dut.dac.value) != codes["integ"]:
        raise AssertionError(f"filter shows dac {int(dut.dac.value)} after loading {codes['integ']}")

    # close the loop
    errors = []
    walk = model.steps(first_error)
    error, result = next(walk)
    for k in range(cycles):
        errors.append(error)
        if k + 1 == cycles:
            break
        count, sign, ovr = result
        dut.cnt.value = min(count, 1023)
        dut.sign.value = sign
        dut.ovr.value = ovr
        dut.live.value = 1
        await RisingEdge(dut.clk)
        await ReadOnly()
        code = int(dut.dac.value)
        await FallingEdge(dut.clk)
        error, result = walk.send(code)
    return errors


# Whole logic around the per-cycle plant

ENABLE, STANDBY, OUT_EN = 1, 2, 8
CTRL, CONF = 0, 1
FAIL_STATE = 28
LATCH_NS = 15


class Sequence:
    """ophid_logic under cocotb with model.plant's Plant answering every reference cycle.

    The plant reads the logic's outputs 15 ns after each rising edge of clk, and its
    T2D result is driven at once, so the logic samples it on the next edge.
    """

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.cycle = 0
        self.period_ns = round(TREF * 1e9)
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "cnt", "sign", "ovr"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        Clock(dut.clk, self.period_ns, unit="ns").start(start_high=False)
        cocotb.start_soon(self.drive())

    async def drive(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await Timer(LATCH_NS, unit="ns")
            if dut.rst_n.value != 1:
                self.plant.step(Controls())
                continue
            outputs = Controls(**{name: int(getattr(dut, name).value) for name in LIMITS})
            dut.cnt.value, dut.sign.value, dut.ovr.value = self.plant.step(outputs)
            self.cycle += 1

    async def edge(self, offset_ns=2):
        await RisingEdge(self.dut.clk)
        await Timer(offset_ns, unit="ns")

    async def write(self, index, data):
        dut = self.dut
        await self.edge()
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
        dut.paddr.value, dut.pwdata.value = index, data
        await self.edge()
        dut.penable.value = 1
        await self.edge()
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    async def cycles(self, count):
        for _ in range(count):
            await self.edge(LATCH_NS + 1)

    async def cold_start(self, plant, n, limit):
        """Reference cycles from the release of reset until locked rises, or None at cal_fail or the limit."""
        dut = self.dut
        dut.rst_n.value = 0
        await self.cycles(1)
        self.plant = plant
        await self.cycles(1)
        dut.rst_n.value = 1
        start = self.cycle
        await self.write(CONF, n)
        while self.cycle - start < limit:
            await self.edge(LATCH_NS + 1)
            if int(dut.locked.value):
                return self.cycle - start
            if int(dut.state.value) == FAIL_STATE:
                return None
        return None

    async def wake(self, shift, cycles, standby_cycles=50):
        """Standby, a relative ring shift, and the wake: the phase error of every cycle from it (None without fb)."""
        await self.write(CTRL, ENABLE | STANDBY | OUT_EN)
        await self.cycles(standby_cycles)
        self.plant.temperature *= 1 + shift
        await self.write(CTRL, ENABLE | OUT_EN)
        errors = []
        for _ in range(cycles):
            await self.edge(LATCH_NS + 1)
            errors.append(self.plant.error)
        return errors, bool(int(self.dut.locked.value))
