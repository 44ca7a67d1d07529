# Edge-by-edge loop model

import bisect
import dataclasses
import math

import numpy as np

from model import logic
from model.constants import (BAND_BITS, FREF, GUARD, HOLD_CODE, ICP_LSB, KICK_ERRORS, KICK_STEP, KICK_WINDOW,
                             TREF, TRIM_SPAN)
from model.trim import gains, trim_counts

MID_CODE = 1024
# pump charge slope near zero skew, as a share of the held Icp, that the pump's target allows
SLOPE_RANGE = (0.8, 1.25)
# kick records within this skew set the in-lock slope
SLOPE_SKEW = 20e-12
# converter window closes 0.75 Tref after the ref edge, and its discharge starts
# no earlier than 2.5 ns after it
T2D_WINDOW = 0.75 * TREF
T2D_DISCHARGE_START = 2.5e-9
# wake sequence in reference cycles: ring start (0.1 us), count, correction, divider reset
WAKE_START_CYCLES = 5
WAKE_COUNT_CYCLES = 16
WAKE_WRITE_CYCLES = 2
NORMAL_BLOCK = 4096


class TrimError(RuntimeError):
    pass


# Trim

def preset_code(params, band, target):
    """DAC code (real) at which the fitted ring runs at target, or None outside 0..2047."""
    low, high = 0.0, 2047.0
    f_low = float(params.frequency(band, params.tail_current(low, band)))
    f_high = float(params.frequency(band, params.tail_current(high, band)))
    if not f_low <= target <= f_high:
        return None
    for _ in range(50):
        middle = 0.5 * (low + high)
        if float(params.frequency(band, params.tail_current(middle, band))) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def preset(params, n):
    """Band and preset code as the calibration picks them: binary search at mid-code,
    the neighbour counted too, the preset nearer mid-window kept, inside the guard window."""
    target = n * FREF

    def mid(band):
        return float(params.frequency(band, params.tail_current(MID_CODE, band)))

    # a higher band is slower
    low, high = 0, 2 ** BAND_BITS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if mid(middle) >= target:
            low = middle
        else:
            high = middle
    candidates = []
    for band in range(2 ** BAND_BITS):
        code = preset_code(params, band, target)
        if code is not None and GUARD[0] <= code <= GUARD[1]:
            candidates.append((band, code))
    if not candidates:
        raise TrimError(f"no band reaches {target / 1e6:.0f} MHz inside the guard window")
    near = [c for c in candidates if c[0] in (low, high)]
    band, code = min(near or candidates, key=lambda c: abs(c[1] - (MID_CODE - 0.5)))
    return band, int(round(code))


def ring_at(params, band, code, extra=0.0):
    return float(params.frequency(band, params.tail_current(code, band) + extra))


def kdac(params, band, code):
    """Ring gain per DAC step, from the frequencies at the preset +- 1/16 of full scale."""
    return (ring_at(params, band, code + TRIM_SPAN) - ring_at(params, band, code - TRIM_SPAN)) / (2 * TRIM_SPAN)


def kprop(params, band, code):
    """Ring gain per amp of pump current, from the pump's up and then its dn held at a small code."""
    up = ring_at(params, band, code, params.gm_r * HOLD_CODE * params.icp_up_lsb)
    dn = ring_at(params, band, code, -params.gm_r * HOLD_CODE * params.icp_dn_lsb)
    return (up - dn) / (2 * HOLD_CODE * ICP_LSB)


def trim(params, n):
    band, code = preset(params, n)
    return trim_at(params, n, band, code)


def trim_at(params, n, band, code):
    """Gains counted at a given band and preset, then icp, m and ki."""
    kd = kdac(params, band, code)
    kp = kprop(params, band, code)
    found = gains(kd, kp, n)
    if found is None:
        raise TrimError(f"no icp, Ki and m fit Kdac = {kd / 1e3:.1f} kHz and Kprop = {kp / 1e12:.3f} MHz/uA")
    icp, ki, ratio, alpha, beta = found
    kdac_count, kprop_count = trim_counts(kd, kp)
    return {"band": band, "integ": code, "icp": icp, "ratio": ratio, "ki": ki,
            "kdac_hz": kd, "kprop_hz_per_a": kp, "alpha": alpha, "beta": beta,
            "kdac_count": kdac_count, "kprop_count": kprop_count}


def zeta(codes):
    return codes["alpha"] / (2 * math.sqrt(codes["beta"]))


def fitted_to(params, band, code, frequency):
    """The same ring, sped up or slowed so that band and code give frequency."""
    return params.scaled(params.scale * frequency / ring_at(params, band, code))


# Pump slope in lock

def inlock_slope(params):
    """Slope of the proportional path's charge against skew near zero, over the held pump's.

    The kick records hold tail charge, so the pump charge is taken as the tail charge over
    Gm R, which is the gain that the loop sees. The slope is a least-squares line through
    the records within SLOPE_SKEW of zero.
    """
    table = Kicks(params)
    errors = np.array(table.errors)
    near = np.abs(errors) <= SLOPE_SKEW + 1e-15
    if np.count_nonzero(near) < 2:
        raise ValueError(f"fewer than two kick records within {SLOPE_SKEW * 1e12:.0f} ps of zero skew")
    charge = np.array([row[-1] for row in table.rows])[near]
    slope = np.polyfit(errors[near], charge, 1)[0]
    held = table.gm_r * table.pump * 0.5 * (params.icp_up_lsb + params.icp_dn_lsb)
    if not held > 0 or not np.isfinite(slope):
        raise ValueError("the kick records give no slope against the held pump")
    return float(slope / held)


def with_slope(params, share):
    """The same loop with its proportional charge near zero skew at share of the held Icp.

    Gm R scales only the kick records here, because the trim has already counted the ring.
    """
    return dataclasses.replace(params, gm_r=params.gm_r * share / inlock_slope(params))


# Converter

def convert(params, error, fvco, ratio):
    """Count, sign and ovr of one phase error (s, + is fb late)."""
    magnitude = abs(error)
    offset = params.t2d_offset_up if error > 0 else params.t2d_offset_dn
    raw = params.t2d_gain * (64 / ratio) * fvco * magnitude + offset
    count = max(0, math.floor(raw))
    trip = max(magnitude, T2D_DISCHARGE_START) + max(raw, 0.0) / fvco
    ovr = int(trip > T2D_WINDOW)
    return min(count, 1023), int(error > 0), ovr


# Loop

def one_pole_kicks(params, pump=32):
    """Kick table of a one-pole proportional path per unit of Gm R, the pump charge settling with the ripple pole."""
    grid = KICK_STEP * np.arange(int(round(KICK_WINDOW / KICK_STEP)) + 1)
    settle = 1 - np.exp(-grid / params.ripple_tau)
    rows = []
    for error in KICK_ERRORS:
        current = pump * (params.icp_up_lsb if error > 0 else params.icp_dn_lsb)
        charge = current * error + pump * (params.icp_up_lsb - params.icp_dn_lsb) * params.reset_overlap
        rows.append(charge * settle)
    return np.array(rows)


class Kicks:
    """Tail charge of the proportional path after each PFD pulse, from the kick runs.

    A pulse's tail charge is the kick run's record interpolated between its two nearest
    pulse widths and scaled by the pump code and Gm R against those of the runs. Past the
    widest pulses the record of the widest is scaled by the width.
    """

    def __init__(self, params):
        if params.kick_charge is None:
            rows, self.pump, self.gm_r = one_pole_kicks(params), 32, 1.0
            self.errors = list(KICK_ERRORS)
        else:
            rows, self.pump, self.gm_r = np.asarray(params.kick_charge), params.kick_icp, params.kick_gm_r
            self.errors = [float(e) for e in params.kick_errors]
        if (rows.ndim != 2 or rows.shape[0] != len(self.errors) or self.errors != sorted(set(self.errors))
                or self.pump <= 0 or not self.gm_r > 0):
            raise ValueError("the kick table does not match its pulse errors or has no pump code")
        self.rows = [[float(x) for x in row] for row in rows]
        self.last = rows.shape[1] - 1
        # time after which a row's tail charge stays within a thousandth of its largest
        self.settled = []
        for row in rows:
            moving = np.nonzero(np.abs(row - row[-1]) > 1e-3 * np.max(np.abs(row)) + 1e-18)[0]
            self.settled.append(KICK_STEP * (int(moving[-1]) + 1 if moving.size else 0))

    def expiry(self, pulse):
        """Time after its leading edge from which a pulse's tail charge no longer moves."""
        return max(self.settled[pulse[0]], self.settled[pulse[1]])

    def pulse(self, error, pump, gm_r):
        """Rows and weights of one pulse."""
        scale = pump / self.pump * gm_r / self.gm_r
        if error <= self.errors[0]:
            return 0, 0, scale * error / self.errors[0], 0.0
        if error >= self.errors[-1]:
            top = len(self.errors) - 1
            return top, top, scale * error / self.errors[-1], 0.0
        j = bisect.bisect_left(self.errors, error)
        low, high = self.errors[j - 1], self.errors[j]
        share = (error - low) / (high - low)
        return j - 1, j, scale * (1 - share), scale * share

    def moved(self, pulse, age):
        """Tail charge of one pulse from its leading edge until age."""
        if age <= 0:
            return 0.0
        low, high, weight_low, weight_high = pulse
        a, b = self.rows[low], self.rows[high]
        x = age / KICK_STEP
        i = int(x)
        if i >= self.last:
            return weight_low * a[-1] + weight_high * b[-1]
        share = x - i
        return (weight_low * (a[i] + share * (a[i + 1] - a[i]))
                + weight_high * (b[i] + share * (b[i + 1] - b[i])))

    def current(self, pulse, age):
        """Tail current of one pulse at age."""
        if age < 0:
            return 0.0
        low, high, weight_low, weight_high = pulse
        i = int(age / KICK_STEP)
        if i >= self.last:
            return 0.0
        a, b = self.rows[low], self.rows[high]
        return (weight_low * (a[i + 1] - a[i]) + weight_high * (b[i + 1] - b[i])) / KICK_STEP

    def totals(self, entries, now):
        """Tail charge since each entry's last update, and tail current, of the pulses at now.

        This is moved() and current() summed over the entries in one pass with the same
        arithmetic, because the crossing search calls it several times a reference cycle.
        """
        rows, last = self.rows, self.last
        charge = current = 0.0
        for start, (low, high, weight_low, weight_high), before, _ in entries:
            age = now - start
            if age < 0:
                charge -= before
                continue
            a, b = rows[low], rows[high]
            x = age / KICK_STEP
            i = int(x)
            if i >= last:
                charge += (weight_low * a[-1] + weight_high * b[-1]) - before
                continue
            step_a, step_b = a[i + 1] - a[i], b[i + 1] - b[i]
            if age == 0:
                charge -= before
            else:
                share = x - i
                charge += (weight_low * (a[i] + share * step_a) + weight_high * (b[i] + share * step_b)) - before
            current += (weight_low * step_a + weight_high * step_b) / KICK_STEP
        return charge, current

    def follow(self, entries, now, phase, kvco):
        """Ring phase after each entry's tail charge is brought up to now, entry by entry, as moved() gives it."""
        rows, last = self.rows, self.last
        for entry in entries:
            age = now - entry[0]
            if age <= 0:
                moved = 0.0
            else:
                low, high, weight_low, weight_high = entry[1]
                a, b = rows[low], rows[high]
                x = age / KICK_STEP
                i = int(x)
                if i >= last:
                    moved = weight_low * a[-1] + weight_high * b[-1]
                else:
                    share = x - i
                    moved = (weight_low * (a[i] + share * (a[i + 1] - a[i]))
                             + weight_high * (b[i] + share * (b[i + 1] - b[i])))
            phase += kvco * (moved - entry[2])
            entry[2] = moved
        return phase


class Loop:
    """Ring, dividers, PFD, pump and converter around a pluggable filter, one reference edge a step.

    The filter takes (count, sign, ovr) at a reference edge and returns the DAC code,
    which drives the ring from that edge on. It may be None when steps() is driven
    from outside, as the RTL under cocotb does.

    With born (the time the ring started, s) the ring creeps by params.ring_creep per
    e-fold of its running time, and runs at its fitted frequency at the age creep_from.
    """

    def __init__(self, params, codes, n, filter_, rng=None, ref_jitter=0.0, ring_noise=0.0, born=None,
                 creep_from=None):
        self.params, self.codes, self.n = params, codes, n
        self.filter = filter_
        self.band = codes["band"]
        self.ratio = codes["ratio"]
        self.icp = codes["icp"]
        self.table = Kicks(params)
        self.pulses = []
        self.rng = rng
        self.ref_jitter = ref_jitter
        # white FM of the ring, as timing jitter variance per second (s)
        self.ring_noise = ring_noise
        self.normals, self.drawn = [], 0
        self.born = born
        self.creep_from = creep_from
        if born is not None and not (creep_from and creep_from > 0):
            raise ValueError("a ring start time needs a positive age for its fitted frequency")
        self.code = codes["integ"]
        self.maps = {}
        self.ref_offsets = []
        self.phase = 0.0
        self.time = 0.0
        self.set_code(self.code)

    def set_code(self, code):
        self.code = code
        if code not in self.maps:
            current = float(self.params.tail_current(code, self.band))
            self.maps[code] = (float(self.params.frequency(self.band, current)), self.params.kvco(self.band, current))
        self.f0, self.kvco = self.maps[code]

    def kick(self, start, error):
        """A PFD pulse of this error whose leading edge came at start, up to now."""
        pulse = self.table.pulse(error, self.icp, self.params.gm_r)
        moved = self.table.moved(pulse, self.time - start)
        self.pulses.append([start, pulse, moved, start + self.table.expiry(pulse)])
        self.phase += self.kvco * moved

    def drift(self, dt):
        """Ring cycles from now to dt later at the DAC's frequency, with the creep."""
        if self.born is None:
            return self.f0 * dt
        creep = self.params.ring_creep

        def integral(age):
            return age * math.log(age / self.creep_from) - age

        start = max(self.time - self.born, 1e-12)
        return self.f0 * (dt + creep * (integral(start + dt) - integral(start)))

    def rate(self, dt):
        if self.born is None:
            return self.f0
        age = max(self.time + dt - self.born, 1e-12)
        return self.f0 * (1 + self.params.ring_creep * math.log(age / self.creep_from))

    def advance(self, dt):
        self.phase += self.drift(dt)
        self.time += dt
        self.phase = self.table.follow(self.pulses, self.time, self.phase, self.kvco)
        if self.ring_noise and self.rng is not None and dt > 0:
            self.phase += self.normal() * self.f0 * math.sqrt(self.ring_noise * dt)
        if self.pulses and self.pulses[0][3] < self.time:
            self.pulses = [entry for entry in self.pulses if entry[3] >= self.time]

    def time_to(self, target):
        """Time from now until the ring phase reaches target, with no noise or code change."""
        need = target - self.phase
        dt = max(need / (self.f0 + self.kvco * self.table.totals(self.pulses, self.time + 0.0)[1]), 0.0)
        for _ in range(30):
            kicked, tail = self.table.totals(self.pulses, self.time + dt)
            value = self.drift(dt) + self.kvco * kicked - need
            slope = self.rate(dt) + self.kvco * tail
            step = value / slope
            dt -= step
            if abs(step) < 1e-16:
                break
        return max(dt, 0.0)

    def steps(self, first_error, start=0):
        """Generator over reference edges from the loop's closing, with fb first_error late on the first.

        Each step yields the edge's phase error and its converter result (count, sign, ovr),
        and takes the DAC code that the logic drives from the next reference edge on.
        """
        delay = self.params.fb_delay
        k = start
        t_ref = self.reference(k)
        # place the ring so that its next fb edge lands first_error after the ref edge
        crossing = t_ref + first_error - delay
        self.time = min(t_ref, crossing) - 1e-12
        target = float(self.n)
        self.phase = target - self.drift(crossing - self.time)
        code = None
        while True:
            crossing = self.time + self.time_to(target)
            if crossing < t_ref:
                # the ring edge came first, and the DAC change at the ref edge cannot move it
                self.advance(crossing - self.time)
                self.advance(t_ref - self.time)
                self.apply(code)
            else:
                self.advance(t_ref - self.time)
                self.apply(code)
                crossing = self.time + self.time_to(target)
                self.advance(crossing - self.time)
            error = crossing + delay - t_ref

            # the pump's pulse from the earlier of the two edges
            self.kick(t_ref + min(error, 0.0), error)
            code = yield error, convert(self.params, error, self.f0, self.ratio)
            target += self.n
            k += 1
            t_ref = self.reference(k)

    def normal(self):
        """Next standard normal of rng. They are drawn in blocks, which give the same sequence
        as single draws at a fraction of the cost, so no other user may draw from rng meanwhile."""
        if self.drawn == len(self.normals):
            self.normals = self.rng.standard_normal(NORMAL_BLOCK).tolist()
            self.drawn = 0
        self.drawn += 1
        return self.normals[self.drawn - 1]

    def reference(self, k):
        jitter = self.normal() * self.ref_jitter if self.ref_jitter else 0.0
        self.ref_offsets.append(jitter)
        return k * TREF + jitter

    def run(self, cycles, first_error, start=0):
        """Phase error per reference edge, with the Python filter."""
        errors = np.empty(cycles)
        walk = self.steps(first_error, start)
        error, result = next(walk)
        for k in range(cycles):
            errors[k] = error
            if k + 1 < cycles:
                error, result = walk.send(self.filter.update(*result))
        return errors

    def apply(self, code):
        if code is not None and code != self.code:
            self.set_code(code)


def step_response(params, codes, n, step_s, preset_error, cycles, ring_age=None, count_age=None):
    """Phase error per reference cycle after the loop closes with fb step_s late.

    preset_error is the relative ring frequency error at the preset, (f - N fref) / (N fref).
    A ring that started ring_age before the first compared reference edge creeps from the
    frequency counted at count_age after its start. Without them the ring does not creep.
    """
    ring = fitted_to(params, codes["band"], codes["integ"], n * FREF * (1 + preset_error))
    filter_ = logic.Filter(codes["integ"], codes["ki"])
    if ring_age is None:
        return Loop(ring, codes, n, filter_).run(cycles, step_s)
    return Loop(ring, codes, n, filter_, born=-ring_age, creep_from=count_age).run(cycles, step_s)


def step_codes(params, codes, n, step_s, preset_error, cycles):
    """Phase error per reference cycle after a step, as step_response gives it with no creep,
    and the DAC code that the filter drives after each cycle's converter result."""
    ring = fitted_to(params, codes["band"], codes["integ"], n * FREF * (1 + preset_error))
    filter_ = logic.Filter(codes["integ"], codes["ki"])
    walk = Loop(ring, codes, n, filter_).steps(step_s)
    errors = np.empty(cycles)
    dac = np.empty(cycles, dtype=int)
    error, result = next(walk)
    for k in range(cycles):
        errors[k] = error
        dac[k] = filter_.update(*result)
        if k + 1 < cycles:
            error, result = walk.send(int(dac[k]))
    return errors, dac


def settle_cycles(errors, tolerance_s):
    """First cycle after which |e - e[-1]| stays within tolerance."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no phase errors to settle")
    outside = np.nonzero(np.abs(errors - errors[-1]) > tolerance_s)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


# Runs for the bench figures

def locked_noise(params, codes, n, cycles, seed, ref_jitter, ring_noise, warmup=400):
    """Reference and output phase (s per reference edge) of a noisy locked run."""
    rng = np.random.default_rng(seed)
    filter_ = logic.Filter(codes["integ"], codes["ki"])
    ring = fitted_to(params, codes["band"], codes["integ"], n * FREF)
    model = Loop(ring, codes, n, filter_, rng=rng, ref_jitter=ref_jitter, ring_noise=ring_noise)
    errors = model.run(warmup + cycles, 0.0)
    reference = np.asarray(model.ref_offsets[:warmup + cycles])
    return reference[warmup:], (reference + errors)[warmup:]


def jitter_transfer(reference, output, segment=512):
    """Cross-spectral estimate of output over reference phase, Hann windows with half overlap.

    Returns frequencies (Hz, without DC) and the complex transfer.
    """
    x = np.asarray(reference, dtype=float)
    y = np.asarray(output, dtype=float)
    if x.shape != y.shape or x.size < 2 * segment:
        raise ValueError("reference and output must be equal and at least two segments long")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ValueError("phase records hold non-finite values")
    window = np.hanning(segment)
    cross = np.zeros(segment // 2 + 1, dtype=complex)
    auto = np.zeros(segment // 2 + 1)
    for begin in range(0, x.size - segment + 1, segment // 2):
        a = np.fft.rfft((x[begin:begin + segment] - x[begin:begin + segment].mean()) * window)
        b = np.fft.rfft((y[begin:begin + segment] - y[begin:begin + segment].mean()) * window)
        cross += np.conj(a) * b
        auto += np.abs(a) ** 2
    if np.any(auto[1:] <= 0):
        raise ValueError("reference phase has no power in some bins")
    freqs = np.fft.rfftfreq(segment, TREF)
    return freqs[1:], cross[1:] / auto[1:]


def bandwidth(freqs, transfer):
    """-3 dB bandwidth (Hz) and peaking (dB) of a low-pass jitter transfer.

    The bandwidth is the first frequency past the largest magnitude where |H| falls
    below 1/sqrt(2), interpolated on a log axis.
    """
    freqs = np.asarray(freqs, dtype=float)
    gain = np.abs(np.asarray(transfer))
    if freqs.size < 4 or freqs.shape != gain.shape or not np.all(np.isfinite(gain)):
        raise ValueError("transfer record is too short or invalid")
    peak = int(np.argmax(gain))
    level = 1 / math.sqrt(2)
    below = np.nonzero(gain[peak:] < level)[0]
    if below.size == 0:
        raise ValueError("jitter transfer never falls 3 dB")
    i = peak + int(below[0])
    if i == 0:
        raise ValueError("jitter transfer is below -3 dB at the lowest frequency")
    t = (gain[i - 1] - level) / (gain[i - 1] - gain[i])
    corner = math.exp(math.log(freqs[i - 1]) + t * (math.log(freqs[i]) - math.log(freqs[i - 1])))
    return corner, max(0.0, 20 * math.log10(gain[peak]))


def wake(params, codes, n, frequency_error, cycles, release_phase=0.5):
    """Relock from standby with the ring off by frequency_error at the held codes.

    The sequence is ring start, a 16-cycle count, the word corrected with the stored
    Kdac, the divider's phase reset to a reference edge, and the loop closed with the
    count-0 step at one DAC step. release_phase is the share of a ring cycle from the
    divider's release to the next ring edge. Returns the phase errors and the reference
    cycles from the wake to the first compared edge.
    """
    band, held = codes["band"], codes["integ"]
    ring = fitted_to(params, band, held, n * FREF * (1 + frequency_error))
    count = math.floor(WAKE_COUNT_CYCLES * TREF * ring_at(ring, band, held))
    shift = (WAKE_COUNT_CYCLES * n - count) / (WAKE_COUNT_CYCLES * TREF) / codes["kdac_hz"]
    filter_ = logic.Filter(held, codes["ki"])
    filter_.set_word(filter_.word + round(shift * (1 << logic.FRACTION)))
    filter_.close()
    code = filter_.word >> logic.FRACTION
    model = Loop(ring, dict(codes, integ=code), n, filter_)
    # the divider leaves sync on a ref edge, and its first fb edge comes N + latency
    # ring cycles after the next ring edge, compared with the next ref edge
    first = (release_phase + n + params.fb_latency) / model.f0 + params.fb_delay - TREF
    lead = WAKE_START_CYCLES + WAKE_COUNT_CYCLES + WAKE_WRITE_CYCLES + 1
    return model.run(cycles, first), lead


def wander(params, codes, n, cycles=2000, first_error=0.2e-9):
    """Rms fb wander over the second half of a noiseless lock."""
    errors = step_response(params, codes, n, first_error, 0.0, cycles)
    tail = errors[cycles // 2:]
    return float(np.sqrt(np.mean((tail - tail.mean()) ** 2)))
