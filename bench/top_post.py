"""Figures of the whole-circuit bench from its transient record."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure
from micora.spice import read_wrdata

REF_PERIOD = 500e-9
T_QUIET, T_POS, T_NEG, T_END = 60e-6, 66e-6, 76e-6, 86e-6
SETTLE = 4e-6


def main():
    data = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "top.txt"))
    t = data["time"]

    quiet = measure.phasor(t, data["out_i"], 2e6, T_QUIET, T_POS)
    pos = measure.phasor(t, data["out_i"], 2e6, T_POS + SETTLE, T_NEG)
    neg = measure.phasor(t, data["out_i"], 2e6, T_NEG + SETTLE, T_END)

    # V_TUNE is sampled a quarter period after each reference rising edge, well away from the pump pulses
    before_tones = t <= T_POS
    lock = measure.lock_time(t[before_tones], data["vtune_f"][before_tones], REF_PERIOD, REF_PERIOD / 4)
    # The kick holds the VCO far from rest while en is low, so start-up is read as the time
    # from power-up until the amplitude stays within 10% of its final value.
    start = measure.amplitude_settling_time(t[before_tones], data["vco"][before_tones], band=0.1,
                                            period_hint=REF_PERIOD)

    in_quiet = (t >= T_QUIET) & (t <= T_POS)
    idd = np.trapezoid(data["idd"][in_quiet], t[in_quiet]) / (t[in_quiet][-1] - t[in_quiet][0])

    print(f"image_rejection_db = {measure.image_rejection_db(pos, neg, quiet):.3f}")
    print(f"ref_spur_dbc = {measure.spur_dbc(quiet, pos):.3f}")
    print(f"lock_us = {lock * 1e6:.3f}")
    print(f"vco_start_us = {start * 1e6:.3f}")
    print(f"idd_ma = {idd * 1e3:.4f}")
    print(f"pos_gain_db = {20 * np.log10(abs(pos - quiet) / 0.05):.3f}")
    print(f"vtune_final_v = {data['vtune_f'][before_tones][-1]:.4f}")


if __name__ == "__main__":
    main()
