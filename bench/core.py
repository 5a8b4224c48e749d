"""Extracted core: the master's free-running frequency at trim code 8 against resonator 2's resonance."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure
from micora.benches import ROOT, Corner, cpu_seconds, trim_sources
from micora.errors import MeasurementError
from micora.spice import read_wrdata, run_ngspice

# Where the schematic reference resonator 2 resonates near 2 MHz.
VTUNE_2MHZ = {"tt": 1.32, "slow_cold": 1.17, "fast_hot": 1.36, "slow_hot": 1.43, "fast_cold": 1.16}
# A schematic resonator 2 that gives up only node 2's unit parasitics (11 output units at 6.8 fF
# and 11 input units at 17.3 fF) and its outside loads (100 and 296 fF), as resonators 1 and 3
# give up theirs: where node 2 should resonate in the whole filter.
REFERENCE_PARASITIC = 661
T_EN = 1e-6
T_STOP = 16e-6
WINDOW = 5e-6


# The ladder's six input and six output units on each node 2, and node 2's loads outside the core
# (its wiring to the ladder cells and its common-mode capacitors, as in the complex filter).
NODE_TWO = """xdin_i n2p_i n2n_i ladder_i ladder_i ladder_i ladder_i vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
xdout_i vcm vcm n2p_i n2n_i n2p_i n2n_i vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
xdin_q n2p_q n2n_q ladder_q ladder_q ladder_q ladder_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
xdout_q vcm vcm n2p_q n2n_q n2p_q n2n_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
cw_n2p_i n2p_i vss 200f
cw_n2n_i n2n_i vss 200f
cw_n2p_q n2p_q vss 200f
cw_n2n_q n2n_q vss 200f
xccm_n2p_i n2p_i vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xccm_n2n_i n2n_i vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xccm_n2p_q n2p_q vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xccm_n2n_q n2n_q vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* differential test current into the I node of resonator 2
iprobe n2n_i n2p_i dc 0 ac 1
"""

SWEEP = """ac lin 401 1.4meg 2.6meg
let z = v(n2p_i) - v(n2n_i)
set wr_singlescale
set wr_vecnames
wrdata resonator.txt z"""


def reference_deck(corner, vtune):
    return f"""Micora core, schematic resonator 2 at V_TUNE {vtune} V
.include {corner.header}
.include {ROOT}/cells/resonator.spice
.include {ROOT}/cells/transconductor.spice
.include {ROOT}/cells/bias.spice
.param vdd={corner.vdd}

vsup vdd 0 {{vdd}}
vss vss 0 0
vbias_en bias_en 0 {{vdd}}
vt vtune 0 {vtune}
xbias bias_en vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias
xres2 n2p_i n2n_i n2p_q n2n_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss resonator units=5 parasitic={REFERENCE_PARASITIC}
{NODE_TWO}
.control
set num_threads=1
save v(n2p_i) v(n2n_i)
{SWEEP.replace("resonator.txt", "reference.txt")}
.endc
.end
"""


def deck(corner, vtune):
    return f"""Micora core, master against resonator 2 at V_TUNE {vtune} V
.include {corner.header}
.include {corner.netlist}
.include {ROOT}/cells/transconductor.spice
.include {ROOT}/cells/bias.spice
.param vdd={corner.vdd}

vsup vdd 0 {{vdd}}
vss vss 0 0
ven en 0 pwl(0 0 {T_EN} 0 {T_EN + 2e-9} {{vdd}})
vbias_en bias_en 0 {{vdd}}
vt vtune 0 {vtune}
{trim_sources(8)}
xbias bias_en vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias
xcore n2p_i n2n_i n2p_q n2n_q vco_ip vco_in vco_qp vco_qn vtune vtune en trim0 trim1 trim2 trim3 vcm vbn vbs vbnc vbp vbpc vdd vss micora_core
* the slicer's input stage on the master's I node, as the slicer dummy on Q; its output stage
* doesn't load the node and only slows the transient
xmsl1a sl_left vco_in sl_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmsl1b sl_right vco_ip sl_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmsl2 sl_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsl3a sl_left sl_left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsl3b sl_right sl_right vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
{NODE_TWO}
.control
set num_threads=1
save v(n2p_i) v(n2n_i) v(vco_ip) v(vco_in)
{SWEEP}
tran 5n {T_STOP} 0 5n
let vi = v(vco_ip) - v(vco_in)
wrdata master.txt vi
.endc
.end
"""


def resonance(f, z):
    """Peak of |Z| across the I node, refined by a parabola through the three highest points."""
    magnitude = np.abs(z)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == magnitude.size - 1:
        raise MeasurementError(f"resonator 2 peaks at the sweep's end, {f[peak]:.4g} Hz")
    y0, y1, y2 = np.log(magnitude[peak - 1:peak + 2])
    offset = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    return f[peak] + offset * (f[peak + 1] - f[peak])


def main():
    corner = Corner.from_environment()
    vtune = VTUNE_2MHZ.get(corner.name)
    if vtune is None:
        raise MeasurementError(f"no V_TUNE for corner {corner.name}")
    run_ngspice(deck(corner, vtune), corner.folder, "core")
    run_ngspice(reference_deck(corner, vtune), corner.folder, "reference")
    ac = read_wrdata(os.path.join(corner.folder, "resonator.txt"))
    reference = read_wrdata(os.path.join(corner.folder, "reference.txt"))
    f_reference = resonance(reference["frequency"], reference["z"])
    tran = read_wrdata(os.path.join(corner.folder, "master.txt"))
    f_resonator = resonance(ac["frequency"], ac["z"])
    f_master = measure.frequency(tran["time"], tran["vi"], T_STOP - WINDOW, T_STOP)
    late = tran["time"] >= T_STOP - WINDOW
    amplitude = (tran["vi"][late].max() - tran["vi"][late].min()) / 2

    print(f"vtune_v = {vtune:.3f}")
    print(f"resonator_mhz = {f_resonator / 1e6:.5f}")
    print(f"master_mhz = {f_master / 1e6:.5f}")
    print(f"master_amplitude_mv = {amplitude * 1e3:.2f}")
    print(f"reference_mhz = {f_reference / 1e6:.5f}")
    print(f"resonator_reference_difference_pct = {(f_resonator / f_reference - 1) * 100:.3f}")
    print(f"master_section_difference_pct = {(f_master / f_resonator - 1) * 100:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
