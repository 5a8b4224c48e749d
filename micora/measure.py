"""Figures measured from simulated waveforms and responses."""

import math
import numbers

import numpy as np

from micora.errors import MeasurementError

POINTS_PER_PERIOD = 64
MIN_WINDOW_SAMPLES = 8


def _number(value, what):
    if isinstance(value, np.ndarray) and value.ndim == 0:
        value = value[()]
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise MeasurementError(f"{what} is not a real number: {value!r}")
    return float(value)


def _positive(value, what):
    value = _number(value, what)
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{what} must be positive and finite, got {value!r}")
    return value


def _finite(value, what):
    value = _number(value, what)
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite: {value!r}")
    return value


def _complex(value, what):
    if isinstance(value, np.ndarray) and value.ndim == 0:
        value = value[()]
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Number):
        raise MeasurementError(f"{what} is not a complex number: {value!r}")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasurementError(f"{what} is not finite: {value!r}")
    return value


def _array(values, what, min_len=2, dtype=float):
    if values is None:
        raise MeasurementError(f"{what} is missing")
    try:
        arr = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{what} is not numeric") from exc
    if arr.ndim != 1:
        raise MeasurementError(f"{what} must be one-dimensional, got shape {arr.shape}")
    if arr.size < min_len:
        raise MeasurementError(f"{what} has {arr.size} points, needs at least {min_len}")
    if not np.all(np.isfinite(arr)):
        raise MeasurementError(f"{what} holds NaN or infinite values")
    return arr


def _waveform(t, x, min_len=2):
    t = _array(t, "time", min_len)
    x = _array(x, "waveform", min_len)
    if t.size != x.size:
        raise MeasurementError(f"time has {t.size} points, waveform has {x.size}")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return t, x


def _sweep(freq_hz, values, what, dtype=float):
    f = _array(freq_hz, "frequency", 2)
    v = _array(values, what, 2, dtype)
    if f.size != v.size:
        raise MeasurementError(f"frequency has {f.size} points, {what} has {v.size}")
    if np.any(np.diff(f) <= 0):
        raise MeasurementError("frequency is not strictly increasing")
    return f, v


def _fit_tones(t, x, freqs, t_start, t_stop, shortest_window):
    """Least-squares complex amplitudes of freqs plus a constant over a window."""
    t, x = _waveform(t, x)
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasurementError(
            f"window {t_start:g}..{t_stop:g} s is not inside the data {t[0]:g}..{t[-1]:g} s")
    span = t_stop - t_start
    if span < shortest_window * (1 - 1e-9):
        raise MeasurementError(
            f"window {span:g} s is shorter than the required {shortest_window:g} s")
    inside = np.count_nonzero((t >= t_start) & (t <= t_stop))
    if inside < MIN_WINDOW_SAMPLES:
        raise MeasurementError(f"only {inside} samples in the window")
    n = int(math.ceil(POINTS_PER_PERIOD * span * max(freqs))) + 1
    tu = np.linspace(t_start, t_stop, n)
    xu = np.interp(tu, t, x)
    columns = [np.ones_like(tu)]
    for f in freqs:
        w = 2 * math.pi * f
        columns += [np.cos(w * tu), np.sin(w * tu)]
    basis = np.column_stack(columns)
    coef, _, rank, _ = np.linalg.lstsq(basis, xu, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("tone fit is singular (frequencies not separable in the window)")
    # x = a cos(wt) + b sin(wt) = Re((a - jb) exp(jwt))
    return [complex(coef[1 + 2 * k], -coef[2 + 2 * k]) for k in range(len(freqs))]


def phasor(t, x, freq, t_start, t_stop):
    """Complex peak amplitude A of x at freq over the window, with x = Re(A exp(j 2 pi f t)).

    x(t) is resampled to a uniform grid of at least 64 points per period and
    fitted by least squares on cos, sin and a constant.
    """
    freq = _positive(freq, "freq")
    return _fit_tones(t, x, [freq], t_start, t_stop, 1.0 / freq)[0]


def image_rejection_db(pos, neg, quiet):
    """20 log10(|pos - quiet| / |neg - quiet|) of complex output phasors."""
    pos = _complex(pos, "pos")
    neg = _complex(neg, "neg")
    quiet = _complex(quiet, "quiet")
    wanted = abs(pos - quiet)
    image = abs(neg - quiet)
    if image == 0:
        raise MeasurementError("image response is zero (neg equals quiet)")
    if wanted == 0:
        raise MeasurementError("wanted response is zero (pos equals quiet)")
    return 20 * math.log10(wanted / image)


def spur_dbc(quiet, pos):
    """20 log10(|quiet| / |pos - quiet|): the no-tone output over the tone's own output."""
    quiet = _complex(quiet, "quiet")
    pos = _complex(pos, "pos")
    carrier = abs(pos - quiet)
    if carrier == 0:
        raise MeasurementError("tone response is zero (pos equals quiet)")
    if abs(quiet) == 0:
        raise MeasurementError("quiet phasor is exactly zero")
    return 20 * math.log10(abs(quiet) / carrier)


def lock_time(t, v, ref_period, phase, band=0.01, t0=0.0):
    """Time after t0 of the last once-per-reference-period sample outside final*(1 +/- band).

    Samples are taken at t0 + phase + n*ref_period (interpolated); the final
    value is the last sample. Returns 0.0 when no sample is outside the band.
    """
    t, v = _waveform(t, v)
    ref_period = _positive(ref_period, "ref_period")
    band = _positive(band, "band")
    phase = _finite(phase, "phase")
    t0 = _finite(t0, "t0")
    first = t0 + phase
    if first < t[0] or first > t[-1]:
        raise MeasurementError(f"first sample time {first:g} s is outside the data")
    count = int(math.floor((t[-1] - first) / ref_period * (1 + 1e-12))) + 1
    if count < 10:
        raise MeasurementError(f"only {count} reference-period samples, needs 10")
    ts = first + ref_period * np.arange(count)
    ts = np.minimum(ts, t[-1])
    vs = np.interp(ts, t, v)
    final = vs[-1]
    if final == 0:
        raise MeasurementError("final value is zero, a relative band is undefined")
    outside = np.nonzero(np.abs(vs - final) > band * abs(final))[0]
    if outside.size == 0:
        return 0.0
    return float(ts[outside[-1]] - t0)


def _rising_crossings(t, v):
    """Interpolated times where v goes from below zero to zero or above."""
    idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def _cycle_peaks(t, v_diff, t0, period_hint):
    """Largest |v_diff| in each cycle after t0, a cycle running between rising zero crossings."""
    t, v = _waveform(t, v_diff)
    t0 = _finite(t0, "t0")
    if t0 < t[0] or t0 >= t[-1]:
        raise MeasurementError(f"t0 {t0:g} s is outside the data")
    keep = t >= t0
    t, v = t[keep], v[keep]
    crossings = np.count_nonzero(np.diff(v >= 0))
    if crossings < 6:
        raise MeasurementError(f"no oscillation: {crossings} zero crossings")
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0] + 1
    if period_hint is not None:
        hint = _positive(period_hint, "period_hint")
        kept = [rising[0]]
        for i in rising[1:]:
            if t[i] - t[kept[-1]] >= hint / 2:
                kept.append(i)
        rising = np.array(kept)
    if rising.size < 4:
        raise MeasurementError(f"only {max(rising.size - 1, 0)} whole cycles, needs 3")
    peaks, times = [], []
    for a, b in zip(rising[:-1], rising[1:]):
        k = a + int(np.argmax(np.abs(v[a:b])))
        peaks.append(abs(v[k]))
        times.append(t[k])
    return np.array(peaks), np.array(times)


def cycle_peaks(t, v_diff, t0=0.0, period_hint=None):
    """(peaks, times): the largest |v_diff| of each whole cycle after t0 and when it occurs."""
    return _cycle_peaks(t, v_diff, t0, period_hint)


def startup_time(t, v_diff, level=0.9, t0=0.0, period_hint=None):
    """Time from t0 until the oscillation envelope first reaches level times its final value.

    A cycle runs from one rising zero crossing to the next; its envelope
    point is the largest |v_diff| in it, at the time of that sample. The
    final envelope is the mean of the last three cycles' peaks. The envelope
    between points is linear, so the result is interpolated between the
    last point below and the first point at or above the level. When
    period_hint is given, a rising crossing less than half of it after the
    previous one is ignored (noise near zero).
    """
    level = _positive(level, "level")
    peaks, times = _cycle_peaks(t, v_diff, t0, period_hint)
    final = peaks[-3:].mean()
    target = level * final
    reached = np.nonzero(peaks >= target)[0]
    if reached.size == 0:
        raise MeasurementError(f"envelope never reaches {level:g} of its final value")
    k = int(reached[0])
    if k == 0:
        return float(times[0] - t0)
    p0, p1 = peaks[k - 1], peaks[k]
    tc = times[k - 1] + (target - p0) / (p1 - p0) * (times[k] - times[k - 1])
    return float(tc - t0)


def amplitude_settling_time(t, v_diff, band=0.1, t0=0.0, period_hint=None):
    """Time from t0 until every later cycle's peak stays within band of the final envelope.

    This reads an oscillator started from a large kick as well as one growing
    from rest: the result is the time of the first cycle peak after the last
    one outside final * (1 +/- band).
    """
    band = _positive(band, "band")
    peaks, times = _cycle_peaks(t, v_diff, t0, period_hint)
    final = peaks[-3:].mean()
    outside = np.nonzero(np.abs(peaks - final) > band * final)[0]
    if outside.size == 0:
        return float(times[0] - t0)
    last = int(outside[-1])
    if last + 1 >= peaks.size:
        raise MeasurementError("the envelope has not settled by the end of the record")
    return float(times[last + 1] - t0)


def frequency(t, v, t_start, t_stop):
    """Mean frequency from the interpolated rising zero crossings in the window."""
    t, v = _waveform(t, v)
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if t_start < t[0] or t_stop > t[-1] or t_stop <= t_start:
        raise MeasurementError(f"window {t_start:g}..{t_stop:g} s is not inside the data")
    cross = _rising_crossings(t, v)
    cross = cross[(cross >= t_start) & (cross <= t_stop)]
    if cross.size < 3:
        raise MeasurementError(f"only {cross.size} rising crossings in the window, needs 3")
    return float((cross.size - 1) / (cross[-1] - cross[0]))


def _interp_x(x0, y0, x1, y1, y):
    return x0 + (y - y0) * (x1 - x0) / (y1 - y0)


def _band_values(f, y, lo, hi):
    """Values of y on [lo, hi], end points interpolated, with their frequencies."""
    inner = (f > lo) & (f < hi)
    fb = np.concatenate(([lo], f[inner], [hi]))
    yb = np.concatenate(([np.interp(lo, f, y)], y[inner], [np.interp(hi, f, y)]))
    return fb, yb


def _band(band, f):
    try:
        lo, hi = (float(b) for b in band)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"band must be a pair of numbers, got {band!r}") from exc
    if not (math.isfinite(lo) and math.isfinite(hi)) or lo >= hi:
        raise MeasurementError(f"bad band {band!r}")
    if lo < f[0] or hi > f[-1]:
        raise MeasurementError(
            f"band {lo:g}..{hi:g} Hz is not inside the sweep {f[0]:g}..{f[-1]:g} Hz")
    return lo, hi


def centre_and_ripple(freq_hz, gain_db, band=(1.0e6, 3.0e6)):
    """(centre_hz, ripple_db, lower_hz, upper_hz) of a positive-frequency response.

    The peak is the maximum over band; lower is the lowest crossing of
    peak - 3 dB below the peak, upper the highest one above it; the centre is
    their mean. The ripple is max - min of gain_db over band. The sweep must
    start and end below peak - 3 dB.
    """
    f, g = _sweep(freq_hz, gain_db, "gain_db")
    if f[0] <= 0:
        raise MeasurementError("frequencies must be positive")
    lo, hi = _band(band, f)
    fb, gb = _band_values(f, g, lo, hi)
    peak = gb.max()
    f_peak = fb[int(np.argmax(gb))]
    level = peak - 3.0
    above = g >= level
    edges = np.nonzero(above[:-1] != above[1:])[0]
    crossings = np.array([_interp_x(f[i], g[i], f[i + 1], g[i + 1], level) for i in edges])
    below_peak = crossings[crossings < f_peak] if crossings.size else crossings
    above_peak = crossings[crossings > f_peak] if crossings.size else crossings
    if g[0] >= level or below_peak.size == 0:
        raise MeasurementError("no -3 dB crossing below the peak in the sweep")
    if g[-1] >= level or above_peak.size == 0:
        raise MeasurementError("no -3 dB crossing above the peak in the sweep")
    lower = float(below_peak.min())
    upper = float(above_peak.max())
    ripple = float(gb.max() - gb.min())
    return (lower + upper) / 2, ripple, lower, upper


def input_noise_density(freq_hz, out_density, gain_pos, gain_neg=None):
    """Input-referred noise density per port in V/sqrt(Hz) on freq_hz.

    out_density is the I output's differential noise in V/sqrt(Hz); the gains
    are the linear magnitudes of the I output for a quadrature input at +f and
    -f (arrays on freq_hz, or scalars). Two equal, independent port densities
    e reach the I output as e * sqrt((gain_pos^2 + gain_neg^2) / 2), so the
    per-port input density is out_density over that root mean square. Given
    gain_pos alone, the image gain is taken as zero: sqrt(2) * out_density / gain_pos.
    """
    f, dens = _sweep(freq_hz, out_density, "out_density")
    if np.any(dens < 0):
        raise MeasurementError("negative noise density")

    def gain(values, what):
        if values is None:
            raise MeasurementError(f"{what} is missing")
        try:
            arr = np.asarray(values, dtype=float) if not isinstance(values, str) else None
        except (TypeError, ValueError) as exc:
            raise MeasurementError(f"{what} is not numeric") from exc
        if arr is None or arr.ndim > 1:
            raise MeasurementError(f"{what} must be a scalar or a 1-D array")
        if arr.ndim == 1 and arr.size != f.size:
            raise MeasurementError(f"{what} has {arr.size} points, frequency has {f.size}")
        if not np.all(np.isfinite(arr)) or np.any(arr <= 0):
            raise MeasurementError(f"{what} must be positive and finite")
        return np.broadcast_to(arr, f.shape)

    gp = gain(gain_pos, "gain_pos")
    if gain_neg is None:
        g = gp / np.sqrt(2)
    else:
        g = np.sqrt((gp ** 2 + gain(gain_neg, "gain_neg") ** 2) / 2)
    return dens / g


def input_noise_uvrms(freq_hz, out_density, gain_pos, gain_neg=None, f_lo=0.8e6, f_hi=3.2e6):
    """Input-referred noise in uVrms from f_lo to f_hi, the integral of input_noise_density squared."""
    density = input_noise_density(freq_hz, out_density, gain_pos, gain_neg)
    f = np.asarray(freq_hz, dtype=float)
    f_lo = _finite(f_lo, "f_lo")
    f_hi = _finite(f_hi, "f_hi")
    lo, hi = _band((f_lo, f_hi), f)
    fb, pb = _band_values(f, density ** 2, lo, hi)
    total = float(np.sum((pb[1:] + pb[:-1]) / 2 * np.diff(fb)))
    if total <= 0:
        raise MeasurementError("integrated noise is zero")
    return math.sqrt(total) * 1e6


def im3_dbc(t, x, f1, f2, t_start, t_stop):
    """20 log10(max(|IM3 low|, |IM3 high|) / min(|a1|, |a2|)) from one joint fit.

    The window must hold at least one period of |f2 - f1|, so the tones and
    products are separable.
    """
    f1 = _positive(f1, "f1")
    f2 = _positive(f2, "f2")
    if f1 == f2:
        raise MeasurementError("f1 equals f2")
    low, high = 2 * f1 - f2, 2 * f2 - f1
    if low <= 0 or high <= 0:
        raise MeasurementError(f"third-order products {low:g} and {high:g} Hz must be positive")
    a1, a2, im_low, im_high = _fit_tones(
        t, x, [f1, f2, low, high], t_start, t_stop, 1.0 / abs(f2 - f1))
    tone = min(abs(a1), abs(a2))
    product = max(abs(im_low), abs(im_high))
    if tone == 0 or product == 0:
        raise MeasurementError("a tone or both products fit to exactly zero")
    return 20 * math.log10(product / tone)


def compression_point(levels, gains, drop_db=1.0):
    """The input level at which the gain has fallen drop_db below its value at the lowest level,
    interpolated in dB between the levels either side of the first crossing."""
    levels = _array(levels, "levels", 2)
    gains = _array(gains, "gains", 2)
    drop_db = _positive(drop_db, "drop_db")
    if levels.size != gains.size:
        raise MeasurementError(f"{levels.size} levels and {gains.size} gains")
    if np.any(levels <= 0) or np.any(np.diff(levels) <= 0):
        raise MeasurementError("levels must be positive and rising")
    if np.any(gains <= 0):
        raise MeasurementError("gains must be positive")
    relative = 20 * np.log10(gains / gains[0])
    below = np.nonzero(relative <= -drop_db)[0]
    if below.size == 0:
        raise MeasurementError(f"the gain falls {-relative.min():.3f} dB at most, never {drop_db:g} dB")
    k = int(below[0])
    x0, x1 = 20 * np.log10(levels[k - 1]), 20 * np.log10(levels[k])
    return float(10 ** (_interp_x(x0, relative[k - 1], x1, relative[k], -drop_db) / 20))


def complex_spectrum(t, i, q, t_start, t_stop, sample_rate):
    """Spectrum of i + j q over the window, resampled at sample_rate: (frequencies, complex amplitudes),
    frequencies from negative to positive. A tone A exp(j 2 pi f t) on a bin reads |A| there. The
    window is the four-term Blackman-Harris, so a line spreads over four bins each side."""
    t, i = _waveform(t, i)
    q = _array(q, "q", 2)
    if q.size != t.size:
        raise MeasurementError(f"time has {t.size} points, q has {q.size}")
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    sample_rate = _positive(sample_rate, "sample_rate")
    if t_start < t[0] or t_stop > t[-1] or t_stop <= t_start:
        raise MeasurementError(f"window {t_start:g}..{t_stop:g} s is not inside the data {t[0]:g}..{t[-1]:g} s")
    n = int(round((t_stop - t_start) * sample_rate))
    if n < 64:
        raise MeasurementError(f"only {n} samples in the window")
    tu = t_start + np.arange(n) / sample_rate
    signal = np.interp(tu, t, i) + 1j * np.interp(tu, t, q)
    k = np.arange(n)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * k / n) + 0.14128 * np.cos(4 * np.pi * k / n)
              - 0.01168 * np.cos(6 * np.pi * k / n))
    amplitudes = np.fft.fftshift(np.fft.fft(signal * window)) / window.sum()
    frequencies = np.fft.fftshift(np.fft.fftfreq(n, 1 / sample_rate))
    return frequencies, amplitudes


def spectral_line(frequencies, amplitudes, f):
    """The largest magnitude within one bin of f in a complex_spectrum."""
    frequencies = _array(frequencies, "frequencies", 2)
    amplitudes = _array(amplitudes, "amplitudes", 2, complex)
    f = _finite(f, "f")
    if frequencies.size != amplitudes.size or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("frequencies must rise and match the amplitudes")
    step = frequencies[1] - frequencies[0]
    if not frequencies[0] + step <= f <= frequencies[-1] - step:
        raise MeasurementError(f"{f:g} Hz is outside the spectrum")
    near = np.abs(frequencies - f) <= step * 1.001
    return float(np.abs(amplitudes[near]).max())


def phase_margin_deg(freq_hz, loop_gain):
    """Phase margin in degrees from the return ratio T = -v_return / v_injected.

    With this convention a stable negative-feedback loop has T near positive
    real at low frequency, and a single-pole loop gives about 90 deg. PM is
    180 + angle(T) at each downward crossing of |T| = 1 (log-frequency
    interpolation), with the angle unwrapped from the lowest frequency; the
    smallest margin over the crossings is returned. Raises when T never
    crosses unity downward, or when the lowest-frequency angle is outside
    -135..+45 deg (a sign error: T = +v_return / v_injected starts near 180).
    """
    f, T = _sweep(freq_hz, loop_gain, "loop_gain", complex)
    if f[0] <= 0:
        raise MeasurementError("frequencies must be positive")
    mag = np.abs(T)
    if np.any(mag == 0):
        raise MeasurementError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(T)))
    if not -135.0 <= phase[0] <= 45.0:
        raise MeasurementError(
            f"loop gain angle at the lowest frequency is {phase[0]:.1f} deg; "
            "expected the return ratio -v_return/v_injected (near 0 deg)")
    logm = np.log10(mag)
    idx = np.nonzero((logm[:-1] >= 0) & (logm[1:] < 0))[0]
    if idx.size == 0:
        raise MeasurementError("loop gain never crosses unity downward")
    margins = []
    for i in idx:
        frac = logm[i] / (logm[i] - logm[i + 1])
        margins.append(180.0 + phase[i] + frac * (phase[i + 1] - phase[i]))
    return float(min(margins))


def worst(values, key=min):
    """The worst of several corner figures: key is min (for a lower limit) or max."""
    if key is not min and key is not max:
        raise MeasurementError("key must be the builtin min or max")
    if values is None or isinstance(values, (str, bytes)):
        raise MeasurementError(f"values must be a sequence of numbers, got {values!r}")
    try:
        items = list(values)
    except TypeError as exc:
        raise MeasurementError(f"values must be a sequence of numbers, got {values!r}") from exc
    if not items:
        raise MeasurementError("no values")
    numbers_ = [_finite(v, "value") for v in items]
    return float(key(numbers_))


def _levels(t, x, threshold, what):
    """Logic levels of x (x > threshold) and the indices where they change."""
    x = _array(x, what, 2)
    if x.size != t.size:
        raise MeasurementError(f"time has {t.size} points, {what} has {x.size}")
    high = x > threshold
    if high.all() or not high.any():
        raise MeasurementError(f"{what} never crosses {threshold:g} V")
    return high, np.nonzero(high[1:] != high[:-1])[0] + 1


def pfd_illegal_transitions(t, ref, fb, up, dn, threshold):
    """Number of up and dn transitions that the phase-frequency detector may not make.

    A flip-flop may set only after a rising edge of its own input that came
    after the flip-flop's last clear, while that input is still high. It may
    clear only once up and dn have both been high since it set. Every signal
    is read as high above threshold; ref and fb must each cross it at least
    twice and up and dn at least once.
    """
    t = _array(t, "time", 2)
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not strictly increasing")
    threshold = _finite(threshold, "threshold")
    names = ("ref", "fb", "up", "dn")
    levels = {}
    for name, values in zip(names, (ref, fb, up, dn)):
        levels[name] = _levels(t, values, threshold, name)
    for name in ("ref", "fb"):
        if levels[name][1].size < 2:
            raise MeasurementError(f"{name} has fewer than two edges")
    both = levels["up"][0] & levels["dn"][0]

    illegal = 0
    for output, clock in (("up", "ref"), ("dn", "fb")):
        out_high, out_changes = levels[output]
        clock_high, clock_changes = levels[clock]
        clock_rises = clock_changes[clock_high[clock_changes]]
        if out_high[0]:
            illegal += 1
        last_set = last_clear = 0
        for index in out_changes:
            if out_high[index]:
                edges = clock_rises[(clock_rises > last_clear) & (clock_rises <= index)]
                if edges.size == 0 or not clock_high[edges[-1]:index + 1].all():
                    illegal += 1
                last_set = index
            else:
                if not both[last_set:index].any():
                    illegal += 1
                last_clear = index
    return illegal


LOCK_AVERAGE = 1e-6


def lock_check(t, vtune, vco, f_target=2e6, tolerance=1e-3, window=5e-6, drift_limit=1e-3):
    """(frequency_hz, drift_v) over the last window of a locked record, or MeasurementError.

    The frequency is the mean over the window from the rising zero crossings
    of the differential vco. The drift is the spread (max - min) of vtune
    averaged over the preceding 1 us (two reference periods, so that the pump
    ripple cancels) at every point of the window, so the record must reach
    1 us further back. The record fails unless the frequency is within
    tolerance of f_target and the drift is under drift_limit.
    """
    t, vtune = _waveform(t, vtune)
    vco = _array(vco, "vco", 2)
    if vco.size != t.size:
        raise MeasurementError(f"time has {t.size} points, vco has {vco.size}")
    f_target = _positive(f_target, "f_target")
    tolerance = _positive(tolerance, "tolerance")
    window = _positive(window, "window")
    drift_limit = _positive(drift_limit, "drift_limit")
    end = t[-1]
    start = end - window
    if start - LOCK_AVERAGE < t[0]:
        raise MeasurementError(
            f"record of {(end - t[0]) * 1e6:g} us is shorter than the window and its average")

    frequency_hz = frequency(t, vco, start, end)

    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (vtune[1:] + vtune[:-1]) / 2)))
    points = max(int(math.ceil(window / LOCK_AVERAGE * 200)), 200)
    tail = np.linspace(start, end, points + 1)
    average = (np.interp(tail, t, integral) - np.interp(tail - LOCK_AVERAGE, t, integral)) / LOCK_AVERAGE
    drift_v = float(average.max() - average.min())

    error = frequency_hz / f_target - 1
    if abs(error) > tolerance:
        raise MeasurementError(
            f"not locked: the master ends at {frequency_hz / 1e6:.5f} MHz, "
            f"{error * 100:+.3f}% from {f_target / 1e6:g} MHz (limit {tolerance * 100:g}%)")
    if drift_v >= drift_limit:
        raise MeasurementError(
            f"not locked: V_TUNE moves {drift_v * 1e3:.3f} mV over the last {window * 1e6:g} us "
            f"(limit {drift_limit * 1e3:g} mV)")
    return frequency_hz, drift_v


def pin_rise(t, pin, threshold, t0=0.0):
    """A logic pin's first rise after t0 (interpolated at threshold) and the number of times it falls
    after that rise. The pin must be low at t0 and rise after it."""
    t = _array(t, "time", 2)
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not strictly increasing")
    threshold = _finite(threshold, "threshold")
    t0 = _finite(t0, "t0")
    high, changes = _levels(t, pin, threshold, "pin")
    x = _array(pin, "pin", 2)
    start = int(np.searchsorted(t, t0))
    if start >= t.size or high[start]:
        raise MeasurementError(f"the pin is not low at {t0:g} s")
    rises = changes[(changes > start) & high[changes]]
    if rises.size == 0:
        raise MeasurementError(f"the pin does not rise after {t0:g} s")
    index = rises[0]
    rise = _interp_x(t[index - 1], x[index - 1], t[index], x[index], threshold)
    falls = int(np.count_nonzero((changes > index) & ~high[changes]))
    return float(rise), falls

