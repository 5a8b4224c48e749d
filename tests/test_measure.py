import math

import numpy as np
import pytest

from micora import MeasurementError
from micora import measure as M


def jittered_time(t_end, step, seed=1):
    """Strictly increasing, non-uniform time grid from 0 to t_end."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.2, 1.8, int(1.2 * t_end / step) + 10) * step
    t = np.concatenate(([0.0], np.cumsum(dt)))
    t = t[t < t_end]
    return np.append(t, t_end)


# phasor

def test_phasor_known_sine_on_non_uniform_grid():
    f = 2e6
    t = jittered_time(40 / f, 1 / f / 200)
    amp = 0.3 * np.exp(1j * 0.7)
    x = np.real(amp * np.exp(2j * np.pi * f * t)) + 0.05 + 0.02 * np.cos(2 * np.pi * 3 * f * t)
    got = M.phasor(t, x, f, 5 / f, 35.3 / f)
    assert abs(got - amp) < 1e-3 * abs(amp)


def test_phasor_sign_convention_sine_is_minus_j():
    f = 1e6
    t = jittered_time(10 / f, 1 / f / 300)
    got = M.phasor(t, 2.0 * np.sin(2 * np.pi * f * t), f, 0.0, 10 / f)
    assert abs(got - (-2.0j)) < 2e-3


def test_phasor_rejects_bad_input():
    f = 1e6
    t = np.linspace(0, 10 / f, 2001)
    x = np.cos(2 * np.pi * f * t)
    with pytest.raises(MeasurementError):
        M.phasor(t, x, f, -1e-7, 5 / f)            # window starts before data
    with pytest.raises(MeasurementError):
        M.phasor(t, x, f, 0.0, 11 / f)             # window ends after data
    with pytest.raises(MeasurementError):
        M.phasor(t, x, f, 0.0, 0.5 / f)            # under one period
    with pytest.raises(MeasurementError):
        M.phasor(t, x[:-1], f, 0.0, 5 / f)         # length mismatch
    bad = x.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError):
        M.phasor(t, bad, f, 0.0, 5 / f)
    with pytest.raises(MeasurementError):
        M.phasor([], [], f, 0.0, 5 / f)
    with pytest.raises(MeasurementError):
        M.phasor(t[::-1], x, f, 0.0, 5 / f)        # time not increasing
    with pytest.raises(MeasurementError):
        M.phasor(t, x, None, 0.0, 5 / f)
    with pytest.raises(MeasurementError):
        M.phasor(t, ["a"] * t.size, f, 0.0, 5 / f)


# image rejection and spur

def test_image_rejection_subtracts_quiet_and_sign_follows_order():
    quiet = 0.004 + 0.003j
    pos = quiet + 0.5j
    neg = quiet + 0.005 * np.exp(1j * 2.0)
    assert M.image_rejection_db(pos, neg, quiet) == pytest.approx(40.0, abs=1e-9)
    assert M.image_rejection_db(neg, pos, quiet) == pytest.approx(-40.0, abs=1e-9)


def test_image_rejection_raises():
    with pytest.raises(MeasurementError):
        M.image_rejection_db(1.0, 0.1, 0.1)        # image equals quiet
    with pytest.raises(MeasurementError):
        M.image_rejection_db(None, 0.1, 0.0)
    with pytest.raises(MeasurementError):
        M.image_rejection_db(1.0, complex(np.nan, 0), 0.0)
    with pytest.raises(MeasurementError):
        M.image_rejection_db("1", 0.1, 0.0)


def test_spur_dbc():
    quiet = 1e-3 * np.exp(1j * 0.4)
    pos = quiet + 1.0j
    assert M.spur_dbc(quiet, pos) == pytest.approx(-60.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        M.spur_dbc(quiet, quiet)
    with pytest.raises(MeasurementError):
        M.spur_dbc(np.nan, 1.0)


# lock time

def test_lock_time_known_exponential():
    tau, ref = 5e-6, 1e-6
    t = np.linspace(0, 100e-6, 20001)
    v = 1.0 + 0.5 * np.exp(-t / tau)
    got = M.lock_time(t, v, ref, 0.25e-6)
    exact = tau * math.log(0.5 / 0.01)             # leaves the 1% band at 19.56 us
    assert exact - ref < got <= exact
    assert got == pytest.approx(19.25e-6, rel=1e-9)


def test_lock_time_from_below_and_t0():
    tau, ref, t0 = 4e-6, 0.5e-6, 10e-6
    t = np.linspace(0, 100e-6, 40001)
    v = np.where(t < t0, 0.0, 0.8 * (1 - np.exp(-(t - t0) / tau)))
    got = M.lock_time(t, v, ref, 0.1e-6, band=0.01, t0=t0)
    exact = tau * math.log(100)                    # 18.42 us after t0
    assert exact - ref < got <= exact


def test_lock_time_settled_is_zero_and_short_raises():
    t = np.linspace(0, 20e-6, 2001)
    assert M.lock_time(t, np.full(t.size, 0.9), 1e-6, 0.0) == 0.0
    with pytest.raises(MeasurementError):
        M.lock_time(t, np.full(t.size, 0.9), 3e-6, 0.0)    # 7 samples
    with pytest.raises(MeasurementError):
        M.lock_time(t, np.zeros(t.size), 1e-6, 0.0)        # final value zero
    with pytest.raises(MeasurementError):
        M.lock_time(t, np.full(t.size - 1, 0.9), 1e-6, 0.0)
    with pytest.raises(MeasurementError):
        M.lock_time(t, np.full(t.size, np.nan), 1e-6, 0.0)


# start-up

def test_startup_time_known_growing_sine():
    f, tau = 10e6, 2e-6
    t = jittered_time(30e-6, 1 / f / 40)
    v = (1 - np.exp(-t / tau)) * np.sin(2 * np.pi * f * t)
    assert M.startup_time(t, v) == pytest.approx(tau * math.log(10), rel=0.01)
    assert M.startup_time(t, v, level=0.5, period_hint=1 / f) == pytest.approx(
        tau * math.log(2), rel=0.02)


def test_startup_time_from_t0_with_exponential_growth():
    f, tau, t0 = 5e6, 1e-6, 3e-6
    t = jittered_time(30e-6, 1 / f / 50, seed=3)
    s = np.clip(t - t0, 0, None)
    env = 1e-3 * np.exp(s / tau) / (1 + 1e-3 * np.exp(s / tau))
    v = env * np.sin(2 * np.pi * f * t)
    exact = tau * math.log(0.9 / 0.1 / 1e-3)       # logistic envelope reaches 0.9
    assert M.startup_time(t, v, t0=t0) == pytest.approx(exact, rel=0.01)


def test_startup_time_raises_without_oscillation():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        M.startup_time(t, 1 - np.exp(-t / 1e-6))
    with pytest.raises(MeasurementError):
        M.startup_time(t, np.sin(2 * np.pi * 0.2e6 * t))    # 2 cycles only
    with pytest.raises(MeasurementError):
        M.startup_time(t, np.sin(2 * np.pi * 1e6 * t), period_hint=-1.0)
    with pytest.raises(MeasurementError):
        M.startup_time(t, None)


# frequency

def test_frequency_non_uniform_grid():
    f = 1.234e6
    t = jittered_time(50 / f, 1 / f / 100, seed=5)
    v = 0.7 * np.sin(2 * np.pi * f * t + 0.3)
    assert M.frequency(t, v, 2 / f, 48 / f) == pytest.approx(f, rel=1e-4)


def test_frequency_raises_on_few_crossings():
    f = 1e6
    t = np.linspace(0, 10 / f, 5001)
    v = np.sin(2 * np.pi * f * t + 0.1)
    with pytest.raises(MeasurementError):
        M.frequency(t, v, 0.0, 2.5 / f)
    with pytest.raises(MeasurementError):
        M.frequency(t, np.ones(t.size), 0.0, 10 / f)
    with pytest.raises(MeasurementError):
        M.frequency(t, v, 0.0, 20 / f)


# centre and ripple

def triangle_db(f, fc, w_low, w_high):
    return np.where(f < fc, -3.0 * (fc - f) / w_low, -3.0 * (f - fc) / w_high)


def test_centre_and_ripple_symmetric():
    f = np.arange(0.05e6, 5e6, 0.1e6)              # band edges fall between points
    g = triangle_db(f, 2.05e6, 1.5e6, 1.5e6)
    centre, ripple, lower, upper = M.centre_and_ripple(f, g)
    assert centre == pytest.approx(2.05e6, rel=1e-9)
    assert lower == pytest.approx(0.55e6, rel=1e-9)
    assert upper == pytest.approx(3.55e6, rel=1e-9)
    assert ripple == pytest.approx(3.0 * 1.05 / 1.5, abs=1e-9)


def test_centre_and_ripple_shifted_and_asymmetric():
    f = np.arange(0.05e6, 5e6, 0.1e6)
    g = triangle_db(f, 2.25e6, 1.0e6, 2.0e6) + 7.0
    centre, ripple, lower, upper = M.centre_and_ripple(f, g)
    assert lower == pytest.approx(1.25e6, rel=1e-9)
    assert upper == pytest.approx(4.25e6, rel=1e-9)
    assert centre == pytest.approx(2.75e6, rel=1e-9)
    assert ripple == pytest.approx(3.0 * 1.25 / 1.0, abs=1e-9)


def test_centre_and_ripple_raises():
    f = np.arange(0.05e6, 5e6, 0.1e6)
    g = triangle_db(f, 2.0e6, 1.5e6, 1.5e6)
    with pytest.raises(MeasurementError):
        M.centre_and_ripple(f, g + np.where(f > 4e6, 10.0, 0.0))   # no upper crossing
    with pytest.raises(MeasurementError):
        M.centre_and_ripple(f[f > 1.0e6], g[f > 1.0e6])            # no lower crossing
    with pytest.raises(MeasurementError):
        M.centre_and_ripple(f, g[:-1])
    with pytest.raises(MeasurementError):
        M.centre_and_ripple(f, g, band=(0.01e6, 3e6))               # band outside sweep
    with pytest.raises(MeasurementError):
        M.centre_and_ripple(f[::-1], g)


# noise

KT4_2K = math.sqrt(4 * 1.380649e-23 * 300 * 2000)  # 5.75 nV/sqrt(Hz)


def test_input_noise_flat_density():
    f = np.arange(0.55e6, 3.5e6, 0.1e6)
    gain = 4.0
    out = np.full(f.size, KT4_2K * gain / math.sqrt(2))
    got = M.input_noise_uvrms(f, out, np.full(f.size, gain))
    assert KT4_2K == pytest.approx(5.75e-9, rel=2e-3)
    assert got == pytest.approx(KT4_2K * math.sqrt(2.4e6) * 1e6, rel=1e-9)
    assert got == pytest.approx(8.9, abs=0.05)


def test_input_noise_sqrt2_and_both_gains():
    f = np.arange(0.55e6, 3.5e6, 0.1e6)
    gp, gn = 4.0, 2.0
    out = np.full(f.size, 5.75e-9)
    # per-port density 5.75n / sqrt((16 + 4) / 2)
    expect = 5.75e-9 / math.sqrt(10) * math.sqrt(2.4e6) * 1e6
    assert M.input_noise_uvrms(f, out, gp, gn) == pytest.approx(expect, rel=1e-9)
    assert M.input_noise_uvrms(f, out, gn, gp) == pytest.approx(expect, rel=1e-9)
    assert M.input_noise_uvrms(f, out, gp) == pytest.approx(
        math.sqrt(2) * 5.75e-9 / gp * math.sqrt(2.4e6) * 1e6, rel=1e-9)


def test_input_noise_source_resistors_alone_read_their_own_density():
    # Two independent ports, each with 5.75 nV/sqrt(Hz), through the ideal complex ladder.
    # The I output sees the I port through (H(+f) + H(-f))/2 and the Q port through
    # j(H(+f) - H(-f))/2; the referred figure must give the port density back.
    from micora import ladder
    f = np.linspace(0.5e6, 3.5e6, 121)
    h_pos, h_neg = ladder.response(f), ladder.response(-f)
    through_i = (h_pos + h_neg) / 2
    through_q = 1j * (h_pos - h_neg) / 2
    out = KT4_2K * np.sqrt(np.abs(through_i) ** 2 + np.abs(through_q) ** 2)
    got = M.input_noise_uvrms(f, out, np.abs(h_pos), np.abs(h_neg))
    assert got == pytest.approx(KT4_2K * math.sqrt(2.4e6) * 1e6, rel=1e-6)


def test_input_noise_density_per_port():
    f = np.linspace(0.8e6, 3.2e6, 25)
    gp = np.linspace(1.0, 4.0, f.size)
    out = 5.75e-9 * np.sqrt((gp ** 2 + 4.0) / 2)
    assert M.input_noise_density(f, out, gp, 2.0) == pytest.approx(np.full(f.size, 5.75e-9), rel=1e-12)
    assert M.input_noise_density(f, out, 2.0, gp) == pytest.approx(np.full(f.size, 5.75e-9), rel=1e-12)
    assert M.input_noise_density(f, out, gp) == pytest.approx(math.sqrt(2) * out / gp, rel=1e-12)
    for bad in ((out, gp, 0.0), (-out, gp, 2.0), (out, gp[1:], 2.0), (out[1:], gp, 2.0)):
        with pytest.raises(MeasurementError):
            M.input_noise_density(f, *bad)


def test_input_noise_sloped_density_end_points():
    f = np.arange(0.55e6, 3.5e6, 0.1e6)
    a = 1e-23                                      # input PSD = a*f in V^2/Hz
    out = np.sqrt(a * f / 2)
    expect = math.sqrt(a / 2 * (3.2e6 ** 2 - 0.8e6 ** 2)) * 1e6
    assert M.input_noise_uvrms(f, out, 1.0) == pytest.approx(expect, rel=1e-9)


def test_input_noise_raises():
    f = np.arange(0.55e6, 3.5e6, 0.1e6)
    out = np.full(f.size, 5e-9)
    with pytest.raises(MeasurementError):
        M.input_noise_uvrms(f, out, 0.0)
    with pytest.raises(MeasurementError):
        M.input_noise_uvrms(f, out, None)
    with pytest.raises(MeasurementError):
        M.input_noise_uvrms(f, out, np.ones(f.size - 1))
    with pytest.raises(MeasurementError):
        M.input_noise_uvrms(f[f > 1e6], out[f > 1e6], 1.0)       # f_lo outside sweep
    with pytest.raises(MeasurementError):
        M.input_noise_uvrms(f, np.where(f > 2e6, np.nan, out), 1.0)
    with pytest.raises(MeasurementError):
        M.input_noise_uvrms(f, np.zeros(f.size), 1.0)


# IM3

def two_tone_cubic(a1, a3, amp, f1=1.9e6, f2=2.1e6, t_end=10e-6, seed=7):
    t = jittered_time(t_end, 1 / f2 / 300, seed)
    u = amp * np.cos(2 * np.pi * f1 * t) + amp * np.cos(2 * np.pi * f2 * t + 0.3)
    return t, a1 * u + a3 * u ** 3


def test_im3_cubic_against_textbook():
    a1, a3 = 2.0, -0.2
    for amp in (0.1, 0.05):
        t, y = two_tone_cubic(a1, a3, amp)
        textbook = 20 * math.log10(0.75 * abs(a3) * amp ** 2 / a1)
        assert M.im3_dbc(t, y, 1.9e6, 2.1e6, 0.0, 10e-6) == pytest.approx(textbook, abs=0.1)


def test_im3_raises():
    t, y = two_tone_cubic(1.0, -0.1, 0.1)
    with pytest.raises(MeasurementError):
        M.im3_dbc(t, y, 1.9e6, 2.1e6, 0.0, 3e-6)        # shorter than 1/(f2-f1)
    with pytest.raises(MeasurementError):
        M.im3_dbc(t, y, 2e6, 2e6, 0.0, 10e-6)
    with pytest.raises(MeasurementError):
        M.im3_dbc(t, y, 1e6, 3e6, 0.0, 10e-6)           # 2*f1 - f2 not positive
    with pytest.raises(MeasurementError):
        M.im3_dbc(t, np.zeros(t.size), 1.9e6, 2.1e6, 0.0, 10e-6)


# compression

def test_compression_point_of_a_known_curve():
    # gain 0.5 falling 1 dB by 40 mV and 2 dB by 50 mV: 1 dB is 40 mV exactly
    levels = np.array([0.01, 0.02, 0.03, 0.04, 0.05])
    gains = 0.5 * 10 ** (np.array([0.0, -0.1, -0.4, -1.0, -2.0]) / 20)
    assert M.compression_point(levels, gains) == pytest.approx(0.04, rel=1e-9)
    assert M.compression_point(levels, gains, drop_db=2.0) == pytest.approx(0.05, rel=1e-9)
    # half way in dB between 30 and 40 mV
    assert M.compression_point(levels, gains, drop_db=0.7) == pytest.approx(math.sqrt(0.03 * 0.04), rel=1e-9)


def test_compression_point_reads_the_first_crossing():
    levels = np.array([0.01, 0.02, 0.04, 0.08])
    gains = 10 ** (np.array([0.0, -1.5, 0.2, -3.0]) / 20)
    assert M.compression_point(levels, gains) < 0.02


@pytest.mark.parametrize("levels, gains", [
    ([0.01, 0.02, 0.03], [1.0, 0.99, 0.98]),            # never 1 dB down
    ([0.03, 0.02, 0.01], [1.0, 0.9, 0.8]),              # falling levels
    ([0.01, 0.02, 0.03], [1.0, -0.9, 0.8]),
    ([0.01, 0.02, 0.03], [1.0, float("nan"), 0.8]),
    ([0.01, 0.02], [1.0, 0.9, 0.8]),
    (None, [1.0, 0.8]),
])
def test_compression_point_raises(levels, gains):
    with pytest.raises(MeasurementError):
        M.compression_point(levels, gains)


# complex spectrum

def quadrature_tones(lines, t_end=200e-6, seed=3):
    t = jittered_time(t_end, 2e-9, seed)
    signal = sum(a * np.exp(2j * np.pi * f * t + 1j * phase) for f, a, phase in lines)
    return t, signal.real, signal.imag


def test_spectrum_reads_each_line_at_its_sign_of_frequency():
    lines = [(1.9e6, 0.03, 0.2), (2.1e6, 0.01, 1.0), (-1.9e6, 3e-4, -0.5), (1.7e6, 1e-5, 0.0)]
    t, i, q = quadrature_tones(lines)
    f, a = M.complex_spectrum(t, i, q, 0.0, 200e-6, 40e6)
    # linear interpolation of the jittered grid leaves a floor near 1e-7
    for frequency, amplitude, _ in lines:
        assert M.spectral_line(f, a, frequency) == pytest.approx(amplitude, rel=2e-3, abs=2e-7)
    assert M.spectral_line(f, a, -2.1e6) < 2e-7
    assert M.spectral_line(f, a, -1.7e6) < 2e-7
    # Q and I swapped turn the spectrum over
    f, swapped = M.complex_spectrum(t, q, i, 0.0, 200e-6, 40e6)
    assert M.spectral_line(f, swapped, -1.9e6) == pytest.approx(0.03, rel=2e-3)
    assert M.spectral_line(f, swapped, 1.9e6) == pytest.approx(3e-4, rel=2e-3)


def test_spectrum_window_inside_the_record():
    t, i, q = quadrature_tones([(2e6, 0.1, 0.0)], t_end=20e-6)
    f, a = M.complex_spectrum(t, i, q, 5e-6, 15e-6, 40e6)
    assert f.size == 400 and f[1] - f[0] == pytest.approx(1e5)
    assert M.spectral_line(f, a, 2e6) == pytest.approx(0.1, rel=1e-3)


def test_spectrum_raises():
    t, i, q = quadrature_tones([(2e6, 0.1, 0.0)], t_end=20e-6)
    with pytest.raises(MeasurementError):
        M.complex_spectrum(t, i, q, 0.0, 30e-6, 40e6)
    with pytest.raises(MeasurementError):
        M.complex_spectrum(t, i, q[:-1], 0.0, 10e-6, 40e6)
    with pytest.raises(MeasurementError):
        M.complex_spectrum(t, i, q, 0.0, 1e-6, 40e6)
    bad = i.copy()
    bad[10] = np.nan
    with pytest.raises(MeasurementError):
        M.complex_spectrum(t, bad, q, 0.0, 10e-6, 40e6)
    f, a = M.complex_spectrum(t, i, q, 0.0, 10e-6, 40e6)
    with pytest.raises(MeasurementError):
        M.spectral_line(f, a, 25e6)
    with pytest.raises(MeasurementError):
        M.spectral_line(f[::-1], a, 2e6)


# phase margin

def test_phase_margin_two_pole_loop():
    f = np.logspace(3, 10, 2000)
    s = 2j * np.pi * f
    t0, p1, p2 = 1000.0, 2 * np.pi * 1e4, 2 * np.pi * 1e7
    loop = t0 / ((1 + s / p1) * (1 + s / p2))
    # unity crossing from |T|^2 = 1 with w >> p1: w^2 (1 + w^2/p2^2) = (t0 p1)^2
    w = math.sqrt((-1 + math.sqrt(1 + 4 * (t0 * p1 / p2) ** 2)) / 2) * p2
    expect = 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))
    assert M.phase_margin_deg(f, loop) == pytest.approx(expect, abs=0.2)
    assert 50 < expect < 54
    single = t0 / (1 + s / p1)
    assert M.phase_margin_deg(f, single) == pytest.approx(90.0, abs=0.2)


def test_phase_margin_three_pole_unwraps_below_minus_180():
    f = np.logspace(3, 9, 3000)
    s = 2j * np.pi * f
    p = 2 * np.pi * 1e5
    loop = 100.0 / (1 + s / p) ** 3
    w = p * math.sqrt(100 ** (2 / 3) - 1)
    expect = 180 - 3 * math.degrees(math.atan(w / p))
    assert expect < 0
    assert M.phase_margin_deg(f, loop) == pytest.approx(expect, abs=0.3)


def test_phase_margin_raises():
    f = np.logspace(3, 10, 500)
    s = 2j * np.pi * f
    loop = 1000.0 / ((1 + s / 6e4) * (1 + s / 6e7))
    with pytest.raises(MeasurementError):
        M.phase_margin_deg(f, -loop)                     # wrong sign convention
    with pytest.raises(MeasurementError):
        M.phase_margin_deg(f, 0.5 * loop / 1000.0)       # never reaches unity
    with pytest.raises(MeasurementError):
        M.phase_margin_deg(f, loop[:-1])
    with pytest.raises(MeasurementError):
        M.phase_margin_deg(f, np.where(f > 1e8, np.nan, loop))


# worst

def test_worst_both_orders():
    assert M.worst([31.0, 36.5], min) == 31.0
    assert M.worst([36.5, 31.0], min) == 31.0
    assert M.worst([12.0, 48.0], max) == 48.0
    assert M.worst([48.0, 12.0], max) == 48.0
    assert M.worst(np.array([-3.0, 2.0, 1.0]), min) == -3.0


def test_worst_raises():
    with pytest.raises(MeasurementError):
        M.worst([], min)
    with pytest.raises(MeasurementError):
        M.worst([1.0, float("nan")], min)
    with pytest.raises(MeasurementError):
        M.worst([1.0, None], max)
    with pytest.raises(MeasurementError):
        M.worst(["1.0", 2.0], max)
    with pytest.raises(MeasurementError):
        M.worst([1.0, 2.0], sorted)
    with pytest.raises(MeasurementError):
        M.worst(None, min)


def _kicked_and_growing(decay):
    t = np.linspace(0, 20e-6, 40001)
    envelope = 0.05 * (1 + (10 if decay else -0.99) * np.exp(-t / 2e-6))
    return t, envelope * np.sin(2 * np.pi * 2e6 * t)


@pytest.mark.parametrize("decay", [True, False])
def test_amplitude_settling_time_from_above_and_below(decay):
    t, v = _kicked_and_growing(decay)
    # within 10% once the exponential term falls below 0.1 of the final envelope
    expected = 2e-6 * np.log(10 / 0.1) if decay else 2e-6 * np.log(0.99 / 0.1)
    # the result is the next cycle peak, so it may trail by up to one period (0.5 us)
    assert M.amplitude_settling_time(t, v, band=0.1) == pytest.approx(expected, abs=0.6e-6)


def test_amplitude_settling_time_needs_an_oscillation():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        M.amplitude_settling_time(t, 0.1 + 0 * t)


def test_amplitude_settling_time_refuses_an_unsettled_record():
    t = np.linspace(0, 10e-6, 20001)
    v = (1 + t / 1e-6) * np.sin(2 * np.pi * 2e6 * t)
    with pytest.raises(MeasurementError):
        M.amplitude_settling_time(t, v, band=0.01)


# phase-frequency detector

PFD_PERIOD = 500e-9
PFD_DELAY = 5e-9
PFD_RESET = 8e-9


def pfd_record(fb_lag, cycles=8, step=0.5e-9):
    """An ideal detector: each output sets PFD_DELAY after its clock's rising edge and both
    clear PFD_RESET after the second one sets."""
    t = np.arange(0, cycles * PFD_PERIOD, step)
    phase_ref = np.mod(t, PFD_PERIOD)
    phase_fb = np.mod(t - fb_lag, PFD_PERIOD)
    ref = np.where(phase_ref < PFD_PERIOD / 2, 1.8, 0.0)
    fb = np.where((phase_fb < PFD_PERIOD / 2) & (t >= fb_lag), 1.8, 0.0)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for k in range(1, cycles - 1):
        edge_ref = k * PFD_PERIOD
        edge_fb = k * PFD_PERIOD + fb_lag
        set_up, set_dn = edge_ref + PFD_DELAY, edge_fb + PFD_DELAY
        clear = max(set_up, set_dn) + PFD_RESET
        up[(t >= set_up) & (t < clear)] = 1.8
        dn[(t >= set_dn) & (t < clear)] = 1.8
    return t, ref, fb, up, dn


@pytest.mark.parametrize("lag", [-60e-9, 0.0, 40e-9])
def test_pfd_ideal_detector_is_legal(lag):
    t, ref, fb, up, dn = pfd_record(lag)
    assert M.pfd_illegal_transitions(t, ref, fb, up, dn, 0.9) == 0


def test_pfd_counts_each_illegal_transition():
    t, ref, fb, up, dn = pfd_record(-60e-9)
    # dn cleared without a reset, then set again with no new fb edge
    dn[(t >= 2 * PFD_PERIOD - 40e-9) & (t < 2 * PFD_PERIOD - 30e-9)] = 0.0
    # dn set on the falling edge of fb and cleared before up sets
    fall = 4 * PFD_PERIOD - 60e-9 + PFD_PERIOD / 2
    dn[(t >= fall + PFD_DELAY) & (t < fall + 200e-9)] = 1.8
    # up set with no ref edge and cleared without dn
    up[(t >= 6 * PFD_PERIOD + 300e-9) & (t < 6 * PFD_PERIOD + 320e-9)] = 1.8
    assert M.pfd_illegal_transitions(t, ref, fb, up, dn, 0.9) == 6


def test_pfd_swapped_clocks_are_caught():
    t, ref, fb, up, dn = pfd_record(300e-9)
    assert M.pfd_illegal_transitions(t, ref, fb, up, dn, 0.9) == 0
    assert M.pfd_illegal_transitions(t, fb, ref, up, dn, 0.9) > 0
    assert M.pfd_illegal_transitions(t, ref, fb, dn, up, 0.9) > 0


def test_pfd_raises_on_bad_input():
    t, ref, fb, up, dn = pfd_record(40e-9)
    with pytest.raises(MeasurementError):
        M.pfd_illegal_transitions(t, ref, fb, up, None, 0.9)
    with pytest.raises(MeasurementError):
        M.pfd_illegal_transitions(t, ref, fb[:-1], up, dn, 0.9)
    with pytest.raises(MeasurementError):
        M.pfd_illegal_transitions(t, ref, fb, up, dn * 1e-3, 0.9)     # dn in the wrong unit
    with pytest.raises(MeasurementError):
        M.pfd_illegal_transitions(t, ref, ref * 0, up, dn, 0.9)       # fb missing its edges
    bad = up.copy()
    bad[10] = np.nan
    with pytest.raises(MeasurementError):
        M.pfd_illegal_transitions(t, ref, fb, bad, dn, 0.9)
    with pytest.raises(MeasurementError):
        M.pfd_illegal_transitions(t[::-1], ref, fb, up, dn, 0.9)
    with pytest.raises(MeasurementError):
        M.pfd_illegal_transitions(t, ref, fb, up, dn, "half")


# lock check

def lock_record(f_vco=2e6, vtune=lambda t: 1.3 + 0 * t, t_end=12e-6, ripple=2e-3):
    t = jittered_time(t_end, 2e-9, seed=3)
    # pump ripple at the reference rate averages out over the 1 us mean
    v = vtune(t) + ripple * np.sin(2 * np.pi * 2e6 * t) ** 2
    return t, v, 0.035 * np.sin(2 * np.pi * f_vco * t + 0.4)


def test_lock_check_locked_record():
    t, v, vco = lock_record(f_vco=2.0012e6)
    f, drift = M.lock_check(t, v, vco)
    assert f == pytest.approx(2.0012e6, rel=2e-5)
    assert drift < 2e-5


def test_lock_check_reads_a_ramp_over_the_whole_window():
    t, v, vco = lock_record(vtune=lambda t: 1.3 + 120.0 * t)     # 0.6 mV in 5 us
    f, drift = M.lock_check(t, v, vco)
    assert drift == pytest.approx(0.6e-3, rel=0.02)
    t, v, vco = lock_record(vtune=lambda t: 1.3 - 240.0 * t)     # 1.2 mV in 5 us, falling
    with pytest.raises(MeasurementError):
        M.lock_check(t, v, vco)


def test_lock_check_frequency_limit_both_sides():
    for f_vco in (2.0025e6, 1.9975e6):
        t, v, vco = lock_record(f_vco=f_vco)
        with pytest.raises(MeasurementError):
            M.lock_check(t, v, vco)
        assert M.lock_check(t, v, vco, tolerance=2e-3)[0] == pytest.approx(f_vco, rel=2e-5)


def test_lock_check_wandering_record_fails():
    # a loop still ringing: V_TUNE swings 3 mV with a 4 us period while the master's
    # frequency averages 2 MHz over the window
    t = jittered_time(12e-6, 2e-9, seed=4)
    swing = 3e-3 * np.sin(2 * np.pi * t / 4e-6)
    phase = 2 * np.pi * 2e6 * t + 0.02 * np.cos(2 * np.pi * t / 4e-6)
    with pytest.raises(MeasurementError):
        M.lock_check(t, 1.3 + swing, 0.035 * np.sin(phase))


def test_lock_check_stopped_master_fails():
    t, v, vco = lock_record()
    with pytest.raises(MeasurementError):
        M.lock_check(t, v, 1e-4 * np.exp(-t / 1e-6))


def test_lock_check_raises_on_bad_input():
    t, v, vco = lock_record()
    with pytest.raises(MeasurementError):
        M.lock_check(t, v, None)
    with pytest.raises(MeasurementError):
        M.lock_check(t, v[:-1], vco)
    with pytest.raises(MeasurementError):
        M.lock_check(t[t < 5.5e-6], v[t < 5.5e-6], vco[t < 5.5e-6])    # under window + average
    with pytest.raises(MeasurementError):
        M.lock_check(t, v, vco, window=-5e-6)
    bad = v.copy()
    bad[-5] = np.inf
    with pytest.raises(MeasurementError):
        M.lock_check(t, bad, vco)


def test_cycle_peaks_of_a_known_envelope():
    t = jittered_time(10e-6, 1e-9, seed=6)
    peaks, times = M.cycle_peaks(t, 0.035 * (1 + t / 10e-6) * np.sin(2 * np.pi * 2e6 * t + 0.5), 1e-6, 500e-9)
    assert peaks == pytest.approx(0.035 * (1 + times / 10e-6), rel=1e-3)
    with pytest.raises(MeasurementError):
        M.cycle_peaks(t, None)


# lock pin

def _pin(edges, t_end=40e-6, vdd=1.8, step=10e-9):
    """A pin that toggles at each time in edges, starting low, with 1 ns ramps."""
    t = np.arange(0, t_end, step)
    level = np.zeros_like(t)
    state = 0.0
    for edge in edges:
        state = vdd - state
        level = np.where(t >= edge, state, level)
    return t, level


def test_pin_rise_reads_the_first_rise_and_counts_falls():
    t, pin = _pin([20.005e-6, 30.005e-6, 31.005e-6])
    rise, falls = M.pin_rise(t, pin, 0.9, t0=2e-6)
    assert rise == pytest.approx(20.005e-6, abs=10e-9)
    assert falls == 1


def test_pin_rise_without_falls():
    t, pin = _pin([12.505e-6])
    rise, falls = M.pin_rise(t, pin, 0.9, t0=2e-6)
    assert rise == pytest.approx(12.505e-6, abs=10e-9)
    assert falls == 0


def test_pin_rise_ignores_a_rise_before_t0():
    t, pin = _pin([1.005e-6, 1.505e-6, 25.005e-6])
    rise, _ = M.pin_rise(t, pin, 0.9, t0=2e-6)
    assert rise == pytest.approx(25.005e-6, abs=10e-9)


@pytest.mark.parametrize("edges", [[], [1.005e-6]])
def test_pin_that_never_rises_after_t0_fails(edges):
    t, pin = _pin(edges)
    with pytest.raises(MeasurementError):
        M.pin_rise(t, pin, 0.9, t0=2e-6)


def test_pin_garbled_fails():
    t, pin = _pin([20.005e-6])
    with pytest.raises(MeasurementError):
        M.pin_rise(t, pin[:-3], 0.9)
    with pytest.raises(MeasurementError):
        M.pin_rise(t[::-1], pin, 0.9)

