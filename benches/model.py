#!/usr/bin/env python3
# Loop model bench

import math
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import blocks, loop  # noqa: E402

N_VALUES = (12, 13, 18, 23, 24)
# presets placed just inside the guard window, by speeding up or slowing the fitted ring
EDGE_CODES = (280, 1770)

# In-lock noise of the jitter-transfer runs. The reference carries 2 ps rms of white
# jitter, above a crystal's 0.5 ps, so that the cross-spectrum converges in 2^17 cycles.
# The ring has white FM of 1e-16 s per second, about -100 dBc/Hz at 1 MHz from 1 GHz.
REF_JITTER = 2e-12
RING_NOISE = 1e-16
NOISE_CYCLES = 2 ** 17
SEGMENT = 512
SEED = 20

STEP = 1e-9
SETTLE_N = 24
SETTLE_CYCLES = 400
WAKE_ERROR = 0.01
WAKE_CYCLES = 400
# the ring's phase at the divider's release is unknown, so the wake is run at four
RELEASE_PHASES = (0.0, 0.25, 0.5, 0.75)


def log(message):
    print(f"model: {message}", flush=True)


def fail(message):
    print(f"model: error: {message}", file=sys.stderr, flush=True)
    sys.exit(2)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing environment " + ", ".join(missing) + " (run it through signoff)")
    return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]))


def main():
    corner, vdd, header, netlist, folder = environment()
    wall = time.time()

    # fit the blocks at this corner
    log(f"corner {corner}, vdd {vdd} V, block runs")
    params = blocks.fit(corner, vdd, header, netlist, folder / "blocks", log=log)

    # trim at every N with the preset the calibration picks, and at both guard edges
    zetas, bandwidths, peaks, untrimmed = [], [], [], []
    for n in N_VALUES:
        nominal = loop.trim(params, n)
        zetas.append(loop.zeta(nominal))
        log(f"N {n}: band {nominal['band']}, preset {nominal['integ']}, icp {nominal['icp']}, "
            f"m {nominal['ratio']}, ki {nominal['ki']}, alpha {nominal['alpha']:.3f}, "
            f"zeta {loop.zeta(nominal):.3f}")
        for edge in EDGE_CODES:
            ring = loop.fitted_to(params, nominal["band"], edge, n * blocks.FREF)
            try:
                codes = loop.trim_at(ring, n, nominal["band"], edge)
            except loop.TrimError as error:
                log(f"N {n}, preset {edge}: the trim fails, {error}")
                untrimmed.append((n, edge))
                continue
            zetas.append(loop.zeta(codes))
            reference, output = loop.locked_noise(ring, codes, n, NOISE_CYCLES, SEED + n, REF_JITTER, RING_NOISE)
            freqs, transfer = loop.jitter_transfer(reference, output, SEGMENT)
            corner_hz, peak_db = loop.bandwidth(freqs, transfer)
            bandwidths.append(corner_hz)
            peaks.append(peak_db)
            log(f"N {n}, preset {edge}: Kdac {codes['kdac_hz'] / 1e3:.1f} kHz, icp {codes['icp']}, "
                f"m {codes['ratio']}, ki {codes['ki']}, zeta {loop.zeta(codes):.3f}, "
                f"bandwidth {corner_hz / 1e6:.2f} MHz, peaking {peak_db:.2f} dB, "
                f"in-lock error {np.std(output - reference) * 1e12:.1f} ps rms")

    # settling after a phase step with a preset error, both signs
    log(f"settling after a {STEP * 1e9:.0f} ns step at N {SETTLE_N}")
    codes = loop.trim(params, SETTLE_N)
    settles = {}
    for error in (0.001, 0.002, 0.005):
        worst = 0
        for sign in (1, -1):
            errors = loop.step_response(params, codes, SETTLE_N, STEP, sign * error, SETTLE_CYCLES)
            cycles = loop.settle_cycles(errors, 20e-12)
            if cycles >= SETTLE_CYCLES - 50:
                fail(f"no settling within {SETTLE_CYCLES} cycles at preset error {sign * error:+.3f}")
            log(f"preset error {sign * error * 100:+.1f}%: {cycles} cycles to 20 ps, final {errors[-1] * 1e12:.1f} ps")
            worst = max(worst, cycles)
        settles[error] = worst

    # wake with a 1% error, sequence modelled in Python
    log("wake sequence modelled in Python, not run through the RTL's sequencer: ring start, "
        "16-cycle count, word corrected with the stored Kdac, divider reset, loop closed with d at one step")
    relock = 0.0
    for n in N_VALUES:
        codes = loop.trim(params, n)
        for sign in (1, -1):
            worst = None
            for phase in RELEASE_PHASES:
                errors, lead = loop.wake(params, codes, n, sign * WAKE_ERROR, WAKE_CYCLES, phase)
                cycles = loop.settle_cycles(errors, 100e-12)
                if cycles >= WAKE_CYCLES - 50:
                    fail(f"no relock within {WAKE_CYCLES} cycles at N {n}, error {sign * WAKE_ERROR:+.2f}")
                if worst is None or cycles > worst[0]:
                    worst = (cycles, lead, errors[0])
            cycles, lead, first = worst
            micro = (lead + cycles) * blocks.TREF * 1e6
            log(f"wake at N {n}, {sign * WAKE_ERROR * 100:+.0f}%: worst first error {first * 1e12:.0f} ps, "
                f"within 100 ps after {lead} + {cycles} cycles, {micro:.2f} us")
            relock = max(relock, micro)

    # limit cycle of a noiseless lock
    wanders = []
    for n in (12, 24):
        value = loop.wander(params, loop.trim(params, n), n)
        log(f"noiseless lock at N {n}: fb wander {value * 1e12:.2f} ps rms")
        wanders.append(value)

    figures = {
        "bw_low_mhz": min(bandwidths, default=math.nan) / 1e6,
        "bw_high_mhz": max(bandwidths, default=math.nan) / 1e6,
        "peaking_db": max(peaks, default=math.nan),
        "relock_us": relock,
        "settle_01_cycles": settles[0.001],
        "settle_02_cycles": settles[0.002],
        "settle_05_cycles": settles[0.005],
        "wander_ps": max(wanders) * 1e12,
        "zeta_min": min(zetas, default=math.nan),
        "zeta_max": max(zetas, default=math.nan),
    }
    # A guard-edge preset that cannot be trimmed leaves the bandwidth, peaking and
    # damping rows unmeasured, so they are not printed and their rows fail.
    if untrimmed:
        cases = ", ".join(f"N {n} at code {edge}" for n, edge in untrimmed)
        print(f"model: error: no trim for {cases}, so bandwidth, peaking and zeta are not printed",
              file=sys.stderr, flush=True)
        for name in ("bw_low_mhz", "bw_high_mhz", "peaking_db", "zeta_min", "zeta_max"):
            del figures[name]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(u.ru_utime + u.ru_stime for u in usage)
    log(f"wall time {time.time() - wall:.0f} s, CPU time {cpu:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockRunError, loop.TrimError, ValueError) as error:
        fail(str(error))
