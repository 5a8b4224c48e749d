import pytest

from micora.errors import MeasurementError
from micora.flow import design_rule_violations, route_violations, worst_over_corners, worst_slacks

STA_LOG = """OpenROAD 26Q2
 time 1ns
 capacitance 1pF
 distance 1um
Startpoint: toggle_meta$_DFF_PN0_ (rising edge-triggered flip-flop clocked by vco)
                              0.241   data required time
                              0.186   slack (MET)
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
clkbuf_0_vco_clk/A                      1.50    3.00   -1.50 (VIOLATED)

worst slack max 196.2309
worst slack min -0.0604
"""

ROUTE_LOG = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0199]   Number of violations = 11.
[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
Total wire length = 3323 um.
"""


def test_worst_slacks_known_answer():
    assert worst_slacks(STA_LOG) == (196.2309, -0.0604)


def test_worst_slacks_read_setup_and_hold_in_either_order():
    lines = STA_LOG.splitlines()
    swapped = "\n".join(lines[:-2] + [lines[-1], lines[-2]]) + "\n"
    assert worst_slacks(swapped) == (196.2309, -0.0604)


@pytest.mark.parametrize("change", [
    ("worst slack min -0.0604\n", ""),
    ("worst slack max 196.2309\n", ""),
    ("worst slack min -0.0604\n", "worst slack min -0.0604\nworst slack min 0.5\n"),
    ("worst slack max 196.2309", "worst slack max INF"),
    ("worst slack max 196.2309", "worst slack max 1.9e+30x"),
    ("worst slack min -0.0604", "worst slack min nan"),
    ("worst slack max 196.2309", "worst slack max 1.0e+30"),
    (" time 1ns", " time 1ps"),
    (" time 1ns\n", ""),
    ("max slew", "Warning: There are 3 unconstrained endpoints.\nmax slew"),
    ("max slew", "Warning: There is 1 input port missing set_input_delay.\nmax slew"),
    ("max slew", "[ERROR STA-0001] cannot read spef\nmax slew"),
])
def test_worst_slacks_missing_or_garbled(change):
    with pytest.raises(MeasurementError):
        worst_slacks(STA_LOG.replace(*change))


def test_worst_over_corners_picks_the_least_in_both_orders():
    assert worst_over_corners({"slow": 0.8, "fast": 0.2}, ["slow", "fast"]) == 0.2
    assert worst_over_corners({"slow": 0.2, "fast": 0.8}, ["slow", "fast"]) == 0.2
    assert worst_over_corners({"slow": -1.5, "fast": 0.2}, ["fast", "slow"]) == -1.5


@pytest.mark.parametrize("slacks", [{"slow": 0.8}, {"slow": 0.8, "fast": float("inf")}, {}])
def test_worst_over_corners_needs_every_corner(slacks):
    with pytest.raises(MeasurementError):
        worst_over_corners(slacks, ["slow", "fast"])


def test_design_rule_violations_counts_violators():
    assert design_rule_violations(STA_LOG) == 1
    assert design_rule_violations(STA_LOG.replace("-1.50 (VIOLATED)", "0.10 (MET)")) == 0


def test_route_violations_takes_the_last_iteration():
    assert route_violations(ROUTE_LOG) == 3
    assert route_violations(ROUTE_LOG.replace("= 3.", "= 0.")) == 0


@pytest.mark.parametrize("change", [
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    ("Number of violations", "Number of shorts"),
])
def test_route_violations_missing_or_garbled(change):
    with pytest.raises(MeasurementError):
        route_violations(ROUTE_LOG.replace(*change))
