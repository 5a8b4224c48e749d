"""Production trim: successive approximation of the master's 4-bit capacitor code."""

import math
import numbers

import numpy as np

from micora.errors import MeasurementError

TONE_LOW_HZ = 0.5e6
TONE_HIGH_HZ = 3.5e6
CODE_BITS = 4
NOMINAL_CODE = 8
CODE_RATIO_BASE = 0.92
CODE_RATIO_STEP = 0.01


def code_ratio(code):
    """Master capacitance, relative to nominal, at trim code (0.92 + 0.01 code)."""
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, numbers.Integral):
        raise MeasurementError(f"trim code must be an integer, got {code!r}")
    if not 0 <= code < 2 ** CODE_BITS:
        raise MeasurementError(f"trim code {code} outside 0..{2 ** CODE_BITS - 1}")
    return CODE_RATIO_BASE + CODE_RATIO_STEP * int(code)


def _reading(value, code):
    if value is None or isinstance(value, (str, bytes)):
        raise MeasurementError(f"code {code}: no reading ({value!r})")
    try:
        items = list(value)
    except TypeError as exc:
        raise MeasurementError(f"code {code}: reading is not a pair: {value!r}") from exc
    if len(items) != 2:
        raise MeasurementError(f"code {code}: reading is not a pair: {value!r}")
    amps = []
    for item in items:
        if isinstance(item, np.ndarray) and item.ndim == 0:
            item = item[()]
        if isinstance(item, (bool, np.bool_)) or not isinstance(item, numbers.Real):
            raise MeasurementError(f"code {code}: amplitude is not a number: {item!r}")
        item = float(item)
        if not math.isfinite(item) or item <= 0:
            raise MeasurementError(f"code {code}: amplitude must be positive, got {item!r}")
        amps.append(item)
    return amps[0], amps[1]


def imbalance(reading):
    """How far the tones are from balance: |ln(amp_high / amp_low)|."""
    amp_low, amp_high = reading
    return abs(math.log(amp_high / amp_low))


def trim_part(device, bits=CODE_BITS):
    """Production trim of one part, as the tester runs it.

    The control logic loads the trim pins only when en rises, so every code
    change is followed by an en pulse and a wait for lock before the tones are
    read. The device gives set_code(code), pulse_enable(), wait_lock() and
    read_tones(), the last returning (amp_low, amp_high), the output amplitudes
    for positive-frequency quadrature tones at TONE_LOW_HZ and TONE_HIGH_HZ.

    The code is searched by successive approximation, most significant bit
    first: a tone pair with amp_high above amp_low means the centre is high,
    so the bit is cleared. Successive approximation on a comparator rounds
    down, so the chosen code is then compared with the next one up and the
    one closer to balance is kept. Returns (code, history), history being a
    list of (code, amp_low, amp_high) in the order read.
    """
    for step in ("set_code", "pulse_enable", "wait_lock", "read_tones"):
        if not callable(getattr(device, step, None)):
            raise MeasurementError(f"the device has no {step}()")
    if (isinstance(bits, bool) or not isinstance(bits, numbers.Integral)
            or not 1 <= bits <= CODE_BITS):
        raise MeasurementError(f"bits must be an integer from 1 to {CODE_BITS}, got {bits!r}")

    history = []
    readings = {}

    def read(code):
        if code not in readings:
            device.set_code(code)
            device.pulse_enable()
            device.wait_lock()
            readings[code] = _reading(device.read_tones(), code)
            history.append((code, *readings[code]))
        return readings[code]

    code = 0
    for bit in reversed(range(int(bits))):
        trial = code | (1 << bit)
        amp_low, amp_high = read(trial)
        if not amp_high > amp_low:
            code = trial

    # the next code up, when the search rounded down
    if code + 1 < 2 ** int(bits) and imbalance(read(code + 1)) < imbalance(read(code)):
        code += 1

    # leave the part at its code
    device.set_code(code)
    device.pulse_enable()
    return code, history
