"""Summary lines of micora_ctrl's testbench and reset test, as Icarus prints them."""

import re

from micora.errors import MeasurementError

BENCH_SUMMARY = re.compile(r"logic bench: (\d+) checks, (\d+) failed")
RESET_SUMMARY = re.compile(r"reset test: (\d+) output bits checked, (\d+) unknown")


def _summary(text, pattern, prefix):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if len(lines) != 1:
        raise MeasurementError(f"expected one '{prefix}' line, found {len(lines)}")
    match = pattern.fullmatch(lines[0])
    if match is None:
        raise MeasurementError(f"garbled summary: {lines[0]!r}")
    total, bad = int(match.group(1)), int(match.group(2))
    if total == 0 or bad > total:
        raise MeasurementError(f"summary counts make no sense: {lines[0]!r}")
    return total, bad


def bench_summary(text):
    """Checks made and checks failed, from the testbench's output."""
    return _summary(text, BENCH_SUMMARY, "logic bench:")


def reset_summary(text):
    """Output bits checked and bits found X or Z, from the reset test's output."""
    return _summary(text, RESET_SUMMARY, "reset test:")
