"""Phase margin and bandwidth of the tuning loop from the measured K_vco, written to doc/loop.md."""

import math

import numpy as np

# K_vco at the 2 MHz point, code 8 (doc/kvco.md), and the pump current at each corner (pump bench)
CORNERS = {
    "tt": {"kvco": 5.99e6, "pump": 0.66e-6, "res": 1.0, "cap": 1.0},
    "slow_cold": {"kvco": 7.49e6, "pump": 0.44e-6, "res": 370 / 325, "cap": 2.23 / 2.0},
    "fast_hot": {"kvco": 5.31e6, "pump": 0.94e-6, "res": 277 / 325, "cap": 1.78 / 2.0},
}
R, C1, C2 = 140e3, 40e-12, 2e-12
F_REF = 2e6


def open_loop(f, kvco, pump, res, cap):
    s = 2j * math.pi * f
    r, c1, c2 = R * res, C1 * cap, C2 * cap
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return pump / (2 * math.pi) * impedance * 2 * math.pi * kvco / s


def margins(values):
    f = np.logspace(3, 7, 20001)
    loop = open_loop(f, **values)
    crossing = int(np.argmax(np.abs(loop) < 1))
    margin = 180 + math.degrees(np.angle(loop[crossing]))
    c1 = C1 * values["cap"]
    natural = math.sqrt(values["pump"] * values["kvco"] / c1) / (2 * math.pi)
    damping = R * values["res"] * c1 * 2 * math.pi * natural / 2
    return f[crossing], margin, natural, damping


def main():
    rows = ["| corner | K_vco (MHz/V) | pump (uA) | crossover (kHz) | phase margin (deg) "
            "| natural frequency (kHz) | damping | crossover / f_ref |",
            "|---|---|---|---|---|---|---|---|"]
    for name, values in CORNERS.items():
        crossover, margin, natural, damping = margins(values)
        rows.append(f"| {name} | {values['kvco'] / 1e6:.2f} | {values['pump'] * 1e6:.2f} | {crossover / 1e3:.0f} "
                    f"| {margin:.1f} | {natural / 1e3:.0f} | {damping:.2f} | 1/{F_REF / crossover:.0f} |")
    text = ["# Tuning loop margins", "",
            "Written by bench/design/loop_margin.py from the K_vco table (doc/kvco.md, code 8 at 2 MHz) and the "
            "pump currents of the pump bench, with R = 140 kohm, C1 = 40 pF and C2 = 2 pF scaled by the corner's "
            "resistor and MIM spread. It is the continuous-time approximation, so it says nothing of the "
            "sampling by the PFD, which stays small while the crossover is under a tenth of the reference.",
            "", *rows, ""]
    with open("doc/loop.md", "w") as out:
        out.write("\n".join(text))
    print("\n".join(rows))


if __name__ == "__main__":
    main()
