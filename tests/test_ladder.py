import math

import numpy as np
import pytest

from micora import MeasurementError
from micora import ladder as L


def test_exact_table_values():
    assert L.ripple_db() == pytest.approx(1.0, abs=0.01)
    assert L.image_rejection_db() == pytest.approx(36.9, abs=0.1)


def test_exact_table_image_matches_chebyshev_formula():
    # H(-2 MHz) is the low-pass prototype at -4 MHz, 3.33 times the ripple edge
    eps2 = 10 ** 0.1 - 1
    x = 4.0 / 1.2
    t3 = 4 * x ** 3 - 3 * x
    assert L.image_rejection_db() == pytest.approx(10 * math.log10(1 + eps2 * t3 ** 2), abs=0.01)


def test_response_centre_and_frequency_sign():
    h = L.response(np.array([2e6, -2e6, 0.8e6, 3.2e6]))
    assert abs(h[0]) == pytest.approx(1.0, abs=1e-9)      # 0 dB at the centre
    assert abs(h[1]) < 0.02                                # image rejected
    assert abs(h[2]) == pytest.approx(abs(h[3]), rel=1e-9)  # symmetric about 2 MHz


def test_whole_unit_design():
    d = L.units_design()
    assert d.g == pytest.approx((2.0, 1.0, 2.0), abs=1e-12)
    assert d.f0_nodes == pytest.approx((2e6, 2e6, 2e6), rel=1e-12)
    assert d.gin == 2.0
    ripple = L.ripple_db(**d.as_kwargs())
    # 2/(4s^3 + 4s^2 + 5s + 2): |H|^2 dips to 4/5 at w/wc = 0.5 and is 1 at 0 and 0.866
    assert ripple == pytest.approx(10 * math.log10(5 / 4), abs=1e-3)
    assert ripple == pytest.approx(1.1, abs=0.15)
    assert L.image_rejection_db(**d.as_kwargs()) == pytest.approx(36.8, abs=0.1)


def test_unit_equal_to_g_fails_ripple():
    needed = L.shift_units_needed(ladder_units=1)
    assert needed == pytest.approx((3.37, 1.66, 3.37), abs=0.01)
    rounded = tuple(round(n) for n in needed)
    assert rounded == (3, 2, 3)
    nodes = L.node_frequencies(rounded, ladder_units=1)
    assert nodes == pytest.approx((1.78e6, 2.41e6, 1.78e6), abs=0.01e6)
    ripple = L.ripple_db(f0_nodes=nodes)
    assert ripple == pytest.approx(3.7, abs=0.15)
    assert ripple > 1.5


def test_whole_units_resonate_at_w0_for_any_count():
    d = L.units_design(shift_units=(7, 3, 7), cap_units=(7, 3, 7))
    assert d.f0_nodes == pytest.approx((2e6, 2e6, 2e6), rel=1e-12)
    assert d.g == pytest.approx((7 * 0.2, 3 * 0.2, 7 * 0.2), rel=1e-12)


def test_ladder_raises():
    with pytest.raises(MeasurementError):
        L.response(np.array([1e6, np.nan]))
    with pytest.raises(MeasurementError):
        L.response(np.array([]))
    with pytest.raises(MeasurementError):
        L.response(2e6, g=(2.0, 1.0))
    with pytest.raises(MeasurementError):
        L.response(2e6, f0_nodes=(2e6, None, 2e6))
    with pytest.raises(MeasurementError):
        L.units_design(cap_units=(10, 0, 10))
