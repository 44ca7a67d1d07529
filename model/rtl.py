# Loop model around the RTL filter under cocotb

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.blocks import TREF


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
    dut.load_word.value = codes["integ"] << 6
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
