"""Figures of the reference-loss run: the lock pin's fall after the reference stops, the master during
the outage, and the relock of V_TUNE and of the pin after the reference returns."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure
from micora.errors import MeasurementError
from micora.spice import analysis_cpu_seconds, read_wrdata

REF_PERIOD = 500e-9
T_EN, T_STOP, T_BACK = 2e-6, 34e-6, 44e-6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    data = read_wrdata(os.path.join(folder, "loss.txt"))
    t, lock, ref = data["time"], data["lock"], data["ref"]
    threshold = ref.max() / 2
    failures = []

    rise, _ = measure.pin_rise(t, lock, threshold, T_EN)
    print(f"lock_pin_us = {rise * 1e6:.3f}")

    # the reference's last falling edge before the outage
    high = ref > threshold
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    last = t[falls[t[falls] < T_STOP][-1]]
    try:
        fall, _ = measure.pin_rise(t, ref.max() - lock, threshold, T_STOP - REF_PERIOD / 2)
        print(f"lock_pin_fall_after_reference_us = {(fall - last) * 1e6:.3f}")
        if fall > T_BACK:
            failures.append("the lock pin did not fall during the outage")
    except MeasurementError as error:
        failures.append(f"the lock pin did not fall: {error}")

    print(f"master_outage_mhz = {measure.frequency(t, data['vco'], T_BACK - 4e-6, T_BACK) / 1e6:.4f}")
    outage = (t > T_STOP) & (t < T_BACK)
    print(f"vtune_outage_min_v = {data['vtune_f'][outage].min():.4f}")

    try:
        back, _ = measure.pin_rise(t, lock, threshold, T_BACK)
        print(f"lock_pin_after_return_us = {(back - T_BACK) * 1e6:.3f}")
    except MeasurementError as error:
        failures.append(f"the lock pin did not rise again: {error}")
    after = t >= T_BACK
    f_end, drift = measure.lock_check(t[after], data["vtune_f"][after], data["vco"][after])
    print(f"relock_f_mhz = {f_end / 1e6:.5f}")
    print(f"relock_drift_mv = {drift * 1e3:.4f}")
    print(f"relock_us = {measure.lock_time(t, data['vtune_f'], REF_PERIOD, REF_PERIOD / 4, t0=T_BACK) * 1e6:.3f}")
    print(f"cpu_s = {analysis_cpu_seconds(folder):.1f}")
    if failures:
        for failure in failures:
            print(f"reference loss: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
