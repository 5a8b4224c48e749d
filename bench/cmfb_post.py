"""Phase margin of the common-mode loop from the double-injection record."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure
from micora.spice import read_wrdata


def main():
    data = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "cmfb.txt"))
    f, loop = np.real(data["frequency"]), data["t"]
    print(f"phase_margin_deg = {measure.phase_margin_deg(f, loop):.3f}")
    print(f"loop_gain_db = {20 * np.log10(abs(loop[0])):.3f}")
    crossing = np.argmax(np.abs(loop) < 1)
    print(f"crossover_mhz = {f[crossing] / 1e6:.4f}")


if __name__ == "__main__":
    main()
