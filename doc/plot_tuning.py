#!/usr/bin/env python3
# Tuning curves from the range testbench logs

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("ss_hot", "tt", "ff_cold")
# the first 64 cases are the band sweep, the later ones the output path and the drift
SWEEP_CASES = 64
CASE = re.compile(r"^case (\d+): band (\d+) code (\d+): (\S+) Hz, tail (\S+) A$", re.MULTILINE)


def read_cases(log):
    """Frequency and tail current of every band at the guard window's two codes."""
    cases = {}
    for case, band, code, freq, tail in CASE.findall(log.read_text(errors="replace")):
        if int(case) < SWEEP_CASES and int(code) in (256, 1791):
            cases.setdefault(int(band), {})[int(code)] = (float(tail) * 1e6, float(freq) / 1e6)
    return cases


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_tuning.py SPEC_FOLDER RUN_NAME OUT.png")
    spec, run, out = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        log = spec / "range" / corner / "run.log"
        if not log.is_file():
            sys.exit(f"plot_tuning: no range log at {log}")
        cases = read_cases(log)
        if len(cases) != 32 or any(len(points) != 2 for points in cases.values()):
            sys.exit(f"plot_tuning: {log} lacks some of the 32 bands at codes 256 and 1791")

        # each band from the guard window's bottom to its top
        for band, points in sorted(cases.items()):
            (i_low, f_low), (i_high, f_high) = points[256], points[1791]
            axis.plot([i_low, i_high], [f_low, f_high], color=plt.cm.viridis(band / 31), linewidth=1)
        axis.axhspan(600, 1200, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("tail current (µA)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("ring frequency (MHz)")
    figure.suptitle(f"Bands 0 (top) to 31 over the guard window, codes 256 to 1791 ({run}, extracted ring)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plot_tuning: wrote {out}")


if __name__ == "__main__":
    main()
