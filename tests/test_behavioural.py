# Stand-in parameter writer tests

import math
import re
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import behavioural_fit as fit  # noqa: E402

# exact cubic over 100 to 250 uA, centre 175 uA and half span 75 uA, fitted as a quartic
COEFFICIENTS = (1.2e9, 1.8e8, -1.0e7, 2.0e6)
CURRENTS = [100e-6, 125e-6, 150e-6, 175e-6, 200e-6, 225e-6, 250e-6]


def cubic(current):
    x = (current - 175e-6) / 75e-6
    return sum(c * x ** i for i, c in enumerate(COEFFICIENTS))


TABLE = [(current, cubic(current)) for current in CURRENTS]


def params(text):
    return {name: float(value) for name, value in re.findall(r"^\.param (\w+)=(\S+)$", text, re.M)}


def written(table=TABLE, band=6, latency=1, delay=85.7e-12, ring_edge=83e-12, fb_edge=73e-12):
    return fit.format_params(table, band, latency, delay, ring_edge, fb_edge)


# Writer

def test_known_table_gives_known_params():
    print("writing the parameters of an exact cubic")
    values = params(written())
    assert values["beh_vco_band"] == 6
    assert values["beh_vco_i0"] == pytest.approx(175e-6, rel=1e-9)
    assert values["beh_vco_is"] == pytest.approx(75e-6, rel=1e-9)
    for i, c in enumerate(COEFFICIENTS):
        assert values[f"beh_vco_c{i}"] == pytest.approx(c, rel=1e-6, abs=1.0)
    assert abs(values["beh_vco_c4"]) < 1.0
    assert values["beh_vco_edge"] == pytest.approx(83e-12)
    assert values["beh_fbdiv_latency"] == 1
    assert values["beh_fbdiv_delay"] == pytest.approx(85.7e-12)
    assert values["beh_fbdiv_edge"] == pytest.approx(73e-12)


def test_table_lines_are_kept_in_current_order():
    print("checking the table comment lines")
    lines = re.findall(r"^\* (\S+e\S+) (\S+e\S+)$", written(), re.M)
    assert [float(a) for a, _ in lines] == pytest.approx(CURRENTS)
    assert [float(b) for _, b in lines] == pytest.approx([cubic(i) for i in CURRENTS])


def test_table_order_does_not_matter():
    print("writing the table forwards and backwards")
    assert written(TABLE) == written(list(reversed(TABLE)))
    swapped = [TABLE[3], TABLE[0], TABLE[6], TABLE[1], TABLE[5], TABLE[2], TABLE[4]]
    assert written(swapped) == written(TABLE)


def test_frequency_follows_the_table_and_its_end_tangents():
    print("evaluating the stand-in frequency")
    for current, freq in TABLE:
        assert fit.ring_frequency(TABLE, current) == pytest.approx(freq, rel=1e-9)
    slope = (COEFFICIENTS[1] + 2 * COEFFICIENTS[2] + 3 * COEFFICIENTS[3]) / 75e-6
    beyond = fit.ring_frequency(TABLE, 300e-6)
    assert beyond == pytest.approx(cubic(250e-6) + slope * 50e-6, rel=1e-7)
    assert fit.ring_frequency(TABLE, 300e-6) > fit.ring_frequency(TABLE, 250e-6)
    assert fit.ring_frequency(TABLE, 50e-6) < fit.ring_frequency(TABLE, 100e-6)


def test_file_round_trip(tmp_path):
    print("writing and reading a parameter file")
    path = fit.write_params(tmp_path / "standin.spice", TABLE, 6, 1, 85.7e-12, 83e-12, 73e-12)
    table, values = fit.read_params(path)
    assert [value for pair in table for value in pair] == pytest.approx(
        [value for pair in sorted(TABLE) for value in pair], rel=1e-6)
    assert values["beh_fbdiv_delay"] == pytest.approx(85.7e-12)


# Bad input

@pytest.mark.parametrize("table, reason", [
    ([], "5"),
    (TABLE[:4], "5"),
    ([(i, "fast") for i, _ in TABLE], "not"),
    ([(i, f) for i, f in TABLE[:6]] + [(math.nan, 1e9)], "finite"),
    ([(i * 1e6, f) for i, f in TABLE], "given in A"),
    ([(i, f / 1e6) for i, f in TABLE], "given in Hz"),
    ([(i, -f) for i, f in TABLE], "between"),
    ([(i, cubic(CURRENTS[-1 - k])) for k, i in enumerate(CURRENTS)], "speed up"),
    (TABLE[:6] + [TABLE[5]], "same tail current"),
])
def test_bad_table_fails(table, reason):
    print(f"rejecting a table ({reason})")
    with pytest.raises(fit.FitError, match=reason):
        written(table)


def test_table_that_no_quartic_fits_fails():
    print("rejecting a table with a kink")
    kinked = [(i, f * (1.01 if k == 3 else 1)) for k, (i, f) in enumerate(TABLE)]
    with pytest.raises(fit.FitError, match="misses"):
        written(kinked)


def test_quartic_that_dips_between_points_fails():
    print("rejecting a table whose quartic falls between points")
    steps = [(100e-6, 1.0e9), (137.5e-6, 1.001e9), (175e-6, 1.002e9), (212.5e-6, 1.5e9), (250e-6, 1.501e9)]
    with pytest.raises(fit.FitError, match="does not rise"):
        written(steps)


def test_five_points_are_met_exactly():
    print("fitting five points of a curve with a knee")
    knee = [(72.26e-6, 1063.31e6), (103.81e-6, 1107.41e6), (135.37e-6, 1170.11e6),
            (166.91e-6, 1232.02e6), (198.36e-6, 1289.23e6)]
    assert fit.fit_quartic(knee)[3] < 1e-9
    for current, freq in knee:
        assert fit.ring_frequency(knee, current) == pytest.approx(freq, rel=1e-9)


@pytest.mark.parametrize("changes", [
    {"band": 32}, {"band": -1}, {"band": 6.0}, {"latency": 1.5}, {"latency": -1},
    {"delay": 85.7}, {"delay": -1e-12}, {"delay": math.nan}, {"delay": "85ps"},
    {"ring_edge": 83}, {"fb_edge": 0.0},
])
def test_bad_divider_or_edge_fails(changes):
    print(f"rejecting {changes}")
    with pytest.raises(fit.FitError):
        written(**changes)


def test_missing_files_fail(tmp_path):
    print("reading and writing where there is no file")
    with pytest.raises(FileNotFoundError):
        fit.read_params(tmp_path / "absent.spice")
    with pytest.raises(FileNotFoundError):
        fit.write_params(tmp_path / "absent" / "standin.spice", TABLE, 6, 1, 85e-12)


def test_garbled_file_fails(tmp_path):
    print("reading a garbled parameter file")
    path = tmp_path / "standin.spice"
    path.write_text(".param beh_vco_band=6\n")
    with pytest.raises(fit.FitError, match="table"):
        fit.read_params(path)
    text = written().replace("beh_fbdiv_delay=8.5700e-11", "beh_fbdiv_delay=8.57e-11ps")
    path.write_text(text)
    with pytest.raises(fit.FitError, match="beh_fbdiv_delay"):
        fit.read_params(path)


# Netlist handling

NETLIST = """* cells
.subckt vco tail band0 band1 band2 band3 band4
+ en clk vdd vss
m1 clk tail vdd vdd pmos
.ends vco
.subckt fbdiv_inv a y vdd vss
m2 y a vss vss nmos
.ends
.subckt fbdiv clk n0 n1 n2 n3 n4 sync fb vdd vss
x1 clk fb vdd vss fbdiv_inv
.ends fbdiv
"""


def test_ports_span_continuation_lines():
    print("reading a port list over two lines")
    assert fit.subckt_ports(NETLIST, "vco") == [
        "tail", "band0", "band1", "band2", "band3", "band4", "en", "clk", "vdd", "vss"]
    with pytest.raises(fit.FitError):
        fit.subckt_ports(NETLIST, "postdiv")


def test_strip_removes_only_the_named_cells():
    print("stripping vco and fbdiv")
    text = fit.strip_cells(NETLIST, ("vco", "fbdiv"))
    assert ".subckt vco" not in text and ".subckt fbdiv " not in text
    assert ".subckt fbdiv_inv" in text and "m2 y a" in text
    with pytest.raises(fit.FitError, match="0 definitions"):
        fit.strip_cells(NETLIST, ("postdiv",))
    with pytest.raises(fit.FitError, match="2 definitions"):
        fit.strip_cells(NETLIST + NETLIST, ("vco",))


def test_instance_needs_every_port():
    print("connecting a subcircuit by port name")
    ports = ["a", "y", "vdd", "vss"]
    line = fit.instance("xi", "fbdiv_inv", ports, {"y": "out", "a": "in", "vss": "0", "vdd": "vdd"})
    assert line == "xi in out vdd 0 fbdiv_inv"
    with pytest.raises(fit.FitError, match="y"):
        fit.instance("xi", "fbdiv_inv", ports, {"a": "in", "vss": "0", "vdd": "vdd"})


def test_includes_come_in_order(tmp_path):
    print("listing the stand-in includes")

    class Corner:
        netlist = tmp_path / "cells.spice"

    Corner.netlist.write_text(NETLIST.replace("fbdiv_inv", "inv") + ".subckt postdiv a\n.ends\n"
                              + ".subckt outbuf a\n.ends\n")
    params = fit.write_params(tmp_path / "standin.spice", TABLE, 6, 1, 85e-12)
    lines = fit.standin_includes(Corner, tmp_path, params)
    assert lines[0] == f".include {params}"
    assert lines[1] == f".include {tmp_path / 'cells_standin.spice'}"
    assert [Path(line.split()[1]).name for line in lines[2:]] == [
        "vco.spice", "fbdiv.spice", "postdiv.spice", "outbuf.spice"]
    assert ".subckt vco" not in (tmp_path / "cells_standin.spice").read_text()
    with pytest.raises(fit.FitError, match="run the fit first"):
        fit.standin_includes(Corner, tmp_path, tmp_path / "absent.spice")


def test_printed_values_parse_and_fail():
    print("reading printed values")
    text = "fb_1                =  2.6121e-08\nfb_1 = 2.612102345000e-08\nts = 5.7e-09\n"
    assert fit.printed(text, ["fb_1", "ts"]) == {"fb_1": 2.612102345e-08, "ts": 5.7e-09}
    with pytest.raises(fit.FitError, match="no value for tc"):
        fit.printed(text, ["tc"])
    with pytest.raises(fit.FitError, match="garbled"):
        fit.printed("tc = failed\n", ["tc"])


def test_corner_needs_its_environment(tmp_path):
    print("starting without the sign-off environment")
    with pytest.raises(fit.FitError, match="SIGNOFF_HEADER"):
        fit.Corner({"SIGNOFF_DIR": str(tmp_path)})
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.8",
               "SIGNOFF_CORNER": "tt"}
    with pytest.raises(fit.FitError, match="does not exist"):
        fit.Corner(environ)
