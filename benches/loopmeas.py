#!/usr/bin/env python3
# Loop bench measurements

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Accept the branch name too, because ngspice writes i(vsupply) as
# vsupply#branch when the vector is named that way in the wrdata line.
SIGNALS = {
    "time": ("time",),
    "ref": ("v(ref_buf)", "ref_buf"),
    "fb": ("v(fb)", "fb"),
    "clk_out": ("v(clk_out)", "clk_out"),
    "supply": ("i(vsupply)", "vsupply#branch"),
}

# tail current of the ring and the ring's own clock, as the lock run saves them
TAIL = "i(v.xpll.vtail)"
RING_CLOCK = "v(xpll.clk)"

# Ringing on a slow edge must not count twice, so a crossing is armed only
# after the trace has been this share of vdd below the threshold.
REARM_SHARE = 0.1


@dataclass
class Trace:
    time: np.ndarray
    ref: np.ndarray
    fb: np.ndarray
    clk_out: np.ndarray
    supply: np.ndarray


@dataclass
class Cycles:
    ref_times: np.ndarray
    errors: np.ndarray


@dataclass
class Figures:
    step_ps: float
    lock_ps: float
    static_ps: float
    spur_dbc: float
    power_mw: float


def read_wrdata(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise ValueError(f"cannot read {path}: {exc.strerror or exc}") from None

    numbered = [(n, line.split()) for n, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path} is empty")

    # header of vector names
    header_line, names = numbered[0]
    names = [name.lower() for name in names]
    if _is_number(names[0]):
        raise ValueError(f"{path} has no header of vector names "
                         "(write it with set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path} repeats the columns {', '.join(repeated)} "
                         "(write it with set wr_singlescale)")

    # numeric rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number} has {len(fields)} values "
                             f"but the header names {len(names)} "
                             "(garbled or cut-off file)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number} is not numeric: "
                             f"{lines[number - 1].strip()[:80]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path} line {number} holds a non-finite value")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path} has {len(rows)} data rows, need at least 2")

    table = np.array(rows)
    return {name: table[:, i] for i, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def load(path):
    columns = read_wrdata(path)
    picked = {}
    for key, aliases in SIGNALS.items():
        found = [alias for alias in aliases if alias in columns]
        if not found:
            raise ValueError(f"{path} has no column {aliases[0]} "
                             f"(columns: {', '.join(columns)})")
        picked[key] = columns[found[0]]

    if np.any(np.diff(picked["time"]) < 0):
        step = int(np.argmax(np.diff(picked["time"]) < 0))
        raise ValueError(f"{path} time runs backwards after row {step + 1}")
    return Trace(**picked)


def rising_edges(time, volts, threshold, rearm=0.0):
    below = volts < threshold
    candidates = np.nonzero(below[:-1] & ~below[1:])[0]
    armed = np.nonzero(volts < threshold - rearm)[0]

    # keep a crossing only if the trace was armed since the last one
    kept = []
    last = -1
    for i in candidates:
        j = np.searchsorted(armed, last + 1)
        if j < len(armed) and armed[j] <= i:
            kept.append(i)
            last = i
    kept = np.array(kept, dtype=int)

    # linear interpolation between the straddling samples
    t0, t1 = time[kept], time[kept + 1]
    v0, v1 = volts[kept], volts[kept + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def signal_edges(trace, name, vdd, minimum):
    edges = rising_edges(trace.time, getattr(trace, name), vdd / 2,
                         REARM_SHARE * vdd)
    if len(edges) < minimum:
        label = SIGNALS[name][0]
        raise ValueError(f"{label} has {len(edges)} rising crossings of "
                         f"{vdd / 2:g} V, need at least {minimum}")
    return edges


def pair_cycles(ref_edges, fb_edges, fref, t_begin, t_end):
    period = 1 / fref
    half = period / 2
    ref_times, errors = [], []
    for k, t_ref in enumerate(ref_edges):
        # nearest fb edge, so a missing one cannot shift later pairs
        j = np.searchsorted(fb_edges, t_ref)
        near = [fb_edges[i] for i in (j - 1, j) if 0 <= i < len(fb_edges)]
        error = min((t - t_ref for t in near), key=abs, default=math.inf)

        # Near the ends of the run the fb edge can lie outside the trace.
        # Such a ref edge is dropped, and only a cycle whose whole
        # half-period window was simulated counts as missing its fb edge.
        reach = min(half, t_ref - t_begin, t_end - t_ref)
        if abs(error) <= reach:
            ref_times.append(t_ref)
            errors.append(error)
        elif reach >= half:
            raise ValueError(f"reference cycle {k} at {t_ref * 1e9:.3f} ns has "
                             f"no fb edge within half a period ({half * 1e9:g} ns)")
    return Cycles(np.array(ref_times), np.array(errors))


def phase_errors(trace, vdd, fref, start=None):
    ref_edges = signal_edges(trace, "ref", vdd, 2)
    fb_edges = signal_edges(trace, "fb", vdd, 1)
    t_begin = trace.time[0]

    # skip the cycles before the loop closes, where fb is held
    if start is not None:
        ref_edges = ref_edges[ref_edges >= start]
        t_begin = max(t_begin, start)
        if len(ref_edges) < 2:
            raise ValueError(f"fewer than 2 ref edges after {start * 1e9:.3f} ns")

    # the reference must run at --fref
    period = float(np.median(np.diff(ref_edges)))
    if abs(period * fref - 1) > 0.01:
        raise ValueError(f"v(ref_buf) period is {period * 1e9:.4g} ns, "
                         f"but --fref {fref:g} Hz gives {1e9 / fref:.4g} ns")
    return pair_cycles(ref_edges, fb_edges, fref, t_begin, trace.time[-1])


def lock_deviation(errors, settle_cycles):
    # Measure from the last cycle's error, not the window's mean, so a loop
    # that still drifts shows its whole drift inside the window.
    if len(errors) < settle_cycles + 1:
        raise ValueError(f"only {len(errors)} paired reference cycles, "
                         f"settle window of {settle_cycles} needs "
                         f"{settle_cycles + 1}")
    settled = np.asarray(errors[-settle_cycles:])
    return float(np.max(np.abs(settled - settled[-1])))


def proven_lock(errors, window, settle_cycles):
    """Lock figure that counts only after the predicted settling time.

    A run that ends before the settling time plus the window has not shown
    lock, so it reads its largest deviation from the last error over the
    whole run, the step included.
    """
    if settle_cycles < 0:
        raise ValueError(f"settling time of {settle_cycles} cycles")
    if len(errors) < settle_cycles + window:
        errors = np.asarray(errors)
        return float(np.max(np.abs(errors - errors[-1])))
    return lock_deviation(errors, window)


def wander(errors, skip=1):
    """Peak-to-peak phase error over the cycles after the first skip (s)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < skip + 2:
        raise ValueError(f"{errors.size} paired cycles, wander needs at least {skip + 2}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("phase errors hold non-finite values")
    judged = errors[skip:]
    return float(np.max(judged) - np.min(judged))


def ring_counts(time, clock, vdd, bounds):
    """Ring frequency in each window between consecutive bounds (Hz).

    Each window is timed over the whole ring periods between its first and last rising
    clock edge, as a counter with interpolated edges would count them.
    """
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if time.ndim != 1 or time.shape != clock.shape or time.size < 3:
        raise ValueError("time and ring clock must be vectors of one length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(clock)) or np.any(np.diff(time) <= 0):
        raise ValueError("ring clock trace holds non-finite values or its time does not rise")
    if bounds.ndim != 1 or bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise ValueError("count windows need at least two rising bounds")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError("count windows lie outside the ring clock trace")

    edges = rising_edges(time, clock, vdd / 2, REARM_SHARE * vdd)
    freqs = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = edges[(edges >= begin) & (edges < end)]
        # a count of fewer than ten periods, or a gap, is no running ring
        if inside.size < 11 or np.max(np.diff(inside)) > 2.5 * np.median(np.diff(inside)):
            raise ValueError(f"the ring clock has {inside.size} rising edges from {begin * 1e9:.2f} to "
                             f"{end * 1e9:.2f} ns, too few or uneven to count")
        freqs.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(freqs)


def reference_spur(out_edges, t_begin, t_end, periods):
    edges = out_edges[(out_edges >= t_begin) & (out_edges < t_end)]
    if len(edges) < 3:
        raise ValueError(f"v(clk_out) has {len(edges)} rising edges in the "
                         "locked window, need at least 3")

    # residual from the ideal clock
    index = np.arange(len(edges))
    offset = edges - edges[0]
    slope, intercept = np.polyfit(index, offset, 1)
    residual = offset - (intercept + slope * index)
    phase = 2 * np.pi * residual / slope

    # The window holds whole reference periods, so the tone at fref falls on
    # one bin. For small narrowband phase modulation of peak A each sideband
    # is A/2 of the carrier.
    fref = periods / (t_end - t_begin)
    component = np.sum(phase * np.exp(-2j * np.pi * fref * (edges - t_begin)))
    amplitude = 2 / len(edges) * abs(component)
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(amplitude / 2))


def window_mean(time, values, t_begin, t_end):
    if t_begin < time[0] or t_end > time[-1] or t_end <= t_begin:
        raise ValueError(f"window {t_begin * 1e9:.3f} to {t_end * 1e9:.3f} ns "
                         "lies outside the run")
    inside = (time > t_begin) & (time < t_end)
    t = np.concatenate(([t_begin], time[inside], [t_end]))
    v = np.concatenate(([np.interp(t_begin, time, values)], values[inside],
                        [np.interp(t_end, time, values)]))
    area = np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t))
    return float(area / (t_end - t_begin))


def integral_at(time, values, points):
    """Integral of a piecewise-linear trace from its first sample to each point."""
    steps = np.diff(time)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * steps)))
    k = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    dt = points - time[k]
    slope = (values[k + 1] - values[k]) / steps[k]
    return cumulative[k] + values[k] * dt + 0.5 * slope * dt ** 2


def tail_ring(time, current, clock, ref_edges, vdd, quiet=10e-9, window=5e-9):
    """Largest oscillation of the tail current between PFD pulses (A).

    The ring's own switching current is removed first by averaging the current over
    each ring cycle between rising clock edges, the mean placed at the cycle's middle.
    Over the span from quiet after each reference edge to the next one, the figure is
    the largest |i(t) - mean of i over the window centred on t|. Only ring cycles that
    lie wholly inside a span are used, and t is kept where its window lies inside them,
    so that no window reaches into the next pulse. A centred mean leaves a straight
    decay at zero, so only the part that turns over within the window counts.
    """
    time, current, clock = (np.asarray(x, dtype=float) for x in (time, current, clock))
    ref_edges = np.asarray(ref_edges, dtype=float)
    if not (time.ndim == current.ndim == clock.ndim == 1 and time.size == current.size == clock.size):
        raise ValueError("time, tail current and clock must be vectors of one length")
    if time.size < 3 or not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)) \
            or not np.all(np.isfinite(clock)):
        raise ValueError("tail current trace is short or holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("tail current trace time does not rise")
    if ref_edges.ndim != 1 or ref_edges.size < 2 or np.any(np.diff(ref_edges) <= quiet + window):
        raise ValueError("need at least two reference edges further apart than the quiet time and window")
    if ref_edges[0] < time[0] or ref_edges[-1] > time[-1]:
        raise ValueError("reference edges lie outside the tail current trace")

    # Integral of the current at each rising clock edge. Between two edges it rises by
    # the cycle's mean times its length, so the ring-cycle means are exact.
    edges = rising_edges(time, clock, vdd / 2, REARM_SHARE * vdd)
    half = window / 2
    worst = 0.0
    for begin, end in zip(ref_edges[:-1], ref_edges[1:]):
        inside = edges[(edges >= begin + quiet) & (edges <= end)]
        if inside.size < 2 or np.max(np.diff(inside)) > half or inside[0] > begin + quiet + half \
                or inside[-1] < end - half:
            raise ValueError(f"the ring clock has {inside.size} rising edges from {(begin + quiet) * 1e9:.2f} to "
                             f"{end * 1e9:.2f} ns, too few to average the tail current over its cycles")
        area = integral_at(time, current, inside)
        middles = 0.5 * (inside[1:] + inside[:-1])
        means = np.diff(area) / np.diff(inside)

        # deviation of each cycle's mean from the mean of the window centred on it
        keep = (middles - half >= inside[0]) & (middles + half <= inside[-1])
        if not np.any(keep):
            raise ValueError(f"no {window * 1e9:.0f} ns window fits from {(begin + quiet) * 1e9:.2f} to "
                             f"{end * 1e9:.2f} ns")
        centres = middles[keep]
        local = (np.interp(centres + half, inside, area) - np.interp(centres - half, inside, area)) / window
        worst = max(worst, float(np.max(np.abs(means[keep] - local))))
    return worst


def tail_ring_columns(columns, ref_edges, vdd):
    """tail_ring of a lock run's wrdata columns."""
    missing = [name for name in ("time", TAIL, RING_CLOCK) if name not in columns]
    if missing:
        raise ValueError(f"the run saved no {', '.join(missing)}")
    return tail_ring(columns["time"], columns[TAIL], columns[RING_CLOCK], ref_edges, vdd)


def measure_trace(trace, vdd, fref, settle_cycles, start=None):
    if settle_cycles < 1:
        raise ValueError(f"settle cycles must be at least 1, got {settle_cycles}")
    if vdd <= 0 or fref <= 0:
        raise ValueError(f"vdd and fref must be positive, got {vdd:g} V and {fref:g} Hz")

    cycles = phase_errors(trace, vdd, fref, start)
    if len(cycles.errors) == 0:
        raise ValueError("no reference cycle could be paired with an fb edge")
    step = float(abs(cycles.errors[0]))
    lock = lock_deviation(cycles.errors, settle_cycles)

    # locked window, the last settle_cycles reference periods
    t_begin = cycles.ref_times[-settle_cycles - 1]
    t_end = cycles.ref_times[-1]

    out_edges = signal_edges(trace, "clk_out", vdd, 3)
    spur = reference_spur(out_edges, t_begin, t_end, settle_cycles)

    # ngspice gives a delivering source a negative current
    current = window_mean(trace.time, trace.supply, t_begin, t_end)
    power = -current * vdd

    return Figures(step_ps=step * 1e12, lock_ps=lock * 1e12,
                   static_ps=float(cycles.errors[-1]) * 1e12,
                   spur_dbc=spur, power_mw=power * 1e3)


def measure(path, vdd, fref, settle_cycles, start=None):
    return measure_trace(load(path), vdd, fref, settle_cycles, start)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure the closed-loop lock run from an ngspice wrdata file.")
    parser.add_argument("file", help="wrdata file written with wr_singlescale and wr_vecnames")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply in V")
    parser.add_argument("--fref", type=float, default=50e6, help="reference in Hz")
    parser.add_argument("--settle-cycles", type=int, default=10,
                        help="reference cycles in the locked window")
    args = parser.parse_args(argv)

    try:
        figures = measure(args.file, args.vdd, args.fref, args.settle_cycles)
    except ValueError as exc:
        print(f"loopmeas: error: {exc}", file=sys.stderr)
        return 2

    print(f"step_ps = {figures.step_ps:.6g}")
    print(f"lock_ps = {figures.lock_ps:.6g}")
    print(f"static_ps = {figures.static_ps:.6g}")
    print(f"spur_dbc = {figures.spur_dbc:.6g}")
    print(f"power_mw = {figures.power_mw:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
