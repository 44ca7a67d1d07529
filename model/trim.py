# Gain trim arithmetic

from model.constants import HOLD_CODE, ICP_LSB, TREF, TRIM_SPAN

ALPHA = 0.20
ZETA = 1.2
BETA = (ALPHA / (2 * ZETA)) ** 2
# trim counts in reference cycles, as the calibration takes them
KDAC_COUNT_CYCLES = 16
KPROP_COUNT_CYCLES = 32
# each gain is counted in the order A, B, B, A, so every difference sums two windows of each side
COUNT_REPEATS = 2
# expected range of the Kprop sum, as the RTL's KPROP_MIN and KPROP_MAX
KPROP_RANGE = (24, 512)


def trim_counts(kdac_hz, kprop_hz_per_a):
    """Differences of the calibration's count sums in whole ring cycles: Kdac over
    2 TRIM_SPAN codes in two windows of 16 cycles, and Kprop between up and dn held in two of 32."""
    kdac_count = round(COUNT_REPEATS * KDAC_COUNT_CYCLES * TREF * 2 * TRIM_SPAN * kdac_hz)
    kprop_count = round(COUNT_REPEATS * KPROP_COUNT_CYCLES * TREF * 2 * HOLD_CODE * ICP_LSB * kprop_hz_per_a)
    return kdac_count, kprop_count


def counted_codes(kdac_count, kprop_count, n):
    """icp, Ki shift and m from the two counts with the RTL's integer arithmetic; None where the RTL fails.

    Both counts are sums over two windows of each side. icp = round(0.2 N 8 C / Kprop count) for
    C = 64 cycles, which is 0.2 N 512 / count, and m = round(2^ki 9/32 Kdac count) at the smallest
    ki that puts m in 8..31. Kdac must lie within 1/80 to 1/5 of 16 N per 16 cycles.
    """
    target = KDAC_COUNT_CYCLES * n
    if kdac_count <= 0 or kdac_count * 40 < target or kdac_count * 5 > 2 * target:
        return None
    if not KPROP_RANGE[0] <= kprop_count <= KPROP_RANGE[1]:
        return None
    scale = 16 * COUNT_REPEATS * KPROP_COUNT_CYCLES
    icp = (n * scale + kprop_count * 5) // (kprop_count * 10)
    if not 1 <= icp <= 63:
        return None
    for ki in range(5):
        ratio = ((kdac_count * 9 << ki) + 16) >> 5
        if 8 <= ratio <= 31:
            return icp, ki, ratio
    return None


def gains(kdac_hz, kprop_hz_per_a, n):
    """Pump code, Ki shift and discharge ratio as the calibration counts and writes them,
    with the alpha and beta that they give; None when out of reach."""
    if not kdac_hz > 0 or not kprop_hz_per_a > 0:
        return None
    found = counted_codes(*trim_counts(kdac_hz, kprop_hz_per_a), n)
    if found is None:
        return None
    icp, ki, ratio = found
    alpha = kprop_hz_per_a * icp * ICP_LSB * TREF / n
    beta = (2 ** ki / 4) * (64 / ratio) * kdac_hz * TREF
    return icp, ki, ratio, alpha, beta
