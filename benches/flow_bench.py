#!/usr/bin/env python3
# Flow bench: the logic through the stock OpenROAD flow

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
RUN = Path("sky130hd") / "ophid_logic" / "base"
CORNERS = ("slow", "fast")


def log(message):
    print(f"flow: {message}", flush=True)


def fail(message):
    print(f"flow: error: {message}", file=sys.stderr, flush=True)
    sys.exit(2)


def read_report(path):
    if not path.is_file():
        raise ValueError(f"the flow wrote no {path.relative_to(WORK)}")
    return path.read_text(errors="replace")


def metric(metrics, key):
    """A figure of the flow's metrics file, which must be a finite number."""
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value or abs(value) == float("inf"):
        raise ValueError(f"the metrics hold no number for {key}")
    return value


def count_drc(text):
    """Violations in the detailed router's DRC report, one 'violation type' line each."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def count_antenna(text):
    """Nets and pins that break the antenna rule at the router's last check_antennas."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", text, re.MULTILINE)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.", text, re.MULTILINE)
    if not nets or not pins:
        raise ValueError("the router's log has no antenna check of nets and pins")
    return int(nets[-1]), int(pins[-1])


def count_electrical(text):
    """Slew, capacitance and fanout violations from the final report's own counts."""
    counts = {}
    for name, label in (("slew", "max slew"), ("capacitance", "max cap"), ("fanout", "max fanout")):
        match = re.search(rf"^{label} violation count (\d+)$", text, re.MULTILINE)
        if match is None:
            raise ValueError(f"the final report has no {label} violation count")
        counts[name] = int(match.group(1))
    return counts


def check_corners(text):
    """The final report must have read both corners' Liberty."""
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+", text, re.MULTILINE):
            raise ValueError(f"the final report read no Liberty for the {corner} corner")


def run_flow():
    if WORK.exists():
        subprocess.run(["rm", "-rf", str(WORK)], check=True)
    WORK.mkdir(parents=True)
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"FLOW_HOME={FLOW_HOME}", "finish"]
    log(f"running the stock flow in {WORK.relative_to(ROOT)}")

    # Echo each stage as the flow starts it, and keep the whole output
    started = time.monotonic()
    with open(WORK / "flow.log", "w") as output:
        process = subprocess.Popen(command, cwd=WORK, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            stage = re.match(r"^Running (\S+), stage (\S+)", line)
            if stage:
                log(f"{time.monotonic() - started:5.0f} s  {stage.group(2)}")
        process.wait()
    if process.returncode != 0:
        tail = (WORK / "flow.log").read_text(errors="replace").splitlines()[-20:]
        fail(f"the flow stopped with exit code {process.returncode}:\n" + "\n".join(tail))


def read_figures():
    """Slacks and violation counts from the reports of the run in build/flow."""
    logs = WORK / "logs" / RUN
    reports = WORK / "reports" / RUN
    check_corners(read_report(logs / "6_report.log"))
    metrics = json.loads(read_report(logs / "6_report.json"))
    setup = metric(metrics, "finish__timing__setup__ws")
    hold = metric(metrics, "finish__timing__hold__ws")

    # The DRC report is empty when the router leaves no violation, so its count must match the router's own
    drc = count_drc(read_report(reports / "5_route_drc.rpt"))
    route_metrics = json.loads(read_report(logs / "5_2_route.json"))
    drc_metric = metric(route_metrics, "detailedroute__route__drc_errors")
    if drc != drc_metric:
        raise ValueError(f"the DRC report lists {drc} violations and the router's metrics {drc_metric}")

    antenna_nets, antenna_pins = count_antenna(read_report(logs / "5_2_route.log"))
    electrical = count_electrical(read_report(reports / "6_finish.rpt"))
    counts = {"routing DRC": drc, "antenna nets": antenna_nets, "antenna pins": antenna_pins,
              "max slew": electrical["slew"], "max capacitance": electrical["capacitance"],
              "max fanout": electrical["fanout"]}
    return setup, hold, counts


def main():
    started = time.monotonic()
    if not (FLOW_HOME / "Makefile").is_file():
        fail(f"no OpenROAD flow at {FLOW_HOME}")
    run_flow()

    try:
        setup, hold, counts = read_figures()
    except ValueError as error:
        fail(str(error))

    log(", ".join(f"{name} {count}" for name, count in counts.items()))
    log(f"took {time.monotonic() - started:.0f} s")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {sum(counts.values())}")


if __name__ == "__main__":
    main()
