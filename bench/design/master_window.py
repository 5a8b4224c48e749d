"""The master's settled amplitude and its settling time at trim codes 0, 8 and 15, with the extracted
core, run outside CI by bench/design/master_window.toml (each corner, and the mismatch samples at tt).

Each code's V_TUNE is the staircase's estimate of its 2 MHz point. The master then starts alone on
that held V_TUNE: en rises at 0.2 us, and the cycle peaks of the differential I node give the
settled amplitude (mean over the last 3 us) and the time from en until every later peak stays
within 10% of it. The window is 30 to 45 mV, settled within 10 us, and the frequency may move
by at most 0.3% across the window (the master's rules in the architecture's second cut). A
second run with a 1 uS bench conductance across each node lowers the amplitude, and the frequency
against the amplitude's square gives that move, as bench/design/master_corners.py reads it.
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
# 1 uS across each node lowers the amplitude by a few mV; the frequency then moves by the
# amplitude's square, and that slope gives the move across the whole window
LOSS_US = 1.0
WINDOW = (30e-3, 45e-3)


def start_deck(corner, code, vtune, name, loss_us=0.0):
    """loss_us: a bench conductance across each of the master's nodes, which lowers the amplitude."""
    extra = ""
    if loss_us:
        extra = f"rloss_i vco_ip vco_in {1 / (loss_us * 1e-6):.6g}\nrloss_q vco_qp vco_qn {1 / (loss_us * 1e-6):.6g}"
    return master_deck(corner, f"Micora master start-up at trim code {code}, V_TUNE held at {vtune:.4f} V",
                       trim_sources(code), f"vhold vtune 0 {vtune:.6f}", STEP, T_STOP, name, extra)


def settled(corner, name):
    """Frequency, settled amplitude and the time from en until it stays within 10%, from run name."""
    data = read_wrdata(os.path.join(corner.folder, f"{name}.txt"))
    t, vco = data["time"], data["vco"]
    peaks, _ = measure.cycle_peaks(t, vco, T_STOP - READ, REF_PERIOD)
    settle = measure.amplitude_settling_time(t, vco, band=0.1, t0=EN_RISE, period_hint=REF_PERIOD)
    return measure.frequency(t, vco, T_STOP - READ, T_STOP), float(np.mean(peaks)), settle


def main():
    corner = Corner.from_environment()
    vtunes = Master(corner, "window").vtune(*CODES)
    for code, vtune in zip(CODES, vtunes):
        run_ngspice(start_deck(corner, code, vtune, f"start{code}"), corner.folder, f"start{code}")
        f, amplitude, settle = settled(corner, f"start{code}")
        run_ngspice(start_deck(corner, code, vtune, f"loss{code}", LOSS_US), corner.folder, f"loss{code}")
        f_low, amplitude_low, _ = settled(corner, f"loss{code}")
        # the frequency falls with the amplitude's square (the unit's third-order term)
        slope = (f_low / f - 1) / (amplitude_low ** 2 - amplitude ** 2)
        print(f"vtune_code{code}_v = {vtune:.4f}")
        print(f"amplitude_code{code}_mv = {amplitude * 1e3:.2f}")
        print(f"settle_code{code}_us = {settle * 1e6:.3f}")
        print(f"amplitude_with_loss_code{code}_mv = {amplitude_low * 1e3:.2f}")
        print(f"window_shift_code{code}_pct = {abs(slope) * (WINDOW[1] ** 2 - WINDOW[0] ** 2) * 100:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
