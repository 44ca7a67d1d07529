# Per-cycle ring and converter plant

import math
import random

FREF = 50e6
TREF = 1 / FREF
ICP_LSB = 2.5e-6
HOLD_CODE = 4
GUARD = (256, 1791)
MID_CODE = 1024

# Ring: band 0 at mid-code, band spacing, and the tail law of the DAC
RING_TOP = 1.45e9
BAND_WEIGHT = 0.06
TAIL_SPAN = 0.3
TAIL_EXPONENT = 0.7
# Proportional gain per amp of pump current at 1.2 GHz, scaled with frequency
KPROP_AT_TOP = 3.0e12
# Divider and retiming delay on the first fb edge after sync falls
FIRST_EDGE_OFFSET = 0.5e-9
FULL_COUNT = 7


def ring_frequency(band, code, speed=1.0):
    tail = 1 + TAIL_SPAN * (code - MID_CODE) / MID_CODE
    return RING_TOP * speed / (1 + BAND_WEIGHT * band) * tail ** TAIL_EXPONENT


def code_for(band, frequency, speed=1.0):
    """DAC code (real) at which a band runs at frequency."""
    ratio = frequency / ring_frequency(band, MID_CODE, speed)
    return MID_CODE + (ratio ** (1 / TAIL_EXPONENT) - 1) * MID_CODE / TAIL_SPAN


def band_fits(n, speed, margin=0.0):
    """True when some band puts the preset for N inside the guard window, shrunk by margin codes."""
    target = n * FREF
    return any(GUARD[0] + margin <= code_for(band, target, speed) <= GUARD[1] - margin for band in range(32))


class Outputs:
    NAMES = ("dac", "band", "icp", "ratio", "n", "sel", "oe", "sync", "pfd_clr", "t2d_clr", "cal", "ring_en",
             "bias_en", "hold_up", "hold_dn", "gm_fast", "locked", "lol", "word")

    def __init__(self, dut):
        for name in self.NAMES:
            setattr(self, name, unsigned(getattr(dut, name).value))
        self.ki = unsigned(dut.ki_q.value)
        self.state = unsigned(dut.state.value)


def unsigned(value):
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


class Plant:
    """Ring, divider, pump and T2D, one reference cycle a step."""

    def __init__(self, speed=1.0, seed=1):
        self.speed = speed
        self.temperature = 1.0
        self.kprop_scale = 1.0
        self.fb_stopped = False
        self.t2d_stuck = False
        self.rng = random.Random(seed)
        self.frequency = 0.0
        self.error = None
        self.next_error = None
        self.accumulated = 0.0
        self.held_count = 0

    def kprop(self, frequency):
        return KPROP_AT_TOP * frequency / 1.2e9 * self.kprop_scale

    def ring(self, out):
        if not out.ring_en:
            return 0.0
        frequency = ring_frequency(out.band, out.dac, self.speed * self.temperature)
        shift = self.kprop(frequency) * HOLD_CODE * ICP_LSB
        if out.hold_up and not out.hold_dn:
            frequency += shift
        elif out.hold_dn and not out.hold_up:
            frequency -= shift
        return frequency

    def convert(self, error, frequency, ratio):
        if self.fb_stopped or self.t2d_stuck:
            return FULL_COUNT, 1, 1
        count = math.floor((64 / max(ratio, 1)) * abs(error) * frequency)
        sign = int(error > 0)
        if count > FULL_COUNT:
            return FULL_COUNT, sign, 1
        return count, sign, 0

    def slip(self, amount):
        if self.next_error is not None:
            self.next_error += amount

    def step(self, out):
        """Take the logic's outputs for one cycle and return (cnt, sign, ovr) latched in it."""
        frequency = self.ring(out)
        result = (0, 0, 0)

        # Counter cleared, counting in cal mode, or holding a finished count
        if out.t2d_clr:
            self.accumulated = self.rng.random()
            self.held_count = 0
        elif out.cal:
            self.accumulated += frequency * TREF
            self.held_count = min(int(self.accumulated), 1023)
            result = (self.held_count, 0, 0)
        elif out.sync:
            result = (self.held_count, 0, 0)

        # Phase mode: one fb edge a cycle once the divider runs
        if out.sync or out.pfd_clr or not out.ring_en or frequency <= 0:
            self.error = None
            self.next_error = None
        elif self.next_error is None:
            self.next_error = out.n / frequency - TREF + FIRST_EDGE_OFFSET
        else:
            self.error = self.next_error
            result = self.convert(self.error, frequency, out.ratio)
            alpha = self.kprop(frequency) * out.icp * ICP_LSB * TREF / out.n
            self.next_error = self.error * (1 - alpha) + out.n / frequency - TREF

        self.frequency = frequency
        return result
