"""Plots for the README from a sign-off run: V_TUNE and VCO start-up, and the complex response at tt.

Usage: python3 bench/design/plots.py BUILD_FOLDER "run name"
BUILD_FOLDER is a sign-off run's build/signoff/NAME folder. The PNG files are generated; they name
the run that made them.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.getcwd())
from micora.spice import read_wrdata


def find(folder, bench, corner, name):
    path = os.path.join(folder, "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise SystemExit(f"missing {path}")
    return path


def main(folder, run):
    top = read_wrdata(find(folder, "top", "tt", "top.txt"))
    t = top["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    upper.plot(t, top["vtune_f"], lw=0.8)
    upper.set_ylabel("V_TUNE at filter (V)")
    upper.set_ylim(1.1, 1.5)
    lower.plot(t, top["vco"] * 1e3, lw=0.3)
    lower.set_ylabel("master I node (mV)")
    lower.set_ylim(-80, 80)
    lower.set_xlabel("time from power-up (us)")
    figure.suptitle(f"Whole circuit at tt ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/top_tt.png", dpi=90)

    positive = read_wrdata(find(folder, "trim", "tt", "trimmed_pos.txt"))
    negative = read_wrdata(find(folder, "trim", "tt", "trimmed_neg.txt"))
    f = np.real(positive["frequency"]) / 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(f, 20 * np.log10(np.abs(positive["h"])), label="positive frequency")
    axis.plot(f, 20 * np.log10(np.abs(negative["h"])), label="negative frequency (image)")
    axis.set_xlabel("|frequency| (MHz)")
    axis.set_ylabel("I output gain (dB)")
    axis.set_ylim(-60, 5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Locked and trimmed filter at tt ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/response_tt.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
