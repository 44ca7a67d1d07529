# Lock bench windows over N

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import behavioural_fit as fit  # noqa: E402
import loop  # noqa: E402

FREF = 50e6
RATIOS = range(12, 25)


@pytest.mark.parametrize("n", RATIOS)
def test_ring_run_holds_the_slowest_code(n):
    # the first rise after the settling time, then the timed periods, at 0.6 of N times fref
    slowest = fit.SLOWEST_SHARE * n * FREF
    stop = fit.ring_stop(n)
    print(f"N = {n}: ring run to {stop * 1e9:.2f} ns")
    assert fit.SETTLE + (fit.RING_PERIODS + 1) / slowest == pytest.approx(stop, rel=1e-12)
    assert fit.SETTLE + (fit.RING_PERIODS + 1) / (slowest * 0.99) > stop


def test_ring_run_at_known_ratios():
    # band 13 at code 256 runs 636 MHz at N = 16, and did not fit in the old 16 ns run
    assert fit.ring_stop(24) == pytest.approx(17.722e-9, abs=1e-12)
    assert fit.ring_stop(16) == pytest.approx(22.583e-9, abs=1e-12)
    assert fit.SETTLE + (fit.RING_PERIODS + 1) / 636e6 < fit.ring_stop(16)
    assert fit.SETTLE + (fit.RING_PERIODS + 1) / 636e6 > 16e-9
    assert fit.ring_stop(12) > fit.ring_stop(16) > fit.ring_stop(24)


# count windows of the trim deck, in ns
TRIM_WINDOWS = (8, 10, 12, 20)


@pytest.mark.parametrize("n", RATIOS)
def test_trim_counts_fit_a_slow_ring(n):
    guess = n * FREF
    slow = guess / 1.15
    for window in TRIM_WINDOWS:
        length = window * 1e-9
        count = loop.periods(0.0, length, guess)
        print(f"N = {n}: {count} periods in {window} ns")
        assert count >= 3

        # the first rise can come a whole period after the window opens
        assert (count + 1) / slow <= length
        assert (count + 2) / slow > length


def test_trim_counts_at_n24():
    # one period fewer than the whole periods of a ring 15% slow
    counts = [loop.periods(0.0, window * 1e-9, 24 * FREF) for window in TRIM_WINDOWS]
    assert counts == [7, 9, 11, 19]


class Corner:
    name = "tt"
    vdd = 1.8
    header = Path("header.spice")
    netlist = Path("cells.spice")


def deck(freq, n, cells=None):
    presets = {"freq": freq, "integ": 1020, "band": 22, "icp": 15, "ratio": 15}
    text, _, _ = loop.loop_deck(Corner, Path("logic.vvp"), Path("kit.spice"), presets, n, 2, 12, 2e-9,
                                cells=cells)
    return text


@pytest.mark.parametrize("n, freq, step", [(24, 1199.5e6, "1.667e-11"), (16, 800e6, "1.670e-11"),
                                           (12, 600e6, "1.670e-11")])
def test_lock_step_stays_at_n24(n, freq, step):
    tran = [line for line in deck(freq, n).splitlines() if line.startswith("tran ")]
    print(f"N = {n}: {tran}")
    assert tran == [f"tran {step} {tran[0].split()[2]} 0 {step}"]


def test_standin_decks_leave_klu_off():
    assert ".option method=trap klu" in deck(600e6, 12).splitlines()
    lines = deck(600e6, 12, cells=[".include standin.spice"]).splitlines()
    assert ".option method=trap" in lines
    assert not any("klu" in line for line in lines if line.startswith(".option"))
