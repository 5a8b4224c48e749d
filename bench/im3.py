"""IM3 with positive-frequency quadrature tones at 1.9 and 2.1 MHz, 30 mV peak each."""

import os
import sys

sys.path.insert(0, os.getcwd())
from micora import measure
from micora.benches import Corner, Master, cpu_seconds, filter_deck
from micora.spice import read_wrdata, run_ngspice

F1, F2, TONE = 1.9e6, 2.1e6, 0.03
SETTLE, WINDOW = 8e-6, 10e-6


def tone_sources():
    lines = []
    for index, f in enumerate((F1, F2)):
        # I leads Q by 90 degrees; each side carries half the differential amplitude
        lines += [f"vi{index}p sp_i{index} sp_i{index + 1} sin(0 {TONE / 2} {f:.6g} 0 0 90)",
                  f"vi{index}n sn_i{index} sn_i{index + 1} sin(0 {-TONE / 2} {f:.6g} 0 0 90)",
                  f"vq{index}p sp_q{index} sp_q{index + 1} sin(0 {TONE / 2} {f:.6g} 0 0 0)",
                  f"vq{index}n sn_q{index} sn_q{index + 1} sin(0 {-TONE / 2} {f:.6g} 0 0 0)"]
    lines += ["vcmi sp_i2 vcm 0", "vcmin sn_i2 vcm 0", "vcmq sp_q2 vcm 0", "vcmqn sn_q2 vcm 0",
              "rsip sp_i0 inp_i 1k", "rsin sn_i0 inn_i 1k", "rsqp sp_q0 inp_q 1k", "rsqn sn_q0 inn_q 1k"]
    return "\n".join(lines)


def main():
    corner = Corner.from_environment()
    vtune, = Master(corner, "im3").vtune(8)
    body = f"""{tone_sources()}
.save v(outp_i) v(outn_i)
.tran 5n {SETTLE + WINDOW + 0.2e-6:.6g} 0 10n
.control
set num_threads=1
run
let out_i = v(outp_i) - v(outn_i)
set wr_singlescale
set wr_vecnames
wrdata im3.txt out_i
.endc"""
    run_ngspice(filter_deck(corner, vtune, body, "Micora filter two-tone IM3"), corner.folder, "im3")
    data = read_wrdata(os.path.join(corner.folder, "im3.txt"))
    im3 = measure.im3_dbc(data["time"], data["out_i"], F1, F2, SETTLE, SETTLE + WINDOW)
    print(f"im3_dbc = {im3:.3f}")
    print(f"vtune_v = {vtune:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
