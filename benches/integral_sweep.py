#!/usr/bin/env python3
# Count-0 step sweep on the loop model

import argparse
import math
import multiprocessing
import pickle
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import jitter, logic, loop, plant  # noqa: E402
from model.constants import FREF, TREF  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402

TRANSFER_N = (12, 24)
RAMP_N = 12
RAMP = 0.08
RAMP_CYCLES = 10000
RAMP_LIMIT = 100e-12
OFFSET = 0.0005
OFFSET_CYCLES = 3000
LOCK_RESULTS = 64


class RampLoop(loop.Loop):
    """Loop whose ring frequency moves by a share of itself per second, from time zero."""

    slope = 0.0

    def drift(self, dt):
        start = self.time
        return self.f0 * (dt + self.slope * ((start + dt) ** 2 - start ** 2) / 2)

    def rate(self, dt):
        return self.f0 * (1 + self.slope * (self.time + dt))


def settled_filter(codes):
    """Filter as it stands in a long lock: d at its floor and a count-0 sign behind it."""
    filter_ = logic.Filter(codes["integ"], codes["ki"])
    filter_.step = logic.STEP_FLOOR
    filter_.last_zero_sign = 1
    filter_.run = 1
    return filter_


def locked_flags(results):
    """locked after each result, by the logic's rules."""
    zero_run, locked, wide_before, flags = 0, False, False, []
    for count, _, ovr in results:
        wide = ovr or count >= 2
        if ovr or (wide and wide_before):
            locked = False
        elif zero_run == LOCK_RESULTS - 1 and count == 0:
            locked = True
        zero_run = 0 if ovr or count else min(zero_run + 1, LOCK_RESULTS)
        wide_before = wide
        flags.append(locked)
    return flags


def ramp_case(params, codes, n, ramp):
    """Largest |e| and longest run above the limit with locked high, over a ramp of ramp in 200 us."""
    ring = loop.fitted_to(params, codes["band"], codes["integ"], n * FREF)
    model = RampLoop(ring, codes, n, settled_filter(codes))
    model.slope = ramp / (RAMP_CYCLES * TREF)
    walk = model.steps(0.0)
    error, result = next(walk)
    errors, results = [], []
    for _ in range(RAMP_CYCLES):
        errors.append(error)
        results.append(result)
        error, result = walk.send(model.filter.update(*result))
    flags = locked_flags(results)
    longest = run = 0
    for value, flag in zip(errors, flags):
        run = run + 1 if flag and abs(value) > RAMP_LIMIT else 0
        longest = max(longest, run)
    # the first result is taken as locked, as the bench starts in lock
    return max(abs(e) for e in errors), longest * TREF


def offset_case(params, codes, n, offset):
    """Largest |e| and cycles to within 20 ps of the end, from lock with the ring offset off."""
    ring = loop.fitted_to(params, codes["band"], codes["integ"], n * FREF * (1 + offset))
    errors = loop.Loop(ring, codes, n, settled_filter(codes)).run(OFFSET_CYCLES, 0.0)
    return float(np.max(np.abs(errors))), loop.settle_cycles(errors, 20e-12), float(np.max(np.abs(errors[:10])))


def candidate(job):
    params, floor, run = job
    logic.STEP_FLOOR, logic.STEP_RUN = floor, run
    start = time.time()
    figures = {"bw": [], "peak": [], "corner": [], "wander": [], "loop": [], "relock": []}
    for n in TRANSFER_N:
        nominal = loop.trim(params, n)
        for edge in model_bench.EDGE_CODES:
            ring = loop.fitted_to(params, nominal["band"], edge, n * FREF)
            try:
                codes = loop.trim_at(ring, n, nominal["band"], edge)
            except loop.TrimError:
                continue
            reference, output, freqs, transfer = model_bench.probed_transfer(ring, codes, n, model_bench.SEED + n)
            corner, peak = loop.bandwidth(freqs, transfer)
            figures["bw"].append(corner)
            figures["peak"].append(peak)
        ring = loop.fitted_to(params, nominal["band"], nominal["integ"], n * FREF)
        _, (tones, ring_side) = jitter.transfers(ring, nominal, n, model_bench.SEED + n, model_bench.RING_NOISE,
                                                 model_bench.REF_JITTER)
        figures["corner"].append(jitter.integral_corner(tones, ring_side))
        figures["wander"].append(loop.wander(params, nominal, n))
        figures["loop"].append(jitter.quiet_lock(ring, nominal, n))
        for sign in (1, -1):
            for phase in model_bench.RELEASE_PHASES:
                errors, lead = loop.wake(params, nominal, n, sign * model_bench.WAKE_ERROR, model_bench.WAKE_CYCLES,
                                         phase)
                figures["relock"].append((lead + loop.settle_cycles(errors, 100e-12)) * TREF)
    codes = loop.trim(params, RAMP_N)
    ramps = [ramp_case(params, codes, RAMP_N, sign * RAMP) for sign in (1, -1)]
    offsets = [offset_case(params, loop.trim(params, 24), 24, sign * OFFSET) for sign in (1, -1)]
    return {
        "floor": floor, "run": run,
        "bw": (min(figures["bw"]), max(figures["bw"])), "peak": max(figures["peak"]),
        "corner": min(figures["corner"]), "wander": max(figures["wander"]), "loop": max(figures["loop"]),
        "relock": max(figures["relock"]),
        "ramp_peak": max(r[0] for r in ramps), "ramp_above": max(r[1] for r in ramps),
        "offset_peak": max(o[0] for o in offsets), "offset_settle": max(o[1] for o in offsets),
        "offset_ten": max(o[2] for o in offsets), "seconds": time.time() - start,
    }


def main():
    parser = argparse.ArgumentParser(description="sweep the count-0 step's floor and gear-up run on the model")
    parser.add_argument("--params", help="pickled fits (the model bench's sequence/params.pkl), else nominal")
    parser.add_argument("--floors", default="1,2,4,8", help="floors in word LSBs (1/256 of a DAC step)")
    parser.add_argument("--runs", default="0,4,8,16", help="count-0 results of one sign that double d, 0 for none")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()
    params = pickle.loads(Path(args.params).read_bytes()) if args.params else plant.nominal_params()
    jobs = [(params, int(f), int(r)) for f in args.floors.split(",") for r in args.runs.split(",")]
    print(f"sweep: {len(jobs)} candidates on {params.corner} fits, N {TRANSFER_N}", flush=True)
    print("floor | run | bandwidth (MHz) | peaking (dB) | integral corner (kHz) | wander (ps) | loop (ps) | "
          "relock (us) | ramp peak (ps) | ramp above 100 ps, locked (us) | offset peak (ps) | offset, first 10 (ps) "
          "| offset settle (cycles)", flush=True)
    with multiprocessing.Pool(args.jobs) as pool:
        for row in pool.imap(candidate, jobs):
            print(f"1/{256 // row['floor']} | {row['run'] or '-'} | {row['bw'][0] / 1e6:.2f} to {row['bw'][1] / 1e6:.2f} | "
                  f"{row['peak']:.2f} | {row['corner'] / 1e3:.0f} | {row['wander'] * 1e12:.2f} | "
                  f"{row['loop'] * 1e12:.2f} | {row['relock'] * 1e6:.2f} | {row['ramp_peak'] * 1e12:.0f} | "
                  f"{row['ramp_above'] * 1e6:.2f} | {row['offset_peak'] * 1e12:.0f} | {row['offset_ten'] * 1e12:.0f} | "
                  f"{row['offset_settle']} ({row['seconds']:.0f} s)", flush=True)


if __name__ == "__main__":
    main()
