"""Extracted core: the master's free-running frequency at trim code 8 against resonator 2's resonance."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure
from micora.benches import ROOT, Corner, cpu_seconds, trim_sources
from micora.errors import MeasurementError
from micora.spice import read_wrdata, run_ngspice

# Where the extracted resonator 2 resonates near 2 MHz at code 8. The master's tuning curve
# gives 1.0 V at slow_cold and 1.18 V at fast_hot for the schematic, where there is less wiring.
VTUNE_2MHZ = {"tt": 1.1, "slow_cold": 1.12, "fast_hot": 1.13}
T_EN = 1e-6
T_STOP = 16e-6
WINDOW = 5e-6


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
xbias bias_en vbn vbs vbnc vbp vbpc vcm vpre vdd vss bias
xcore n2p_i n2n_i n2p_q n2n_q vco_ip vco_in vco_qp vco_qn vtune vtune en trim0 trim1 trim2 trim3 vcm vbn vbs vbnc vbp vbpc vdd vss micora_core

* The ladder's six input and six output units on each node of resonator 2, as the master's dummies.
xdin_i n2p_i n2n_i ladder_i ladder_i ladder_i ladder_i vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
xdout_i vcm vcm n2p_i n2n_i n2p_i n2n_i vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
xdin_q n2p_q n2n_q ladder_q ladder_q ladder_q ladder_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
xdout_q vcm vcm n2p_q n2n_q n2p_q n2n_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6

* differential test current into the I node of resonator 2
iprobe n2n_i n2p_i dc 0 ac 1

.control
set num_threads=1
save v(n2p_i) v(n2n_i) v(vco_ip) v(vco_in)
ac lin 401 1.4meg 2.6meg
let z = v(n2p_i) - v(n2n_i)
set wr_singlescale
set wr_vecnames
wrdata resonator.txt z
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
    corner = Corner()
    vtune = VTUNE_2MHZ.get(corner.name)
    if vtune is None:
        raise MeasurementError(f"no V_TUNE for corner {corner.name}")
    run_ngspice(deck(corner, vtune), corner.folder, "core")
    ac = read_wrdata(os.path.join(corner.folder, "resonator.txt"))
    tran = read_wrdata(os.path.join(corner.folder, "master.txt"))
    f_resonator = resonance(ac["frequency"], ac["z"])
    f_master = measure.frequency(tran["time"], tran["vi"], T_STOP - WINDOW, T_STOP)
    late = tran["time"] >= T_STOP - WINDOW
    amplitude = (tran["vi"][late].max() - tran["vi"][late].min()) / 2

    print(f"vtune_v = {vtune:.3f}")
    print(f"resonator_mhz = {f_resonator / 1e6:.5f}")
    print(f"master_mhz = {f_master / 1e6:.5f}")
    print(f"master_amplitude_mv = {amplitude * 1e3:.2f}")
    print(f"master_section_difference_pct = {(f_master / f_resonator - 1) * 100:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
