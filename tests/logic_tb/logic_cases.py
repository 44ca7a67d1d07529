# Loop logic cases around the loop model

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from model import plant as model_plant
from model.constants import FREF, GUARD, TREF
from model.plant import Controls, band_fits, nominal_params

PERIOD_NS = 20
LATCH_NS = 15
CTRL, CONF, STATUS, CODES = 0, 1, 2, 3
ENABLE, STANDBY, RECAL, OUT_EN = 1, 2, 4, 8
RUN_STATE = 24
FAIL_STATE = 28
STANDBY_STATE = 25
MEAS_COUNT_STATE = 6
TRIM_NEXT_STATE = 17
TRIM_CHECK_STATE = 20
LOL_CLEAR = 1 << 4
# Ring speed step of a 50 mV supply step. The vco bench does not print the pushing yet, so it is
# sized from the first cut's worst, 994 MHz/V at ss_hot (design review L13): 50 MHz, or 4.2% of
# 1.2 GHz. Its 10 to 14% over 1.71 to 1.89 V gives at most 3.9% in any band, so 4.2% serves both N.
SUPPLY_STEP = 0.042
# The slew rule keeps the gate open within 5% of frequency of the last locked word
SLEW_SPEED = 0.05
# Slow drift while locked: 8% of ring frequency over 200 us at N = 12. The error may stay above
# 100 ps with locked high for at most 2 us, the time the relock row allows a wake to get within 100 ps.
RAMP_N = 12
RAMP_SHIFT = 0.08
RAMP_CYCLES = 10000
RAMP_HOLD_CYCLES = 500
RAMP_ERROR_LIMIT = 100e-12
RAMP_LOCKED_LIMIT = 2e-6
ALPHA, ZETA = 0.20, 1.2
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))
PARAMS = nominal_params()


def unsigned(value):
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


class Outputs:
    NAMES = ("dac", "band", "icp", "ratio", "n", "sel", "oe", "sync", "pfd_clr", "t2d_clr", "cal", "ring_en",
             "bias_en", "hold_up", "hold_dn", "gm_fast", "locked", "lol", "word")

    def __init__(self, dut):
        for name in self.NAMES:
            setattr(self, name, unsigned(getattr(dut, name).value))
        self.ki = unsigned(dut.ki_q.value)
        self.state = unsigned(dut.state.value)
        self.trim_kprop = unsigned(dut.trim_kprop.value)
        self.trim_stage = unsigned(dut.trim_stage.value)
        self.resume = unsigned(dut.resume.value)
        self.recount = unsigned(dut.recount.value)
        # word has 11 integer bits, and the rest are fraction
        self.integ = self.word / 2 ** (len(dut.word) - 11)


def nominal_plant(speed=1.0, seed=1):
    return model_plant.Plant(PARAMS, speed, seed)


class Harness:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.log = dut._log
        self.failures = 0
        self.figures = {}
        self.plant = nominal_plant()
        self.cycle = 0
        self.out = None
        self.violations = {}
        self.oe_history = []
        self.sel_changes = []
        self.previous = None
        self.oe_rise = None
        self.unlocked_openings = []
        self.speed_limit = 0.02
        self.clock = Clock(dut.clk, PERIOD_NS, unit="ns")
        self.clock.start(start_high=False)
        for signal in ("psel", "penable", "pwrite"):
            getattr(dut, signal).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.cnt.value = 0
        dut.sign.value = 0
        dut.ovr.value = 0
        dut.rst_n.value = 0
        cocotb.start_soon(self.drive())

    def check(self, condition, message):
        if not condition:
            self.failures += 1
            self.log.error("%s: check failed: %s", self.name, message)
        return condition

    def violation(self, kind, message):
        if kind not in self.violations:
            self.violations[kind] = message
            self.log.error("%s: gate rule broken at cycle %d: %s", self.name, self.cycle, message)

    # Plant, one step a cycle
    async def drive(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await Timer(LATCH_NS, unit="ns")
            if dut.rst_n.value != 1:
                self.plant.step(Controls())
                continue
            out = Outputs(dut)
            cnt, sign, ovr = self.plant.step(out)
            dut.cnt.value = cnt
            dut.sign.value = sign
            dut.ovr.value = ovr
            self.monitor(out)
            self.out = out
            self.cycle += 1

    # Output gate rules, every cycle
    def monitor(self, out):
        freq = self.plant.frequency
        target = out.n * FREF
        if out.oe and (out.sync or out.cal or not out.ring_en):
            self.violation("open", f"oe high with sync={out.sync} cal={out.cal} ring_en={out.ring_en}")
        if out.oe and (freq <= 0 or abs(freq / target - 1) > self.speed_limit):
            self.violation("speed", f"oe high with the ring at {freq / target:.3f} of N fref")
        previous = self.previous
        self.oe_history.append(out.oe)
        if previous is not None:
            if out.sel != previous.sel:
                self.sel_changes.append(len(self.oe_history) - 1)
            if previous.oe and out.oe and (out.band != previous.band or out.n != previous.n):
                self.violation("codes", "band or n changed with oe high")
            if previous.oe and not out.oe and self.oe_rise is not None:
                width = len(self.oe_history) - 1 - self.oe_rise
                if width < 4:
                    self.violation("runt", f"oe pulse of {width} cycles")
            if out.oe and not previous.oe:
                self.oe_rise = len(self.oe_history) - 1
                if not out.locked:
                    self.unlocked_openings.append(self.cycle)
        self.previous = out

    def largest(self, prefix):
        """Largest figure whose name starts with prefix, nan when there is none."""
        return max([value for key, value in self.figures.items() if key.startswith(prefix)] or [float("nan")])

    def close(self):
        for index in self.sel_changes:
            window = self.oe_history[max(0, index - 3):index + 3]
            if any(window):
                self.violation("sel", "sel changed within three cycles of oe high")
        self.failures += len(self.violations)
        record = {"case": self.name, "failures": self.failures, "figures": self.figures}
        with RESULTS.open("a") as handle:
            handle.write(json.dumps(record) + "\n")
        self.log.info("%s: %d failed checks %s", self.name, self.failures, self.figures)
        assert self.failures == 0, f"{self.name}: {self.failures} failed checks"

    # Bus and reset
    async def edge(self, offset=2):
        await RisingEdge(self.dut.clk)
        await Timer(offset, unit="ns")

    async def write(self, index, data):
        dut = self.dut
        await self.edge()
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
        dut.paddr.value, dut.pwdata.value = index, data
        await self.edge()
        dut.penable.value = 1
        await Timer(3, unit="ns")
        error = unsigned(dut.pslverr.value)
        await self.edge()
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
        return error

    async def read(self, index):
        dut = self.dut
        await self.edge()
        dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value = 1, 0, 0, index
        await self.edge()
        dut.penable.value = 1
        await Timer(3, unit="ns")
        value = unsigned(dut.prdata.value)
        await self.edge()
        dut.psel.value, dut.penable.value = 0, 0
        return value

    async def reset(self, plant=None):
        self.dut.rst_n.value = 0
        if plant is not None:
            self.plant = plant
        self.previous = None
        self.oe_rise = None
        await self.edge()
        await self.edge()
        self.dut.rst_n.value = 1
        self.start = self.cycle

    async def step(self):
        await RisingEdge(self.dut.clk)
        await Timer(LATCH_NS + 1, unit="ns")

    async def until(self, predicate, limit):
        """Cycles until predicate(out) holds, or None after limit cycles."""
        for count in range(limit):
            await self.step()
            if self.out is not None and predicate(self.out):
                return count + 1
        return None

    async def cold_start(self, n, speed=1.0, seed=1, limit=4000):
        """Reset, set N during the bias wait, and run to lock or to cal_fail."""
        await self.reset(nominal_plant(speed, seed))
        error = await self.write(CONF, n)
        self.check(error == 0, f"conf.n = {n} refused")
        cycles = await self.until(lambda out: out.locked or out.state == FAIL_STATE, limit)
        return cycles

    async def lock_status(self):
        """Sticky lol and the lock-loss count from the status register."""
        status = await self.read(STATUS)
        return status >> 4 & 1, status >> 24 & 0xFF

    def trim_quality(self, out):
        """alpha and zeta that the written codes give on the plant at the locked word."""
        return self.plant.loop_gains(out.band, out.integ, out.icp, out.ratio, out.ki, out.n)

    async def settle(self, cycles):
        errors = []
        for _ in range(cycles):
            await self.step()
            if self.plant.error is not None:
                errors.append(abs(self.plant.error))
        return max(errors) if errors else float("inf")


@cocotb.test()
async def cold_start(dut):
    bench = Harness(dut, "cold_start")
    for n in (12, 24):
        cycles = await bench.cold_start(n)
        if not bench.check(cycles is not None and bench.out.locked, f"N = {n}: no lock"):
            continue
        lock_us = (bench.cycle - bench.start) * TREF * 1e6
        bench.figures[f"cold_lock_us_n{n}"] = round(lock_us, 2)
        bench.check(lock_us <= 30, f"N = {n}: cold lock {lock_us:.2f} us")
        out = bench.out
        status = await bench.read(STATUS)
        bench.check(status & 0b111 == 0b011, f"N = {n}: status {status:#x}, expected locked and cal_done")
        bench.check(GUARD[0] <= int(out.integ) <= GUARD[1], f"N = {n}: word {out.integ:.1f} outside the guard")
        alpha, zeta = bench.trim_quality(out)
        bench.figures[f"alpha_n{n}"] = round(alpha, 3)
        bench.figures[f"zeta_n{n}"] = round(zeta, 3)
        bench.check(abs(alpha / ALPHA - 1) <= 0.2, f"N = {n}: alpha {alpha:.3f}")
        bench.check(abs(zeta / ZETA - 1) <= 0.2, f"N = {n}: zeta {zeta:.3f}")
        opened = await bench.until(lambda out: out.oe, 10)
        bench.check(opened is not None, f"N = {n}: output gate still closed after lock")
        early = [cycle for cycle in bench.unlocked_openings if cycle >= bench.start]
        bench.check(not early, f"N = {n}: output gate opened before lock at cycles {early[:3]}")
        worst = await bench.settle(100)
        bench.check(worst < 100e-12, f"N = {n}: phase error {worst * 1e12:.1f} ps after lock")
        dut._log.info("cold start N = %d: locked after %.2f us, band %d, word %.2f, icp %d, m %d, ki %d, "
                      "alpha %.3f, zeta %.2f, error %.1f ps", n, lock_us, out.band, out.integ, out.icp,
                      out.ratio, out.ki, alpha, zeta, worst * 1e12)
    bench.figures["cold_lock_us"] = bench.largest("cold_lock_us_")
    bench.close()


@cocotb.test()
async def speed_sweep(dut):
    bench = Harness(dut, "speed_sweep")
    speeds = [round(0.70 + 0.005 * index, 3) for index in range(121)]
    locked = failed = 0
    for n in range(12, 25):
        for index, speed in enumerate(speeds):
            cycles = await bench.cold_start(n, speed, seed=index + n)
            out = bench.out
            ring = PARAMS.scaled(speed)
            fits = band_fits(ring, n)
            # A band within 4 codes of a guard edge may go either way on count quantization
            marginal = fits != band_fits(ring, n, margin=4) or fits != band_fits(ring, n, margin=-4)
            if cycles is None:
                bench.check(False, f"N = {n}, speed {speed}: neither lock nor cal_fail")
            elif out.state == FAIL_STATE:
                failed += 1
                bench.check(not fits or marginal, f"N = {n}, speed {speed}: cal_fail where a band fits")
                bench.check(not out.oe, f"N = {n}, speed {speed}: output open in cal_fail")
            else:
                locked += 1
                bench.check(fits or marginal, f"N = {n}, speed {speed}: locked where no band fits")
                bench.check(GUARD[0] <= int(out.integ) <= GUARD[1],
                            f"N = {n}, speed {speed}: word {out.integ:.1f} outside the guard window")
        dut._log.info("speed sweep N = %d done: %d locked, %d in cal_fail so far", n, locked, failed)
    bench.figures["sweep_locked"] = locked
    bench.figures["sweep_cal_fail"] = failed
    bench.close()


@cocotb.test()
async def calibration_fails(dut):
    bench = Harness(dut, "calibration_fails")

    # Dead ring, ring far too slow, and a pump that does not move the ring
    for label, plant in (("dead ring", nominal_plant(0.0)), ("ring at 0.4", nominal_plant(0.4)),
                         ("no Kprop", nominal_plant(1.0))):
        if label == "no Kprop":
            plant.kprop_scale = 0.0
        await bench.reset(plant)
        cycles = await bench.until(lambda out: out.state == FAIL_STATE, 3000)
        bench.check(cycles is not None, f"{label}: no cal_fail")
        status = await bench.read(STATUS)
        bench.check(status & 0b101 == 0b100, f"{label}: status {status:#x}, expected cal_fail without lock")
        bench.check(not bench.out.oe and not bench.out.ring_en, f"{label}: output or ring still on in cal_fail")
        dut._log.info("%s: cal_fail after %s cycles", label, cycles)

    # Converter stuck at ovr: three losses of lock in a row
    plant = nominal_plant(1.0)
    plant.t2d_stuck = True
    await bench.reset(plant)
    cycles = await bench.until(lambda out: out.state == FAIL_STATE, 8000)
    bench.check(cycles is not None, "stuck converter: no cal_fail after three failures")
    status = await bench.read(STATUS)
    bench.check((status >> 16) & 3 == 3, f"stuck converter: failure count {(status >> 16) & 3}")
    await bench.until(lambda out: False, 20)
    bench.check(not bench.out.oe, "stuck converter: output open in cal_fail")
    dut._log.info("stuck converter: cal_fail after %s cycles", cycles)
    bench.close()


@cocotb.test()
async def lock_loss(dut):
    bench = Harness(dut, "lock_loss")

    # fb stopped after lock, at N = 12
    cycles = await bench.cold_start(12)
    bench.check(cycles is not None and bench.out.locked, "no lock at N = 12")
    await bench.until(lambda out: False, 20)
    bench.plant.fb_stopped = True
    dropped = await bench.until(lambda out: not out.locked, 8)
    bench.check(dropped is not None, "fb stopped: lock still held after 8 cycles")
    gated = await bench.until(lambda out: not out.oe, 10)
    bench.check(gated is not None, "fb stopped: output still open")
    bench.figures["fb_stop_drop_cycles"] = dropped
    dut._log.info("fb stopped: lock dropped after %s cycles", dropped)
    bench.plant.fb_stopped = False

    # Forced cycle slip after lock, then relock
    cycles = await bench.cold_start(12, seed=5)
    bench.check(cycles is not None and bench.out.locked, "no lock before the slip")
    await bench.until(lambda out: False, 20)
    bench.plant.slip(0.45 * TREF)
    dropped = await bench.until(lambda out: not out.locked, 8)
    bench.check(dropped is not None, "cycle slip: lock still held after 8 cycles")
    relocked = await bench.until(lambda out: out.locked, 4000)
    bench.check(relocked is not None, "cycle slip: no relock")
    bench.figures["slip_drop_cycles"] = dropped
    dut._log.info("cycle slip: lock dropped after %s cycles, back after %s", dropped, relocked)
    bench.close()


@cocotb.test()
async def standby_wake(dut):
    bench = Harness(dut, "standby_wake")

    # Standby in the band search aborts it, and the wake calibrates in full
    await bench.reset(nominal_plant(1.0))
    await bench.write(CONF, 24)
    await bench.until(lambda out: out.cal, 400)
    await bench.write(CTRL, ENABLE | STANDBY | OUT_EN)
    stopped = await bench.until(lambda out: not out.ring_en, 4)
    bench.check(stopped is not None and bench.out.bias_en and not bench.out.oe, "standby in calibration")
    await bench.until(lambda out: False, 50)
    await bench.write(CTRL, ENABLE | OUT_EN)
    searched = await bench.until(lambda out: out.cal and out.band == 16, 40)
    bench.check(searched is not None, "wake after an aborted calibration does not restart the band search")
    cycles = await bench.until(lambda out: out.locked, 3000)
    bench.check(cycles is not None, "no lock after the full calibration")
    await bench.until(lambda out: False, 100)

    # Wake after the ring shifted by 1% and by 4% in standby
    for shift in (0.01, -0.04):
        codes = (bench.out.band, bench.out.icp, bench.out.ratio)
        await bench.write(CTRL, ENABLE | STANDBY | OUT_EN)
        await bench.until(lambda out: False, 50)
        bench.check(not bench.out.ring_en and not bench.out.oe and bench.out.bias_en, "standby outputs")
        bench.plant.temperature *= 1 + shift
        await bench.write(CTRL, ENABLE | OUT_EN)
        start = bench.cycle
        openings = len(bench.unlocked_openings)
        opened = await bench.until(lambda out: out.oe, 400)
        bench.check(opened is not None, f"wake with {shift:+.0%}: output gate never opened")
        gate_us = (bench.cycle - start) * TREF * 1e6
        bench.check((bench.out.band, bench.out.icp, bench.out.ratio) == codes, f"wake with {shift:+.0%}: codes moved")
        errors = [bench.plant.error]
        for _ in range(200):
            await bench.step()
            errors.append(bench.plant.error)
        outside = [index for index, error in enumerate(errors) if error is None or abs(error) >= 100e-12]
        first = bench.cycle - len(errors) + 1
        settle_us = (first + (outside[-1] + 1 if outside else 0) - start) * TREF * 1e6
        bench.check(bench.out.locked, f"wake with {shift:+.0%}: no relock")
        bench.check(not outside or outside[-1] < len(errors) - 100, f"wake with {shift:+.0%}: still outside 100 ps")
        key = f"wake_{abs(shift) * 100:.0f}pct"
        bench.figures[key + "_gate_us"] = round(gate_us, 2)
        bench.figures[key + "_settle_us"] = round(settle_us, 2)
        if abs(shift) <= 0.01:
            bench.check(gate_us <= 2, f"wake with {shift:+.0%}: gate opened after {gate_us:.2f} us")
        else:
            # a wake count more than 2% off keeps the gate shut until lock is declared
            bench.check(len(bench.unlocked_openings) == openings,
                        f"wake with {shift:+.0%}: gate opened before lock")
        dut._log.info("wake with %+.0f%%: gate open after %.2f us, within 100 ps from %.2f us",
                      shift * 100, gate_us, settle_us)
    bench.close()


@cocotb.test()
async def conf_changes(dut):
    bench = Harness(dut, "conf_changes")
    cycles = await bench.cold_start(24)
    bench.check(cycles is not None and bench.out.locked, "no lock at N = 24")
    await bench.until(lambda out: out.oe, 20)

    # conf.post: gated for three cycles either side of the select change
    await bench.write(CONF, 24 | 2 << 8)
    changed = await bench.until(lambda out: out.sel == 2, 10)
    bench.check(changed is not None, "sel did not follow conf.post")
    reopened = await bench.until(lambda out: out.oe, 10)
    bench.check(reopened is not None, "output gate did not reopen after conf.post")

    # conf.n: full calibration at the new N
    await bench.write(CONF, 18 | 2 << 8)
    closed = await bench.until(lambda out: not out.oe, 3)
    bench.check(closed is not None, "output gate still open after conf.n")
    cycles = await bench.until(lambda out: out.locked and out.n == 18, 4000)
    bench.check(cycles is not None, "no lock at N = 18 after conf.n")
    await bench.until(lambda out: False, 20)

    # Out-of-range N refused and flagged
    for value in (11, 25, 31):
        error = await bench.write(CONF, value)
        conf = await bench.read(CONF)
        status = await bench.read(STATUS)
        bench.check(error == 1, f"N = {value}: no slave error")
        bench.check(conf & 31 == 18 and status >> 3 & 1, f"N = {value}: conf {conf:#x} status {status:#x}")
    bench.check(bench.out.locked and bench.out.n == 18, "lock lost after a refused N")
    await bench.write(CONF, 18)
    status = await bench.read(STATUS)
    bench.check(not status >> 3 & 1, "refusal flag not cleared by a valid write")

    # ctrl.recal closes the gate and calibrates again
    await bench.write(CTRL, ENABLE | RECAL | OUT_EN)
    closed = await bench.until(lambda out: not out.oe, 3)
    bench.check(closed is not None, "output gate still open after ctrl.recal")
    cycles = await bench.until(lambda out: out.locked and out.oe, 4000)
    bench.check(cycles is not None, "no lock after ctrl.recal")
    bench.close()


@cocotb.test()
async def override_codes(dut):
    bench = Harness(dut, "override_codes")
    cycles = await bench.cold_start(20)
    bench.check(cycles is not None, "no lock at N = 20")
    codes = await bench.read(CODES)
    out = bench.out
    expected = out.band | out.icp << 5 | out.ratio << 11 | int(out.integ) << 16 | out.ki << 27
    bench.check(codes == expected, f"codes read back {codes:#x}, expected {expected:#x}")

    # Writes outside override mode are refused
    error = await bench.write(CODES, 3)
    bench.check(error == 1 and bench.out.band == out.band, "codes written outside override mode")

    # Override: a code write closes the gate, then the codes reach the outputs
    await bench.write(CTRL, ENABLE | OUT_EN | 16)
    written = 9 | 20 << 5 | 12 << 11 | 1500 << 16 | 1 << 27
    error = await bench.write(CODES, written)
    await bench.until(lambda out: False, 4)
    out = bench.out
    bench.check(error == 0 and (out.band, out.icp, out.ratio, out.ki) == (9, 20, 12, 1), "override codes")
    # The loop stays closed in override mode, so the word may have taken a result or two since the load
    bench.check(abs(out.integ - 1500) <= 16, f"override integ {out.integ:.2f}")
    ctrl = await bench.read(CTRL)
    bench.check(not out.oe and not ctrl & OUT_EN, f"output gate open after an override write, ctrl {ctrl:#x}")
    bench.close()


@cocotb.test()
async def reset_mid_sequence(dut):
    bench = Harness(dut, "reset_mid_sequence")
    for label, predicate in (("band search", lambda out: out.cal and out.band != 16),
                             ("gain trim", lambda out: out.hold_up or out.hold_dn),
                             ("closed loop", lambda out: out.state == RUN_STATE)):
        await bench.reset(nominal_plant(1.0))
        await bench.write(CONF, 16)
        reached = await bench.until(predicate, 2000)
        bench.check(reached is not None, f"{label} not reached")
        await bench.reset(nominal_plant(1.0, seed=3))
        await bench.until(lambda out: False, 1)
        out = bench.out
        bench.check(not out.ring_en and not out.oe and not out.cal and out.sync and out.t2d_clr
                    and out.n == 24 and out.dac == 1024, f"reset in {label}: outputs not at their reset values")
        cycles = await bench.until(lambda out: out.locked, 4000)
        bench.check(cycles is not None, f"reset in {label}: no lock after release")
        dut._log.info("reset in %s: locked again after %s cycles", label, cycles)
    bench.close()


@cocotb.test()
async def temperature_ramp(dut):
    bench = Harness(dut, "temperature_ramp")
    cycles = await bench.cold_start(24)
    bench.check(cycles is not None and bench.out.locked, "no lock at N = 24")
    await bench.until(lambda out: out.oe, 20)

    # Slow the ring by 5% and bring it back, 2000 cycles each way
    worst = 0.0
    dropped = 0
    for target in (0.95, 1.0):
        begin = bench.plant.temperature
        for index in range(2000):
            bench.plant.temperature = begin + (target - begin) * (index + 1) / 2000
            await bench.step()
            worst = max(worst, abs(bench.plant.error or 0.0))
            dropped += not bench.out.locked
    bench.figures["ramp_worst_error_ps"] = round(worst * 1e12, 1)
    bench.check(dropped == 0, f"lock dropped in {dropped} cycles of the ramp")
    bench.check(worst < 200e-12, f"phase error reached {worst * 1e12:.1f} ps in the ramp")
    dut._log.info("temperature ramp: worst error %.1f ps, %d cycles unlocked", worst * 1e12, dropped)
    bench.close()


@cocotb.test()
async def slow_ramp(dut):
    bench = Harness(dut, "slow_ramp")
    for ramp in (RAMP_SHIFT, -RAMP_SHIFT):
        key = "up" if ramp > 0 else "down"
        label = f"N = {RAMP_N}, ramp {ramp:+.0%}"
        cycles = await bench.cold_start(RAMP_N)
        if not bench.check(cycles is not None and bench.out.locked, f"{label}: no lock"):
            continue
        await bench.until(lambda out: out.oe, 20)
        await bench.until(lambda out: False, 200)

        # Ramp the ring over 200 us, then hold it, and time the error above the limit with locked high
        begin = bench.plant.temperature
        worst = 0.0
        stretch = longest = dropped = 0
        for index in range(RAMP_CYCLES + RAMP_HOLD_CYCLES):
            bench.plant.temperature = begin * (1 + ramp * min(index + 1, RAMP_CYCLES) / RAMP_CYCLES)
            await bench.step()
            error = abs(bench.plant.error or 0.0)
            worst = max(worst, error)
            dropped += not bench.out.locked
            stretch = stretch + 1 if bench.out.locked and error > RAMP_ERROR_LIMIT else 0
            longest = max(longest, stretch)
        bench.figures[f"ramp_worst_error_ps_{key}"] = round(worst * 1e12, 1)
        bench.figures[f"ramp_locked_above_us_{key}"] = round(longest * TREF * 1e6, 2)
        bench.figures[f"ramp_unlocked_cycles_{key}"] = dropped
        bench.check(longest * TREF <= RAMP_LOCKED_LIMIT,
                    f"{label}: error above {RAMP_ERROR_LIMIT * 1e12:.0f} ps with locked high for "
                    f"{longest * TREF * 1e6:.2f} us")
        bench.check(bench.out.locked, f"{label}: not locked after the ramp")
        dut._log.info("%s: worst error %.1f ps, %.2f us above %.0f ps with locked high, %d cycles unlocked", label,
                      worst * 1e12, longest * TREF * 1e6, RAMP_ERROR_LIMIT * 1e12, dropped)
    bench.figures["ramp_locked_above_us"] = bench.largest("ramp_locked_above_us_")
    bench.close()


@cocotb.test()
async def supply_steps(dut):
    bench = Harness(dut, "supply_steps")
    for n in (12, 24):
        for step in (-SUPPLY_STEP, SUPPLY_STEP):
            label = f"N = {n}, step {step:+.1%}"
            key = f"n{n}_{'down' if step < 0 else 'up'}"
            cycles = await bench.cold_start(n)
            if not bench.check(cycles is not None and bench.out.locked, f"{label}: no lock"):
                continue
            await bench.until(lambda out: out.oe, 20)
            await bench.until(lambda out: False, 100)
            sticky, losses = await bench.lock_status()
            bench.check(sticky == 0 and losses == 0, f"{label}: status lol {sticky}, losses {losses} before the step")

            # Step the ring and follow the slew until lock is declared again
            bench.speed_limit = SLEW_SPEED
            bench.plant.temperature *= 1 + step
            start = bench.cycle
            dropped = calibrated = closed = 0
            worst = 0.0
            lol_seen = False
            for _ in range(4000):
                await bench.step()
                out = bench.out
                worst = max(worst, abs(bench.plant.error or 0.0))
                dropped += not out.locked
                calibrated |= out.state != RUN_STATE
                closed += not out.oe
                lol_seen |= bool(out.lol)
                if out.locked and dropped:
                    break
            relock_us = (bench.cycle - start) * TREF * 1e6
            out = bench.out
            bench.speed_limit = 0.02
            sticky, losses = await bench.lock_status()
            bench.check(out.locked, f"{label}: no relock")
            bench.check(dropped > 0, f"{label}: locked never fell")
            bench.check(lol_seen and not out.lol, f"{label}: live lol seen {lol_seen}, {out.lol} after relock")
            bench.check(not calibrated, f"{label}: calibration ran")
            bench.check(sticky == 1 and losses == 1, f"{label}: status lol {sticky}, losses {losses}")
            await bench.write(STATUS, LOL_CLEAR)
            cleared, _ = await bench.lock_status()
            bench.check(cleared == 0, f"{label}: status lol not cleared by a write")
            bench.figures[f"slew_relock_us_{key}"] = round(relock_us, 2)
            bench.figures[f"slew_calibrated_{key}"] = int(calibrated)
            bench.figures[f"slew_gate_closed_cycles_{key}"] = closed
            bench.figures[f"slew_worst_error_ns_{key}"] = round(worst * 1e9, 2)
            bench.figures[f"slew_locked_{key}"] = out.locked
            bench.figures[f"slew_status_lol_{key}"] = sticky
            bench.figures[f"slew_losses_{key}"] = losses
            dut._log.info("%s: relocked after %.2f us, unlocked %d cycles, worst error %.2f ns, gate shut %d cycles, "
                          "calibration %s, locked %d, status lol %d, losses %d", label, relock_us, dropped, worst * 1e9,
                          closed, "ran" if calibrated else "did not run", out.locked, sticky, losses)
    bench.figures["slew_relock_us"] = bench.largest("slew_relock_us_")
    bench.close()


@cocotb.test()
async def slew_window(dut):
    bench = Harness(dut, "slew_window")
    # A step larger than the window moves the word out of it, so the gate must shut during the slew
    step = -0.09
    cycles = await bench.cold_start(24)
    if bench.check(cycles is not None and bench.out.locked, "no lock at N = 24"):
        await bench.until(lambda out: out.oe, 20)
        await bench.until(lambda out: False, 100)

        # The gate is open on the stepped ring until the word leaves the window, so allow the step itself
        bench.speed_limit = abs(step) + 0.005
        bench.plant.temperature *= 1 + step
        start = bench.cycle
        shut = reopened = None
        calibrated = False
        for _ in range(4000):
            await bench.step()
            out = bench.out
            calibrated |= out.state != RUN_STATE
            if shut is None and not out.oe:
                shut = bench.cycle - start
            if shut is not None and reopened is None and out.oe:
                reopened = bench.cycle - start
            if reopened is not None:
                break
        bench.speed_limit = 0.02
        ring = bench.plant.frequency / (bench.out.n * FREF)
        bench.check(shut is not None, "gate never shut in the slew")
        bench.check(reopened is not None and bench.out.locked, f"gate reopened at {reopened} without lock")
        bench.check(not calibrated, "calibration ran")
        bench.figures["window_shut_cycles"] = shut
        bench.figures["window_reopen_us"] = None if reopened is None else round(reopened * TREF * 1e6, 2)
        dut._log.info("step %+.0f%%: gate shut after %s cycles, open again after %s cycles with the ring at %.4f "
                      "of N fref, calibration %s", step * 100, shut, reopened, ring,
                      "ran" if calibrated else "did not run")
    bench.close()

@cocotb.test()
async def feedback_stop(dut):
    bench = Harness(dut, "feedback_stop")
    for n in (12, 24):
        for post in (0, 3):
            label = f"N = {n}, /{1 << post}"
            cycles = await bench.cold_start(n)
            if not bench.check(cycles is not None and bench.out.locked, f"{label}: no lock"):
                continue
            await bench.write(CONF, n | post << 8)
            opened = await bench.until(lambda out: out.oe and out.sel == post, 40)
            bench.check(opened is not None, f"{label}: output gate not open")
            await bench.until(lambda out: False, 50)

            # Stop fb: the gate shuts and calibration restarts at once
            bench.plant.fb_stopped = True
            shut = await bench.until(lambda out: not out.oe, 10)
            restarted = bench.out.state != RUN_STATE
            bench.check(shut is not None and shut <= 2, f"{label}: gate shut after {shut} cycles")
            bench.check(restarted, f"{label}: calibration did not restart with the gate")
            sticky, losses = await bench.lock_status()
            bench.check(sticky == 1 and losses == 1, f"{label}: status lol {sticky}, losses {losses}")
            bench.check(bench.out.lol == 1, f"{label}: live lol low")

            # fb back: a full calibration locks again
            bench.plant.fb_stopped = False
            relocked = await bench.until(lambda out: out.locked, 4000)
            bench.check(relocked is not None, f"{label}: no lock after fb came back")
            bench.check(not bench.out.lol, f"{label}: live lol still high after relock")
            bench.figures[f"fb_stop_gate_cycles_n{n}_div{1 << post}"] = shut
            dut._log.info("%s: gate shut %s cycles after fb stopped, calibration %s, locked again after %s cycles",
                          label, shut, "restarted" if restarted else "not restarted", relocked)
    bench.close()


@cocotb.test()
async def trim_steps(dut):
    bench = Harness(dut, "trim_steps")
    for n in (12, 24):
        for trim in ("kdac", "kprop"):
            for stage, count in ((0, "A"), (1, "B")):
                for step in (-SUPPLY_STEP, SUPPLY_STEP):
                    label = f"N = {n}, {trim} {count} count, step {step:+.1%}"
                    await bench.reset(nominal_plant())
                    await bench.write(CONF, n)

                    # Step the ring halfway through the first count of this trim and stage
                    half = 8 if trim == "kdac" else 16
                    target = (trim == "kprop", stage)
                    into = 0
                    stepped = None
                    recounts = 0
                    for _ in range(4000):
                        await bench.step()
                        out = bench.out
                        if stepped is None and out.state == MEAS_COUNT_STATE and out.resume == TRIM_NEXT_STATE \
                                and (out.trim_kprop, out.trim_stage) == target:
                            into += 1
                            if into == half:
                                bench.plant.temperature *= 1 + step
                                stepped = bench.cycle
                        if stepped is not None and out.state == TRIM_CHECK_STATE and out.recount:
                            recounts += 1
                        if out.locked or out.state == FAIL_STATE:
                            break
                    if not bench.check(stepped is not None, f"{label}: count never reached"):
                        continue
                    out = bench.out
                    if not bench.check(out.locked, f"{label}: no lock, state {out.state}"):
                        continue
                    alpha, zeta = bench.trim_quality(out)
                    key = f"n{n}_{trim}_{count}_{'down' if step < 0 else 'up'}"
                    bench.figures[f"trim_alpha_{key}"] = round(alpha, 3)
                    bench.figures[f"trim_zeta_{key}"] = round(zeta, 3)
                    bench.figures[f"trim_recounts_{key}"] = recounts
                    bench.check(abs(alpha / ALPHA - 1) <= 0.2, f"{label}: alpha {alpha:.3f}")
                    bench.check(abs(zeta / ZETA - 1) <= 0.2, f"{label}: zeta {zeta:.3f}")
                    dut._log.info("%s: %d recounts, icp %d, m %d, ki %d, alpha %.3f, zeta %.2f", label, recounts,
                                  out.icp, out.ratio, out.ki, alpha, zeta)
    bench.close()
