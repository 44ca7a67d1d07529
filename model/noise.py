# Ring sensitivity and device noise runs

import concurrent.futures
import re
from pathlib import Path

import numpy as np

from model import blocks
from model.blocks import BlockRunError

# Charge kicks into the ring's node n1, one transient per sign. A kick lands every
# 2 + 1.5/KICKS ring cycles, so the kicks walk one and a half times through the cycle
# and still cover it with the period 1% off, and each one's shift is read at the last
# n1 rise before the next kick, at least one cycle later.
KICKS = 24
KICK_SPACING = 2 + 1.5 / KICKS
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
# cycles from the ring's start to the first kick, and after the last one
KICK_START_CYCLES = 8
KICK_END_CYCLES = 2.5
ISF_STEPS = 200
RING_START = 1e-9

# Device noise of the running ring at SNAPSHOTS phases of one cycle, n1 to n3 forced
# to their transient values, and of the ring's bias at each N's preset
SNAPSHOTS = 16
NOISE_SWEEP = "dec 1 1e4 1e8"
# DAC codes either side of a preset for the bias sensitivities
BIAS_SPAN = 64

CPU_LIMITS = {"isf_period.sp": 120, "isf_plus.sp": 900, "isf_minus.sp": 900, "ringop.sp": 120, "ringnoise.sp": 600}
# largest gap between the kicks' phases that still samples the whole cycle
KICK_GAP = 0.12

MOS_TOTAL = re.compile(r"^onoise\.m\.(.+)\.m(sky130_fd_pr__\w+)$")
RES_TOTAL = re.compile(r"^onoise_r\.(.+)\.(rbody|rhead)$")


def run_deck(folder, name, text, log):
    return blocks.run_ngspice(folder, name, text, log, CPU_LIMITS)


# Netlist groups

def subckt_devices(netlist_text, cell):
    """Kit devices of one subcircuit: lower-case name to (nets, model)."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BlockRunError(f"cell {cell} is not in the netlist")
    devices = {}
    for line in match.group(0).replace("\n+", " ").splitlines()[1:]:
        words = line.split()
        if not words or not words[0][0] in "xX":
            continue
        nets = [w for w in words[1:] if "=" not in w]
        model = nets.pop()
        if model.startswith("sky130_fd_pr__"):
            devices[words[0].lower()] = (nets, model)
    return devices


def touching(devices, nets, terminals=(0, 2)):
    """Names of the MOSFETs whose drain or source lies on one of nets."""
    wanted = set(nets)
    return sorted(name for name, (pins, model) in devices.items()
                  if ("fet" in model and len(pins) >= 4 and any(pins[t] in wanted for t in terminals)))


def stage_nets(devices, stage):
    """Nets of one ring stage: its output, starver nodes, stop node and bank plates."""
    own = {f"n{stage}", f"vp{stage}", f"vn{stage}", f"s{stage}"}
    plates = {net for pins, _ in devices.values() for net in pins if net.startswith(f"b{stage}s")}
    return own | plates


def stacked(devices, nets, stop):
    """MOSFETs on nets, followed through the inner nets of series stacks down to the stop nets."""
    found, reached = set(), set(nets)
    while True:
        more = set(touching(devices, reached)) - found
        if not more:
            return sorted(found)
        found |= more
        for name in more:
            pins = devices[name][0]
            reached |= {pins[0], pins[2]} - set(stop)


def ring_groups(netlist_text):
    """Device paths by role: stage 1 of the ring, the ring's pMOS bias, and its fixed-share source."""
    vco = subckt_devices(netlist_text, "vco")
    stage = touching(vco, stage_nets(vco, 1))
    # The bias diodes are stacks of starver units, so their inner nets belong to them.
    stop = {"vdd", "vss", "ifix", "tail", "pbias"}
    pbias = stacked(vco, {"pbias"}, stop)
    bias = subckt_devices(netlist_text, "bias")
    fixed = touching(bias, {"ib_ring"})
    fixed_vco = stacked(vco, {"ifix", "tail"}, stop)
    if not stage or len(pbias) < 2 or not fixed or not fixed_vco:
        raise BlockRunError("the ring's stage, pbias or fixed-share devices were not found in the netlist")
    return {"stage": [f"xvco.{name}" for name in stage],
            "pbias": [f"xvco.{name}" for name in pbias if name not in stage],
            "fixed": [f"xbias.{name}" for name in fixed] + [f"xvco.{name}" for name in fixed_vco]}


# ngspice raw files

def read_raw(path):
    """Names and columns of a binary ngspice raw file with one real plot."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BlockRunError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BlockRunError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.M).group(1))
    except AttributeError:
        raise BlockRunError(f"{path} has no variable or point count") from None
    if "complex" in re.search(r"^Flags:(.*)$", header, re.M).group(1):
        raise BlockRunError(f"{path} holds complex data")
    names = re.findall(r"^\t\d+\t(\S+)\t", header.split("\nVariables:", 1)[-1], re.M)
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if len(names) != count or values.size != count * points:
        raise BlockRunError(f"{path} holds {values.size} values for {count} variables of {points} points")
    table = values.reshape(points, count)
    return {name: table[:, k].copy() for k, name in enumerate(names)}


def device_spectra(plot):
    """Per-device noise densities of a noise plot: path to (total, flicker), both V/sqrt(Hz)."""
    found = {}
    for name, values in plot.items():
        match = MOS_TOTAL.match(name) or RES_TOTAL.match(name)
        if not match:
            continue
        path = match.group(1)
        flicker = plot.get(name + ".1overf", plot.get(name + "_1overf"))
        total, old = values, found.get(path)
        if old is not None:
            # a kit resistor's body and head add up
            total = np.sqrt(old[0] ** 2 + values ** 2)
            flicker = None if flicker is None and old[1] is None else np.sqrt(
                (0 if old[1] is None else old[1] ** 2) + (0 if flicker is None else flicker ** 2))
        found[path] = (total, flicker if flicker is not None else np.zeros_like(values))
    return found


def group_power(spectra, paths):
    """Summed noise power (V^2/Hz) and flicker power of the listed devices."""
    missing = [p for p in paths if p not in spectra]
    if missing:
        raise BlockRunError(f"no noise of {len(missing)} devices, for example {missing[0]}")
    total = sum(spectra[p][0] ** 2 for p in paths)
    flicker = sum(spectra[p][1] ** 2 for p in paths)
    return total, flicker


# Decks

class NoiseChain(blocks.Chain):
    """The model's tail chain with a kick source on n1, or with n1 to n3 forced for .noise."""

    def __init__(self, *args, klu=True, **kwargs):
        super().__init__(*args, **kwargs)
        self.klu = klu

    def front(self, title):
        lines = super().front(title)
        if not self.klu:
            # KLU breaks .noise, so the noise deck keeps the default solver
            lines = [line.replace(" klu", "") for line in lines]
        return lines

    def isf_deck(self, band, code, pump, period, charge):
        """One transient with KICKS kicks of charge into n1, n1 to n3 written out."""
        vdd = self.vdd
        lines = self.chain("ring sensitivity", f"pwl(0 0 {RING_START} 0 {RING_START + 50e-12} {vdd})")
        points = ["0 0"]
        for time in kick_times(period):
            points += [f"{time:.5e} 0", f"{time + KICK_WIDTH / 2:.5e} 1", f"{time + KICK_WIDTH:.5e} 0"]
        stop = kick_times(period)[-1] + KICK_END_CYCLES * period
        step = period / ISF_STEPS
        lines += [
            "* kick waveform, 1 V at its peak, turned into charge on n1",
            "vkick kick 0 pwl(" + " ".join(points) + ")",
            f"gkick 0 xvco.n1 kick 0 {2 * charge / KICK_WIDTH:.6e}",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "save v(xvco.n1) v(xvco.n2) v(xvco.n3)",
        ]
        lines += self.codes(band, code, pump)
        lines += [f"tran {step:.4e} {stop:.5e} 0 {step:.4e}",
                  "wrdata isf.dat v(xvco.n1) v(xvco.n2) v(xvco.n3)", "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def held(self, title):
        """The chain with n1 to n3 forced and the ib_ring output behind an ammeter, ready for .noise."""
        vdd = self.vdd
        if self.klu:
            raise BlockRunError("the noise decks need a chain without KLU")
        lines = self.chain(title, str(vdd))
        lines = [line.replace(f"vsupply vdd 0 {vdd}", f"vsupply vdd 0 dc {vdd} ac 1") for line in lines]
        bias = [k for k, line in enumerate(lines) if line.startswith("xbias ")]
        if len(bias) != 1 or " ib_ring " not in lines[bias[0]]:
            raise BlockRunError("the chain has no single bias instance with an ib_ring output")
        lines[bias[0]] = lines[bias[0]].replace(" ib_ring ", " ib_fixed ")
        return lines + [
            "* bias block's ib_ring output through an ammeter",
            "vfixed ib_fixed ib_ring 0",
            "* ring nodes held at a point of the cycle, and the current into n1 as 1 V/A",
            "vf1 xvco.n1 0 0", "vf2 xvco.n2 0 0", "vf3 xvco.n3 0 0",
            "hsense sense 0 vf1 1",
        ]

    def op_deck(self, band, pump, snapshot, code):
        """Operating point of the held chain, every node printed for the noise deck's nodesets."""
        lines = self.held("ring noise operating point")
        lines += [".control", "set num_threads=1"] + self.codes(band, code, pump)
        lines += [f"alter vf{k + 1} dc={v:.5f}" for k, v in enumerate(snapshot)]
        lines += ["op", "print all > nodes.txt", "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def noise_deck(self, band, pump, snapshots, code, presets, nodesets=()):
        """.noise of the current into n1 at each snapshot, and of ifix and pbias at each preset.

        snapshots: (v1, v2, v3) of n1 to n3, run at DAC code. presets: DAC codes.
        Each analysis is written to its own binary raw file, and each preset's bias
        point at its code and at +-BIAS_SPAN codes is echoed.
        """
        lines = self.held("ring noise")
        # Each operating point starts from the nodes of a first one, because from
        # scratch every one of them took gmin stepping at about 6 s of CPU.
        lines += [".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in nodesets[k:k + 16])
                  for k in range(0, len(nodesets), 16)]
        lines += [
            ".control", "set num_threads=1", "set filetype=binary",
        ]
        lines += self.codes(band, code, pump)
        for index, (v1, v2, v3) in enumerate(snapshots):
            lines += [f"alter vf1 dc={v1:.5f}", f"alter vf2 dc={v2:.5f}", f"alter vf3 dc={v3:.5f}",
                      f"noise v(sense) vsupply {NOISE_SWEEP} 1", "setplot noise1", f"write node{index}.raw all",
                      "destroy all"]
        v1, v2, v3 = snapshots[0]
        lines += [f"alter vf1 dc={v1:.5f}", f"alter vf2 dc={v2:.5f}", f"alter vf3 dc={v3:.5f}"]
        for index, code in enumerate(presets):
            for side, shifted in enumerate((code - BIAS_SPAN, code + BIAS_SPAN, code)):
                lines += self.codes(band, shifted, pump)
                lines += ["op", "let itail = i(vtail)", "let ifixed = i(vfixed)", "let vifix = v(ib_ring)",
                          "let vpbias = v(xvco.pbias)",
                          f'echo "BIAS {3 * index + side} {shifted} $&itail $&ifixed $&vifix $&vpbias"',
                          "destroy all"]
            # the ring's ifix port is the chain's ib_ring net
            for node, net in (("ifix", "ib_ring"), ("pbias", "xvco.pbias")):
                lines += [f"noise v({net}) vsupply {NOISE_SWEEP} 1", "setplot noise1",
                          f"write {node}{index}.raw all", "destroy all"]
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)


def kick_times(period):
    start = RING_START + KICK_START_CYCLES * period
    # a third of a picosecond off any round grid, so that no kick edge meets another source's
    return [start + k * KICK_SPACING * period + 0.37e-12 for k in range(KICKS)]


def rises(time, values, level):
    """Rising crossings of level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def ring_period(chain, band, code, guess, log):
    """Period of the ring in the chain, timed as the model's ring runs time it."""
    runs = [(band, code, None, RING_START + (blocks.RING_LAST_RISE + 2) * 1.5 * guess, guess / blocks.RING_STEPS)]
    text = run_deck(chain.folder, "isf_period.sp", chain.ring_deck(runs), log)
    return blocks.parse_ring(text, runs)[0][0]


def sensitivity_runs(chain, band, code, pump, period, workers, log):
    """n1 to n3 of the kicked ring, once with +KICK_CHARGE and once with -KICK_CHARGE.

    period must be the ring's own within about 1%, because the kicks walk through the
    cycle by only 1.5/KICKS of it each.
    """
    results = {}

    def one(sign):
        folder = chain.folder
        name = "isf_plus.sp" if sign > 0 else "isf_minus.sp"
        sub = folder / name.removesuffix(".sp")
        sub.mkdir(exist_ok=True)
        (sub / "isf.dat").unlink(missing_ok=True)
        blocks.write_spiceinit(sub)
        messages = []
        text = chain.isf_deck(band, code, pump, period, sign * KICK_CHARGE)
        run_deck(sub, name, text, messages.append)
        return blocks.read_columns(sub / "isf.dat", 4), messages

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(2, workers))) as pool:
        jobs = {sign: pool.submit(one, sign) for sign in (1, -1)}
        for sign in (1, -1):
            columns, messages = jobs[sign].result()
            for message in messages:
                log(message)
            results[sign] = columns
    return results[1], results[-1]


def parse_bias(text, count):
    rows = blocks.parse_records(text, "BIAS", 3 * count, 5)
    out = []
    for index in range(count):
        (code_low, i_low, _, v_low, p_low), (code_high, i_high, _, v_high, p_high), (_, current, fixed, vifix, vpbias) = \
            rows[3 * index:3 * index + 3]
        if not i_high != i_low or not v_high != v_low:
            raise BlockRunError(f"the bias points at codes {code_low:.0f} and {code_high:.0f} do not differ")
        out.append({"tail": abs(current), "fixed": abs(fixed), "vifix": vifix, "vpbias": vpbias,
                    "dv_di": (v_high - v_low) / (abs(i_high) - abs(i_low)),
                    "gain": (p_high - p_low) / (v_high - v_low)})
    return out


def noise_runs(chain, band, pump, snapshots, code, presets, log):
    """Spectra of the ring's node current at each snapshot and of ifix and pbias at each preset."""
    folder = chain.folder
    for path in list(folder.glob("*.raw")) + [folder / "nodes.txt"]:
        path.unlink(missing_ok=True)
    run_deck(folder, "ringop.sp", chain.op_deck(band, pump, snapshots[0], code), log)
    nodesets = read_nodes(folder / "nodes.txt")
    output = run_deck(folder, "ringnoise.sp", chain.noise_deck(band, pump, snapshots, code, presets, nodesets), log)
    bias = parse_bias(output, len(presets))
    nodes = []
    for index in range(len(snapshots)):
        plot = read_raw(folder / f"node{index}.raw")
        nodes.append((plot["frequency"], device_spectra(plot)))
    ifix, pbias = [], []
    for index in range(len(presets)):
        plot = read_raw(folder / f"ifix{index}.raw")
        ifix.append((plot["frequency"], plot["onoise_spectrum"], device_spectra(plot)))
        plot = read_raw(folder / f"pbias{index}.raw")
        pbias.append((plot["frequency"], plot["onoise_spectrum"], device_spectra(plot)))
    for path in folder.glob("*.raw"):
        path.unlink()
    return nodes, ifix, pbias, bias


def read_nodes(path):
    """Node voltages of an operating point printed by 'print all', device-internal nodes left out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockRunError(f"cannot read {path}: {error.strerror}") from None
    nodes = []
    for line in text.splitlines():
        match = re.match(r"^\s*([\w.]+)\s*=\s*(\S+)\s*$", line)
        if match and not match.group(1).startswith("m."):
            try:
                nodes.append((match.group(1), float(match.group(2))))
            except ValueError:
                raise BlockRunError(f"unreadable node voltage in {path}: {line!r}") from None
    if len(nodes) < 10:
        raise BlockRunError(f"{path} holds {len(nodes)} node voltages")
    return nodes


def snapshot_points(columns, first_kick, period, level, count=SNAPSHOTS):
    """n1 to n3 at count phases of the last whole cycle before the first kick, phase 0 at n1's rise through level."""
    time, v1, v2, v3 = columns
    edges = rises(time, v1, level)
    edges = edges[edges < first_kick - period]
    if edges.size < 3:
        raise BlockRunError(f"the ring gave {edges.size} rises of n1 before its first kick")
    start = edges[-1]
    phases = np.arange(count) / count
    at = start + phases * period
    return phases, [(float(np.interp(t, time, v1)), float(np.interp(t, time, v2)), float(np.interp(t, time, v3)))
                    for t in at]


# Edge noise of the dividers, buffer and PFD
#
# A short transient of each block finds the crossings of vdd/2 along its timing path.
# At each crossing every node of the deck is held at its transient voltage, and .noise
# gives the device noise current into the crossing node. That current, integrated over
# the time the node takes to reach vdd/2, moves the crossing.

EDGE_SWEEP = "dec 1 1e4 1e9"
EDGE_STEP = 2e-12
# a crossing counts only if the node reaches within a tenth of vdd of the far rail within this time
EDGE_SETTLE = 300e-12
EDGE_LIMITS = {"edge_fbdiv.sp": 120, "edge_output.sp": 120, "edge_pfd.sp": 120,
               "hold_fbdiv.sp": 120, "hold_output.sp": 120, "hold_pfd.sp": 120, "overlap.sp": 60,
               "supply_low.sp": 120, "supply_high.sp": 120, "comparator.sp": 60}
# the ring's clock at the N = 24 preset drives the dividers
EDGE_CLOCK = 1.2e9
# divider setting of the edge runs: N = 12 keeps the feedback run short, and the retiming
# flop that times fb sees the same clock at every N
EDGE_FB_N = 12
# output divider at 2 (sel 01), its retimed path
EDGE_POST_SELECT = (1, 0)
# the output buffer's load, as in the range bench
EDGE_OUT_LOAD = 50e-15


class EdgeBlock:
    """A timing path: the deck's transient, its chains of (node, direction), and where the chains start."""

    def __init__(self, name, lines, stop, chains, start):
        self.name, self.lines, self.stop, self.chains, self.start = name, lines, stop, chains, start


def edge_front(chain, title):
    lines = chain.front(title)
    return [line.replace(" klu", "").replace(f"vsupply vdd 0 {chain.vdd}", f"vsupply vdd 0 dc {chain.vdd} ac 1")
            for line in lines]


def fbdiv_edges(chain):
    vdd, period = chain.vdd, 1 / EDGE_CLOCK
    release = 3.5 * period
    nets = {"clk": "clk", "sync": "sync", "fb": "fb", "vdd": "vdd", "vss": "0"}
    nets.update({f"n{i}": ("vdd" if (EDGE_FB_N >> i) & 1 else "0") for i in range(5)})
    lines = edge_front(chain, "feedback divider edges") + [
        f"vclk clk_src 0 pulse(0 {vdd} 0 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})",
        blocks.buffer("clk", "clk_src", "clk", 4),
        f"vsync sync_src 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 50e-12:.4e} 0)",
        blocks.buffer("sync", "sync_src", "sync"),
        blocks.instance("xfbdiv", "fbdiv", chain.ports["fbdiv"], nets),
        "* PFD and converter inputs with their routing",
        "cfb fb 0 10f",
    ]
    stop = release + (EDGE_FB_N + 6) * period
    return EdgeBlock("fbdiv", lines, stop, [[("xfbdiv.fbb", "fall"), ("fb", "rise")]], release)


def output_edges(chain, netlist_text):
    vdd, period = chain.vdd, 1 / EDGE_CLOCK
    post = blocks.subckt_ports(netlist_text, "postdiv")
    buffer_ports = blocks.subckt_ports(netlist_text, "outbuf")
    sel0, sel1 = EDGE_POST_SELECT
    lines = edge_front(chain, "output divider and buffer edges") + [
        f"vclk clk_src 0 pulse(0 {vdd} 0 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})",
        blocks.buffer("clk", "clk_src", "clk", 4),
        blocks.instance("xpostdiv", "postdiv", post, {"clk": "clk", "sel0": "vdd" if sel0 else "0",
                                                        "sel1": "vdd" if sel1 else "0", "oe": "vdd",
                                                        "dclk": "dclk", "vdd": "vdd", "vss": "0"}),
        blocks.instance("xoutbuf", "outbuf", buffer_ports, {"dclk": "dclk", "clk_out": "clk_out",
                                                            "vdd": "vdd", "vss": "0"}),
        f"cload clk_out 0 {EDGE_OUT_LOAD:.3e}",
    ]
    start = 8 * period
    chains = [[("xpostdiv.rb", "fall"), ("dclk", "rise"), ("xoutbuf.mid", "fall"), ("clk_out", "rise")]]
    return EdgeBlock("output", lines, start + 4 * period, chains, start)


def pfd_edges(chain):
    vdd = chain.vdd
    edge, t1 = 50e-12, 1e-9
    lines = edge_front(chain, "PFD edges")
    lines += [
        *blocks.bias_block(chain.ports["bias"], vdd, ("t2d", "dac", "ring")),
        f"vref ref_src 0 pwl(0 0 {t1} 0 {t1 + edge} {vdd})",
        f"vfb fb_src 0 pwl(0 0 {t1 + 1e-12} 0 {t1 + 1e-12 + edge} {vdd})",
        blocks.buffer("ref", "ref_src", "ref", 4),
        blocks.buffer("fb", "fb_src", "fb", 4),
        blocks.instance("xpfd", "pfd", chain.ports["pfd"], {
            "ref": "ref", "fb": "fb", "clr": "0", "up": "up", "upb": "upb", "dn": "dn",
            "dnb": "dnb", "vdd": "vdd", "vss": "0", "hold_up": "0", "hold_dn": "0"}),
        "* converter inputs",
        "cup up 0 5f",
        "cdn dn 0 5f",
        blocks.instance("xcp", "cp", chain.ports["cp"], dict(
            {f"icp{i}": ("vdd" if (24 >> i) & 1 else "0") for i in range(blocks.ICP_BITS)},
            up="up", upb="upb", dn="dn", dnb="dnb", ib_cp="ib_cp", ib_vcm="ib_vcm",
            vprop="vprop", vcm="vcm", vdd="vdd", vss="0")),
        blocks.instance("xgm", "gm", chain.ports["gm"], {
            "vprop": "vprop", "vcm": "vcm", "ib_gm": "ib_gm", "iprop": "tail",
            "fast": "0", "vdd": "vdd", "vss": "0"}),
        "xtail tail tail 0 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.3",
        "itail vdd tail 100u",
    ]
    chains = [[("xpfd.yu", "fall"), ("xpfd.pu", "rise"), ("upb", "fall"), ("up", "rise")],
              [("xpfd.yd", "fall"), ("xpfd.pd", "rise"), ("xpfd.dnx", "fall"), ("dn", "rise")],
              [("xpfd.rstu", "rise"), ("xpfd.pu", "fall"), ("upb", "rise"), ("up", "fall")],
              [("xpfd.rstd", "rise"), ("xpfd.pd", "fall"), ("xpfd.dnx", "rise"), ("dn", "fall")]]
    return EdgeBlock("pfd", lines, t1 + 1.5e-9, chains, t1)


def crossing(time, values, level, direction, after):
    """First crossing of level in direction after a time, with the slope there (V/s)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    sign = 1 if direction == "rise" else -1
    shifted = sign * (values - level)
    index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0) & (time[1:] > after))[0]
    # skip dips that turn back before the far rail, such as charge sharing in a TSPC stage
    whole = [k for k in index if np.any(shifted[k:][time[k:] < time[k] + EDGE_SETTLE] > 0.8 * level)]
    if not whole:
        return None
    k = whole[0]
    share = -shifted[k] / (shifted[k + 1] - shifted[k])
    at = time[k] + share * (time[k + 1] - time[k])
    slope = (values[k + 1] - values[k]) / (time[k + 1] - time[k])
    return at, slope


HELD_NODE = re.compile(r"^[a-z_][\w.]*$")


def held_nodes(plot, block):
    """Node voltages to hold: every node of the deck but those of its voltage sources."""
    driven = {line.split()[1].lower() for line in block.lines if line[:1] in "vV" and len(line.split()) > 2}
    return sorted(name for name in plot if HELD_NODE.match(name) and name != "time" and name not in driven)


def edge_points(block, plot, vdd, log):
    """Crossing time, slope and the node voltages at each point of the block's chains."""
    time = plot["time"]
    nodes = held_nodes(plot, block)
    points = []
    for chain in block.chains:
        after = block.start
        for node, direction in chain:
            if node not in plot:
                raise BlockRunError(f"{block.name} edge run has no node {node}")
            found = crossing(time, plot[node], vdd / 2, direction, after)
            if found is None:
                raise BlockRunError(f"{block.name} edge run: no {direction} of {node} after {after * 1e9:.3f} ns")
            at, slope = found
            voltages = {name: float(np.interp(at, time, plot[name])) for name in nodes}
            points.append({"node": node, "direction": direction, "time": at, "slope": abs(slope),
                           "voltages": voltages})
            after = at
    return nodes, points


def hold_deck(block, nodes, points):
    """Every node held by a source, .noise of the current into each crossing node at its point."""
    lines = list(block.lines)
    lines += [f"vh{k} {name} 0 dc 0" for k, name in enumerate(nodes)]
    index = {name: k for k, name in enumerate(nodes)}
    for j, point in enumerate(points):
        lines.append(f"hs{j} sense{j} 0 vh{index[point['node']]} 1")
    lines += [".control", "set num_threads=1"]
    for j, point in enumerate(points):
        lines += [f"alter vh{index[name]} dc={value:.6f}" for name, value in point["voltages"].items()]
        lines += ["op", f"let ih = i(vh{index[point['node']]})", f'echo "EDGEI {j} $&ih"', "destroy all",
                  f"noise v(sense{j}) vsupply {EDGE_SWEEP} 1", "setplot noise1"]
        lines += [f"let s{k} = onoise_spectrum[{k}]" for k in range(6)]
        lines += [f'echo "EDGE {j} ' + " ".join(f"$&s{k}" for k in range(6)) + '"', "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def edge_run(chain, block, log):
    """Crossing points of one block with the noise current and DC current at each."""
    folder = chain.folder / f"edge_{block.name}"
    folder.mkdir(exist_ok=True)
    blocks.write_spiceinit(folder)
    (folder / "edge.raw").unlink(missing_ok=True)
    lines = block.lines + [".control", "set num_threads=1", "set filetype=binary",
                           f"tran {EDGE_STEP:.3e} {block.stop:.4e} 0 {EDGE_STEP:.3e}",
                           "write edge.raw all", "quit", ".endc", ".end", ""]
    blocks.run_ngspice(folder, f"edge_{block.name}.sp", "\n".join(lines), log, EDGE_LIMITS)
    plot = {re.sub(r"^v\((.*)\)$", r"\1", name): values for name, values in read_raw(folder / "edge.raw").items()}
    nodes, points = edge_points(block, plot, chain.vdd, log)
    output = blocks.run_ngspice(folder, f"hold_{block.name}.sp", hold_deck(block, nodes, points), log, EDGE_LIMITS)
    rows = blocks.parse_records(output, "EDGE", len(points), 6)
    currents = blocks.parse_records(output, "EDGEI", len(points), 1)
    frequencies = np.logspace(4, 9, 6)
    for point, row, current in zip(points, rows, currents):
        point["current"] = abs(current[0])
        point["noise"] = np.array(row) ** 2
        point["frequencies"] = frequencies
        del point["voltages"]
    return points


# Pump noise with up and dn both on, as in the reset overlap

def overlap_deck(chain, pumps):
    """Bias and pump with up and dn held on and vprop held at vcm, .noise of the current into vprop."""
    vdd = chain.vdd
    lines = edge_front(chain, "pump overlap noise")
    lines += [
        *blocks.bias_block(chain.ports["bias"], vdd, ("gm", "t2d", "dac", "ring")),
        "* up and dn on through kit buffers, as the PFD drives them in the overlap",
    ]
    for name, level in (("up", 1), ("upb", 0), ("dn", 1), ("dnb", 0)):
        lines += [f"v{name} {name}_src 0 {level * vdd}", blocks.buffer(name, f"{name}_src", name, 4)]
    lines += [blocks.instance("xcp", "cp", chain.ports["cp"], dict(
        {f"icp{i}": f"c{i}" for i in range(blocks.ICP_BITS)},
        up="up", upb="upb", dn="dn", dnb="dnb", ib_cp="ib_cp", ib_vcm="ib_vcm",
        vprop="vprop", vcm="vcm", vdd="vdd", vss="0"))]
    lines += ["* vprop held at vcm, its current as 1 V/A", "vam vprop vcm 0", "hsense sense 0 vam 1"]
    lines += [f"vc{i} c{i} 0 0" for i in range(blocks.ICP_BITS)]
    lines += [".control", "set num_threads=1"]
    for j, pump in enumerate(pumps):
        lines += [f"alter vc{i} dc={b * vdd}" for i, b in enumerate(blocks.bits(pump, blocks.ICP_BITS))]
        lines += [f"noise v(sense) vsupply {EDGE_SWEEP} 1", "setplot noise1"]
        lines += [f"let s{k} = onoise_spectrum[{k}]" for k in range(6)]
        lines += [f'echo "OVERLAP {j} ' + " ".join(f"$&s{k}" for k in range(6)) + '"', "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def overlap_noise(chain, pumps, log):
    """Noise current (A^2/Hz) into vprop with up and dn on, at each pump code, on the edge sweep."""
    folder = chain.folder / "overlap"
    folder.mkdir(exist_ok=True)
    blocks.write_spiceinit(folder)
    output = blocks.run_ngspice(folder, "overlap.sp", overlap_deck(chain, pumps), log, EDGE_LIMITS)
    rows = blocks.parse_records(output, "OVERLAP", len(pumps), 6)
    return np.logspace(4, 9, 6), [np.array(row) ** 2 for row in rows]


# Supply pushing of the ring in its chain

SUPPLY_STEP = 5e-3


def supply_pushing(corner, vdd, header, netlist, folder, band, code, guess, log):
    """Relative ring frequency change per volt of the rail, from the chain at vdd -+ SUPPLY_STEP."""
    periods = []
    for name, level in (("supply_low", vdd - SUPPLY_STEP), ("supply_high", vdd + SUPPLY_STEP)):
        sub = folder / name
        sub.mkdir(exist_ok=True)
        blocks.write_spiceinit(sub)
        blocks.kit_cells(sub)
        chain = NoiseChain(corner, level, header, netlist, sub, log)
        runs = [(band, code, None, RING_START + (blocks.RING_LAST_RISE + 2) * 1.5 * guess, guess / blocks.RING_STEPS)]
        text = blocks.run_ngspice(sub, f"{name}.sp", chain.ring_deck(runs), log, EDGE_LIMITS)
        periods.append(blocks.parse_ring(text, runs)[0][0])
    low, high = periods
    return (1 / high - 1 / low) / (2 * SUPPLY_STEP) * (0.5 * (low + high))


# Converter's comparator noise at its trip point

COMPARATOR_SWEEP = "dec 10 1e4 1e10"


# the comparator, its bias and its trip level, copied by instance from the converter's netlist
COMPARATOR_DEVICES = ("xmnb", "xmnbt", "cwnb", "xmpr", "xcr", "cwvref", "xrt", "xmnbr", "xct", "xm1", "xm2", "xm3",
                      "xm4", "xm5", "xm6", "xbelowb")


def comparator_cell(netlist_text):
    """The converter's comparator as a cell of its own, its devices taken from the t2d cell."""
    match = re.search(r"^\.subckt\s+t2d\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BlockRunError("cell t2d is not in the netlist")
    ports = blocks.subckt_ports(netlist_text, "t2d")
    vss = ports[-1]
    found = {}
    for line in match.group(0).replace("\n+", " ").splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() in COMPARATOR_DEVICES:
            found[words[0].lower()] = line.split("$")[0]
    missing = sorted(set(COMPARATOR_DEVICES) - set(found))
    if missing:
        raise BlockRunError(f"the converter has no {', '.join(missing)}")
    if vss != "vss" or ports[-2] != "vdd":
        raise BlockRunError("the t2d cell's last ports are not vdd and vss")
    return [".subckt t2d_comparator ib_t2d vc o3 vdd vss"] + [found[name] for name in COMPARATOR_DEVICES] + [".ends"]


def comparator_deck(chain, netlist_text):
    """The converter's comparator with vc at its trip level plus a source, balanced, .noise at its output."""
    vdd = chain.vdd
    lines = edge_front(chain, "converter comparator noise")
    lines += comparator_cell(netlist_text)
    lines += [
        *blocks.bias_block(chain.ports["bias"], vdd, ("cp", "ring", "gm", "dac", "vcm")),
        "xcmp ib_t2d vc o3 vdd 0 t2d_comparator",
        "* vc at the trip level plus vin",
        "evc vc nin xcmp.vtrip 0 1",
        "vin nin 0 dc 0 ac 1",
        ".control", "set num_threads=1",
        "dc vin -0.05 0.05 0.0005",
        "let vbal = -1",
        f"meas dc vbal when v(o3)={vdd / 2}",
        'echo "BALANCE 0 $&vbal"',
        "alter vin dc=$&vbal",
        "op",
        "let o3 = v(o3)",
        'echo "LEVEL 0 $&o3"',
        "destroy all",
        f"noise v(o3) vin {COMPARATOR_SWEEP}",
        "setplot noise1",
        "let gain = onoise_spectrum[0] / inoise_spectrum[0]",
        "setplot noise2",
        "let total = onoise_total",
        'echo "COMPARATOR 0 $&noise1.gain $&total"',
        "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def comparator_noise(chain, netlist_text, log):
    """Input-referred rms noise (V) of the converter's comparator over its own bandwidth, and its offset."""
    folder = chain.folder / "comparator"
    folder.mkdir(exist_ok=True)
    blocks.write_spiceinit(folder)
    output = blocks.run_ngspice(folder, "comparator.sp", comparator_deck(chain, netlist_text), log, EDGE_LIMITS)
    (offset,), = blocks.parse_records(output, "BALANCE", 1, 1)
    (level,), = blocks.parse_records(output, "LEVEL", 1, 1)
    (gain, total), = blocks.parse_records(output, "COMPARATOR", 1, 2)
    if not gain > 1 or not 0.2 * chain.vdd < level < 0.8 * chain.vdd:
        raise BlockRunError(f"the converter's comparator did not balance (gain {gain:.3g}, output {level:.3f} V)")
    return total / gain, offset
