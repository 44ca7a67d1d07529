#!/usr/bin/env python3
# Closed-loop lock run

import argparse
import concurrent.futures
import dataclasses
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import loopmeas  # noqa: E402

sys.path.insert(0, str(ROOT))

from model import loop as loop_model  # noqa: E402
from model import spice  # noqa: E402
from model.trim import KDAC_COUNT_CYCLES, KPROP_COUNT_CYCLES, trim_counts  # noqa: E402
from model.trim import gains as loop_gains  # noqa: E402

FREF = 50e6
TREF = 1 / FREF
ICP_LSB = 3.5e-6
# pump code while up or dn is held for Kprop: vprop moves about 0.1 V, inside the gm's linear range
ICP_TRIM = 4
# Trim count spans and the waits before them. Spans 40% shorter left every written
# code the same but moved the locked run's fb edges by up to 1.31 ps, so they were not kept.
PRESET_SPAN = 10e-9
DAC_SPAN = 12e-9
HOLD_SPAN = 20e-9
DAC_WAIT = 12e-9
HOLD_WAIT = 40e-9
# the model's settling time is counted to this distance from its final error
SETTLE_TOLERANCE = 20e-12
# Longest settling run. The model's settling time plus the judged window is about
# 55 to 75 cycles, over an hour a corner on transistors alone, so the sign-off
# settles with the behavioural ring and dividers and make lock-full runs the
# transistors alone.
MAX_CYCLES = 80
# The run from lock holds the divider three reference cycles longer than the other
# runs, and its word is set from a count over the last held cycle. The drawn ring
# speeds up by about 0.2% in the first 80 ns after its start and then holds, so a
# count 4 to 37 ns after the start left the ring fast in the judged cycles.
LOCK_EXTRA_HOLD = 3
LOCK_COUNT_CYCLES = 1
# The trim's Kdac is a secant over 256 codes around its own preset, 7% under the
# slope 12 codes away at tt, so a correction of more than 2 codes is counted again.
LOCK_RECOUNT = 2
# Cycles of the step on transistors alone that the model is held to, past the
# overshoot, where the model and the transistors part most
STEP_CYCLES = 25
DAC_BITS = 11
BAND_BITS = 5
GUARD = (256, 1791)
# The first fb edge after the divider's release comes N ring cycles and about this
# delay after the reference edge that releases it. The step is aimed from an open
# run of the same deck up to that edge, and this estimate only sizes that run.
RELEASE_DELAY = 1.1e-9
# Longest time step of a lock run. It is 50 points a ring cycle at N = 24, and it
# stays there at lower N, because the PFD, pump and converter set their own edges.
MAX_STEP = 16.7e-12
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4")

# Logic output vector, bit order of the d_cosim wrapper
OUTPUTS = (
    [f"dac{i}" for i in range(11)] + [f"band{i}" for i in range(5)]
    + [f"icp{i}" for i in range(6)] + [f"ratio{i}" for i in range(5)]
    + [f"n{i}" for i in range(5)]
    + ["sync", "cal", "t2d_clr", "pfd_clr", "ring_en", "bias_en", "sel0", "sel1", "oe",
       "hold_up", "hold_dn", "gm_fast"]
)
FLAGS = ["locked", "lol", "spare0", "spare1"]
# Outputs that move during the run get a kit buffer for real edges; the static
# codes are driven by the bridges directly to keep the deck small.
BUFFERED = [f"dac{i}" for i in range(11)] + ["sync", "t2d_clr", "pfd_clr", "ring_en"]
INPUTS = ["ref_buf", "rst_n"] + [f"cnt{i}" for i in range(10)] + ["sign", "ovr"]


def log(message):
    # one write a line, because the runs log from their own threads
    sys.stdout.write(f"loop: {message}\n")
    sys.stdout.flush()


def fail(message):
    print(f"loop: error: {message}", file=sys.stderr, flush=True)
    sys.exit(2)


class Corner:
    def __init__(self):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            fail("missing environment " + ", ".join(missing) + " (run it through signoff)")
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ["SIGNOFF_CORNER"]
        for path in (self.header, self.netlist):
            if not path.is_file():
                fail(f"{path} does not exist")


# ngspice

def write_spiceinit(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n"
    )


# Each deck ends at its own stop time. The CPU limits catch a hang only. They were three
# times the CPU that each deck took on the schematic ring (19 s a tuning deck, 494 s the
# trim, 146 s an aim run and 45 s a reference cycle on transistors), and the drawn ring's
# extraction made the ff_cold decks 1.6 to 6 times slower, so they are now 2.5 times that.
TUNE_CPU = 150
TRIM_CPU = 3750
AIM_CPU = 1125
CYCLE_CPU = 340


def run_ngspice(folder, deck_name, text, cpu_limit):
    try:
        output, cpu = spice.run(folder, deck_name, text, cpu_limit)
    except spice.SpiceError as error:
        fail(str(error))
    log(f"{deck_name}: {cpu:.0f} s of CPU")
    return output


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


# Tail chain tuning

def tuning_deck(corner, runs):
    vdd = corner.vdd
    lines = [
        f"* OPHID tail tuning at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        ".option method=trap klu",
        "* 1 TOhm from every node to ground, a DC path for the converter's dynamic nodes",
        ".option rshunt=1e12",
        "vsupply vdd 0 {vdd}",
        "ven bias_en 0 {vdd}",
        "vring ring_en 0 pwl(0 0 1n 0 1.05n {vdd})",
        "xbias bias_en ib_cp ib_gm ib_dac ib_t2d ib_vcm ib_ring vdd 0 bias",
        "* idle pump sets vprop to vcm through its own resistor",
        "xcp 0 vdd 0 vdd 0 0 0 0 0 0 ib_cp ib_vcm vprop vcm vdd 0 cp",
        "xgm vprop vcm ib_gm 0 tail vdd 0 gm",
        "xidac " + " ".join(f"d{i}" for i in range(DAC_BITS)) + " ib_dac tail vdd 0 idac",
        "vtail tail_ring tail 0",
        "xvco tail_ring ib_ring " + " ".join(f"b{i}" for i in range(BAND_BITS)) + " ring_en clk vdd 0 vco",
        "* converter bias input",
        "xt2dload ib_t2d ib_t2d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "* ring clock load of the dividers and converter",
        "cclk clk 0 30f",
    ]
    lines += [f"vd{i} d{i} 0 0" for i in range(DAC_BITS)]
    lines += [f"vb{i} b{i} 0 0" for i in range(BAND_BITS)]
    lines += [".control", "set num_threads=1"]
    for index, (band, code) in enumerate(runs):
        for i, bit in enumerate(bits(code, DAC_BITS)):
            lines.append(f"alter vd{i} dc={bit * vdd}")
        for i, bit in enumerate(bits(band, BAND_BITS)):
            lines.append(f"alter vb{i} dc={bit * vdd}")
        lines += [
            "tran 15p 20n 0 15p",
            "let ta = -1",
            "let tb = -1",
            f"meas tran ta when v(clk)={vdd / 2} rise=2",
            f"meas tran tb when v(clk)={vdd / 2} rise=6",
            "let itail = -1",
            "meas tran itail avg i(vtail) from=ta to=tb",
            f'echo "TUNE {index} $&ta $&tb $&itail"',
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_tuning(corner, folder, runs):
    text = run_ngspice(folder, "tune.sp", tuning_deck(corner, runs), cpu_limit=TUNE_CPU)
    freqs, currents = {}, {}
    for match in re.finditer(r"^TUNE (\d+) (\S+) (\S+) (\S+)$", text, re.M):
        index, start, stop, current = int(match[1]), float(match[2]), float(match[3]), float(match[4])
        if start <= 0 or stop <= start or current <= 0:
            fail(f"tuning run {runs[index]} gave no clock (ta={start}, tb={stop}, itail={current})")
        freqs[index] = 4 / (stop - start)
        currents[index] = current
    if len(freqs) != len(runs):
        fail(f"tuning deck printed {len(freqs)} of {len(runs)} frequencies")
    return [freqs[i] for i in range(len(runs))], [currents[i] for i in range(len(runs))]


def coarse_trim(corner, folder, n):
    """Band and preset estimate from the tail chain alone, as the band search counts them."""
    target = n * FREF
    mids = {}

    def mid_code(band):
        if band not in mids:
            mids[band] = measure_tuning(corner, folder, [(band, 1024)])[0][0]
            log(f"band {band:2d} at mid-code: {mids[band] / 1e6:8.1f} MHz")
        return mids[band]

    # search for the two bands around the target, a higher band being slower
    low, high = 0, 2 ** BAND_BITS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if mid_code(middle) >= target:
            low = middle
        else:
            high = middle
    if not mid_code(high) <= target <= mid_code(low):
        fail(f"{target / 1e6:.0f} MHz lies outside the bands at mid-code")
    band = min((low, high), key=lambda band: abs(mids[band] - target))

    (f_low, f_high), _ = measure_tuning(corner, folder, [(band, 896), (band, 1152)])
    kdac = (f_high - f_low) / 256
    if kdac <= 0:
        fail(f"ring does not speed up with the DAC code in band {band}")
    preset = int(round(1024 + (target - mids[band]) / kdac))
    if not GUARD[0] <= preset <= GUARD[1]:
        fail(f"preset code {preset} of band {band} lies outside the guard window {GUARD}")
    log(f"band {band}, preset estimate {preset} from the tail chain "
        f"(Kdac {kdac / 1e3:.1f} kHz per step)")
    return band, preset

# Whole-PLL decks

def kit_cells(folder):
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not source.is_file():
        fail(f"kit cell library {source} is missing")
    text = source.read_text()
    parts = []
    for cell in KIT_CELLS:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
        if not match:
            fail(f"{cell} not found in {source}")
        parts.append(match.group(0))
    path = folder / "kit_cells.spice"
    path.write_text("* Copied at run time from the kit's sky130_fd_sc_hd netlist\n" + "\n".join(parts) + "\n")
    return path


PLL_PORTS = (["ref_buf"] + [f"dac{i}" for i in range(11)] + [f"band{i}" for i in range(5)]
             + [f"icp{i}" for i in range(6)] + [f"ratio{i}" for i in range(5)] + [f"n{i}" for i in range(5)]
             + ["sync", "cal", "t2d_clr", "pfd_clr", "hold_up", "hold_dn", "gm_fast", "ring_en", "bias_en",
                "sel0", "sel1", "oe"]
             + [f"cnt{i}" for i in range(10)] + ["sign", "ovr", "fb", "vprop", "vcm", "clk_out", "vdd", "0"])

# vectors that the lock run measures or plots, and nothing else; the ring's clock
# sets the cycles over which the tail current is averaged
SAVED = (["v(ref_buf)", "v(fb)", "v(clk_out)", "i(vsupply)", "v(vprop)", "v(vcm)", "v(xpll.up)",
          "v(xpll.dn)", "i(v.xpll.vtail)", "v(xpll.clk)", "v(sign)", "v(ovr)"] + [f"v(cnt{i})" for i in range(10)]
         + [f"v(dac{i})" for i in range(DAC_BITS)])


def deck_top(corner, kit, title, cells=None):
    # Keep the stand-in decks on the default solver, because KLU stalled them at
    # N = 12 and 16 with a time step too small in the converter.
    options = ".option method=trap klu" if cells is None else ".option method=trap"
    cells = cells or [f".include {corner.netlist}"]
    return [
        f"* OPHID {title} at {corner.name}",
        f".include {corner.header}",
        *cells,
        f".include {ROOT / 'spice' / 'ophid.spice'}",
        f".include {kit}",
        "* KLU saves about a quarter of the run time. Device bypass would save as much,",
        "* but it lets the operating point settle on a false solution here.",
        options,
        "* 1 TOhm from every node to ground gives the converter's dynamic nodes a DC path,",
        "* without which the operating point fell back on a transient one at ff_cold.",
        ".option rshunt=1e12",
        "",
        "* supplies: the PLL alone on vsupply",
        "vsupply vdd 0 {vdd}",
        "vdigital vdd_logic 0 {vdd}",
        "",
    ]


def pll_lines():
    return [
        "* the PLL, output into 50 fF",
        "xpll " + " ".join(PLL_PORTS) + " ophid",
        "cload clk_out 0 50f",
    ]


def reference_pwl(vdd, edges, tstop):
    """Reference source with rising edges at the given times, 50% duty, 50 ps edges."""
    points = [(0.0, 0.0)]
    edge = 50e-12
    for t in edges:
        points += [(t, 0.0), (t + edge, vdd), (t + TREF / 2, vdd), (t + TREF / 2 + edge, 0.0)]
    points.append((max(tstop, points[-1][0] + 1e-9), 0.0))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def level_pwl(vdd, changes, tstop):
    """Logic level source that steps at the given (time, bit) changes with 50 ps edges."""
    level = changes[0][1]
    points = [(0.0, level * vdd)]
    for t, bit in changes[1:]:
        if bit != level:
            points += [(t, level * vdd), (t + 50e-12, bit * vdd)]
            level = bit
    points.append((tstop, level * vdd))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


# Open-loop trim in the whole PLL

def trim_segments(preset):
    """Trim sequence: (name, code, hold_up, hold_dn, start, count from, end), times in s.

    Each gain is counted in the order A, B, B, A, as the calibration counts it, with
    A at the preset - 128 for Kdac and with up held for Kprop. The
    tail settles within about 10 ns of a DAC step, and vprop within about 40 ns of a
    hold, with some ringing, so each count starts late. The idle counts between the
    holds halve the swing of vprop at each change, because a swing from up straight
    to dn stopped the transient at ss_hot with a time step too small in the
    transconductor.
    """
    step = 128
    plan = [
        ("preset", preset, 0, 0, 6e-9, PRESET_SPAN),
        ("minus", preset - step, 0, 0, DAC_WAIT, DAC_SPAN),
        ("plus", preset + step, 0, 0, DAC_WAIT, DAC_SPAN),
        ("plus2", preset + step, 0, 0, 0.0, DAC_SPAN),
        ("minus2", preset - step, 0, 0, DAC_WAIT, DAC_SPAN),
        ("up", preset, 1, 0, HOLD_WAIT, HOLD_SPAN),
        ("idle", preset, 0, 0, 2e-9, 8e-9),
        ("dn", preset, 0, 1, HOLD_WAIT, HOLD_SPAN),
        ("dn2", preset, 0, 1, 0.0, HOLD_SPAN),
        ("idle2", preset, 0, 0, 2e-9, 8e-9),
        ("up2", preset, 1, 0, HOLD_WAIT, HOLD_SPAN),
    ]
    segments, start = [], 0.0
    for name, code, up, dn, wait, span in plan:
        segments.append((name, code, up, dn, start, start + wait, start + wait + span))
        start += wait + span
    return segments


def ab_difference(first_a, first_b, second_b, second_a):
    """Sum of the A counts less the sum of the B counts, taken in the order A, B, B, A,
    or None where the calibration counts again.

    It counts again when the two A counts differ by more than one count, the counter's
    own quantization, and by more than 1/8 of the difference of one pair.
    """
    difference = (first_a + second_a) - (first_b + second_b)
    spread = abs(first_a - second_a)
    if spread > 1 and 16 * spread > abs(difference):
        return None
    return difference


def counted_difference(freqs, a, b, cycles, what):
    """Mean A less mean B frequency, checked as the calibration checks its counts over so many cycles."""
    counts = {name: freqs[name] * cycles * TREF for name in (a, b, f"{b}2", f"{a}2")}
    difference = ab_difference(counts[a], counts[b], counts[f"{b}2"], counts[f"{a}2"])
    if difference is None:
        # the deck holds no supply step, so a recount would give the same counts
        fail(f"{what}: the two {a} counts ({counts[a]:.1f} and {counts[f'{a}2']:.1f} in {cycles} cycles) "
             f"differ by more than one and more than 1/8 of the difference from {b}, so the calibration "
             "would count again")
    return difference / (2 * cycles * TREF)


def trim_deck(corner, kit, band, preset, n, icp_trim, fguess):
    """Whole PLL with the loop held open, counted at the codes the calibration uses."""
    vdd = corner.vdd
    segments = trim_segments(preset)
    tstop = segments[-1][-1]
    edges = [10e-9 + k * TREF for k in range(int(tstop / TREF) + 1)]

    static = {"sync": 1, "cal": 0, "t2d_clr": 1, "pfd_clr": 1, "gm_fast": 0, "bias_en": 1,
              "sel0": 0, "sel1": 0, "oe": 1}
    for prefix, value, count in (("band", band, 5), ("icp", icp_trim, 6), ("ratio", 16, 5), ("n", n, 5)):
        for i, bit in enumerate(bits(value, count)):
            static[f"{prefix}{i}"] = bit

    lines = deck_top(corner, kit, "open-loop trim")
    lines += [
        "* reference through a kit buffer, running as on chip while the loop is open",
        f"vref ref_src 0 pwl({reference_pwl(vdd, edges, tstop)})",
        "xrefbuf ref_src 0 0 vdd_logic vdd_logic ref_buf sky130_fd_sc_hd__buf_4",
        "",
        "* codes that move during the trim, through kit buffers",
    ]
    moving = {f"dac{i}": [(seg[4], (seg[1] >> i) & 1) for seg in segments] for i in range(DAC_BITS)}
    moving["hold_up"] = [(seg[4], seg[2]) for seg in segments]
    moving["hold_dn"] = [(seg[4], seg[3]) for seg in segments]
    moving["ring_en"] = [(0.0, 0), (1e-9, 1)]
    for name, changes in moving.items():
        lines.append(f"vs_{name} s_{name} 0 pwl({level_pwl(vdd, changes, tstop)})")
        lines.append(f"xb_{name} s_{name} 0 0 vdd_logic vdd_logic {name} sky130_fd_sc_hd__buf_1")
    lines += ["", "* static codes"]
    lines += [f"v_{name} {name} 0 {bit * vdd}" for name, bit in static.items()]
    lines += [""] + pll_lines() + ["", ".control", "set num_threads=1",
                                    "set wr_singlescale", "set wr_vecnames",
                                    "save v(xpll.clk) v(vprop) v(vcm) i(v.xpll.vtail)",
                                    f"tran 15p {tstop:.4e} 0 15p",
                                    "wrdata trim.dat v(xpll.clk) v(vprop) v(vcm) i(v.xpll.vtail)",
                                    "let offset = v(vprop) - v(vcm)"]
    for name, _, _, _, _, begin, end in segments:
        lines += [
            f"let t1_{name} = -1",
            f"let t2_{name} = -1",
            f"let cnt_{name} = -1",
            f"meas tran t1_{name} when v(xpll.clk)={vdd / 2} rise=1 td={begin:.4e}",
            f"meas tran t2_{name} when v(xpll.clk)={vdd / 2} rise={periods(begin, end, fguess) + 1} td={begin:.4e}",
            f"let dv_{name} = -99",
            f"meas tran dv_{name} avg offset from={begin:.4e} to={end:.4e}",
            f'echo "TRIM {name} $&t1_{name} $&t2_{name} $&dv_{name}"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def periods(begin, end, fguess):
    """Ring periods that surely fit in a count window after its first rise, the ring being up to 15% slow."""
    return int((end - begin) * fguess / 1.15) - 1


def measure_trim(corner, folder, kit, band, preset, n, icp_trim):
    fguess = n * FREF
    text = run_ngspice(folder, "trim.sp", trim_deck(corner, kit, band, preset, n, icp_trim, fguess), cpu_limit=TRIM_CPU)
    segments = trim_segments(preset)
    freqs, offsets = {}, {}
    for match in re.finditer(r"^TRIM (\w+) (\S+) (\S+) (\S+)$", text, re.M):
        name, t1, t2, dv = match[1], float(match[2]), float(match[3]), float(match[4])
        begin, end = next(seg[5:7] for seg in segments if seg[0] == name)
        if not 0 < t1 < t2 <= end or dv == -99:
            fail(f"trim segment {name} gave no count (t1={t1}, t2={t2}, end={end}, dv={dv})")
        freqs[name] = periods(begin, end, fguess) / (t2 - t1)
        offsets[name] = dv
    if len(freqs) != len(segments):
        fail(f"trim deck printed {len(freqs)} of {len(segments)} segments")
    for name, _, _, _, _, _, _ in segments:
        log(f"trim {name:6s}: {freqs[name] / 1e6:9.3f} MHz, vprop - vcm {offsets[name] * 1e3:+7.1f} mV")
    return freqs, offsets


def gain_trim(corner, folder, kit, band, preset, n):
    """Preset and loop gains counted in the whole PLL with the loop open."""
    target = n * FREF
    stepped = None
    for attempt in range(4):
        freqs, offsets = measure_trim(corner, folder, kit, band, preset, n, ICP_TRIM)
        counted = preset
        kdac = -counted_difference(freqs, "minus", "plus", KDAC_COUNT_CYCLES, "Kdac") / 256
        if kdac <= 0:
            fail(f"ring does not speed up with the DAC code at {preset} in band {band}")
        moved = int(round(preset + (target - freqs["preset"]) / kdac))
        log(f"band {band}: preset {preset} runs {freqs['preset'] / 1e6:.3f} MHz, "
            f"Kdac {kdac / 1e3:.2f} kHz per step, moved to {moved}")

        # Step band as the calibration does when the preset leaves the guard window,
        # a higher band being slower, and never back to a band already left.
        if not GUARD[0] <= moved <= GUARD[1]:
            step = -1 if moved > GUARD[1] else 1
            if stepped == -step or not 0 <= band + step < 2 ** BAND_BITS:
                fail(f"preset code {moved} of band {band} lies outside the guard window {GUARD}, "
                     "and no band fits")
            stepped = step
            band += step
            preset = 1024
            continue

        # A further count is needed only where the preset moved by more than 64 codes,
        # because Kdac was measured around the counted one.
        if abs(moved - preset) <= 64:
            preset = moved
            break
        preset = moved
    else:
        log(f"four counts taken: the preset {preset} is set from the count at {counted}")

    # proportional gain per amp of pump current, with up and dn held on in turn
    kprop = counted_difference(freqs, "up", "dn", KPROP_COUNT_CYCLES, "Kprop") / (2 * ICP_TRIM * ICP_LSB)
    if kprop <= 0:
        fail(f"holding up does not speed up the ring (up {freqs['up']:.4e}, dn {freqs['dn']:.4e} Hz)")
    # codes from the counts that the calibration would take of these frequencies
    kdac_count, kprop_count = trim_counts(kdac, kprop)
    log(f"counts as the calibration takes them: Kdac {kdac_count} in {KDAC_COUNT_CYCLES} cycles, "
        f"Kprop {kprop_count} in {KPROP_COUNT_CYCLES}")
    gains = loop_gains(kdac, kprop, n)
    if gains is None:
        fail(f"no icp, Ki and m fit Kdac = {kdac / 1e3:.1f} kHz and Kprop = {kprop / 1e12:.3f} MHz/uA")
    icp, ki, ratio, alpha, beta = gains
    log(f"band {band}, preset code {preset}, Kdac {kdac / 1e3:.2f} kHz per step, "
        f"Kprop {kprop / 1e12:.3f} MHz/uA (vprop +{offsets['up'] * 1e3:.0f}/{offsets['dn'] * 1e3:.0f} mV)")
    log(f"icp code {icp} (alpha {alpha:.3f}), m {ratio}, ki {ki} (beta {beta:.5f}, "
        f"zeta {alpha / (2 * beta ** 0.5):.2f})")
    return {"band": band, "integ": preset, "icp": icp, "ratio": ratio, "ki": ki,
            "freq": freqs["preset"] + kdac * (preset - counted), "kdac": kdac,
            "kprop": kprop, "alpha": alpha, "beta": beta}


# Logic

def word_fraction():
    """Fraction bits of the integral word, read from the RTL."""
    match = re.search(r"localparam\s+int\s+FRACTION\s*=\s*(\d+)\s*;", (ROOT / "rtl" / "ophid_logic.sv").read_text())
    if not match:
        fail("rtl/ophid_logic.sv gives no FRACTION of the integral word")
    return int(match[1])


def build_logic(folder, presets, n, sync_cycles, name="logic"):
    """Logic in preset mode; a preset "word" (with its fraction bits) replaces the whole code "integ"."""
    vvp = folder / f"{name}.vvp"
    parameters = {
        "BAND": presets["band"], "ICP": presets["icp"], "RATIO": presets["ratio"],
        "INTEG": presets["integ"], "N": n, "POST": 0, "KI": presets["ki"],
        "CLOSED": 0, "SYNC_CYCLES": sync_cycles, "PRESET_BIAS": 1,
    }
    command = ["iverilog", "-g2012", "-s", "ophid_cosim", "-o", str(vvp)]
    command += [f"-Pophid_cosim.{key}={value}" for key, value in parameters.items()]
    command += [str(ROOT / "rtl" / "ophid_logic.sv"), str(ROOT / "benches" / "cosim" / "ophid_cosim.sv")]

    # The preset mode takes whole codes only, so a word with a fraction is set on the
    # filter's reset word by a defparam of its own root module.
    word = presets.get("word")
    if word is not None:
        fraction = word_fraction()
        if word >> fraction != presets["integ"]:
            fail(f"preset word {word} does not lie on code {presets['integ']}")
        preset = folder / f"{name}_word.sv"
        preset.write_text("module ophid_preset_word;\n"
                          f"    defparam ophid_cosim.logic_core.filter.RESET_WORD = {11 + fraction}'d{word};\n"
                          "endmodule\n")
        command[4:4] = ["-s", "ophid_preset_word"]
        command.append(str(preset))
    result = subprocess.run(command, capture_output=True, text=True)
    # iverilog only warns when a defparam names no scope
    if result.returncode != 0 or "not found" in result.stderr:
        fail("iverilog failed: " + result.stderr.strip())
    return vvp


# Lock run

def driven(name):
    return f"o_{name}" if name in BUFFERED else name


def reset_values(presets, n):
    """Logic outputs while in reset, with the bias held on."""
    values = {"sync": 1, "cal": 0, "t2d_clr": 1, "pfd_clr": 1, "ring_en": 0, "bias_en": 1,
              "sel0": 0, "sel1": 0, "oe": 0, "hold_up": 0, "hold_dn": 0, "gm_fast": 0}
    for prefix, value, count in (("dac", presets["integ"], 11), ("band", presets["band"], 5),
                                 ("icp", presets["icp"], 6), ("ratio", presets["ratio"], 5),
                                 ("n", n, 5)):
        for i, bit in enumerate(bits(value, count)):
            values[f"{prefix}{i}"] = bit
    return values


def loop_deck(corner, vvp, kit, presets, n, sync_cycles, cycles, step, name="loop", cells=None,
              natural=None):
    """Lock run deck; with cycles 0, the aim run that stops after the first fb edge."""
    vdd = corner.vdd
    fvco = presets["freq"]
    first = 10e-9
    # The divider starts at the edge after sync falls, so the reference edges after it
    # are moved by the step less the divider's own lateness, measured or estimated.
    release = first + sync_cycles * TREF
    if natural is None:
        natural = n / fvco - TREF + RELEASE_DELAY
    shift = step - natural
    edges = [first + k * TREF for k in range(sync_cycles + 1)]
    edges += [release + k * TREF - shift for k in range(1, cycles + 1)]
    tstop = edges[-1] + TREF / 2 if cycles else release + TREF + natural + 3e-9
    tmax = min(1 / (50 * fvco), MAX_STEP)

    reset = reset_values(presets, n)
    low = [name for name in OUTPUTS if not reset[name]]
    high = [name for name in OUTPUTS if reset[name]]

    lines = deck_top(corner, kit, name.replace("_", " "), cells)
    lines += [
        "* reference through a kit buffer",
        f"vref ref_src 0 pwl({reference_pwl(vdd, edges, tstop)})",
        "xrefbuf ref_src 0 0 vdd_logic vdd_logic ref_buf sky130_fd_sc_hd__buf_4",
        "vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})",
        "",
        "* logic under d_cosim, whose vectors are listed from the top bit down",
        "ain [" + " ".join(INPUTS) + "] [" + " ".join(f"l_{name}" for name in INPUTS) + "] ophid_adc",
        "alogic [" + " ".join(f"l_{name}" for name in reversed(INPUTS)) + "] ["
        + " ".join(f"l_{name}" for name in reversed(FLAGS)) + " "
        + " ".join(f"l_{name}" for name in reversed(OUTPUTS)) + "] null ophid_logic",
        "",
        "* The cosimulated logic drives its outputs only from 10 ps on, so the operating",
        "* point would see them all low. An OR with a start signal that rises at 20 ps",
        "* holds the outputs that reset high at 1 from time 0.",
        "vstart start 0 pwl(0 0 20p 0 21p {vdd})",
        "astart [start] [d_start] ophid_adc",
        "astartn d_start d_start_n ophid_inv",
    ]
    lines += [f"aor_{name} [l_{name} d_start_n] r_{name} ophid_or" for name in high]
    lines += [
        "aout [" + " ".join(f"l_{name}" for name in low) + " " + " ".join(f"r_{name}" for name in high)
        + "] [" + " ".join(driven(name) for name in low + high) + "] ophid_dac",
        f".model ophid_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f".model ophid_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)",
        ".model ophid_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        ".model ophid_or d_or(rise_delay=1e-12 fall_delay=1e-12)",
        f'.model ophid_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        "",
        "* logic outputs through kit buffers",
    ]
    lines += [f"xb_{name} o_{name} 0 0 vdd_logic vdd_logic {name} sky130_fd_sc_hd__buf_1" for name in BUFFERED]
    # the ring runs at its preset while the divider is held: count it there
    count_from = first + 5e-9
    count_rises = int((release - count_from - 2e-9) * fvco)
    lines += [""] + pll_lines() + [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + (" ".join(SAVED) if cycles else "v(xpll.clk) v(fb) v(ref_buf)"),
        f"tran {tmax:.3e} {tstop:.6e} 0 {tmax:.3e}",
        "let tp1 = -1",
        "let tp2 = -1",
        "let ton = -1",
        f"meas tran tp1 when v(xpll.clk)={vdd / 2} rise=1 td={count_from:.4e}",
        f"meas tran tp2 when v(xpll.clk)={vdd / 2} rise={count_rises + 1} td={count_from:.4e}",
        f"meas tran ton when v(xpll.clk)={vdd / 2} rise=1",
        f'echo "PRESET {count_rises} $&tp1 $&tp2 $&ton"',
    ]
    if cycles:
        lines.append(f"wrdata {name}.dat " + " ".join(SAVED))
    else:
        lines += [f"wrdata {name}.dat v(xpll.clk) v(fb) v(ref_buf)",
                  "let tfb = -1", "let trel = -1",
                  f"meas tran tfb when v(fb)={vdd / 2} rise=1 td={release:.6e}",
                  f"meas tran trel when v(ref_buf)={vdd / 2} rise={sync_cycles + 1}",
                  'echo "FIRST_FB $&tfb $&trel"']
    lines += [".endc", ".end", ""]
    closing = edges[sync_cycles] + TREF / 2
    return "\n".join(lines), closing, shift


def preset_count(text, n, release):
    """Ring frequency and error at the preset, and the count's window and the ring's first edge."""
    match = re.search(r"^PRESET (\d+) (\S+) (\S+) (\S+)$", text, re.M)
    if not match:
        fail("lock run printed no preset count")
    rises, t1, t2, start = int(match[1]), float(match[2]), float(match[3]), float(match[4])
    if not 0 < start <= t1 < t2 < release:
        fail(f"preset count failed (ring on at {start}, t1={t1}, t2={t2}, divider released at {release})")
    freq = rises / (t2 - t1)
    return freq, freq / (n * FREF) - 1, (t1, t2, start)


# Model comparison

def counted_gains(params, loop_model, presets, n, error):
    """The fitted ring with its Kdac and Kprop set to what the trim counted in the whole PLL.

    The tail chain of the block runs lacks the converter's load on the bias and the
    ring's clock loads, so its gains differ from the whole PLL's by up to tens of percent.
    """
    band, code = presets["band"], presets["integ"]
    target = n * FREF * (1 + error)
    fitted = None
    for _ in range(3):
        ring = loop_model.fitted_to(params, band, code, target)
        kdac = loop_model.kdac(ring, band, code)
        kprop = loop_model.kprop(ring, band, code)
        fitted = fitted or (kdac, kprop)
        per_code = params.tail_per_code * presets["kdac"] / kdac
        params = dataclasses.replace(
            params, tail_per_code=per_code,
            tail_offset=params.tail_offset + (params.tail_per_code - per_code) * code,
            gm_r=params.gm_r * presets["kprop"] / kprop)
    return (params,) + fitted


def aim_run(corner, folder, name, vvp, kit, presets, n, args, cells=None, sync_cycles=None, found=None):
    """Divider's own lateness and the ring's frequency at the preset, from an open run.

    The run is the lock run's own deck with no reference edge after the release, so
    it is the same circuit up to its first fb edge, which falls anywhere within one
    ring period of an estimate. With found, a dict, it also returns the release, the
    ring's first edge, the first fb edge and the run's data there.
    """
    sync_cycles = args.sync_cycles if sync_cycles is None else sync_cycles
    deck, closing, _ = loop_deck(corner, vvp, kit, presets, n, sync_cycles, 0, 0.0,
                                 f"{name}_aim", cells)
    text = run_ngspice(folder, f"{name}_aim.sp", deck, cpu_limit=AIM_CPU)
    release = closing - TREF / 2
    freq, error, (_, _, ring_on) = preset_count(text, n, release)
    match = re.search(r"^FIRST_FB (\S+) (\S+)$", text, re.M)
    first_fb, buffered = (float(match[1]), float(match[2])) if match else (-1.0, -1.0)
    if not release < buffered < release + 1e-9:
        fail(f"{name}: aim run found no buffered reference edge at the release at {release} (got {buffered})")
    if not buffered < first_fb < buffered + TREF + n / freq + 3e-9:
        fail(f"{name}: aim run found no first fb edge after the release at {release} (got {first_fb})")
    # the phase error is taken at the reference buffer's output, one buffer delay late
    natural = first_fb - (buffered + TREF)
    log(f"{name}: aim run: first fb edge {natural * 1e12:+.1f} ps from the buffered reference edge after "
        f"the release (buffer {(buffered - release) * 1e12:.1f} ps), ring at {freq / 1e6:.3f} MHz "
        f"({error * 100:+.3f}%)")
    if found is not None:
        found.update(release=release, ring_on=ring_on, first_fb=first_fb, data=folder / f"{name}_aim.dat")
    return natural, freq, error


def run_lock(corner, folder, name, vvp, kit, presets, n, args, cycles, step, cells=None, natural=None,
             sync_cycles=None):
    """One lock transient; returns its cycles, figures and timing."""
    sync_cycles = args.sync_cycles if sync_cycles is None else sync_cycles
    deck, closing, shift = loop_deck(corner, vvp, kit, presets, n, sync_cycles, cycles, step,
                                     name, cells, natural)
    text = run_ngspice(folder, f"{name}.sp", deck, cpu_limit=CYCLE_CPU * (sync_cycles + cycles))
    freq, error, (t1, t2, start) = preset_count(text, n, closing)
    log(f"{name}: ring at the preset, divider held: {freq / 1e6:.3f} MHz, preset error {error * 100:+.3f}%")
    data = folder / f"{name}.dat"
    try:
        trace = loopmeas.load(data)
        figures = loopmeas.measure_trace(trace, corner.vdd, FREF, args.settle_cycles, start=closing)
        cycles_found = loopmeas.phase_errors(trace, corner.vdd, FREF, closing)
        columns = loopmeas.read_wrdata(data)
    except ValueError as error_text:
        fail(f"{name}: measurement failed: {error_text}")
    for k, value in enumerate(cycles_found.errors):
        log(f"{name}: cycle {k:3d}: phase error {value * 1e12:+9.1f} ps")
    # The transistor ring creeps from its start, so the model is told its age at the
    # first compared edge and at the preset count.
    ages = None
    if cells is None:
        ages = (float(cycles_found.ref_times[0]) - start, 0.5 * (t1 + t2) - start)
    return {"name": name, "data": data, "closing": closing, "shift": shift, "error": error,
            "figures": figures, "cycles": cycles_found, "columns": columns, "ages": ages}


def sampled_bus(columns, prefix, width, times, vdd):
    """Value of a bus of saved node voltages at the given times."""
    time = columns["time"]
    values = np.zeros(len(times), dtype=int)
    for i in range(width):
        key = f"v({prefix}{i})"
        if key not in columns:
            fail(f"the run saved no {key}")
        values += (np.interp(times, time, columns[key]) > vdd / 2).astype(int) << i
    return values


def converter_check(run, presets, vdd):
    """Counts and signs that the converter gave for each cycle, against the error that caused them.

    The result of the cycle at one reference edge is read 1 ns before the next edge.
    """
    columns, cycles = run["columns"], run["cycles"]
    reads = cycles.ref_times[:-1] + TREF - 1e-9
    counts = sampled_bus(columns, "cnt", 10, reads, vdd)
    signs = (np.interp(reads, columns["time"], columns["v(sign)"]) > vdd / 2).astype(int)
    errors = cycles.errors[:len(reads)]
    step = presets["ratio"] / 64 / presets["freq"]
    expected = np.floor(np.abs(errors) / step).astype(int)
    count_misses = int(np.sum(np.abs(counts - expected) > 1))
    # below a few ps the arbiter's decision is a coin toss, so only larger errors count
    clear = np.abs(errors) > 10e-12
    sign_misses = int(np.sum(clear & (signs != (errors > 0))))
    for k, (error, count, sign) in enumerate(zip(errors, counts, signs)):
        log(f"{run['name']}: cycle {k:3d}: error {error * 1e12:+8.1f} ps, count {count} "
            f"(expected {expected[k]}), sign {'up' if sign else 'dn'}")
    return count_misses, sign_misses


def fit_standin(corner, folder, band, n):
    """Stand-in parameters fitted in their own folder at the band."""
    import behavioural_fit
    place = folder / "standin"
    place.mkdir(exist_ok=True)
    try:
        return behavioural_fit.fit(corner, place, band, n, place / f"standin_band{band}.spice")
    except behavioural_fit.FitError as error:
        fail(f"stand-in fit at band {band}: {error}")


def fit_model(corner, folder):
    from model import blocks
    try:
        # The trim's counts replace the fit's Kdac and Kprop here, so the fit's own checks
        # against direct counts (three ring runs on its longest chain) are not run.
        return blocks.fit(corner.name, corner.vdd, corner.header, corner.netlist, folder / "model", log=log,
                          checks=False)
    except blocks.BlockRunError as error:
        fail(f"model block runs: {error}")


@dataclasses.dataclass
class Bench:
    """What every run of the lock check shares once the trim and the model are in."""
    corner: Corner
    kit: Path
    args: argparse.Namespace
    presets: dict
    params: object
    codes: dict
    vvp: Path

    @property
    def folder(self):
        return self.corner.dir

    @property
    def step(self):
        return self.args.step_ns * 1e-9


def parse_arguments():
    parser = argparse.ArgumentParser(description="closed-loop lock run of the whole PLL")
    # make lock passes N and the step through the environment, because signoff sim takes no bench arguments
    parser.add_argument("--n", type=int, default=int(os.environ.get("OPHID_LOCK_N", "24")))
    parser.add_argument("--cycles", type=int, default=20,
                        help="least reference cycles of the settling run after the loop closes")
    parser.add_argument("--step-ns", type=float, default=float(os.environ.get("OPHID_LOCK_STEP_NS", "1.3")),
                        help="phase error to start from, fb late, made up by a reference phase step")
    parser.add_argument("--sync-cycles", type=int, default=2)
    parser.add_argument("--settle-cycles", type=int, default=10)
    parser.add_argument("--trim-only", action="store_true", help="stop after the gain trim")
    parser.add_argument("--full", action="store_true",
                        help="settle on transistors alone instead of the two-run form")
    args = parser.parse_args()
    # the make targets reach the bench through signoff, which passes no arguments
    args.full = args.full or os.environ.get("OPHID_LOCK_FULL") == "1"
    return args


def prepare(corner):
    corner.dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(corner.dir)
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    return kit_cells(corner.dir)


def trim_and_fit(corner, kit, args):
    """Band, trim, model fit and stand-in fit; the trim's presets alone with --trim-only.

    The model's block runs need nothing of the band or the trim, so they start first,
    and the stand-in fit needs only the band. Both run beside the band search and the trim.
    """
    folder = corner.dir
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        model_job = None if args.trim_only else pool.submit(fit_model, corner, folder)
        log("searching the band on the tail chain")
        band, estimate = coarse_trim(corner, folder, args.n)
        standin_job = None if args.full or args.trim_only else pool.submit(fit_standin, corner, folder, band, args.n)
        log("trimming in the whole PLL with the loop open")
        presets = gain_trim(corner, folder, kit, band, estimate, args.n)
        if args.trim_only:
            return presets, None, None
        if standin_job is not None and presets["band"] != band:
            standin_job.result()
            log(f"the trim stepped to band {presets['band']}: fitting the stand-ins again there")
            standin_job = pool.submit(fit_standin, corner, folder, presets["band"], args.n)
        fitted = model_job.result()
        standin = standin_job.result() if standin_job is not None else None
    return presets, fitted, standin


def set_up(corner, kit, args, presets, fitted):
    params, kdac, kprop = counted_gains(fitted, loop_model, presets, args.n, 0.0)
    log(f"model gains set to the trim's counts: Kdac {presets['kdac'] / 1e3:.1f} kHz per step "
        f"(fit {kdac / 1e3:.1f}), Kprop {presets['kprop'] / 1e12:.3f} MHz/uA (fit {kprop / 1e12:.3f})")
    codes = {key: presets[key] for key in ("band", "integ", "icp", "ratio", "ki")}
    log("building the logic")
    vvp = build_logic(corner.dir, presets, args.n, args.sync_cycles)
    return Bench(corner, kit, args, presets, params, codes, vvp)


def model_against(bench, run):
    """The model on the run's own step and preset error, and its largest difference."""
    errors = run["cycles"].errors
    ring_age, count_age = run["ages"] or (None, None)
    predicted = loop_model.step_response(bench.params, bench.codes, bench.args.n, errors[0], run["error"],
                                         max(300, len(errors)), ring_age, count_age)
    count = min(len(predicted), len(errors))
    difference = np.abs(predicted[:count] - errors[:count])
    worst = int(np.argmax(difference))
    share = 100 * difference[worst] / abs(errors[0])
    log(f"model against the {run['name']}: largest difference {difference[worst] * 1e12:.1f} ps "
        f"at cycle {worst} of {count} ({share:.1f}% of the step)")
    path = bench.folder / f"model_{run['name']}.txt"
    np.savetxt(path, predicted[:count])
    return share, predicted, path


def settle_from_step(bench, name, cells, kind):
    args = bench.args
    natural, _, preset_err = aim_run(bench.corner, bench.folder, name, bench.vvp, bench.kit, bench.presets,
                                     args.n, args, cells)
    settle = loop_model.settle_cycles(
        loop_model.step_response(bench.params, bench.codes, args.n, bench.step, preset_err, 300),
        SETTLE_TOLERANCE)
    cycles = min(max(args.cycles, settle + args.settle_cycles + 5), MAX_CYCLES)
    log(f"the model settles a {args.step_ns:.2f} ns step within {SETTLE_TOLERANCE * 1e12:.0f} ps "
        f"in {settle} cycles, so the {name} takes {cycles} ({kind})")
    return run_lock(bench.corner, bench.folder, name, bench.vvp, bench.kit, bench.presets, args.n, args,
                    cycles, bench.step, cells, natural)


def step_on_transistors(bench):
    args = bench.args
    natural, _, _ = aim_run(bench.corner, bench.folder, "step_run", bench.vvp, bench.kit, bench.presets,
                            args.n, args)
    log(f"step_run: the same step on transistors alone, {STEP_CYCLES} reference cycles")
    return run_lock(bench.corner, bench.folder, "step_run", bench.vvp, bench.kit, bench.presets, args.n, args,
                    STEP_CYCLES, bench.step, natural=natural)


def locked_word(code, freq, target, kdac, fraction):
    """Word, with its fraction bits, that moves a ring counted at freq on code to target."""
    return int(round((code + (target - freq) / kdac) * 2 ** fraction))


def held_counts(found, hold_cycles, vdd):
    """Ring frequency in each held reference cycle after the first, and over the last
    LOCK_COUNT_CYCLES of them, from the open run's data.

    The first held cycle holds the ring's start, so it is not counted.
    """
    try:
        columns = loopmeas.read_wrdata(found["data"])
        edges = loopmeas.rising_edges(columns["time"], columns["v(ref_buf)"], vdd / 2, loopmeas.REARM_SHARE * vdd)
        edges = edges[edges <= found["release"] + 1e-9]
        if len(edges) != hold_cycles + 1:
            raise ValueError(f"{len(edges)} buffered reference edges up to the release, "
                             f"not the {hold_cycles + 1} of {hold_cycles} held cycles")
        time, clock = columns["time"], columns["v(xpll.clk)"]
        last = loopmeas.ring_counts(time, clock, vdd, edges[[-LOCK_COUNT_CYCLES - 1, -1]])[0]
        return edges[1:], loopmeas.ring_counts(time, clock, vdd, edges[1:]), float(last)
    except (KeyError, ValueError) as error_text:
        fail(f"transistor_run: count of the held cycles: {error_text}")


def transistors_from_lock(bench):
    """The judged cycles on transistors alone, started in lock where the model settles.

    The word is the model's settled code, corrected by the transistor ring's own count
    there over the last held reference cycles of the same deck, and fb is aimed at the
    model's static error.
    """
    args, presets = bench.args, bench.presets
    target = args.n * FREF
    fraction = word_fraction()
    trim_error = presets["freq"] / target - 1
    predicted, dac = loop_model.step_codes(bench.params, bench.codes, args.n, bench.step, trim_error, 300)
    settle = loop_model.settle_cycles(predicted, SETTLE_TOLERANCE)
    static = float(np.mean(predicted[-args.settle_cycles:]))
    code = int(round(float(np.mean(dac[-args.settle_cycles:]))))
    if settle + args.settle_cycles > len(predicted) or not GUARD[0] <= code <= GUARD[1]:
        log(f"transistor_run: the model does not settle inside the guard window (code {code} after "
            f"{settle} cycles), so the run starts from the trim's preset {presets['integ']}")
        code = presets["integ"]
    else:
        log(f"transistor_run: the model settles the step at trim error {trim_error * 100:+.3f}% in {settle} "
            f"cycles, at code {code} with fb {static * 1e12:+.1f} ps late")

    # Count the ring at the whole code over the last held cycles, where the judged cycles
    # start, and set the word from that count by the trim's Kdac. A second count is
    # taken only where the word lies more than LOCK_RECOUNT codes away.
    hold = args.sync_cycles + LOCK_EXTRA_HOLD
    for attempt in range(2):
        counted = dict(presets, integ=code, freq=presets["freq"] + presets["kdac"] * (code - presets["integ"]))
        counted.pop("word", None)
        vvp = build_logic(bench.folder, counted, args.n, hold, "transistor_count_logic")
        found = {}
        natural, _, _ = aim_run(bench.corner, bench.folder, "transistor_count", vvp, bench.kit, counted,
                                args.n, args, sync_cycles=hold, found=found)
        bounds, freqs, freq = held_counts(found, hold, bench.corner.vdd)
        for k, held in enumerate(freqs):
            log(f"transistor_run: held cycle {k + 1}, ring age {(bounds[k] - found['ring_on']) * 1e9:.0f} to "
                f"{(bounds[k + 1] - found['ring_on']) * 1e9:.0f} ns: {held / 1e6:.4f} MHz at code {code} "
                f"({(held / target - 1) * 100:+.4f}%)")
        word = locked_word(code, freq, target, presets["kdac"], fraction)
        moved = word / 2 ** fraction - code
        log(f"transistor_run: code {code} runs {freq / 1e6:.4f} MHz ({(freq / target - 1) * 100:+.4f}%) over the "
            f"last {LOCK_COUNT_CYCLES} of its held cycles, so the word is {word / 2 ** fraction:.4f} ({moved:+.3f} codes)")
        if abs(moved) <= LOCK_RECOUNT or attempt == 1:
            break
        code = int(round(word / 2 ** fraction))
    if not GUARD[0] * 2 ** fraction <= word <= GUARD[1] * 2 ** fraction:
        fail(f"transistor_run: word {word / 2 ** fraction:.3f} lies outside the guard window {GUARD}")

    # The fraction moves the ring by a share of a step from its start, so the first fb
    # edge moves by that share of its time from the ring's start.
    whole = word >> fraction
    shift = (word / 2 ** fraction - code) * presets["kdac"] / freq
    natural -= shift * (found["first_fb"] - found["ring_on"])
    locked = dict(presets, integ=whole, word=word,
                  freq=freq + presets["kdac"] * (word / 2 ** fraction - code))
    vvp = build_logic(bench.folder, locked, args.n, hold, "transistor_logic")
    log(f"transistor_run: started in lock at word {word / 2 ** fraction:.4f} with fb {static * 1e12:+.1f} ps "
        f"late, {hold} held and {args.settle_cycles + 2} closed reference cycles "
        f"(first fb edge moved {-shift * (found['first_fb'] - found['ring_on']) * 1e12:+.2f} ps by the fraction)")
    run = run_lock(bench.corner, bench.folder, "transistor_run", vvp, bench.kit, locked, args.n, args,
                   args.settle_cycles + 2, static, natural=natural, sync_cycles=hold)
    return run, locked


def judged_runs(bench, standin):
    """Settling run, step on transistors and cycles from lock; in --full one run is all three.

    In the two-run form all three start from the trim and the model, so they run side by side.
    """
    if bench.args.full:
        settling = settle_from_step(bench, "lock_full", None, "transistors")
        return settling, settling, settling, bench.presets, "transistors"
    import behavioural_fit
    kind = "behavioural ring and dividers, other blocks transistors"
    cells = behavioural_fit.standin_includes(bench.corner, bench.folder, standin)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        settle_job = pool.submit(settle_from_step, bench, "settling_run", cells, kind)
        step_job = pool.submit(step_on_transistors, bench)
        locked_job = pool.submit(transistors_from_lock, bench)
        settling, stepped = settle_job.result(), step_job.result()
        final, locked = locked_job.result()
    return settling, stepped, final, locked, kind


def judged_lock(bench, settling, final, predicted):
    """Lock over the settling run after the model's settling time, and over the cycles from lock."""
    errors = settling["cycles"].errors
    settle = loop_model.settle_cycles(predicted, SETTLE_TOLERANCE)
    log(f"the model settles the {settling['name']}'s step in {settle} cycles")
    settled = loopmeas.proven_lock(errors, bench.args.settle_cycles, settle)
    if settle + bench.args.settle_cycles > len(errors):
        log(f"the {settling['name']} ends before the model's settling time plus the judged window "
            f"({settle} + {bench.args.settle_cycles} cycles), so its lock figure is the whole run's deviation")
    if final is settling:
        return settled, settled, settle
    final_errors = final["cycles"].errors
    return max(settled, loopmeas.lock_deviation(final_errors, len(final_errors) - 1)), settled, settle


def from_lock_wander(bench, final):
    """Peak-to-peak error over the judged cycles of the run from lock, every cycle after its
    first, or in --full over the settled window."""
    errors = final["cycles"].errors
    skip = len(errors) - bench.args.settle_cycles if bench.args.full else 1
    try:
        spread = loopmeas.wander(errors, skip)
    except ValueError as error_text:
        fail(f"{final['name']}: wander: {error_text}")
    log(f"{final['name']}: error {errors[skip] * 1e12:+.1f} ps at its first judged cycle and "
        f"{errors[-1] * 1e12:+.1f} ps at its last, wander {spread * 1e12:.1f} ps peak to peak")
    return spread


def tail_ripple(bench, final):
    """Tail ripple over the cycles from lock.

    The tail current is first averaged over each ring cycle, because it also carries
    the ring's own switching current.
    """
    ref_times = final["cycles"].ref_times
    if bench.args.full:
        ref_times = ref_times[-bench.args.settle_cycles - 1:]
    try:
        tail_ring = loopmeas.tail_ring_columns(final["columns"], ref_times, bench.corner.vdd)
    except ValueError as error_text:
        fail(f"{final['name']}: tail ripple: {error_text}")
    log(f"{final['name']}: largest tail oscillation from 10 ns after a reference edge to the next, "
        f"{tail_ring * 1e9:.1f} nA over {len(ref_times) - 1} cycles")
    return tail_ring


def plot_runs(bench, plots):
    # Name the netlist as signoff wrote it: a drawn block's extraction carries Magic's title line.
    drawn = "extracted by Magic" in bench.corner.netlist.read_text(errors="replace")
    source = "extracted ring" if drawn else "schematic"
    for run, picture, curve, extra in plots:
        label = f"loop bench, {bench.corner.name}, {run['name']}, {source}"
        plot = subprocess.run(
            [sys.executable, str(ROOT / "benches" / "plot_lock.py"), str(run["data"]),
             str(bench.folder / picture), "--vdd", str(bench.corner.vdd), "--start", str(run["closing"]),
             "--label", label, "--run", curve] + extra,
            capture_output=True, text=True)
        if plot.returncode != 0:
            fail(f"lock plot {picture} failed: " + plot.stderr.strip())


def print_figures(stepped, settling, final, judged):
    figures = final["figures"]
    print(f"step_ps = {stepped['figures'].step_ps:.6g}")
    print(f"lock_ps = {judged['lock'] * 1e12:.6g}")
    print(f"settle_lock_ps = {judged['settled_lock'] * 1e12:.6g}")
    print(f"static_ps = {figures.static_ps:.6g}")
    print(f"from_lock_static_ps = {final['cycles'].errors[-1] * 1e12:.6g}")
    print(f"from_lock_wander_ps = {judged['wander'] * 1e12:.6g}")
    print(f"spur_dbc = {figures.spur_dbc:.6g}")
    print(f"power_mw = {figures.power_mw:.6g}")
    print(f"preset_error_pct = {settling['error'] * 100:.4g}")
    print(f"model_error_pct = {judged['model_error']:.4g}")
    print(f"standin_error_pct = {judged['standin_error']:.4g}")
    print(f"settle_cycles = {judged['settle']}")
    print(f"count_misses = {judged['count_misses']}")
    print(f"sign_misses = {judged['sign_misses']}")
    print(f"tail_ring_na = {judged['tail_ring'] * 1e9:.6g}")


def bound_ngspice_runs():
    """Hold the bench's ngspice runs, its block runs included, to OPHID_LOCK_JOBS at once."""
    jobs = os.environ.get("OPHID_LOCK_JOBS")
    if not jobs:
        return
    if not jobs.isdigit() or int(jobs) < 1:
        fail(f"OPHID_LOCK_JOBS={jobs} is not a positive count")
    slots = threading.BoundedSemaphore(int(jobs))
    unbounded = spice.run

    def run(*args, **kwargs):
        with slots:
            return unbounded(*args, **kwargs)

    spice.run = run
    log(f"at most {jobs} ngspice runs at once")


def main():
    args = parse_arguments()
    bound_ngspice_runs()
    corner = Corner()
    kit = prepare(corner)
    wall = time.time()
    log(f"corner {corner.name}, vdd {corner.vdd} V, N = {args.n}")

    # trim, model and stand-ins
    presets, fitted, standin = trim_and_fit(corner, kit, args)
    if args.trim_only:
        return
    bench = set_up(corner, kit, args, presets, fitted)

    # judged runs, and the model against the step on transistors and the settling run
    settling, stepped, final, locked, kind = judged_runs(bench, standin)
    model_error, _, model_file = model_against(bench, stepped)
    standin_error, predicted, settling_model = model_against(bench, settling)
    lock, settled_lock, settle = judged_lock(bench, settling, final, predicted)

    # converter and tail over the cycles from lock
    count_misses, sign_misses = converter_check(final, locked, corner.vdd)
    tail_ring = tail_ripple(bench, final)
    spread = from_lock_wander(bench, final)

    # plot each run, the settling run beside the model
    plots = [(settling, "lock.png", kind, ["--model", str(settling_model)])]
    if stepped is not settling:
        plots.append((stepped, "lock_step.png", "transistors", ["--model", str(model_file)]))
    if final is not settling:
        plots.append((final, "lock_transistors.png", "transistors", []))
    plot_runs(bench, plots)

    print_figures(stepped, settling, final, {
        "lock": lock, "settled_lock": settled_lock, "settle": settle, "model_error": model_error,
        "standin_error": standin_error, "count_misses": count_misses, "sign_misses": sign_misses,
        "tail_ring": tail_ring, "wander": spread})
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = "transistors" if args.full else "transistors, started at the model's settled code and error"
    log(f"figures: step and model agreement from the {stepped['name']} (transistors); settling lock "
        f"and the model against it from the {settling['name']} ({kind}); lock from both runs; static "
        f"error, spur, power and the converter's counts and signs from the {final['name']} ({start})")
    log(f"wall time {time.time() - wall:.0f} s, CPU time {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    main()
