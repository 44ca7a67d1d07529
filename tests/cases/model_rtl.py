# RTL filter in the loop model against the Python filter

import cocotb

from model import blocks, logic, loop
from model.constants import FREF
from model.rtl import run_rtl

RING = (0.53e-9, -0.11e-9, 0.01e-9, 0.038e-9, -0.019e-9, 0.0, 0.038e-9, -0.014e-9, 0.002e-9)
CYCLES = 150


def ring_params():
    return blocks.Params(
        corner="test", vdd=1.8, ring_coeffs=RING, ring_fit_error=0.0, ring_check_error=0.0,
        tail_offset=60e-6, tail_per_code=100e-9, tail_per_band=0.0, gm_r=1.4,
        icp_up_lsb=2.5e-6, icp_dn_lsb=2.45e-6, r_prop=10e3, ripple_tau=4e-9, reset_overlap=100e-12,
        t2d_gain=1.0, t2d_offset_up=0.3, t2d_offset_dn=0.4, fb_latency=0, fb_delay=90e-12, checks={})


async def compare(dut, n, step, preset_error, ki=None):
    params = ring_params()
    codes = loop.trim(params, n)
    if ki is not None:
        codes = dict(codes, ki=ki)
    ring = loop.fitted_to(params, codes["band"], codes["integ"], n * FREF * (1 + preset_error))
    expected = loop.Loop(ring, codes, n, logic.Filter(codes["integ"], codes["ki"])).run(CYCLES, step)
    model = loop.Loop(ring, codes, n, None)
    errors = await run_rtl(dut, model, codes, CYCLES, step)
    dut._log.info(f"N {n}, ki {codes['ki']}: errors from {errors[0] * 1e12:.0f} ps to {errors[-1] * 1e12:.1f} ps")
    for k, (got, want) in enumerate(zip(errors, expected)):
        assert got == want, f"cycle {k}: RTL loop {got * 1e12:.3f} ps, Python loop {want * 1e12:.3f} ps"


@cocotb.test()
async def step_with_fast_preset(dut):
    await compare(dut, 24, 1e-9, 0.003)


@cocotb.test()
async def step_with_slow_preset_ki_3(dut):
    await compare(dut, 12, -1.5e-9, -0.005, ki=3)
