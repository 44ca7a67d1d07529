# Logic under ngspice's d_cosim

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "cosim"
SOURCES = [str(ROOT / "benches" / "cosim" / "ophid_cosim.sv"), str(ROOT / "rtl" / "ophid_logic.sv")]

# Output vector of the wrapper, bit 0 first
FIELDS = [("dac", 11), ("band", 5), ("icp", 6), ("ratio", 5), ("n", 5), ("sync", 1), ("cal", 1),
          ("t2d_clr", 1), ("pfd_clr", 1), ("ring_en", 1), ("bias_en", 1), ("sel0", 1), ("sel1", 1),
          ("oe", 1), ("hold_up", 1), ("hold_dn", 1), ("gm_fast", 1), ("locked", 1), ("lol", 1),
          ("spare0", 1), ("spare1", 1)]

VECTOR_BENCH = """`timescale 1ps/1ps
module vector_tb #(parameter int PRESET = 0, parameter int HOLD = 0);
    reg  [13:0] din;
    wire [47:32] dout_high;
    wire [31:0]  dout_low;
    integer edge_index;

    ophid_cosim #(.BAND(21), .ICP(37), .RATIO(11), .INTEG(1000), .N(19), .POST(2), .KI(2),
                  .SYNC_CYCLES(2), .BIAS_CYCLES(3), .PRESET_BIAS(PRESET), .PUMP_HOLD(HOLD))
        dut (.din(din), .dout_high(dout_high), .dout_low(dout_low));

    // Drive the inputs from x to 0 so the reset sees a falling edge
    initial begin
        din = 14'bx;
        #1 din = 14'd0;
        #999 $display("vector reset %b", {dout_high, dout_low});
        #9000 din[1] = 1'b1;
        for (edge_index = 1; edge_index <= 8; edge_index = edge_index + 1) begin
            #5000 din[0] = 1'b1;
            #1000 $display("vector %0d %b", edge_index, {dout_high, dout_low});
            #4000 din[0] = 1'b0;
            #10000;
        end
        $finish;
    end
endmodule
"""


def decode(bits):
    assert len(bits) == 48 and set(bits) <= {"0", "1"}, f"garbled vector {bits!r}"
    value = int(bits, 2)
    fields = {}
    for name, width in FIELDS:
        fields[name] = value & ((1 << width) - 1)
        value >>= width
    return fields


def run_vector_bench(preset_bias, pump_hold):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    BUILD.mkdir(parents=True, exist_ok=True)
    tag = f"p{preset_bias}_h{pump_hold + 1}"
    source = BUILD / "vector_tb.sv"
    source.write_text(VECTOR_BENCH)
    vvp = BUILD / f"vector_tb_{tag}.vvp"
    print(f"compiling the output vector bench, PRESET_BIAS={preset_bias} PUMP_HOLD={pump_hold}")
    subprocess.run(["iverilog", "-g2012", "-s", "vector_tb", f"-Pvector_tb.PRESET={preset_bias}",
                    f"-Pvector_tb.HOLD={pump_hold}", "-o", str(vvp), str(source)] + SOURCES, check=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr[-2000:]
    rows = {}
    for line in result.stdout.splitlines():
        if line.startswith("vector "):
            _, key, bits = line.split()
            rows[key] = decode(bits)
    assert list(rows) == ["reset"] + [str(index) for index in range(1, 9)], f"vector rows {list(rows)}"
    return rows


@pytest.mark.parametrize("preset_bias,pump_hold", [(0, 1), (0, -1), (1, 0)])
def test_output_vector(preset_bias, pump_hold):
    rows = run_vector_bench(preset_bias, pump_hold)

    # Codes in every row
    # Run starts on edge 6 and the filter skips one result, so the count-0 result
    # on edge 8 is the first to move the word, by a whole step down.
    for key, fields in rows.items():
        codes = {name: fields[name] for name in ("dac", "band", "icp", "ratio", "n", "sel0", "sel1")}
        assert codes == {"dac": 999 if key == "8" else 1000, "band": 21, "icp": 37, "ratio": 11, "n": 19, "sel0": 0, "sel1": 1}, (
            f"row {key}: codes {codes}")
        assert fields["cal"] == 0 and fields["spare0"] == 0 and fields["spare1"] == 0, f"row {key}: {fields}"

    # Sequence: reset, 3 edges of bias wait, 2 of hold, then run
    for key, fields in rows.items():
        stage = "idle" if key == "reset" else "bias" if int(key) <= 3 else "hold" if int(key) <= 5 else "run"
        expected = {
            "bias_en": int(stage != "idle" or preset_bias == 1),
            "ring_en": int(stage in ("hold", "run")),
            "gm_fast": int(stage == "bias"),
            "hold_up": int(stage == "hold" and pump_hold > 0),
            "hold_dn": int(stage == "hold" and pump_hold < 0),
            "sync": int(stage != "run"),
            "pfd_clr": int(stage != "run"),
            "t2d_clr": int(stage != "run"),
            "oe": int(stage == "run"),
            "locked": 0,
            "lol": 0,
        }
        observed = {name: fields[name] for name in expected}
        assert observed == expected, f"row {key} ({stage}): {observed}, expected {expected}"
    print(f"output vector: {len(rows)} rows match, PRESET_BIAS={preset_bias} PUMP_HOLD={pump_hold}")


def test_decode_rejects_garbled_vector():
    with pytest.raises(AssertionError):
        decode("x" * 48)
    with pytest.raises(AssertionError):
        decode("0" * 45)


def test_smoke_deck():
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    vvp = BUILD / "smoke.vvp"
    BUILD.mkdir(parents=True, exist_ok=True)
    print("compiling the logic for d_cosim")
    subprocess.run(["iverilog", "-g2012", "-s", "ophid_cosim", "-P", "ophid_cosim.INTEG=1000",
                    "-P", "ophid_cosim.SYNC_CYCLES=4", "-o", str(vvp)] + SOURCES, check=True)
    print("running the smoke deck")
    result = subprocess.run(["ngspice", "-b", "benches/cosim/smoke.sp"], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr[-2000:]
    assert "smoke: pass" in result.stdout
