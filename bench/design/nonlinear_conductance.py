"""Nonlinear conductance block bench: 2 MHz admittance against amplitude, balance amplitude, common mode."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "bench", "design"))
from common import CORNERS, folder, head, read_wrdata, run_ngspice
from micora import measure

F = 2e6
AMPLITUDES = (0.002, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1)


def admittance(path, corner):
    """Single-side current over differential voltage for a sine of each peak amplitude on p and n."""
    drives = "\n".join(
        f"vp{k} p{k} vcm sin(0 {a / 2} {F})\nvn{k} n{k} vcm sin(0 {-a / 2} {F})\n"
        f"x{k} p{k} n{k} vcm vbn vbs vbnc vbp vbpc vdd vss nonlinear_conductance"
        for k, a in enumerate(AMPLITUDES))
    lets = "\n".join(f"let i{k} = (i(vn{k}) - i(vp{k})) / 2" for k in range(len(AMPLITUDES)))
    vectors = " ".join(f"i{k}" for k in range(len(AMPLITUDES)))
    deck = head(f"Nonlinear conductance admittance, {corner}", corner, ("nonlinear_conductance",)) + f"""
{drives}
.control
set num_threads=1
tran 1n 4u 0 2n
{lets}
set wr_singlescale
set wr_vecnames
wrdata admittance_{corner}.txt {vectors}
.endc
.end
"""
    run_ngspice(deck, path, f"admittance_{corner}")
    data = read_wrdata(os.path.join(path, f"admittance_{corner}.txt"))
    result = []
    for k, a in enumerate(AMPLITUDES):
        # the drive is a sine, whose phasor is -j a
        y = measure.phasor(data["time"], data[f"i{k}"], F, 2e-6, 4e-6) / (-1j * a)
        result.append((y.real, y.imag / (2 * np.pi * F)))
    return np.array(result)


def common_mode(path, corner):
    """Node held only by a 21 kohm stand-in for the transconductors' CMFB (47 uS per side)."""
    deck = head(f"Nonlinear conductance common mode, {corner}", corner, ("nonlinear_conductance",)) + """
rp p vcm 21k
rn n vcm 21k
x1 p n vcm vbn vbs vbnc vbp vbpc vdd vss nonlinear_conductance
.control
set num_threads=1
op
let shift = (v(p) + v(n)) / 2 - v(vcm)
let ctl = v(x1.ctl)
let idd = -i(vdd)
print shift ctl idd
.endc
.end
"""
    log = run_ngspice(deck, path, f"cm_{corner}")
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in log.splitlines()
            if line.strip().startswith(("shift", "ctl", "idd"))}


def main():
    path = folder("nonlinear_conductance")
    for corner in CORNERS:
        y = admittance(path, corner)
        g = y[:, 0]
        for a, (conductance, _) in zip(AMPLITUDES, y):
            print(f"g_us_{corner}_{a * 1e3:.0f}mv = {conductance * 1e6:.3f}")
        print(f"c_ff_{corner} = {y[0, 1] * 1e15:.1f}")
        up = np.nonzero((g[:-1] < 0) & (g[1:] >= 0))[0]
        if up.size:
            i = up[0]
            zero = AMPLITUDES[i] - g[i] * (AMPLITUDES[i + 1] - AMPLITUDES[i]) / (g[i + 1] - g[i])
            print(f"balance_mv_{corner} = {zero * 1e3:.1f}")
        cm = common_mode(path, corner)
        print(f"cm_shift_mv_{corner} = {cm['shift'] * 1e3:.3f}")
        print(f"ctl_v_{corner} = {cm['ctl']:.3f}")


if __name__ == "__main__":
    main()
