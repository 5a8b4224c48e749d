"""Figures of the whole-circuit bench from its transient record."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure
from micora.errors import MeasurementError
from micora.spice import analysis_cpu_seconds, read_wrdata

REF_PERIOD = 500e-9
F_REF = 2e6
LOCK_WINDOW = 5e-6
T_EN = 2e-6
T_QUIET, T_POS, T_NEG, T_END = 54e-6, 60e-6, 68e-6, 76e-6
SETTLE = 4e-6
AMPLITUDE_WINDOW = (30e-3, 45e-3)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    data = read_wrdata(os.path.join(folder, "top.txt"))
    t = data["time"]
    failures = []

    # Every PFD transition must follow its clock edge or the reset.
    illegal = measure.pfd_illegal_transitions(t, data["ref"], data["fb"], data["up"], data["dn"],
                                              data["ref"].max() / 2)
    print(f"pfd_illegal_transitions = {illegal}")
    if illegal:
        failures.append(f"the PFD made {illegal} illegal up or dn transitions")

    quiet = measure.phasor(t, data["out_i"], 2e6, T_QUIET, T_POS)
    pos = measure.phasor(t, data["out_i"], 2e6, T_POS + SETTLE, T_NEG)
    neg = measure.phasor(t, data["out_i"], 2e6, T_NEG + SETTLE, T_END)
    print(f"image_rejection_db = {measure.image_rejection_db(pos, neg, quiet):.3f}")
    print(f"ref_spur_dbc = {measure.spur_dbc(quiet, pos):.3f}")
    print(f"pos_gain_db = {20 * np.log10(abs(pos - quiet) / 0.05):.3f}")

    # lock: the master must end the no-tone window locked
    lock_window = t <= T_POS
    t_lock, vtune, vco = t[lock_window], data["vtune_f"][lock_window], data["vco"][lock_window]
    print(f"vtune_final_v = {vtune[-1]:.4f}")
    # the master's frequency over the lock check's window, printed whether or not it locked
    f_end = measure.frequency(t_lock, vco, T_POS - LOCK_WINDOW, T_POS)
    print(f"lock_f_mhz = {f_end / 1e6:.5f}")
    print(f"master_error_pct = {(f_end / F_REF - 1) * 100:.4f}")
    try:
        _, drift = measure.lock_check(t_lock, vtune, vco, f_target=F_REF, window=LOCK_WINDOW)
        print(f"lock_drift_mv = {drift * 1e3:.4f}")
        # V_TUNE is sampled a quarter period after each reference rising edge, away from the pump pulses
        print(f"lock_us = {measure.lock_time(t_lock, vtune, REF_PERIOD, REF_PERIOD / 4) * 1e6:.3f}")
    except MeasurementError as error:
        print(f"lock_us is not given: {error}", file=sys.stderr)
        failures.append(f"the master did not end locked: {error}")

    # master amplitude: the cycle peaks of the quiet window
    quiet_window = (t >= T_QUIET) & (t <= T_POS)
    peaks = measure.cycle_peaks(t[quiet_window], data["vco"][quiet_window], T_QUIET, REF_PERIOD)[0]
    amplitude = peaks.mean()
    print(f"vco_amplitude_mv = {amplitude * 1e3:.2f}")
    print(f"vco_amplitude_spread_mv = {(peaks.max() - peaks.min()) * 1e3:.2f}")
    # The kick holds the VCO far from rest while en is low, so start-up is read as the time
    # from power-up until the amplitude stays within 10% of its final value.
    if AMPLITUDE_WINDOW[0] <= amplitude <= AMPLITUDE_WINDOW[1]:
        try:
            start = measure.amplitude_settling_time(t_lock, vco, band=0.1, period_hint=REF_PERIOD)
            print(f"vco_start_us = {start * 1e6:.3f}")
        except MeasurementError as error:
            print(f"vco_start_us is not given: {error}", file=sys.stderr)
    else:
        print(f"vco_start_us is not given: the master settles at {amplitude * 1e3:.1f} mV, outside "
              f"{AMPLITUDE_WINDOW[0] * 1e3:.0f} to {AMPLITUDE_WINDOW[1] * 1e3:.0f} mV", file=sys.stderr)

    # lock pin from micora_ctrl: its first rise after en, and no fall after it
    try:
        rise, falls = measure.pin_rise(t, data["lock"], data["ref"].max() / 2, T_EN)
        print(f"lock_pin_us = {rise * 1e6:.3f}")
        print(f"lock_pin_falls = {falls}")
        if falls:
            failures.append(f"the lock pin fell {falls} times after it rose")
    except MeasurementError as error:
        failures.append(f"the lock pin: {error}")

    idd = np.trapezoid(data["idd"][quiet_window], t[quiet_window]) / (T_POS - T_QUIET)
    print(f"idd_ma = {idd * 1e3:.4f}")

    print(f"cpu_s = {analysis_cpu_seconds(folder):.1f}")

    if failures:
        for failure in failures:
            print(f"top failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
