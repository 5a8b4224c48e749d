import dataclasses
import math
import os

import numpy as np
import pytest

from micora import MeasurementError, SimulationError
from micora import characterise as C
from micora import ladder as L
from micora import model as M
from micora import trim

NOMINAL = M.ModelParameters()
# the model reduced to the ideal ladder: no output conductance, no device capacitance, and every
# node exactly 10, 5 and 10 unit capacitors of 1.82 pF, as the master's 5
IDEAL = M.ModelParameters(go0=0, cin=0, cout=0, cload=0, c1=18.2e-12, c2=9.1e-12, c3=18.2e-12)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def master_frequency(parameters, mismatch, code, vtune):
    ratio = 1 + parameters.cm_step * (code - 8)
    return (5 * parameters.unit_gm(vtune) * (1 + mismatch.d_master)
            / (2 * math.pi * parameters.cm8 * (1 + mismatch.e_master) * ratio))


def test_ideal_parameters_give_the_ideal_ladder(folder):
    # a negative-frequency input e^(-jwt) comes out as conj(H(-f)) on ngspice's positive f
    design = L.units_design()
    vtune, ((f, pos), (_, neg)) = M.locked_filter_response(IDEAL, 8, (0.1e6, 5e6, 50), (0.1e6, 5e6, 50),
                                                           folder=folder, name="ideal")
    assert np.max(np.abs(pos - L.response(f, **design.as_kwargs()))) < 1e-4
    assert np.max(np.abs(neg - np.conj(L.response(-f, **design.as_kwargs())))) < 1e-4


def test_nominal_centre_and_image_rejection(folder):
    locked = M.locked_response(NOMINAL, 8, folder=folder, name="nominal")
    ideal = L.image_rejection_db(**L.units_design().as_kwargs())
    assert 1.25 < locked.vtune < 1.35
    assert abs(locked.centre_error_pct) < 0.2
    assert locked.image_rejection_db == pytest.approx(ideal, abs=0.5)
    assert 0.7 < locked.ripple_db < 1.2

    # the held response on the locked V_TUNE is the same filter
    held = M.held_response(NOMINAL, locked.vtune, folder=folder, name="nominal_held")
    assert held.centre_hz == pytest.approx(locked.centre_hz, rel=1e-6)
    assert held.image_rejection_db == pytest.approx(locked.image_rejection_db, abs=1e-3)


def test_lock_solves_the_master_law(folder):
    die = M.Mismatch(d_master=0.02, e_master=0.01)
    vtune, low, high = M.locked_tones(NOMINAL, 3, die, folder=folder, name="law")
    assert master_frequency(NOMINAL, die, 3, vtune) == pytest.approx(2e6, rel=1e-5)
    assert low > 0 and high > 0


def test_centre_follows_the_trim_code(folder):
    centre = {code: M.locked_response(NOMINAL, code, folder=folder, name=f"code{code}").centre_hz
              for code in (0, 8, 15)}
    assert centre[0] / centre[8] == pytest.approx(0.92, abs=1e-3)
    assert centre[15] / centre[8] == pytest.approx(1.07, abs=1e-3)


def test_excess_delay_raises_the_ripple(folder):
    # a lagging unit adds Q to every integrator, so the ripple peaks grow
    lagging = dataclasses.replace(NOMINAL, tau=5e-9)
    base = M.locked_response(NOMINAL, 8, folder=folder, name="tau0")
    late = M.locked_response(lagging, 8, folder=folder, name="tau5")
    assert late.ripple_db > base.ripple_db + 0.3


# the unit's limit, in transient

def test_large_vl_gives_the_linear_gain(folder):
    linear = dataclasses.replace(NOMINAL, vl=1000)
    gain, run = M.tone_gain(linear, 0.1, folder=folder, name="linear")
    _, [(_, ac)] = M.locked_filter_response(NOMINAL, 8, (2e6, 2e6, 1), folder=folder, name="linear_ac")
    assert gain == pytest.approx(abs(ac[0]), rel=2e-3)
    assert 1.25 < run.vtune < 1.35
    im3, _ = M.two_tone_im3(linear, 0.03, folder=folder, name="linear_im3")
    assert im3 < -90


def test_small_vl_compresses_a_large_tone(folder):
    small, _ = M.tone_gain(NOMINAL, 0.01, folder=folder, name="small")
    large, _ = M.tone_gain(dataclasses.replace(NOMINAL, vl=0.02), 0.1, folder=folder, name="large")
    assert 20 * math.log10(large / small) < -3


def test_im3_follows_the_cubic_of_the_limit(folder):
    # IM3 goes as (level / vl)^2: 12 dB for twice the level or half the vl
    tight = dataclasses.replace(NOMINAL, vl=0.2)
    loose = dataclasses.replace(NOMINAL, vl=0.4)
    low, _ = M.two_tone_im3(tight, 0.01, folder=folder, name="im3_low")
    high, _ = M.two_tone_im3(tight, 0.02, folder=folder, name="im3_high")
    relaxed, _ = M.two_tone_im3(loose, 0.01, folder=folder, name="im3_relaxed")
    assert high - low == pytest.approx(12.04, abs=0.5)
    assert low - relaxed == pytest.approx(12.04, abs=0.5)


def test_bad_transient_fails(folder):
    with pytest.raises(MeasurementError):
        M.locked_transient(NOMINAL, 8, (2e6,), 0.01, 1e-9, folder=folder)
    with pytest.raises(MeasurementError):
        M.locked_transient(NOMINAL, 8, (2e6,), -0.01, 20e-6, folder=folder)
    with pytest.raises(MeasurementError):
        M.locked_transient(NOMINAL, 8, (), 0.01, 20e-6, folder=folder)


# parameters from a sign-off run

BENCH_LOG = """centre_agreement_pct = 0.428
vl_small_signal = 0.489635
gm1 = 0.000115276
kp = 0.000104214
vth = 0.944727
vs = 0.02
boost = 0.672
vboost = 1.408
vwidth = 0.0531
go0 = 9.97824e-09
go1 = 7.35453e-09
vref_go = 1.3021
tau = -4.18159e-10
vl = 0.151259
cin = 1.6684e-14
cout = 6.31178e-15
cm8 = 9.00006e-12
cm_step = 0.0106127
c1 = 1.77305e-11
c2 = 8.79056e-12
c3 = 1.77564e-11
cload = 1.6684e-14
cpu_s = 73.2
"""


def test_bench_parameters_read_every_field():
    parameters = M.bench_parameters(BENCH_LOG)
    assert parameters.vl == 0.151259 and parameters.tau == -4.18159e-10
    assert parameters.cm8 == 9.00006e-12 and parameters.vref_go == 1.3021
    assert parameters.boost == 0.672 and parameters.vwidth == 0.0531


@pytest.mark.parametrize("change", [("vl = 0.151259\n", ""), ("vl = 0.151259", "vl = 0.15.1"),
                                    ("c2 = 8.79056e-12", "c2 = nan"), ("kp = 0.000104214", "kp = -1"),
                                    ("vwidth = 0.0531\n", ""), ("boost = 0.672", "boost = -0.1")])
def test_bench_parameters_missing_or_garbled_fail(change):
    with pytest.raises(MeasurementError):
        M.bench_parameters(BENCH_LOG.replace(*change))


def test_bench_sigmas():
    assert M.bench_sigmas("sigma_unit_pct = 0.3872\nsigma_mim_pct = 0.0147\n") == pytest.approx((0.003872, 0.000147))
    for text in ("sigma_unit_pct = 0.3872\n", "sigma_unit_pct = 0.3872\nsigma_mim_pct = 0\n",
                 "sigma_unit_pct = 38.72\nsigma_mim_pct = 0.0147\n"):
        with pytest.raises(MeasurementError):
            M.bench_sigmas(text)


# trim on model dies
# Code k locks the filter's Gm to the master's capacitance, (1 + e_master)(0.92 + 0.01 k) of nominal,
# over its Gm, (1 + d_master), and the filter's centre is that Gm over its own nodes. The nominal
# die balances at code 8 (centre -0.04%), so a die's code is the one that brings that ratio nearest 1.

@pytest.mark.parametrize("die, code, searched", [
    # 1.03 x 0.97 = 0.9991 (code 6 gives 1.0094)
    (M.Mismatch(e_master=0.03), 5, [8, 4, 6, 5]),
    # 0.96 x 1.04 = 0.9984 (code 13 gives 1.0080)
    (M.Mismatch(e_master=-0.04), 12, [8, 12, 14, 13]),
    # Gm 2% high in the master: 1.02 / 1.02 at code 10
    (M.Mismatch(d_master=0.02), 10, [8, 12, 10, 11]),
    # filter MIM 3% high is 2.9% of each node, so the ratio wants 1.029: code 11 gives 1.03
    (M.Mismatch(e_c1_i=0.03, e_c1_q=0.03, e_c2_i=0.03, e_c2_q=0.03, e_c3_i=0.03, e_c3_q=0.03), 11,
     [8, 12, 10, 11]),
    # 0.9645 x 1.03 = 0.9934 at code 11 and 1.0031 at 12: the search rounds down to 11 and the
    # comparison with the next code keeps 12
    (M.Mismatch(e_master=-0.0355), 12, [8, 12, 10, 11]),
])
def test_known_offset_gives_known_code(folder, die, code, searched):
    found, history = trim.trim_part(M.ModelDie(NOMINAL, die, folder, "known"))
    assert found == code
    assert [step[0] for step in history][:4] == searched


def test_swapped_tones_move_the_code_the_other_way(folder):
    class Swapped(M.ModelDie):
        def read_tones(self):
            low, high = super().read_tones()
            return high, low

    for offset, right in ((0.03, 5), (-0.04, 12)):
        die = M.Mismatch(e_master=offset)
        assert trim.trim_part(M.ModelDie(NOMINAL, die, folder, "right"))[0] == right
        wrong, _ = trim.trim_part(Swapped(NOMINAL, die, folder, "swapped"))
        assert (wrong - 8) * (right - 8) < 0


def test_missing_reading_fails(folder):
    class Missing(M.ModelDie):
        def read_tones(self):
            return None

    with pytest.raises(MeasurementError):
        trim.trim_part(Missing(NOMINAL, None, folder, "missing"))


def test_die_reads_its_register_not_its_pins(folder):
    die = M.ModelDie(NOMINAL, M.Mismatch(e_master=0.03), folder, "register")
    with pytest.raises(MeasurementError):
        die.read_tones()
    die.set_code(8)
    with pytest.raises(MeasurementError):
        die.wait_lock()
    die.pulse_enable()
    die.wait_lock()
    first = die.read_tones()
    die.set_code(4)
    die.wait_lock()
    assert die.read_tones() == first and die.register == 8
    die.pulse_enable()
    with pytest.raises(MeasurementError):
        die.read_tones()
    die.wait_lock()
    assert die.read_tones() != first
    with pytest.raises(MeasurementError):
        die.set_code(16)


# mismatch draws

def test_draws_scale_with_the_unit_counts():
    dies = M.draw_dies(4000, 0.01, 0.002)
    spread = {name: np.std([getattr(die, name) for die in dies])
              for name in ("d_in_i", "d_t1_q", "d_x1_i", "d_x2_q", "e_c1_i", "e_c2_q", "d_master", "e_master")}
    assert spread["d_in_i"] == pytest.approx(0.01 / math.sqrt(6), rel=0.05)
    assert spread["d_t1_q"] == pytest.approx(0.01 / math.sqrt(3), rel=0.05)
    assert spread["d_x1_i"] == pytest.approx(0.01 / math.sqrt(10), rel=0.05)
    assert spread["d_x2_q"] == pytest.approx(0.01 / math.sqrt(5), rel=0.05)
    assert spread["e_c1_i"] == pytest.approx(0.002 / math.sqrt(10), rel=0.05)
    assert spread["e_c2_q"] == pytest.approx(0.002 / math.sqrt(5), rel=0.05)
    # the mean of two 5-unit draws
    assert spread["d_master"] == pytest.approx(0.01 / math.sqrt(10), rel=0.05)
    assert spread["e_master"] == pytest.approx(0.002 / math.sqrt(10), rel=0.05)


def test_draws_repeat_with_the_seed():
    assert M.draw_dies(3, 0.01, 0.002) == M.draw_dies(3, 0.01, 0.002, seed=M.DIE_SEED)
    assert M.draw_dies(3, 0.01, 0.002, seed=1) != M.draw_dies(3, 0.01, 0.002, seed=2)
    assert M.draw_dies(2, 0, 0) == [M.Mismatch(), M.Mismatch()]


@pytest.mark.parametrize("count, sigma_unit, sigma_mim", [(0, 0.01, 0.01), (2.5, 0.01, 0.01), (2, -0.01, 0.01),
                                                          (2, 0.01, float("nan")), (2, None, 0.01)])
def test_bad_draws_fail(count, sigma_unit, sigma_mim):
    with pytest.raises(MeasurementError):
        M.draw_dies(count, sigma_unit, sigma_mim)


def test_run_dies(folder):
    results = M.run_dies(NOMINAL, 0.02, 0.005, count=3, folder=folder / "dies")
    assert len(results) == 3
    for index, (result, die) in enumerate(zip(results, M.draw_dies(3, 0.02, 0.005))):
        code, history = trim.trim_part(M.ModelDie(NOMINAL, die, folder, f"again{index}"))
        assert (result.code, result.history) == (code, tuple(history))
        trimmed = M.locked_response(NOMINAL, code, die, folder, f"again{index}_trimmed")
        untrimmed = M.locked_response(NOMINAL, 8, die, folder, f"again{index}_untrimmed")
        assert result.vtune == trimmed.vtune
        assert result.centre_error_pct == pytest.approx(trimmed.centre_error_pct, abs=1e-9)
        assert result.centre_error_untrimmed_pct == pytest.approx(untrimmed.centre_error_pct, abs=1e-9)
        assert result.image_rejection_db == pytest.approx(trimmed.image_rejection_db, abs=1e-9)
        assert abs(result.centre_error_pct) < 0.7


# failures

def test_bad_parameters_fail():
    with pytest.raises(MeasurementError):
        M.ModelParameters(gm1=0)
    with pytest.raises(MeasurementError):
        M.ModelParameters(c2=float("inf"))
    with pytest.raises(MeasurementError):
        M.Mismatch(d_in_i=float("nan"))
    with pytest.raises(MeasurementError):
        M.locked_response(NOMINAL, 16)
    with pytest.raises(MeasurementError):
        M.held_response(NOMINAL, 2.5)


def test_openvaf_error_fails(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text(M.SOURCE.read_text().replace("endmodule", "", 1))
    with pytest.raises(SimulationError):
        M.compile_source(broken, tmp_path / "broken.osdi")


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError):
        M.compile_model(tmp_path / "none")


def test_ngspice_error_fails(tmp_path):
    osdi = M.compile_model(tmp_path)
    osdi.write_bytes(b"not a shared object")
    os.utime(osdi, (M.SOURCE.stat().st_mtime + 10,) * 2)
    with pytest.raises(SimulationError):
        M.locked_response(NOMINAL, 8, folder=tmp_path)


def test_no_lock_fails(folder):
    # with four times the master's capacitance no V_TUNE reaches 2 MHz
    with pytest.raises(MeasurementError):
        M.locked_response(dataclasses.replace(NOMINAL, cm8=36.4e-12), 8, folder=folder, name="nolock")


def test_model_law_with_boost_matches_the_fitted_law():
    boost = C.Boost(boost=0.7, vboost=1.41, vwidth=0.05)
    parameters = M.ModelParameters(gm1=119e-6, kp=100e-6, vth=0.937, boost=0.7, vboost=1.41, vwidth=0.05)
    for vtune in (1.2, 1.41, 1.5):
        expected = C.unit_law(vtune, 119e-6, 100e-6, 0.937, boost)
        assert parameters.unit_gm(vtune) == pytest.approx(float(expected), rel=1e-9)
