# Gain trim arithmetic of the lock run

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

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
