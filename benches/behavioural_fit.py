#!/usr/bin/env python3
# Stand-in fitting for the settling run

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402
STANDIN = ROOT / "benches" / "behavioural"
STANDIN_CELLS = ("vco", "fbdiv", "postdiv", "outbuf")
STANDIN_FILES = [STANDIN / f"{cell}.spice" for cell in STANDIN_CELLS]

FREF = 50e6
DAC_BITS = 11
BAND_BITS = 5
# DAC codes across the guard window, and those between them for the side-by-side run
FIT_CODES = (256, 640, 1024, 1408, 1791)
CHECK_CODES = (448, 832, 1216, 1600)

# misfit of the quartic at its own points, and the side-by-side limits
FIT_TOLERANCE = 5e-4
RING_TOLERANCE = 2e-3
FB_TOLERANCE = 2e-12

# The transistor ring runs up to 5% fast for its first 5 ns and settles by 8 ns.
SETTLE = 8e-9
RING_PERIODS = 6
# A band spans about +-20% over the guard window, so its slowest code can run at
# two thirds of N times the reference. Each ring run lasts long enough for that.
SLOWEST_SHARE = 0.6
# the lock run's longest time step, which holds at every N
MAX_STEP = 16.7e-12
FIRST_REF = 10e-9



class FitError(Exception):
    pass


def log(message):
    print(f"standin: {message}", flush=True)


# Parameter file

def fit_quartic(table):
    """Quartic of frequency against the tail current normalised to the fitted span.

    Five points give the interpolating quartic, more a least-squares one.
    Returns (centre, half span, [c0 .. c4], worst relative misfit).
    """
    try:
        points = sorted((float(current), float(freq)) for current, freq in table)
    except (TypeError, ValueError) as error:
        raise FitError(f"table is not (current, frequency) pairs: {error}") from None
    if len(points) < 5:
        raise FitError(f"table has {len(points)} points, a quartic needs at least 5")
    currents = np.array([point[0] for point in points])
    freqs = np.array([point[1] for point in points])
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(freqs))):
        raise FitError("table holds a value that is not finite")
    if np.any(currents <= 0) or np.any(currents > 1e-2):
        raise FitError("tail currents must lie between 0 and 10 mA (given in A)")
    if np.any(freqs < 1e8) or np.any(freqs > 1e10):
        raise FitError("frequencies must lie between 100 MHz and 10 GHz (given in Hz)")
    if np.any(np.diff(currents) <= 0):
        raise FitError("two points of the table have the same tail current")
    if np.any(np.diff(freqs) <= 0):
        raise FitError("the ring does not speed up with the tail current over the table")

    centre = (currents[0] + currents[-1]) / 2
    span = (currents[-1] - currents[0]) / 2
    x = (currents - centre) / span
    coefficients = np.polyfit(x, freqs, 4)[::-1]
    misfit = float(np.max(np.abs(np.polyval(coefficients[::-1], x) / freqs - 1)))
    slopes = np.polyval(np.polyder(coefficients[::-1]), np.linspace(-1, 1, 41))
    if np.any(slopes <= 0):
        raise FitError("the fitted quartic does not rise over the whole span")
    return centre, span, [float(c) for c in coefficients], misfit


def format_params(table, band, latency, delay, ring_edge, fb_edge):
    """Text of the .param include file that the stand-ins read."""
    if not isinstance(band, int) or not 0 <= band < 2 ** BAND_BITS:
        raise FitError(f"band {band!r} is not a code of 0 to {2 ** BAND_BITS - 1}")
    if not isinstance(latency, int) or not 0 <= latency <= 4:
        raise FitError(f"divider latency {latency!r} is not a whole number of 0 to 4 cycles")
    for name, value, low, high in (("divider delay", delay, 0, 1e-9),
                                   ("ring edge", ring_edge, 5e-12, 300e-12),
                                   ("fb edge", fb_edge, 5e-12, 300e-12)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not low < value < high:
            raise FitError(f"{name} {value!r} s lies outside {low} to {high} s")
    centre, span, coefficients, misfit = fit_quartic(table)
    if misfit > FIT_TOLERANCE:
        raise FitError(f"the quartic misses a table point by {misfit * 100:.3f}%")

    lines = ["* Stand-in parameters", "* ring: tail current (A) and frequency (Hz) of the fit"]
    lines += [f"* {current:.6e} {freq:.6e}" for current, freq in sorted(table)]
    lines += [
        f".param beh_vco_band={band}",
        f".param beh_vco_i0={centre:.9e}",
        f".param beh_vco_is={span:.9e}",
    ]
    lines += [f".param beh_vco_c{i}={c:.9e}" for i, c in enumerate(coefficients)]
    lines += [
        f".param beh_vco_edge={ring_edge:.4e}",
        f".param beh_fbdiv_latency={latency}",
        f".param beh_fbdiv_delay={delay:.4e}",
        f".param beh_fbdiv_edge={fb_edge:.4e}",
        "",
    ]
    return "\n".join(lines)


def write_params(path, table, band, latency, delay, ring_edge=50e-12, fb_edge=50e-12):
    path = Path(path)
    path.write_text(format_params(table, band, latency, delay, ring_edge, fb_edge))
    return path


def ring_frequency(table, current):
    """Frequency that the stand-in gives at a tail current, as its B-source computes it."""
    centre, span, coefficients, _ = fit_quartic(table)
    x = (current - centre) / span
    clipped = min(max(x, -1.0), 1.0)
    value = sum(c * clipped ** i for i, c in enumerate(coefficients))
    slope = sum(i * c * clipped ** (i - 1) for i, c in enumerate(coefficients) if i)
    return max(value + slope * (x - clipped), 5e7)


# Netlists

def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)\n(?!\+)", text, re.M | re.S | re.I)
    if not match:
        raise FitError(f"subcircuit {cell} not found")
    return match.group(1).replace("\n+", " ").split()


def strip_cells(text, cells):
    """Netlist without the named subcircuits, so that the stand-ins replace them."""
    for cell in cells:
        pattern = rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*\n?"
        text, count = re.subn(pattern, "", text, flags=re.M | re.S | re.I)
        if count != 1:
            raise FitError(f"netlist holds {count} definitions of {cell}, expected 1")
    return text


def instance(name, cell, ports, connections):
    missing = [port for port in ports if port not in connections]
    if missing:
        raise FitError(f"no connection for {cell} port(s) {', '.join(missing)}")
    return f"{name} " + " ".join(connections[port] for port in ports) + f" {cell}"


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def standin_includes(corner, folder, params):
    """Include lines that put the stand-ins in place of the ring and dividers of a deck.

    Writes the corner's netlist without those cells into the folder, and must take the
    place of the netlist's own include, ahead of spice/ophid.spice.
    """
    if not Path(params).is_file():
        raise FitError(f"{params} does not exist, run the fit first")
    path = Path(folder) / "cells_standin.spice"
    path.write_text(strip_cells(Path(corner.netlist).read_text(), STANDIN_CELLS))
    return [f".include {params}", f".include {path}"] + [f".include {file}" for file in STANDIN_FILES]


# Corner and ngspice

class Corner:
    def __init__(self, environ=os.environ):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise FitError("missing environment " + ", ".join(missing) + " (run it through signoff)")
        self.dir = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.name = environ["SIGNOFF_CORNER"]
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise FitError(f"{path} does not exist")


# Each deck ends at its own stop time. The CPU limits catch a hang only, at about three
# times the deck's cost at its slowest corner. The ring runs took 185 s at ff_cold on the
# schematic ring and over 1100 s on the drawn ring's extraction.
def run_ngspice(folder, deck_name, text, cpu_limit=5400):
    """Run a deck and return its output and the CPU seconds that ngspice used."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    try:
        return spice.run(folder, deck_name, text, cpu_limit)
    except spice.SpiceError as error:
        raise FitError(str(error)) from None


def printed(text, names):
    """Values that ngspice printed as 'name = value', the last of each."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise FitError(f"ngspice printed no value for {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise FitError(f"garbled value {name} = {found[name]!r}") from None
    return values


def divider_deck(corner, params, band, n, current, compare=False):
    """Stand-in ring at a fixed tail current clocking the transistor fbdiv, and the stand-in
    fbdiv beside it when comparing."""
    vdd = corner.vdd
    cells = Path(corner.netlist).read_text()
    lines = [f"* OPHID feedback divider timing at {corner.name}", f".include {corner.header}",
             f".include {params}", ".include cells_ring.spice", f".include {STANDIN / 'vco.spice'}"]
    if compare:
        lines.append(".include fbdiv_standin.spice")
    connections = {"vdd": "vdd", "vss": "0", "clk": "clk", "sync": "sync",
                   **{f"n{i}": f"n{i}" for i in range(5)}}
    ring = {"vdd": "vdd", "vss": "0", "tail": "tail", "ifix": "ifix", "en": "vdd", "clk": "clk",
            **{f"band{i}": f"b{i}" for i in range(BAND_BITS)}}
    lines += [f"vb{i} b{i} 0 {bit * vdd}" for i, bit in enumerate(bits(band, BAND_BITS))]
    lines += [
        ".option method=trap klu rshunt=1e12",
        "vsupply vdd 0 {vdd}",
        f"itail tail 0 dc {current:.6e}",
        "* fixed share, as the bias block delivers it",
        "iifix vdd ifix dc 30u",
        instance("xvco", "vco", subckt_ports(cells, "vco"), ring),
        "* ring clock wire",
        "cwclk clk 0 15f",
        "* sync through two inverters, falling between two clk edges",
        "vsyncsrc syncsrc 0 pwl(0 {vdd} {tsync} {vdd} {tsync+50p} 0)",
        "xsy1p syncb syncsrc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        "xsy1n syncb syncsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        "xsy2p sync syncb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        "xsy2n sync syncb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
    ]
    lines += [f"vn{i} n{i} 0 {bit * vdd}" for i, bit in enumerate(bits(n, 5))]
    lines += [
        instance("xdut", "fbdiv", subckt_ports(cells, "fbdiv"), dict(connections, fb="fb")),
        "* PFD fb input and routing",
        "cfb fb 0 8f",
    ]
    if compare:
        lines += [instance("xstandin", "fbdiv_standin", subckt_ports(cells, "fbdiv"),
                           dict(connections, fb="fb_standin")),
                  "cfbs fb_standin 0 8f"]
    return "\n".join(lines)


def divider_control(vdd, n, period, compare, step):
    # sync falls half a period after the seventh clk edge, fb is read for three periods of N
    sync = (0.25 + 6.5) * period
    stop = sync + (3 * n + 3) * period
    lines = [".param tsync=" + f"{sync:.6e}", ".control", "set num_threads=1",
             f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
             f"meas tran ts when v(sync)={vdd / 2} fall=1",
             f"meas tran tc when v(clk)={vdd / 2} rise=1 td=ts",
             f"meas tran ta when v(clk)={vdd / 2} rise=2",
             f"meas tran tb when v(clk)={vdd / 2} rise=12"]
    outputs = ["fb", "fb_standin"] if compare else ["fb"]
    names = []
    for output in outputs:
        for k in (1, 2, 3):
            lines.append(f"meas tran {output}_{k} when v({output})={vdd / 2} rise={k} td=ts")
            names.append(f"{output}_{k}")
        lines += [f"meas tran {output}_r10 when v({output})={0.1 * vdd} rise=1 td=ts",
                  f"meas tran {output}_r90 when v({output})={0.9 * vdd} rise=1 td=ts"]
        names += [f"{output}_r10", f"{output}_r90"]
    names = ["ts", "tc", "ta", "tb"] + names
    lines += ["set numdgt=12", "print " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), names


def measure_divider(corner, folder, params, band, n, current, period, compare=False, step=5e-12,
                    name="fbdiv"):
    ring_cells = strip_cells(Path(corner.netlist).read_text(), ("vco",))
    (folder / "cells_ring.spice").write_text(ring_cells)
    if compare:
        standin = (STANDIN / "fbdiv.spice").read_text()
        standin, count = re.subn(r"^\.subckt\s+fbdiv\s", ".subckt fbdiv_standin ", standin, flags=re.M)
        if count != 1:
            raise FitError("stand-in fbdiv subcircuit not found")
        (folder / "fbdiv_standin.spice").write_text(standin)
    deck = divider_deck(corner, params, band, n, current, compare)
    control, names = divider_control(corner.vdd, n, period, compare, step)
    text, cpu = run_ngspice(folder, f"{name}.sp", deck + "\n" + control)
    found = printed(text, names)
    values = [found[name] for name in names]
    ts, tc, ta, tb = values[:4]
    clock = (tb - ta) / 10
    outputs = ["fb", "fb_standin"] if compare else ["fb"]
    result = {"period": clock, "sync": ts, "first_clk": tc}
    for index, output in enumerate(outputs):
        f1, f2, f3, r10, r90 = values[4 + 5 * index: 9 + 5 * index]
        edges = (f1 - tc) / clock
        latency = math.floor(edges) + 1
        ratio = (f3 - f2) / clock
        if abs(ratio - n) > 0.05 or abs((f2 - f1) / clock - n) > 0.05:
            raise FitError(f"{output} divides by {ratio:.3f}, not {n}")
        result[output] = {"edges": (f1, f2, f3), "latency": latency - n,
                          "delay": (edges - math.floor(edges)) * clock, "edge": r90 - r10}
    return result, cpu


# Whole PLL

def pll_netlist(corner, folder, n, band, code, stop, closed, standin_params=None):
    """The whole PLL with its logic outputs as sources, ring and dividers as given.

    With closed false, sync, pfd_clr and t2d_clr stay high and the loop stays open.
    """
    vdd = corner.vdd
    text = (ROOT / "spice" / "ophid.spice").read_text()
    ports = subckt_ports(text, "ophid")
    lines = [f"* OPHID whole PLL at {corner.name}", f".include {corner.header}"]
    if standin_params:
        lines += standin_includes(corner, folder, standin_params)
    else:
        lines.append(f".include {corner.netlist}")
    lines += [f".include {ROOT / 'spice' / 'ophid.spice'}", ".include kit_cells.spice",
              ".option method=trap klu rshunt=1e12", "vsupply vdd 0 {vdd}", "vdigital vdd_logic 0 {vdd}"]

    # static codes and controls
    levels = {"bias_en": 1, "oe": 1, "sel0": 0, "sel1": 0, "cal": 0, "hold_up": 0, "hold_dn": 0,
              "gm_fast": 0}
    for prefix, value, count in (("band", band, BAND_BITS), ("icp", 24, 6), ("ratio", 16, 5), ("n", n, 5)):
        for i, bit in enumerate(bits(value, count)):
            levels[f"{prefix}{i}"] = bit

    # controls and DAC bits that move in the lock run, through kit buffers
    moving = {"ring_en": f"pwl(0 0 0.5n 0 0.55n {vdd})"}
    for port in ("sync", "pfd_clr", "t2d_clr"):
        moving[port] = (f"pwl(0 {vdd} {FIRST_REF + 0.2e-9:.4e} {vdd} {FIRST_REF + 0.25e-9:.4e} 0)"
                        if closed else f"dc {vdd}")
    for i, bit in enumerate(bits(code, DAC_BITS)):
        moving[f"dac{i}"] = f"dc {bit * vdd}"

    outputs = {f"cnt{i}" for i in range(10)} | {"sign", "ovr", "fb", "vprop", "vcm", "clk_out"}
    connections = {"vdd": "vdd", "vss": "0", "ref": "ref"}
    for port in ports:
        if port in connections:
            continue
        connections[port] = port
        if port in outputs:
            continue
        if port in moving:
            lines += [f"v_{port} {port}_src 0 {moving[port]}",
                      f"xb_{port} {port}_src 0 0 vdd_logic vdd_logic {port} sky130_fd_sc_hd__buf_1"]
        elif port in levels:
            lines.append(f"v_{port} {port} 0 {levels[port] * vdd}")
        else:
            raise FitError(f"no drive for ophid port {port}")

    # reference through a kit buffer
    edges = [FIRST_REF + k / FREF for k in range(int(stop * FREF) + 1)]
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t, 0.0), (t + 50e-12, vdd), (t + 0.5 / FREF, vdd), (t + 0.5 / FREF + 50e-12, 0.0)]
    points.append((max(stop, points[-1][0] + 1e-9), 0.0))
    lines += [
        "vref ref_src 0 pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")",
        "xrefbuf ref_src 0 0 vdd_logic vdd_logic ref sky130_fd_sc_hd__buf_4",
        instance("xpll", "ophid", ports, connections),
        "cload clk_out 0 50f",
    ]
    return lines


def ring_stop(n):
    """End of a ring run, after the settling time, the first rise and the timed periods."""
    return SETTLE + (RING_PERIODS + 1) / (SLOWEST_SHARE * n * FREF)


def pll_ring_deck(corner, folder, n, band, codes, standin_params=None):
    """Ring frequency, tail current and edge time at each code, loop open.

    Each code gets its own transient from the operating point, because a step of the DAC
    word disturbs the DAC's filtered gate line for much longer than a run lasts. The step
    is that of the lock run, 50 points a cycle at N times the reference and at most MAX_STEP.
    """
    vdd = corner.vdd
    step = min(1 / (50 * n * FREF), MAX_STEP)
    stop = ring_stop(n)
    lines = pll_netlist(corner, folder, n, band, codes[0], stop, False, standin_params)
    lines += [".control", "set num_threads=1", "set numdgt=12"]
    names = ["ta", "tb", "it", "r10", "r90", "f90", "f10"]
    for k, code in enumerate(codes):
        lines += [f"alter v_dac{i} dc={bit * vdd}" for i, bit in enumerate(bits(code, DAC_BITS))]
        lines += [
            f"tran {step:.3e} {stop:.3e} 0 {step:.3e}",
            f"meas tran ta when v(xpll.clk)={vdd / 2} rise=1 td={SETTLE:.4e}",
            f"meas tran tb when v(xpll.clk)={vdd / 2} rise={1 + RING_PERIODS} td={SETTLE:.4e}",
            "meas tran it avg i(v.xpll.vtail) from=ta to=tb",
            f"meas tran r10 when v(xpll.clk)={0.1 * vdd} rise=1 td=ta",
            f"meas tran r90 when v(xpll.clk)={0.9 * vdd} rise=1 td=r10",
            f"meas tran f90 when v(xpll.clk)={0.9 * vdd} fall=1 td=r90",
            f"meas tran f10 when v(xpll.clk)={0.1 * vdd} fall=1 td=f90",
            f'echo "RUN {k}"',
            "print " + " ".join(names),
            "destroy all",
        ]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines), names


def measure_ring(corner, folder, band, n, codes, standin_params=None, name="ring"):
    """Tail current (A), frequency (Hz) and 10 to 90% edge time (s) at each code, in the whole PLL."""
    kit_cells(folder)
    deck, names = pll_ring_deck(corner, folder, n, band, codes, standin_params)
    text, cpu = run_ngspice(folder, f"{name}.sp", deck)
    parts = re.split(r"^RUN (\d+)\s*$", text, flags=re.M)
    runs = {int(index): body for index, body in zip(parts[1::2], parts[2::2])}
    if sorted(runs) != list(range(len(codes))):
        raise FitError(f"{name} printed {len(runs)} of {len(codes)} runs")
    results = []
    for k, code in enumerate(codes):
        ta, tb, itail, r10, r90, f90, f10 = printed(runs[k], names).values()
        if not (0 < ta < tb) or itail <= 0:
            raise FitError(f"code {code} of band {band} gave no clock (ta={ta}, tb={tb}, itail={itail})")
        results.append((itail, RING_PERIODS / (tb - ta), ((r90 - r10) + (f10 - f90)) / 2))
    return results, cpu


def pll_timing_deck(corner, folder, n, band, code, tmax, stop, standin_params=None):
    """Whole PLL released on the first reference edge, with fb, PFD and count results."""
    vdd = corner.vdd
    first = FIRST_REF
    lines = pll_netlist(corner, folder, n, band, code, stop, True, standin_params)
    lines += [".control", "set num_threads=1", f"tran {tmax:.3e} {stop:.6e} 0 {tmax:.3e}"]
    names = []
    for k in range(1, 4):
        lines += [f"meas tran fb_{k} when v(fb)={vdd / 2} rise={k} td={first + 1e-9:.4e}",
                  f"meas tran up_{k} when v(xpll.up)={vdd / 2} fall={k} td={first + 1e-9:.4e}",
                  f"meas tran dn_{k} when v(xpll.dn)={vdd / 2} fall={k} td={first + 1e-9:.4e}"]
        names += [f"fb_{k}", f"up_{k}", f"dn_{k}"]
        sample = first + (k + 0.85) / FREF
        lines.append(f"let cnt_{k} = 0")
        for i in range(10):
            lines += [f"meas tran c{i}_{k} find v(cnt{i}) at={sample:.4e}",
                      f"let cnt_{k} = cnt_{k} + 2^{i}*(c{i}_{k} gt {vdd / 2})"]
        lines += [f"meas tran s_{k} find v(sign) at={sample:.4e}",
                  f"let sign_{k} = s_{k} gt {vdd / 2}"]
        names += [f"cnt_{k}", f"sign_{k}"]
    lines += ["set numdgt=12", "print " + " ".join(names), "rusage all", ".endc", ".end", ""]
    return "\n".join(lines), names


# Commands

def fit(corner, folder, band, n, out):
    log(f"ring in the whole transistor PLL, loop open, band {band}, DAC codes "
        + ", ".join(str(code) for code in FIT_CODES))
    ring, cpu = measure_ring(corner, folder, band, n, FIT_CODES)
    for code, (current, freq, edge) in zip(FIT_CODES, ring):
        log(f"code {code:4d}: {current * 1e6:7.2f} uA, {freq / 1e6:8.2f} MHz, edge {edge * 1e12:5.1f} ps")
    table = [(current, freq) for current, freq, _ in ring]
    ring_edge = float(np.mean([edge for _, _, edge in ring]))
    log(f"ring runs took {cpu:.0f} s of CPU")

    # fit the divider behind the fitted ring at the loop's frequency
    target = n * FREF
    currents, freqs = zip(*sorted(table))
    if not freqs[0] <= target <= freqs[-1]:
        raise FitError(f"{target / 1e6:.0f} MHz lies outside band {band} over the guard window")
    current = float(np.interp(target, freqs, currents))
    ring_params = write_params(folder / "params_ring.spice", table, band, 1, 75e-12, ring_edge)
    log(f"transistor fbdiv behind the stand-in ring at {target / 1e6:.0f} MHz, N = {n}")
    divider, cpu = measure_divider(corner, folder, ring_params, band, n, current, 1 / target)
    fb = divider["fb"]
    log(f"first fb edge N + {fb['latency']} cycles after sync, delay {fb['delay'] * 1e12:.1f} ps, "
        f"edge {fb['edge'] * 1e12:.1f} ps ({cpu:.0f} s of CPU)")

    path = write_params(out, table, band, fb["latency"], fb["delay"], ring_edge, fb["edge"])
    log(f"wrote {path}")
    _, _, _, misfit = fit_quartic(table)
    print(f"fit_misfit_pct = {misfit * 100:.4g}")
    print(f"ring_edge_ps = {ring_edge * 1e12:.4g}")
    print(f"fb_latency_cycles = {fb['latency']}")
    print(f"fb_delay_ps = {fb['delay'] * 1e12:.4g}")
    return path


def read_params(params):
    """Fitted ring table and .param values of a parameter file."""
    text = Path(params).read_text()
    table = [(float(a), float(b)) for a, b in re.findall(r"^\* (\S+e\S+) (\S+e\S+)$", text, re.M)]
    if len(table) < 4:
        raise FitError(f"{params} holds no fitted ring table")
    values = {}
    for name, value in re.findall(r"^\.param (\w+)=(\S+)$", text, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            raise FitError(f"{params}: {name} = {value!r} is not a number") from None
    return table, values


def compare(corner, folder, params, band, n):
    codes = sorted(FIT_CODES + CHECK_CODES)
    log(f"ring side by side in the whole PLL, loop open, band {band}, {len(codes)} DAC codes")
    transistor, cpu_transistor = measure_ring(corner, folder, band, n, codes, name="ring_transistor")
    standin, cpu_standin = measure_ring(corner, folder, band, n, codes, params, name="ring_standin")
    worst = 0.0
    for code, (i_t, f_t, _), (i_s, f_s, _) in zip(codes, transistor, standin):
        error = f_s / f_t - 1
        worst = max(worst, abs(error))
        log(f"code {code:4d}: {i_t * 1e6:7.2f} / {i_s * 1e6:7.2f} uA, "
            f"{f_t / 1e6:8.2f} / {f_s / 1e6:8.2f} MHz, {error * 100:+.3f}%")
    log(f"CPU {cpu_transistor:.0f} s on transistors, {cpu_standin:.0f} s with the stand-in")
    print(f"ring_error_pct = {worst * 100:.4g}")

    table, _ = read_params(params)
    currents, freqs = zip(*sorted(table))
    worst_fb = 0.0
    for ratio in sorted({n, 12}):
        # N = 12 runs at the band's low end when the band cannot reach 600 MHz
        target = min(max(ratio * FREF, freqs[0]), freqs[-1])
        current = float(np.interp(target, freqs, currents))
        log(f"fbdiv side by side at N = {ratio}, stand-in ring at {target / 1e6:.0f} MHz")
        result, _ = measure_divider(corner, folder, params, band, ratio, current, 1 / target,
                                    compare=True, name=f"fbdiv_compare_{ratio}")
        for k, (t_t, t_s) in enumerate(zip(result["fb"]["edges"], result["fb_standin"]["edges"]), 1):
            worst_fb = max(worst_fb, abs(t_s - t_t))
            log(f"fb edge {k}: {t_t * 1e9:.5f} / {t_s * 1e9:.5f} ns, {(t_s - t_t) * 1e12:+.2f} ps")
    print(f"fb_error_ps = {worst_fb * 1e12:.4g}")
    if worst > RING_TOLERANCE or worst_fb > FB_TOLERANCE:
        raise FitError(f"stand-ins miss the transistors by {worst * 100:.3f}% "
                       f"(limit {RING_TOLERANCE * 100:.1f}%) or {worst_fb * 1e12:.2f} ps "
                       f"(limit {FB_TOLERANCE * 1e12:.0f} ps)")
    return worst, worst_fb


def cost(corner, folder, params, band, n, cycles, factors):
    """CPU time of the whole PLL on transistors and with the stand-ins at several tmax."""
    table, _ = read_params(params)
    kit_cells(folder)
    freq = n * FREF
    freqs = [f for _, f in sorted(table)]
    if not freqs[0] <= freq <= freqs[-1]:
        raise FitError(f"{freq / 1e6:.0f} MHz lies outside the fitted band")
    code = int(round(np.interp(freq, freqs, FIT_CODES)))
    stop = FIRST_REF + (cycles + 1) / FREF
    runs = [("transistors", 50, None)] + [("stand-ins", factor, params) for factor in factors]
    results = []
    for kind, steps, standin in runs:
        tmax = 1 / (steps * freq)
        deck, names = pll_timing_deck(corner, folder, n, band, code, tmax, stop, standin)
        log(f"whole PLL on {kind}, DAC code {code}, tmax {tmax * 1e12:.1f} ps ({steps} a ring cycle)")
        text, cpu = run_ngspice(folder, f"pll_{kind}_{steps}.sp", deck, cpu_limit=3600)
        values = printed(text, names)
        transient = re.search(r"Transient analysis time\s*=\s*(\S+)", text)
        points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
        iterations = re.search(r"Transient iterations\s*=\s*(\d+)", text)
        if not (transient and points and iterations):
            raise FitError(f"no run-time figures in the log of {kind} at {steps} a cycle")
        per_cycle = float(transient[1]) / (stop * FREF)
        log(f"{cpu:.0f} s of CPU in all, {per_cycle:.1f} s of transient a reference cycle, "
            f"{points[1]} points, {iterations[1]} iterations")
        results.append({"kind": kind, "steps": steps, "tmax": tmax, "per_cycle": per_cycle,
                        "points": int(points[1]), "iterations": int(iterations[1]), "values": values})
    return results


def report_cost(results):
    """Print each run beside the finest run of its own form and beside the transistors."""
    transistors = results[0]["values"]
    finest = results[1]["values"]
    timing = [name for name in transistors if name[:2] in ("fb", "up", "dn")]
    counts = [name for name in transistors if name[:3] in ("cnt", "sig")]
    log("run                  tmax ps  s/cycle   points  iters  "
        + " ".join(f"{name:>10s}" for name in timing))
    for run in results:
        values = run["values"]
        log(f"{run['kind']:11s} {run['steps']:3d}/cyc {run['tmax'] * 1e12:7.2f} {run['per_cycle']:8.1f} "
            f"{run['points']:8d} {run['iterations']:6d}  "
            + " ".join(f"{values[name] * 1e9:10.5f}" for name in timing)
            + "  counts " + " ".join(f"{values[name]:.0f}" for name in counts))
    worst = {}
    for run in results[1:]:
        moved = max(abs(run["values"][name] - finest[name]) for name in timing)
        changed = sum(run["values"][name] != finest[name] for name in counts)
        worst[run["steps"]] = moved
        log(f"stand-ins at {run['steps']} a cycle: edges within {moved * 1e12:.2f} ps of the finest run, "
            f"{changed} count or sign changes")
        print(f"cpu_per_cycle_standin_{run['steps']} = {run['per_cycle']:.4g}")
        print(f"edge_move_ps_{run['steps']} = {moved * 1e12:.4g}")
    print(f"cpu_per_cycle_transistor = {results[0]['per_cycle']:.4g}")
    offset = max(abs(finest[name] - transistors[name]) for name in timing)
    print(f"edge_offset_ps = {offset * 1e12:.4g}")
    return worst


def kit_cells(folder):
    library = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / library
    if not source.is_file():
        raise FitError(f"kit cell library {source} is missing")
    text = source.read_text()
    parts = []
    for cell in ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4"):
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise FitError(f"{cell} not found in {source}")
        parts.append(match.group(0))
    (folder / "kit_cells.spice").write_text("\n".join(parts) + "\n")


def main():
    parser = argparse.ArgumentParser(description="fit the ring and divider stand-ins at the corner")
    parser.add_argument("command", nargs="?", default="fit", choices=("fit", "compare", "cost"))
    parser.add_argument("--band", type=int, help="band to fit, as the loop bench's trim chose it")
    parser.add_argument("--n", type=int, default=24)
    parser.add_argument("--params", help="parameter file to write (fit) or read (compare, cost)")
    parser.add_argument("--cycles", type=int, default=3, help="reference cycles of the cost run")
    parser.add_argument("--steps", default="50,25",
                        help="time points a ring cycle for the stand-in cost runs")
    args = parser.parse_args()

    wall = time.time()
    try:
        corner = Corner()
        folder = corner.dir / "standin"
        folder.mkdir(parents=True, exist_ok=True)
        params = Path(args.params) if args.params else corner.dir / "standin_params.spice"
        log(f"corner {corner.name}, vdd {corner.vdd} V")
        band = args.band
        if args.command == "fit":
            if band is None:
                raise FitError("the fit needs --band")
            fit(corner, folder, band, args.n, params)
        elif not params.is_file():
            raise FitError(f"{params} does not exist, run the fit first")
        else:
            if band is None:
                band = int(read_params(params)[1]["beh_vco_band"])
            if args.command == "compare":
                compare(corner, folder, params, band, args.n)
            else:
                factors = [int(value) for value in args.steps.split(",")]
                report_cost(cost(corner, folder, params, band, args.n, args.cycles, factors))
    except FitError as error:
        print(f"standin: error: {error}", file=sys.stderr, flush=True)
        sys.exit(2)
    log(f"wall time {time.time() - wall:.0f} s")


if __name__ == "__main__":
    main()
