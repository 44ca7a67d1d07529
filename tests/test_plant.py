# Per-cycle plant of the loop logic

import dataclasses
import importlib.util
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop, plant, trim  # noqa: E402
from model.constants import FREF, TREF  # noqa: E402

PARAMS = plant.nominal_params()


def steps(model, controls, cycles):
    return [model.step(controls) for _ in range(cycles)]


def cal_count(model, band, code, hold=None):
    """One calibration count as the sequencer takes it: clear with cal, 16 cycles (32 with the pump held), read."""
    base = plant.Controls(band=band, dac=code, icp=4 if hold else 0, ring_en=1, bias_en=1,
                          hold_up=int(hold == "up"), hold_dn=int(hold == "dn"))
    cycles = trim.KPROP_COUNT_CYCLES if hold else trim.KDAC_COUNT_CYCLES
    steps(model, base, 5)
    steps(model, dataclasses.replace(base, cal=1), 2)
    steps(model, dataclasses.replace(base, cal=1, t2d_clr=0), cycles)
    return model.step(dataclasses.replace(base, t2d_clr=0))


@pytest.mark.parametrize("band, code", [(31, 256), (0, 1791), (12, 1024)])
def test_cal_count_matches_ring(band, code):
    model = plant.Plant(PARAMS, seed=3)
    count, sign, ovr = cal_count(model, band, code)
    expected = 16 * TREF * loop.ring_at(PARAMS, band, code)
    print(f"band {band}, code {code}: count {count}, ring gives {expected:.2f}")
    assert abs(count - expected) < 1
    assert (sign, ovr) == (0, 0)


def test_cal_count_follows_speed_and_pump_hold():
    plain = cal_count(plant.Plant(PARAMS, seed=4), 12, 1024)[0]
    fast = cal_count(plant.Plant(PARAMS, speed=1.1, seed=4), 12, 1024)[0]
    up = cal_count(plant.Plant(PARAMS, seed=4), 12, 1024, "up")[0]
    dn = cal_count(plant.Plant(PARAMS, seed=4), 12, 1024, "dn")[0]
    shift = 32 * TREF * PARAMS.kvco(12, float(PARAMS.tail_current(1024, 12))) * PARAMS.gm_r * PARAMS.icp(4)
    print(f"counts {plain}, at speed 1.1 {fast}, held up {up}, held dn {dn}, hold shift {shift:.1f}")
    assert abs(fast / plain - 1.1) < 0.01
    assert up > 2 * plain > dn
    assert abs((up - dn) / 2 - shift) < 1.5


def released(model, band, code, n, ratio, error):
    """Release the divider and place the ring so that fb is error late on the next ref edge."""
    controls = plant.Controls(band=band, dac=code, icp=0, ratio=ratio, n=n, ring_en=1, bias_en=1)
    steps(model, controls, 3)
    running = dataclasses.replace(controls, sync=0, pfd_clr=0, t2d_clr=0)
    model.step(running)
    ring = model.ring
    ring.phase = model.target - ring.f0 * (TREF + error - PARAMS.fb_delay)
    return running


@pytest.mark.parametrize("error, expected", [(1.0e-9, (5, 1, 0)), (-1.0e-9, (5, 0, 0)),
                                             (0.4e-9, (2, 1, 0)), (-0.2e-9, (1, 0, 0))])
def test_phase_count_and_sign(error, expected):
    # 1.2 GHz and m = 16 give 4.8 ideal counts a ns, times the gain 1.03 plus the offset of each sign
    n = 24
    band, code = loop.preset(PARAMS, n)
    ring = loop.fitted_to(PARAMS, band, code, n * FREF)
    model = plant.Plant(ring, seed=5)
    running = released(model, band, code, n, 16, error)
    result = model.step(running)
    print(f"error {error * 1e9:+.1f} ns: measured {model.error * 1e12:.1f} ps, result {result}")
    assert model.error == pytest.approx(error, abs=1e-12)
    assert result == expected


def test_phase_error_stays_with_the_pump_off():
    n = 18
    band, code = loop.preset(PARAMS, n)
    ring = loop.fitted_to(PARAMS, band, code, n * FREF)
    model = plant.Plant(ring, seed=6)
    running = released(model, band, code, n, 16, 0.3e-9)
    errors = []
    for _ in range(5):
        model.step(running)
        errors.append(model.error)
    model.slip(0.5e-9)
    model.step(running)
    print(f"errors {[round(e * 1e12, 1) for e in errors]} ps, after a 0.5 ns slip {model.error * 1e12:.1f} ps")
    assert errors == pytest.approx([0.3e-9] * 5, abs=1e-12)
    assert model.error == pytest.approx(0.8e-9, abs=1e-12)


def test_stopped_fb_reads_overrange():
    n = 24
    band, code = loop.preset(PARAMS, n)
    model = plant.Plant(PARAMS, seed=7)
    running = released(model, band, code, n, 16, 0.2e-9)
    model.fb_stopped = True
    results = steps(model, running, 4)
    assert all(sign == 1 and ovr == 1 for _, sign, ovr in results)
    assert model.error is None


def test_ring_off_counts_nothing():
    model = plant.Plant(PARAMS, speed=0.0, seed=8)
    assert cal_count(model, 16, 1024) == (0, 0, 0)
    assert model.frequency == 0


def test_band_fits():
    assert plant.band_fits(PARAMS, 24)
    assert plant.band_fits(PARAMS, 12)
    assert not plant.band_fits(PARAMS.scaled(0.4), 24)


@pytest.mark.parametrize("change", [{"band": 32}, {"dac": -1}, {"cal": 2}, {"dac": 1024.0}, {"sync": None},
                                    {"n": 11, "sync": 0, "ring_en": 1}])
def test_garbled_outputs_fail(change):
    model = plant.Plant(PARAMS)
    with pytest.raises(ValueError):
        model.step(dataclasses.replace(plant.Controls(), **change))


def test_missing_output_fails():
    class Partial:
        band, dac = 16, 1024

    with pytest.raises(ValueError):
        plant.Plant(PARAMS).step(Partial())


def test_nominal_ring_is_close_to_its_law():
    assert PARAMS.ring_fit_error < 0.005
    for (band, code), period in plant.NOMINAL_PERIODS.items():
        assert float(PARAMS.period(band, PARAMS.tail_current(code, band))) == pytest.approx(period, rel=0.01)
    assert math.isclose(PARAMS.scale, 1.0)


def test_settle_after():
    errors = [None, 2e-9, -0.5e-9, 0.15e-9, 0.02e-9, 0.01e-9, 0.0]
    assert plant.settle_after(errors, 100e-12) == 4
    assert plant.settle_after(errors, 10e-12) == 5
    assert plant.settle_after([0.5e-9, 0.5e-9], 100e-12) == 0
    assert plant.settle_after([None, 0.0], 100e-12) == 1


@pytest.mark.parametrize("errors", [[], [0.0, None], [0.0, float("nan"), 0.0], [0.0, float("inf")]])
def test_settle_after_bad_records_fail(errors):
    with pytest.raises(ValueError):
        plant.settle_after(errors, 100e-12)


# Records of the model bench's RTL sequence

def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record(n, lock, settles, locked=True):
    wakes = [{"shift": 0.01, "settle_cycles": s, "locked": locked, "first_error": 1e-10, "final_error": 0.0}
             for s in settles]
    return json.dumps({"n": n, "lock_cycles": lock, "state": 28 if lock is None else 24, "cal_fail": lock is None,
                       "band": 6, "icp": 30, "ratio": 10, "ki": 0, "word": 1000.0, "wakes": wakes})


def test_sequence_times():
    bench = model_bench()
    text = "\n".join([record(12, 500, [60, 45]), record(24, 540, [30, 59])])
    records, locks, relocks, missing = bench.sequence_times(text, (24, 12))
    assert locks == {24: pytest.approx(10.8), 12: pytest.approx(10.0)}
    assert sorted(relocks) == pytest.approx([0.6, 0.9, 1.18, 1.2])
    assert missing == []


def test_sequence_times_missing_lock_and_relock():
    # cal_fail at N 12, a wake that never settles at 13, one that ends unlocked at 18, no record at 24
    bench = model_bench()
    text = "\n".join([record(12, None, []), record(13, 500, [None, 40]), record(18, 500, [40], locked=False)])
    _, locks, relocks, missing = bench.sequence_times(text, (12, 13, 18, 24), lock_cycles=4000, wake_cycles=400)
    assert missing == [12, 13, 18, 24]
    assert locks == {12: pytest.approx(80.0), 13: pytest.approx(10.0), 18: pytest.approx(10.0),
                     24: pytest.approx(80.0)}
    assert sorted(relocks) == pytest.approx([0.8, 8.0, 8.0, 8.0, 8.0])


def stand_in_runner(monkeypatch, runner):
    fake = type(sys)("cocotb_tools")
    fake.runner = type(sys)("cocotb_tools.runner")
    fake.runner.get_runner = lambda name: runner
    monkeypatch.setitem(sys.modules, "cocotb_tools", fake)
    monkeypatch.setitem(sys.modules, "cocotb_tools.runner", fake.runner)


def test_cal_fail_still_prints_failing_figures(tmp_path, monkeypatch, capsys):
    # A sequence that ends in cal_fail at one N reads the whole runs, and the other N keep theirs
    bench = model_bench()
    results = tmp_path / "sequence" / "results.jsonl"

    class Runner:
        def build(self, **kwargs):
            pass

        def test(self, **kwargs):
            assert kwargs["extra_env"]["MODEL_LOCK_CYCLES"] == str(bench.RTL_LOCK_CYCLES)
            results.write_text("\n".join([record(12, None, []), record(13, 500, [45, 30]),
                                          record(18, 520, [40]), record(23, 510, [41]), record(24, 530, [44])]))
            raise SystemExit(1)

    stand_in_runner(monkeypatch, Runner())
    figures = {"bw_low_mhz": 1.9, "relock_us": 1.1}
    assert bench.rtl_sequence(PARAMS, tmp_path, figures) is True
    output = capsys.readouterr()
    print(output.out, output.err)
    assert "N 12: ended in cal_fail" in output.out and "whole run of 80 us" in output.out
    assert figures["bw_low_mhz"] == 1.9
    assert figures["cold_lock_us"] == pytest.approx(bench.RTL_LOCK_CYCLES * TREF * 1e6)
    assert figures["cold_lock_us"] > 30
    assert figures["relock_us"] == pytest.approx(bench.RTL_WAKE_CYCLES * TREF * 1e6)
    assert figures["relock_us"] > 2


def test_sequence_that_cannot_run_fails_with_every_figure(tmp_path, monkeypatch):
    bench = model_bench()

    class Runner:
        def build(self, **kwargs):
            pass

        def test(self, **kwargs):
            raise SystemExit(1)

    stand_in_runner(monkeypatch, Runner())
    figures = {"zeta_min": 1.1}
    assert bench.rtl_sequence(PARAMS, tmp_path, figures) is False
    assert set(figures) == {"zeta_min", "cold_lock_us", "relock_us"}
    assert figures["cold_lock_us"] > 30 and figures["relock_us"] > 2


@pytest.mark.parametrize("text", ['{"n": 12, "lock_cycles": 500', '{"n": 12}', record(12, -3, [10]),
                                  record(12, 500, [])])
def test_sequence_times_garbled_records_fail(text):
    with pytest.raises(ValueError):
        model_bench().sequence_times(text, (12,))
