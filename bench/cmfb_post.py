"""Phase margin of the worst common-mode loop from the double-injection records of each node."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure
from micora.spice import analysis_cpu_seconds, read_wrdata

NODES = ("n1", "n2", "n3", "mi")


def margin_deg(f, loop):
    """Smallest 180 + angle(T) over the downward unity crossings of |T|.

    The master's nodes are held at DC by their nonlinear conductances, so their CMFB loop gain
    starts under 1 and rises through unity before it falls; the standard measure rejects that
    start, so the angle is taken here from the unwrapped phase at each downward crossing.
    """
    logm = np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    crossings = np.nonzero((logm[:-1] >= 0) & (logm[1:] < 0))[0]
    if crossings.size == 0:
        raise ValueError("loop gain never crosses unity downward")
    margins = []
    for k in crossings:
        x = logm[k] / (logm[k] - logm[k + 1])
        margins.append(180 + phase[k] + x * (phase[k + 1] - phase[k]))
    return min(margins)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    data = read_wrdata(os.path.join(folder, "cmfb.txt"))
    f = np.real(data["frequency"])
    margins = {}
    for node in NODES:
        loop = data[f"t_{node}"]
        if node == "mi":
            margins[node] = margin_deg(f, loop)
        else:
            margins[node] = measure.phase_margin_deg(f, loop)
        below = np.abs(loop) < 1
        crossing = np.nonzero(~below[:-1] & below[1:])[0][-1] + 1
        print(f"phase_margin_{node}_deg = {margins[node]:.3f}")
        print(f"crossover_{node}_mhz = {f[crossing] / 1e6:.4f}")
        print(f"loop_gain_{node}_db = {20 * np.log10(abs(loop[0])):.3f}")
    print(f"phase_margin_deg = {min(margins.values()):.3f}")
    print(f"cpu_s = {analysis_cpu_seconds(folder):.1f}")


if __name__ == "__main__":
    main()
