# Chip as the loop logic sees it

import dataclasses
import math
import random

import numpy as np

from model import blocks, loop
from model.constants import BAND_BITS, FREF, GUARD, TREF

# Nominal ring at tt, extracted: period at the guard-window ends of bands 0 and 31 (s)
NOMINAL_PERIODS = {(0, GUARD[0]): 0.67e-9, (0, GUARD[1]): 0.53e-9,
                   (31, GUARD[0]): 2.82e-9, (31, GUARD[1]): 1.93e-9}
NOMINAL_TAIL = (62e-6, 96e-9)
COUNTER_SIZE = 1024
FULL_COUNT = 7


def nominal_ring(band, current):
    """Period of the nominal ring: linear in the band, a power law in the tail current."""
    low = NOMINAL_TAIL[0] + NOMINAL_TAIL[1] * GUARD[0]
    high = NOMINAL_TAIL[0] + NOMINAL_TAIL[1] * GUARD[1]
    share = np.asarray(band, dtype=float) / 31
    slow = (1 - share) * NOMINAL_PERIODS[(0, GUARD[0])] + share * NOMINAL_PERIODS[(31, GUARD[0])]
    fast = (1 - share) * NOMINAL_PERIODS[(0, GUARD[1])] + share * NOMINAL_PERIODS[(31, GUARD[1])]
    exponent = np.log(slow / fast) / math.log(high / low)
    return slow * (np.asarray(current, dtype=float) / low) ** -exponent


def nominal_params():
    """Round tt figures of the block fits, for benches that run with no corner."""
    bands, codes = np.meshgrid(np.arange(0, 32, 3), np.linspace(GUARD[0] - 64, GUARD[1] + 64, 9))
    bands, codes = bands.ravel(), codes.ravel()
    currents = NOMINAL_TAIL[0] + NOMINAL_TAIL[1] * codes
    coeffs, rms = blocks.fit_ring(bands, currents, nominal_ring(bands, currents))
    return blocks.Params(
        corner="nominal", vdd=1.8, ring_coeffs=coeffs, ring_fit_error=rms, ring_check_error=0.0,
        tail_offset=NOMINAL_TAIL[0], tail_per_code=NOMINAL_TAIL[1], tail_per_band=0.0, gm_r=1.47,
        icp_up_lsb=3.44e-6, icp_dn_lsb=3.46e-6, r_prop=9.6e3, ripple_tau=2.6e-9, reset_overlap=120e-12,
        t2d_gain=1.03, t2d_offset_up=0.25, t2d_offset_dn=0.38, fb_latency=0, fb_delay=90e-12, checks={})


LIMITS = {"band": 31, "dac": 2047, "icp": 63, "ratio": 31, "n": 31, "sync": 1, "cal": 1, "t2d_clr": 1,
          "pfd_clr": 1, "hold_up": 1, "hold_dn": 1, "ring_en": 1, "bias_en": 1, "gm_fast": 1}


def validate(out):
    """Reject a logic output that is missing, not an integer or out of its range."""
    for name, top in LIMITS.items():
        value = getattr(out, name, None)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise ValueError(f"logic output {name} = {value!r} is not an integer in 0..{top}")
    if out.ring_en and not out.sync and (out.n < 12 or out.ratio == 0):
        raise ValueError(f"divider released with n = {out.n}, ratio = {out.ratio}")


@dataclasses.dataclass
class Controls:
    """Logic outputs that the plant reads in one reference cycle."""
    band: int = 16
    dac: int = 1024
    icp: int = 0
    ratio: int = 16
    n: int = 24
    sync: int = 1
    cal: int = 0
    t2d_clr: int = 1
    pfd_clr: int = 1
    hold_up: int = 0
    hold_dn: int = 0
    ring_en: int = 0
    bias_en: int = 0
    gm_fast: int = 0


class Ring(loop.Loop):
    """The model's ring and pump, with the tail offset of a held pump and cached ring maps."""

    def __init__(self, params):
        codes = {"band": 16, "ratio": 16, "icp": 0, "integ": 1024}
        self.extra = 0.0
        self.key = None
        self.cache = {}
        super().__init__(params, codes, 24, None)

    def configure(self, params, key, band, code, extra):
        """Ring of params (named by key) at a band, DAC code and extra tail current."""
        if key != self.key or band != self.band or code != self.code or extra != self.extra:
            if key != self.key:
                self.table = loop.Kicks(params)
            self.params, self.key, self.band, self.extra = params, key, band, extra
            self.set_code(code)

    def set_code(self, code):
        self.code = code
        key = (self.key, self.band, code, self.extra)
        if key not in self.cache:
            current = float(self.params.tail_current(code, self.band)) + self.extra
            self.cache[key] = (float(self.params.frequency(self.band, current)), self.params.kvco(self.band, current))
        self.f0, self.kvco = self.cache[key]


class Plant:
    """Ring, dividers, PFD, pump and T2D of the fitted model, one reference cycle a step.

    step() takes the logic's outputs as they stand after a rising edge of ref and
    returns the T2D's (cnt, sign, ovr) as the logic samples them at the next one.
    """

    def __init__(self, params, speed=1.0, seed=1):
        self.base = params
        self.speed = speed
        self.temperature = 1.0
        self.kprop_scale = 1.0
        self.fb_stopped = False
        self.t2d_stuck = False
        self.rng = random.Random(seed)
        self.ring = None
        self.params_key = None
        self.params = None
        self.cycle = 0
        self.target = None
        self.released = False
        self.counting = False
        self.count_start = None
        self.count = 0
        self.n = 24
        self.frequency = 0.0
        self.error = None

    # Ring

    def ring_params(self):
        key = (self.speed * self.temperature, self.kprop_scale)
        if key != self.params_key:
            self.params_key = key
            self.params = dataclasses.replace(self.base, scale=self.base.scale * key[0],
                                              gm_r=self.base.gm_r * self.kprop_scale)
        return self.params

    def hold_current(self, out, params):
        if out.hold_up and not out.hold_dn:
            return params.gm_r * out.icp * params.icp_up_lsb
        if out.hold_dn and not out.hold_up:
            return -params.gm_r * out.icp * params.icp_dn_lsb
        return 0.0

    def slip(self, seconds):
        """Hold the ring back by seconds, as a cycle slip would."""
        if self.ring is not None:
            self.ring.phase -= seconds * self.ring.f0

    def loop_gains(self, band, code, icp, ratio, ki, n):
        """alpha and zeta of the plant at a DAC code (real) and the written codes."""
        params = self.ring_params()
        current = float(params.tail_current(code, band))
        kprop = params.kvco(band, current) * params.gm_r
        alpha = kprop * params.icp(icp) * TREF / n
        kdac = loop.ring_at(params, band, code + 0.5) - loop.ring_at(params, band, code - 0.5)
        beta = (2 ** ki / 4) * (64 / ratio) * kdac * TREF
        return alpha, alpha / (2 * math.sqrt(beta)) if beta > 0 else math.inf

    # One reference cycle

    def step(self, out):
        validate(out)
        start = self.cycle * TREF
        end = start + TREF
        self.cycle += 1
        ring = self.ring
        params = self.ring_params()
        running = bool(out.ring_en and out.bias_en and params.scale > 0)
        comparing = self.released and not out.pfd_clr and not out.sync

        # Run the ring up to this edge, taking the fb edges that came before it
        early = None
        if ring is not None:
            if self.target is not None:
                while True:
                    crossing = ring.time + ring.time_to(self.target)
                    if crossing >= start:
                        break
                    ring.advance(crossing - ring.time)
                    if early is None:
                        early = crossing
                    self.target += self.n
            ring.advance(start - ring.time)

        # Start or stop the ring
        if not running:
            self.ring = ring = None
            self.target = None
            self.released = False
            self.counting = False
        elif ring is None:
            self.ring = ring = Ring(params)
            ring.time = start
            ring.phase = self.rng.random()
        edges = math.floor(ring.phase) if ring is not None else 0

        # T2D counter in cal mode
        result = (0, 0, 0)
        if out.t2d_clr:
            self.counting = bool(out.cal)
            self.count_start = None
            self.count = 0
        elif self.counting:
            if self.count_start is None:
                self.count_start = edges
            self.count = (edges - self.count_start) % COUNTER_SIZE
            self.counting = bool(out.cal)
            result = (self.count, 0, 0)

        # Codes from this edge on
        if ring is not None:
            ring.configure(params, self.params_key, out.band, out.dac, self.hold_current(out, params))
            ring.icp = out.icp
            ring.ratio = out.ratio
        self.frequency = ring.f0 if ring is not None else 0.0
        self.error = None

        # Divider held by sync, released at this edge
        if ring is None or out.sync:
            self.target = None
            self.released = False
            return result
        if not self.released:
            self.n = out.n
            self.target = math.floor(ring.phase) + 1 + out.n + params.fb_latency
            self.released = True
            return result
        if not comparing:
            return result

        # PFD, pump and T2D on this reference edge
        delay = params.fb_delay
        if early is not None and not self.fb_stopped:
            error = early + delay - start
        elif not self.fb_stopped:
            crossing = start + ring.time_to(self.target)
            error = crossing + delay - start if crossing + delay < end else None
            if error is not None:
                ring.advance(crossing - ring.time)
                self.target += self.n
        else:
            error = None
        if error is None:
            # fb has not come by the next ref edge, so up stays on and that edge is swallowed.
            # The charge phase then fills the converter's window, so it never discharges or counts.
            ring.kick(start, TREF)
            result = (0, 1, 1)
        else:
            width = max(-TREF, min(TREF, error))
            ring.kick(start + min(width, 0.0), width)
            result = loop.convert(params, error, ring.f0, out.ratio)
            if error > loop.T2D_WINDOW:
                # the charge phase outlasts the window, as with no fb edge
                result = (0, 1, 1)
            self.error = error
        if self.t2d_stuck:
            result = (FULL_COUNT, 1, 1)
        return result


def band_fits(params, n, margin=0.0):
    """True when some band runs at N fref at a code inside the guard window, shrunk by margin codes."""
    bands = np.arange(2 ** BAND_BITS)
    slow = params.frequency(bands, params.tail_current(GUARD[0] + margin, bands))
    fast = params.frequency(bands, params.tail_current(GUARD[1] - margin, bands))
    return bool(np.any((slow <= n * FREF) & (n * FREF <= fast)))


def settle_after(errors, tolerance_s):
    """Cycles until the phase error stays within tolerance of its last value.

    None stands for a cycle with no fb edge compared, which counts as outside.
    """
    if not errors or errors[-1] is None:
        raise ValueError("the run ends without a compared fb edge")
    values = [math.inf if e is None else float(e) for e in errors]
    if any(math.isnan(v) for v in values) or math.isinf(values[-1]):
        raise ValueError("phase errors hold NaN or end unbounded")
    last = values[-1]
    outside = [k for k, value in enumerate(values) if not abs(value - last) <= tolerance_s]
    return outside[-1] + 1 if outside else 0
