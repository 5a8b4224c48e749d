import pytest

from micora.errors import MeasurementError
from micora.logic import bench_summary, reset_summary

BENCH_OUTPUT = """lock 25.39 us after en, 15.11 us after the master settled
FAIL at 236.260 us: 2.1 counts fast: lock falls within two windows
logic bench: 72 checks, 3 failed
bench/logic/micora_ctrl_tb.sv:356: $finish called at 821260000 (1ps)
"""

RESET_OUTPUT = """unknown output bit 0 (x) at 0.101 us: en low, clocks unknown
reset test: 812 output bits checked, 1 unknown
"""


def test_bench_summary_known_answer():
    assert bench_summary(BENCH_OUTPUT) == (72, 3)


def test_reset_summary_known_answer():
    assert reset_summary(RESET_OUTPUT) == (812, 1)


def test_summaries_do_not_read_each_other():
    with pytest.raises(MeasurementError):
        bench_summary(RESET_OUTPUT)
    with pytest.raises(MeasurementError):
        reset_summary(BENCH_OUTPUT)


@pytest.mark.parametrize("text", [
    "",
    "logic bench: stopped by its time limit at 2000.0 us\n",
    "logic bench: 72 checks, failed\n",
    "logic bench: 72 checks, -1 failed\n",
    "logic bench: 72 checks, 3 failed, 2 skipped\n",
    "logic bench: 72 checks, 0 failed\nlogic bench: 72 checks, 0 failed\n",
    "logic bench: 0 checks, 0 failed\n",
    "logic bench: 3 checks, 4 failed\n",
])
def test_bench_summary_missing_or_garbled(text):
    with pytest.raises(MeasurementError):
        bench_summary(text)


@pytest.mark.parametrize("text", [
    "reset test: stopped by its time limit at 1000.0 us\n",
    "reset test: 812 output bits checked, x unknown\n",
    "reset test: 812 output bits checked\n",
])
def test_reset_summary_missing_or_garbled(text):
    with pytest.raises(MeasurementError):
        reset_summary(text)
