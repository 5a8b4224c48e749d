"""Nonlinear conductance with the real bias block: 2 MHz conductance against amplitude at each corner.

Sizes can be overridden per device (name=params) to try a re-tune before it goes into the cell.
Usage: python3 bench/design/nl_real_bias.py [XM2="w=.. l=.."] ...
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "bench", "design"))
from common import CELLS, CORNERS, HEADERS, folder, read_wrdata, run_ngspice
from micora import measure

F = 2e6
# the bias's V_TUNE at each corner's code 8 lock (master_window.toml), which sets its tail boost
VTUNE = {"tt": 1.30, "slow_cold": 1.178, "fast_hot": 1.383, "slow_hot": 1.427, "fast_cold": 1.158}
AMPLITUDES = (0.002, 0.01, 0.02, 0.03, 0.037, 0.045, 0.06)


def cell_text(overrides):
    text = open(os.path.join(CELLS, "nonlinear_conductance.spice")).read()
    for device, params in overrides.items():
        pattern = re.compile(rf"^({device} (?:\S+ ){{4}}\S+) .*$", re.M)
        text, count = pattern.subn(lambda m: f"{m.group(1)} {params}", text)
        assert count == 1, device
    return text


def conductance(path, corner, tag):
    drives = "\n".join(
        f"vp{k} p{k} node sin(0 {a / 2} {F})\nvn{k} n{k} node sin(0 {-a / 2} {F})\n"
        f"x{k} p{k} n{k} node vbn vbs vbnc vbp vbpc vdd vss nonlinear_conductance"
        for k, a in enumerate(AMPLITUDES))
    lets = "\n".join(f"let i{k} = (i(vn{k}) - i(vp{k})) / 2" for k in range(len(AMPLITUDES)))
    vectors = " ".join(f"i{k}" for k in range(len(AMPLITUDES)))
    name = f"g_{tag}_{corner}"
    deck = f"""Nonlinear conductance on the real bias, {corner}
.include {HEADERS}/hdr_{corner}.spice
.include {os.path.join(os.getcwd(), CELLS, 'bias.spice')}
.include cell_{tag}.spice
vdd vdd 0 pwl(0 0 1u {{vdd}})
vss vss 0 0
ven en 0 pwl(0 0 1.5u 0 1.501u {{vdd}})
vtune vtune 0 {VTUNE[corner]}
xbias en vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias
* node level from an ideal source: the drives would load the divider at vcm
vnode node 0 {{9/17*vdd}}
{drives}
.control
set num_threads=1
tran 2n 7u 0 2n
{lets}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {vectors}
.endc
.end
"""
    run_ngspice(deck, path, name)
    data = read_wrdata(os.path.join(path, f"{name}.txt"))
    return np.array([(measure.phasor(data["time"], data[f"i{k}"], F, 5e-6, 7e-6) / (-1j * a)).real
                     for k, a in enumerate(AMPLITUDES)])


def main():
    overrides = dict(arg.split("=", 1) for arg in sys.argv[1:] if not arg.startswith("--tag"))
    tag = next((arg.split("=", 1)[1] for arg in sys.argv[1:] if arg.startswith("--tag")), "base")
    path = folder("nl_real_bias")
    with open(os.path.join(path, f"cell_{tag}.spice"), "w") as out:
        out.write(cell_text(overrides))
    with ThreadPoolExecutor(max_workers=int(os.environ.get("MICORA_JOBS", "2"))) as pool:
        results = dict(zip(CORNERS, pool.map(lambda c: conductance(path, c, tag), CORNERS)))
    print("amplitude_mv " + " ".join(f"{a * 1e3:7.0f}" for a in AMPLITUDES))
    for corner, g in results.items():
        print(f"{corner:12s} " + " ".join(f"{x * 1e6:7.3f}" for x in g))


if __name__ == "__main__":
    main()
