# Block runs and fits of the loop model

import concurrent.futures
import dataclasses
import math
import os
import re
import time
from pathlib import Path

import numpy as np

from model import loop, spice
from model.constants import (BAND_BITS, DAC_BITS, GUARD, HOLD_CODE, ICP_BITS, ICP_LSB, KICK_ERRORS, KICK_STEP,
                             KICK_WINDOW, TREF)

CURRENT_REFERENCE = 100e-6
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4")

# ring runs: settle for 3 periods, then time 8
RING_START = 1e-9
RING_FIRST_RISE = 3
RING_LAST_RISE = 11
RING_STEPS = 60

# converter run: clock, ratio and window, and the errors in sequence (s, + is up)
T2D_CLOCK = 1.2e9
T2D_RATIO = 16
T2D_N = 24
T2D_ERRORS = (0.2e-9, 0.4e-9, 0.6e-9, 0.8e-9, 1.0e-9, 1.3e-9, 1.6e-9, -0.4e-9, -0.8e-9, -1.3e-9)

# divider run
FBDIV_CLOCK = 1.2e9
FBDIV_N = 24

# ring creep run: timed over 24 periods at each age after the ring starts, 30 steps a period
CREEP_AGES = (12e-9, 24e-9, 48e-9, 96e-9, 192e-9)
CREEP_PERIODS = 24
CREEP_STEPS = 30

# proportional kicks: each pulse's leading edge and the run's time step
KICK_LEAD = 2e-9
KICK_TIME_STEP = 20e-12

# Three decks at a time. The longest chain of dependent decks (ends, grid, direct
# counts, kicks) sets the fit's wall time from three on, and the sign-off runs
# the loop and model benches of all corners at once on 8 cores. Set OPHID_WORKERS
# to run fewer on a smaller machine, one ngspice a core.
WORKERS = int(os.environ.get("OPHID_WORKERS", "3"))
# the 22-point ring grid in three decks, so that it is not the longest step
GRID_DECKS = 3


class BlockRunError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Params:
    corner: str
    vdd: float
    # ring period over band and x = ln(I / 100 uA), see ring_basis
    ring_coeffs: tuple
    ring_fit_error: float
    ring_check_error: float
    # tail current: offset + per_code * code + per_band * band
    tail_offset: float
    tail_per_code: float
    tail_per_band: float
    # proportional path
    gm_r: float
    icp_up_lsb: float
    icp_dn_lsb: float
    r_prop: float
    ripple_tau: float
    reset_overlap: float
    # converter: count = floor(t2d_gain * (64 / m) * fvco * |e| + offset), offsets for up and dn
    t2d_gain: float
    t2d_offset_up: float
    t2d_offset_dn: float
    # feedback divider
    fb_latency: int
    fb_delay: float
    # run-time comparisons of the fits with direct counts
    checks: dict
    # ring speed factor, 1 for the fitted ring
    scale: float = 1.0
    # relative rise of the ring frequency per e-fold of the time since the ring started
    ring_creep: float = 0.0
    # tail charge after PFD pulses of kick_errors from their leading edge, on the KICK_STEP
    # grid, at pump code kick_icp and Gm R kick_gm_r; None for a one-pole proportional path
    kick_errors: tuple = ()
    kick_charge: object = None
    kick_icp: int = 0
    kick_gm_r: float = 0.0

    def period(self, band, current):
        if len(self.ring_coeffs) != RING_TERMS:
            raise BlockRunError(f"{len(self.ring_coeffs)} ring coefficients for {RING_TERMS} terms")
        x = np.log(np.asarray(current, dtype=float) / CURRENT_REFERENCE)
        return sum(c * term for c, term in zip(self.ring_coeffs, ring_basis(band, x))) / self.scale

    def frequency(self, band, current):
        return 1 / self.period(band, current)

    def tail_current(self, code, band):
        return self.tail_offset + self.tail_per_code * np.asarray(code, dtype=float) + self.tail_per_band * band

    def kvco(self, band, current):
        """Ring gain at its tail, Hz per A."""
        delta = 1e-3 * current
        return float(self.frequency(band, current + delta) - self.frequency(band, current - delta)) / (2 * delta)

    def icp(self, code):
        """Pump current of a code, the mean of up and dn."""
        return 0.5 * (self.icp_up_lsb + self.icp_dn_lsb) * code

    def scaled(self, scale):
        return dataclasses.replace(self, scale=scale)


# Fits

def ring_basis(band, x):
    """Terms 1, x and x^2, each times 1, sqrt(band) and band.

    The period grows with the band's capacitance, linear in the band, but the fast
    bands gain less than that, because the node's own load is a larger share there.
    A band^2 term in place of sqrt(band) left 1.7% rms on the drawn ring at tt and
    2.7% at ss_hot, where it bent band 0's slope negative at the guard top.
    """
    band = np.asarray(band, dtype=float)
    x = np.asarray(x, dtype=float)
    one = np.ones(np.broadcast(band, x).shape)
    root = np.sqrt(band)
    return [one, x, x * x, root * one, root * x, root * x * x, band * one, band * x, band * x * x]


RING_TERMS = len(ring_basis(0, 0))


def fit_ring(bands, currents, periods):
    """Least-squares fit of the period over band and x = ln(I / 100 uA); returns coefficients and rms relative error.

    The period is quadratic in x with coefficients in 1, sqrt(band) and band. A product
    form (C0 + band Cu) g(I) missed by 5% because the low bands tune far less.
    """
    x = np.log(np.asarray(currents, dtype=float) / CURRENT_REFERENCE)
    y = np.asarray(periods, dtype=float)
    basis = np.vstack(ring_basis(bands, x)).T
    if len(y) < basis.shape[1] + 2 or not np.all(np.isfinite(y)) or np.any(y <= 0):
        raise BlockRunError("too few or invalid ring points to fit")
    coeffs, *_ = np.linalg.lstsq(basis, y, rcond=None)
    error = basis @ coeffs / y - 1
    return tuple(float(c) for c in coeffs), float(np.sqrt(np.mean(error ** 2)))


def fit_line(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise BlockRunError("a line needs two distinct points")
    slope, offset = np.polyfit(x, y, 1)
    return float(slope), float(offset)


def fit_t2d(scaled_errors, counts, signs):
    """Fit count = floor(gain * x + offset) to converter results, x = (64/m) fvco |e|, one offset per sign.

    Only results inside 1..6 constrain the line. Each such count c puts gain*x + offset
    inside [c, c + 1), so the fit takes the line through c + 0.5 by least squares.
    """
    x = np.asarray(scaled_errors, dtype=float)
    c = np.asarray(counts, dtype=float)
    up = np.asarray(signs) == 1
    inside = (c >= 1) & (c <= 6)
    if np.count_nonzero(inside) < 3 or not np.any(inside & up) or not np.any(inside & ~up):
        raise BlockRunError(f"converter gave too few counts inside 1..6 to fit: {list(counts)}")
    design = np.vstack([x, up, ~up]).T.astype(float)[inside]
    (gain, offset_up, offset_dn), *_ = np.linalg.lstsq(design, c[inside] + 0.5, rcond=None)
    if not 0.3 < gain < 3:
        raise BlockRunError(f"converter count per scaled error {gain:.3f} is far from 1")
    return float(gain), float(offset_up), float(offset_dn)


def fit_creep(ages, frequencies):
    """Relative frequency rise per e-fold of the ring's running time, and the rms of the fit."""
    ages = np.asarray(ages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(ages) < 3 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0) or np.any(ages <= 0):
        raise BlockRunError("too few or invalid ring creep points to fit")
    slope, offset = np.polyfit(np.log(ages), np.log(frequencies), 1)
    residual = np.log(frequencies) - (offset + slope * np.log(ages))
    return float(slope), float(np.sqrt(np.mean(residual ** 2)))


def kick_record(columns, lead):
    """Tail charge on the KICK_STEP grid from the leading edge, and the integral of vprop - vcm.

    columns holds time, tail current, vprop and vcm. The tail current before the edge is the baseline.
    """
    time, current, vprop, vcm = (np.asarray(c, dtype=float) for c in columns)
    before = (time >= lead - 1.5e-9) & (time <= lead - 0.1e-9)
    if np.count_nonzero(before) < 2 or time[-1] < lead + KICK_WINDOW:
        raise BlockRunError(f"kick record spans {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, "
                            f"short of {(lead + KICK_WINDOW) * 1e9:.1f} ns")
    base = float(np.mean(current[before]))
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1] - 2 * base) * np.diff(time))))
    grid = lead + KICK_STEP * np.arange(int(round(KICK_WINDOW / KICK_STEP)) + 1)
    curve = np.interp(grid, time, charge) - np.interp(lead, time, charge)
    offset = vprop - vcm
    area = np.concatenate(([0.0], np.cumsum(0.5 * (offset[1:] + offset[:-1]) * np.diff(time))))
    return curve, float(np.interp(grid[-1], time, area) - np.interp(lead, time, area))


def fit_pole(frequencies, magnitudes):
    """Low-frequency resistance and -3 dB pole of a one-pole impedance."""
    f = np.asarray(frequencies, dtype=float)
    z = np.asarray(magnitudes, dtype=float)
    if len(f) < 3 or not np.all(np.isfinite(z)) or np.any(z <= 0):
        raise BlockRunError("impedance sweep is empty or invalid")
    resistance = float(z[0])
    below = np.nonzero(z < resistance / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise BlockRunError("impedance never falls 3 dB inside the sweep")
    i = below[0]
    # interpolate on a log axis between the two points around -3 dB
    level = resistance / math.sqrt(2)
    t = (math.log(z[i - 1]) - math.log(level)) / (math.log(z[i - 1]) - math.log(z[i]))
    corner = math.exp(math.log(f[i - 1]) + t * (math.log(f[i]) - math.log(f[i - 1])))
    return resistance, 1 / (2 * math.pi * corner)


# ngspice

def write_spiceinit(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n")


# CPU limit of each deck (s), about three times the most CPU that the deck took at any corner
# in the model bench runs of doc/notes/model.md (Run time), or in the runs before them for the
# creep and the checked direct counts, and doubled for the drawn ring's extraction, which made
# the ff_cold ring decks up to twice as slow. Each deck ends at its own stop time, so a limit
# only catches a hang.
CPU_LIMITS = {"ring1.sp": 120, "ring2a.sp": 320, "ring2b.sp": 320, "ring2c.sp": 320, "ring3.sp": 360,
              "pump.sp": 100, "t2d.sp": 500, "fbdiv.sp": 120, "creep.sp": 380, "kicks.sp": 1560}


def run_ngspice(folder, name, text, log, limits=None):
    try:
        output, cpu = spice.run(folder, name, text, (limits or CPU_LIMITS)[name])
    except spice.SpiceError as error:
        raise BlockRunError(str(error)) from None
    log(f"{name}: {cpu:.1f} s of CPU")
    return output


class Runs:
    """Decks on a bounded pool of threads, each holding its messages until its result is taken.

    Results are taken in a fixed order, so the log reads the same whichever deck ends first.
    """

    def __init__(self, workers, log):
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
        self.log = log

    def start(self, function, *args):
        messages = []
        return self.pool.submit(function, *args, log=messages.append), messages

    def take(self, job):
        future, messages = job
        try:
            return future.result()
        finally:
            for message in messages:
                self.log(message)

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


def subckt_ports(netlist_text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+((?:.*\n\+.*)*.*)$", netlist_text, re.M | re.I)
    if not match:
        raise BlockRunError(f"cell {cell} is not in the netlist")
    words = match.group(1).replace("\n+", " ").split()
    return [w for w in words if "=" not in w]


def instance(label, cell, ports, nets):
    """Instance line with nets by port name."""
    names = []
    for port in ports:
        if port not in nets:
            raise BlockRunError(f"no net for port {port} of {cell}")
        names.append(nets[port])
    return f"{label} " + " ".join(names) + f" {cell}"


BIAS_OUTPUTS = ("cp", "gm", "dac", "t2d", "vcm", "ring")


def bias_block(ports, vdd, idle):
    """Enabled bias block, its outputs named ib_<output>, and a diode on each output in idle."""
    lines = [f"ven bias_en 0 {vdd}",
             instance("xbias", "bias", ports, dict(
                 {"en": "bias_en", "vdd": "vdd", "vss": "0"}, **{f"ib_{name}": f"ib_{name}" for name in BIAS_OUTPUTS}))]
    for name in idle:
        # the ring's share is three outputs wide
        width = " m=3" if name == "ring" else ""
        lines.append(f"xg{name} ib_{name} ib_{name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1{width}")
    return lines


def kit_cells(folder):
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not source.is_file():
        raise BlockRunError(f"kit cell library {source} is missing")
    text = source.read_text()
    parts = []
    for cell in KIT_CELLS:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise BlockRunError(f"{cell} not found in {source}")
        parts.append(match.group(0))
    path = folder / "kit_cells.spice"
    path.write_text("* Copied at run time from the kit's sky130_fd_sc_hd netlist\n" + "\n".join(parts) + "\n")
    return path


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def buffer(name, source, output, size=1):
    return f"x{name} {source} 0 0 vdd vdd {output} sky130_fd_sc_hd__buf_{size}"


def numbers(line, count, what):
    words = line.split()
    if len(words) != count:
        raise BlockRunError(f"{what}: expected {count} values in {line!r}")
    try:
        return [float(w) for w in words]
    except ValueError:
        raise BlockRunError(f"{what}: unreadable values in {line!r}") from None


def parse_records(text, tag, count, fields):
    """Rows printed as 'TAG index v1 v2 ...', one per run, in index order."""
    rows = {}
    for match in re.finditer(rf"^{tag} (.*)$", text, re.M):
        values = numbers(match.group(1), fields + 1, tag)
        rows[int(values[0])] = values[1:]
    if sorted(rows) != list(range(count)):
        raise BlockRunError(f"{tag}: got runs {sorted(rows)} of {count}")
    return [rows[i] for i in range(count)]


# Ring and tail chain

class Chain:
    """Decks of the tail chain, as the loop sees it with the pump idle, held or pulsed."""

    def __init__(self, corner, vdd, header, netlist, folder, log):
        self.corner, self.vdd, self.folder, self.log = corner, vdd, folder, log
        self.header, self.netlist = header, netlist
        text = Path(netlist).read_text()
        self.ports = {cell: subckt_ports(text, cell)
                      for cell in ("bias", "pfd", "cp", "gm", "idac", "vco", "t2d", "fbdiv")}

    def front(self, title):
        return [
            f"* OPHID model {title} at {self.corner}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.folder / 'kit_cells.spice'}",
            ".option method=trap klu",
            "* 1 TOhm from every node to ground, a DC path for the converter's dynamic nodes",
            ".option rshunt=1e12",
            f"vsupply vdd 0 {self.vdd}",
        ]

    def pump_drive(self, prefix, source="0"):
        """Pump inputs from the PFD, idle or with its up or dn held through the hold ports."""
        if "hold_up" not in self.ports["pfd"]:
            raise BlockRunError("the pfd cell has no hold_up and hold_dn ports")
        return [
            buffer(f"{prefix}ref", f"{prefix}ref_src", f"{prefix}ref", 4),
            buffer(f"{prefix}fb", f"{prefix}fb_src", f"{prefix}fb", 4),
            buffer(f"{prefix}hu", f"{prefix}hold_up_src", f"{prefix}hold_up"),
            buffer(f"{prefix}hd", f"{prefix}hold_dn_src", f"{prefix}hold_dn"),
            instance(f"x{prefix}pfd", "pfd", self.ports["pfd"], {
                "ref": f"{prefix}ref", "fb": f"{prefix}fb", "clr": "0",
                "hold_up": f"{prefix}hold_up", "hold_dn": f"{prefix}hold_dn",
                "up": f"{prefix}up", "upb": f"{prefix}upb", "dn": f"{prefix}dn", "dnb": f"{prefix}dnb",
                "vdd": "vdd", "vss": "0"}),
            f"v{prefix}ref {prefix}ref_src 0 {source}",
            f"v{prefix}fb {prefix}fb_src 0 {source}",
            f"v{prefix}hu {prefix}hold_up_src 0 0",
            f"v{prefix}hd {prefix}hold_dn_src 0 0",
        ]

    def hold_alters(self, prefix, hold):
        up, dn = hold == "up", hold == "dn"
        return [f"alter v{prefix}hu dc={up * self.vdd}", f"alter v{prefix}hd dc={dn * self.vdd}"]

    def buffer_alters(self, prefix, hold):
        """Pump inputs of the forced pump, held through kit buffers."""
        up, dn = hold == "up", hold == "dn"
        return [f"alter v{prefix}up dc={up * self.vdd}", f"alter v{prefix}upb dc={(not up) * self.vdd}",
                f"alter v{prefix}dn dc={dn * self.vdd}", f"alter v{prefix}dnb dc={(not dn) * self.vdd}"]

    def chain(self, title, ring_enable, source="0"):
        """The tail chain with the band on the b bits, the DAC on the d bits and the pump code on the c bits."""
        vdd = self.vdd
        lines = self.front(title)
        lines += [
            f"ven bias_en 0 {vdd}",
            f"vring ring_en 0 {ring_enable}",
            instance("xbias", "bias", self.ports["bias"], {
                "en": "bias_en", "ib_cp": "ib_cp", "ib_gm": "ib_gm", "ib_dac": "ib_dac",
                "ib_t2d": "ib_t2d", "ib_vcm": "ib_vcm", "ib_ring": "ib_ring", "vdd": "vdd", "vss": "0"}),
        ]
        lines += self.pump_drive("", source)
        cp_nets = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ib_cp": "ib_cp",
                   "ib_vcm": "ib_vcm", "vprop": "vprop", "vcm": "vcm", "vdd": "vdd", "vss": "0"}
        cp_nets.update({f"icp{i}": f"c{i}" for i in range(ICP_BITS)})
        lines += [
            instance("xcp", "cp", self.ports["cp"], cp_nets),
            instance("xgm", "gm", self.ports["gm"], {
                "vprop": "vprop", "vcm": "vcm", "ib_gm": "ib_gm", "iprop": "tail",
                "fast": "0", "vdd": "vdd", "vss": "0"}),
            instance("xidac", "idac", self.ports["idac"], dict(
                {f"dac{i}": f"d{i}" for i in range(DAC_BITS)},
                ib_dac="ib_dac", idac="tail", vdd="vdd", vss="0")),
            "vtail tail_ring tail 0",
            instance("xvco", "vco", self.ports["vco"], dict(
                {f"band{i}": f"b{i}" for i in range(BAND_BITS)},
                tail="tail_ring", ifix="ib_ring", en="ring_en", clk="clk", vdd="vdd", vss="0")),
            "* converter bias input",
            "xt2dload ib_t2d ib_t2d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
            "* ring clock load of the dividers and converter",
            "cclk clk 0 30f",
        ]
        lines += [f"vd{i} d{i} 0 0" for i in range(DAC_BITS)]
        lines += [f"vb{i} b{i} 0 0" for i in range(BAND_BITS)]
        lines += [f"vc{i} c{i} 0 0" for i in range(ICP_BITS)]
        return lines

    def codes(self, band, code, pump):
        vdd = self.vdd
        lines = [f"alter vd{i} dc={b * vdd}" for i, b in enumerate(bits(code, DAC_BITS))]
        lines += [f"alter vb{i} dc={b * vdd}" for i, b in enumerate(bits(band, BAND_BITS))]
        lines += [f"alter vc{i} dc={b * vdd}" for i, b in enumerate(bits(pump, ICP_BITS))]
        return lines

    def ring_deck(self, runs):
        """runs: (band, code, hold, stop time, time step); hold is None, 'up' or 'dn' at pump code HOLD_CODE."""
        vdd = self.vdd
        lines = self.chain("ring runs", f"pwl(0 0 {RING_START} 0 {RING_START + 50e-12} {vdd})")
        # End each run at its last timed rise, which the stop time only bounds. The quit
        # keeps batch mode from running this measure once more after the control block.
        lines += [".option autostop", f".meas tran last_rise when v(clk)={vdd / 2} rise={RING_LAST_RISE}"]
        lines += [".control", "set num_threads=1", "save v(clk) i(vtail) v(vprop) v(vcm)"]
        for index, (band, code, hold, stop, step) in enumerate(runs):
            lines += self.codes(band, code, HOLD_CODE if hold else 0)
            lines += self.hold_alters("", hold)
            lines += [
                f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                "let ta = -1",
                "let tb = -1",
                f"meas tran ta when v(clk)={vdd / 2} rise={RING_FIRST_RISE}",
                f"meas tran tb when v(clk)={vdd / 2} rise={RING_LAST_RISE}",
                "let itail = -1",
                "let dv = -9",
                "meas tran itail avg i(vtail) from=ta to=tb",
                "let dvprop = v(vprop) - v(vcm)",
                "meas tran dv avg dvprop from=ta to=tb",
                f'echo "RING {index} $&ta $&tb $&itail $&dv"',
                "destroy all",
            ]
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def ring(self, runs, name, log=None):
        text = run_ngspice(self.folder, name, self.ring_deck(runs), log or self.log)
        return parse_ring(text, runs)

    def creep_deck(self, band, code, period):
        """One long run from the ring's start, timed over CREEP_PERIODS at each of CREEP_AGES."""
        vdd = self.vdd
        lines = self.chain("ring creep", f"pwl(0 0 {RING_START} 0 {RING_START + 50e-12} {vdd})")
        stop = RING_START + CREEP_AGES[-1] + (CREEP_PERIODS + 4) * period
        step = period / CREEP_STEPS
        lines += [".control", "set num_threads=1"] + self.codes(band, code, 0)
        lines.append(f"tran {step:.3e} {stop:.4e} 0 {step:.3e}")
        for index, age in enumerate(CREEP_AGES):
            lines += [
                f"let ta{index} = -1",
                f"let tb{index} = -1",
                f"meas tran ta{index} when v(clk)={vdd / 2} rise=1 td={RING_START + age:.4e}",
                f"meas tran tb{index} when v(clk)={vdd / 2} rise={CREEP_PERIODS + 1} td={RING_START + age:.4e}",
                f'echo "CREEP {index} $&ta{index} $&tb{index}"',
            ]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def creep(self, band, code, period, log=None):
        text = run_ngspice(self.folder, "creep.sp", self.creep_deck(band, code, period), log or self.log)
        return parse_creep(text)

    def kick_deck(self, band, code, pump):
        """PFD pulses of KICK_ERRORS into the pump and the gm, one run each with the ring stopped.

        The stopped ring still carries the tail current through its tail diode, so the
        gm and the DAC see the load they see in the loop, at a far coarser time step.
        """
        vdd = self.vdd
        lines = self.chain("proportional kicks", "0", "pulse(0 0 0 50p 50p 10n 100n)")
        stop = KICK_LEAD + KICK_WINDOW + 0.5e-9
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "save i(vtail) v(vprop) v(vcm)"]
        lines += self.codes(band, code, pump)
        for index, error in enumerate(KICK_ERRORS):
            ref = KICK_LEAD + max(-error, 0.0)
            fb = KICK_LEAD + max(error, 0.0)
            lines += [
                f"alter @vref[pulse] = [ 0 {vdd} {ref:.4e} 50p 50p 10n 100n ]",
                f"alter @vfb[pulse] = [ 0 {vdd} {fb:.4e} 50p 50p 10n 100n ]",
                f"tran {KICK_TIME_STEP:.3e} {stop:.4e} 0 {KICK_TIME_STEP:.3e}",
                f"wrdata kick{index}.dat i(vtail) v(vprop) v(vcm)",
                "destroy all",
            ]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def kicks(self, band, code, pump, log=None):
        for index in range(len(KICK_ERRORS)):
            (self.folder / f"kick{index}.dat").unlink(missing_ok=True)
        run_ngspice(self.folder, "kicks.sp", self.kick_deck(band, code, pump), log or self.log)
        return [kick_record(read_columns(self.folder / f"kick{index}.dat", 4), KICK_LEAD)
                for index in range(len(KICK_ERRORS))]

    def pump_deck(self):
        """Pump currents by code into a held vprop, PFD reset overlap, and vprop's impedance."""
        vdd = self.vdd
        lines = self.front("pump runs")
        lines += [
            f"ven bias_en 0 {vdd}",
            instance("xbias", "bias", self.ports["bias"], {
                "en": "bias_en", "ib_cp": "ib_cp", "ib_gm": "ib_gm", "ib_dac": "ib_dac",
                "ib_t2d": "ib_t2d", "ib_vcm": "ib_vcm", "ib_ring": "ib_ring", "vdd": "vdd", "vss": "0"}),
            instance("xbiasf", "bias", self.ports["bias"], {
                "en": "bias_en", "ib_cp": "fib_cp", "ib_gm": "fib_gm", "ib_dac": "fib_dac",
                "ib_t2d": "fib_t2d", "ib_vcm": "fib_vcm", "ib_ring": "fib_ring", "vdd": "vdd", "vss": "0"}),
            "* idle bias outputs into diodes",
            "xfgm fib_gm fib_gm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
            "xfdac fib_dac fib_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
            "xft2d fib_t2d fib_t2d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
            "xfring fib_ring fib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=3",
            "xgt2d ib_t2d ib_t2d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
            "xgdac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
            "xgring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=3",
            "",
            "* forced pump: vprop held at vcm through an ammeter",
        ]
        forced = {"up": "fup", "upb": "fupb", "dn": "fdn", "dnb": "fdnb", "ib_cp": "fib_cp",
                  "ib_vcm": "fib_vcm", "vprop": "fprop", "vcm": "fvcm", "vdd": "vdd", "vss": "0"}
        forced.update({f"icp{i}": f"c{i}" for i in range(ICP_BITS)})
        for name, idle in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
            lines += [f"vf{name} f{name}_src 0 {idle * vdd}",
                      buffer(f"f{name}", f"f{name}_src", f"f{name}", 4)]
        lines += [instance("xcpf", "cp", self.ports["cp"], forced), "vam fprop fvcm 0"]
        lines += [f"vc{i} c{i} 0 0" for i in range(ICP_BITS)]

        # PFD, pump and gm as in the loop, ref and fb from kit buffers
        edge = 50e-12
        t1 = 2e-9
        lines += [
            "",
            "* PFD into the pump and the gm, edges 1 ps apart",
            f"vref ref_src 0 pwl(0 0 {t1} 0 {t1 + edge} {vdd})",
            f"vfb fb_src 0 pwl(0 0 {t1 + 1e-12} 0 {t1 + 1e-12 + edge} {vdd})",
            buffer("ref", "ref_src", "ref", 4),
            buffer("fb", "fb_src", "fb", 4),
            instance("xpfd", "pfd", self.ports["pfd"], {
                "ref": "ref", "fb": "fb", "clr": "0", "up": "up", "upb": "upb", "dn": "dn",
                "dnb": "dnb", "vdd": "vdd", "vss": "0", "hold_up": "0", "hold_dn": "0"}),
            "* converter inputs, about 5 fF each",
            "cup up 0 5f",
            "cdn dn 0 5f",
            instance("xcp", "cp", self.ports["cp"], dict(
                {f"icp{i}": f"c{i}" for i in range(ICP_BITS)},
                up="up", upb="upb", dn="dn", dnb="dnb", ib_cp="ib_cp", ib_vcm="ib_vcm",
                vprop="vprop", vcm="vcm", vdd="vdd", vss="0")),
            instance("xgm", "gm", self.ports["gm"], {
                "vprop": "vprop", "vcm": "vcm", "ib_gm": "ib_gm", "iprop": "tail",
                "fast": "0", "vdd": "vdd", "vss": "0"}),
            "* ring tail input: a diode at the mid-code current",
            "xtail tail tail 0 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.3",
            "itail vdd tail 100u",
            "* test current into vprop for its impedance, 0 in the transient",
            "iz 0 vprop dc 0 ac 1",
        ]
        lines += [".control", "set num_threads=1"]
        codes = (8, 24, 63)
        index = 0
        for code in codes:
            lines += [f"alter vc{i} dc={b * vdd}" for i, b in enumerate(bits(code, ICP_BITS))]
            for hold in ("up", "dn"):
                lines += self.buffer_alters("f", hold)
                lines += ["op", "let ia = i(vam)", f'echo "PUMP {index} {code} {int(hold == "up")} $&ia"']
                index += 1
        lines += self.buffer_alters("f", None)
        lines += [f"alter vc{i} dc={b * vdd}" for i, b in enumerate(bits(24, ICP_BITS))]
        lines += [
            f"tran 2p {t1 + 3e-9:.3e} 0 2p",
            "let ur = -1",
            "let uf = -1",
            "let dr = -1",
            "let df = -1",
            f"meas tran ur when v(up)={vdd / 2} rise=1 from=1n",
            f"meas tran uf when v(up)={vdd / 2} fall=1 from=1n",
            f"meas tran dr when v(dn)={vdd / 2} rise=1 from=1n",
            f"meas tran df when v(dn)={vdd / 2} fall=1 from=1n",
            'echo "OVERLAP 0 $&ur $&uf $&dr $&df"',
            "destroy all",
            "ac dec 20 1e5 1e10",
            "let zm = mag(v(vprop))",
            "wrdata zprop.dat zm",
            ".endc", ".end", "",
        ]
        return "\n".join(lines), len(codes) * 2

    def pump(self, log=None):
        text, count = self.pump_deck()
        output = run_ngspice(self.folder, "pump.sp", text, log or self.log)
        return parse_pump(output, count, self.folder / "zprop.dat")

    def t2d_deck(self):
        vdd = self.vdd
        lines = self.front("converter run")
        first = 10e-9
        cases = len(T2D_ERRORS)
        edges = [first + k * TREF for k in range(cases + 2)]
        stop = edges[-1] + 1.5e-9
        edge = 50e-12
        ref = [(0, 0)]
        for t in edges:
            ref += [(t, 0), (t + edge, vdd), (t + TREF / 2, vdd), (t + TREF / 2 + edge, 0)]
        up, dn = [(0, 0)], [(0, 0)]
        # the leading input rises |e| before the ref edge of its case, and both fall
        # 100 ps after the later one, as the PFD's reset does
        for k, error in enumerate(T2D_ERRORS):
            t = edges[k + 1]
            lead, lag = (up, dn) if error > 0 else (dn, up)
            lead += [(t, 0), (t + edge, vdd), (t + abs(error) + 100e-12, vdd), (t + abs(error) + 100e-12 + edge, 0)]
            lag += [(t + abs(error), 0), (t + abs(error) + edge, vdd), (t + abs(error) + 100e-12, vdd),
                    (t + abs(error) + 100e-12 + edge, 0)]
        window = T2D_N // 4
        nets = {"up": "up", "dn": "dn", "clk": "clk", "ref": "ref", "cal": "0", "clr": "clr",
                "ib_t2d": "ib_t2d", "sign": "sign", "ovr": "ovr", "vdd": "vdd", "vss": "0"}
        nets.update({f"n{i}": ("vdd" if (window >> (i - 2)) & 1 else "0") for i in (2, 3, 4)})
        nets.update({f"ratio{i}": ("vdd" if (T2D_RATIO >> i) & 1 else "0") for i in range(5)})
        nets.update({f"cnt{i}": f"cnt{i}" for i in range(10)})
        lines += [
            *bias_block(self.ports["bias"], vdd, ("cp", "ring", "gm", "dac", "vcm")),
            "vref ref_src 0 pwl(" + pwl(ref, stop) + ")",
            "vup up_src 0 pwl(" + pwl(up, stop) + ")",
            "vdn dn_src 0 pwl(" + pwl(dn, stop) + ")",
            f"vclr clr_src 0 pwl(0 {vdd} {first + 18e-9} {vdd} {first + 18e-9 + edge} 0)",
            f"vclk clk_src 0 pulse(0 {vdd} 0.3n 60p 60p {0.5 / T2D_CLOCK - 60e-12:.4e} {1 / T2D_CLOCK:.4e})",
            buffer("ref", "ref_src", "ref", 4),
            buffer("up", "up_src", "up", 4),
            buffer("dn", "dn_src", "dn", 4),
            buffer("clr", "clr_src", "clr"),
            buffer("clk", "clk_src", "clk", 4),
            instance("xt2d", "t2d", self.ports["t2d"], nets),
        ]
        lines += [f"cl{i} cnt{i} 0 5f" for i in range(10)] + ["clsign sign 0 5f", "clovr ovr 0 5f"]
        names = [f"cnt{i}" for i in range(10)] + ["sign", "ovr"]
        lines += [".control", "set num_threads=1", "save " + " ".join(f"v({name})" for name in names),
                  f"tran 20p {stop:.4e} 0 20p"]
        for k in range(cases):
            probe = edges[k + 2] - 1e-9
            for name in names:
                lines += [f"let {name}_v = -1", f"meas tran {name}_v find v({name}) at={probe:.4e}"]
            lines.append(f'echo "T2D {k} ' + " ".join(f"$&{name}_v" for name in names) + '"')
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def t2d(self, log=None):
        output = run_ngspice(self.folder, "t2d.sp", self.t2d_deck(), log or self.log)
        return parse_t2d(output, len(T2D_ERRORS), self.vdd)

    def fbdiv_deck(self):
        vdd = self.vdd
        period = 1 / FBDIV_CLOCK
        release = 5.5 * period
        stop = release + (2 * FBDIV_N + 6) * period
        nets = {"clk": "clk", "sync": "sync", "fb": "fb", "vdd": "vdd", "vss": "0"}
        nets.update({f"n{i}": ("vdd" if (FBDIV_N >> i) & 1 else "0") for i in range(5)})
        lines = self.front("divider run")
        lines += [
            f"vclk clk_src 0 pulse(0 {vdd} 0 60p 60p {period / 2 - 60e-12:.4e} {period:.4e})",
            buffer("clk", "clk_src", "clk", 4),
            f"vsync sync_src 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 50e-12:.4e} 0)",
            buffer("sync", "sync_src", "sync"),
            instance("xfbdiv", "fbdiv", self.ports["fbdiv"], nets),
            "* PFD and converter inputs with their routing",
            "cfb fb 0 10f",
            ".control", "set num_threads=1",
            f"tran 5p {stop:.4e} 0 5p",
            "let ts = -1",
            "let tc = -1",
            "let f1 = -1",
            "let f2 = -1",
            f"meas tran ts when v(sync)={vdd / 2} fall=1",
            f"meas tran tc when v(clk)={vdd / 2} rise=1 td=ts",
            f"meas tran f1 when v(fb)={vdd / 2} rise=1 td=ts",
            f"meas tran f2 when v(fb)={vdd / 2} rise=2 td=ts",
            'echo "FBDIV 0 $&ts $&tc $&f1 $&f2"',
            ".endc", ".end", "",
        ]
        return "\n".join(lines)

    def fbdiv(self, log=None):
        output = run_ngspice(self.folder, "fbdiv.sp", self.fbdiv_deck(), log or self.log)
        return parse_fbdiv(output, 1 / FBDIV_CLOCK, FBDIV_N)


def pwl(points, stop):
    points = list(points) + [(max(stop, points[-1][0] + 1e-9), points[-1][1])]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


# Parsers of the printed results

def parse_ring(text, runs):
    rows = parse_records(text, "RING", len(runs), 4)
    out = []
    for (band, code, hold, *_), (ta, tb, current, dv) in zip(runs, rows):
        if ta <= 0 or tb <= ta or current <= 0 or dv < -5:
            raise BlockRunError(f"ring run band {band} code {code} hold {hold} gave no clock "
                                f"or current (ta={ta}, tb={tb}, itail={current})")
        out.append(((tb - ta) / (RING_LAST_RISE - RING_FIRST_RISE), current, dv))
    return out


def parse_pump(text, count, sweep_path):
    rows = parse_records(text, "PUMP", count, 3)
    codes = [int(r[0]) for r in rows]
    up = {c: r[2] for c, r in zip(codes, rows) if r[1] == 1}
    dn = {c: r[2] for c, r in zip(codes, rows) if r[1] == 0}
    ur, uf, dr, df = parse_records(text, "OVERLAP", 1, 4)[0]
    if min(ur, uf, dr, df) <= 0 or uf <= ur or df <= dr:
        raise BlockRunError(f"PFD gave no up and dn pulse pair (up {ur} to {uf}, dn {dr} to {df})")
    overlap = min(uf, df) - max(ur, dr)
    frequencies, magnitudes = read_sweep(sweep_path)
    resistance, tau = fit_pole(frequencies, magnitudes)
    return {"up": up, "dn": dn, "overlap": overlap, "r": resistance, "tau": tau}


def read_columns(path, count):
    """Columns of a wrdata file written with one time scale, with or without its header of names."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BlockRunError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(w) for w in words]
        except ValueError:
            if number == 0 and not rows:
                continue
            raise BlockRunError(f"unreadable line in {path}: {line!r}") from None
        if len(values) != count or not all(math.isfinite(v) for v in values):
            raise BlockRunError(f"line in {path} is not {count} finite values: {line!r}")
        rows.append(values)
    if len(rows) < 10:
        raise BlockRunError(f"{path} has {len(rows)} rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BlockRunError(f"time does not increase in {path}")
    return [table[:, i] for i in range(count)]


def parse_creep(text):
    """Ages after the ring's start and frequencies of the creep run."""
    rows = parse_records(text, "CREEP", len(CREEP_AGES), 2)
    ages, frequencies = [], []
    for (ta, tb), age in zip(rows, CREEP_AGES):
        if ta <= 0 or tb <= ta:
            raise BlockRunError(f"ring creep run gave no clock at {age * 1e9:.0f} ns (ta={ta}, tb={tb})")
        ages.append(0.5 * (ta + tb) - RING_START)
        frequencies.append(CREEP_PERIODS / (tb - ta))
    return ages, frequencies


def read_sweep(path):
    """Frequency and magnitude columns of a wrdata file."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BlockRunError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for line in lines:
        if not line.strip():
            continue
        try:
            values = [float(w) for w in line.split()]
        except ValueError:
            raise BlockRunError(f"unreadable line in {path}: {line!r}") from None
        if len(values) < 2:
            raise BlockRunError(f"short line in {path}: {line!r}")
        rows.append(values[:2])
    if len(rows) < 10:
        raise BlockRunError(f"impedance sweep in {path} has {len(rows)} points")
    return [r[0] for r in rows], [r[1] for r in rows]


def parse_t2d(text, count, vdd):
    rows = parse_records(text, "T2D", count, 12)
    results = []
    for row in rows:
        if min(row) < -0.5:
            raise BlockRunError(f"converter measure failed: {row}")
        levels = [v > vdd / 2 for v in row]
        value = sum(1 << i for i, bit in enumerate(levels[:10]) if bit)
        results.append((value, int(levels[10]), int(levels[11])))
    return results


def parse_fbdiv(text, period, n):
    ts, tc, f1, f2 = parse_records(text, "FBDIV", 1, 4)[0]
    if min(ts, tc, f1, f2) <= 0 or not ts < tc < f1 < f2:
        raise BlockRunError(f"divider run gave no fb edges (sync {ts}, clk {tc}, fb {f1}, {f2})")
    spacing = (f2 - f1) / period
    if abs(spacing - n) > 0.1:
        raise BlockRunError(f"divider gave {spacing:.2f} ring cycles between fb edges, not {n}")
    cycles = (f1 - tc) / period
    whole = math.floor(cycles)
    return whole - n, (cycles - whole) * period


# The fits at one corner

def fit_runs(chain, runs, corner_name, vdd, log, creep=True, checks=True):
    """The block decks and their fits. A deck starts once the results it needs are in,
    and each result is taken, and its messages logged, in the order of the fits.

    Without creep the ring's creep is not run and stays 0. Without checks the direct
    counts hold only the held-pump runs that give Gm R, and Kdac and the fit are not
    checked against direct counts.
    """

    # time two bands at mid-code to size the later runs, the pump and divider beside them
    ends_job = runs.start(chain.ring, [(0, 1024, None, 20e-9, 10e-12), (31, 1024, None, 60e-9, 30e-12)],
                          "ring1.sp")
    pump_job = runs.start(chain.pump)
    fbdiv_job = runs.start(chain.fbdiv)
    log(f"blocks: ring at mid-code in bands 0 and 31, {corner_name}")
    ends = runs.take(ends_job)
    fast, slow = ends[0][0], ends[1][0]

    def timing(band, code):
        """Stop time and a step of 60 a ring cycle, from a period that grows about linearly with the band."""
        period = fast + (slow - fast) * band / 31
        longest, shortest = (1.5, 1.0) if code < 1024 else (1.1, 0.75)
        return RING_START + (RING_LAST_RISE + 2) * period * longest, period * shortest / RING_STEPS

    # grid of bands and codes over the guard window, in decks of about equal length
    grid = [(band, code) for band in (0, 8, 16, 24, 31) for code in (GUARD[0], 1024, GUARD[1])]
    grid += [(4, 640), (12, 1408), (20, 1408), (28, 640)]
    # Bands 2 and 4 at the guard edges: the bank's first eight units add less period each
    # than the later ones, and N = 24 sits in bands 2 to 6 at ss_hot and tt. Without them
    # the fit's ring gain at band 2 and code 1770 came out 13% under the ring's own at ss_hot.
    grid += [(2, GUARD[0]), (2, 1024), (2, GUARD[1]), (4, GUARD[0]), (4, GUARD[1])]
    grid = [point for point in grid if point not in ((0, 1024), (31, 1024))]
    size = math.ceil(len(grid) / GRID_DECKS)
    parts = [grid[k:k + size] for k in range(0, len(grid), size)]
    grid_jobs = [runs.start(chain.ring, [(b, c, None) + timing(b, c) for b, c in part], f"ring2{'abc'[k]}.sp")
                 for k, part in enumerate(parts)]

    # The converter run waits behind the grid, which is on the longest chain.
    t2d_job = runs.start(chain.t2d)
    log(f"blocks: ring over {len(grid)} band and code points in {len(parts)} decks")
    results = [result for job in grid_jobs for result in runs.take(job)]
    points = [(0, 1024) + tuple(ends[0]), (31, 1024) + tuple(ends[1])]
    points += [(b, c) + tuple(r) for (b, c), r in zip(grid, results)]
    bands = [p[0] for p in points]
    codes = [p[1] for p in points]
    periods = [p[2] for p in points]
    currents = [p[3] for p in points]

    coeffs, rms = fit_ring(bands, currents, periods)
    design = np.vstack([np.ones(len(codes)), codes, bands]).T
    (tail_offset, tail_per_code, tail_per_band), *_ = np.linalg.lstsq(design, np.array(currents), rcond=None)
    log(f"blocks: ring fit over {len(points)} points, rms error {rms * 100:.2f}%, "
        f"tail {tail_offset * 1e6:.1f} uA + {tail_per_code * 1e9:.2f} nA per code")

    # direct counts where N = 24 will run, and the creep there, which need only the ring fit
    ring_only = Params(
        corner=corner_name, vdd=vdd, ring_coeffs=coeffs, ring_fit_error=rms, ring_check_error=float("nan"),
        tail_offset=float(tail_offset), tail_per_code=float(tail_per_code), tail_per_band=float(tail_per_band),
        gm_r=float("nan"), icp_up_lsb=float("nan"), icp_dn_lsb=float("nan"), r_prop=float("nan"),
        ripple_tau=float("nan"), reset_overlap=float("nan"), t2d_gain=float("nan"), t2d_offset_up=float("nan"),
        t2d_offset_dn=float("nan"), fb_latency=0, fb_delay=0.0, checks={})
    band, preset = loop.preset(ring_only, 24)
    check = (13, 700)
    direct_runs = [(band, preset, "up"), (band, preset, "dn")]
    if checks:
        direct_runs = [(band, preset - 128, None), (band, preset + 128, None)] + direct_runs + [check + (None,)]
    direct_job = runs.start(chain.ring, [r + timing(r[0], r[1]) for r in direct_runs], "ring3.sp")
    if creep:
        period = 1 / loop.ring_at(ring_only, band, preset)
        creep_job = runs.start(chain.creep, band, preset, period)

    # pump, PFD overlap and ripple pole
    log("blocks: pump currents, PFD overlap and the vprop impedance")
    pump = runs.take(pump_job)
    up_lsb, _ = fit_line(list(pump["up"]), list(pump["up"].values()))
    dn_lsb, _ = fit_line(list(pump["dn"]), list(pump["dn"].values()))
    up_lsb, dn_lsb = abs(up_lsb), abs(dn_lsb)
    if not 0.3 * ICP_LSB < up_lsb < 3 * ICP_LSB or not 0.3 * ICP_LSB < dn_lsb < 3 * ICP_LSB:
        raise BlockRunError(f"pump LSB up {up_lsb * 1e6:.2f} uA, dn {dn_lsb * 1e6:.2f} uA is off")
    log(f"blocks: pump LSB up {up_lsb * 1e6:.3f} uA, dn {dn_lsb * 1e6:.3f} uA, "
        f"PFD overlap {pump['overlap'] * 1e12:.0f} ps, R {pump['r'] / 1e3:.2f} kOhm, "
        f"ripple pole {pump['tau'] * 1e9:.2f} ns")
    params = dataclasses.replace(ring_only, icp_up_lsb=up_lsb, icp_dn_lsb=dn_lsb, r_prop=pump["r"],
                                 ripple_tau=pump["tau"], reset_overlap=pump["overlap"])

    # Gm R and Kprop from the held pump, and Kdac and a check point off the grid
    if checks:
        log(f"blocks: direct counts at band {band}, preset {preset} for N of 24 and check point {check}")
    else:
        log(f"blocks: held-pump counts at band {band}, preset {preset} for N of 24")
    direct = runs.take(direct_job)
    held = direct[2:4] if checks else direct
    f_up, f_dn = 1 / held[0][0], 1 / held[1][0]
    kprop_count = (f_up - f_dn) / (2 * HOLD_CODE * ICP_LSB)
    icp_hold = HOLD_CODE * 0.5 * (up_lsb + dn_lsb)
    gm_r = (held[0][1] - held[1][1]) / (2 * icp_hold)
    params = dataclasses.replace(params, gm_r=gm_r)
    kdac_fit = loop.kdac(params, band, preset)
    kprop_fit = loop.kprop(params, band, preset)
    found = {"kprop_count": kprop_count, "kprop_fit": kprop_fit, "check_band": band, "check_preset": preset}
    if checks:
        f_low, f_high = 1 / direct[0][0], 1 / direct[1][0]
        kdac_count = (f_high - f_low) / 256
        check_period = float(params.period(check[0], direct[4][1]))
        params = dataclasses.replace(params, ring_check_error=check_period / direct[4][0] - 1)
        found.update(kdac_count=kdac_count, kdac_fit=kdac_fit)
        log(f"blocks: Kdac counted {kdac_count / 1e3:.1f} kHz, fitted {kdac_fit / 1e3:.1f} kHz per step")
    log(f"blocks: Kprop counted {kprop_count / 1e12:.3f} MHz/uA, fitted {kprop_fit / 1e12:.3f} MHz/uA "
        f"(Gm R {gm_r:.3f}, vprop {held[0][2] * 1e3:.0f} and {held[1][2] * 1e3:.0f} mV)")
    if checks:
        log(f"blocks: check point {check}, fit {params.ring_check_error * 100:+.2f}% in period")

    # proportional kicks at the pump code that the trim gives for N = 24
    try:
        kick_pump = loop.trim_at(params, 24, band, preset)["icp"]
    except loop.TrimError as error:
        raise BlockRunError(f"no pump code for the kick runs: {error}") from None
    kicks_job = runs.start(chain.kicks, band, preset, kick_pump)

    # converter
    log(f"blocks: converter at {T2D_CLOCK / 1e9:.1f} GHz, ratio {T2D_RATIO}")
    t2d = runs.take(t2d_job)
    scale = 64 / T2D_RATIO * T2D_CLOCK
    for error, (count, sign, ovr) in zip(T2D_ERRORS, t2d):
        expected_sign = int(error > 0)
        log(f"blocks: converter {error * 1e9:+.1f} ns: count {count}, sign {sign}, ovr {ovr}")
        if sign != expected_sign:
            raise BlockRunError(f"converter sign {sign} at {error * 1e9:+.1f} ns")
    gain, offset_up, offset_dn = fit_t2d([scale * abs(e) for e in T2D_ERRORS], [r[0] for r in t2d],
                                         [int(e > 0) for e in T2D_ERRORS])
    log(f"blocks: converter {gain:.3f} counts per ideal count, offset {offset_up:+.2f} up, {offset_dn:+.2f} dn")

    # divider
    log("blocks: feedback divider latency")
    latency, delay = runs.take(fbdiv_job)
    log(f"blocks: first fb edge {FBDIV_N} + {latency} ring cycles after sync, clk to fb {delay * 1e12:.0f} ps")

    # ring creep after its start, at the N = 24 preset
    ring_creep = 0.0
    if creep:
        log(f"blocks: ring creep at band {band}, preset {preset}, from {CREEP_AGES[0] * 1e9:.0f} "
            f"to {CREEP_AGES[-1] * 1e9:.0f} ns after the start")
        ages, frequencies = runs.take(creep_job)
        ring_creep, creep_rms = fit_creep(ages, frequencies)
        log(f"blocks: ring creep {ring_creep * 100:+.3f}% per e-fold of running time, "
            f"{frequencies[0] / 1e6:.2f} MHz at {ages[0] * 1e9:.0f} ns to {frequencies[-1] / 1e6:.2f} MHz "
            f"at {ages[-1] * 1e9:.0f} ns, rms {creep_rms * 100:.3f}%")

    log(f"blocks: proportional kicks at band {band}, preset {preset}, pump code {kick_pump}, "
        f"PFD pulses of {KICK_ERRORS[0] * 1e9:+.1f} to {KICK_ERRORS[-1] * 1e9:+.1f} ns")
    records = runs.take(kicks_job)
    for error, (curve, area) in zip(KICK_ERRORS, records):
        within = curve[int(round(TREF / KICK_STEP))]
        log(f"blocks: kick {error * 1e9:+.2f} ns: pump charge {area / params.r_prop * 1e15:+7.1f} fC, "
            f"tail charge {within * 1e15:+7.1f} fC within a reference cycle, {curve[-1] * 1e15:+7.1f} fC in all")
    kick_charge = np.array([curve for curve, _ in records])

    return dataclasses.replace(params, t2d_gain=gain, t2d_offset_up=offset_up, t2d_offset_dn=offset_dn,
                               fb_latency=latency, fb_delay=delay, checks=found, ring_creep=ring_creep,
                               kick_errors=KICK_ERRORS, kick_charge=kick_charge, kick_icp=kick_pump,
                               kick_gm_r=params.gm_r)


def fit(corner_name, vdd, header_path, netlist_path, folder, log=print, creep=True, checks=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header_path, netlist_path):
        if not Path(path).is_file():
            raise BlockRunError(f"{path} does not exist")
    write_spiceinit(folder)
    kit_cells(folder)
    chain = Chain(corner_name, vdd, header_path, netlist_path, folder, log)
    start = time.time()
    runs = Runs(WORKERS, log)
    try:
        params = fit_runs(chain, runs, corner_name, vdd, log, creep, checks)
    finally:
        runs.close()
    log(f"blocks: done in {time.time() - start:.0f} s")
    return params
