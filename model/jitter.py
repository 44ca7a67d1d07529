# Random jitter estimate

import math

import numpy as np

from model import logic, loop
from model.constants import FREF, TREF

BAND = (10e3, 25e6)
GRID = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 400)
# 50 MHz crystal oscillator: -150 dBc/Hz at 10 kHz, falling 20 dB a decade to a -160 dBc/Hz floor
REFERENCE_AT_10K = -150.0
REFERENCE_FLOOR = -160.0
# ring stages, alike, so that the three nodes add three times the power of n1
STAGES = 3
PHASE_POINTS = 720

# Timing tones on the reference and the ring for the loop's transfers, from 10 kHz to under Nyquist
TONES_HZ = (10e3, 20e3, 40e3, 80e3, 150e3, 300e3, 500e3, 800e3, 1.2e6, 1.8e6, 2.6e6, 3.8e6, 5.5e6, 8e6, 12e6,
            17e6, 22e6)
TONE_AMPLITUDE = 1e-12
RECORD = 2 ** 18
WARMUP = 400
# noiseless lock for the relay's limit cycle and the DAC's sigma-delta
QUIET_CYCLES = 4000
QUIET_STEP = 0.2e-9

SOURCES = ("reference", "ring", "tail", "fixed", "pump", "loop")
LABELS = {"reference": "reference (crystal)", "ring": "ring devices", "tail": "tail: bias, DAC, transconductor",
          "fixed": "ring's fixed share and bias mirrors", "pump": "pump and R", "loop": "relay and sigma-delta"}


class JitterError(ValueError):
    pass


# Ring sensitivity

def isf_samples(kicks, rises_plus, rises_minus, period, charge):
    """Phase from n1's rise (0 to 1) and edge delay per charge (s/C) of each kick.

    rises_plus and rises_minus are n1's rising edges of the runs kicked with +charge
    and -charge. A kick's delay is half the change of their difference from the last
    rise before it to the last rise before the next kick.
    """
    plus = np.asarray(rises_plus, dtype=float)
    minus = np.asarray(rises_minus, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if not charge > 0 or not period > 0:
        raise JitterError("kick charge and ring period must be positive")
    if plus.size != minus.size or plus.size < 3 or kicks.size < 2:
        raise JitterError(f"the kicked runs gave {plus.size} and {minus.size} rises for {kicks.size} kicks")
    if np.any(np.abs(plus - minus) > 0.25 * period):
        raise JitterError("the kicked runs' rises do not pair up")
    middle = 0.5 * (plus + minus)
    difference = 0.5 * (plus - minus)
    ends = np.append(kicks[1:], middle[-1] + 0.5 * period)
    phases, delays = [], []
    for kick, end in zip(kicks, ends):
        before = np.nonzero(middle < kick)[0]
        after = np.nonzero((middle < end) & (middle > kick + 0.9 * period))[0]
        if before.size == 0 or after.size == 0:
            raise JitterError(f"no n1 rise around the kick at {kick * 1e9:.3f} ns")
        phases.append(((kick - middle[before[-1]]) / period) % 1.0)
        delays.append((difference[after[-1]] - difference[before[-1]]) / charge)
    return np.array(phases), np.array(delays)


def largest_gap(phases):
    """Largest gap between phases around the cycle."""
    ordered = np.sort(np.asarray(phases, dtype=float) % 1.0)
    if ordered.size == 0:
        return 1.0
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 1.0))))


def periodic(phases, values, grid):
    """Values at sorted phases, linearly interpolated on a periodic grid of 0 to 1."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    return np.interp(grid, phases[order], values[order], period=1.0)


def ring_noise(isf, snapshots, stage_white, stage_flicker, frequencies):
    """White FM (timing variance per second) and flicker timing PSD (s^2/Hz at frequencies) of the ring.

    isf: (phases, delays per charge). snapshots: phases of the noise points.
    stage_white: one row per snapshot, a column per device, the white current noise into
    n1 (A^2/Hz). stage_flicker: per snapshot, per device, per frequency, the flicker
    current noise (A^2/Hz). White sources of all devices add in power. Each device's
    flicker is slow against the cycle, so its effect is the cycle mean of delay times
    its noise amplitude, squared.
    """
    grid = (np.arange(PHASE_POINTS) + 0.5) / PHASE_POINTS
    delay = periodic(*isf, grid)
    white = np.asarray(stage_white, dtype=float)
    flicker = np.asarray(stage_flicker, dtype=float)
    if white.ndim != 2 or flicker.ndim != 3 or flicker.shape[:2] != white.shape or white.shape[0] != len(snapshots):
        raise JitterError("ring noise arrays do not match the snapshots and devices")
    if np.any(~np.isfinite(white)) or np.any(~np.isfinite(flicker)) or np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("ring noise holds invalid values")
    total = periodic(snapshots, white.sum(axis=1), grid)
    variance_rate = STAGES * np.mean(delay ** 2 * total) / 2
    frequencies = np.asarray(frequencies, dtype=float)
    power = np.zeros(frequencies.size)
    for device in range(white.shape[1]):
        for k in range(frequencies.size):
            amplitude = periodic(snapshots, np.sqrt(flicker[:, device, k]), grid)
            power[k] += np.mean(delay * amplitude) ** 2
    return variance_rate, STAGES * power / (2 * np.pi * frequencies) ** 2


# Spectra at the output, one-sided timing PSD in s^2/Hz

def loglog(frequencies, values, grid):
    """Power-law interpolation of a positive spectrum, held flat past its ends."""
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(values)))


def reference_psd(grid):
    level = 10 ** (REFERENCE_AT_10K / 10) * (1e4 / grid) ** 2 + 10 ** (REFERENCE_FLOOR / 10)
    return 2 * level / (2 * np.pi * FREF) ** 2


def white_fm_psd(grid, variance_rate):
    return 2 * variance_rate / (2 * np.pi * grid) ** 2


def frequency_noise_psd(grid, relative):
    """Timing PSD of a relative frequency noise S_y (1/Hz)."""
    return relative / (2 * np.pi * grid) ** 2


def interpolate_gain(frequencies, transfer, grid):
    """|transfer| on grid, a power law between the tones, held at its ends."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.abs(np.asarray(transfer, dtype=complex))
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0) or not np.all(np.isfinite(gain)):
        raise JitterError("the jitter transfer needs rising frequencies and finite values")
    return loglog(frequencies, gain, grid)


def integrate(grid, psd, band=BAND):
    """rms (s) of a one-sided PSD over band, trapezoids on the grid."""
    grid = np.asarray(grid, dtype=float)
    psd = np.asarray(psd, dtype=float)
    inside = (grid >= band[0] * (1 - 1e-9)) & (grid <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2 or np.any(~np.isfinite(psd[inside])) or np.any(psd[inside] < 0):
        raise JitterError("the spectrum is empty or invalid inside the band")
    return math.sqrt(np.trapezoid(psd[inside], grid[inside]))


def sequence_rms(errors, rate=FREF, band=BAND):
    """rms (s) of a sampled timing sequence inside band, from its periodogram."""
    x = np.asarray(errors, dtype=float)
    if x.size < 16 or not np.all(np.isfinite(x)):
        raise JitterError("the timing sequence is too short or invalid")
    x = x - x.mean()
    spectrum = np.abs(np.fft.rfft(x)) ** 2 / x.size ** 2
    spectrum[1:] *= 2
    if x.size % 2 == 0:
        spectrum[-1] /= 2
    frequencies = np.fft.rfftfreq(x.size, 1 / rate)
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    return math.sqrt(float(spectrum[inside].sum()))


def worst(estimates):
    """The N and estimate with the largest total; estimates maps N to a dict with 'total'."""
    if not estimates:
        raise JitterError("no jitter estimate to pick from")
    for n, estimate in estimates.items():
        if not math.isfinite(estimate["total"]):
            raise JitterError(f"the jitter estimate at N {n} is not finite")
    n = max(estimates, key=lambda key: estimates[key]["total"])
    return n, estimates[n]


# Loop runs

class ProbedLoop(loop.Loop):
    """Loop whose reference carries the crystal's white jitter and a set of phase tones."""

    def add_reference_tones(self, bins, phases):
        k = np.arange(WARMUP + RECORD + 2) - WARMUP
        # Python floats, because numpy scalars would slow every later step
        self.tones = (TONE_AMPLITUDE * np.sin(2 * np.pi * np.outer(k, bins) / RECORD + phases).sum(axis=1)).tolist()

    def reference(self, k):
        offset = self.normal() * self.ref_jitter + self.tones[k]
        self.ref_offsets.append(offset)
        return k * TREF + offset


class ShakenLoop(ProbedLoop):
    """Loop whose reference and ring carry white noise and timing tones of their own."""

    def add_tones(self, frequencies, amplitudes, phases):
        self.shake = (np.asarray(frequencies, dtype=float), np.asarray(amplitudes, dtype=float),
                      np.asarray(phases, dtype=float))
        self.shaken = 0.0

    def displacement(self, time):
        frequencies, amplitudes, phases = self.shake
        return float(np.dot(amplitudes, np.sin(2 * np.pi * frequencies * time + phases)))

    def advance(self, dt):
        super().advance(dt)
        # a later ring edge is a smaller phase
        now = self.displacement(self.time)
        self.phase -= self.f0 * (now - self.shaken)
        self.shaken = now


def transfers(ring, codes, n, seed, variance_rate, ref_jitter):
    """H at reference tones and 1 - H at ring tones, both near TONES_HZ, from one noisy locked run.

    Each ring tone sits 7% above its reference tone, so that each is read at its own bin.
    A ring tone's size is 1 ps over a proportional-only guess of |1 - H| with twice the
    trim's alpha, up to 1 ns, so that each leaves about 1 ps at the output or less.
    """
    rng = np.random.default_rng(seed)
    reference_bins = np.array([round(f * RECORD * TREF) for f in TONES_HZ])
    ring_bins = np.array([round(1.07 * f * RECORD * TREF) for f in TONES_HZ])
    if len(set(reference_bins) | set(ring_bins)) != 2 * len(TONES_HZ) or ring_bins[-1] >= RECORD // 2:
        raise JitterError("the transfer tones do not fall on distinct bins under Nyquist")
    frequencies = ring_bins / (RECORD * TREF)
    guess = np.minimum(1.0, 2 * np.pi * frequencies * TREF / (2 * codes["alpha"]))
    amplitudes = np.minimum(TONE_AMPLITUDE / guess, 1e-9)
    model = ShakenLoop(ring, codes, n, logic.Filter(codes["integ"], codes["ki"]), rng=rng, ref_jitter=ref_jitter,
                       ring_noise=variance_rate)
    model.add_reference_tones(reference_bins, rng.uniform(0, 2 * np.pi, reference_bins.size))
    model.add_tones(frequencies, amplitudes, rng.uniform(0, 2 * np.pi, ring_bins.size))
    errors = model.run(WARMUP + RECORD, 0.0)
    reference = np.asarray(model.ref_offsets[:WARMUP + RECORD])[WARMUP:]
    output = np.fft.rfft(reference + errors[WARMUP:])
    shake = np.fft.rfft([model.displacement((k + WARMUP) * TREF) for k in range(RECORD)])
    passed = output[reference_bins] / np.fft.rfft(reference)[reference_bins]
    return (reference_bins / (RECORD * TREF), passed), (frequencies, output[ring_bins] / shake[ring_bins])


def quiet_lock(ring, codes, n):
    """rms in the band of fb's wander in a noiseless lock, over the second half of the run."""
    errors = loop.step_response(ring, codes, n, QUIET_STEP, 0.0, QUIET_CYCLES)
    return sequence_rms(errors[QUIET_CYCLES // 2:])


def output_spectra(passed, ring_side, inputs):
    """Each source's timing PSD at the output: the reference through |H|, the ring's sources through |1 - H|."""
    low = np.asarray(passed) ** 2
    high = np.asarray(ring_side) ** 2
    return {name: psd * (low if name == "reference" else high) for name, psd in inputs.items()}


def estimate(grid, passed, ring_side, inputs, loop_rms):
    """Integrated jitter (s) of each source and their total, from |H| and |1 - H| on the grid.

    The loop's limit cycle adds in power.
    """
    spectra = output_spectra(passed, ring_side, inputs)
    parts = {name: integrate(grid, psd) for name, psd in spectra.items()}
    parts["loop"] = loop_rms
    parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts, spectra


def phase_noise_dbc(psd, carrier):
    """Single-sideband phase noise (dBc/Hz) of a timing PSD at a carrier frequency."""
    return 10 * np.log10(np.maximum((2 * np.pi * carrier) ** 2 * np.asarray(psd) / 2, 1e-30))


# Sources outside the ring and its bias

BOLTZMANN = 1.380649e-23
# converter's integrating node (200 fF MIM and 5 fF of wire) and its charge current I1
CONVERTER_CAPACITANCE = 205e-15
CONVERTER_CHARGE = 20e-6
# the datasheet's rail: 1 mV rms, white from 10 kHz to 25 MHz
SUPPLY_RMS = 1e-3
SUPPLY_BAND = (10e3, 25e6)
# how each added source reaches the output: like the reference, like the ring, or straight
ROUTES = {"fbdiv": "passed", "pfd": "passed", "t2d": "passed", "postdiv": "direct", "outbuf": "direct",
          "overlap": "ring", "supply": "ring"}
ALL_SOURCES = SOURCES + tuple(ROUTES)
LABELS.update({"fbdiv": "feedback divider", "pfd": "PFD", "t2d": "converter's count", "postdiv": "output divider",
               "outbuf": "output buffer", "overlap": "pump in the reset overlap", "supply": "supply, 1 mV rms"})


def edge_timing(points, vdd):
    """White timing variance per edge (s^2) and flicker timing PSD (s^2/Hz) of a path's crossings.

    Each point holds the node's slope at vdd/2 (V/s), the DC current that charges it there
    (A) and the noise current into it on a sweep that ends where flicker is gone (A^2/Hz).
    A noise charge added while the node swings from its rail to vdd/2 moves the crossing by
    that charge over the current, so the white noise counts over that window and slow noise
    moves the crossing by the window over the current times its own value.
    """
    if not points:
        raise JitterError("no crossing points for the edge noise")
    variance, flicker = 0.0, 0.0
    for point in points:
        slope, current = point["slope"], point["current"]
        noise = np.asarray(point["noise"], dtype=float)
        if not (slope > 0 and current > 0) or noise.size < 2 or np.any(~np.isfinite(noise)) or np.any(noise < 0):
            raise JitterError(f"the crossing of {point.get('node', '?')} has slope {slope}, current {current} "
                              "or noise that is not usable")
        window = 0.5 * vdd / slope
        white = noise[-1]
        variance += white * window / (2 * current ** 2)
        flicker = flicker + np.maximum(noise - white, 0.0) * (window / current) ** 2
    return variance, flicker


def edge_psd(grid, variance, frequencies, flicker, rate):
    """One-sided timing PSD of an edge sequence at rate with white variance and a flicker PSD."""
    if not rate > 0 or not variance >= 0:
        raise JitterError("an edge sequence needs a positive rate and a variance of zero or more")
    return 2 * variance / rate + loglog(frequencies, flicker, grid)


def overlap_relative(grid, frequencies, noise, overlap, kvco, gm_r, ripple_tau, f0):
    """Relative frequency noise S_y of the ring from the pump's noise while up and dn are both on.

    noise: the current noise into vprop with both on (A^2/Hz), its last value white. The
    noise flows for overlap each reference cycle, so its white part is scaled by the duty
    and its slow part by the duty squared. It reaches the tail through Gm R and the ripple pole.
    """
    noise = np.asarray(noise, dtype=float)
    if not 0 < overlap < TREF or np.any(~np.isfinite(noise)) or np.any(noise < 0) or noise.size < 2:
        raise JitterError(f"the reset overlap of {overlap} s or the pump's noise is not usable")
    duty = overlap * FREF
    white = noise[-1]
    current = duty * white + duty ** 2 * np.maximum(noise - white, 0.0)
    pole = 1 + (2 * np.pi * grid * ripple_tau) ** 2
    return (kvco * gm_r / f0) ** 2 * loglog(frequencies, current, grid) / pole


def supply_relative(grid, pushing):
    """Relative frequency noise S_y of the ring from the stated rail noise, pushing in 1/V."""
    if not math.isfinite(pushing):
        raise JitterError("the ring's supply pushing is not finite")
    density = SUPPLY_RMS ** 2 / (SUPPLY_BAND[1] - SUPPLY_BAND[0])
    inside = (grid >= SUPPLY_BAND[0] * (1 - 1e-9)) & (grid <= SUPPLY_BAND[1] * (1 + 1e-9))
    return np.where(inside, pushing ** 2 * density, 0.0)


def converter_variance(sigma, lsb, boundaries, spread):
    """Timing variance per conversion that the converter's noise adds to its count.

    sigma: the converter's own noise referred to its input error (s). The count moves
    only when the in-lock error, Gaussian with rms spread, lies within about sigma of a
    count boundary, and each boundary then adds lsb^2 * p(boundary) * sigma / sqrt(pi).
    """
    if not (sigma >= 0 and lsb > 0 and spread > 0):
        raise JitterError("the converter's noise needs sigma of zero or more and a positive step and spread")
    density = [math.exp(-0.5 * (b / spread) ** 2) / (spread * math.sqrt(2 * math.pi)) for b in boundaries]
    return lsb ** 2 * sigma / math.sqrt(math.pi) * sum(density)


def converter_sigma(kelvin, comparator):
    """rms noise (s) of the converter referred to its input error: the clear's kT/C and the comparator's noise (V)."""
    if not (kelvin > 0 and comparator >= 0):
        raise JitterError("the converter's noise needs a positive temperature and a comparator noise of zero or more")
    volts = math.sqrt(BOLTZMANN * kelvin / CONVERTER_CAPACITANCE + comparator ** 2)
    return volts * CONVERTER_CAPACITANCE / CONVERTER_CHARGE


def first_count(offset):
    """Distance in converter steps from zero error to the first change of count = max(0, floor(x + offset))."""
    if not math.isfinite(offset):
        raise JitterError("the converter's offset is not finite")
    return max(1, math.floor(offset) + 1) - offset


def routed_estimate(grid, passed, ring_side, inputs, loop_rms):
    """Integrated jitter (s) of each source and their total, each source on its own route to the output."""
    low = np.asarray(passed) ** 2
    high = np.asarray(ring_side) ** 2
    spectra = {}
    for name, psd in inputs.items():
        route = "passed" if name == "reference" else ROUTES.get(name, "ring")
        spectra[name] = psd * (low if route == "passed" else high if route == "ring" else 1.0)
    parts = {name: integrate(grid, psd) for name, psd in spectra.items()}
    parts["loop"] = loop_rms
    parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts, spectra

# Integral corner of the loop

CORNER_SLOPE = 1.5


def integral_corner(frequencies, ring_side):
    """Frequency (Hz) below which |1 - H| on the ring tones rises as f^2 rather than f.

    It is the first point, from the lowest tone up, where the log-log slope between
    neighbouring tones falls through 1.5, interpolated on a log axis. For a continuous
    type-II loop at zeta 1.2 it reads about 10% above omega_n / (2 zeta) on these tones.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.abs(np.asarray(ring_side, dtype=complex))
    if frequencies.size < 3 or np.any(np.diff(frequencies) <= 0) or np.any(~(gain > 0)):
        raise JitterError("the integral corner needs rising tones with a finite, non-zero 1 - H")
    logs = np.log(frequencies)
    middles = 0.5 * (logs[1:] + logs[:-1])
    slopes = np.diff(np.log(gain)) / np.diff(logs)
    if slopes[0] < CORNER_SLOPE:
        return float(frequencies[0])
    below = np.nonzero(slopes < CORNER_SLOPE)[0]
    if below.size == 0:
        return float(frequencies[-1])
    i = int(below[0])
    t = (slopes[i - 1] - CORNER_SLOPE) / (slopes[i - 1] - slopes[i])
    return float(math.exp(middles[i - 1] + t * (middles[i] - middles[i - 1])))
