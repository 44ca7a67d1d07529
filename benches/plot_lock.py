#!/usr/bin/env python3
# Lock transient plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas


def plot(cycles, label, output, settle_cycles=0):
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    axes.plot(cycles.ref_times * 1e6, cycles.errors * 1e12, marker=".",
              linewidth=1)
    axes.axhline(0, color="grey", linewidth=0.5)

    # shade the locked window
    if 0 < settle_cycles < len(cycles.ref_times):
        axes.axvspan(cycles.ref_times[-settle_cycles - 1] * 1e6,
                     cycles.ref_times[-1] * 1e6, color="tab:green", alpha=0.15,
                     label=f"locked window ({settle_cycles} cycles)")
        axes.legend(loc="upper right")

    axes.set_xlabel("time (µs)")
    axes.set_ylabel("phase error, fb − ref (ps)")
    axes.set_title(f"Phase error per reference cycle ({label})")
    axes.grid(True, alpha=0.3)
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
                        help="reference cycles shaded as the locked window")
    parser.add_argument("--start", type=float, default=None,
                        help="time in s when the loop closes; earlier cycles are skipped")
    args = parser.parse_args(argv)

    try:
        cycles = loopmeas.phase_errors(loopmeas.load(args.file), args.vdd, args.fref,
                                        args.start)
        if len(cycles.errors) == 0:
            raise ValueError("no reference cycle could be paired with an fb edge")
    except ValueError as exc:
        print(f"plot_lock: error: {exc}", file=sys.stderr)
        return 2

    plot(cycles, args.label, args.output, args.settle_cycles)
    print(f"plot_lock: wrote {args.output} ({len(cycles.errors)} cycles)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
