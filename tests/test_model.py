# Loop model fits, filter and measurements

import importlib
import importlib.util
import math
import shutil
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, logic, loop, trim  # noqa: E402
from model.blocks import BlockRunError  # noqa: E402

# A made-up ring: T = A(x) + sqrt(band) B(x) + band C(x), x = ln(I / 100 uA)
RING = (0.53e-9, -0.11e-9, 0.01e-9, 0.038e-9, -0.019e-9, 0.0, 0.038e-9, -0.014e-9, 0.002e-9)


def synthetic_params(**changes):
    values = dict(
        corner="test", vdd=1.8, ring_coeffs=RING, ring_fit_error=0.0, ring_check_error=0.0,
        tail_offset=60e-6, tail_per_code=100e-9, tail_per_band=0.0, gm_r=1.4,
        icp_up_lsb=2.5e-6, icp_dn_lsb=2.5e-6, r_prop=10e3, ripple_tau=4e-9, reset_overlap=100e-12,
        t2d_gain=1.0, t2d_offset_up=0.3, t2d_offset_dn=0.3, fb_latency=0, fb_delay=90e-12, checks={})
    values.update(changes)
    return blocks.Params(**values)


# Fits

def test_ring_fit_recovers_known_ring():
    truth = synthetic_params()
    bands, currents = np.meshgrid([0, 8, 16, 24, 31], [80e-6, 160e-6, 240e-6])
    bands, currents = bands.ravel(), currents.ravel()
    periods = truth.period(bands, currents)
    coeffs, rms = blocks.fit_ring(bands, currents, periods)
    fitted = synthetic_params(ring_coeffs=coeffs)
    print(f"rms error {rms:.2e}")
    assert rms < 1e-6
    # an off-grid point and the ring gain there
    assert float(fitted.frequency(13, 130e-6)) == pytest.approx(float(truth.frequency(13, 130e-6)), rel=1e-4)
    assert fitted.kvco(13, 130e-6) == pytest.approx(truth.kvco(13, 130e-6), rel=1e-3)


def test_ring_gain_sign_and_size():
    params = synthetic_params()
    current = 150e-6
    slope = (float(params.frequency(10, current * 1.01)) - float(params.frequency(10, current * 0.99))) / (0.02 * current)
    assert params.kvco(10, current) > 0
    assert params.kvco(10, current) == pytest.approx(slope, rel=1e-3)


def test_ring_fit_rejects_too_few_points():
    with pytest.raises(BlockRunError):
        blocks.fit_ring([0, 1, 2], [1e-4, 1e-4, 1e-4], [1e-9, 1e-9, 1e-9])


@pytest.mark.parametrize("offset_up, offset_dn", [(0.2, 0.5), (0.5, 0.2)])
def test_t2d_fit_recovers_gain_and_offsets(offset_up, offset_dn):
    gain = 1.1
    x = np.linspace(0.3, 6.0, 25)
    errors, counts, signs = [], [], []
    for sign, offset in ((1, offset_up), (0, offset_dn)):
        errors += list(x)
        counts += [max(0, math.floor(gain * v + offset)) for v in x]
        signs += [sign] * len(x)
    fitted, up, dn = blocks.fit_t2d(errors, counts, signs)
    print(f"gain {fitted:.3f}, offsets {up:+.3f} up, {dn:+.3f} dn")
    assert fitted == pytest.approx(gain, rel=0.05)
    assert up == pytest.approx(offset_up, abs=0.12)
    assert dn == pytest.approx(offset_dn, abs=0.12)


def test_t2d_fit_needs_counts_of_both_signs():
    with pytest.raises(BlockRunError):
        blocks.fit_t2d([1, 2, 3, 4], [1, 2, 3, 4], [1, 1, 1, 1])


def test_pole_fit_recovers_resistance_and_pole():
    resistance, tau = 9.6e3, 4.5e-9
    freqs = np.geomspace(1e5, 1e10, 101)
    magnitude = resistance / np.abs(1 + 2j * np.pi * freqs * tau)
    r, t = blocks.fit_pole(freqs, magnitude)
    assert r == pytest.approx(resistance, rel=0.01)
    assert t == pytest.approx(tau, rel=0.02)


def test_creep_fit_recovers_rise_per_e_fold():
    ages = np.array([20e-9, 40e-9, 80e-9, 160e-9, 320e-9])
    for creep in (0.002, -0.001):
        frequencies = 1.2e9 * (ages / 20e-9) ** creep
        fitted, rms = blocks.fit_creep(ages, frequencies)
        print(f"creep {creep:+.4f}: fitted {fitted:+.6f}, rms {rms:.1e}")
        assert fitted == pytest.approx(creep, rel=1e-6)
        assert rms < 1e-9


@pytest.mark.parametrize("ages, frequencies", [
    ([20e-9, 40e-9], [1.2e9, 1.21e9]),
    ([20e-9, 40e-9, 80e-9], [1.2e9, float("nan"), 1.21e9]),
    ([20e-9, 40e-9, 80e-9], [1.2e9, -1.0, 1.21e9]),
], ids=["two points", "not a number", "negative"])
def test_creep_fit_rejects_bad_points(ages, frequencies):
    with pytest.raises(BlockRunError):
        blocks.fit_creep(ages, frequencies)


def kick_columns(lead, start, stop, step_ua, base_ua=180.0):
    """Tail current with a rectangular step from lead + start to lead + stop, and vprop 50 mV over the same span."""
    time = np.arange(0.0, lead + blocks.KICK_WINDOW + 1e-9, 10e-12)
    inside = (time >= lead + start) & (time < lead + stop)
    current = base_ua * 1e-6 + inside * step_ua * 1e-6
    vcm = np.full(time.size, 0.9)
    return [time, current, vcm + inside * 0.05, vcm]


@pytest.mark.parametrize("step_ua", [10.0, -4.0])
def test_kick_record_integrates_the_tail_current(step_ua):
    lead = blocks.KICK_LEAD
    curve, area = blocks.kick_record(kick_columns(lead, 2e-9, 12e-9, step_ua), lead)
    at = (lambda t: curve[int(round(t / blocks.KICK_STEP))])
    print(f"step {step_ua:+.0f} uA: {at(5e-9) * 1e15:.2f} fC at 5 ns, {curve[-1] * 1e15:.2f} fC in all")
    assert at(1.5e-9) == pytest.approx(0.0, abs=1e-18)
    assert at(5e-9) == pytest.approx(step_ua * 1e-6 * 3e-9, rel=0.01)
    assert curve[-1] == pytest.approx(step_ua * 1e-6 * 10e-9, rel=0.01)
    assert area == pytest.approx(0.05 * 10e-9, rel=0.01)


def test_kick_record_fails_on_a_short_run():
    time, current, vprop, vcm = kick_columns(blocks.KICK_LEAD, 2e-9, 12e-9, 10.0)
    keep = time < blocks.KICK_LEAD + 20e-9
    with pytest.raises(BlockRunError):
        blocks.kick_record([time[keep], current[keep], vprop[keep], vcm[keep]], blocks.KICK_LEAD)


def test_columns_read_and_fail(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time i(vtail) v(vprop) v(vcm)\n" + "".join(f"{k * 1e-10} 1e-4 0.9 0.9\n" for k in range(12)))
    columns = blocks.read_columns(good, 4)
    assert len(columns) == 4 and columns[0][-1] == pytest.approx(1.1e-9)
    cases = {
        "short.dat": "".join(f"{k * 1e-10} 1e-4 0.9\n" for k in range(12)),
        "garbled.dat": "".join(f"{k * 1e-10} 1e-4 0.9 0.9\n" for k in range(12)) + "1.2e-9 x 0.9 0.9\n",
        "backwards.dat": "".join(f"{(11 - k) * 1e-10} 1e-4 0.9 0.9\n" for k in range(12)),
        "few.dat": "0 1e-4 0.9 0.9\n",
    }
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(BlockRunError):
            blocks.read_columns(tmp_path / name, 4)
    with pytest.raises(BlockRunError):
        blocks.read_columns(tmp_path / "absent.dat", 4)


def test_creep_records_read_and_fail():
    period = 1 / 1.2e9
    text = "".join(f"CREEP {k} {blocks.RING_START + age} {blocks.RING_START + age + 24 * period}\n"
                   for k, age in enumerate(blocks.CREEP_AGES))
    ages, frequencies = blocks.parse_creep(text)
    assert frequencies == pytest.approx([1.2e9] * len(blocks.CREEP_AGES))
    assert ages[0] == pytest.approx(blocks.CREEP_AGES[0] + 12 * period)
    with pytest.raises(BlockRunError):
        blocks.parse_creep(text.replace("CREEP 2 ", "CREEP 9 "))
    with pytest.raises(BlockRunError):
        blocks.parse_creep(text.replace(f"CREEP 1 {blocks.RING_START + blocks.CREEP_AGES[1]}", "CREEP 1 -1"))


def test_pole_fit_fails_without_a_corner():
    with pytest.raises(BlockRunError):
        blocks.fit_pole([1e5, 1e6, 1e7, 1e8], [1e4, 1e4, 1e4, 1e4])


# Parsers of the block runs

RING_RUNS = [(0, 1024, None, 3e-8, 1e-11), (31, 1024, None, 3e-8, 1e-11)]


def test_ring_records_read():
    text = "noise\nRING 0 1e-09 5e-09 0.00016 1e-10\nRING 1 2e-09 1.8e-08 0.00016 -1e-10\n"
    rows = blocks.parse_ring(text, RING_RUNS)
    assert rows[0][0] == pytest.approx(0.5e-9)
    assert rows[1][0] == pytest.approx(2e-9)


@pytest.mark.parametrize("text", [
    "RING 0 1e-09 5e-09 0.00016 1e-10\n",
    "RING 0 1e-09 5e-09 0.00016 1e-10\nRING 1 2e-09 nonsense 0.00016 0\n",
    "RING 0 1e-09 5e-09 0.00016 1e-10\nRING 1 -1 -1 -1 -9\n",
    "RING 0 1e-09 5e-09 0.00016\nRING 1 2e-09 1.8e-08 0.00016 0\n",
    "",
], ids=["missing run", "garbled", "failed measure", "short row", "empty"])
def test_ring_records_bad_output_raises(text):
    with pytest.raises(BlockRunError):
        blocks.parse_ring(text, RING_RUNS)


def test_t2d_records_read_and_fail():
    row = " ".join(["1.8", "0", "1.8"] + ["0"] * 7 + ["1.8", "0"])
    results = blocks.parse_t2d(f"T2D 0 {row}\n", 1, 1.8)
    assert results == [(5, 1, 0)]
    failed = " ".join(["-1"] + ["0"] * 11)
    with pytest.raises(BlockRunError):
        blocks.parse_t2d(f"T2D 0 {failed}\n", 1, 1.8)


def test_divider_records():
    period = 1 / 1.2e9
    tc = 5e-9
    text = f"FBDIV 0 4.6e-09 {tc} {tc + 24 * period + 90e-12} {tc + 48 * period + 90e-12}\n"
    latency, delay = blocks.parse_fbdiv(text, period, 24)
    assert latency == 0
    assert delay == pytest.approx(90e-12, abs=1e-12)
    wrong = f"FBDIV 0 4.6e-09 {tc} {tc + 24 * period} {tc + 36 * period}\n"
    with pytest.raises(BlockRunError):
        blocks.parse_fbdiv(wrong, period, 24)


def test_missing_sweep_file_raises(tmp_path):
    with pytest.raises(BlockRunError):
        blocks.read_sweep(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1e5 9600\n2e5 x\n")
    with pytest.raises(BlockRunError):
        blocks.read_sweep(garbled)


# Block runs on the pool

class FakeChain:
    """Block runs that answer from a made-up ring and pump, each after its own delay."""

    def __init__(self, truth, delays, broken=None):
        self.truth, self.delays, self.broken = truth, delays, broken
        self.decks = {}
        self.lock = threading.Lock()
        self.active = self.peak = 0

    def deck(self, name, log, answer):
        with self.lock:
            self.active += 1
            self.peak = max(self.peak, self.active)
        time.sleep(self.delays.get(name, 0.01))
        with self.lock:
            self.active -= 1
        if name == self.broken:
            raise BlockRunError(f"{name} failed")
        log(f"{name}: done")
        return answer()

    def ring(self, runs, name, log=None):
        self.decks[name] = [(band, code, hold) for band, code, hold, _, _ in runs]
        truth = self.truth
        held = {None: 0.0, "up": truth.gm_r * blocks.HOLD_CODE * truth.icp_up_lsb,
                "dn": -truth.gm_r * blocks.HOLD_CODE * truth.icp_dn_lsb}

        def answer():
            rows = []
            for band, code, hold, _, _ in runs:
                current = float(truth.tail_current(code, band)) + held[hold]
                rows.append((float(truth.period(band, current)), current, 0.0))
            return rows
        return self.deck(name, log, answer)

    def pump(self, log=None):
        up, dn = self.truth.icp_up_lsb, self.truth.icp_dn_lsb
        return self.deck("pump.sp", log, lambda: {
            "up": {c: c * up for c in (8, 24, 63)}, "dn": {c: -c * dn for c in (8, 24, 63)},
            "overlap": 100e-12, "r": 10e3, "tau": 4e-9})

    def t2d(self, log=None):
        scale = 64 / blocks.T2D_RATIO * blocks.T2D_CLOCK
        return self.deck("t2d.sp", log, lambda: [
            (math.floor(1.1 * scale * abs(e) + 0.3), int(e > 0), 0) for e in blocks.T2D_ERRORS])

    def fbdiv(self, log=None):
        return self.deck("fbdiv.sp", log, lambda: (1, 80e-12))

    def creep(self, band, code, period, log=None):
        ages = np.array(blocks.CREEP_AGES)
        return self.deck("creep.sp", log, lambda: (ages, (1 / period) * (ages / ages[0]) ** 0.002))

    def kicks(self, band, code, pump, log=None):
        self.decks["kicks.sp"] = [(band, code, pump)]
        grid = blocks.KICK_STEP * np.arange(int(round(blocks.KICK_WINDOW / blocks.KICK_STEP)) + 1)
        return self.deck("kicks.sp", log, lambda: [
            (100e-6 * e * np.minimum(grid / 5e-9, 1.0), 0.05 * e) for e in blocks.KICK_ERRORS])


def pool_fit(chain):
    messages = []
    runs = blocks.Runs(blocks.WORKERS, messages.append)
    try:
        params = blocks.fit_runs(chain, runs, "test", 1.8, messages.append)
    finally:
        runs.close()
    return params, messages


@pytest.mark.parametrize("up_lsb, dn_lsb", [(2.4e-6, 2.7e-6), (2.7e-6, 2.4e-6)], ids=["dn larger", "up larger"])
def test_pool_fit_recovers_blocks(up_lsb, dn_lsb):
    truth = synthetic_params(icp_up_lsb=up_lsb, icp_dn_lsb=dn_lsb)
    chain = FakeChain(truth, {})
    params, messages = pool_fit(chain)
    print("\n".join(messages))
    assert params.ring_fit_error < 1e-6
    assert float(params.frequency(13, 130e-6)) == pytest.approx(float(truth.frequency(13, 130e-6)), rel=1e-4)
    assert params.tail_per_code == pytest.approx(truth.tail_per_code, rel=1e-6)
    assert params.icp_up_lsb == pytest.approx(up_lsb, rel=1e-9)
    assert params.icp_dn_lsb == pytest.approx(dn_lsb, rel=1e-9)
    assert params.gm_r == pytest.approx(truth.gm_r, rel=1e-6)
    assert params.t2d_gain == pytest.approx(1.1, rel=0.1)
    assert (params.fb_latency, params.fb_delay) == (1, 80e-12)
    assert params.ring_creep == pytest.approx(0.002, rel=1e-6)
    assert params.kick_charge.shape == (len(blocks.KICK_ERRORS), int(round(blocks.KICK_WINDOW / blocks.KICK_STEP)) + 1)

    # every grid point in exactly one of the split decks, and the direct counts at the N = 24 preset
    grid = [point for name in ("ring2a.sp", "ring2b.sp", "ring2c.sp") for point in chain.decks[name]]
    assert len(grid) == len(set(grid)) == 22
    band, preset = loop.preset(truth, 24)
    assert chain.decks["ring3.sp"][:2] == [(band, preset - 128, None), (band, preset + 128, None)]
    assert chain.decks["kicks.sp"] == [(band, preset, loop.trim_at(truth, 24, band, preset)["icp"])]
    assert 2 <= chain.peak <= blocks.WORKERS


def test_pool_fit_without_creep_and_checks():
    truth = synthetic_params()
    chain = FakeChain(truth, {})
    messages = []
    runs = blocks.Runs(blocks.WORKERS, messages.append)
    try:
        params = blocks.fit_runs(chain, runs, "test", 1.8, messages.append, creep=False, checks=False)
    finally:
        runs.close()
    print("\n".join(messages))
    band, preset = loop.preset(truth, 24)
    assert chain.decks["ring3.sp"] == [(band, preset, "up"), (band, preset, "dn")]
    assert not any(m.startswith("creep.sp") for m in messages)
    assert params.ring_creep == 0.0
    assert math.isnan(params.ring_check_error)
    assert params.gm_r == pytest.approx(truth.gm_r, rel=1e-6)
    assert "kdac_count" not in params.checks


def test_pool_fit_log_is_in_a_fixed_order():
    truth = synthetic_params()
    names = ["ring1.sp", "pump.sp", "fbdiv.sp", "ring2a.sp", "ring2b.sp", "ring2c.sp", "t2d.sp", "ring3.sp",
             "creep.sp", "kicks.sp"]
    quick_first = {name: 0.005 * k for k, name in enumerate(names)}
    slow_first = {name: 0.005 * (len(names) - k) for k, name in enumerate(names)}
    _, one = pool_fit(FakeChain(truth, quick_first))
    _, two = pool_fit(FakeChain(truth, slow_first))
    assert one == two
    done = [m.split(":")[0] for m in one if m.endswith(": done")]
    assert done == ["ring1.sp", "ring2a.sp", "ring2b.sp", "ring2c.sp", "pump.sp", "ring3.sp", "t2d.sp",
                    "fbdiv.sp", "creep.sp", "kicks.sp"]


@pytest.mark.parametrize("broken", ["ring2b.sp", "t2d.sp", "kicks.sp"])
def test_pool_fit_fails_with_a_failed_deck(broken):
    with pytest.raises(BlockRunError, match=broken):
        pool_fit(FakeChain(synthetic_params(), {}, broken))


# Filter gear rule

def test_count_zero_step_halves_on_reversal():
    f = logic.Filter(1000, 0)
    start = f.word
    changes = []
    for sign in (1, 1, 0, 1, 0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1):
        before = f.word
        f.update(0, sign, 0)
        changes.append(f.word - before)
    print(changes)
    assert changes == [256, 256, -256, 128, -64, -32, 32, -16, 8, -4, 2, -2, 2, -2, 2]
    assert f.word == start + sum(changes)
    assert f.step == logic.STEP_FLOOR


def test_count_zero_step_doubles_after_a_run():
    f = logic.Filter(1000, 0)
    for index in range(10):
        f.update(0, index % 2, 0)
    assert f.step == logic.STEP_FLOOR and f.run == 1
    changes = []
    for _ in range(logic.STEP_RUN - 1 + logic.STEP_RUN):
        before = f.word
        f.update(0, 1, 0)
        changes.append(f.word - before)
    # the reversing result starts the run, so the first doubling needs one result fewer
    assert changes == [2] * (logic.STEP_RUN - 1) + [4] * logic.STEP_RUN
    assert f.step == 8
    # a count of 1 keeps the run, and a reversal restarts it at one
    for _ in range(5):
        f.update(0, 1, 0)
    f.update(1, 0, 0)
    assert f.run == 5 and f.step == 8
    f.update(0, 0, 0)
    assert f.run == 1 and f.step == 4
    for _ in range(200):
        f.update(0, 0, 0)
    assert f.step == logic.ONE_STEP


def test_count_steps_add_d_and_reset_gear():
    f = logic.Filter(1000, 0)
    f.update(0, 1, 0)
    f.update(0, 0, 0)
    assert f.step == 128
    # count 1 adds Ki plus d and keeps the gear
    before = f.word
    f.update(1, 1, 0)
    assert f.word - before == 64 + 128
    assert f.step == 128
    # count 3 with Ki = 1/4 step, then d is back at one step
    before = f.word
    f.update(3, 0, 0)
    assert f.word - before == -(3 * 64 + 128)
    assert f.step == 256


@pytest.mark.parametrize("ki, unit", [(0, 64), (2, 256), (3, 512)])
def test_full_scale_and_ovr(ki, unit):
    f = logic.Filter(1000, ki)
    before = f.word
    f.update(0, 1, 1)
    assert f.word - before == 7 * unit + 256
    before = f.word
    f.update(900, 0, 0)
    assert f.word - before == -(7 * unit + 256)


def test_clamp_and_sigma_delta():
    f = logic.Filter(1983, 3)
    f.update(7, 1, 0)
    assert f.word == logic.WORD_MAX
    f = logic.Filter(64, 3)
    f.update(7, 0, 0)
    assert f.word == logic.WORD_MIN
    # half a step of fraction: the DAC alternates and its mean is the word
    f = logic.Filter(1000, 0)
    f.set_word((1000 << 8) + 128)
    codes = [f.modulate() for _ in range(64)]
    assert set(codes) == {1000, 1001}
    assert np.mean(codes) == pytest.approx(1000.5, abs=1 / 64)


# Loop

def test_trim_hits_design_point():
    params = synthetic_params()
    for n in (12, 24):
        codes = loop.trim(params, n)
        print(n, codes)
        assert loop.GUARD[0] <= codes["integ"] <= loop.GUARD[1]
        ring = float(params.frequency(codes["band"], params.tail_current(codes["integ"], codes["band"])))
        assert ring == pytest.approx(n * loop.FREF, rel=0.002)
        assert codes["alpha"] == pytest.approx(0.20, rel=0.05)
        assert loop.zeta(codes) == pytest.approx(1.2, rel=0.1)


def test_gains_match_lock_run_arithmetic():
    spec = importlib.util.spec_from_file_location("lock_run", ROOT / "benches" / "loop.py")
    lock_run = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lock_run)
    for kdac, kprop, n in ((234e3, 2.3e12, 24), (120e3, 3.1e12, 12), (300e3, 1.9e12, 18)):
        assert trim.gains(kdac, kprop, n) == lock_run.loop_gains(kdac, kprop, n)


def test_converter_count_sign_and_ovr():
    params = synthetic_params(t2d_offset_up=0.2, t2d_offset_dn=0.6)
    fvco, ratio = 1.2e9, 16
    # 1 ns at 64/16 counts per ring cycle is 4.8 ideal counts
    assert loop.convert(params, 1e-9, fvco, ratio) == (5, 1, 0)
    assert loop.convert(params, -1e-9, fvco, ratio) == (5, 0, 0)
    assert loop.convert(params, -1.1e-9, fvco, ratio) == (5, 0, 0)
    assert loop.convert(params, 1.1e-9, fvco, ratio) == (5, 1, 0)
    assert loop.convert(params, 20e-12, fvco, ratio) == (0, 1, 0)
    count, sign, ovr = loop.convert(params, -9e-9, fvco, ratio)
    assert sign == 0 and ovr == 1


def test_first_pulse_removes_alpha():
    params = synthetic_params(ripple_tau=0.1e-9, reset_overlap=0.0, t2d_offset_up=-100.0, t2d_offset_dn=-100.0)
    codes = loop.trim(params, 24)
    errors = loop.step_response(params, codes, 24, 0.5e-9, 0.0, 3)
    print(errors)
    assert errors[0] == pytest.approx(0.5e-9, rel=1e-6)
    assert errors[1] / errors[0] == pytest.approx(1 - codes["alpha"], rel=0.03)


def test_step_settles_and_preset_error_sign():
    params = synthetic_params()
    codes = loop.trim(params, 24)
    errors = loop.step_response(params, codes, 24, 1e-9, 0.0, 300)
    assert abs(errors[-1]) < 20e-12
    assert loop.settle_cycles(errors, 20e-12) < 150
    # a fast ring pulls a late fb in sooner than a slow one
    fast = loop.step_response(params, codes, 24, 1e-9, 0.005, 5)
    slow = loop.step_response(params, codes, 24, 1e-9, -0.005, 5)
    assert fast[4] < slow[4] - 100e-12


@pytest.mark.parametrize("preset_error", [0.005, -0.005], ids=["fast ring", "slow ring"])
def test_step_codes_settle_where_the_ring_runs_at_n(preset_error):
    params = synthetic_params()
    codes = loop.trim(params, 24)
    errors, dac = loop.step_codes(params, codes, 24, 1.3e-9, preset_error, 300)
    assert np.array_equal(errors, loop.step_response(params, codes, 24, 1.3e-9, preset_error, 300))
    # a ring fast by 0.5% settles about 0.005 N fref / Kdac codes below its preset
    expected = codes["integ"] - preset_error * 24 * loop.FREF / codes["kdac_hz"]
    settled = float(np.mean(dac[-10:]))
    print(f"preset error {preset_error:+.3f}: settled code {settled:.1f}, expected {expected:.1f}")
    assert settled == pytest.approx(expected, abs=2)
    assert abs(np.mean(errors[-10:])) < 20e-12
    assert dac.dtype.kind == "i" and len(dac) == 300


def ramp_table(errors, current=100e-6, rise=10e-9):
    """Kick rows whose tail charge is current times the error, reached linearly over rise."""
    grid = blocks.KICK_STEP * np.arange(int(round(blocks.KICK_WINDOW / blocks.KICK_STEP)) + 1)
    return np.array([current * error * np.minimum(grid / rise, 1.0) for error in errors])


def test_kicks_interpolate_and_scale():
    params = synthetic_params(kick_errors=blocks.KICK_ERRORS, kick_charge=ramp_table(blocks.KICK_ERRORS),
                              kick_icp=10, kick_gm_r=1.4)
    table = loop.Kicks(params)
    # 0.7 ns lies between the 0.4 and 1 ns rows, twice the pump code and half the Gm R
    pulse = table.pulse(0.7e-9, 20, 0.7)
    assert table.moved(pulse, 30e-9) == pytest.approx(100e-6 * 0.7e-9, rel=1e-9)
    assert table.moved(pulse, 5e-9) == pytest.approx(100e-6 * 0.7e-9 * 0.5, rel=1e-9)
    assert table.current(pulse, 5e-9) == pytest.approx(100e-6 * 0.7e-9 / 10e-9, rel=1e-6)
    assert table.moved(pulse, -1e-9) == 0.0
    # an early fb past the widest pulse scales the widest record
    wide = table.pulse(-8e-9, 10, 1.4)
    assert table.moved(wide, 40e-9) == pytest.approx(-100e-6 * 8e-9, rel=1e-9)
    with pytest.raises(ValueError):
        loop.Kicks(synthetic_params(kick_errors=blocks.KICK_ERRORS, kick_charge=ramp_table(blocks.KICK_ERRORS[:-1]),
                                    kick_icp=10, kick_gm_r=1.4))
    with pytest.raises(ValueError):
        loop.Kicks(synthetic_params(kick_errors=blocks.KICK_ERRORS[::-1], kick_charge=ramp_table(blocks.KICK_ERRORS),
                                    kick_icp=10, kick_gm_r=1.4))


def test_kick_moves_the_ring_by_its_tail_charge():
    params = synthetic_params(kick_errors=blocks.KICK_ERRORS, kick_charge=ramp_table(blocks.KICK_ERRORS),
                              kick_icp=10, kick_gm_r=1.4)
    codes = {"band": 8, "integ": 1024, "icp": 10, "ratio": 16, "ki": 0}
    model = loop.Loop(params, codes, 24, None)
    model.time = 1e-9
    model.kick(0.0, 0.4e-9)
    assert model.phase == pytest.approx(model.kvco * 100e-6 * 0.4e-9 * 0.1, rel=1e-9)
    model.advance(29e-9)
    expected = model.f0 * 29e-9 + model.kvco * 100e-6 * 0.4e-9
    print(f"phase {model.phase:.6f} cycles against {expected:.6f}")
    assert model.phase == pytest.approx(expected, rel=1e-12)
    # the crossing time solves the same phase
    model.time, model.phase = 0.0, 0.0
    model.pulses = []
    model.kick(0.0, -1e-9)
    dt = model.time_to(12.0)
    assert model.f0 * dt - model.kvco * 100e-6 * 1e-9 * min(dt / 10e-9, 1.0) == pytest.approx(12.0, abs=1e-9)


@pytest.mark.parametrize("error", [1e-9, -0.6e-9])
def test_one_pole_kick_is_gm_r_times_the_pump_charge(error):
    params = synthetic_params(icp_up_lsb=2.6e-6, icp_dn_lsb=2.4e-6)
    codes = {"band": 8, "integ": 1024, "icp": 20, "ratio": 16, "ki": 0}
    model = loop.Loop(params, codes, 24, None)
    model.kick(0.0, error)
    model.advance(40e-9)
    current = 20 * (2.6e-6 if error > 0 else 2.4e-6)
    charge = current * error + 20 * 0.2e-6 * params.reset_overlap
    expected = model.f0 * 40e-9 + model.kvco * params.gm_r * charge * (1 - math.exp(-40e-9 / params.ripple_tau))
    print(f"error {error * 1e9:+.1f} ns: phase {model.phase:.6f} cycles against {expected:.6f}")
    assert model.phase == pytest.approx(expected, rel=1e-9)


def test_creep_integral_and_sign():
    params = synthetic_params(ring_creep=0.002)
    codes = {"band": 8, "integ": 1024, "icp": 10, "ratio": 16, "ki": 0}
    model = loop.Loop(params, codes, 24, None, born=-60e-9, creep_from=30e-9)
    ages = np.linspace(60e-9, 260e-9, 200001)
    numeric = np.trapezoid(model.f0 * (1 + 0.002 * np.log(ages / 30e-9)), ages)
    assert model.drift(200e-9) == pytest.approx(numeric, rel=1e-9)
    assert model.rate(0.0) == pytest.approx(model.f0 * (1 + 0.002 * math.log(2)), rel=1e-12)
    # a ring that speeds up after the count pulls fb in, and the ages must come together
    codes = loop.trim(params, 24)
    still = loop.step_response(params, codes, 24, 1e-9, 0.0, 12)
    creeping = loop.step_response(params, codes, 24, 1e-9, 0.0, 12, ring_age=60e-9, count_age=30e-9)
    print(f"cycle 11: {still[11] * 1e12:.1f} ps without creep, {creeping[11] * 1e12:.1f} ps with")
    assert creeping[0] == pytest.approx(still[0], abs=1e-15)
    assert creeping[11] < still[11] - 20e-12
    with pytest.raises(ValueError):
        loop.step_response(params, codes, 24, 1e-9, 0.0, 12, ring_age=60e-9)


def test_settle_cycles():
    errors = [100e-12, 50e-12, 30e-12, 5e-12, 1e-12, 0.0, 0.0]
    assert loop.settle_cycles(errors, 20e-12) == 3
    assert loop.settle_cycles(errors, 60e-12) == 1
    assert loop.settle_cycles([0.0, 0.0], 1e-12) == 0
    with pytest.raises(ValueError):
        loop.settle_cycles([], 1e-12)


# Jitter transfer by cross-spectrum

def second_order(x, a, b):
    """y[k] = y[k-1] + a (x[k-1] - y[k-1]) + s[k-1], s[k] = s[k-1] + b (x[k] - y[k])."""
    y = np.zeros_like(x)
    s = 0.0
    for k in range(1, x.size):
        y[k] = y[k - 1] + a * (x[k - 1] - y[k - 1]) + s
        s += b * (x[k] - y[k])
    return y


def exact_bandwidth(a, b):
    freqs = np.linspace(1e3, 25e6, 200001)
    z = np.exp(2j * np.pi * freqs * loop.TREF)
    # from the recursion: Y (z - 1) = a (X - Y) + S, S (1 - 1/z) = b (X - Y), S = z^-1 S'
    g = (a * (z - 1) + b * z) / (z - 1)
    h = g / (z - 1 + g)
    gain = np.abs(h)
    peak = int(np.argmax(gain))
    below = peak + int(np.nonzero(gain[peak:] < 1 / math.sqrt(2))[0][0])
    return freqs[below], 20 * math.log10(gain.max())


@pytest.mark.parametrize("a, b", [(0.2, 0.007), (0.3, 0.02)])
def test_cross_spectrum_bandwidth(a, b):
    rng = np.random.default_rng(7)
    x = rng.standard_normal(2 ** 16) * 1e-12
    y = second_order(x, a, b) + rng.standard_normal(x.size) * 0.3e-12
    freqs, transfer = loop.jitter_transfer(x, y, 512)
    corner, peak = loop.bandwidth(freqs, transfer)
    expected_corner, expected_peak = exact_bandwidth(a, b)
    print(f"corner {corner / 1e6:.3f} MHz against {expected_corner / 1e6:.3f}, peaking {peak:.2f} dB against {expected_peak:.2f}")
    assert corner == pytest.approx(expected_corner, rel=0.05)
    assert peak == pytest.approx(expected_peak, abs=0.5)


def test_cross_spectrum_rejects_bad_records():
    with pytest.raises(ValueError):
        loop.jitter_transfer(np.zeros(100), np.zeros(100), 512)
    x = np.ones(2048)
    x[5] = np.nan
    with pytest.raises(ValueError):
        loop.jitter_transfer(x, np.ones(2048), 512)


# cocotb cases of the RTL around the model

def run_rtl_cases(pytestconfig, toplevel, module, folder, message, expected):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    try:
        runner_module = importlib.import_module("cocotb_tools.runner")
    except ImportError as error:
        pytest.fail(f"cocotb 2.x is needed: {error}")
    build = ROOT / "build" / folder
    cases = Path(__file__).resolve().parent / "cases"
    for path in (str(ROOT), str(cases)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = runner_module.get_runner("icarus")
    capture = pytestconfig.pluginmanager.getplugin("capturemanager")
    with capture.global_and_fixture_disabled():
        print(f"\nbuilding {toplevel} in {build.relative_to(ROOT)}", flush=True)
        runner.build(sources=[ROOT / "rtl" / "ophid_logic.sv"], hdl_toplevel=toplevel,
                     build_args=["-g2012"], timescale=("1ns", "1ps"), build_dir=build, always=True)
        print(message, flush=True)
        try:
            results = runner.test(test_module=module, hdl_toplevel=toplevel,
                                  build_dir=build, test_dir=build, seed=1)
        except SystemExit:
            results = build / "results.xml"
            if not results.exists():
                pytest.fail("the simulation ended without a results file")
    total, failed = runner_module.get_results(results)
    assert total == expected, f"{total} cases ran, expected {expected}"
    assert failed == 0, f"{failed} of {total} cases failed"


# RTL filter with the model in the loop

def test_rtl_filter_in_loop(pytestconfig):
    run_rtl_cases(pytestconfig, "ophid_filter", "model_rtl", "model_test",
                  "running the loop model around the RTL filter", 2)


# RTL gain trim against the Python trim arithmetic

def test_rtl_trim_counts_and_codes(pytestconfig):
    run_rtl_cases(pytestconfig, "ophid_logic", "trim_rtl", "trim_test",
                  "running three cold starts around the nominal plant", 1)
