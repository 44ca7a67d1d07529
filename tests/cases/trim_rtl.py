# RTL gain trim around the nominal plant

import cocotb

from model import plant, trim
from model.rtl import CONF, LATCH_NS, Sequence

MEAS_COUNT, ICP_DIVIDE, RUN = 6, 21, 24
LOCK_LIMIT = 4000


async def calibrate(dut, sequence, n, speed):
    """Count windows, counts and written codes of one cold start up to lock."""
    dut.rst_n.value = 0
    await sequence.cycles(1)
    sequence.plant = plant.Plant(plant.nominal_params(), speed=speed, seed=n)
    await sequence.cycles(1)
    dut.rst_n.value = 1
    await sequence.write(CONF, n)
    windows, counts, length, held = [], None, 0, False
    for _ in range(LOCK_LIMIT):
        await sequence.edge(LATCH_NS + 1)
        state = int(dut.state.value)
        if state == MEAS_COUNT:
            length += 1
            held = bool(int(dut.hold_up.value) or int(dut.hold_dn.value))
        elif length:
            windows.append((held, length))
            length = 0
        # Kdac sum difference, and the sums of the up and the dn counts
        if state == ICP_DIVIDE:
            counts = (int(dut.kdac_count.value), int(dut.a_sum.value), int(dut.b_sum.value))
        if int(dut.locked.value):
            codes = (int(dut.icp.value), int(dut.ki_q.value), int(dut.ratio.value))
            return windows, counts, codes
    raise AssertionError(f"N {n}: no lock within {LOCK_LIMIT} cycles, state {int(dut.state.value)}")


@cocotb.test()
async def held_counts_and_codes(dut):
    sequence = Sequence(dut, plant.Plant(plant.nominal_params()))
    found = []
    for n, speed in ((24, 1.0), (12, 1.08), (18, 0.93)):
        windows, (kdac, up, dn), codes = await calibrate(dut, sequence, n, speed)
        dut._log.info("N %d, speed %.2f: count windows %s, Kdac count %d, Kprop sums %d and %d, "
                      "icp %d, ki %d, m %d", n, speed, windows, kdac, up, dn, *codes)
        held = [length for is_held, length in windows if is_held]
        plain = [length for is_held, length in windows if not is_held]
        assert held == [trim.KPROP_COUNT_CYCLES] * 4, f"held count windows {held}"
        assert plain and set(plain) == {trim.KDAC_COUNT_CYCLES}, f"count windows {plain}"
        expected = trim.counted_codes(kdac, up - dn, n)
        assert codes == expected, f"RTL wrote icp, ki, m {codes}, the Python trim gives {expected}"
        found.append((n, up - dn, codes[0]))

    # a larger Kprop count writes a smaller icp at the same N, and N scales it
    dut._log.info("Kprop counts and icp: %s", found)
    assert len({count for _, count, _ in found}) == len(found)
