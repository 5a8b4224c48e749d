"""Master VCO tuning curve: frequency and local K_vco against vtune, three corners, codes 0, 8 and 15."""

import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "bench", "design"))
from common import CORNERS, VDD, folder, run_vco, vco_deck
from micora import measure
from micora.errors import MeasurementError

CODES = (0, 8, 15)
STEP = 0.05
T_EN = 0.5e-6
WINDOW = 5e-6
DOC = os.path.join("doc", "kvco.md")


def vtunes(corner):
    top = VDD[corner] - 0.25
    grid = list(np.round(np.arange(0.95, top + 1e-9, STEP), 3))
    if top - grid[-1] > 0.005:
        grid.append(round(top, 3))
    return grid


def point(path, corner, vtune, code):
    # At 0.95 V the fast_hot master runs near 0.3 MHz, so that point gets a longer run and window.
    t_stop = 20e-6 if vtune < 0.975 else 12e-6
    name = f"{corner}_{code}_{vtune:.3f}"
    data = run_vco(path, name, vco_deck(corner, vtune, code, t_stop, T_EN))
    t, vi = data["time"], data["vi"]
    for start in (t_stop - WINDOW, T_EN + 7e-6):
        inside = t >= start
        amplitude = (vi[inside].max() - vi[inside].min()) / 2
        try:
            return measure.frequency(t, vi, start, t_stop), amplitude
        except MeasurementError:
            continue
    return math.nan, amplitude


def local_kvco(v, f):
    k = np.full(len(f), math.nan)
    for i in range(len(f)):
        lo, hi = max(i - 1, 0), min(i + 1, len(f) - 1)
        k[i] = (f[hi] - f[lo]) / (v[hi] - v[lo])
    return k


def crossing(v, f, target=2e6):
    for i in range(len(f) - 1):
        if f[i] <= target < f[i + 1]:
            return v[i] + (target - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i])
    return math.nan


def main():
    path = folder("kvco")
    jobs = [(corner, vtune, code) for corner in CORNERS for vtune in vtunes(corner) for code in CODES]
    wall = time.time()
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(jobs, pool.map(lambda job: point(path, *job), jobs)))
    elapsed = time.time() - wall
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    rows, notes = [], []
    stopped = 0
    for corner in CORNERS:
        v = vtunes(corner)
        curves = {code: np.array([results[(corner, x, code)][0] for x in v]) for code in CODES}
        slopes = {code: local_kvco(v, curves[code]) for code in CODES}
        for i, x in enumerate(v):
            cells = []
            for code in CODES:
                f, amplitude = results[(corner, x, code)]
                if amplitude < 5e-3:
                    stopped += 1
                    cells += ["stopped", ""]
                elif math.isnan(f):
                    cells += ["no reading", ""]
                else:
                    cells += [f"{f / 1e6:.3f}", f"{slopes[code][i] / 1e6:.2f}"]
            rows.append(f"| {corner} | {x:.2f} | " + " | ".join(cells) + " |")
        at_2mhz = crossing(v, curves[8])
        k_2mhz = np.interp(at_2mhz, v, slopes[8]) if not math.isnan(at_2mhz) else math.nan
        notes.append((corner, at_2mhz, k_2mhz))
        print(f"vtune_2mhz_{corner} = {at_2mhz:.4f}")
        print(f"kvco_2mhz_{corner} = {k_2mhz / 1e6:.3f}")
        for code in (0, 15):
            print(f"f_code{code}_at_2mhz_vtune_{corner} = {np.interp(at_2mhz, v, curves[code]) / 1e6:.4f}")
        for code in CODES:
            print(f"f_min_mhz_{corner}_{code} = {np.nanmin(curves[code]) / 1e6:.4f}")
            print(f"f_max_mhz_{corner}_{code} = {np.nanmax(curves[code]) / 1e6:.4f}")
    print(f"stopped_points = {stopped}")
    print(f"points = {len(jobs)}")
    print(f"wall_minutes = {elapsed / 60:.2f}")
    print(f"cpu_minutes = {(children.ru_utime + children.ru_stime) / 60:.2f}")

    lines = [
        "# Master VCO tuning curve",
        "",
        "Written by bench/design/kvco.py.",
        "",
        f"Transient runs of master_vco with the ideal bias, en rising at {T_EN * 1e6:.1f} us, "
        f"frequency from the zero crossings of the last {WINDOW * 1e6:.0f} us of 12 us "
        f"(20 us at vtune 0.95 V), f in MHz and local K_vco in MHz/V.",
        "",
        "| corner | vtune (V) | f, code 0 | K_vco, code 0 | f, code 8 | K_vco, code 8 | f, code 15 | K_vco, code 15 |",
        "|---|---|---|---|---|---|---|---|",
    ] + rows + [
        "",
        "At code 8 the master reaches 2 MHz at these tuning voltages:",
        "",
        "| corner | vtune at 2 MHz (V) | K_vco there (MHz/V) |",
        "|---|---|---|",
    ] + [f"| {corner} | {x:.3f} | {k / 1e6:.2f} |" for corner, x, k in notes] + [""]
    with open(DOC, "w") as doc:
        doc.write("\n".join(lines))


if __name__ == "__main__":
    main()
