#!/usr/bin/env python3
# Local loop margins of the analog blocks

import concurrent.futures
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

# Each loop is opened at one gate: a 1 kH inductor keeps the operating point and a
# 1 F capacitor feeds the ac source to the gate alone. That break drops the gate's
# own load from the node that drives it, so every loop is also measured by double
# injection at the same gate (a 0 V source in the gate wire and a current source
# into the gate), which keeps every load. Each row takes the smaller margin.
# sign -1 is a negative-feedback loop, judged by phase margin at crossover.
# sign +1 is a positive-feedback loop, judged by its largest return gain.
LOOPS = [
    ("gm_vprop", "gm", "XMf1", -1),
    ("gm_vcm", "gm", "XMfb2", -1),
    ("vcm_buffer", "cp", "XMvc", -1),
    ("bias_ctat", "bias", "XMb", -1),
    ("bias_core", "bias", "XMP1", +1),
]

# pump settings: idle at code 32, or up or dn held at code 9 (about 0.3 V on R)
CASES = {
    "idle": dict(up=0, dn=0, code=32),
    "up": dict(up=1, dn=0, code=9),
    "dn": dict(up=0, dn=1, code=9),
}

FREQUENCIES = ".ac dec 50 1k 100g"
# one ngspice may use this much CPU, far above its measured cost of a few seconds
CPU_SECONDS = 600


class LoopError(Exception):
    pass


def log(message):
    print(f"local_loops: {message}", flush=True)


def fail(message):
    print(f"local_loops: error: {message}", file=sys.stderr, flush=True)
    sys.exit(2)


# Netlist editing

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def extract_subckt(text, name):
    found = None
    for number, line in enumerate(logical_lines(text)):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if found is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                found = [line]
        else:
            found.append(line)
            if keyword == ".subckt":
                raise LoopError(f"subcircuit {name} holds a nested .subckt at line {number + 1}")
            if keyword == ".ends":
                return found
    if found is None:
        raise LoopError(f"no subcircuit {name} in the netlist")
    raise LoopError(f"subcircuit {name} has no .ends")


def split_ports(header):
    words = header.split()
    ports = [word for word in words[2:] if "=" not in word]
    params = [word for word in words[2:] if "=" in word]
    return words[1], ports, params


def break_gate(text, cell, device, new_name):
    """Copy subcircuit cell as new_name with the gate of device on port loop_inject.

    The copy has two ports more than the cell, loop_inject and loop_return, and
    loop_return is the node that the gate was on.
    """
    lines = extract_subckt(text, cell)
    _, ports, params = split_ports(lines[0])
    if "loop_inject" in ports or "loop_return" in ports:
        raise LoopError(f"{cell} already has a port named loop_inject or loop_return")
    body = []
    gate = None
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].lower() == device.lower():
            if gate is not None:
                raise LoopError(f"{device} appears twice in {cell}")
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 5 or "fet" not in nodes[4].lower():
                raise LoopError(f"{device} in {cell} is not a four-terminal kit MOSFET")
            gate = nodes[1]
            words[2] = "loop_inject"
            line = " ".join(words)
        body.append(line)
    if gate is None:
        raise LoopError(f"no device {device} in {cell}")
    header = " ".join([".subckt", new_name] + ports + ["loop_inject", "loop_return"] + params)
    # Tie loop_return to the gate node with a 0 V probe, because the node may already be a port.
    probe = f"Vloop_probe loop_return {gate} 0"
    return "\n".join([header] + body + [probe, f".ends {new_name}"]) + "\n", gate


# Margins

def margins(frequency, gain, sign):
    """Phase margin, crossover and gain margin of return ratio gain = v(return)/v(inject).

    A negative-feedback loop uses T = -gain. Its phase margin is the smallest of
    180 + phase(T) over every frequency where |T| falls through 1.
    """
    loop = -gain if sign < 0 else gain
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # start the unwrapped phase near 0 at the lowest frequency
    phase -= 360 * np.round(phase[0] / 360)
    if sign > 0:
        peak = int(np.argmax(magnitude))
        return dict(peak_db=20 * np.log10(magnitude[peak]), peak_mhz=frequency[peak] / 1e6,
                    dc_db=20 * np.log10(magnitude[0]))
    if magnitude[0] <= 1:
        raise LoopError("loop gain is below 1 at the lowest frequency, no crossover")
    db = 20 * np.log10(magnitude)
    falls = np.nonzero((db[:-1] > 0) & (db[1:] <= 0))[0]
    if len(falls) == 0:
        raise LoopError("loop gain never falls through 1 within the sweep")
    results = []
    for k in falls:
        share = db[k] / (db[k] - db[k + 1])
        crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        results.append((180 + angle, crossing))
    margin, crossover = min(results)
    # Gain margin where the phase first reaches -180 above the first crossover. If it
    # never does within the sweep, the loss at the top of the sweep is a lower bound.
    above = np.nonzero((frequency > results[0][1]) & (phase <= -180))[0]
    if len(above):
        k = above[0]
        if k > 0 and phase[k - 1] > -180:
            share = (phase[k - 1] + 180) / (phase[k - 1] - phase[k])
            gain_margin = -(db[k - 1] + share * (db[k] - db[k - 1]))
        else:
            gain_margin = -db[k]
    else:
        gain_margin = -db[-1]
    return dict(margin_deg=margin, crossover_mhz=crossover / 1e6, gain_margin_db=gain_margin,
                dc_db=db[0])


def double_injection(voltage_run, current_run):
    """Return ratio from the voltage and current injection runs at one break.

    voltage_run is (v(return), v(gate)) with the series source on, current_run is
    (current from the driving node toward the gate, current into the gate) with the
    current source on. The result is minus the loop gain, as from the L-C break.
    """
    v_return, v_gate = voltage_run
    i_return, i_gate = current_run
    ratio_v = -v_return / v_gate
    ratio_i = -i_return / i_gate
    loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
    return -loop


def read_ac(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + 2 * count or data.shape[0] < 10:
        raise LoopError(f"{path} holds {data.shape[0]} by {data.shape[1]} values, not {count} loops")
    frequency = data[:, 0]
    gains = [data[:, 2 * k + 1] + 1j * data[:, 2 * k + 2] for k in range(count)]
    return frequency, gains


# Testbench

def environment(name, cells, pump):
    """Subcircuit of the chip's analog chain around one broken cell."""
    code = [(pump["code"] >> bit) & 1 for bit in range(6)]
    level = {0: "0", 1: "vdd"}
    up, dn = pump["up"], pump["dn"]
    pump_pins = [level[up], level[1 - up], level[dn], level[1 - dn]] + [level[bit] for bit in code]
    pump_extra = gm_extra = bias_extra = ""
    if cells["cp"] != "cp":
        pump_extra = " inj ret"
    if cells["gm"] != "gm":
        gm_extra = " inj ret"
    if cells["bias"] != "bias":
        bias_extra = " inj ret"
    dac = ["0"] * 10 + ["vdd"]
    return "\n".join([
        f".subckt env_{name} inj ret vdd",
        f"xbias vdd ib_cp ib_gm ib_dac ib_t2d ib_vcm ib_ring vdd 0{bias_extra} {cells['bias']}",
        "xlt2d ib_t2d ib_t2d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"xcp {' '.join(pump_pins)} ib_cp ib_vcm vprop vcm vdd 0{pump_extra} {cells['cp']}",
        f"xgm vprop vcm ib_gm 0 tail vdd 0{gm_extra} {cells['gm']}",
        f"xidac {' '.join(dac)} ib_dac tail vdd 0 idac",
        "xvco tail ib_ring 0 0 0 0 vdd 0 clk vdd 0 vco",
        "cwtail tail 0 10f",
        f".ends env_{name}",
    ])


def deck(header, netlist_path, broken, case, pump):
    lines = [f"* OPHID local loops, pump {case}", f".include {header}", f".include {netlist_path}"]
    lines += [text for text, _ in broken.values()]
    lines.append("vsupply vdd 0 {vdd}")
    for name, cell, _, _ in LOOPS:
        cells = {"bias": "bias", "cp": "cp", "gm": "gm"}
        cells[cell] = f"{cell}_{name}"
        lines.append(environment(name, cells, pump))
        lines += [
            f"x{name} inj_{name} ret_{name} vdd env_{name}",
            f"lbreak_{name} ret_{name} inj_{name} 1k",
            f"cfeed_{name} feed_{name} inj_{name} 1",
            f"vfeed_{name} feed_{name} 0 dc 0 ac 1",
            f"xd{name} dinj_{name} dret_{name} vdd env_{name}",
            f"vprobe_{name} dinj_{name} dret_{name} dc 0 ac 1",
            f"iprobe_{name} 0 dinj_{name} dc 0 ac 0",
        ]
    names = [name for name, _, _, _ in LOOPS]
    ratios = " ".join(f"v(ret_{name})/v(inj_{name})" for name in names)
    voltages = " ".join(f"v(dret_{name}) v(dinj_{name})" for name in names)
    currents = " ".join(f"ireturn_{name} igate_{name}" for name in names)
    swap = []
    for name in names:
        swap += [f"alter @vprobe_{name}[acmag] = 0", f"alter @iprobe_{name}[acmag] = 1"]
    # current from the driving node toward the gate, and into the gate with the 1 A injected
    split = []
    for name in names:
        split += [f"let ireturn_{name} = -i(vprobe_{name})", f"let igate_{name} = 1 - i(vprobe_{name})"]
    sweep = FREQUENCIES.lstrip(".")
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "print v(xgm_vcm.vprop) v(xgm_vcm.vcm) v(xgm_vcm.tail)",
        sweep,
        "set wr_singlescale",
        f"wrdata ac_{case}.txt {ratios}",
        f"wrdata volt_{case}.txt {voltages}",
    ] + swap + [
        sweep,
    ] + split + [
        f"wrdata curr_{case}.txt {currents}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def limit_cpu():
    resource.setrlimit(resource.RLIMIT_CPU, (CPU_SECONDS, CPU_SECONDS))


def run(folder, case, text):
    path = folder / f"local_loops_{case}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, preexec_fn=limit_cpu)
    output = result.stdout + result.stderr
    path.with_suffix(".log").write_text(output)
    bad = [line for line in output.splitlines()
           if re.search(r"\berror\b|aborted|singular matrix|timestep too small", line, re.I)
           and "no error" not in line.lower()]
    if result.returncode != 0 or bad:
        raise LoopError(f"ngspice failed on {path.name} (exit {result.returncode}): "
                           + "; ".join(bad[:3]))
    found = re.search(r"v\(xgm_vcm\.vprop\)\s*=\s*(\S+).*?v\(xgm_vcm\.vcm\)\s*=\s*(\S+)"
                      r".*?v\(xgm_vcm\.tail\)\s*=\s*(\S+)", output, re.S | re.I)
    if not found:
        raise LoopError(f"no operating point in {path.name}")
    vprop, vcm, tail = (float(value) for value in found.groups())
    log(f"pump {case}: vprop - vcm {1e3 * (vprop - vcm):.1f} mV, vcm {vcm:.3f} V, tail {tail:.3f} V")
    count = len(LOOPS)
    frequency, gains = read_ac(folder / f"ac_{case}.txt", count)
    volt_frequency, volts = read_ac(folder / f"volt_{case}.txt", 2 * count)
    curr_frequency, currents = read_ac(folder / f"curr_{case}.txt", 2 * count)
    if not (np.array_equal(frequency, volt_frequency) and np.array_equal(frequency, curr_frequency)):
        raise LoopError(f"the ac runs of {path.name} have different frequencies")
    injected = [double_injection(volts[2 * k:2 * k + 2], currents[2 * k:2 * k + 2]) for k in range(count)]
    return frequency, gains, injected


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing environment " + ", ".join(missing) + " (run it through signoff)")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    for path in (header, netlist_path):
        if not path.is_file():
            fail(f"{path} does not exist")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    # Break each loop in a copy of its cell
    text = netlist_path.read_text()
    broken = {}
    try:
        for name, cell, device, _ in LOOPS:
            broken[name] = break_gate(text, cell, device, f"{cell}_{name}")
            log(f"{name}: {device} of {cell} broken at its gate on {broken[name][1]}")
    except LoopError as error:
        fail(str(error))

    # Run the three pump settings one after another. Each deck holds ten whole chains and
    # takes about 2.6 GB, and nine of them side by side ran the machine out of memory.
    log(f"ac runs at {corner}")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        jobs = {case: pool.submit(run, folder, case, deck(header, netlist_path, broken, case, pump))
                for case, pump in CASES.items()}
        for case, job in jobs.items():
            try:
                results[case] = job.result()
            except LoopError as error:
                fail(str(error))

    # Judge every loop at its worst pump setting and method
    figures = {}
    for index, (name, _, _, sign) in enumerate(LOOPS):
        found = {}
        for case, (frequency, gains, injected) in results.items():
            for method, gain in (("break", gains[index]), ("injection", injected[index])):
                try:
                    found[case, method] = margins(frequency, gain, sign)
                except LoopError as error:
                    fail(f"{name}, pump {case}, {method}: {error}")
                item = found[case, method]
                if sign < 0:
                    log(f"{name}, pump {case}, {method}: {item['margin_deg']:.1f} deg at "
                        f"{item['crossover_mhz']:.1f} MHz, gain margin {item['gain_margin_db']:.1f} dB, "
                        f"dc {item['dc_db']:.1f} dB")
                else:
                    log(f"{name}, pump {case}, {method}: largest return gain {item['peak_db']:.2f} dB at "
                        f"{item['peak_mhz']:.3g} MHz, dc {item['dc_db']:.2f} dB")
        if sign < 0:
            for method in ("break", "injection"):
                worst = min((item for (_, kind), item in found.items() if kind == method),
                            key=lambda item: item["margin_deg"])
                figures[f"{name}_{method}_margin_deg"] = worst["margin_deg"]
            worst = min(found.values(), key=lambda item: item["margin_deg"])
            figures[f"{name}_margin_deg"] = worst["margin_deg"]
            figures[f"{name}_crossover_mhz"] = worst["crossover_mhz"]
            figures[f"{name}_gain_margin_db"] = min(item["gain_margin_db"] for item in found.values())
        else:
            figures[f"{name}_gain_db"] = max(item["peak_db"] for item in found.values())
    figures["gm_margin_deg"] = min(figures["gm_vprop_margin_deg"], figures["gm_vcm_margin_deg"])
    figures["gm_gain_margin_db"] = min(figures["gm_vprop_gain_margin_db"], figures["gm_vcm_gain_margin_db"])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)


if __name__ == "__main__":
    main()
