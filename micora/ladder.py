"""Ideal complex Gm-C ladder: third-order 1 dB Chebyshev low-pass shifted to 2 MHz."""

import math
from dataclasses import dataclass

import numpy as np

from micora.errors import MeasurementError

PROTOTYPE_G = (2.0236, 0.9941, 2.0236)
FC_HZ = 1.2e6
F0_HZ = 2.0e6
GIN_RATIO = 2.0
RIPPLE_BAND_HZ = (1.0e6, 3.0e6)


def _triple(values, what, allow_zero=False):
    try:
        out = tuple(float(v) for v in values)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{what} must be three numbers, got {values!r}") from exc
    if len(out) != 3 or not all(math.isfinite(v) and (v > 0 or allow_zero and v == 0)
                                for v in out):
        raise MeasurementError(f"{what} must be three positive numbers, got {values!r}")
    return out


def _scalar(value, what, allow_zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{what} is not a number: {value!r}") from exc
    if not math.isfinite(value) or not (value > 0 or allow_zero and value == 0):
        raise MeasurementError(f"{what} must be positive and finite, got {value!r}")
    return value


def response(f_hz, g=PROTOTYPE_G, fc=FC_HZ, f0=F0_HZ, f0_nodes=None, gin=GIN_RATIO):
    """Complex gain V3/Vin at each frequency (negative frequencies allowed).

    Node equations with transconductance G and C_k = g_k G / w_c, each s C_k
    replaced by (s - j w0k) C_k:
        C1 (s - j w01) V1 = gin G Vin - G V1 - G V2
        C2 (s - j w02) V2 = G V1 - G V3
        C3 (s - j w03) V3 = G V2 - G V3
    A positive frequency is a quadrature input whose Q lags I by 90 degrees.
    f0_nodes, when given, sets each node's resonance and replaces f0; f0 = 0
    gives the low-pass prototype.
    """
    f = np.asarray(f_hz, dtype=float)
    scalar = f.ndim == 0
    f = np.atleast_1d(f)
    if f.ndim != 1 or f.size == 0 or not np.all(np.isfinite(f)):
        raise MeasurementError("frequencies must be a non-empty finite 1-D array")
    g = _triple(g, "g")
    wc = 2 * math.pi * _scalar(fc, "fc")
    gin = _scalar(gin, "gin")
    if f0_nodes is not None:
        nodes = _triple(f0_nodes, "f0_nodes", allow_zero=True)
    else:
        nodes = (_scalar(f0, "f0", allow_zero=True),) * 3
    caps = [gk / wc for gk in g]
    w = 2 * math.pi * f
    shift = [1j * (w - 2 * math.pi * f0k) * ck for f0k, ck in zip(nodes, caps)]
    m = np.zeros((f.size, 3, 3), dtype=complex)
    m[:, 0, 0] = shift[0] + 1
    m[:, 0, 1] = 1
    m[:, 1, 0] = -1
    m[:, 1, 1] = shift[1]
    m[:, 1, 2] = 1
    m[:, 2, 1] = -1
    m[:, 2, 2] = shift[2] + 1
    rhs = np.zeros((f.size, 3, 1), dtype=complex)
    rhs[:, 0, 0] = gin
    h = np.linalg.solve(m, rhs)[:, 2, 0]
    return h[0] if scalar else h


@dataclass(frozen=True)
class Design:
    """Prototype values, node resonances and input ratio of one realisation."""

    g: tuple
    f0_nodes: tuple
    gin: float
    fc: float = FC_HZ
    f0: float = F0_HZ

    def as_kwargs(self):
        return {"g": self.g, "fc": self.fc, "f0_nodes": self.f0_nodes, "gin": self.gin}


def units_design(ladder_units=3, input_units=6, shift_units=(10, 5, 10),
                 cap_units=(10, 5, 10), fc=FC_HZ, f0=F0_HZ):
    """Values realised with whole units: g_u = G / ladder_units, C_u = g_u / w0.

    Node k has cap_units[k] unit capacitors and a cross-coupling cell of
    shift_units[k] units, so C_k = cap_units[k] g_u / w0,
    g_k = C_k w_c / G and w0k = shift_units[k] g_u / C_k.
    """
    shift = _triple(shift_units, "shift_units")
    caps = _triple(cap_units, "cap_units")
    ladder_units = _scalar(ladder_units, "ladder_units")
    input_units = _scalar(input_units, "input_units")
    fc = _scalar(fc, "fc")
    f0 = _scalar(f0, "f0")
    g = tuple(n * (fc / f0) / ladder_units for n in caps)
    f0_nodes = tuple(f0 * s / n for s, n in zip(shift, caps))
    return Design(g=g, f0_nodes=f0_nodes, gin=input_units / ladder_units, fc=fc, f0=f0)


def shift_units_needed(g=PROTOTYPE_G, fc=FC_HZ, f0=F0_HZ, ladder_units=1):
    """Cross-coupling units w0 C_k / g_u each node needs, with g_u = G / ladder_units."""
    g = _triple(g, "g")
    ratio = _scalar(f0, "f0") / _scalar(fc, "fc")
    units = _scalar(ladder_units, "ladder_units")
    return tuple(gk * ratio * units for gk in g)


def node_frequencies(shift_units, g=PROTOTYPE_G, fc=FC_HZ, ladder_units=1):
    """Node resonances in Hz with shift_units[k] cross-coupling units on C_k = g_k G / w_c."""
    g = _triple(g, "g")
    shift = _triple(shift_units, "shift_units")
    fc = _scalar(fc, "fc")
    units = _scalar(ladder_units, "ladder_units")
    return tuple(s * fc / (gk * units) for s, gk in zip(shift, g))


def ripple_db(g=PROTOTYPE_G, fc=FC_HZ, f0=F0_HZ, f0_nodes=None, gin=GIN_RATIO,
              band=RIPPLE_BAND_HZ, points=4001):
    """Max - min of |H| in dB over band (1.0 to 3.0 MHz by default)."""
    lo, hi = (float(b) for b in band)
    if not lo < hi:
        raise MeasurementError(f"bad band {band!r}")
    f = np.linspace(lo, hi, int(points))
    gain = 20 * np.log10(np.abs(response(f, g, fc, f0, f0_nodes, gin)))
    return float(gain.max() - gain.min())


def image_rejection_db(g=PROTOTYPE_G, fc=FC_HZ, f0=F0_HZ, f0_nodes=None, gin=GIN_RATIO):
    """20 log10 |H(+f0)| / |H(-f0)|, f0 being the nominal centre."""
    h = response(np.array([f0, -f0]), g, fc, f0, f0_nodes, gin)
    return float(20 * np.log10(abs(h[0]) / abs(h[1])))
