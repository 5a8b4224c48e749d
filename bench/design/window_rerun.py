"""Rerun a start-up deck that bench/design/master_window.toml left, with a changed cells file.

Shared by nlc_offsets.py and mismatch_groups.py, which find and change the extracted core's devices
and read the master's settled amplitude again.
"""

import os
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure
from micora.spice import read_wrdata

READ = 3e-6


def core_lines(lines):
    """Indices of the lines inside the extracted micora_core subcircuit of a cells file."""
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt micora_core "))
    stop = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return range(start + 1, stop)


def rerun(folder, lines, code, tag, out):
    """Write lines as the cells file of run tag in out, rerun folder's start{code}.sp on it and
    return the settled amplitude (mean cycle peak over the last READ), in volts."""
    folder = os.path.abspath(folder)
    os.makedirs(os.path.join(out, tag), exist_ok=True)
    shutil.copy(os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(folder))), "spice", ".spiceinit"), out)
    cells = os.path.abspath(os.path.join(out, tag, "cells.spice"))
    with open(cells, "w") as target:
        target.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, f"start{code}.sp")) as source:
        deck = source.read()
    deck = deck.replace(os.path.join(folder, "cells.spice"), cells)
    deck = deck.replace(f"wrdata start{code}.txt", f"wrdata {tag}/start.txt")
    with open(os.path.join(out, f"{tag}.sp"), "w") as target:
        target.write(deck)
    proc = subprocess.run(["ngspice", "-b", f"{tag}.sp", "-o", f"{tag}.log"], cwd=out, capture_output=True, text=True)
    if proc.returncode != 0:
        raise SystemExit(f"{tag}: ngspice exit {proc.returncode}")
    data = read_wrdata(os.path.join(out, tag, "start.txt"))
    peaks, _ = measure.cycle_peaks(data["time"], data["vco"], data["time"][-1] - READ, 500e-9)
    return float(np.mean(peaks))
