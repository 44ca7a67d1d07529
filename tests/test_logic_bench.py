# Logic bench figures

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic_bench  # noqa: E402


def test_records_and_failures():
    text = '{"case": "a", "failures": 2, "figures": {"x": 1.5}}\n\n{"case": "b", "failures": 0, "figures": {}}\n'
    records = logic_bench.parse_records(text)
    assert records == {"a": (2, {"x": 1.5}), "b": (0, {})}
    assert logic_bench.count_failures(records, ["a", "b"]) == 2
    assert logic_bench.count_failures(records, ["b", "a"]) == 2


def test_missing_case_counts_as_failure():
    records = logic_bench.parse_records('{"case": "a", "failures": 0, "figures": {}}\n')
    assert logic_bench.count_failures(records, ["a", "b", "c"]) == 2


def test_garbled_records_fail():
    with pytest.raises(ValueError):
        logic_bench.parse_records('{"case": "a", "failures": 0\n')
    with pytest.raises(ValueError):
        logic_bench.parse_records('{"case": "a"}\n')


def test_reset_unknowns():
    assert logic_bench.parse_unknowns("reset_tb: in reset, 0 unknown\nreset_unknowns = 3\n") == 3
    with pytest.raises(ValueError):
        logic_bench.parse_unknowns("reset_tb: in reset\n")
    with pytest.raises(ValueError):
        logic_bench.parse_unknowns("reset_unknowns = x\n")
