#!/usr/bin/env python3
# Logic bench: cocotb cases around the loop model, and the reset test

import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ophid_logic.sv"
CASES = ROOT / "tests" / "logic_tb"
BUILD = ROOT / "build" / "logic_bench"
CASE_NAMES = ["cold_start", "speed_sweep", "calibration_fails", "lock_loss", "standby_wake", "conf_changes",
              "override_codes", "reset_mid_sequence", "temperature_ramp", "slow_ramp", "supply_steps",
              "slew_window", "feedback_stop", "trim_steps"]


def log(message):
    print(f"logic: {message}", flush=True)


def fail(message):
    print(f"logic: error: {message}", file=sys.stderr, flush=True)
    sys.exit(2)


def parse_records(text):
    """Case records written by the cocotb cases, one JSON object a line."""
    records = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            records[record["case"]] = (int(record["failures"]), dict(record["figures"]))
        except (ValueError, KeyError, TypeError) as error:
            raise ValueError(f"garbled case record on line {number}: {error}") from error
    return records


def count_failures(records, names):
    """Failed checks of every case, with a case that left no record counted as one failure."""
    total = 0
    for name in names:
        if name in records:
            total += records[name][0]
        else:
            total += 1
    return total


def parse_unknowns(text):
    match = re.search(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    if match is None:
        raise ValueError("the reset test printed no reset_unknowns line")
    return int(match.group(1))


def run_cases():
    try:
        from cocotb_tools import runner as runner_module
    except ImportError as error:
        fail(f"cocotb 2.x is needed: {error}")
    runner = runner_module.get_runner("icarus")
    for path in (str(ROOT), str(CASES)):
        if path not in sys.path:
            sys.path.insert(0, path)
    results = BUILD / "logic_results.jsonl"
    results.unlink(missing_ok=True)

    log(f"building {RTL.relative_to(ROOT)} in {BUILD.relative_to(ROOT)}")
    runner.build(sources=[RTL], hdl_toplevel="ophid_logic", build_args=["-g2012"], timescale=("1ns", "1ps"),
                 build_dir=BUILD, always=True)
    log(f"running {len(CASE_NAMES)} cases")
    try:
        runner.test(test_module="logic_cases", hdl_toplevel="ophid_logic", build_dir=BUILD, test_dir=BUILD,
                    seed=1, extra_env={"LOGIC_RESULTS": str(results)})
    except SystemExit:
        pass
    if not results.exists():
        fail("the cases wrote no results")
    return parse_records(results.read_text())


def run_reset_test():
    vvp = BUILD / "reset_tb.vvp"
    log("running the reset test")
    subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(vvp), str(CASES / "reset_tb.sv"), str(RTL)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    for line in result.stdout.splitlines():
        if line.startswith("reset_tb:"):
            log(line.removeprefix("reset_tb: "))
    if result.returncode != 0:
        fail("the reset test did not finish: " + result.stderr[-1000:])
    return parse_unknowns(result.stdout)


def main():
    started = time.monotonic()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    BUILD.mkdir(parents=True, exist_ok=True)

    unknowns = run_reset_test()
    records = run_cases()
    failures = count_failures(records, CASE_NAMES)

    # Per-case summary
    for name in CASE_NAMES:
        if name in records:
            count, figures = records[name]
            log(f"{name}: {count} failed checks " + " ".join(f"{key}={value}" for key, value in figures.items()))
        else:
            log(f"{name}: no record, counted as one failure")

    cold = records.get("cold_start", (0, {}))[1].get("cold_lock_us")
    slew = records.get("supply_steps", (0, {}))[1].get("slew_relock_us")
    ramp = records.get("slow_ramp", (0, {}))[1].get("ramp_locked_above_us")
    log(f"took {time.monotonic() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    if cold is not None:
        print(f"cold_lock_us = {cold}")
    if slew is not None:
        print(f"slew_relock_us = {slew}")
    if ramp is not None:
        print(f"ramp_locked_above_us = {ramp}")


if __name__ == "__main__":
    main()
