#!/usr/bin/env python3
# Crossed-corner runs of the block testbenches

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings/crossings.toml"
BENCHES = ("bias", "pfd", "cp", "gm", "idac", "vco", "t2d", "fbdiv", "postdiv", "outbuf")
CORNERS = ("ss_cold", "ff_hot", "ss_passives_low", "ff_passives_high")
ROW = re.compile(r"^row ([^,]+), (met|missed|not measured)[^:]*: (.*)$")


def run(bench, corner, out):
    folder = out / f"{bench}_{corner}"
    command = ["signoff", "sim", "--samples", "0", "--out", str(folder), CONFIG, bench, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{bench}_{corner}.log").write_text(result.stdout + result.stderr)
    rows = [ROW.match(line) for line in result.stdout.splitlines()]
    rows = [(m.group(1), m.group(2), m.group(3)) for m in rows if m]
    if not rows:
        rows = [(bench, "not measured", f"no row was printed (exit {result.returncode})")]
    return bench, corner, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", nargs="*", default=BENCHES)
    parser.add_argument("--corner", nargs="*", default=CORNERS)
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # one signoff sim a job, each ngspice on one thread
    jobs = [(bench, corner) for bench in args.bench for corner in args.corner]
    misses = 0
    with open(out / "summary.txt", "w") as summary, \
            concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for bench, corner, rows in pool.map(lambda job: run(*job, out), jobs):
            for name, verdict, text in rows:
                line = f"{bench:8s} {corner:17s} {name:22s} {verdict:13s} {text}"
                print(line, flush=True)
                summary.write(line + "\n")
                misses += verdict != "met"
    print(f"crossings: {len(jobs)} runs, {misses} rows missed or not measured")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
