import numpy as np
import pytest

from micora import MeasurementError
from micora import ladder as L
from micora import trim


class Part:
    """A die whose untrimmed centre is scaled by offset. Like the control logic, it loads
    the trim pins into its register only when en rises, and it keeps a log of the tester's steps."""

    def __init__(self, offset, swapped=False):
        self.offset = offset
        self.swapped = swapped
        self.pins = 0
        self.register = trim.NOMINAL_CODE
        self.log = []

    def set_code(self, code):
        self.pins = code
        self.log.append(("set", code))

    def pulse_enable(self):
        self.register = self.pins
        self.log.append(("pulse", self.register))

    def wait_lock(self):
        self.log.append(("lock", self.register))

    def read_tones(self):
        self.log.append(("read", self.register))
        design = L.units_design()
        scale = self.offset * trim.code_ratio(self.register)
        h = L.response(np.array([trim.TONE_LOW_HZ, trim.TONE_HIGH_HZ]), g=design.g, fc=design.fc * scale,
                       f0_nodes=tuple(f * scale for f in design.f0_nodes), gin=design.gin)
        low, high = abs(h[0]), abs(h[1])
        return (high, low) if self.swapped else (low, high)


class PinsOnly(Part):
    """The same die read as if the trim pins reached the master directly."""

    def read_tones(self):
        self.register = self.pins
        return super().read_tones()


def nearest(offset):
    return min(range(16), key=lambda k: abs(offset * trim.code_ratio(k) - 1))


def test_tones_symmetric_about_centre():
    assert trim.TONE_LOW_HZ + trim.TONE_HIGH_HZ == pytest.approx(2 * L.F0_HZ)
    assert trim.code_ratio(trim.NOMINAL_CODE) == pytest.approx(1.0)


@pytest.mark.parametrize("offset, expect", [(0.97, 11), (1.04, 4), (1.0, 8), (0.93, 15), (1.085, 0)])
def test_known_offset_gives_nearest_code(offset, expect):
    code, history = trim.trim_part(Part(offset))
    assert code == expect == nearest(offset)
    assert history[0][0] == 8


def test_balance_just_under_a_code_boundary():
    # 1.004 puts code 8 0.4% high and code 7 0.6% low: the search rounds down to 7,
    # and the comparison with the next code up keeps 8
    code, history = trim.trim_part(Part(1.004))
    assert [h[0] for h in history] == [8, 4, 6, 7]
    assert code == 8


def test_search_order_follows_the_bits():
    code, history = trim.trim_part(Part(0.97))
    assert [h[0] for h in history][:4] == [8, 12, 10, 11]
    assert history[1][2] > history[1][1]            # code 12 puts the centre too high
    assert code == 11


def test_swapped_tones_move_the_code_the_other_way():
    for offset in (0.97, 1.04):
        right, _ = trim.trim_part(Part(offset))
        wrong, _ = trim.trim_part(Part(offset, swapped=True))
        assert (wrong - 8) * (right - 8) < 0


def test_every_code_change_is_loaded_by_an_en_pulse():
    part = Part(0.97)
    code, history = trim.trim_part(part)
    steps = part.log
    for index, (step, value) in enumerate(steps):
        if step == "set":
            assert steps[index + 1] == ("pulse", value)
        if step == "read":
            assert steps[index - 2] == ("pulse", value) and steps[index - 1] == ("lock", value)
    assert part.register == code
    # a part read straight from its pins gives the same search
    assert trim.trim_part(PinsOnly(0.97)) == (code, history)


def test_a_procedure_without_pulses_would_read_the_old_code():
    part = Part(0.97)
    readings = set()
    for code in (8, 12, 10, 11):
        part.set_code(code)
        part.wait_lock()
        readings.add(part.read_tones())
    assert len(readings) == 1


@pytest.mark.parametrize("bad", [None, (1.0,), (1.0, 2.0, 3.0), (1.0, float("nan")),
                                 (0.0, 1.0), (-1.0, 1.0), (1.0, None), "ab", 1.0])
def test_missing_or_garbled_reading_fails(bad):
    class Flaky(Part):
        reads = 0

        def read_tones(self):
            self.reads += 1
            good = super().read_tones()
            return bad if self.reads == 2 else good

    with pytest.raises(MeasurementError):
        trim.trim_part(Flaky(0.97))


def test_device_without_a_step_fails():
    class NoLock(Part):
        wait_lock = None

    with pytest.raises(MeasurementError):
        trim.trim_part(NoLock(1.0))
    with pytest.raises(MeasurementError):
        trim.trim_part(Part(1.0), bits=0)
    with pytest.raises(MeasurementError):
        trim.code_ratio(16)
