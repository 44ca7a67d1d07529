# Integral filter cases

import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

PERIOD_NS = 20
LATCH_NS = 15
FRACTION = 8
ONE_STEP = 1 << FRACTION
WORD_MIN = 64 << FRACTION
WORD_MAX = 1983 << FRACTION
D_FULL = ONE_STEP
D_FLOOR = 2
GEAR_FLOOR = 7
RUN_LENGTH = 16

ROOT = Path(__file__).resolve().parent.parent.parent


def expected_increment(ki, cnt, sign, ovr, d):
    counts = 7 if ovr else min(cnt, 7)
    lsbs = ((counts * ONE_STEP // 4) << ki) + d
    return lsbs if sign else -lsbs


def next_gear(d, zero_sign, run, cnt, sign, ovr):
    """Count-0 step, last count-0 sign (None when forgotten) and same-sign run after one result."""
    if ovr or cnt >= 2:
        return D_FULL, None, 0
    if cnt == 1:
        return d, zero_sign, run
    if zero_sign is not None and sign != zero_sign:
        return max(d // 2, D_FLOOR), sign, 1
    run += 1
    if run == RUN_LENGTH:
        return min(d * 2, D_FULL), sign, 0
    return d, sign, run


def clamp(word):
    return min(max(word, WORD_MIN), WORD_MAX)


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.log = dut._log
        self.phase = 0
        self.ki = 2
        self.word = 0
        self.accum = 0
        self.dac = 0
        self.d = D_FULL
        self.zero_sign = None
        self.run = 0
        self.history = []

    async def start(self, integ, ki):
        dut = self.dut
        if not hasattr(self, "clock"):
            self.clock = Clock(dut.clk, PERIOD_NS, unit="ns")
            self.clock.start(start_high=False)

        # Leave the read-only phase of the last cycle
        await Timer(1, unit="ns")

        # Reset, then load the preset on the first edge
        dut.rst_n.value = 0
        dut.live.value = 0
        dut.hold.value = 0
        dut.load.value = 1
        dut.load_word.value = integ << FRACTION
        dut.ki.value = ki
        dut.cnt.value = 0
        dut.sign.value = 0
        dut.ovr.value = 0
        await RisingEdge(dut.clk)
        await Timer(5, unit="ns")
        dut.rst_n.value = 1
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        dut.load.value = 0
        dut.live.value = 1
        await ReadOnly()
        self.phase = 1

        # Preset in place before the first result
        self.ki = ki
        self.word = clamp(integ << FRACTION)
        self.accum = 0
        self.dac = self.word >> FRACTION
        self.d = D_FULL
        self.zero_sign = None
        self.run = 0
        self.history = []
        assert self.read_word() == self.word, f"word {self.read_word()} after reset, expected {self.word}"
        assert self.read_dac() == self.dac, f"dac {self.read_dac()} after reset, expected {self.dac}"

    def read_word(self):
        return self.dut.word.value.to_unsigned()

    def read_dac(self):
        return self.dut.dac.value.to_unsigned()

    async def cycle(self, cnt, sign, ovr=0, ki=None):
        dut = self.dut
        if ki is not None:
            self.ki = ki

        # Present the converter result 0.75 Tref after the edge
        await Timer(LATCH_NS - self.phase, unit="ns")
        dut.cnt.value = cnt
        dut.sign.value = sign
        dut.ovr.value = ovr
        dut.ki.value = self.ki

        # Nothing moves before the sampling edge
        await Timer(PERIOD_NS - LATCH_NS - 1, unit="ns")
        await ReadOnly()
        assert self.read_word() == self.word, (
            f"word moved to {self.read_word()} before the edge, held {self.word}")
        assert self.read_dac() == self.dac, (
            f"dac moved to {self.read_dac()} before the edge, held {self.dac}")

        # Word and DAC move on the edge that samples the result
        increment = expected_increment(self.ki, cnt, sign, ovr, self.d)
        self.d, self.zero_sign, self.run = next_gear(self.d, self.zero_sign, self.run, cnt, sign, ovr)
        self.word = clamp(self.word + increment)
        total = self.accum + (self.word & (ONE_STEP - 1))
        self.accum = total & (ONE_STEP - 1)
        self.dac = (self.word >> FRACTION) + (total >> FRACTION)
        await RisingEdge(dut.clk)
        await ReadOnly()
        self.phase = 0
        word, dac = self.read_word(), self.read_dac()
        assert word == self.word, (
            f"cnt={cnt} sign={sign} ovr={ovr} ki={self.ki}: word {word}, expected {self.word}")
        assert dac == self.dac, (
            f"cnt={cnt} sign={sign} ovr={ovr} ki={self.ki}: dac {dac}, expected {self.dac}")
        self.history.append((word, dac))
        return word, dac


async def gear_to_floor(bench):
    """Alternate count-0 signs from a fresh start until d reaches its floor."""
    for index in range(GEAR_FLOOR + 1):
        await bench.cycle(0, index % 2)
    assert bench.d == D_FLOOR


async def moves(bench, results):
    """Word changes for a list of (cnt, sign, ovr) results."""
    changes = []
    for cnt, sign, ovr in results:
        before = bench.word
        await bench.cycle(cnt, sign, ovr)
        changes.append(bench.word - before)
    return changes


@cocotb.test()
async def increments(dut):
    bench = Bench(dut)
    cases = [(0, 0), (1, 0), (3, 0), (7, 0), (8, 0), (1023, 0), (0, 1), (3, 1), (1023, 1)]
    for ki in (0, 2, 3):
        await bench.start(1024, ki)
        for sign in (1, 0):
            for cnt, ovr in cases:
                before, d = bench.word, bench.d
                word, _ = await bench.cycle(cnt, sign, ovr)
                step = expected_increment(ki, cnt, sign, ovr, d)
                assert word - before == step
        bench.log.info("Ki = %s: %d increments exact", 2 ** ki / 4, 2 * len(cases))


@cocotb.test()
async def latency(dut):
    bench = Bench(dut)
    await bench.start(1024, 2)
    for _ in range(3):
        await bench.cycle(0, 1)
    # Expect whole-step d here, because no count-0 sign has reversed yet
    before = bench.word
    await bench.cycle(5, 1)
    assert bench.word - before == 5 * 256 + 256
    after = bench.word
    await bench.cycle(0, 0)
    assert bench.word - after == -256
    bench.log.info("count moves word and dac on the edge that samples it, once")


@cocotb.test()
async def gear_halving(dut):
    bench = Bench(dut)
    for first in (1, 0):
        await bench.start(1024, 2)
        sign = 1 if first else -1

        # Same sign never halves
        changes = await moves(bench, [(0, first, 0)] * 3)
        assert changes == [sign * 256] * 3, f"first sign {first}: {changes}"

        # Halve on each reversal down to the floor and no lower
        results = [(0, (first + 1 + index) % 2, 0) for index in range(GEAR_FLOOR + 3)]
        changes = await moves(bench, results)
        expected = [(-1) ** (index + 1) * max(D_FULL >> index, D_FLOOR) for index in range(GEAR_FLOOR + 3)]
        assert changes == [sign * value for value in expected], f"first sign {first}: {changes}"
        bench.log.info("count-0 step from %+d: %s", sign, changes)


@cocotb.test()
async def gear_reset(dut):
    bench = Bench(dut)

    # Restore one step after any ovr or count of 2 or more, and forget the last sign
    for cnt, ovr in ((2, 0), (7, 0), (1023, 0), (0, 1), (3, 1)):
        await bench.start(1024, 2)
        await gear_to_floor(bench)
        counts = 7 if ovr else min(cnt, 7)
        changes = await moves(bench, [(cnt, 0, ovr), (0, 0, 0), (0, 0, 0)])
        assert changes == [-(counts * 256 + D_FLOOR), -256, -256], f"cnt={cnt} ovr={ovr}: {changes}"

        # Halve again on the next reversal
        changes = await moves(bench, [(0, 1, 0), (0, 1, 0)])
        assert changes == [256, 128], f"cnt={cnt} ovr={ovr}, reversal after reset: {changes}"
    bench.log.info("ovr and counts of 2 or more restore d = 256")

    # Keep d and the last count-0 sign on a count of 1
    await bench.start(1024, 2)
    changes = await moves(bench, [(0, 1, 0), (0, 0, 0), (1, 0, 0), (0, 0, 0), (1, 1, 0), (0, 1, 0), (0, 1, 0)])
    assert changes == [256, -256, -(256 + 128), -128, 256 + 128, 128, 64], f"count 1: {changes}"
    await gear_to_floor(bench)
    changes = await moves(bench, [(1, 1, 0), (0, 1, 0), (1, 0, 0), (0, 0, 0)])
    assert changes == [256 + D_FLOOR, D_FLOOR, -256 - D_FLOOR, -D_FLOOR], f"count 1 at the floor: {changes}"
    bench.log.info("count 1 leaves d and the reversal memory alone")


@cocotb.test()
async def gear_count_steps(dut):
    bench = Bench(dut)

    # Ki * c + d at d = 256 and at the floor, both signs
    for ki, per_count in ((0, 64), (2, 256)):
        for sign in (1, 0):
            polarity = 1 if sign else -1
            for cnt in range(1, 8):
                await bench.start(1024, ki)
                changes = await moves(bench, [(cnt, sign, 0)])
                assert changes == [polarity * (cnt * per_count + 256)], f"ki={ki} cnt={cnt} at d=256: {changes}"
                await gear_to_floor(bench)
                changes = await moves(bench, [(cnt, sign, 0)])
                assert changes == [polarity * (cnt * per_count + D_FLOOR)], (
                    f"ki={ki} cnt={cnt} at the floor: {changes}")
        bench.log.info("Ki = %s: count steps are Ki * c + d", 2 ** ki / 4)


@cocotb.test()
async def clamp_limits(dut):
    bench = Bench(dut)

    # Lower limit
    await bench.start(70, 3)
    await bench.cycle(7, 0)
    assert bench.read_word() == WORD_MIN and bench.read_dac() == 64
    for _ in range(4):
        await bench.cycle(1023, 0, 1)
        assert bench.read_word() == WORD_MIN and bench.read_dac() == 64
    await bench.cycle(0, 1)
    assert bench.read_word() == WORD_MIN + 256

    # Upper limit
    await bench.start(1978, 3)
    await bench.cycle(7, 1)
    assert bench.read_word() == WORD_MAX and bench.read_dac() == 1983
    for _ in range(4):
        await bench.cycle(0, 1)
        assert bench.read_word() == WORD_MAX and bench.read_dac() == 1983
    await bench.cycle(0, 0)
    assert bench.read_word() == WORD_MAX - 256

    # Presets outside the range
    await bench.start(2047, 2)
    assert bench.read_dac() == 1983
    await bench.start(3, 2)
    assert bench.read_dac() == 64
    bench.log.info("word held at 64.0 and 1983.0")


@cocotb.test()
async def sigma_delta_mean(dut):
    bench = Bench(dut)
    for extra in (0, 3, 8, 13):
        await bench.start(1000, 2)
        await gear_to_floor(bench)

        # Move the fraction by a few floor steps, short of a doubling run
        await moves(bench, [(0, bench.zero_sign, 0)] * extra)
        fraction = bench.word & (ONE_STEP - 1)
        assert bench.d == D_FLOOR
        bench.history = []

        # Hold the word near one value with alternating relay steps
        for index in range(64):
            await bench.cycle(0, 1 - index % 2)
        words = [word for word, _ in bench.history]
        dacs = [dac for _, dac in bench.history]
        for word, dac in bench.history:
            assert dac in (word >> FRACTION, (word >> FRACTION) + 1)
        error = sum(dacs) / 64 - sum(words) / 64 / ONE_STEP
        assert abs(error) <= 1 / 64, f"fraction {fraction}: mean error {error:.4f} steps"
        bench.log.info("fraction %2d/%d: dac mean error %+.4f steps", fraction, ONE_STEP, error)

    # Ramp through several codes
    bench.history = []
    for _ in range(64):
        await bench.cycle(0, 1)
    words = [word for word, _ in bench.history]
    dacs = [dac for _, dac in bench.history]
    error = sum(dacs) / 64 - sum(words) / 64 / ONE_STEP
    assert abs(error) <= 1 / 64, f"ramp: mean error {error:.4f} steps"
    bench.log.info("ramp: dac mean error %+.4f steps", error)


@cocotb.test()
async def lock_flags(dut):
    bench = Bench(dut)

    # Lock after 64 zero counts, kept by a count of 1 and by one count of 2
    await bench.start(1024, 2)
    for index in range(64):
        assert dut.locked.value == 0, f"locked after {index} zero counts"
        await bench.cycle(0, index % 2)
    assert dut.locked.value == 1 and dut.lol.value == 0
    await bench.cycle(1, 1)
    await bench.cycle(2, 0)
    await bench.cycle(0, 1)
    assert dut.locked.value == 1 and dut.lol.value == 0

    # Two counts of 2 or more in a row drop the lock and raise lol with one loss pulse
    await bench.cycle(2, 1)
    assert dut.locked.value == 1 and dut.lost.value == 0
    await bench.cycle(3, 0)
    assert dut.locked.value == 0 and dut.lol.value == 1 and dut.lost.value == 1
    await bench.cycle(0, 1)
    assert dut.lol.value == 1 and dut.lost.value == 0

    # lol clears only when lock is declared again, 64 zero counts after the loss
    for index in range(63):
        assert dut.lol.value == 1, f"lol cleared after {index} zero counts"
        await bench.cycle(0, index % 2)
    assert dut.locked.value == 1 and dut.lol.value == 0

    # ovr drops the lock at once, and lol stays up while the loop is open
    await bench.cycle(0, 1, 1)
    assert dut.locked.value == 0 and dut.lol.value == 1 and dut.restart.value == 0
    await Timer(1, unit="ns")
    dut.live.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    await ReadOnly()
    assert dut.lol.value == 1 and dut.locked.value == 0, "lol cleared by the open loop"

    # Restart after an ovr run longer than a slew across the clamp range (67 results at ki 4)
    await bench.start(1024, 4)
    for index in range(68):
        assert dut.restart.value == 0, f"restart after {index} ovr results"
        await bench.cycle(0, index % 2, 1)
    assert dut.restart.value == 1
    assert dut.lol.value == 0, "lol raised without a lock"

    # Restart after 64 cycles at the clamp
    await bench.start(64, 2)
    for index in range(64):
        assert dut.restart.value == 0, f"restart after {index} cycles at the clamp"
        await bench.cycle(1, 0)
    assert dut.restart.value == 1
    bench.log.info("locked, lol and restart thresholds exact")


@cocotb.test()
async def gear_doubling(dut):
    bench = Bench(dut)
    for sign in (1, 0):
        polarity = 1 if sign else -1
        await bench.start(1024, 2)
        await gear_to_floor(bench)
        if bench.zero_sign != sign:
            await bench.cycle(0, sign)
        assert bench.d == D_FLOOR and bench.run == 1

        # Double after each run of count-0 results of one sign, up to one step
        results = RUN_LENGTH - 1 + RUN_LENGTH * (GEAR_FLOOR + 1)
        changes = await moves(bench, [(0, sign, 0)] * results)
        expected, d = [], D_FLOOR
        for index in range(results):
            expected.append(polarity * d)
            if (index + 2) % RUN_LENGTH == 0:
                d = min(2 * d, D_FULL)
        assert changes == expected, f"sign {sign}: {changes}"
        assert bench.d == D_FULL
        bench.log.info("sign %d: d from %d to %d LSBs in %d results of one sign", sign, D_FLOOR, D_FULL,
                       RUN_LENGTH - 1 + RUN_LENGTH * (GEAR_FLOOR - 1))

    # A reversal restarts the run, and a count of 1 leaves it alone
    await bench.start(1024, 2)
    await gear_to_floor(bench)
    last = bench.zero_sign
    await moves(bench, [(0, last, 0)] * (RUN_LENGTH - 2))
    assert bench.d == D_FLOOR and bench.run == RUN_LENGTH - 1
    changes = await moves(bench, [(0, 1 - last, 0)] + [(0, 1 - last, 0)] * (RUN_LENGTH - 2))
    assert bench.d == D_FLOOR and bench.run == RUN_LENGTH - 1, f"reversal: {changes}"
    await moves(bench, [(1, last, 0), (1, 1 - last, 0)])
    assert bench.run == RUN_LENGTH - 1
    await bench.cycle(0, 1 - last)
    assert bench.d == 2 * D_FLOOR and bench.run == 0
    bench.log.info("reversal restarts the run, count 1 keeps it")

    # A count of 2 restores one step and clears the run
    await moves(bench, [(0, 1 - last, 0)] * 5 + [(2, last, 0)])
    assert bench.d == D_FULL and bench.run == 0 and bench.zero_sign is None
    bench.log.info("count 2 clears the run")


@cocotb.test()
async def random_against_model(dut):
    """Random results with runs of one sign against the loop model's own filter."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from model import logic

    assert logic.FRACTION == FRACTION and logic.ONE_STEP == D_FULL
    rng = random.Random(7)
    bench = Bench(dut)
    for ki in (0, 1, 3):
        await bench.start(1024, ki)
        model = logic.Filter(1024, ki)
        sign = 1
        for index in range(3000):
            # Mostly count 0, with runs of one sign as a drifting ring gives
            if rng.random() < 0.08:
                sign = 1 - sign
            roll = rng.random()
            cnt = 0 if roll < 0.9 else 1 if roll < 0.97 else rng.randint(2, 9)
            ovr = int(rng.random() < 0.003)
            word, dac = await bench.cycle(cnt, sign, ovr)
            expected = model.update(cnt, sign, ovr)
            assert (word, dac) == (model.word, expected), (
                f"ki={ki} result {index}: RTL word {word} dac {dac}, model word {model.word} dac {expected}")
            assert model.step == bench.d
        bench.log.info("ki = %d: 3000 results equal to model.logic.Filter", ki)

