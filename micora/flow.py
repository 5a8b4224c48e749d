"""Readers of the OpenROAD flow's detailed-route log and of OpenSTA's reports on the routed logic."""

import math
import re

from micora.errors import MeasurementError

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_WORST = re.compile(rf"^worst slack (max|min) ({_NUMBER}|\S+)\s*$", re.MULTILINE)
_TIME_UNIT = re.compile(r"^\s*time (\S+)\s*$", re.MULTILINE)
_ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
# check_setup's findings: unconstrained endpoints, unclocked registers, ports without delays, loops
_SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ ", re.MULTILINE)


def worst_slacks(text):
    """Worst setup and hold slack in ns from one OpenSTA run of bench/flow/sta.tcl.

    The run must report its time unit as 1ns, find nothing to complain about in check_setup, and
    print exactly one worst slack of each kind, as a finite number.
    """
    if "[ERROR" in text:
        raise MeasurementError("OpenSTA reported an error")
    units = _TIME_UNIT.findall(text)
    if units != ["1ns"]:
        raise MeasurementError(f"expected the time unit 1ns once, found {units}")
    warnings = _SETUP_WARNING.findall(text)
    if warnings:
        raise MeasurementError(f"check_setup found {len(warnings)} problems in the constraints")
    found = {"max": [], "min": []}
    for kind, value in _WORST.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"worst slack {kind} is not a number: {value!r}") from None
        # OpenSTA gives about 1e30 when no path is timed
        if not math.isfinite(number) or abs(number) > 1e4:
            raise MeasurementError(f"worst slack {kind} is {value}: nothing is timed")
        found[kind].append(number)
    if len(found["max"]) != 1 or len(found["min"]) != 1:
        raise MeasurementError(f"expected one worst slack of each kind, found {found}")
    return found["max"][0], found["min"][0]


def worst_over_corners(slacks, corners):
    """The least slack over the named corners; every corner must have a finite slack."""
    missing = [corner for corner in corners if corner not in slacks]
    if missing or not corners:
        raise MeasurementError(f"no slack at {missing or 'any corner'}")
    values = [slacks[corner] for corner in corners]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"slacks not finite: {slacks}")
    return min(values)


def design_rule_violations(text):
    """Pins over their slew, capacitance or fanout limit in report_check_types -violators."""
    return sum(1 for line in text.splitlines() if line.rstrip().endswith("(VIOLATED)"))


def route_violations(text):
    """Violations left after the last iteration of detailed routing, from its log."""
    if _ROUTE_DONE not in text:
        raise MeasurementError("detailed routing did not complete")
    counts = _ROUTE_COUNT.findall(text)
    if not counts:
        raise MeasurementError("the detailed-route log has no violation count")
    return int(counts[-1])
