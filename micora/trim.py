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


def search_code(measure, bits=CODE_BITS):
    """Successive approximation of the trim code, most significant bit first.

    measure(code) returns (amp_low, amp_high), the output amplitudes for
    positive-frequency quadrature tones at TONE_LOW_HZ and TONE_HIGH_HZ. Each
    step sets one bit and measures; when amp_high exceeds amp_low the centre
    is too high and the bit is cleared, otherwise it is kept. Returns
    (code, history) with history a list of (code, amp_low, amp_high).
    """
    if not callable(measure):
        raise MeasurementError("measure must be callable")
    if (isinstance(bits, bool) or not isinstance(bits, numbers.Integral)
            or not 1 <= bits <= CODE_BITS):
        raise MeasurementError(f"bits must be an integer from 1 to {CODE_BITS}, got {bits!r}")
    code = 0
    history = []
    for bit in reversed(range(int(bits))):
        trial = code | (1 << bit)
        amp_low, amp_high = _reading(measure(trial), trial)
        history.append((trial, amp_low, amp_high))
        if not amp_high > amp_low:
            code = trial
    return code, history
