# Loop bench measurement tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import loopmeas  # noqa: E402

VDD = 1.8
FREF = 50e6
PERIOD = 1 / FREF
FOUT = 24 * FREF
FIRST_REF = 5e-9
RAMP = 60e-12
SETTLE = 10


def square(t, rising, high, low=0.0, top=VDD):
    centres = np.column_stack((rising, rising + high)).ravel()
    corners = np.column_stack((centres - RAMP / 2, centres + RAMP / 2)).ravel()
    levels = np.tile([low, top, top, low], len(rising))
    return np.interp(t, corners, levels, left=low, right=low)


def time_grid(t_end, events, rng, extra=()):
    # coarse steps between edges, fine and uneven ones across each edge
    coarse = np.cumsum(rng.uniform(40e-12, 250e-12, int(t_end / 40e-12) + 1))
    coarse = coarse[coarse < t_end]
    events = np.asarray(events)
    steps = rng.uniform(3e-12, 12e-12, (len(events), 16))
    fine = events[:, None] - 60e-12 + np.cumsum(steps, axis=1)
    t = np.concatenate(([0.0, t_end], coarse, fine.ravel(), np.asarray(extra)))
    return np.unique(t[(t >= 0) & (t <= t_end)])


def clock_edges(t_end, beta=0.0, fmod=FREF, theta=0.3):
    count = int(t_end * FOUT) + 2
    ideal = (np.arange(count) + 0.25) / FOUT
    edges = ideal.copy()
    for _ in range(6):
        edges = ideal - beta / (2 * np.pi * FOUT) * np.sin(2 * np.pi * fmod * edges + theta)
    return edges[edges < t_end]


def write_run(path, errors, beta=0.0, fmod=FREF, ripple=None, swap=False,
              drop=(), seed=1, rows_kept=None):
    rng = np.random.default_rng(seed)
    errors = np.asarray(errors, dtype=float)
    ref = FIRST_REF + PERIOD * np.arange(len(errors))
    fb = ref + errors
    t_end = ref[-1] + 0.75 * PERIOD
    fb = np.delete(fb, list(drop))
    clk = clock_edges(t_end, beta, fmod)
    clk_high = 0.5 / FOUT

    # supply ripple pulses get dense sampling while high
    events = [ref, ref + PERIOD / 2, fb, fb + PERIOD / 2, clk, clk + clk_high]
    extra = []
    if ripple is not None:
        starts, width, height = ripple
        events += [starts, starts + width]
        extra = (starts[:, None] + np.linspace(0, width, 200)[None, :]).ravel()
    t = time_grid(t_end, np.concatenate(events), rng, extra)

    columns = {
        "time": t,
        "v(clk_out)": square(t, clk, clk_high),
        "i(vsupply)": -5e-3 * np.ones_like(t),
        "v(vprop)": 0.9 + 0.01 * np.sin(t * 1e8),
        "v(fb)": square(t, fb, PERIOD / 2),
        "v(ref_buf)": square(t, ref, PERIOD / 2),
    }
    if ripple is not None:
        columns["i(vsupply)"] -= square(t, starts, width, top=height)
    if swap:
        columns["v(fb)"], columns["v(ref_buf)"] = columns["v(ref_buf)"], columns["v(fb)"]

    # same layout as ngspice wrdata
    table = np.column_stack(list(columns.values()))
    lines = [" " + "".join(f"{name:<16}" for name in columns)]
    lines += [" " + "".join(f"{value: .8e} " for value in row) for row in table]
    if rows_kept is not None:
        lines = lines[:rows_kept]
    path.write_text("\n".join(lines) + "\n")
    return path


def decaying(first, ratio, count=30):
    return first * ratio ** np.arange(count)


# edge detection

def test_edges_interpolate_on_uneven_steps():
    t = np.array([0.0, 1.0, 1.5, 3.5, 4.0, 7.0])
    v = np.array([0.0, 0.0, 0.6, 1.4, 1.8, 1.8])
    edges = loopmeas.rising_edges(t, v, 0.9)
    assert edges == pytest.approx([1.5 + 2.0 * 0.3 / 0.8])


def test_edges_flat_start_high_and_low():
    t = np.linspace(0, 10, 11)
    high_first = np.array([1.8, 1.8, 1.8, 0, 0, 0, 1.8, 1.8, 1.8, 1.8, 1.8])
    low_first = np.array([0, 0, 0, 0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8])
    assert loopmeas.rising_edges(t, high_first, 0.9) == pytest.approx([5.5])
    assert loopmeas.rising_edges(t, low_first, 0.9) == pytest.approx([3.5])


def test_edges_never_crossing_and_ringing():
    t = np.linspace(0, 10, 11)
    assert len(loopmeas.rising_edges(t, np.full(11, 0.3), 0.9)) == 0
    assert len(loopmeas.rising_edges(t, np.full(11, 0.9), 0.9)) == 0

    ringing = np.array([0, 0, 1.0, 0.85, 1.2, 1.8, 1.8, 0, 0, 1.8, 1.8])
    edges = loopmeas.rising_edges(t, ringing, 0.9, rearm=0.18)
    assert edges == pytest.approx([1.9, 8.5])


# phase step

def analytic_lock(first, ratio, count):
    # deviation of the first cycle of the last SETTLE from the last cycle
    start = first * ratio ** (count - SETTLE)
    last = first * ratio ** (count - 1)
    return abs(start - last)


@pytest.mark.parametrize("sign", [1, -1], ids=["fb_late", "fb_early"])
def test_phase_step(tmp_path, sign):
    path = write_run(tmp_path / "step.txt", sign * decaying(1.5e-9, 0.8))
    figures = loopmeas.measure(path, VDD, FREF, SETTLE)
    expected = analytic_lock(1.5e-9, 0.8, 30) * 1e12
    print(f"step {figures.step_ps:.3f} ps, lock {figures.lock_ps:.4f} ps "
          f"(analytic {expected:.4f} ps)")
    assert figures.step_ps == pytest.approx(1500, abs=1)
    assert figures.lock_ps == pytest.approx(expected, rel=0.02)
    assert figures.static_ps == pytest.approx(sign * 1.5e3 * 0.8 ** 29, abs=0.05)


def test_drifting_window_shows_its_whole_drift(tmp_path):
    # A decay whose last ten cycles still fall by 126 ps must read at least
    # 126 ps, where the window's mean read about half of it.
    ratio = 0.9
    count = 22
    first = 126e-12 / (ratio ** (count - SETTLE) - ratio ** (count - 1))
    errors = decaying(first, ratio, count)
    fall = errors[-SETTLE] - errors[-1]
    assert fall == pytest.approx(126e-12, rel=1e-9)
    figures = loopmeas.measure(write_run(tmp_path / "drift.txt", errors), VDD, FREF, SETTLE)
    print(f"window falls {fall * 1e12:.1f} ps, lock figure {figures.lock_ps:.1f} ps")
    assert figures.lock_ps >= 126 - 0.5
    assert figures.lock_ps == pytest.approx(126, abs=0.5)
    assert figures.static_ps == pytest.approx(errors[-1] * 1e12, abs=0.05)


@pytest.mark.parametrize("settle, expected", [(15, 9.0), (25, 1000.0 - 20.0), (5, 9.0)])
def test_lock_counts_only_after_settling(settle, expected):
    # 30 cycles, a 1 ns start and a 9 ps bump in the last ten
    errors = np.full(30, 20e-12)
    errors[0] = 1e-9
    errors[-4] += 9e-12
    figure = loopmeas.proven_lock(errors, SETTLE, settle) * 1e12
    print(f"settling in {settle} cycles: lock figure {figure:.1f} ps")
    assert figure == pytest.approx(expected, rel=1e-6)


def test_lock_rejects_negative_settling():
    with pytest.raises(ValueError):
        loopmeas.proven_lock(np.zeros(20), SETTLE, -1)


def test_sign_follows_fb_late(tmp_path):
    errors = decaying(1.5e-9, 0.8)
    late = loopmeas.phase_errors(loopmeas.load(write_run(tmp_path / "a.txt", errors)),
                                 VDD, FREF)
    swapped = loopmeas.phase_errors(
        loopmeas.load(write_run(tmp_path / "b.txt", errors, swap=True)), VDD, FREF)
    assert late.errors[0] == pytest.approx(1.5e-9, abs=1e-12)
    assert swapped.errors[0] == pytest.approx(-1.5e-9, abs=1e-12)
    assert np.all(late.errors > 0) and np.all(swapped.errors < 0)


def test_missing_fb_edge_is_reported(tmp_path):
    path = write_run(tmp_path / "gap.txt", decaying(1.5e-9, 0.8), drop=[12])
    with pytest.raises(ValueError, match=r"reference cycle 12 .* no fb edge"):
        loopmeas.measure(path, VDD, FREF, SETTLE)


def test_cycles_before_start_are_skipped(tmp_path):
    # fb held for the first three cycles, as while the divider waits for sync
    errors = decaying(1.5e-9, 0.8)
    path = write_run(tmp_path / "held.txt", errors, drop=[0, 1, 2])
    with pytest.raises(ValueError, match=r"reference cycle [0-2] .* no fb edge"):
        loopmeas.measure(path, VDD, FREF, SETTLE)
    start = FIRST_REF + 2.5 * PERIOD
    figures = loopmeas.measure(path, VDD, FREF, SETTLE, start=start)
    assert figures.step_ps == pytest.approx(errors[3] * 1e12, abs=1)
    assert figures.lock_ps == pytest.approx(analytic_lock(1.5e-9, 0.8, 30) * 1e12, rel=0.02)


def test_extra_fb_edge_keeps_pairing():
    ref = FIRST_REF + PERIOD * np.arange(20)
    errors = decaying(1.5e-9, 0.8, 20)
    fb = np.sort(np.append(ref + errors, ref[7] + 0.6 * PERIOD))
    cycles = loopmeas.pair_cycles(ref, fb, FREF, 0.0, ref[-1] + PERIOD)
    assert cycles.errors == pytest.approx(errors, abs=1e-15)


@pytest.mark.parametrize("first, second", [(9e-12, -4e-12), (-4e-12, 9e-12),
                                           (-9e-12, 4e-12), (4e-12, -9e-12)])
def test_lock_same_in_either_order(tmp_path, first, second):
    errors = np.full(16, 20e-12)
    errors[0] = 1e-9
    errors[-8] += first
    errors[-3] += second
    figures = loopmeas.measure(write_run(tmp_path / "order.txt", errors),
                               VDD, FREF, SETTLE)
    expected = max(abs(first), abs(second)) * 1e12
    print(f"deviations {first * 1e12:+.0f}, {second * 1e12:+.0f} ps: "
          f"lock {figures.lock_ps:.4f} ps")
    assert figures.lock_ps == pytest.approx(expected, rel=1e-3)
    assert figures.lock_ps == pytest.approx(9.0, rel=1e-3)
    assert figures.static_ps == pytest.approx(20.0, abs=0.05)


# reference spur

def spur_for(tmp_path, beta, fmod=FREF):
    path = write_run(tmp_path / f"spur_{beta}_{fmod:g}.txt", np.full(16, 5e-12),
                     beta=beta, fmod=fmod)
    return loopmeas.measure(path, VDD, FREF, SETTLE).spur_dbc


def test_spur_depth(tmp_path):
    small = spur_for(tmp_path, 0.01)
    large = spur_for(tmp_path, 0.02)
    print(f"beta 0.01: {small:.3f} dBc, beta 0.02: {large:.3f} dBc")
    assert small == pytest.approx(20 * np.log10(0.005), abs=0.5)
    assert large - small == pytest.approx(6.02, abs=0.2)


def test_spur_ignores_other_tone(tmp_path):
    other = spur_for(tmp_path, 0.01, fmod=13e6)
    print(f"13 MHz tone of beta 0.01 read at 50 MHz: {other:.2f} dBc")
    assert other < -70


def test_spur_of_clean_clock_is_low(tmp_path):
    clean = spur_for(tmp_path, 0.0)
    print(f"clean clock: {clean:.1f} dBc")
    assert clean < -100


# supply power

def test_power_on_uneven_steps(tmp_path):
    starts = np.arange(1e-9, 340e-9, 10e-9)
    path = write_run(tmp_path / "power.txt", np.full(16, 5e-12),
                     ripple=(starts, 2.5e-9, 2e-3))
    figures = loopmeas.measure(path, VDD, FREF, SETTLE)
    print(f"power {figures.power_mw:.5f} mW (expected 9.9 mW)")
    assert figures.power_mw == pytest.approx(5.5e-3 * VDD * 1e3, rel=1e-3)

    # the grid must be dense enough in the pulses to fool a plain sample mean
    trace = loopmeas.load(path)
    assert -np.mean(trace.supply) * VDD * 1e3 > 9.9 * 1.01


def test_power_sign_convention():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    delivering = np.array([-5e-3, -5e-3, -5e-3, -5e-3])
    assert -loopmeas.window_mean(t, delivering, 0.5, 3.5) * VDD > 0
    assert loopmeas.window_mean(t, np.array([0.0, 1.0, 1.0, 0.0]), 0.0, 4.0) == \
        pytest.approx(2.0 / 4.0 + 0.5 * 2 / 4.0)


# bad input

@pytest.fixture
def good_lines(tmp_path):
    path = write_run(tmp_path / "good.txt", decaying(1.5e-9, 0.8, 16))
    return path.read_text().splitlines()


def test_missing_column(tmp_path, good_lines):
    names = good_lines[0].split()
    keep = [i for i, name in enumerate(names) if name != "i(vsupply)"]
    lines = [" ".join(line.split()[i] for i in keep) for line in good_lines]
    path = tmp_path / "nocol.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=r"no column i\(vsupply\)"):
        loopmeas.measure(path, VDD, FREF, SETTLE)


def test_garbled_row(tmp_path, good_lines):
    fields = good_lines[40].split()
    fields[2] = "1.2e-3x"
    good_lines[40] = " ".join(fields)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(good_lines) + "\n")
    with pytest.raises(ValueError, match=r"line 41 is not numeric"):
        loopmeas.measure(path, VDD, FREF, SETTLE)


def test_file_cut_off_mid_row(tmp_path, good_lines):
    path = tmp_path / "cut.txt"
    path.write_text("\n".join(good_lines)[:-30])
    with pytest.raises(ValueError, match=r"has \d values but the header names 6"):
        loopmeas.measure(path, VDD, FREF, SETTLE)


def test_run_stopped_early(tmp_path):
    path = write_run(tmp_path / "short.txt", decaying(1.5e-9, 0.8, 16),
                     rows_kept=8000)
    with pytest.raises(ValueError, match=r"settle window of 10 needs 11"):
        loopmeas.measure(path, VDD, FREF, SETTLE)


def test_too_few_cycles(tmp_path):
    path = write_run(tmp_path / "few.txt", decaying(1.5e-9, 0.8, 10))
    with pytest.raises(ValueError, match=r"only 10 paired reference cycles"):
        loopmeas.measure(path, VDD, FREF, SETTLE)


def test_missing_file_and_header(tmp_path, good_lines):
    with pytest.raises(ValueError, match=r"cannot read .*absent\.txt"):
        loopmeas.measure(tmp_path / "absent.txt", VDD, FREF, SETTLE)
    path = tmp_path / "noheader.txt"
    path.write_text("\n".join(good_lines[1:]) + "\n")
    with pytest.raises(ValueError, match=r"no header of vector names"):
        loopmeas.measure(path, VDD, FREF, SETTLE)


def test_flat_fb(tmp_path, good_lines):
    names = good_lines[0].split()
    column = names.index("v(fb)")
    lines = [good_lines[0]]
    for line in good_lines[1:]:
        fields = line.split()
        fields[column] = "0.00000000e+00"
        lines.append(" ".join(fields))
    path = tmp_path / "flat.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=r"v\(fb\) has 0 rising crossings"):
        loopmeas.measure(path, VDD, FREF, SETTLE)


def test_wrong_reference_frequency(tmp_path):
    path = write_run(tmp_path / "fref.txt", decaying(1.5e-9, 0.8, 16))
    with pytest.raises(ValueError, match=r"period is 20 ns"):
        loopmeas.measure(path, VDD, 40e6, SETTLE)


# command line and plot

def run_script(*args):
    return subprocess.run([sys.executable, *map(str, args)], capture_output=True,
                          text=True, timeout=60)


def test_cli(tmp_path):
    path = write_run(tmp_path / "cli.txt", decaying(1.5e-9, 0.8))
    done = run_script(BENCHES / "loopmeas.py", path, "--vdd", VDD, "--fref", FREF,
                      "--settle-cycles", SETTLE)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    keys = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert keys == ["step_ps", "lock_ps", "static_ps", "spur_dbc", "power_mw"]
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["step_ps"]) == pytest.approx(1500, abs=1)
    assert float(values["power_mw"]) == pytest.approx(9.0, rel=1e-3)

    failed = run_script(BENCHES / "loopmeas.py", tmp_path / "absent.txt")
    assert failed.returncode == 2
    assert "loopmeas: error: cannot read" in failed.stderr
    assert failed.stdout == ""


def test_plot(tmp_path):
    path = write_run(tmp_path / "plot.txt", decaying(1.5e-9, 0.8))
    png = tmp_path / "lock.png"
    done = run_script(BENCHES / "plot_lock.py", path, png, "--label",
                      "loop bench, tt, schematic")
    assert done.returncode == 0, done.stderr
    data = png.read_bytes()
    width = int.from_bytes(data[16:20], "big")
    height = int.from_bytes(data[20:24], "big")
    print(f"{png.name}: {width}x{height}, {len(data)} bytes")
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    # one panel without the pump and tail columns
    assert (width, height) == (800, 380)
    assert len(data) < 100_000


# Tail ripple between pulses

RING_CLOCK = 1.1837e9
TAIL_REFS = 10e-9 + PERIOD * np.arange(6)
TAIL_END = TAIL_REFS[-1] + 8e-9


def tail_trace(current, seed=2):
    """Time, tail current and ring clock on an uneven grid of about 15 ps."""
    rng = np.random.default_rng(seed)
    time = np.unique(np.concatenate(([0.0, TAIL_END], np.cumsum(rng.uniform(10e-12, 20e-12, 8000)))))
    time = time[time <= TAIL_END]
    clock = VDD / 2 * (1 + np.sin(2 * np.pi * RING_CLOCK * time))
    return time, current(time), clock


def since_edge(time):
    """Time since the last reference edge (negative before the first)."""
    k = np.searchsorted(TAIL_REFS, time, side="right") - 1
    return np.where(k >= 0, time - TAIL_REFS[np.maximum(k, 0)], -1.0)


def ring_reading(amplitude, frequency):
    # ring-cycle averaging keeps sinc(f / f_ring), and the 5 ns centred mean keeps sinc(f 5 ns) of it
    return amplitude * np.sinc(frequency / RING_CLOCK) * (1 - np.sinc(frequency * 5e-9))


def test_tail_ring_decay_alone_reads_near_zero():
    def current(t):
        age = since_edge(t)
        return 150e-6 + np.where(age >= 0, 5e-6 * np.exp(-np.maximum(age, 0) / 3e-9), 0.0)

    value = loopmeas.tail_ring(*tail_trace(current), TAIL_REFS, VDD)
    print(f"decay alone: {value * 1e9:.1f} nA")
    assert value < 20e-9


def test_tail_ring_150mhz_ring_reads_its_share():
    # The 5 ns window holds only 0.75 of a 150 MHz period, so its mean keeps 30% of the ring
    # and a 1 uA ring reads about 680 nA, not 1000.
    def current(t):
        return 150e-6 + 1e-6 * np.sin(2 * np.pi * 150e6 * t + 0.4)

    value = loopmeas.tail_ring(*tail_trace(current), TAIL_REFS, VDD)
    expected = ring_reading(1e-6, 150e6)
    print(f"150 MHz ring of 1 uA: {value * 1e9:.1f} nA, expected {expected * 1e9:.1f} nA")
    assert value == pytest.approx(expected, rel=0.05)
    assert 600e-9 < value < 750e-9


@pytest.mark.parametrize("amplitude", [0.5e-6, 2e-6])
def test_tail_ring_scales_with_the_ring(amplitude):
    def current(t):
        return 150e-6 + amplitude * np.sin(2 * np.pi * 150e6 * t)

    value = loopmeas.tail_ring(*tail_trace(current), TAIL_REFS, VDD)
    assert value == pytest.approx(ring_reading(amplitude, 150e6), rel=0.05)


def test_tail_ring_ignores_the_ring_clock_ripple():
    def current(t):
        phase = 2 * np.pi * RING_CLOCK * t
        return 150e-6 + 20e-6 * np.sin(phase) + 8e-6 * np.sin(2 * phase + 0.3)

    value = loopmeas.tail_ring(*tail_trace(current), TAIL_REFS, VDD)
    print(f"ring clock ripple of 20 and 8 uA: {value * 1e9:.2f} nA")
    assert value < 10e-9


def test_tail_ring_sum_of_all_three():
    def current(t):
        age = since_edge(t)
        phase = 2 * np.pi * RING_CLOCK * t
        return (150e-6 + np.where(age >= 0, 5e-6 * np.exp(-np.maximum(age, 0) / 3e-9), 0.0)
                + 20e-6 * np.sin(phase) + 1e-6 * np.sin(2 * np.pi * 150e6 * t + 0.4))

    value = loopmeas.tail_ring(*tail_trace(current), TAIL_REFS, VDD)
    assert value == pytest.approx(ring_reading(1e-6, 150e6), rel=0.07)


def test_tail_ring_counts_only_from_10ns_after_the_edge():
    # a ring in the first 8 ns after each edge is the pulse itself and must not count
    def early(t):
        age = since_edge(t)
        return 150e-6 + np.where((age >= 0) & (age < 8e-9), 1e-6 * np.sin(2 * np.pi * 150e6 * age), 0.0)

    def late(t):
        age = since_edge(t)
        return 150e-6 + np.where(age >= 10e-9, 1e-6 * np.sin(2 * np.pi * 150e6 * age), 0.0)

    quiet = loopmeas.tail_ring(*tail_trace(early), TAIL_REFS, VDD)
    loud = loopmeas.tail_ring(*tail_trace(late), TAIL_REFS, VDD)
    print(f"ring before 8 ns: {quiet * 1e9:.1f} nA, ring from 10 ns: {loud * 1e9:.1f} nA")
    assert quiet < 20e-9
    assert loud > 400e-9


def test_tail_ring_columns_need_tail_and_clock():
    time, current, clock = tail_trace(lambda t: 150e-6 + 0 * t)
    columns = {"time": time, loopmeas.TAIL: current, loopmeas.RING_CLOCK: clock}
    assert loopmeas.tail_ring_columns(columns, TAIL_REFS, VDD) < 1e-9
    for name in (loopmeas.TAIL, loopmeas.RING_CLOCK):
        partial = {key: value for key, value in columns.items() if key != name}
        with pytest.raises(ValueError, match="saved no"):
            loopmeas.tail_ring_columns(partial, TAIL_REFS, VDD)


def test_tail_ring_bad_inputs_fail():
    time, current, clock = tail_trace(lambda t: 150e-6 + 1e-6 * np.sin(2 * np.pi * 150e6 * t))
    broken = current.copy()
    broken[1000] = np.nan
    stopped = np.where(time > 40e-9, 0.0, clock)
    cases = [
        (time, broken, clock, TAIL_REFS),
        (time, current[:-5], clock, TAIL_REFS),
        (time[::-1], current, clock, TAIL_REFS),
        (time, current, stopped, TAIL_REFS),
        (time, current, np.zeros_like(clock), TAIL_REFS),
        (time, current, clock, TAIL_REFS[:1]),
        (time, current, clock, TAIL_REFS + 40e-9),
        (time, current, clock, TAIL_REFS[::-1]),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            loopmeas.tail_ring(*case, VDD)


def test_tail_ring_from_a_wrdata_file(tmp_path):
    time, current, clock = tail_trace(lambda t: 150e-6 + 1e-6 * np.sin(2 * np.pi * 150e6 * t + 0.4))
    path = tmp_path / "run.dat"
    header = f"time {loopmeas.TAIL} {loopmeas.RING_CLOCK}"
    np.savetxt(path, np.column_stack((time, current, clock)), header=header, comments="")
    value = loopmeas.tail_ring_columns(loopmeas.read_wrdata(path), TAIL_REFS, VDD)
    assert value == pytest.approx(ring_reading(1e-6, 150e6), rel=0.05)


# Wander and ring counts of the run from lock

def test_wander_is_peak_to_peak_after_the_first_cycle():
    errors = np.array([-300.0, -10.0, -40.0, 25.0, 5.0]) * 1e-12
    assert loopmeas.wander(errors) == pytest.approx(65e-12)
    # the first cycle is the aim, not the loop
    assert loopmeas.wander(errors, skip=0) == pytest.approx(325e-12)
    assert loopmeas.wander(-errors) == pytest.approx(65e-12)


def test_wander_bad_inputs_fail():
    with pytest.raises(ValueError):
        loopmeas.wander([1e-12, 2e-12])
    with pytest.raises(ValueError):
        loopmeas.wander([1e-12, np.nan, 2e-12, 3e-12])


def clock_trace(freqs, bounds, rng):
    """Square ring clock whose frequency steps at the bounds, on an uneven time grid."""
    edges, t = [], bounds[0] - 3e-9
    while t < bounds[-1] + 3e-9:
        edges.append(t)
        k = np.searchsorted(bounds, t, side="right") - 1
        t += 1 / freqs[min(max(k, 0), len(freqs) - 1)]
    edges = np.array(edges)
    grid = time_grid(bounds[-1] + 3e-9, edges, rng, extra=edges + 0.25 / freqs[0])
    grid = grid[grid >= bounds[0] - 3e-9]
    return grid, square(grid, edges, 0.5 / freqs[0])


def test_ring_counts_each_window():
    rng = np.random.default_rng(5)
    bounds = 10e-9 + 20e-9 * np.arange(4)
    freqs = np.array([1200e6, 1200.8e6, 1199.4e6])
    time, clock = clock_trace(freqs, bounds, rng)
    counted = loopmeas.ring_counts(time, clock, VDD, bounds)
    print(f"counted {counted / 1e6} MHz")
    # a period that straddles a bound mixes two frequencies, about 1e-6 of each window
    assert counted == pytest.approx(freqs, rel=2e-6)
    # over two windows the periods left out at the ends weigh one side by up to 2%
    whole = loopmeas.ring_counts(time, clock, VDD, bounds[[1, 3]])[0]
    assert whole == pytest.approx(0.5 * (freqs[1] + freqs[2]), rel=3e-5)


def test_ring_counts_bad_inputs_fail():
    rng = np.random.default_rng(6)
    bounds = 10e-9 + 20e-9 * np.arange(3)
    time, clock = clock_trace(np.array([1200e6, 1200e6]), bounds, rng)
    with pytest.raises(ValueError):
        loopmeas.ring_counts(time, clock, VDD, bounds[::-1])
    with pytest.raises(ValueError):
        loopmeas.ring_counts(time, clock, VDD, [bounds[0] - 10e-9, bounds[1]])
    with pytest.raises(ValueError):
        loopmeas.ring_counts(time[::-1], clock, VDD, bounds)
    # a ring that stops for 5 ns in the window
    stopped = clock.copy()
    stopped[(time > 15e-9) & (time < 20e-9)] = 0.0
    with pytest.raises(ValueError):
        loopmeas.ring_counts(time, stopped, VDD, bounds)
    with pytest.raises(ValueError):
        loopmeas.ring_counts(time, np.zeros_like(clock), VDD, bounds)
