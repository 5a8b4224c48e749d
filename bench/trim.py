"""The production trim procedure on transistors, then the response at the chosen code."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure, trim
from micora.errors import MeasurementError
from micora.benches import Corner, cpu_seconds, filter_response, lock_master

F0 = 2e6


def response_figures(corner, code, vtune, name):
    f, gain_pos, gain_neg = filter_response(corner, code, vtune, 0.2e6, 4.2e6, 161, name)
    gain_db = 20 * np.log10(np.abs(gain_pos))
    centre, ripple, _, _ = measure.centre_and_ripple(f, gain_db)
    at_f0 = np.argmin(np.abs(f - F0))
    rejection = 20 * np.log10(np.abs(gain_pos[at_f0]) / np.abs(gain_neg[at_f0]))
    return centre, ripple, rejection


def main():
    corner = Corner()
    locked = {}

    def lock(code):
        # Every code locks from power-up. Starting a code from the previous V_TUNE was tried and
        # cycle-slipped at tt, because the VCO's phase and amplitude start arbitrary.
        if code not in locked:
            locked[code] = lock_master(corner, code, name=f"lock{code}")
        return locked[code][0]

    def tones(code):
        # ngspice's linear sweep of two points gives one, so three are run and the ends read
        f, gain_pos, _ = filter_response(corner, code, lock(code), trim.TONE_LOW_HZ, trim.TONE_HIGH_HZ, 3,
                                         f"tones{code}")
        if f.size != 3 or abs(f[0] - trim.TONE_LOW_HZ) > 1 or abs(f[-1] - trim.TONE_HIGH_HZ) > 1:
            raise MeasurementError(f"tone sweep gave {f}")
        return float(np.abs(gain_pos[0])), float(np.abs(gain_pos[-1]))

    untrimmed_centre, _, _ = response_figures(corner, 8, lock(8), "untrimmed")
    code, history = trim.search_code(tones)
    centre, ripple, rejection = response_figures(corner, code, lock(code), "trimmed")

    print(f"image_rejection_db = {rejection:.3f}")
    print(f"centre_error_pct = {abs(centre / F0 - 1) * 100:.3f}")
    print(f"centre_error_untrimmed_pct = {(untrimmed_centre / F0 - 1) * 100:.3f}")
    print(f"ripple_db = {ripple:.3f}")
    print(f"trim_code = {code}")
    print(f"vtune_v = {locked[code][0]:.4f}")
    print(f"lock_drift_max_mv = {max(abs(drift) for _, drift, _ in locked.values()) * 1e3:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
