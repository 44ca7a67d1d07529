# Jitter estimate arithmetic and noise file reading

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import jitter, noise  # noqa: E402
from model.blocks import BlockRunError  # noqa: E402
from model.constants import FREF  # noqa: E402

PERIOD = 0.8e-9
CHARGE = 2e-15


def delay_of(phase):
    """A made-up edge delay per charge, s/C, unequal in its two halves."""
    return 1.5e3 * np.sin(2 * np.pi * phase) + 0.4e3 * np.cos(4 * np.pi * phase) + 0.2e3


def kicked_rises(charge_sign, kicks, count=90, start=1e-9):
    """n1 rises of a ring whose kicks add delay_of(phase) * charge to every later rise."""
    rises = start + PERIOD * np.arange(count)
    shifted = rises.copy()
    for kick in kicks:
        phase = ((kick - start) / PERIOD) % 1.0
        shifted[rises > kick] += charge_sign * delay_of(phase) * CHARGE
    return shifted


def made_up_kicks(count=30):
    return 1e-9 + PERIOD * (6 + np.arange(count) * (2 + 1 / count)) + 0.13e-12


# Impulse sensitivity from the kicked runs

def test_isf_recovers_known_delays():
    kicks = made_up_kicks()
    phases, delays = jitter.isf_samples(kicks, kicked_rises(1, kicks), kicked_rises(-1, kicks), PERIOD, CHARGE)
    print(f"phases {phases[:4]}, delays {delays[:4]}")
    assert phases == pytest.approx(((kicks - 1e-9) / PERIOD) % 1.0, abs=1e-9)
    assert delays == pytest.approx(delay_of(phases), rel=1e-6, abs=1e-3)


def test_isf_sign_follows_the_runs():
    kicks = made_up_kicks()
    _, delays = jitter.isf_samples(kicks, kicked_rises(-1, kicks), kicked_rises(1, kicks), PERIOD, CHARGE)
    assert delays == pytest.approx(-delay_of(((kicks - 1e-9) / PERIOD) % 1.0), rel=1e-6, abs=1e-3)


def test_largest_gap_wraps_around():
    assert jitter.largest_gap([0.1, 0.4, 0.9]) == pytest.approx(0.5)
    assert jitter.largest_gap([0.05, 0.95]) == pytest.approx(0.9)
    assert jitter.largest_gap(np.arange(24) / 24) == pytest.approx(1 / 24)


def test_isf_rejects_unpaired_runs():
    kicks = made_up_kicks()
    with pytest.raises(jitter.JitterError):
        jitter.isf_samples(kicks, kicked_rises(1, kicks)[:-1], kicked_rises(-1, kicks), PERIOD, CHARGE)
    with pytest.raises(jitter.JitterError):
        jitter.isf_samples(kicks, kicked_rises(1, kicks) + 0.5 * PERIOD, kicked_rises(-1, kicks), PERIOD, CHARGE)
    with pytest.raises(jitter.JitterError):
        jitter.isf_samples(kicks, kicked_rises(1, kicks), kicked_rises(-1, kicks), PERIOD, 0.0)


def test_rises_interpolate_the_crossing():
    time = np.linspace(0, 10e-9, 1001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * time / 2e-9)
    edges = noise.rises(time, wave, 0.9)
    assert edges == pytest.approx(2e-9 * np.arange(1, edges.size + 1), abs=2e-13)


# Ring noise from the sensitivity and the device noise

def test_ring_white_and_flicker_known_answer():
    phases = np.linspace(0, 1, 64, endpoint=False)
    delay = 1e3 * np.cos(2 * np.pi * phases)
    white_level = 4e-23
    # white noise flat over the cycle on one device, flicker of amplitude a (1 + cos) / 2 on a second
    amplitude = 3e-12 * (1 + np.cos(2 * np.pi * phases)) / 2
    frequencies = np.array([1e4, 1e5, 1e6])
    white = np.column_stack([np.full(phases.size, white_level), np.zeros(phases.size)])
    flicker = np.zeros((phases.size, 2, frequencies.size))
    flicker[:, 1, :] = (amplitude[:, None] ** 2) * (1e5 / frequencies)[None, :]
    rate, psd = jitter.ring_noise((phases, delay), phases, white, flicker, frequencies)
    # mean of cos^2 is 1/2, and the mean of cos (1 + cos) / 2 is 1/4
    assert rate == pytest.approx(3 * 0.5 * 1e6 * white_level / 2, rel=2e-3)
    expected = 3 * (1e3 * 3e-12 / 4) ** 2 * (1e5 / frequencies) / (2 * np.pi * frequencies) ** 2
    assert psd == pytest.approx(expected, rel=5e-3)


def test_ring_noise_rejects_garbled_arrays():
    phases = np.linspace(0, 1, 8, endpoint=False)
    with pytest.raises(jitter.JitterError):
        jitter.ring_noise((phases, np.ones(8)), phases, np.ones((7, 2)), np.ones((8, 2, 3)), [1e4, 1e5, 1e6])
    with pytest.raises(jitter.JitterError):
        jitter.ring_noise((phases, np.ones(8)), phases, np.full((8, 2), np.nan), np.ones((8, 2, 3)), [1e4, 1e5, 1e6])


# Spectra and their integrals

def test_reference_integral_matches_closed_form():
    low, high = jitter.BAND
    skirt = 10 ** (jitter.REFERENCE_AT_10K / 10) * 1e8 * (1 / low - 1 / high)
    floor = 10 ** (jitter.REFERENCE_FLOOR / 10) * (high - low)
    expected = math.sqrt(2 * (skirt + floor)) / (2 * math.pi * FREF)
    assert jitter.integrate(jitter.GRID, jitter.reference_psd(jitter.GRID)) == pytest.approx(expected, rel=5e-3)


def test_white_fm_integral_matches_closed_form():
    rate = 6.5e-16
    low, high = jitter.BAND
    expected = math.sqrt(2 * rate / (2 * math.pi) ** 2 * (1 / low - 1 / high))
    assert jitter.integrate(jitter.GRID, jitter.white_fm_psd(jitter.GRID, rate)) == pytest.approx(expected, rel=5e-3)


def test_sources_take_their_own_transfer():
    grid = jitter.GRID
    inputs = {"reference": jitter.reference_psd(grid), "ring": jitter.white_fm_psd(grid, 1e-15)}
    passed, _ = jitter.estimate(grid, np.ones(grid.size), np.zeros(grid.size), inputs, 0.0)
    assert passed["ring"] == pytest.approx(0.0, abs=1e-18)
    assert passed["reference"] == pytest.approx(jitter.integrate(grid, inputs["reference"]), rel=1e-9)
    blocked, _ = jitter.estimate(grid, np.zeros(grid.size), np.ones(grid.size), inputs, 3e-12)
    assert blocked["reference"] == pytest.approx(0.0, abs=1e-18)
    assert blocked["total"] == pytest.approx(math.hypot(jitter.integrate(grid, inputs["ring"]), 3e-12), rel=1e-9)


def test_sequence_rms_keeps_the_band():
    k = np.arange(8192)
    inside = 2e-12 * np.sin(2 * np.pi * 1e6 * k / FREF)
    # one cycle in the record, 6.1 kHz
    below = 5e-12 * np.sin(2 * np.pi * k / 8192)
    assert jitter.sequence_rms(inside) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-2)
    assert jitter.sequence_rms(inside + below) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-2)
    with pytest.raises(jitter.JitterError):
        jitter.sequence_rms([1e-12, math.nan] * 20)


def test_transfer_interpolation_rejects_garbled_input():
    with pytest.raises(jitter.JitterError):
        jitter.interpolate_gain([1e6, 1e5], [1, 1], jitter.GRID)
    with pytest.raises(jitter.JitterError):
        jitter.interpolate_gain([1e5, 1e6], [1, math.nan], jitter.GRID)
    # a power law between tones stays one
    gain = jitter.interpolate_gain([1e4, 1e6], [1e-4, 1.0], np.array([1e5]))
    assert gain == pytest.approx([1e-2], rel=1e-9)


def test_worst_picks_the_largest_in_either_order():
    small, large = {"total": 7e-12}, {"total": 9e-12}
    assert jitter.worst({12: small, 24: large})[0] == 24
    assert jitter.worst({12: large, 24: small})[0] == 12
    with pytest.raises(jitter.JitterError):
        jitter.worst({})
    with pytest.raises(jitter.JitterError):
        jitter.worst({12: {"total": math.nan}, 24: large})


# Noise files

def raw_file(path, names, table):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_raw_file_and_device_groups(tmp_path):
    names = ["frequency", "onoise.m.xcp.xm1.msky130_fd_pr__nfet_01v8", "onoise.m.xcp.xm1.msky130_fd_pr__nfet_01v8.1overf",
             "onoise_r.xcp.xr.x0.rbody", "onoise_r.xcp.xr.x0.rhead", "onoise_spectrum"]
    table = np.array([[1e4, 3e-12, 2e-12, 3e-12, 4e-12, 6e-12], [1e5, 1e-12, 0.5e-12, 3e-12, 4e-12, 5.2e-12]])
    raw_file(tmp_path / "a.raw", names, table)
    plot = noise.read_raw(tmp_path / "a.raw")
    assert plot["frequency"] == pytest.approx([1e4, 1e5])
    spectra = noise.device_spectra(plot)
    assert sorted(spectra) == ["xcp.xm1", "xcp.xr.x0"]
    assert spectra["xcp.xr.x0"][0] == pytest.approx([5e-12, 5e-12])
    total, flicker = noise.group_power(spectra, ["xcp.xm1"])
    assert total == pytest.approx([9e-24, 1e-24])
    assert flicker == pytest.approx([4e-24, 0.25e-24])
    with pytest.raises(BlockRunError):
        noise.group_power(spectra, ["xcp.xm2"])


def test_raw_file_garbled(tmp_path):
    (tmp_path / "b.raw").write_bytes(b"Title: test\nNo. Variables: 2\n")
    with pytest.raises(BlockRunError):
        noise.read_raw(tmp_path / "b.raw")
    raw_file(tmp_path / "c.raw", ["frequency", "onoise_spectrum"], np.ones((3, 2)))
    (tmp_path / "c.raw").write_bytes((tmp_path / "c.raw").read_bytes()[:-8])
    with pytest.raises(BlockRunError):
        noise.read_raw(tmp_path / "c.raw")
    with pytest.raises(BlockRunError):
        noise.read_raw(tmp_path / "missing.raw")


def test_ring_groups_from_a_netlist():
    text = """.subckt vco tail ifix band0 en clk vdd vss
X1 n1 n3 vp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X2 vp1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7
X3 b1s0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X4 n1 b1s0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
X5 n2 n1 vp2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7
X7 pbias ifix vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
X8 ifix ifix vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
X9 ifix tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7
.ends vco
.subckt bias en ib_ring vdd vss
XMOp6 ib_ring pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.85 l=2
XMOp5 ib_gm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.85 l=2
.ends bias
"""
    groups = noise.ring_groups(text)
    assert groups["stage"] == ["xvco.x1", "xvco.x2", "xvco.x3"]
    assert groups["pbias"] == ["xvco.x6", "xvco.x7"]
    assert groups["fixed"] == ["xbias.xmop6", "xvco.x8", "xvco.x9"]
    with pytest.raises(BlockRunError):
        noise.ring_groups(text.replace("ifix", "other"))


# Transfer of the ring's own noise through the model's loop

def test_transfers_pass_the_reference_and_block_the_ring(monkeypatch):
    from model import blocks, loop
    ring = (0.53e-9, -0.11e-9, 0.01e-9, 0.038e-9, -0.019e-9, 0.0, 0.038e-9, -0.014e-9, 0.002e-9)
    params = blocks.Params(
        corner="test", vdd=1.8, ring_coeffs=ring, ring_fit_error=0.0, ring_check_error=0.0,
        tail_offset=60e-6, tail_per_code=100e-9, tail_per_band=0.0, gm_r=1.4,
        icp_up_lsb=2.5e-6, icp_dn_lsb=2.5e-6, r_prop=10e3, ripple_tau=4e-9, reset_overlap=100e-12,
        t2d_gain=1.0, t2d_offset_up=0.3, t2d_offset_dn=0.3, fb_latency=0, fb_delay=90e-12, checks={})
    monkeypatch.setattr(jitter, "RECORD", 2 ** 16)
    codes = loop.trim(params, 24)
    fitted = loop.fitted_to(params, codes["band"], codes["integ"], 24 * FREF)
    (_, passed), (frequencies, ring_side) = jitter.transfers(fitted, codes, 24, 5, 6.5e-16, 0.225e-12)
    print(", ".join(f"{f / 1e3:.0f} kHz {abs(h):.3g} {abs(g):.3g}" for f, h, g in zip(frequencies, ring_side, passed)))
    assert abs(ring_side[0]) < 0.02
    assert 0.7 < abs(ring_side[-1]) < 1.5
    assert np.all(np.diff(np.abs(ring_side[:8])) > 0)
    assert abs(passed[0]) == pytest.approx(1.0, abs=0.1)
    assert abs(passed[-1]) < 0.3


# Sources outside the ring

def edge_point(slope=20e9, current=200e-6, white=1e-23, flicker=(1e-21, 1e-22, 1e-23)):
    noise = np.array(list(flicker) + [0.0]) + white
    return {"node": "x", "slope": slope, "current": current, "noise": noise,
            "frequencies": np.array([1e4, 1e5, 1e6, 1e9])}


def test_edge_timing_known_answer():
    # 0.9 V at 20 V/ns is a 45 ps window: 1e-23 * 45e-12 / (2 * (200e-6)^2)
    variance, flicker = jitter.edge_timing([edge_point()], 1.8)
    print(f"edge variance {variance:.4g} s^2, flicker {flicker}")
    assert variance == pytest.approx(5.625e-27, rel=1e-9)
    assert flicker[0] == pytest.approx(1e-21 * (45e-12 / 200e-6) ** 2, rel=1e-9)
    assert flicker[-1] == 0


def test_edge_timing_adds_points_in_power():
    one, _ = jitter.edge_timing([edge_point()], 1.8)
    two, _ = jitter.edge_timing([edge_point(), edge_point(current=100e-6)], 1.8)
    assert two == pytest.approx(5 * one, rel=1e-9)


def test_edge_timing_rejects_garbled_points():
    with pytest.raises(jitter.JitterError):
        jitter.edge_timing([edge_point(current=0.0)], 1.8)
    with pytest.raises(jitter.JitterError):
        jitter.edge_timing([edge_point(white=float("nan"))], 1.8)
    with pytest.raises(jitter.JitterError):
        jitter.edge_timing([], 1.8)


def test_edge_sequence_integrates_to_its_band_share():
    # white edges at 50 MHz hold 2 * 25 MHz / 50 MHz of their variance from 0 to 25 MHz
    grid = np.linspace(1.0, 25e6, 2001)
    psd = jitter.edge_psd(grid, 1e-26, np.array([1e4, 1e9]), np.array([0.0, 0.0]), FREF)
    rms = jitter.integrate(grid, psd, band=(1.0, 25e6))
    assert rms == pytest.approx(1e-13, rel=1e-3)


def test_overlap_scales_white_by_duty_and_flicker_by_its_square():
    grid = np.array([1e4, 1e6])
    frequencies = np.array([1e4, 1e6, 1e9])
    noise_white = np.array([1e-22, 1e-22, 1e-22])
    noise_slow = np.array([1e-20 + 1e-22, 1e-22, 1e-22])
    gain = 1e12 * 2.0 / 1.2e9
    white = jitter.overlap_relative(grid, frequencies, noise_white, 100e-12, 1e12, 2.0, 0.0, 1.2e9)
    slow = jitter.overlap_relative(grid, frequencies, noise_slow, 100e-12, 1e12, 2.0, 0.0, 1.2e9)
    assert white == pytest.approx(gain ** 2 * 0.005 * 1e-22 * np.ones(2), rel=1e-9)
    assert slow[0] - white[0] == pytest.approx(gain ** 2 * 0.005 ** 2 * 1e-20, rel=1e-6)
    with pytest.raises(jitter.JitterError):
        jitter.overlap_relative(grid, frequencies, noise_white, 30e-9, 1e12, 2.0, 0.0, 1.2e9)


def test_supply_noise_carries_its_stated_rms():
    # 1 mV rms over the band at 0.5 /V is 0.5e-3 rms of relative frequency
    grid = np.linspace(1e4, 25e6, 4001)
    relative = jitter.supply_relative(grid, 0.5)
    assert math.sqrt(np.trapezoid(relative, grid)) == pytest.approx(0.5e-3, rel=1e-6)
    with pytest.raises(jitter.JitterError):
        jitter.supply_relative(grid, float("nan"))


def test_converter_variance_known_answer():
    # one boundary at the mean of the in-lock error: lsb^2 * sigma / sqrt(pi) / (spread sqrt(2 pi))
    variance = jitter.converter_variance(1e-12, 200e-12, [0.0], 10e-12)
    assert variance == pytest.approx(200e-12 ** 2 * 1e-12 / math.pi / (10e-12 * math.sqrt(2)), rel=1e-9)
    assert jitter.converter_variance(1e-12, 200e-12, [400e-12], 10e-12) < 1e-60
    with pytest.raises(jitter.JitterError):
        jitter.converter_variance(1e-12, 0.0, [0.0], 10e-12)


def test_converter_first_count():
    assert jitter.first_count(0.25) == pytest.approx(0.75)
    assert jitter.first_count(-0.98) == pytest.approx(1.98)
    assert jitter.first_count(2.4) == pytest.approx(0.6)
    with pytest.raises(jitter.JitterError):
        jitter.first_count(float("nan"))


def test_converter_sigma_known_answer():
    # kT/C alone at 300 K on 205 fF, over 20 uA / 205 fF
    expected = math.sqrt(1.380649e-23 * 300 * 205e-15) / 20e-6
    assert jitter.converter_sigma(300.0, 0.0) == pytest.approx(expected, rel=1e-9)
    assert jitter.converter_sigma(300.0, 1e-3) == pytest.approx(
        math.sqrt(1.380649e-23 * 300 / 205e-15 + 1e-6) * 205e-15 / 20e-6, rel=1e-9)


def test_routes_to_the_output():
    grid = jitter.GRID
    flat = np.full(grid.size, 1e-30)
    inputs = {"reference": flat, "fbdiv": flat, "postdiv": flat, "supply": flat}
    parts, _ = jitter.routed_estimate(grid, np.full(grid.size, 0.5), np.full(grid.size, 0.25), inputs, 0.0)
    plain = jitter.integrate(grid, flat)
    assert parts["reference"] == pytest.approx(0.5 * plain, rel=1e-9)
    assert parts["fbdiv"] == pytest.approx(0.5 * plain, rel=1e-9)
    assert parts["postdiv"] == pytest.approx(plain, rel=1e-9)
    assert parts["supply"] == pytest.approx(0.25 * plain, rel=1e-9)
    assert parts["total"] == pytest.approx(plain * math.sqrt(0.25 + 0.25 + 1 + 0.0625), rel=1e-9)


def test_crossing_skips_a_dip_and_reads_the_slope():
    time = np.arange(0, 2e-9, 1e-12)
    values = np.full(time.size, 1.8)
    dip = (time > 0.3e-9) & (time < 0.4e-9)
    values[dip] = 0.8
    # a whole fall at 10 V/ns from 1.0 ns
    values = np.where(time >= 1e-9, np.maximum(1.8 - (time - 1e-9) * 1e10, 0.0), values)
    at, slope = noise.crossing(time, values, 0.9, "fall", 0.0)
    assert at == pytest.approx(1.09e-9, abs=1e-13)
    assert slope == pytest.approx(-1e10, rel=1e-6)
    assert noise.crossing(time, values, 0.9, "fall", 1.2e-9) is None
