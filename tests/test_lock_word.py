# Preset word of the run from lock

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import loopmeas  # noqa: E402

PRESETS = {"band": 5, "icp": 19, "ratio": 11, "ki": 0}
HELD = 20

DECK = """* preset word under d_cosim
vref ref 0 pulse(0 1.8 10n 50p 50p 9.95n 20n)
vrst rst_n 0 pwl(0 0 5n 0 5.05n 1.8)
vlow low 0 0
ain [low low low low low low low low low low low low rst_n ref] [{inputs}] to_logic
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
alogic [{inputs}] [{outputs}] null ophid
.model ophid d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p
aout [{dac}] [{nodes}] from_logic
.model from_logic dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 420n
wrdata dac.txt {saved}
.endc
.end
"""


def dac_codes(folder, word, integ):
    """DAC code in each held reference cycle of logic built with the given preset word."""
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    presets = dict(PRESETS, integ=integ, word=word)
    print(f"building the logic with word {word} on code {integ}")
    vvp = loop.build_logic(folder, presets, 24, HELD, "word")
    inputs = " ".join(f"d_in{i}" for i in range(14))
    outputs = " ".join(f"d_out{i}" for i in range(47, -1, -1))
    dac = " ".join(f"d_out{i}" for i in range(11))
    nodes = " ".join(f"dac{i}" for i in range(11))
    deck = DECK.format(inputs=inputs, outputs=outputs, vvp=vvp, dac=dac, nodes=nodes,
                       saved=" ".join(f"v(dac{i})" for i in range(11)))
    (folder / "word.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print("running the deck")
    result = subprocess.run(["ngspice", "-b", "word.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    columns = loopmeas.read_wrdata(folder / "dac.txt")
    # read each cycle 5 ns before the next reference edge
    reads = 10e-9 + 20e-9 * np.arange(1, HELD) - 5e-9
    codes = np.zeros(len(reads), dtype=int)
    for i in range(11):
        codes += (np.interp(reads, columns["time"], columns[f"v(dac{i})"]) > 0.9).astype(int) << i
    return codes


@pytest.mark.parametrize("fraction", [0.0, 0.25, 0.75])
def test_fraction_sets_the_mean_code(tmp_path, fraction):
    bits = loop.word_fraction()
    word = int((1003 + fraction) * 2 ** bits)
    codes = dac_codes(tmp_path, word, 1003)
    print(f"codes {codes.tolist()}")
    # 16 held cycles hold a whole number of the delta-sigma's patterns for these fractions
    window = codes[2:18]
    assert set(window.tolist()) <= {1003, 1004}
    assert np.mean(window) == pytest.approx(1003 + fraction, abs=1e-9)


def test_word_off_its_code_fails(tmp_path):
    with pytest.raises(SystemExit):
        loop.build_logic(tmp_path, dict(PRESETS, integ=1003, word=1004 * 2 ** loop.word_fraction()), 24, HELD)


def test_word_from_a_count():
    bits = loop.word_fraction()
    # 600 kHz slow at 240 kHz a step: 2.5 steps up
    assert loop.locked_word(1000, 1199.4e6, 1200e6, 240e3, bits) == int(1002.5 * 2 ** bits)
    # fast by the same: 2.5 steps down
    assert loop.locked_word(1000, 1200.6e6, 1200e6, 240e3, bits) == int(997.5 * 2 ** bits)
    # rounds to the nearest fraction step
    assert loop.locked_word(1000, 1200e6 - 240e3 / 3, 1200e6, 240e3, bits) == round(1000 * 2 ** bits + 2 ** bits / 3)


def held_run(path, freqs, ref_edges, vdd=1.8):
    """wrdata file of an open run: a ring whose frequency steps at each reference edge."""
    ring, t = [], ref_edges[0] + 0.3e-9
    while t < ref_edges[-1] + 5e-9:
        ring.append(t)
        k = min(max(np.searchsorted(ref_edges, t, side="right") - 1, 0), len(freqs) - 1)
        t += 1 / freqs[k]
    ring = np.array(ring)

    def square(rising, high):
        corners = np.column_stack((rising - 10e-12, rising + 10e-12, rising + high - 10e-12,
                                   rising + high + 10e-12)).ravel()
        return corners, np.tile([0.0, vdd, vdd, 0.0], len(rising))

    ring_corners, ring_levels = square(ring, 0.4e-9)
    ref_corners, ref_levels = square(ref_edges, 10e-9)
    time = np.unique(np.concatenate((np.arange(0, ref_edges[-1] + 5e-9, 50e-12), ring_corners, ref_corners)))
    clock = np.interp(time, ring_corners, ring_levels, left=0.0, right=0.0)
    ref = np.interp(time, ref_corners, ref_levels, left=0.0, right=0.0)
    rows = np.column_stack((time, clock, np.zeros_like(time), ref))
    np.savetxt(path, rows, header="time v(xpll.clk) v(fb) v(ref_buf)", comments="")


def test_held_counts_per_cycle(tmp_path):
    ref_edges = 10.1e-9 + 20e-9 * np.arange(6)
    freqs = np.array([1195e6, 1198e6, 1199.5e6, 1200.2e6, 1200.5e6])
    held_run(tmp_path / "held.dat", freqs, ref_edges)
    found = {"data": tmp_path / "held.dat", "release": ref_edges[-1] - 0.1e-9}
    bounds, counted, last = loop.held_counts(found, 5, 1.8)
    print(f"counted {counted / 1e6} MHz, last {last / 1e6:.4f} MHz")
    assert bounds == pytest.approx(ref_edges[1:], abs=5e-12)
    assert counted == pytest.approx(freqs[1:], rel=1e-6)
    assert last == pytest.approx(freqs[-1], rel=1e-6)
    # the wrong number of held cycles is refused
    with pytest.raises(SystemExit):
        loop.held_counts(found, 4, 1.8)
