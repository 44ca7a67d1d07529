#!/usr/bin/env python3
# Lock transient plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas

# Columns of the pump and tail view, with the names ngspice gives them
DETAIL = {
    "vprop": "v(vprop)",
    "vcm": "v(vcm)",
    "up": "v(xpll.up)",
    "dn": "v(xpll.dn)",
    "tail": "i(v.xpll.vtail)",
}


def plot(cycles, label, output, settle_cycles=0, columns=None, model=None, run="transistors"):
    detail = columns is not None and all(name in columns for name in DETAIL.values())
    rows = 4 if detail else 1
    figure, axes = plt.subplots(rows, 1, figsize=(8, 2.2 + 1.6 * rows), dpi=100, squeeze=False)
    axes = axes[:, 0]

    # phase error per cycle
    error_axes = axes[0]
    error_axes.plot(np.arange(len(cycles.errors)), cycles.errors * 1e12, marker=".", linewidth=1,
                    label=run)
    if model is not None:
        count = min(len(model), len(cycles.errors))
        error_axes.plot(np.arange(count), np.asarray(model[:count]) * 1e12, linestyle="--",
                        linewidth=1, label="model")
    error_axes.axhline(0, color="grey", linewidth=0.5)
    if 0 < settle_cycles < len(cycles.errors):
        error_axes.axvspan(len(cycles.errors) - settle_cycles, len(cycles.errors) - 1,
                           color="tab:green", alpha=0.15, label=f"judged window ({settle_cycles} cycles)")
    error_axes.legend(loc="upper right", fontsize=8)
    error_axes.set_xlabel("reference cycle after the loop closes")
    error_axes.set_ylabel("fb − ref (ps)")
    error_axes.set_title(f"Lock transient ({label})", fontsize=10)
    error_axes.grid(True, alpha=0.3)

    # pump and tail over the last two cycles
    if detail:
        time = columns["time"]
        begin = cycles.ref_times[-3] if len(cycles.ref_times) >= 3 else time[0]
        inside = time >= begin
        t_ns = (time[inside] - begin) * 1e9
        vprop = columns[DETAIL["vprop"]][inside]
        vcm = columns[DETAIL["vcm"]][inside]
        axes[1].plot(t_ns, (vprop - vcm) * 1e3, linewidth=1)
        axes[1].set_ylabel("vprop − vcm (mV)")
        axes[2].plot(t_ns, columns[DETAIL["up"]][inside], linewidth=1, label="up")
        axes[2].plot(t_ns, columns[DETAIL["dn"]][inside], linewidth=1, label="dn")
        axes[2].legend(loc="upper right", fontsize=8)
        axes[2].set_ylabel("pump (V)")
        axes[3].plot(t_ns, columns[DETAIL["tail"]][inside] * 1e6, linewidth=1)
        axes[3].set_ylabel("tail (µA)")
        axes[3].set_xlabel("time from the third-last reference edge (ns)")
        for axis in axes[1:]:
            axis.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Plot the phase error per reference cycle of the lock run.")
    parser.add_argument("file", help="wrdata file of the loop run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", required=True,
                        help='run named in the title, e.g. "loop bench, tt, schematic"')
    parser.add_argument("--vdd", type=float, default=1.8, help="supply in V")
    parser.add_argument("--fref", type=float, default=50e6, help="reference in Hz")
    parser.add_argument("--settle-cycles", type=int, default=10,
                        help="reference cycles shaded as the judged window")
    parser.add_argument("--start", type=float, default=None,
                        help="time in s when the loop closes; earlier cycles are skipped")
    parser.add_argument("--model", default=None,
                        help="text file of the model's phase error per cycle (s)")
    parser.add_argument("--run", default="transistors",
                        help="legend of the simulated curve, e.g. \"behavioural ring and dividers\"")
    args = parser.parse_args(argv)

    try:
        columns = loopmeas.read_wrdata(args.file)
        cycles = loopmeas.phase_errors(loopmeas.load(args.file), args.vdd, args.fref, args.start)
        if len(cycles.errors) == 0:
            raise ValueError("no reference cycle could be paired with an fb edge")
        model = np.atleast_1d(np.loadtxt(args.model)) if args.model else None
    except (ValueError, OSError) as exc:
        print(f"plot_lock: error: {exc}", file=sys.stderr)
        return 2

    plot(cycles, args.label, args.output, args.settle_cycles, columns, model, args.run)
    print(f"plot_lock: wrote {args.output} ({len(cycles.errors)} cycles)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
