# Integral filter test

import importlib
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = Path(__file__).resolve().parent / "filter_tb"
BUILD = ROOT / "build" / "filter_test"
CASES = ["increments", "latency", "gear_halving", "gear_reset", "gear_count_steps", "clamp_limits",
         "sigma_delta_mean", "lock_flags", "gear_doubling", "random_against_model"]


def test_filter(pytestconfig):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    try:
        runner_module = importlib.import_module("cocotb_tools.runner")
    except ImportError as error:
        pytest.fail(f"cocotb 2.x is needed: {error}")

    runner = runner_module.get_runner("icarus")

    # The runner hands its own sys.path to the simulator as PYTHONPATH
    if str(BENCH) not in sys.path:
        sys.path.insert(0, str(BENCH))

    # Stream the simulator log so progress shows as it runs
    capture = pytestconfig.pluginmanager.getplugin("capturemanager")
    with capture.global_and_fixture_disabled():
        print(f"\nbuilding ophid_filter of rtl/ophid_logic.sv in {BUILD.relative_to(ROOT)}", flush=True)
        runner.build(
            sources=[ROOT / "rtl" / "ophid_logic.sv"],
            hdl_toplevel="ophid_filter",
            build_args=["-g2012"],
            timescale=("1ns", "1ps"),
            build_dir=BUILD,
            always=True,
        )
        print("running filter cases", flush=True)
        try:
            results = runner.test(
                test_module="filter_cases",
                hdl_toplevel="ophid_filter",
                build_dir=BUILD,
                test_dir=BUILD,
                seed=1,
            )
        except SystemExit:
            results = BUILD / "test_filter.result.xml"
            if not results.exists():
                pytest.fail("the simulation ended without a results file")

    total, failed = runner_module.get_results(results)
    assert total == len(CASES), f"{total} cases ran, expected {len(CASES)}"
    assert failed == 0, f"{failed} of {total} filter cases failed"
