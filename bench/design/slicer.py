"""Slicer block bench: duty cycle and delay for 30 mV and 100 mV peak inputs at 2 MHz, three corners."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "bench", "design"))
from common import CORNERS, VDD, folder, head, read_wrdata, run_ngspice

F = 2e6
AMPLITUDES = (0.03, 0.1)
T_STOP = 6e-6
T_SKIP = 2e-6


def crossings(t, v, level, rising):
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] >= 0) & (s[1:] < 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def delay(inputs, outputs):
    return np.mean([outputs[outputs > x][0] - x for x in inputs if np.any(outputs > x)])


def run(path, corner, amplitude):
    name = f"{corner}_{amplitude * 1e3:.0f}mv"
    # The 40 fF load is the fb wire estimate of the top level.
    deck = head(f"Slicer, {corner}, {amplitude * 1e3:.0f} mV peak", corner, ("inverter", "slicer")) + f"""
vip inp vcm sin(0 {amplitude / 2} {F})
vin inn vcm sin(0 {-amplitude / 2} {F})
vsup vdds 0 {{vdd}}
xslicer inp inn out vbn vdds vss slicer
cload out 0 40f
.control
set num_threads=1
tran 0.2n {T_STOP} 0 0.5n
let vd = v(inp) - v(inn)
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt vd v(out) idd
.endc
.end
"""
    run_ngspice(deck, path, name)
    data = read_wrdata(os.path.join(path, f"{name}.txt"))
    late = data["time"] > T_SKIP
    t, vd, out, idd = (data[key][late] for key in ("time", "vd", "v(out)", "idd"))
    half = VDD[corner] / 2
    up, down = crossings(t, out, half, True), crossings(t, out, half, False)
    highs = [down[down > x][0] - x for x in up if np.any(down > x)]
    tag = f"{corner}_{amplitude * 1e3:.0f}mv"
    print(f"duty_pct_{tag} = {np.mean(highs) * F * 100:.2f}")
    print(f"delay_rise_ns_{tag} = {delay(crossings(t, vd, 0, True), up) * 1e9:.2f}")
    print(f"delay_fall_ns_{tag} = {delay(crossings(t, vd, 0, False), down) * 1e9:.2f}")
    print(f"out_low_v_{tag} = {out.min():.3f}")
    print(f"out_high_v_{tag} = {out.max():.3f}")
    print(f"idd_ua_{tag} = {idd.mean() * 1e6:.2f}")


def input_capacitance(path, corner):
    deck = head(f"Slicer input, {corner}", corner, ("inverter", "slicer")) + """
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac -0.5
xslicer inp inn out vbn vdd vss slicer
.control
set num_threads=1
ac lin 1 2meg 2meg
let y = -(i(vip) - i(vin)) / 2
set wr_singlescale
set wr_vecnames
wrdata cin.txt y
.endc
.end
"""
    run_ngspice(deck, path, f"cin_{corner}")
    y = read_wrdata(os.path.join(path, "cin.txt"))["y"][0]
    print(f"input_cap_ff_{corner} = {y.imag / (2 * np.pi * F) * 1e15:.2f}")


def main():
    path = folder("slicer")
    for corner in CORNERS:
        for amplitude in AMPLITUDES:
            run(path, corner, amplitude)
        input_capacitance(path, corner)


if __name__ == "__main__":
    main()
