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

from model import blocks, jitter, loop, noise  # noqa: E402
from model.constants import FREF, TREF  # noqa: E402

N_VALUES = (12, 13, 18, 23, 24)
# presets placed just inside the guard window, by speeding up or slowing the fitted ring
EDGE_CODES = (280, 1770)

# In-lock noise of the jitter-transfer runs, from the jitter budget
# The reference is the crystal's -160 dBc/Hz floor at 50 MHz as white jitter. Its skirt of
# -150 dBc/Hz at 10 kHz adds under 0.1% from 10 kHz to 25 MHz and is left out.
REF_JITTER = 0.225e-12
# White FM of the ring that leaves 6 ps rms from 10 kHz to 25 MHz behind the designed loop
# (alpha 0.20, zeta 1.2), -91.9 dBc/Hz at 1 MHz from 1 GHz
RING_NOISE = 6.5e-16
SEED = 20
# Small phase tones on the reference, read from the cross-spectrum at their own bins.
# Without them the ring's noise at fb lies 37 dB above the reference's near the loop
# corner, and a plain cross-spectrum would need about a hundred times the record.
TONES_HZ = (0.2e6, 0.35e6, 0.5e6, 0.7e6, 0.9e6, 1.2e6, 1.5e6, 1.9e6, 2.3e6, 2.7e6, 3.2e6, 3.8e6, 4.6e6)
# 1 ps each, over a record of 2^18 cycles after 400 of warm-up, as the jitter estimate's
RECORD = jitter.RECORD
WARMUP = jitter.WARMUP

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


# RTL cold start and wake around the plant, settled within 100 ps as for relock_us
SEQUENCE_CASES = ROOT / "tests" / "logic_tb"
RTL_TOLERANCE_PS = 100
# Run lengths in reference cycles. A cold start that never locks reads as its whole
# run (80 us), and a wake that never settles as its whole run (8 us), so both rows fail.
RTL_LOCK_CYCLES = 4000
RTL_WAKE_CYCLES = 400


def sequence_times(text, values, lock_cycles=RTL_LOCK_CYCLES, wake_cycles=RTL_WAKE_CYCLES):
    """Records by N, cold lock times (us) by N, every relock time (us) and the N without lock or relock.

    An N that never locks, or has no record, reads the cold start's whole run and the
    wake's whole run. A wake that does not settle or ends unlocked reads the wake's run.
    """
    import json

    records = {}
    for number, line in enumerate(text.splitlines(), 1):
        try:
            record = json.loads(line)
            records[int(record["n"])] = record
            lock = record["lock_cycles"]
            wakes = [(w["settle_cycles"], bool(w["locked"])) for w in record["wakes"]]
        except (ValueError, KeyError, TypeError) as error:
            raise ValueError(f"garbled RTL sequence record on line {number}: {error}") from error
        if lock is not None and (not isinstance(lock, int) or lock <= 0 or not wakes):
            raise ValueError(f"RTL sequence record on line {number} has lock {lock!r} and {len(wakes)} wakes")
    cold_run = lock_cycles * TREF * 1e6
    wake_run = wake_cycles * TREF * 1e6
    locks, relocks, missing = {}, [], set()
    for n in values:
        record = records.get(n)
        if record is None or record["lock_cycles"] is None:
            missing.add(n)
            locks[n] = cold_run
            relocks.append(wake_run)
            continue
        locks[n] = record["lock_cycles"] * TREF * 1e6
        for settle, locked in ((w["settle_cycles"], w["locked"]) for w in record["wakes"]):
            if settle is None or not locked:
                missing.add(n)
                relocks.append(wake_run)
            else:
                relocks.append(settle * TREF * 1e6)
    return records, locks, relocks, sorted(missing)


def rtl_sequence(params, folder, figures):
    """cold_lock_us and relock_us of ophid_logic's own sequence around model.plant with these fits.

    relock_us replaces the Python wake's figure, which stays in the log as a cross-check.
    Both figures are always set. Returns False when the RTL run itself failed, which
    the bench reports by its exit status after printing every figure.
    """
    import pickle
    import subprocess

    # Set both figures to the whole runs first, so that no failure below leaves them out
    python_relock = figures.pop("relock_us", math.nan)
    figures["cold_lock_us"] = RTL_LOCK_CYCLES * TREF * 1e6
    figures["relock_us"] = RTL_WAKE_CYCLES * TREF * 1e6
    try:
        from cocotb_tools import runner as runner_module
    except ImportError as error:
        print(f"model: error: cocotb 2.x is needed for the RTL sequence: {error}", file=sys.stderr, flush=True)
        return False
    build = folder / "sequence"
    build.mkdir(parents=True, exist_ok=True)
    (build / "params.pkl").write_bytes(pickle.dumps(params))
    results = build / "results.jsonl"
    results.unlink(missing_ok=True)
    for path in (str(ROOT), str(SEQUENCE_CASES)):
        if path not in sys.path:
            sys.path.insert(0, path)

    # build and run the cocotb case, its log kept beside the results
    log(f"RTL sequence from reset at N {', '.join(map(str, N_VALUES))}, then four wakes after 1% ring shifts "
        f"in standby, two each way, log in {build / 'sequence.log'}")
    start = time.time()
    runner = runner_module.get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "ophid_logic.sv"], hdl_toplevel="ophid_logic", build_args=["-g2012"],
                 timescale=("1ns", "1ps"), build_dir=build, always=True, log_file=build / "build.log")
    try:
        runner.test(test_module="sequence_cases", hdl_toplevel="ophid_logic", build_dir=build, test_dir=build,
                    seed=1, log_file=build / "sequence.log",
                    extra_env={"MODEL_PARAMS": str(build / "params.pkl"), "MODEL_RESULTS": str(results),
                               "MODEL_N": ",".join(map(str, N_VALUES)), "MODEL_TOLERANCE_PS": str(RTL_TOLERANCE_PS),
                               "MODEL_LOCK_CYCLES": str(RTL_LOCK_CYCLES),
                               "MODEL_WAKE_CYCLES": str(RTL_WAKE_CYCLES)})
    except SystemExit:
        # cocotb exits non-zero on a failed case, and the records tell what ran
        pass
    except (subprocess.CalledProcessError, OSError) as error:
        print(f"model: error: the RTL sequence did not run: {error}", file=sys.stderr, flush=True)
        return False
    if not results.exists():
        print(f"model: error: the RTL sequence wrote no results, see {build / 'sequence.log'}",
              file=sys.stderr, flush=True)
        return False

    # read one record per N
    try:
        records, locks, relocks, missing = sequence_times(results.read_text(), N_VALUES)
    except ValueError as error:
        print(f"model: error: {error} in {results}", file=sys.stderr, flush=True)
        return False
    for n in N_VALUES:
        record = records.get(n)
        if record is None or record["lock_cycles"] is None:
            if record is None:
                log(f"RTL sequence at N {n}: no record")
                continue
            cause = "ended in cal_fail" if record.get("cal_fail") else f"no lock within {RTL_LOCK_CYCLES} cycles"
            log(f"RTL sequence at N {n}: {cause} (state {record['state']}, band {record['band']}, "
                f"icp {record['icp']}, word {record['word']:.2f}), so cold_lock_us reads the whole run "
                f"of {RTL_LOCK_CYCLES * TREF * 1e6:.0f} us")
            continue
        log(f"RTL sequence at N {n}: locked after {locks[n]:.2f} us, band {record['band']}, icp {record['icp']}, "
            f"m {record['ratio']}, ki {record['ki']}, word {record['word']:.2f}")
        for wake in record["wakes"]:
            if wake["settle_cycles"] is None or not wake["locked"]:
                log(f"RTL wake at N {n}, {wake['shift'] * 100:+.0f}%: not settled or not locked after the run")
            else:
                log(f"RTL wake at N {n}, {wake['shift'] * 100:+.0f}%: first error {wake['first_error'] * 1e12:.0f} ps, "
                    f"within {RTL_TOLERANCE_PS} ps after {wake['settle_cycles'] * TREF * 1e6:.2f} us")
    log(f"RTL sequence took {time.time() - start:.0f} s")

    figures["cold_lock_us"] = max(locks.values())
    figures["relock_us"] = max(relocks)
    if missing:
        print(f"model: error: the RTL sequence did not lock or relock at N {missing}, so cold_lock_us and "
              "relock_us read the whole runs there", file=sys.stderr, flush=True)
    log(f"relock_us is the RTL's worst wake, {max(relocks):.2f} us, and the Python wake gave {python_relock:.2f} us")
    absent = [n for n in N_VALUES if n not in records]
    if absent:
        print(f"model: error: the RTL sequence left no record at N {absent}", file=sys.stderr, flush=True)
    return not absent


def probed_transfer(ring, codes, n, seed):
    """Jitter transfer at the tone bins of a noisy locked run, from the cross-spectrum."""
    rng = np.random.default_rng(seed)
    bins = np.array([round(f * RECORD * TREF) for f in TONES_HZ])
    filter_ = loop.logic.Filter(codes["integ"], codes["ki"])
    model = jitter.ProbedLoop(loop.fitted_to(ring, codes["band"], codes["integ"], n * FREF), codes, n, filter_,
                       rng=rng, ref_jitter=REF_JITTER, ring_noise=RING_NOISE)
    model.add_reference_tones(bins, rng.uniform(0, 2 * np.pi, bins.size))
    errors = model.run(WARMUP + RECORD, 0.0)
    reference = np.asarray(model.ref_offsets[:WARMUP + RECORD])[WARMUP:]
    output = reference + errors[WARMUP:]
    spectrum_in, spectrum_out = np.fft.rfft(reference), np.fft.rfft(output)
    transfer = spectrum_out[bins] * np.conj(spectrum_in[bins]) / np.abs(spectrum_in[bins]) ** 2
    return reference, output, bins / (RECORD * TREF), transfer


def random_jitter(params, corner, vdd, header, netlist, folder):
    """Integrated jitter estimate at every N, with the sources of each. Returns the estimates
    and the output spectra, both by N."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    start = sum(u.ru_utime + u.ru_stime for u in usage)
    folder.mkdir(parents=True, exist_ok=True)
    blocks.write_spiceinit(folder)
    blocks.kit_cells(folder)
    groups = noise.ring_groups(Path(netlist).read_text())
    codes = {n: loop.trim(params, n) for n in N_VALUES}
    rings = {n: loop.fitted_to(params, codes[n]["band"], codes[n]["integ"], n * FREF) for n in N_VALUES}
    band, preset, pump = codes[24]["band"], codes[24]["integ"], codes[24]["icp"]

    # impulse sensitivity of n1 from the kicked runs at the N = 24 preset
    log(f"jitter: {noise.KICKS} kicks of +-{noise.KICK_CHARGE * 1e15:.0f} fC into n1 at band {band}, preset {preset}")
    chain = noise.NoiseChain(corner, vdd, header, netlist, folder, log)
    timed = noise.ring_period(chain, band, preset, 1 / (24 * FREF), log)
    plus, minus = noise.sensitivity_runs(chain, band, preset, pump, timed, blocks.WORKERS, log)
    kicks = noise.kick_times(timed)
    rises_plus, rises_minus = (noise.rises(run[0], run[1], vdd / 2) for run in (plus, minus))
    count = min(rises_plus.size, rises_minus.size)
    quiet = rises_minus[rises_minus < kicks[0]]
    if quiet.size < 4:
        raise blocks.BlockRunError(f"the kicked ring gave {quiet.size} rises before its first kick")
    period = float(np.mean(np.diff(quiet[-3:])))
    isf = jitter.isf_samples(kicks, rises_plus[:count], rises_minus[:count], period, noise.KICK_CHARGE)
    if jitter.largest_gap(isf[0]) > noise.KICK_GAP:
        raise jitter.JitterError(f"the kicks leave {jitter.largest_gap(isf[0]):.2f} of the cycle unsampled, "
                                 f"with the ring at {period * 1e12:.1f} ps against {timed * 1e12:.1f} ps timed")
    log(f"jitter: ring period {period * 1e12:.1f} ps, edge delay per charge from {isf[1].min() * 1e-3:+.2f} "
        f"to {isf[1].max() * 1e-3:+.2f} ps/fC over {isf[0].size} kicks")

    # device noise at points of the cycle, and the bias at every N's preset
    phases, snapshots = noise.snapshot_points(minus, kicks[0], period, level=vdd / 2)
    quiet_chain = noise.NoiseChain(corner, vdd, header, netlist, folder, log, klu=False)
    presets = [codes[n]["integ"] for n in N_VALUES]
    nodes, ifix, pbias, bias = noise.noise_runs(quiet_chain, band, pump, snapshots, preset, presets, log)
    frequencies = nodes[0][0]
    white, flicker = [], []
    for _, spectra in nodes:
        total = np.array([spectra[path][0] ** 2 for path in groups["stage"]])
        slow = np.array([spectra[path][1] ** 2 for path in groups["stage"]])
        white.append(np.maximum(total[:, -1] - slow[:, -1], 0.0))
        flicker.append(slow)
    variance_rate, ring_flicker = jitter.ring_noise(isf, phases, white, flicker, frequencies)
    ring_current = 0.5 * bias[-1]["tail"] + bias[-1]["fixed"]
    log(f"jitter: ring white FM {variance_rate:.3g} s at band {band}, preset {preset} "
        f"({jitter.phase_noise_dbc(jitter.white_fm_psd(np.array([1e6]), variance_rate), 24 * FREF)[0]:.1f} dBc/Hz "
        f"at 1 MHz), flicker {jitter.phase_noise_dbc(ring_flicker[np.searchsorted(frequencies, 1e5)], 24 * FREF):.1f} "
        f"dBc/Hz at {frequencies[np.searchsorted(frequencies, 1e5)] / 1e3:.0f} kHz")

    added = added_sources(params, corner, vdd, header, netlist, folder, quiet_chain, codes, timed, log)

    estimates, outputs = {}, {}
    grid = jitter.GRID
    for index, n in enumerate(N_VALUES):
        ring, code = rings[n], codes[n]
        f0 = n * FREF
        point = bias[index]
        current = 0.5 * point["tail"] + point["fixed"]
        rate = variance_rate * ring_current / current
        gain = ring.kvco(code["band"], float(ring.tail_current(code["integ"], code["band"])))
        to_ifix = gain / point["dv_di"]
        to_pbias = 0.5 * to_ifix / point["gain"]
        freq, total, spectra = ifix[index]
        pump_power, _ = noise.group_power(spectra, [p for p in spectra if p.startswith("xcp.")])
        fixed_power, _ = noise.group_power(spectra, groups["fixed"])
        tail_power = np.maximum(total ** 2 - pump_power - fixed_power, 0.0)
        mirror_power, _ = noise.group_power(pbias[index][2], groups["pbias"])
        relative = (to_ifix / f0) ** 2
        inputs = {
            "reference": jitter.reference_psd(grid),
            "ring": jitter.white_fm_psd(grid, rate) + jitter.loglog(frequencies, ring_flicker, grid),
            "tail": jitter.frequency_noise_psd(grid, jitter.loglog(freq, relative * tail_power, grid)),
            "fixed": jitter.frequency_noise_psd(grid, jitter.loglog(
                freq, relative * fixed_power + (to_pbias / f0) ** 2 * mirror_power, grid)),
            "pump": jitter.frequency_noise_psd(grid, jitter.loglog(freq, relative * pump_power, grid)),
        }
        # Reference tones read H to a few percent, which cannot resolve 1 - H far below
        # the loop's corner, where the flicker is, so 1 - H comes from tones on the ring.
        (tones, passed), (ring_tones, ring_side) = jitter.transfers(ring, code, n, SEED + n, RING_NOISE, REF_JITTER)
        loop_rms = jitter.quiet_lock(ring, code, n)
        inputs.update(added_inputs(added, params, code, f0, gain))
        passed_gain = jitter.interpolate_gain(tones, passed, grid)
        ring_gain = jitter.interpolate_gain(ring_tones, ring_side, grid)
        parts, _ = jitter.routed_estimate(grid, passed_gain, ring_gain, inputs, loop_rms)
        inputs["t2d"] = converter_input(added, params, code, f0, parts["total"], n)
        parts, spectra_out = jitter.routed_estimate(grid, passed_gain, ring_gain, inputs, loop_rms)
        estimates[n], outputs[n] = parts, spectra_out
        parts["integral_corner"] = jitter.integral_corner(ring_tones, ring_side)
        log(f"jitter at N {n}: " + ", ".join(f"{name} {parts[name] * 1e12:.2f}" for name in jitter.ALL_SOURCES)
            + f", total {parts['total'] * 1e12:.2f} ps rms from 10 kHz to 25 MHz "
            f"(ring current {current * 1e6:.0f} uA, {gain / 1e12:.3f} MHz/uA at the tail, |1 - H| "
            + ", ".join(f"{abs(value):.2g} at {f / 1e3:.0f} kHz" for f, value in list(zip(ring_tones, ring_side))[:6:2])
            + ")")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    log(f"jitter: {sum(u.ru_utime + u.ru_stime for u in usage) - start:.0f} s of CPU for the estimate")
    return estimates, outputs


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in usage)


def header_temperature(header):
    """The corner's temperature (C) from the run's header."""
    import re

    text = Path(header).read_text()
    match = re.search(r"^\s*\.(?:temp\s+|option.*\btemp\s*=\s*)(-?[\d.]+)", text, re.M | re.I) or \
        re.search(r"^\*.*?(-?\d+(?:\.\d+)?)\s*C\s*$", text, re.M)
    if not match:
        raise blocks.BlockRunError(f"no temperature in the header {header}")
    return float(match.group(1))


def added_sources(params, corner, vdd, header, netlist, folder, chain, codes, timed, log):
    """Edge noise of the dividers, buffer and PFD, the pump's noise in the reset overlap, the
    ring's supply pushing and the converter's own noise, all at this corner."""
    start = cpu_seconds()
    text = Path(netlist).read_text()
    edges = {}
    for block in (noise.fbdiv_edges(chain), noise.output_edges(chain, text), noise.pfd_edges(chain)):
        edges[block.name] = noise.edge_run(chain, block, log)
    output = edges.pop("output")
    edges["outbuf"] = [p for p in output if p["node"].startswith("xoutbuf.") or p["node"] == "clk_out"]
    edges["postdiv"] = [p for p in output if p not in edges["outbuf"]]
    timing = {}
    for name in ("fbdiv", "pfd", "postdiv", "outbuf"):
        points = edges[name]
        variance, flicker = jitter.edge_timing(points, vdd)
        timing[name] = (variance, points[0]["frequencies"], flicker)
        log(f"jitter: {name} edges, white {math.sqrt(variance) * 1e15:.1f} fs rms an edge over "
            + ", ".join(f"{p['node']} {p['direction']} ({p['slope'] * 1e-9:.1f} V/ns, {p['current'] * 1e6:.0f} uA, "
                        f"{math.sqrt(p['noise'][-1]) * 1e12:.2f} pA/rtHz)" for p in points))

    # pump with up and dn both on, at each N's pump code
    pumps = sorted({codes[n]["icp"] for n in N_VALUES})
    frequencies, rows = noise.overlap_noise(chain, pumps, log)
    overlap = dict(zip(pumps, rows))
    log(f"jitter: pump noise with up and dn on, " + ", ".join(
        f"code {pump} {math.sqrt(row[-1]) * 1e12:.2f} pA/rtHz at 1 GHz, {math.sqrt(row[0]) * 1e12:.1f} at 10 kHz"
        for pump, row in overlap.items()) + f", reset overlap {params.reset_overlap * 1e12:.0f} ps")

    # ring's supply pushing in its chain at the N = 24 preset
    band, preset = codes[24]["band"], codes[24]["integ"]
    pushing = noise.supply_pushing(corner, vdd, header, netlist, folder, band, preset, timed, log)
    log(f"jitter: supply pushing {pushing * 24 * FREF / 1e6:.1f} MHz/V at band {band}, preset {preset} "
        f"({pushing * 100:.2f} %/V), from vdd -+ {noise.SUPPLY_STEP * 1e3:.0f} mV")

    # converter's own noise referred to its input error: the clear's kT/C on vc and the comparator
    kelvin = header_temperature(header) + 273.15
    comparator, offset = noise.comparator_noise(chain, text, log)
    sigma = jitter.converter_sigma(kelvin, comparator)
    log(f"jitter: converter noise {sigma * 1e12:.2f} ps rms at its input, from kT/C of vc at {kelvin - 273.15:.0f} C "
        f"and the comparator's {comparator * 1e6:.0f} uV rms (offset {offset * 1e3:+.1f} mV)")
    log(f"jitter: the added sources took {cpu_seconds() - start:.0f} s of CPU")
    return {"timing": timing, "overlap": (frequencies, overlap), "pushing": pushing, "converter": sigma}


def added_inputs(added, params, code, f0, gain):
    """Timing PSDs of the added sources at one N, before their routes to the output."""
    grid = jitter.GRID
    inputs = {}
    rates = {"fbdiv": FREF, "pfd": FREF, "postdiv": f0 / 2, "outbuf": f0 / 2}
    for name, (variance, frequencies, flicker) in added["timing"].items():
        inputs[name] = jitter.edge_psd(grid, variance, frequencies, flicker, rates[name])
    frequencies, overlap = added["overlap"]
    relative = jitter.overlap_relative(grid, frequencies, overlap[code["icp"]], params.reset_overlap, gain,
                                       params.gm_r, params.ripple_tau, f0)
    inputs["overlap"] = jitter.frequency_noise_psd(grid, relative)
    inputs["supply"] = jitter.frequency_noise_psd(grid, jitter.supply_relative(grid, added["pushing"]))
    return inputs


def converter_input(added, params, code, f0, spread, n):
    """White timing PSD at the converter's input that its noise adds through the count."""
    lsb = code["ratio"] / (params.t2d_gain * 64 * f0)
    boundaries = [jitter.first_count(offset) * lsb for offset in (params.t2d_offset_up, params.t2d_offset_dn)]
    variance = jitter.converter_variance(added["converter"], lsb, boundaries, spread)
    log(f"jitter at N {n}: converter step {lsb * 1e12:.0f} ps, first counts at "
        + " and ".join(f"{b * 1e12:.0f} ps" for b in boundaries)
        + f", {math.sqrt(variance) * 1e15:.1f} fs rms a conversion at {spread * 1e12:.1f} ps of in-lock error")
    return np.full(jitter.GRID.size, 2 * variance / FREF)


def plot_phase_noise(path, n, spectra, parts, corner):
    """Phase noise at the ring's output by source, at one N."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        log("no matplotlib, so no phase noise plot")
        return
    figure, axes = plt.subplots(figsize=(7.0, 6.2), dpi=100)
    total = sum(spectra.values())
    colours = plt.get_cmap("tab20").colors
    for index, (name, psd) in enumerate(spectra.items()):
        axes.semilogx(jitter.GRID, jitter.phase_noise_dbc(psd, n * FREF), linewidth=1, color=colours[index % 20],
                      linestyle="-" if index < 7 else "--", label=f"{jitter.LABELS[name]}, {parts[name] * 1e12:.1f} ps")
    axes.semilogx(jitter.GRID, jitter.phase_noise_dbc(total, n * FREF), "k", linewidth=1.6,
                  label=f"sum, with the {jitter.LABELS['loop']} ({parts['loop'] * 1e12:.1f} ps): "
                        f"{parts['total'] * 1e12:.1f} ps")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel(f"L(f) at {n * FREF / 1e6:.0f} MHz (dBc/Hz)")
    import subprocess

    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown commit"
    axes.set_title(f"Estimated phase noise by source, N = {n}, {corner}, model bench on {commit}\n"
                   "model: extracted ring kicks, block .noise and edges, model loop", fontsize=9)
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.13), ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    corner, vdd, header, netlist, folder = environment()
    wall = time.time()

    # fit the blocks at this corner
    log(f"corner {corner}, vdd {vdd} V, block runs")
    # The loop here never starts the ring, and the lock run checks the fit against direct counts,
    # so the creep deck and the check runs are left out.
    params = blocks.fit(corner, vdd, header, netlist, folder / "blocks", log=log, creep=False, checks=False)

    # in-lock slope of the proportional path against the held pump
    slope = loop.inlock_slope(params)
    log(f"proportional charge near zero skew: {slope:.2f} of the held pump's Gm R Icp (kick records within "
        f"{loop.SLOPE_SKEW * 1e12:.0f} ps)")

    # trim at every N with the preset the calibration picks, and at both guard edges
    zetas, bandwidths, peaks, untrimmed = [], [], [], []
    slope_bandwidths = {share: [] for share in loop.SLOPE_RANGE}
    slope_peaks = []
    for n in N_VALUES:
        nominal = loop.trim(params, n)
        zetas.append(loop.zeta(nominal))
        log(f"N {n}: band {nominal['band']}, preset {nominal['integ']}, icp {nominal['icp']}, "
            f"m {nominal['ratio']}, ki {nominal['ki']}, alpha {nominal['alpha']:.3f}, "
            f"zeta {loop.zeta(nominal):.3f}")
        for edge in EDGE_CODES:
            ring = loop.fitted_to(params, nominal["band"], edge, n * FREF)
            try:
                codes = loop.trim_at(ring, n, nominal["band"], edge)
            except loop.TrimError as error:
                log(f"N {n}, preset {edge}: the trim fails, {error}")
                untrimmed.append((n, edge))
                continue
            zetas.append(loop.zeta(codes))
            reference, output, freqs, transfer = probed_transfer(ring, codes, n, SEED + n)
            corner_hz, peak_db = loop.bandwidth(freqs, transfer)
            bandwidths.append(corner_hz)
            peaks.append(peak_db)
            log(f"N {n}, preset {edge}: Kdac {codes['kdac_hz'] / 1e3:.1f} kHz, icp {codes['icp']}, "
                f"m {codes['ratio']}, ki {codes['ki']}, zeta {loop.zeta(codes):.3f}, "
                f"counts {codes['kdac_count']} and {codes['kprop_count']}, "
                f"bandwidth {corner_hz / 1e6:.2f} MHz, peaking {peak_db:.2f} dB, "
                f"in-lock error {np.std(output - reference) * 1e12:.1f} ps rms")

            # the same codes with the pump's slope at either end of its range
            for share in loop.SLOPE_RANGE:
                _, _, freqs, transfer = probed_transfer(loop.with_slope(ring, share), codes, n, SEED + n)
                corner_hz, peak_db = loop.bandwidth(freqs, transfer)
                slope_bandwidths[share].append(corner_hz)
                slope_peaks.append(peak_db)
                log(f"N {n}, preset {edge}, pump slope {share:.2f} of the held Icp: bandwidth "
                    f"{corner_hz / 1e6:.2f} MHz, peaking {peak_db:.2f} dB")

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
            micro = (lead + cycles) * TREF * 1e6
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
        "bw_low_slope_mhz": min(slope_bandwidths[loop.SLOPE_RANGE[0]], default=math.nan) / 1e6,
        "bw_high_slope_mhz": max(slope_bandwidths[loop.SLOPE_RANGE[1]], default=math.nan) / 1e6,
        "peaking_slope_db": max(slope_peaks, default=math.nan),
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
        for name in ("bw_low_mhz", "bw_high_mhz", "peaking_db", "bw_low_slope_mhz", "bw_high_slope_mhz",
                     "peaking_slope_db", "zeta_min", "zeta_max"):
            del figures[name]
    sequence_ran = rtl_sequence(params, folder, figures)

    # random jitter, an estimate: a failed run leaves rj_ps out, so that its rows fail
    log("rj_ps is an estimate of random jitter from the ring's impulse sensitivity, the blocks' .noise and "
        "the model's loop, because ngspice's devices are silent in a transient")
    jitter_ran = True
    try:
        estimates, outputs = random_jitter(params, corner, vdd, header, netlist, folder / "jitter")
        worst_n, parts = jitter.worst(estimates)
        figures["rj_ps"] = parts["total"] * 1e12
        figures["rj_n"] = worst_n
        for name in jitter.ALL_SOURCES:
            figures[f"rj_{name}_ps"] = parts[name] * 1e12
        log(f"rj_ps is N {worst_n}'s estimate, the largest of N {', '.join(map(str, N_VALUES))}")
        # The integral corner is where |1 - H| on the ring tones turns from rising as f^2 to rising as f.
        figures["integral_corner_khz"] = min(e["integral_corner"] for e in estimates.values()) / 1e3
        log("integral corner by N: "
            + ", ".join(f"{n} {e['integral_corner'] / 1e3:.0f} kHz" for n, e in estimates.items()))
        plot_phase_noise(folder / "phase_noise.png", worst_n, outputs[worst_n], parts, corner)
    except (blocks.BlockRunError, jitter.JitterError, loop.TrimError) as error:
        print(f"model: error: no jitter estimate: {error}", file=sys.stderr, flush=True)
        jitter_ran = False
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(u.ru_utime + u.ru_stime for u in usage)
    log(f"wall time {time.time() - wall:.0f} s, CPU time {cpu:.0f} s")
    if not sequence_ran:
        fail("the RTL sequence failed to run, so cold_lock_us and relock_us read the whole runs")
    if not jitter_ran:
        fail("the jitter estimate failed, so rj_ps is not printed")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockRunError, loop.TrimError, ValueError) as error:
        fail(str(error))
