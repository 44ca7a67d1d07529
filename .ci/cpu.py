#!/usr/bin/env python3
# CPU time of each bench run, sampled from /proc

import argparse
import json
import os
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def processes(root):
    """(pid, start tick) -> (run folder, own CPU seconds) of every process working under root."""
    found = {}
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            folder = Path(os.readlink(f"/proc/{entry.name}/cwd"))
            stat = Path(f"/proc/{entry.name}/stat").read_text()
            environment = Path(f"/proc/{entry.name}/environ").read_bytes().split(b"\0")
        except OSError:
            continue
        # a command bench and its children carry their run folder in SIGNOFF_DIR, whatever their cwd
        for variable in environment:
            if variable.startswith(b"SIGNOFF_DIR="):
                named = Path(variable[len(b"SIGNOFF_DIR="):].decode(errors="replace"))
                folder = named if root in named.parents else folder
        if root not in folder.parents:
            continue
        # the command name may hold spaces, so the fields are counted from its closing bracket
        fields = stat[stat.rindex(")") + 2:].split()
        own = (int(fields[11]) + int(fields[12])) / TICK
        found[(entry.name, fields[19])] = (str(folder.relative_to(root)), own)
    return found


def bench_of(folder):
    """NAME/spec/BENCH/... -> BENCH; NAME/faults/FAULT/... -> fault FAULT."""
    parts = Path(folder).parts[1:]
    if len(parts) >= 2 and parts[0] == "spec":
        return parts[1]
    if len(parts) >= 2 and parts[0] == "faults":
        return f"fault {parts[1]}"
    return "other"


def sample(root, stop_file, out):
    seen = {}
    while True:
        seen.update(processes(root))
        out.write_text(json.dumps({f"{pid}:{start}": value for (pid, start), value in seen.items()}))
        if stop_file.exists():
            return
        time.sleep(1)


def report(out):
    seen = json.loads(out.read_text())
    benches = {}
    for folder, own in seen.values():
        benches[bench_of(folder)] = benches.get(bench_of(folder), 0.0) + own
    for bench in sorted(benches):
        print(f"ci: cpu {bench}: {benches[bench]:.0f} s")
    print(f"ci: cpu sampled total: {sum(benches.values()):.0f} s")


def main():
    parser = argparse.ArgumentParser(description="sample or report the CPU of the sign-off's runs")
    parser.add_argument("command", choices=("sample", "report"))
    parser.add_argument("--root", required=True, help="the sign-off's build folder")
    parser.add_argument("--out", required=True, help="the samples' file")
    parser.add_argument("--stop", help="file whose presence ends the sampling")
    args = parser.parse_args()
    root, out = Path(args.root).resolve(), Path(args.out)
    if args.command == "sample":
        root.mkdir(parents=True, exist_ok=True)
        sample(root, Path(args.stop), out)
    else:
        report(out)


if __name__ == "__main__":
    main()
