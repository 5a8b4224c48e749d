import math

import numpy as np
import pytest

from micora import characterise as C
from micora.benches import Corner
from micora.errors import MeasurementError


# SPICE numbers

@pytest.mark.parametrize("text, value", [("100f", 1e-13), ("1.5p", 1.5e-12), ("2meg", 2e6), ("3", 3.0),
                                         ("7.549560000000001e-13", 7.54956e-13), ("0.06922f", 6.922e-17)])
def test_spice_number(text, value):
    assert C.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "pf", "1..2p", "nan"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(MeasurementError):
        C.spice_number(text)


# capacitors of the expanded listing

LISTING = """
     1 : micora filter capacitors
  4065 : c.xfilter.xres1.xci0.c1 xfilter.n1p_i xfilter.n1n_i c=    1.0e-12
  4065 : c.xfilter.xres1.xci1.c1 xfilter.n1n_i xfilter.n1p_i c=    0.5e-12
  7239 : c.xfilter.cw_n1p_i xfilter.n1p_i vss 400f
  7240 : c.xfilter.cw_n1n_i vss xfilter.n1n_i 200f
  7241 : c.xcore.c7 xfilter.n1p_i xfilter.n1p_i 5p
 12747 : cl1 outp_i 0 0.5p
 12743 : vsup vdd 0    1.8
"""


def test_listing_gives_each_capacitor():
    capacitors = C.listed_capacitors(LISTING)
    assert len(capacitors) == 6
    assert capacitors[0] == ("c.xfilter.xres1.xci0.c1", "xfilter.n1p_i", "xfilter.n1n_i", pytest.approx(1e-12))
    assert capacitors[-1] == ("cl1", "outp_i", "0", pytest.approx(0.5e-12))


def test_listing_without_capacitors_fails():
    with pytest.raises(MeasurementError):
        C.listed_capacitors("  1 : title\n 12743 : vsup vdd 0 1.8\n")


def test_differential_capacitance_counts_across_and_a_quarter_of_each_side():
    capacitors = C.listed_capacitors(LISTING)
    # 1.5 pF across, 0.4 and 0.2 pF to other nets, and the capacitor from a net to itself left out
    assert C.differential_capacitance(capacitors, "xfilter.n1p_i", "xfilter.n1n_i") == pytest.approx(1.65e-12)
    assert C.differential_capacitance(capacitors, "xfilter.n1n_i", "xfilter.n1p_i") == pytest.approx(1.65e-12)


def test_differential_capacitance_of_an_absent_node_fails():
    with pytest.raises(MeasurementError):
        C.differential_capacitance(C.listed_capacitors(LISTING), "n2p_i", "n2n_i")


# unit law

LAW = dict(gm1=119e-6, kp=100e-6, vth=0.937)


def test_unit_law_known_values():
    # 0.4 V of overdrive: g = 40 uS, Gm = 119 * 40 / (80 + 119) uS
    assert C.unit_law(1.337, **LAW) == pytest.approx(119e-6 * 40e-6 / (80e-6 + 119e-6), rel=1e-4)
    # far below threshold the triode device is off and Gm falls to nothing
    assert C.unit_law(0.5, **LAW) < 1e-9


def test_fit_recovers_a_known_law():
    vtune = 1.30 + np.array(C.UNIT_OFFSETS)
    gm = C.unit_law(vtune, **LAW) * np.exp(-1j * 0.005)
    fit = C.fit_unit_law(vtune, gm)
    assert fit.gm1 == pytest.approx(LAW["gm1"], rel=1e-3)
    assert fit.kp == pytest.approx(LAW["kp"], rel=1e-3)
    assert fit.vth == pytest.approx(LAW["vth"], abs=1e-3)
    assert fit.worst_error_pct < 0.01


def test_fit_reports_a_bad_point():
    vtune = 1.30 + np.array(C.UNIT_OFFSETS)
    gm = C.unit_law(vtune, **LAW)
    gm[3] *= 1.05
    assert C.fit_unit_law(vtune, gm).worst_error_pct > 1


@pytest.mark.parametrize("vtune, gm", [([1.1, 1.2, 1.3], [1e-5, 2e-5, 3e-5]),
                                       ([1.1, 1.2, 1.3, 1.4], [1e-5, 3e-5, 2e-5, 4e-5]),
                                       ([1.1, 1.2, 1.3, 1.4], [1e-5, 2e-5, float("nan"), 4e-5]),
                                       ([1.1, 1.2, 1.3, 1.4], [1e-5, 2e-5, 3e-5])])
def test_fit_refuses_garbled_sweeps(vtune, gm):
    with pytest.raises(MeasurementError):
        C.fit_unit_law(vtune, gm)


# the bias block's boost

BOOST = C.Boost(boost=0.7, vboost=1.41, vwidth=0.05)
BOOST_LEVELS = np.linspace(0.9, 1.66, 41)


def test_boost_factor_known_values():
    # half the boost at vboost, none far below, all of it far above
    assert C.boost_factor(1.41, BOOST) == pytest.approx(1.35)
    assert C.boost_factor(0.9, BOOST) == pytest.approx(1.0, abs=1e-6)
    assert C.boost_factor(1.8, BOOST) == pytest.approx(1.7, abs=1e-6)
    # one width above vboost: (1 + tanh 1) / 2 of the boost
    assert C.boost_factor(1.46, BOOST) == pytest.approx(1 + 0.7 * (1 + math.tanh(1)) / 2)


def test_unit_law_with_boost_raises_gm1():
    # far above vboost gm1 is 1.7 times its own value
    raised = dict(LAW, gm1=1.7 * LAW["gm1"])
    assert C.unit_law(1.9, **LAW, boost=BOOST) == pytest.approx(C.unit_law(1.9, **raised), rel=1e-6)
    assert C.unit_law(1.0, **LAW, boost=BOOST) == pytest.approx(C.unit_law(1.0, **LAW), rel=1e-6)


def test_boost_fit_recovers_a_known_boost():
    tail = 5.1e-6 * C.boost_factor(BOOST_LEVELS, BOOST)
    fit = C.fit_boost(BOOST_LEVELS, tail)
    assert fit.boost == pytest.approx(0.7, rel=1e-3)
    assert fit.vboost == pytest.approx(1.41, abs=1e-3)
    assert fit.vwidth == pytest.approx(0.05, rel=1e-2)
    assert fit.worst_error_pct < 0.01
    # the same sweep in falling order gives the same fit
    assert C.fit_boost(BOOST_LEVELS[::-1], tail[::-1]).vboost == pytest.approx(fit.vboost)


def test_boost_fit_of_a_flat_tail_gives_no_boost():
    fit = C.fit_boost(BOOST_LEVELS, np.full(BOOST_LEVELS.size, 6.1e-6))
    assert fit.boost < 1e-3


def test_unit_law_fit_with_a_known_boost():
    vtune = 1.43 + np.array(C.UNIT_OFFSETS)
    gm = C.unit_law(vtune, **LAW, boost=BOOST)
    fit = C.fit_unit_law(vtune, gm, BOOST)
    assert fit.gm1 == pytest.approx(LAW["gm1"], rel=1e-3) and fit.boost == BOOST
    # without the boost the same sweep cannot be fitted as well
    assert C.fit_unit_law(vtune, gm).worst_error_pct > 10 * fit.worst_error_pct


@pytest.mark.parametrize("vtune, tail", [(BOOST_LEVELS[:5], np.full(5, 6e-6)),
                                         (BOOST_LEVELS, np.linspace(7e-6, 5e-6, BOOST_LEVELS.size)),
                                         (BOOST_LEVELS, np.where(BOOST_LEVELS > 1.2, np.nan, 6e-6)),
                                         (BOOST_LEVELS, np.full(BOOST_LEVELS.size - 1, 6e-6))])
def test_boost_fit_refuses_garbled_sweeps(vtune, tail):
    with pytest.raises(MeasurementError):
        C.fit_boost(vtune, tail)


def test_excess_delay_sign():
    tau = 0.4e-9
    lag = np.array([20e-6 * np.exp(-1j * C.W_TEST * tau)])
    lead = np.conj(lag)
    assert C.excess_delay(lag)[0] == pytest.approx(tau)
    assert C.excess_delay(lead)[0] == pytest.approx(-tau)


# master law

def test_master_law_recovers_cm8_and_its_step():
    law = C.UnitLaw(worst_error_pct=0, **LAW)
    cm8, step = 9e-12, 0.0105
    vtune = np.linspace(1.0, 1.6, 6001)
    locked = {}
    for code in C.MASTER_CODES:
        frequency = C.MASTER_UNITS * C.unit_law(vtune, **LAW) / (2 * math.pi * cm8 * (1 + step * (code - 8)))
        locked[code] = float(np.interp(2e6, frequency, vtune))
    fit = C.fit_master_law(locked, law)
    assert fit.cm8 == pytest.approx(cm8, rel=1e-4)
    assert fit.cm_step == pytest.approx(step, rel=1e-2)
    # higher codes carry more capacitance, so they lock higher
    assert locked[15] > locked[8] > locked[0]


def test_master_law_needs_two_codes():
    with pytest.raises(MeasurementError):
        C.fit_master_law({8: 1.3}, C.UnitLaw(worst_error_pct=0, **LAW))


# mismatch header

def _corner(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return Corner("tt", 1.8, 27, str(tmp_path), str(header), str(netlist))


def test_mismatch_header_switches_mismatch_on_with_its_own_seed(tmp_path):
    corner = _corner(tmp_path, "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 klu\n.temp 27\n")
    text = open(C._mismatch_header(corner, 1414).header).read()
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_PR_SWITCH=0" in text
    assert ".option seed=1414 klu" in text


@pytest.mark.parametrize("text", ["* tt\n.option seed=1 klu\n", "* tt\n.param MC_MM_SWITCH=0\n.option klu\n"])
def test_mismatch_header_without_its_lines_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        C._mismatch_header(_corner(tmp_path, text), 1414)


# unit limit

SWEEP_V = np.arange(-0.3, 0.3001, 0.005)


def test_limit_fit_gives_back_a_known_tanh():
    current = 22e-6 * 0.15 * np.tanh(SWEEP_V / 0.15)
    fit = C.fit_unit_limit(SWEEP_V, current)
    assert fit.gu == pytest.approx(22e-6, rel=1e-3)
    assert fit.vl == pytest.approx(0.15, rel=1e-4)
    assert fit.vl_small_signal == pytest.approx(0.15, rel=2e-2)
    assert fit.worst_error_pct < 0.01


def test_limit_fit_keeps_the_offset_out():
    current = 22e-6 * 0.2 * np.tanh(SWEEP_V / 0.2) + 1e-7
    fit = C.fit_unit_limit(SWEEP_V, current)
    assert fit.vl == pytest.approx(0.2, rel=1e-4)
    assert fit.offset == pytest.approx(1e-7)


def test_limit_fit_of_a_hard_clip():
    # linear to 3 uA and flat beyond: the tanh crosses the corner, and near zero the curve is straight
    current = np.clip(20e-6 * SWEEP_V, -3e-6, 3e-6)
    fit = C.fit_unit_limit(SWEEP_V, current)
    assert fit.gu == pytest.approx(20e-6, rel=1e-6)
    assert 0.15 < fit.vl < 0.2
    assert fit.worst_error_pct > 5
    assert fit.vl_small_signal == math.inf


def test_limit_fit_reads_a_cubic_near_zero():
    # i = g (v - v^3 / (3 vs^2)) near zero has the cubic of a tanh of vs
    current = 20e-6 * 0.12 * np.tanh(SWEEP_V / 0.12) + 20e-6 * (SWEEP_V - SWEEP_V ** 3 / (3 * 0.4 ** 2))
    fit = C.fit_unit_limit(SWEEP_V, current / 2)
    cubic = 1 / (3 * 0.12 ** 2) + 1 / (3 * 0.4 ** 2)
    assert fit.vl_small_signal == pytest.approx(math.sqrt(1 / (3 * cubic / 2)), rel=3e-2)


def garbled(kind):
    v = SWEEP_V.copy()
    current = 22e-6 * 0.15 * np.tanh(v / 0.15)
    if kind == "nan":
        current[40] = np.nan
    elif kind == "reversed":
        v = v[::-1]
    elif kind == "falling":
        current = -current
    elif kind == "bump":
        current[80] = current[79] - 1e-7
    elif kind == "linear":
        current = 22e-6 * v
    elif kind == "short":
        v, current = v[58:63], current[58:63]
    elif kind == "one_sided":
        v, current = v[60:], current[60:]
    elif kind == "even":
        current = np.abs(current)
    elif kind == "lengths":
        current = current[:-1]
    return v, current


@pytest.mark.parametrize("kind", ["nan", "reversed", "falling", "bump", "linear", "short", "one_sided", "even",
                                  "lengths"])
def test_limit_fit_refuses_garbled_sweeps(kind):
    with pytest.raises(MeasurementError):
        C.fit_unit_limit(*garbled(kind))
