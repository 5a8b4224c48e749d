import numpy as np
import pytest

from micora import MeasurementError
from micora import ladder as L
from micora import trim


def die(offset):
    """measure(code) for a die whose untrimmed centre is scaled by offset."""
    design = L.units_design()

    def measure(code):
        scale = offset * trim.code_ratio(code)
        h = L.response(np.array([trim.TONE_LOW_HZ, trim.TONE_HIGH_HZ]), g=design.g,
                       fc=design.fc * scale,
                       f0_nodes=tuple(f * scale for f in design.f0_nodes), gin=design.gin)
        return abs(h[0]), abs(h[1])

    return measure


def test_tones_symmetric_about_centre():
    assert trim.TONE_LOW_HZ + trim.TONE_HIGH_HZ == pytest.approx(2 * L.F0_HZ)
    assert trim.code_ratio(trim.NOMINAL_CODE) == pytest.approx(1.0)


@pytest.mark.parametrize("offset, expect", [(0.97, 11), (1.04, 4)])
def test_search_finds_known_code(offset, expect):
    code, history = trim.search_code(die(offset))
    assert code == expect
    assert [h[0] for h in history][0] == 8
    assert len(history) == 4
    best = min(range(16), key=lambda k: abs(offset * trim.code_ratio(k) - 1))
    assert code == best


def test_search_keeps_the_highest_code_not_above_centre():
    # 1.004 * ratio(8) puts the centre 0.4% high, so the search settles on 7
    # (0.6% low) although 8 is nearer: the residual error is up to one step.
    code, _ = trim.search_code(die(1.004))
    assert code == 7


def test_search_history_follows_bits():
    code, history = trim.search_code(die(0.97))
    assert [h[0] for h in history] == [8, 12, 10, 11]
    assert all(h[1] > 0 and h[2] > 0 for h in history)
    assert history[1][2] > history[1][1]            # code 12 puts the centre too high


def test_swapped_tones_move_code_the_other_way():
    for offset, right in ((0.97, 11), (1.04, 4)):
        measure = die(offset)
        code, _ = trim.search_code(lambda k: measure(k)[::-1])
        assert (code - 8) * (right - 8) < 0


@pytest.mark.parametrize("bad", [None, (1.0,), (1.0, 2.0, 3.0), (1.0, float("nan")),
                                 (0.0, 1.0), (-1.0, 1.0), (1.0, None), "ab", 1.0])
def test_bad_reading_raises(bad):
    measure = die(0.97)
    calls = []

    def flaky(code):
        calls.append(code)
        return bad if len(calls) == 2 else measure(code)

    with pytest.raises(MeasurementError):
        trim.search_code(flaky)


def test_search_rejects_bad_arguments():
    with pytest.raises(MeasurementError):
        trim.search_code(None)
    with pytest.raises(MeasurementError):
        trim.search_code(die(1.0), bits=0)
    with pytest.raises(MeasurementError):
        trim.code_ratio(16)
