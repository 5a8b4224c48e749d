"""Master loop from power-up at one corner and trim code: lock, PFD transitions, and the loop at a fine step.

Usage: loop_lock.py [corner] [code] [step_ns] [t_stop_us] [ref_stop_us]
"""

import os
import resource
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "bench", "design"))
from common import CELLS, HEADERS, VDD, folder
from micora import measure
from micora.benches import trim_sources
from micora.errors import MeasurementError
from micora.spice import read_wrdata, run_ngspice

LOOP_CELLS = ("transconductor", "nonlinear_conductance", "inverter", "slicer", "pfd", "charge_pump",
              "loop_filter", "bias", "resonator", "master_vco", "micora_core")


def deck(corner, code, step, t_stop, ref_stop, name):
    includes = "\n".join(f".include {CELLS}/{cell}.spice" for cell in LOOP_CELLS)
    # the reference stops low at ref_stop when one is given
    if ref_stop:
        reference = f"vref ref_src 0 pulse(0 {{vdd}} 0 1n 1n 249n 500n {int(ref_stop / 500e-9)})\n"
    else:
        reference = "vref ref_src 0 pulse(0 {vdd} 0 1n 1n 249n 500n)\n"
    return f"""Micora master loop, {corner}, code {code}, step {step * 1e9:g} ns
.include {HEADERS}/hdr_{corner}.spice
{includes}
vsup vdd 0 pwl(0 0 1u {{vdd}})
vss vss 0 0
ven en_src 0 pulse(0 {{vdd}} 2u 1n 1n 1 2)
ren en_src en 100
{trim_sources(code)}
{reference}rref ref_src ref 100
xbias en vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias
xcore n2p_i n2n_i n2p_q n2n_q vco_ip vco_in vco_qp vco_qn vtune vtune_f en trim0 trim1 trim2 trim3 vcm vbn vbs vbnc vbp vbpc vdd vss micora_core
xslicer vco_ip vco_in fb vbn vdd vss slicer
xpfd ref fb en up dn vdd vss pfd
xpump up dn vtune vbn vbp vdd vss charge_pump
xloop vtune vtune_f en vpre vdd vss loop_filter
cw_vtune vtune vss 40f
cw_fb fb vss 40f
cw_up up vss 20f
cw_dn dn vss 20f
.save v(vtune) v(vtune_f) v(vco_ip) v(vco_in) v(ref) v(fb) v(up) v(dn)
.tran {step} {t_stop} 0 {step}
.control
set num_threads=1
run
let vco = v(vco_ip) - v(vco_in)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(vtune) v(vtune_f) vco v(ref) v(fb) v(up) v(dn)
.endc
.end
"""


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    code = int(sys.argv[2]) if len(sys.argv) > 2 else 8
    step = float(sys.argv[3]) * 1e-9 if len(sys.argv) > 3 else 2e-9
    t_stop = float(sys.argv[4]) * 1e-6 if len(sys.argv) > 4 else 40e-6
    ref_stop = float(sys.argv[5]) * 1e-6 if len(sys.argv) > 5 else 0.0
    name = f"{corner}_{code}_{step * 1e9:g}ns" + (f"_stop{ref_stop * 1e6:g}" if ref_stop else "")
    path = folder(os.path.join("loop_lock", name))
    run_ngspice(deck(corner, code, step, t_stop, ref_stop, name), path, name)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    data = read_wrdata(os.path.join(path, f"{name}.txt"))
    t = data["time"]
    half = VDD[corner] / 2
    print(f"{name}.cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"{name}.points = {t.size}")
    end = ref_stop if ref_stop else t[-1]
    keep = t <= end
    print(f"{name}.illegal = {measure.pfd_illegal_transitions(t[keep], data['v(ref)'][keep], data['v(fb)'][keep], data['v(up)'][keep], data['v(dn)'][keep], half)}")
    try:
        f, drift = measure.lock_check(t[keep], data["v(vtune_f)"][keep], data["vco"][keep])
        print(f"{name}.f_mhz = {f / 1e6:.5f}")
        print(f"{name}.drift_mv = {drift * 1e3:.4f}")
    except MeasurementError as error:
        print(f"{name}.lock = {error}")
    try:
        lock = measure.lock_time(t[keep], data["v(vtune_f)"][keep], 500e-9, 125e-9)
        print(f"{name}.lock_us = {lock * 1e6:.3f}")
    except MeasurementError as error:
        print(f"{name}.lock_time = {error}")
    print(f"{name}.vtune_end_v = {data['v(vtune_f)'][keep][-1]:.4f}")
    if ref_stop:
        late = t > ref_stop
        vco = data["vco"][late]
        tl = t[late]
        print(f"{name}.vtune_min_after_stop_v = {data['v(vtune)'][late].min():.4f}")
        for start in range(0, int((t[-1] - ref_stop) * 1e6), 2):
            a = ref_stop + start * 1e-6
            inside = (tl >= a) & (tl < a + 2e-6)
            amp = (vco[inside].max() - vco[inside].min()) / 2
            try:
                f = measure.frequency(tl, vco, a, a + 2e-6)
            except MeasurementError:
                f = 0.0
            print(f"{name}.after_stop_{start}us = {f / 1e6:.4f} MHz, {amp * 1e3:.1f} mV")


if __name__ == "__main__":
    main()
