# Flow bench report parsing

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow_bench  # noqa: E402

FINISH_REPORT = """
==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 2

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 0

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count 1
"""


def test_metric_needs_a_number():
    metrics = {"finish__timing__setup__ws": -0.25, "flag": True, "text": "0", "nan": float("nan")}
    assert flow_bench.metric(metrics, "finish__timing__setup__ws") == -0.25
    for key in ("flag", "text", "nan", "missing"):
        with pytest.raises(ValueError):
            flow_bench.metric(metrics, key)


def test_drc_count():
    report = "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n" * 3
    assert flow_bench.count_drc(report) == 3
    assert flow_bench.count_drc("") == 0


def test_antenna_count_takes_the_last_check():
    log = ("[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 6 pin violations.\n"
           "[INFO DRT-0194] Start detail routing.\n"
           "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n")
    assert flow_bench.count_antenna(log) == (0, 1)
    with pytest.raises(ValueError):
        flow_bench.count_antenna("[INFO ANT-0002] Found 0 net violations.\n")


def test_electrical_counts():
    assert flow_bench.count_electrical(FINISH_REPORT) == {"slew": 2, "capacitance": 1, "fanout": 0}
    with pytest.raises(ValueError):
        flow_bench.count_electrical(FINISH_REPORT.replace("max cap violation count 1", ""))


def test_both_corners_read():
    text = "read_liberty -corner slow /lib/ss.lib\nread_liberty -corner fast /lib/ff.lib\n"
    flow_bench.check_corners(text)
    with pytest.raises(ValueError):
        flow_bench.check_corners("read_liberty -corner slow /lib/ss.lib\n")


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow_bench, "WORK", tmp_path)
    with pytest.raises(ValueError):
        flow_bench.read_figures()
