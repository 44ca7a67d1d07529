# Integral filter cases

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

PERIOD_NS = 20
LATCH_NS = 15
WORD_MIN = 64 << 6
WORD_MAX = 1983 << 6


def expected_increment(ki, cnt, sign, ovr):
    counts = 7 if ovr else min(cnt, 7)
    lsbs = 2 if counts == 0 else (counts * 16) << ki
    return lsbs if sign else -lsbs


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
        self.history = []

    async def start(self, integ, ki):
        dut = self.dut
        if not hasattr(self, "clock"):
            self.clock = Clock(dut.clk, PERIOD_NS, unit="ns")
            self.clock.start(start_high=False)

        # Leave the read-only phase of the last cycle
        await Timer(1, unit="ns")

        # Reset with the presets applied
        dut.rst_n.value = 0
        dut.enable.value = 1
        dut.out_en.value = 1
        dut.band_preset.value = 16
        dut.icp_preset.value = 32
        dut.ratio_preset.value = 16
        dut.integ_preset.value = integ
        dut.n_preset.value = 24
        dut.post.value = 0
        dut.ki.value = ki
        dut.cnt.value = 0
        dut.sign.value = 0
        dut.ovr.value = 0
        await RisingEdge(dut.clk)
        await Timer(5, unit="ns")
        dut.rst_n.value = 1
        await ReadOnly()
        self.phase = 5

        # Preset shows before the first edge
        self.ki = ki
        self.word = clamp(integ << 6)
        self.accum = 0
        self.dac = self.word >> 6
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
        increment = expected_increment(self.ki, cnt, sign, ovr)
        self.word = clamp(self.word + increment)
        total = self.accum + (self.word & 63)
        self.accum = total & 63
        self.dac = (self.word >> 6) + (total >> 6)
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


@cocotb.test()
async def increments(dut):
    bench = Bench(dut)
    cases = [(0, 0), (1, 0), (3, 0), (7, 0), (8, 0), (1023, 0), (0, 1), (3, 1), (1023, 1)]
    for ki in (0, 2, 3):
        await bench.start(1024, ki)
        for sign in (1, 0):
            for cnt, ovr in cases:
                before = bench.word
                word, _ = await bench.cycle(cnt, sign, ovr)
                step = expected_increment(ki, cnt, sign, ovr)
                assert word - before == step
        bench.log.info("Ki = %s: %d increments exact", 2 ** ki / 4, 2 * len(cases))


@cocotb.test()
async def latency(dut):
    bench = Bench(dut)
    await bench.start(1024, 2)
    for _ in range(3):
        await bench.cycle(0, 1)
    before = bench.word
    await bench.cycle(5, 1)
    assert bench.word - before == 5 * 64
    after = bench.word
    await bench.cycle(0, 0)
    assert bench.word - after == -2
    bench.log.info("count moves word and dac on the edge that samples it, once")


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
    assert bench.read_word() == WORD_MIN + 2

    # Upper limit
    await bench.start(1978, 3)
    await bench.cycle(7, 1)
    assert bench.read_word() == WORD_MAX and bench.read_dac() == 1983
    for _ in range(4):
        await bench.cycle(0, 1)
        assert bench.read_word() == WORD_MAX and bench.read_dac() == 1983
    await bench.cycle(0, 0)
    assert bench.read_word() == WORD_MAX - 2

    # Presets outside the range
    await bench.start(2047, 2)
    assert bench.read_dac() == 1983
    await bench.start(3, 2)
    assert bench.read_dac() == 64
    bench.log.info("word held at 64.0 and 1983.0")


@cocotb.test()
async def sigma_delta_mean(dut):
    bench = Bench(dut)
    for fraction in (2, 22, 42, 62):
        await bench.start(1000, 2)
        for _ in range(fraction // 2):
            await bench.cycle(0, 1)
        assert bench.word & 63 == fraction
        bench.history = []

        # Hold the word near one value with alternating relay steps
        for index in range(64):
            await bench.cycle(0, 1 - index % 2)
        words = [word for word, _ in bench.history]
        dacs = [dac for _, dac in bench.history]
        for word, dac in bench.history:
            assert dac in (word >> 6, (word >> 6) + 1)
        error = sum(dacs) / 64 - sum(words) / 64 / 64
        assert abs(error) <= 1 / 64, f"fraction {fraction}: mean error {error:.4f} steps"
        bench.log.info("fraction %2d/64: dac mean error %+.4f steps", fraction, error)

    # Ramp through several codes
    bench.history = []
    for _ in range(64):
        await bench.cycle(0, 1)
    words = [word for word, _ in bench.history]
    dacs = [dac for _, dac in bench.history]
    error = sum(dacs) / 64 - sum(words) / 64 / 64
    assert abs(error) <= 1 / 64, f"ramp: mean error {error:.4f} steps"
    bench.log.info("ramp: dac mean error %+.4f steps", error)


@cocotb.test()
async def lock_flags(dut):
    bench = Bench(dut)

    # Lock after 64 zero counts, dropped by ovr
    await bench.start(1024, 2)
    for index in range(64):
        assert dut.locked.value == 0, f"locked after {index} zero counts"
        await bench.cycle(0, index % 2)
    assert dut.locked.value == 1
    await bench.cycle(1, 1)
    assert dut.locked.value == 1
    await bench.cycle(0, 1, 1)
    assert dut.locked.value == 0

    # Loss of lock after 8 ovr in a row
    await bench.start(1024, 0)
    for index in range(8):
        assert dut.lol.value == 0, f"lol after {index} ovr cycles"
        await bench.cycle(0, index % 2, 1)
    assert dut.lol.value == 1

    # Loss of lock after 64 cycles at the clamp
    await bench.start(64, 2)
    for index in range(64):
        assert dut.lol.value == 0, f"lol after {index} cycles at the clamp"
        await bench.cycle(1, 0)
    assert dut.lol.value == 1
    bench.log.info("locked and lol thresholds exact")
