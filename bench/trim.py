"""Production trim at 27 C and 1.8 V, then lock and the response at the corner's own condition with the code held."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure, trim
from micora.benches import F_REF, Corner, Master, closed_loop, cpu_seconds, filter_response
from micora.errors import MeasurementError

MOVE_LIMIT = 1e-3


class Part:
    """The transistor macro as the trim tester sees it. The trim register loads at en's rising edge;
    lock is the V_TUNE at which the master runs at 2 MHz, from its staircase; the tones are read from
    the I output with the filter on that V_TUNE."""

    def __init__(self, corner):
        self.corner = corner
        self.master = Master(corner, "trim")
        self.pins = None
        self.register = None
        self.vtune = None

    def set_code(self, code):
        self.pins = code

    def pulse_enable(self):
        self.register = self.pins
        self.vtune = None

    def wait_lock(self):
        self.vtune, = self.master.vtune(self.register)

    def read_tones(self):
        if self.vtune is None:
            raise MeasurementError("tones read before lock")
        (f, gain), = filter_response(self.corner, self.vtune, (trim.TONE_LOW_HZ, trim.TONE_HIGH_HZ, 3),
                                     name=f"tones{self.register}")
        return float(np.abs(gain[0])), float(np.abs(gain[-1]))


def response(corner, vtune, name):
    (f, gain_pos), (_, gain_neg) = filter_response(corner, vtune, (0.2e6, 4.2e6, 161), (F_REF, F_REF, 1), name)
    centre, ripple, _, _ = measure.centre_and_ripple(f, 20 * np.log10(np.abs(gain_pos)))
    at_f0 = np.argmin(np.abs(f - F_REF))
    rejection = 20 * np.log10(np.abs(gain_pos[at_f0]) / np.abs(gain_neg[0]))
    return centre, ripple, rejection


def main():
    corner = Corner.from_environment()

    # trim at 27 C and 1.8 V
    part = Part(corner.trim_condition())
    code, history = trim.trim_part(part)

    # the corner's own temperature and supply, code held
    master = Master(corner, "own")
    vtune_nominal, = master.vtune(8, guesses={8: part.master.found[8]})
    offset = part.master.found[code] - part.master.found[8]
    vtune_trimmed, = master.vtune(code, guesses={code: vtune_nominal + offset})
    locked, frequency, drift = closed_loop(corner, code, vtune_trimmed)
    moved = locked - vtune_trimmed
    print(f"loop_moved_mv = {moved * 1e3:.3f}")
    if abs(moved) > MOVE_LIMIT:
        raise MeasurementError(f"the closed loop moved V_TUNE by {moved * 1e3:.2f} mV from the staircase's estimate")

    untrimmed, _, _ = response(corner, vtune_nominal, "untrimmed")
    centre, ripple, rejection = response(corner, locked, "trimmed")

    print(f"image_rejection_db = {rejection:.3f}")
    print(f"centre_error_pct = {abs(centre / F_REF - 1) * 100:.3f}")
    print(f"centre_error_untrimmed_pct = {(untrimmed / F_REF - 1) * 100:.3f}")
    print(f"ripple_db = {ripple:.3f}")
    print(f"trim_code = {code}")
    print("trim search codes: " + ", ".join(str(step[0]) for step in history))
    print(f"vtune_v = {locked:.4f}")
    print(f"master_mhz = {frequency / 1e6:.5f}")
    print(f"lock_drift_mv = {drift * 1e3:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
