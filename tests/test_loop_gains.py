# Gain trim arithmetic of the lock run

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import constants, trim  # noqa: E402

KDAC = 234e3
KPROP = 2.3e12


def test_design_point():
    icp, ki, ratio, alpha, beta = loop.loop_gains(KDAC, KPROP, 24)
    print(f"icp {icp}, ki {ki}, m {ratio}, alpha {alpha:.4f}, beta {beta:.5f}")
    assert alpha == pytest.approx(0.20, rel=0.03)
    assert alpha / (2 * beta ** 0.5) == pytest.approx(1.2, rel=0.06)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)], ids=["rising", "falling"])
def test_ratio_follows_kdac(first, second):
    # m grows with Kdac and icp falls with it, so alpha and beta hold
    one = loop.loop_gains(KDAC * first, KPROP * first, 24)
    two = loop.loop_gains(KDAC * second, KPROP * second, 24)
    weight_one = one[2] / 2 ** one[1]
    weight_two = two[2] / 2 ** two[1]
    print(f"Kdac x{first}: {one}, Kdac x{second}: {two}")
    assert weight_two / weight_one == pytest.approx(second / first, rel=0.1)
    assert one[0] / two[0] == pytest.approx(second / first, rel=0.1)
    assert one[3] == pytest.approx(two[3], rel=0.05)
    assert one[4] == pytest.approx(two[4], rel=0.1)


def test_icp_follows_n():
    low = loop.loop_gains(KDAC, KPROP, 12)
    high = loop.loop_gains(KDAC, KPROP, 24)
    assert high[0] / low[0] == pytest.approx(2.0, rel=0.06)


@pytest.mark.parametrize("kdac, kprop", [(0.0, KPROP), (KDAC, -1.0), (KDAC * 100, KPROP), (KDAC, KPROP * 100)])
def test_out_of_reach(kdac, kprop):
    assert loop.loop_gains(kdac, kprop, 24) is None


# Trim counts and the RTL's integer arithmetic

def test_counts_span_their_cycles():
    kdac_count, kprop_count = trim.trim_counts(KDAC, KPROP)
    # two windows of 16 cycles over 256 codes, and two of 32 cycles between up and dn held at code 4
    assert kdac_count == round(2 * 16 * constants.TREF * 256 * KDAC)
    assert kprop_count == round(2 * 32 * constants.TREF * 8 * constants.ICP_LSB * KPROP)
    print(f"Kdac count {kdac_count}, Kprop count {kprop_count}")


@pytest.mark.parametrize("n, kprop_count, icp", [(24, 120, 20), (24, 104, 24), (12, 86, 14), (12, 40, 31), (24, 38, 65)])
def test_icp_from_kprop_count(n, kprop_count, icp):
    # icp = round(102.4 N / count), the last case above the 6-bit pump
    found = trim.counted_codes(36, kprop_count, n)
    if icp > 63:
        assert found is None
    else:
        assert found[0] == icp


@pytest.mark.parametrize("first, second", [(38, 42), (42, 38)], ids=["rising", "falling"])
def test_icp_falls_as_kprop_count_rises(first, second):
    one = trim.counted_codes(36, first, 18)
    two = trim.counted_codes(36, second, 18)
    print(f"Kprop count {first}: icp {one[0]}, count {second}: icp {two[0]}")
    assert (one[0] > two[0]) == (first < second)
    assert one[0] * first == pytest.approx(two[0] * second, rel=0.06)
    assert one[1:] == two[1:]


@pytest.mark.parametrize("first, second", [(24, 50), (50, 24)], ids=["rising", "falling"])
def test_ratio_from_kdac_count(first, second):
    # m = round(2^ki 9/32 count) at the smallest ki with m in 8..31
    one = trim.counted_codes(first, 80, 24)
    two = trim.counted_codes(second, 80, 24)
    for count, (_, ki, ratio) in ((first, one), (second, two)):
        assert ratio == ((count * 9 << ki) + 16) >> 5
        assert 8 <= ratio <= 31
        assert ki == 0 or ((count * 9 << (ki - 1)) + 16) >> 5 < 8
    # m / 2^ki follows the Kdac count, so beta holds
    weights = [ratio / 2 ** ki / count for count, (_, ki, ratio) in ((first, one), (second, two))]
    assert weights[0] == pytest.approx(weights[1], rel=0.1)


@pytest.mark.parametrize("kdac_count, kprop_count",
                         [(0, 80), (36, 0), (36, -6), (9, 80), (154, 80), (36, 23), (36, 513)])
def test_counts_out_of_range_fail(kdac_count, kprop_count):
    # Kdac must lie between 16 N / 80 and 16 N / 5 per 16 cycles at N = 24, and Kprop within 24 to 512
    assert trim.counted_codes(kdac_count, kprop_count, 24) is None


@pytest.mark.parametrize("kdac_count, kprop_count, n", [(10, 80, 24), (36, 24, 12), (36, 512, 24)])
def test_counts_at_the_range_ends_pass(kdac_count, kprop_count, n):
    assert trim.counted_codes(kdac_count, kprop_count, n) is not None


def test_longer_count_halves_the_quantization():
    # one count of a small Kprop moves alpha by about 10% over 16 cycles, 5% over 32 and less over two windows of 32
    kprop = 1.3e12
    count = trim.trim_counts(KDAC, kprop)[1]
    alphas = [kprop * trim.counted_codes(36, c, 24)[0] * constants.ICP_LSB * constants.TREF / 24 for c in (count - 1, count + 1)]
    spread = (max(alphas) - min(alphas)) / 2 / 0.2
    print(f"Kprop count {count}, alpha {alphas[0]:.3f} to {alphas[1]:.3f}, spread +-{spread * 100:.1f}%")
    assert 32 <= count <= 48
    assert spread < 0.075


# Lock run deck

def test_lock_run_saves_the_tail_and_ring_clock():
    import types

    import loopmeas

    corner = types.SimpleNamespace(name="tt", vdd=1.8, header="header.spice", netlist="cells.spice")
    presets = {"band": 6, "integ": 1000, "icp": 24, "ratio": 11, "ki": 0, "freq": 1.2e9}
    deck, _, _ = loop.loop_deck(corner, "logic.vvp", "kit.spice", presets, 24, 2, 12, 0.0)
    lines = deck.splitlines()
    saved = next(line for line in lines if line.startswith("save ")).split()
    written = next(line for line in lines if line.startswith("wrdata ")).split()
    for name in (loopmeas.TAIL, loopmeas.RING_CLOCK):
        assert name in saved and name in written


def test_rtl_integers_hold_the_design_point():
    # 102.4 N / count and 9/32 count are alpha = 0.2 and beta = (alpha / 2 zeta)^2 in count units
    repeats = trim.COUNT_REPEATS
    assert 1024 / 10 == pytest.approx(trim.ALPHA * 2 * constants.HOLD_CODE * repeats * trim.KPROP_COUNT_CYCLES)
    # m = Ki (64 / beta) Kdac Tref with Ki = 1/4 and Kdac = count / (2 16 Tref 256)
    per_count = 64 / 4 / (repeats * trim.KDAC_COUNT_CYCLES * 2 * constants.TRIM_SPAN * trim.BETA)
    assert 9 / 32 == pytest.approx(per_count)



# Trim order

def test_trim_counts_each_gain_a_b_b_a():
    segments = loop.trim_segments(1000)
    names = [segment[0] for segment in segments]
    codes = {segment[0]: segment[1] for segment in segments}
    print(" ".join(names))
    assert names.index("minus") < names.index("plus") < names.index("plus2") < names.index("minus2")
    assert names.index("up") < names.index("dn") < names.index("dn2") < names.index("up2")
    assert codes["minus"] == codes["minus2"] == 1000 - 128 and codes["plus"] == codes["plus2"] == 1000 + 128
    # every count lies inside its own segment, and the segments follow each other
    for (_, _, _, _, start, begin, end), following in zip(segments, segments[1:] + [None]):
        assert start <= begin < end
        assert following is None or following[4] == pytest.approx(end)


def test_a_b_b_a_cancels_a_linear_drift():
    # a drift of 0.5 counts a count moves the A and B sums alike
    difference = loop.ab_difference(500.0, 400.0 + 0.5, 400.0 + 1.0, 500.0 + 1.5)
    print(f"difference {difference}")
    assert difference == pytest.approx(200.0)


@pytest.mark.parametrize("second_a, recount", [(501.0, False), (513.0, False), (514.0, True), (488.0, True)],
                         ids=["one_count", "at_limit", "over_limit", "below"])
def test_a_b_b_a_recounts_when_the_a_counts_part(second_a, recount):
    # B sums to 800 and the pair difference is about 100, so a spread over 1/8 of it recounts
    difference = loop.ab_difference(500.0, 400.0, 400.0, second_a)
    print(f"second A {second_a}: {difference}")
    assert (difference is None) == recount


def test_a_b_b_a_passes_one_count_of_spread():
    # a small difference still passes a spread of one count, the counter's own quantization
    assert loop.ab_difference(10.0, 9.0, 9.0, 11.0) == pytest.approx(3.0)
    assert loop.ab_difference(10.0, 9.0, 9.0, 11.5) is None
