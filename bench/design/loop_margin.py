"""Tuning loop margins from measured K_vco, pump current and the simulated pump-node impedance.

For each corner and trim code 0 and 15 it runs, at the master's 2 MHz point (from kvco.py's
record): a .ac of the pump node with every load on it (loop filter, pump, the master's 34 units
on vtune, the filter's 98 units on vtune_f and the wire estimates), and a .dc of the pump's up and
down currents at that voltage. The margin counts the PFD's sampling lag, w_c T_ref / 2.
Writes doc/loop.md.
"""

import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "bench", "design"))
from common import CELLS, CORNERS, HEADERS, SPICEINIT, read_wrdata, run_ngspice

RUNS = os.path.join(os.environ.get("MICORA_DESIGN_RUNS", os.path.join("build", "design")), "loop_margin")
from master_corners import KVCO_RECORD as KVCO
F_REF = 2e6
MASTER_UNITS = 34
FILTER_UNITS = 98
CELLS_USED = ("transconductor", "inverter", "bias", "charge_pump", "loop_filter")



def _prepare():
    # written once, before the threads start: a rewrite while ngspice reads it drops its settings
    os.makedirs(RUNS, exist_ok=True)
    with open(os.path.join(RUNS, ".spiceinit"), "w") as init:
        init.write(SPICEINIT)


_prepare()

def deck(corner, vtune, name):
    includes = "\n".join(f".include {CELLS}/{cell}.spice" for cell in CELLS_USED)
    return f"""Pump node impedance and pump currents, {corner}, vtune {vtune:.4f} V
.include {HEADERS}/hdr_{corner}.spice
{includes}
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
xbias en vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias

* loop filter, idle pump and the V_TUNE gates
xloop vtune vtune_f en vpre vdd vss loop_filter
xpump vss vss vtune vbn vbp vdd vss charge_pump
xmaster vcm vcm mp mn mp mn vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units={MASTER_UNITS}
xfilter vcm vcm fp fn fp fn vtune_f vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units={FILTER_UNITS}
cw_vtune vtune vss 40f
cw_vtune_f vtune_f vss 0.2p

* V_TUNE held at its DC level through 1 Gohm, driven by 1 A of AC
vhold hold 0 {vtune}
rhold hold vtune 1g
iac 0 vtune dc 0 ac 1

* pumps into a held output for their currents
vout out 0 {vtune}
vmup out out_up 0
vmdn out out_dn 0
xpump_up vdd vss out_up vbn vbp vdd vss charge_pump
xpump_dn vss vdd out_dn vbn vbp vdd vss charge_pump

.control
set num_threads=1
op
let up_ua = -i(vmup)*1e6
let dn_ua = i(vmdn)*1e6
echo "up_ua = $&up_ua"
echo "dn_ua = $&dn_ua"
ac dec 40 1k 10meg
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(vtune)
.endc
.end
"""


def pump_node(corner, vtune):
    name = f"{corner}_{vtune:.4f}"
    log = run_ngspice(deck(corner, vtune, name), RUNS, name)
    currents = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] in ("up_ua", "dn_ua") and parts[1] == "=":
            currents[parts[0]] = float(parts[2]) * 1e-6
    data = read_wrdata(os.path.join(RUNS, f"{name}.txt"))
    return data["frequency"], data["v(vtune)"], currents["up_ua"], currents["dn_ua"]


def margins(f, impedance, pump, kvco):
    """Crossover, margin with the sampling lag, and the margin without it."""
    loop = pump * impedance * kvco / (2j * math.pi * f)
    mag = np.abs(loop)
    below = np.nonzero(mag < 1)[0]
    k = int(below[0])
    frac = math.log(mag[k - 1]) / (math.log(mag[k - 1]) - math.log(mag[k]))
    crossover = math.exp(math.log(f[k - 1]) + frac * (math.log(f[k]) - math.log(f[k - 1])))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    angle = phase[k - 1] + frac * (phase[k] - phase[k - 1])
    lag = 180 * crossover / F_REF
    return crossover, 180 + angle - lag, 180 + angle


def impedance_features(f, impedance):
    """Zero and pole of the pump-node impedance, from the phase of s Z (the integrator removed)."""
    phase = np.degrees(np.angle(1j * f * impedance))
    peak = int(np.argmax(phase))
    zero = f[np.nonzero(phase > 45)[0][0]] if np.any(phase > 45) else math.nan
    after = np.nonzero((phase < 45) & (f > f[peak]))[0]
    pole = f[after[0]] if after.size else math.nan
    return zero, pole


def main():
    with open(KVCO) as record:
        points = json.load(record)
    jobs = [(entry["corner"], entry["code"], entry["vtune"], entry["kvco"]) for entry in points]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("MICORA_JOBS", "2"))) as pool:
        nodes = list(pool.map(lambda job: pump_node(job[0], job[2]), jobs))
    rows = []
    crossovers = []
    for (corner, code, vtune, kvco), (f, impedance, up, dn) in zip(jobs, nodes):
        pump = (up + dn) / 2
        crossover, margin, margin_bare = margins(f, impedance, pump, kvco)
        zero, pole = impedance_features(f, impedance)
        crossovers.append(crossover)
        rows.append(f"| {corner} | {code} | {vtune:.3f} | {kvco / 1e6:.2f} | {up * 1e6:.3f} | {dn * 1e6:.3f} "
                    f"| {zero / 1e3:.1f} | {pole / 1e3:.0f} | {crossover / 1e3:.1f} | {margin_bare:.1f} "
                    f"| {margin:.1f} |")
        print(f"{corner}_{code}: crossover {crossover / 1e3:.1f} kHz, margin {margin:.1f} deg "
              f"({margin_bare:.1f} without the lag), zero {zero / 1e3:.1f} kHz, pole {pole / 1e3:.0f} kHz")
    spread = max(crossovers) / min(crossovers)
    print(f"crossover_spread = {spread:.2f}")
    table = ["| corner | code | V_TUNE (V) | K_vco (MHz/V) | up (uA) | down (uA) | zero (kHz) | pole (kHz) "
             "| crossover (kHz) | margin without lag (deg) | margin (deg) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"] + rows
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    with open(os.path.join(RUNS, "table.md"), "w") as out:
        out.write(f"commit {commit}\n\n" + "\n".join(table) + f"\n\ncrossover spread {spread:.2f}\n")
    print("\n".join(table))


if __name__ == "__main__":
    main()
