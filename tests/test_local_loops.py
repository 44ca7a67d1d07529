# Loop breaking of the local loops bench

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import local_loops  # noqa: E402

# A diode-connected nMOS with a resistor load and a capacitor. Broken at its gate,
# the loop gain is gm·R/(1 + sRC), so the margin and crossover follow from gm. The
# gate's own 1 pF (cgso times W) is dropped by the L-C break and kept by double
# injection, which then sees gm·R/(1 + sR(C + Cgs)).
CELL = """\
* tiny cell
.subckt cell d vdd vss
M1 d d vss vss nfet_test w=10u l=1u
R1 vdd d 20k
C1 d vss 1p
.ends cell
"""

MODEL = ".model nfet_test nmos level=1 vto=0.5 kp=100u lambda=0 cgso=1e-7\n"


def test_break_text():
    print("breaking M1 of the tiny cell")
    text, gate = local_loops.break_gate(CELL, "cell", "m1", "cell_broken")
    assert gate == "d"
    lines = text.splitlines()
    assert lines[0] == ".subckt cell_broken d vdd vss loop_inject loop_return"
    assert "M1 d loop_inject vss vss nfet_test w=10u l=1u" in lines
    assert "Vloop_probe loop_return d 0" in lines
    assert lines[-1] == ".ends cell_broken"
    # the other devices are copied unchanged
    assert "R1 vdd d 20k" in lines and "C1 d vss 1p" in lines


def test_continuation_lines():
    print("breaking a device written over two lines")
    cell = CELL.replace("M1 d d vss vss nfet_test w=10u l=1u", "M1 d d vss vss nfet_test\n+ w=10u l=1u")
    text, gate = local_loops.break_gate(cell, "cell", "M1", "cell_broken")
    assert gate == "d"
    assert "M1 d loop_inject vss vss nfet_test w=10u l=1u" in text.splitlines()


@pytest.mark.parametrize("netlist, cell, device, message", [
    (CELL, "other", "M1", "no subcircuit"),
    (CELL.replace(".ends cell\n", ""), "cell", "M1", "no .ends"),
    (CELL, "cell", "M9", "no device"),
    (CELL, "cell", "R1", "not a four-terminal"),
    (CELL.replace("C1 d vss 1p", "M1 d d vss vss nfet_test"), "cell", "M1", "appears twice"),
    ("", "cell", "M1", "no subcircuit"),
    (CELL.replace(".subckt cell d vdd vss", ".subckt cell d vdd vss loop_inject"), "cell", "M1", "already has"),
])
def test_bad_input(netlist, cell, device, message):
    print(f"expecting '{message}'")
    with pytest.raises(local_loops.LoopError, match=message):
        local_loops.break_gate(netlist, cell, device, "cell_broken")


def test_garbled_ac_data(tmp_path):
    print("reading a truncated ac file")
    path = tmp_path / "ac.txt"
    path.write_text("1e3 0.5\n2e3 0.4\n")
    with pytest.raises(local_loops.LoopError):
        local_loops.read_ac(path, 1)
    path.write_text("1e3 0.5 0.1 nonsense\n")
    with pytest.raises(ValueError):
        local_loops.read_ac(path, 1)


def test_two_pole_margin():
    print("margin of an analytic two-pole loop")
    frequency = np.logspace(3, 11, 4001)
    s = 2j * math.pi * frequency
    poles = (2 * math.pi * 1e6, 2 * math.pi * 100e6)
    loop = 1000 / ((1 + s / poles[0]) * (1 + s / poles[1]))
    found = local_loops.margins(frequency, -loop, -1)
    # crossover and phase of the same loop from its closed form
    crossover = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossover / 1e6) + math.atan(crossover / 100e6))
    assert found["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert found["margin_deg"] == pytest.approx(expected, abs=0.3)


def test_positive_loop_peak():
    print("largest gain of a positive loop")
    frequency = np.logspace(3, 9, 601)
    loop = 0.5 / (1 + 1j * frequency / 1e6)
    found = local_loops.margins(frequency, loop, +1)
    assert found["peak_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_no_crossover():
    print("a negative loop under 1 everywhere has no margin to read")
    frequency = np.logspace(3, 9, 601)
    with pytest.raises(local_loops.LoopError, match="below 1"):
        local_loops.margins(frequency, -0.5 / (1 + 1j * frequency / 1e6), -1)


def test_broken_diode_in_ngspice(tmp_path):
    print("running the broken tiny cell in ngspice")
    text, _ = local_loops.break_gate(CELL, "cell", "M1", "cell_broken")
    deck = "\n".join([
        "* broken diode", MODEL, text,
        "vsupply vdd 0 1.8",
        "x1 d vdd 0 inj ret cell_broken",
        "lbreak ret inj 1k",
        "cfeed feed inj 1",
        "vfeed feed 0 dc 0 ac 1",
        "x2 d2 vdd 0 inj2 ret2 cell_broken",
        "vprobe inj2 ret2 dc 0 ac 1",
        "iprobe 0 inj2 dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "op",
        "print @m.x1.m1[gm]",
        "ac dec 100 1k 10g",
        "set wr_singlescale",
        "wrdata ac.txt v(ret)/v(inj)",
        "wrdata volt.txt v(ret2) v(inj2)",
        "alter @vprobe[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        "ac dec 100 1k 10g",
        "let ireturn = -i(vprobe)",
        "let igate = 1 - i(vprobe)",
        "wrdata curr.txt ireturn igate",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "tiny.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "tiny.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    gm = float(re.search(r"@m\.x1\.m1\[gm\]\s*=\s*(\S+)", result.stdout).group(1))
    frequency, gains = local_loops.read_ac(tmp_path / "ac.txt", 1)
    found = local_loops.margins(frequency, gains[0], -1)
    # single pole: |T| = 1 where (f/fp)^2 = (gm·R)^2 - 1, and the margin is 180 - atan(f/fp)
    dc = gm * 20e3
    pole = 1 / (2 * math.pi * 20e3 * 1e-12)
    crossover = pole * math.sqrt(dc ** 2 - 1)
    print(f"gm {gm * 1e3:.3f} mS, crossover {crossover / 1e6:.1f} MHz expected")
    assert found["dc_db"] == pytest.approx(20 * math.log10(dc), abs=0.05)
    assert found["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.02)
    assert found["margin_deg"] == pytest.approx(180 - math.degrees(math.atan(crossover / pole)), abs=0.5)
    _, volts = local_loops.read_ac(tmp_path / "volt.txt", 2)
    _, currents = local_loops.read_ac(tmp_path / "curr.txt", 2)
    injected = local_loops.double_injection(volts, currents)
    s = 2j * math.pi * frequency
    assert np.allclose(-injected, dc / (1 + s * 20e3 * 2e-12), rtol=1e-3)
    # the 1 kH inductor still loads the node by a few tenths of a percent at 1 kHz
    assert np.allclose(-gains[0], dc / (1 + s * 20e3 * 1e-12), rtol=1e-2)


def test_double_injection_keeps_the_load():
    print("double injection on a driver of impedance Zd into a gate of impedance Zl")
    frequency = np.logspace(3, 10, 50)
    s = 2j * math.pi * frequency
    gain = 30 / (1 + s / (2 * math.pi * 1e6))
    driver = 5e3 * np.ones_like(s)
    load = 1 / (s * 1e-12)
    # the loop as closed: gain times the divider of the driver into the gate
    expected = gain * load / (load + driver)
    # each run of the probe, solved by hand for this loop
    k = 1 + gain + driver / load
    voltage_run = (1 / k - 1, 1 / k)
    gate_current = driver / (k * load)
    current_run = (gate_current - 1, gate_current)
    found = local_loops.double_injection(voltage_run, current_run)
    assert np.allclose(-found, expected)
