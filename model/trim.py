# Gain trim arithmetic

from model.constants import HOLD_CODE, ICP_LSB, TREF, TRIM_SPAN

ALPHA = 0.20
ZETA = 1.2
BETA = (ALPHA / (2 * ZETA)) ** 2
# trim counts in reference cycles, as the calibration takes them
KDAC_COUNT_CYCLES = 16
KPROP_COUNT_CYCLES = 32


def trim_counts(kdac_hz, kprop_hz_per_a):
    """Held differences of the calibration's counts in whole ring cycles: Kdac over
    2 TRIM_SPAN codes in 16 cycles, and Kprop between up and dn held in 32."""
    kdac_count = round(KDAC_COUNT_CYCLES * TREF * 2 * TRIM_SPAN * kdac_hz)
    kprop_count = round(KPROP_COUNT_CYCLES * TREF * 2 * HOLD_CODE * ICP_LSB * kprop_hz_per_a)
    return kdac_count, kprop_count


def counted_codes(kdac_count, kprop_count, n):
    """icp, Ki shift and m from the two counts with the RTL's integer arithmetic; None where the RTL fails.

    icp = round(0.2 N 8 C / Kprop count) for a count of C cycles, which is 0.2 N 256 / count at 32, and
    m = round(2^ki 9/16 Kdac count) at the smallest ki that puts m in 8..31.
    """
    target = KDAC_COUNT_CYCLES * n
    if kdac_count <= 0 or kprop_count <= 0 or kdac_count * 80 < target or kdac_count * 5 > target:
        return None
    scale = 16 * KPROP_COUNT_CYCLES
    icp = (n * scale + kprop_count * 5) // (kprop_count * 10)
    if not 1 <= icp <= 63:
        return None
    for ki in range(5):
        ratio = ((kdac_count * 9 << ki) + 8) >> 4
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
