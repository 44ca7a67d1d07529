#!/usr/bin/env python3
# Closed-loop lock run

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loopmeas  # noqa: E402

FREF = 50e6
TREF = 1 / FREF
ALPHA = 0.20
ZETA = 1.2
BETA = (ALPHA / (2 * ZETA)) ** 2
ICP_LSB = 2.5e-6
DAC_BITS = 11
BAND_BITS = 5
GUARD = (256, 1791)
# fbdiv gives its first fb edge N + 1 ring cycles after sync falls
FB_LATENCY = 1
# bridge, kit buffer and divider retiming from a ref edge to the divider
LOGIC_DELAY = 0.2e-9
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4")

# Logic output vector, bit order of the d_cosim wrapper
OUTPUTS = (
    [f"dac{i}" for i in range(11)] + [f"band{i}" for i in range(5)]
    + [f"icp{i}" for i in range(6)] + [f"ratio{i}" for i in range(5)]
    + [f"n{i}" for i in range(5)]
    + ["sync", "cal", "t2d_clr", "pfd_clr", "ring_en", "bias_en", "sel0", "sel1", "oe"]
)
# Outputs that move during the run get a kit buffer for real edges; the static
# codes are driven by the bridges directly to keep the deck small.
BUFFERED = [f"dac{i}" for i in range(11)] + ["sync", "t2d_clr", "pfd_clr", "ring_en"]
INPUTS = ["ref_buf", "rst_n"] + [f"cnt{i}" for i in range(10)] + ["sign", "ovr"]


def log(message):
    print(f"loop: {message}", flush=True)


def fail(message):
    print(f"loop: error: {message}", file=sys.stderr, flush=True)
    sys.exit(2)


class Corner:
    def __init__(self):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            fail("missing environment " + ", ".join(missing) + " (run it through signoff)")
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ["SIGNOFF_CORNER"]
        for path in (self.header, self.netlist):
            if not path.is_file():
                fail(f"{path} does not exist")


# ngspice

def write_spiceinit(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n"
    )


def run_ngspice(folder, deck_name, text, minutes):
    deck = folder / deck_name
    deck.write_text(text)
    log_path = deck.with_suffix(".log")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
            timeout=minutes * 60,
        )
    except subprocess.TimeoutExpired:
        fail(f"{deck_name} ran past {minutes} minutes")
    log_path.write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if re.search(r"\berror\b|aborted|singular matrix|timestep too small", line, re.I)
           and "no error" not in line.lower()]
    if result.returncode != 0 or bad:
        fail(f"ngspice failed on {deck_name} (exit {result.returncode}): "
             + "; ".join(bad[:3]) + f"; see {log_path}")
    return result.stdout


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


# Tail chain tuning

def tuning_deck(corner, runs, behavioural_free=True):
    vdd = corner.vdd
    lines = [
        f"* OPHID tail tuning at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        ".option method=trap klu",
        "vsupply vdd 0 {vdd}",
        "ven bias_en 0 {vdd}",
        "vring ring_en 0 pwl(0 0 1n 0 1.05n {vdd})",
        "xbias bias_en ib_cp ib_gm ib_dac ib_t2d ib_vcm vdd 0 bias",
        "* idle pump sets vprop to vcm through its own resistor",
        "xcp 0 vdd 0 vdd 0 0 0 0 0 0 ib_cp ib_vcm vprop vcm vdd 0 cp",
        "iinj 0 vprop dc 0",
        "xgm vprop vcm ib_gm tail vdd 0 gm",
        "xidac " + " ".join(f"d{i}" for i in range(DAC_BITS)) + " ib_dac tail vdd 0 idac",
        "vtail tail_ring tail 0",
        "xvco tail_ring " + " ".join(f"b{i}" for i in range(BAND_BITS)) + " ring_en clk vdd 0 vco",
        "* converter bias input",
        "xt2dload ib_t2d ib_t2d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "* ring clock load of the dividers and converter",
        "cclk clk 0 30f",
    ]
    lines += [f"vd{i} d{i} 0 0" for i in range(DAC_BITS)]
    lines += [f"vb{i} b{i} 0 0" for i in range(BAND_BITS)]
    lines += [".control", "set num_threads=1"]
    for index, (band, code, inject) in enumerate(runs):
        for i, bit in enumerate(bits(code, DAC_BITS)):
            lines.append(f"alter vd{i} dc={bit * vdd}")
        for i, bit in enumerate(bits(band, BAND_BITS)):
            lines.append(f"alter vb{i} dc={bit * vdd}")
        lines.append(f"alter iinj dc={inject}")
        lines += [
            "tran 15p 25n 0 15p",
            "let ta = -1",
            "let tb = -1",
            f"meas tran ta when v(clk)={vdd / 2} rise=3",
            f"meas tran tb when v(clk)={vdd / 2} rise=11",
            "let itail = -1",
            "meas tran itail avg i(vtail) from=ta to=tb",
            f'echo "TUNE {index} $&ta $&tb $&itail"',
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_tuning(corner, folder, runs):
    text = run_ngspice(folder, "tune.sp", tuning_deck(corner, runs), minutes=15)
    freqs, currents = {}, {}
    for match in re.finditer(r"^TUNE (\d+) (\S+) (\S+) (\S+)$", text, re.M):
        index, start, stop, current = int(match[1]), float(match[2]), float(match[3]), float(match[4])
        if start <= 0 or stop <= start or current <= 0:
            fail(f"tuning run {runs[index]} gave no clock (ta={start}, tb={stop}, itail={current})")
        freqs[index] = 8 / (stop - start)
        currents[index] = current
    if len(freqs) != len(runs):
        fail(f"tuning deck printed {len(freqs)} of {len(runs)} frequencies")
    return [freqs[i] for i in range(len(runs))], [currents[i] for i in range(len(runs))]


def loop_gains(kdac, kprop, n):
    """Pump code, Ki shift and discharge ratio for alpha = 0.20 and zeta = 1.2.

    alpha = Kprop Icp Tref / N and beta = Ki (64/m) Kdac Tref, Ki = 2^ki / 4.
    Returns None when the ring's gains lie outside what the codes can reach.
    """
    if kdac <= 0 or kprop <= 0:
        return None
    icp = round(ALPHA * n / (TREF * kprop) / ICP_LSB)
    if not 1 <= icp <= 63:
        return None
    for ki in range(0, 5):
        ratio = round((2 ** ki / 4) * 64 * kdac * TREF / BETA)
        if 8 <= ratio <= 31:
            alpha = kprop * icp * ICP_LSB * TREF / n
            beta = (2 ** ki / 4) * (64 / ratio) * kdac * TREF
            return icp, ki, ratio, alpha, beta
    return None


def trim(corner, folder, n):
    """Pick band and preset like the calibration would, and set icp and ratio."""
    target = n * FREF
    mids = {}

    def mid_code(band):
        if band not in mids:
            mids[band] = measure_tuning(corner, folder, [(band, 1024, 0.0)])[0][0]
            log(f"band {band:2d} at mid-code: {mids[band] / 1e6:8.1f} MHz")
        return mids[band]

    # binary search for the two bands around the target, a higher band being slower
    low, high = 0, 2 ** BAND_BITS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if mid_code(middle) >= target:
            low = middle
        else:
            high = middle
    if not mid_code(high) <= target <= mid_code(low):
        fail(f"{target / 1e6:.0f} MHz lies outside the bands at mid-code")
    best = min((low, high), key=lambda band: abs(mids[band] - target))

    inject = 20e-6
    (low, high, pushed), (tail_low, tail_high, _) = measure_tuning(
        corner, folder, [(best, 768, 0.0), (best, 1280, 0.0), (best, 1024, inject)])
    kdac = (high - low) / 512
    if kdac <= 0:
        fail(f"ring does not speed up with the DAC code in band {best}")
    # quadratic through the three codes
    codes = [768, 1024, 1280]
    freqs = [low, mids[best], high]
    a = ((freqs[2] - freqs[1]) / 256 - (freqs[1] - freqs[0]) / 256) / 512
    b = (freqs[1] - freqs[0]) / 256 - a * (codes[1] + codes[0])
    c = freqs[0] - a * codes[0] ** 2 - b * codes[0]
    disc = b * b - 4 * a * (c - target)
    if abs(a) > 1e-3 and disc >= 0:
        roots = [(-b + sign * disc ** 0.5) / (2 * a) for sign in (1, -1)]
        preset = min(roots, key=lambda root: abs(root - 1024))
    else:
        preset = 1024 + (target - mids[best]) / kdac
    preset = int(round(preset))
    if not GUARD[0] <= preset <= GUARD[1]:
        fail(f"preset code {preset} of band {best} lies outside the guard window {GUARD}")

    # proportional gain per amp of pump current, through the pump's own resistor
    kprop = (pushed - mids[best]) / inject
    gains = loop_gains(kdac, kprop, n)
    if gains is None:
        fail(f"no icp, Ki and m fit Kdac = {kdac / 1e3:.1f} kHz and Kprop = {kprop / 1e12:.3f} MHz/uA")
    icp, ki, ratio, alpha, beta = gains
    log(f"band {best}, preset code {preset}, Kdac {kdac / 1e3:.1f} kHz per step, "
        f"Kprop {kprop / 1e12:.3f} MHz/uA")
    log(f"icp code {icp} (alpha {alpha:.3f}), m {ratio}, ki {ki} (beta {beta:.5f}, "
        f"zeta {alpha / (2 * beta ** 0.5):.2f})")
    return {"band": best, "integ": preset, "icp": icp, "ratio": ratio, "ki": ki,
            "freq": mids[best] + kdac * (preset - 1024), "kdac": kdac, "kprop": kprop,
            "table": (low, mids[best], high), "tail": (tail_low, tail_high)}


# Logic

def build_logic(folder, presets, n, sync_cycles):
    vvp = folder / "logic.vvp"
    parameters = {
        "BAND": presets["band"], "ICP": presets["icp"], "RATIO": presets["ratio"],
        "INTEG": presets["integ"], "N": n, "POST": 0, "KI": presets["ki"],
        "CLOSED": 0, "SYNC_CYCLES": sync_cycles, "PRESET_BIAS": 1,
    }
    command = ["iverilog", "-g2012", "-s", "ophid_cosim", "-o", str(vvp)]
    command += [f"-Pophid_cosim.{key}={value}" for key, value in parameters.items()]
    command += [str(ROOT / "rtl" / "ophid_logic.sv"), str(ROOT / "benches" / "cosim" / "ophid_cosim.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail("iverilog failed: " + result.stderr.strip())
    return vvp


def kit_cells(folder):
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not source.is_file():
        fail(f"kit cell library {source} is missing")
    text = source.read_text()
    parts = []
    for cell in KIT_CELLS:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
        if not match:
            fail(f"{cell} not found in {source}")
        parts.append(match.group(0))
    path = folder / "kit_cells.spice"
    path.write_text("* Copied at run time from the kit's sky130_fd_sc_hd netlist\n" + "\n".join(parts) + "\n")
    return path


# Lock run

def reference_pwl(vdd, edges, tstop):
    """Reference source with rising edges at the given times, 50% duty, 50 ps edges."""
    points = [(0.0, 0.0)]
    edge = 50e-12
    for t in edges:
        points += [(t, 0.0), (t + edge, vdd), (t + TREF / 2, vdd), (t + TREF / 2 + edge, 0.0)]
    points.append((max(tstop, points[-1][0] + 1e-9), 0.0))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def driven(name):
    return f"o_{name}" if name in BUFFERED else name


def reset_values(presets, n):
    """Logic outputs while in reset, with the bias held on."""
    values = {"sync": 1, "cal": 0, "t2d_clr": 1, "pfd_clr": 1, "ring_en": 0, "bias_en": 1,
              "sel0": 0, "sel1": 0, "oe": 0}
    for prefix, value, count in (("dac", presets["integ"], 11), ("band", presets["band"], 5),
                                 ("icp", presets["icp"], 6), ("ratio", presets["ratio"], 5),
                                 ("n", n, 5)):
        for i, bit in enumerate(bits(value, count)):
            values[f"{prefix}{i}"] = bit
    return values


def loop_deck(corner, folder, vvp, kit, presets, n, behavioural, sync_cycles, cycles, step):
    vdd = corner.vdd
    fvco = presets["freq"]
    first = 10e-9
    # the divider starts at the edge after sync falls, so the reference edge that it is
    # compared with is moved earlier by the step to start the run with fb late
    release = first + sync_cycles * TREF
    natural = (n + FB_LATENCY) / fvco - TREF + LOGIC_DELAY
    step = max(0.0, step - natural)
    edges = [first + k * TREF for k in range(sync_cycles + 1)]
    edges += [release + k * TREF - step for k in range(1, cycles + 1)]
    tstop = edges[-1] + TREF / 2
    tmax = 1 / (50 * fvco)

    reset = reset_values(presets, n)
    low = [name for name in OUTPUTS if not reset[name]]
    high = [name for name in OUTPUTS if reset[name]]

    lines = [
        f"* OPHID lock run at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
    ]
    if behavioural:
        beh = ROOT / "benches" / "behavioural"
        lines += [f".include {beh / name}.spice" for name in ("models", "vco", "fbdiv", "postdiv", "outbuf")]
        f_low, f_mid, f_high = presets["table"]
        # control is the tail current in mA, as the tuning runs measured it
        tail_low, tail_high = presets["tail"]
        lines += [
            f".model ophid_beh_osc d_osc(cntl_array=[{tail_low * 1e3:.6f} {tail_high * 1e3:.6f}]"
            f" freq_array=[{f_low:.6e} {f_high:.6e}]"
            " duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
            f".model ophid_beh_fdiv d_fdiv(div_factor={n} high_cycles=4 i_count=1 rise_delay=1e-12 fall_delay=1e-12)",
        ]
    lines += [
        f".include {ROOT / 'spice' / 'ophid.spice'}",
        f".include {kit}",
        "* KLU saves about a quarter of the run time. Device bypass would save as much,",
        "* but it lets the operating point settle on a false solution here.",
        ".option method=trap klu",
        "",
        "* supplies: the PLL alone on vsupply",
        "vsupply vdd 0 {vdd}",
        "vdigital vdd_logic 0 {vdd}",
        "",
        "* reference through a kit buffer",
        f"vref ref_src 0 pwl({reference_pwl(vdd, edges, tstop)})",
        "xrefbuf ref_src 0 0 vdd_logic vdd_logic ref_buf sky130_fd_sc_hd__buf_4",
        "vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})",
        "",
        "* logic under d_cosim, whose vectors are listed from the top bit down",
        "ain [" + " ".join(INPUTS) + "] [" + " ".join(f"l_{name}" for name in INPUTS) + "] ophid_adc",
        "alogic [" + " ".join(f"l_{name}" for name in reversed(INPUTS)) + "] [l_spare1 l_spare0 l_lol l_locked "
        + " ".join(f"l_{name}" for name in reversed(OUTPUTS)) + "] null ophid_logic",
        "",
        "* The cosimulated logic drives its outputs only from 10 ps on, so the operating",
        "* point would see them all low. An OR with a start signal that rises at 20 ps",
        "* holds the outputs that reset high at 1 from time 0.",
        "vstart start 0 pwl(0 0 20p 0 21p {vdd})",
        "astart [start] [d_start] ophid_adc",
        "astartn d_start d_start_n ophid_inv",
    ]
    lines += [f"aor_{name} [l_{name} d_start_n] r_{name} ophid_or" for name in high]
    lines += [
        "aout [" + " ".join(f"l_{name}" for name in low) + " " + " ".join(f"r_{name}" for name in high)
        + "] [" + " ".join(driven(name) for name in low + high) + "] ophid_dac",
        f".model ophid_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f".model ophid_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)",
        ".model ophid_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        ".model ophid_or d_or(rise_delay=1e-12 fall_delay=1e-12)",
        f'.model ophid_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        "",
        "* logic outputs through kit buffers",
    ]
    lines += [f"xb_{name} o_{name} 0 0 vdd_logic vdd_logic {name} sky130_fd_sc_hd__buf_1" for name in BUFFERED]
    ports = (["ref_buf"] + [f"dac{i}" for i in range(11)] + [f"band{i}" for i in range(5)]
             + [f"icp{i}" for i in range(6)] + [f"ratio{i}" for i in range(5)] + [f"n{i}" for i in range(5)]
             + ["sync", "cal", "t2d_clr", "pfd_clr", "ring_en", "bias_en", "sel0", "sel1", "oe"]
             + [f"cnt{i}" for i in range(10)] + ["sign", "ovr", "fb", "vprop", "clk_out", "vdd", "0"])
    lines += [
        "",
        "* the PLL, output into 50 fF",
        "xpll " + " ".join(ports) + " ophid",
        "cload clk_out 0 50f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {tmax:.3e} {tstop:.6e} 0 {tmax:.3e}",
        "wrdata loop.dat v(ref_buf) v(fb) v(clk_out) i(vsupply) v(vprop)",
        ".endc",
        ".end",
        "",
    ]
    closing = edges[sync_cycles] + TREF / 2
    return "\n".join(lines), closing


def main():
    parser = argparse.ArgumentParser(description="closed-loop lock run of the whole PLL")
    parser.add_argument("--n", type=int, default=24)
    parser.add_argument("--cycles", type=int, default=20, help="reference cycles after the loop closes")
    parser.add_argument("--step-ns", type=float, default=1.5,
                        help="phase error to start from, fb late, made up by a reference phase step")
    parser.add_argument("--sync-cycles", type=int, default=2)
    parser.add_argument("--settle-cycles", type=int, default=10)
    parser.add_argument("--tune-only", action="store_true", help="stop after the tail tuning runs")
    parser.add_argument("--behavioural", action="store_true",
                        help="behavioural ring and dividers fitted to the transistor ring")
    args = parser.parse_args()

    corner = Corner()
    folder = corner.dir
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    wall = time.time()

    log(f"corner {corner.name}, vdd {corner.vdd} V, N = {args.n}")
    log("tuning the tail chain on transistors")
    presets = trim(corner, folder, args.n)
    if args.tune_only:
        return

    log("building the logic")
    vvp = build_logic(folder, presets, args.n, args.sync_cycles)
    kit = kit_cells(folder)

    kind = "behavioural ring and dividers" if args.behavioural else "transistors"
    log(f"running the lock transient on {kind}, {args.cycles} reference cycles")
    deck, closing = loop_deck(corner, folder, vvp, kit, presets, args.n, args.behavioural,
                     args.sync_cycles, args.cycles, args.step_ns * 1e-9)
    run_ngspice(folder, "loop.sp", deck, minutes=45)

    log("measuring")
    data = folder / "loop.dat"
    try:
        figures = loopmeas.measure(data, corner.vdd, FREF, args.settle_cycles, start=closing)
    except ValueError as error:
        fail(f"measurement failed: {error}")
    plot = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "plot_lock.py"), str(data), str(folder / "lock.png"),
         "--vdd", str(corner.vdd), "--start", str(closing),
         "--label", f"loop bench, {corner.name}, {kind} (schematic)"],
        capture_output=True, text=True)
    if plot.returncode != 0:
        fail("lock plot failed: " + plot.stderr.strip())

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name in ("step_ps", "lock_ps", "spur_dbc", "power_mw"):
        print(f"{name} = {getattr(figures, name):.6g}")
    log(f"wall time {time.time() - wall:.0f} s, CPU time {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    main()
