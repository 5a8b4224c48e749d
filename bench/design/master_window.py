"""The master's settled amplitude and its settling time at trim codes 0, 8 and 15, with the extracted
core, run outside CI by bench/design/master_window.toml (each corner, and the mismatch samples at tt).

Each code's V_TUNE is the staircase's estimate of its 2 MHz point. The master then starts alone on
that held V_TUNE: en rises at 0.2 us, and the cycle peaks of the differential I node give the
settled amplitude (mean over the last 3 us) and the time from en until every later peak stays
within 10% of it. The window is 30 to 45 mV, settled within 10 us (the master's rules in the
architecture's second cut).
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure
from micora.benches import EN_RISE, REF_PERIOD, Corner, Master, cpu_seconds, master_deck, trim_sources
from micora.spice import read_wrdata, run_ngspice

CODES = (0, 8, 15)
T_STOP = 14e-6
READ = 3e-6
STEP = "5n"


def start_deck(corner, code, vtune):
    return master_deck(corner, f"Micora master start-up at trim code {code}, V_TUNE held at {vtune:.4f} V",
                       trim_sources(code), f"vhold vtune 0 {vtune:.6f}", STEP, T_STOP, f"start{code}")


def main():
    corner = Corner.from_environment()
    vtunes = Master(corner, "window").vtune(*CODES)
    for code, vtune in zip(CODES, vtunes):
        run_ngspice(start_deck(corner, code, vtune), corner.folder, f"start{code}")
        data = read_wrdata(os.path.join(corner.folder, f"start{code}.txt"))
        t, vco = data["time"], data["vco"]
        peaks, _ = measure.cycle_peaks(t, vco, T_STOP - READ, REF_PERIOD)
        settle = measure.amplitude_settling_time(t, vco, band=0.1, t0=EN_RISE, period_hint=REF_PERIOD)
        print(f"vtune_code{code}_v = {vtune:.4f}")
        print(f"amplitude_code{code}_mv = {np.mean(peaks) * 1e3:.2f}")
        print(f"settle_code{code}_us = {settle * 1e6:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
