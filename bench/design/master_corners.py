"""Master VCO with the real bias at each corner and trim codes 0 and 15: V_TUNE at 2 MHz, K_vco there,
amplitude settling from en, and the frequency's dependence on amplitude.

Imported by kvco.py and master_vco.py, which write their own tables.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "bench", "design"))
from common import CELLS, CORNERS, HEADERS, SPICEINIT, read_wrdata, run_ngspice
from micora import measure
from micora.benches import trim_sources

DESIGN = os.environ.get("MICORA_DESIGN_RUNS", os.path.join("build", "design"))
RUNS = os.path.join(DESIGN, "master_corners")
KVCO_RECORD = os.path.join(DESIGN, "kvco.json")
CODES = (0, 15)
T_EN = 2e-6
T_STOP = 16e-6
WINDOW = 4e-6
PERIOD = 0.5e-6
STEP = 0.02
CELLS_USED = ("transconductor", "nonlinear_conductance", "inverter", "slicer", "bias", "master_vco")
# first guesses of the 2 MHz point
GUESS = {"tt": 1.32, "slow_cold": 1.21, "fast_hot": 1.33, "slow_hot": 1.43, "fast_cold": 1.16}



def _prepare():
    # written once, before the threads start: a rewrite while ngspice reads it drops its settings
    os.makedirs(RUNS, exist_ok=True)
    with open(os.path.join(RUNS, ".spiceinit"), "w") as init:
        init.write(SPICEINIT)


_prepare()

def deck(corner, code, vtune, loss_us, name):
    includes = "\n".join(f".include {CELLS}/{cell}.spice" for cell in CELLS_USED)
    loss = ""
    if loss_us:
        ohms = 1 / (loss_us * 1e-6)
        loss = f"rloss_i ip in {ohms:.6g}\nrloss_q qp qn {ohms:.6g}\n"
    return f"""Master VCO, {corner}, code {code}, vtune {vtune:.4f} V
.include {HEADERS}/hdr_{corner}.spice
{includes}
vdd vdd 0 pwl(0 0 1u {{vdd}})
vss vss 0 0
ven en 0 pwl(0 0 {T_EN} 0 {T_EN + 1e-9} {{vdd}})
vt vtune 0 {vtune}
{trim_sources(code)}
xbias en vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias
xvco ip in qp qn vtune en trim0 trim1 trim2 trim3 vcm vbn vbs vbnc vbp vbpc vdd vss master_vco
* slicer on I and its dummy on Q, as in the core
xslicer ip in fb vbn vdd vss slicer
cfb fb vss 40f
{loss}.save v(ip) v(in)
.tran 5n {T_STOP} 0 5n
.control
set num_threads=1
run
let vi = v(ip) - v(in)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt vi
.endc
.end
"""


def run(corner, code, vtune, loss_us=0.0):
    """(frequency, settled amplitude, settling time from en) of one run."""
    name = f"{corner}_{code}_{vtune:.4f}_{loss_us:g}"
    run_ngspice(deck(corner, code, vtune, loss_us, name), RUNS, name)
    data = read_wrdata(os.path.join(RUNS, f"{name}.txt"))
    t, vi = data["time"], data["vi"]
    f = measure.frequency(t, vi, T_STOP - WINDOW, T_STOP)
    peaks, _ = measure.cycle_peaks(t, vi, T_STOP - WINDOW, PERIOD)
    try:
        settle = measure.amplitude_settling_time(t, vi, band=0.05, t0=T_EN, period_hint=PERIOD)
    except Exception:
        settle = math.nan
    return f, peaks.mean(), settle


def two_mhz_point(corner, code):
    """V_TUNE where the master runs at 2 MHz, by the secant method, and K_vco there."""
    v0 = GUESS[corner] + (0.04 if code == 15 else -0.04)
    v1 = v0 + STEP
    f0, f1 = run(corner, code, v0)[0], run(corner, code, v1)[0]
    for _ in range(4):
        v2 = v1 + (2e6 - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(max(v2, v1 - 0.15), v1 + 0.15)
        v0, f0 = v1, f1
        v1 = round(v2, 4)
        f1 = run(corner, code, v1)[0]
        if abs(f1 / 2e6 - 1) < 2e-3:
            break
    # K_vco from points 10 mV either side
    low, high = run(corner, code, v1 - 0.01), run(corner, code, v1 + 0.01)
    kvco = (high[0] - low[0]) / 0.02
    vtune = v1 + (2e6 - f1) / kvco
    return vtune, kvco


def amplitude_point(corner, code, vtune):
    """Settled amplitude and its settling, and the frequency against the amplitude's square."""
    f, amplitude, settle = run(corner, code, vtune)
    # a bench conductance across each node lowers the amplitude
    f_low, amplitude_low, _ = run(corner, code, vtune, loss_us=1.0)
    slope = (f_low / f - 1) / (amplitude_low ** 2 - amplitude ** 2)
    return {"f": f, "amplitude": amplitude, "settle": settle, "amplitude_low": amplitude_low,
            "window_shift_pct": -slope * (0.045 ** 2 - 0.030 ** 2) * 100}


def sweep():
    jobs = [(corner, code) for corner in CORNERS for code in CODES]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("MICORA_JOBS", "2"))) as pool:
        points = dict(zip(jobs, pool.map(lambda job: two_mhz_point(*job), jobs)))
        amplitudes = dict(zip(jobs, pool.map(lambda job: amplitude_point(*job, points[job][0]), jobs)))
    return {job: {"vtune": points[job][0], "kvco": points[job][1], **amplitudes[job]} for job in jobs}


if __name__ == "__main__":
    for (corner, code), values in sweep().items():
        print(corner, code, {key: round(value, 6) if isinstance(value, float) else value
                             for key, value in values.items()})


def low_end(corner, code, vtunes=(0.9, 0.95, 1.0, 1.05, 1.1)):
    """Frequency and amplitude at the low end of V_TUNE, where the triode devices turn on."""
    rows = []
    for vtune in vtunes:
        try:
            f, amplitude, _ = run(corner, code, vtune)
        except Exception:
            f, amplitude = 0.0, 0.0
        rows.append((vtune, f, amplitude))
    return rows
