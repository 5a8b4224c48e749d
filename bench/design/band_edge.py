"""Band-edge linearity on transistors: IM3 with positive-frequency tones at 0.9 and 1.1 MHz, 30 mV each,
and the compression of one 1.0 MHz positive-frequency tone, on the V_TUNE of the master's staircase."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure
from micora.benches import Corner, Master, cpu_seconds, filter_deck
from micora.spice import read_wrdata, run_ngspice

F1, F2, TONE = 0.9e6, 1.1e6, 0.03
F_EDGE = 1.0e6
LEVELS = (0.01, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1, 0.15, 0.2)
SETTLE, WINDOW = 8e-6, 10e-6


def sources(tones):
    """Positive-frequency quadrature tones (frequency, peak differential amplitude) through 1 kohm."""
    lines = []
    for index, (f, amplitude) in enumerate(tones):
        lines += [f"vi{index}p sp_i{index} sp_i{index + 1} sin(0 {{{amplitude}/2}} {f:.6g} 0 0 90)",
                  f"vi{index}n sn_i{index} sn_i{index + 1} sin(0 {{-{amplitude}/2}} {f:.6g} 0 0 90)",
                  f"vq{index}p sp_q{index} sp_q{index + 1} sin(0 {{{amplitude}/2}} {f:.6g} 0 0 0)",
                  f"vq{index}n sn_q{index} sn_q{index + 1} sin(0 {{-{amplitude}/2}} {f:.6g} 0 0 0)"]
    last = len(tones)
    lines += [f"vcmi sp_i{last} vcm 0", f"vcmin sn_i{last} vcm 0", f"vcmq sp_q{last} vcm 0", f"vcmqn sn_q{last} vcm 0",
              "rsip sp_i0 inp_i 1k", "rsin sn_i0 inn_i 1k", "rsqp sp_q0 inp_q 1k", "rsqn sn_q0 inn_q 1k"]
    return "\n".join(lines)


def transient(corner, vtune, tones, steps, title, name):
    body = f""".param level={LEVELS[0]}
{sources(tones)}
.save v(outp_i) v(outn_i)
.tran 5n {SETTLE + WINDOW + 0.2e-6:.6g} 0 10n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{steps}
.endc"""
    run_ngspice(filter_deck(corner, vtune, body, title), corner.folder, name)


def main():
    corner = Corner.from_environment()
    vtune, = Master(corner, "edge").vtune(8)

    transient(corner, vtune, [(F1, TONE), (F2, TONE)],
              "run\nlet out_i = v(outp_i) - v(outn_i)\nwrdata edge_im3.txt out_i", "Micora band-edge IM3", "edge_im3")
    data = read_wrdata(os.path.join(corner.folder, "edge_im3.txt"))
    im3 = measure.im3_dbc(data["time"], data["out_i"], F1, F2, SETTLE, SETTLE + WINDOW)

    steps = []
    for index, level in enumerate(LEVELS):
        steps += [f"alterparam level = {level}", "reset", "run", "let out_i = v(outp_i) - v(outn_i)",
                  f"wrdata edge_level{index}.txt out_i", "destroy all"]
    transient(corner, vtune, [(F_EDGE, "level")], "\n".join(steps), "Micora band-edge compression", "edge_level")
    gains = []
    for index, level in enumerate(LEVELS):
        data = read_wrdata(os.path.join(corner.folder, f"edge_level{index}.txt"))
        gains.append(measure.phasor(data["time"], data["out_i"], F_EDGE, SETTLE, SETTLE + WINDOW) / level)
    gains = np.abs(np.array(gains))

    print(f"im3_edge_dbc = {im3:.3f}")
    for level, gain in zip(LEVELS, gains):
        print(f"gain_{level * 1e3:.0f}mv_db = {20 * np.log10(abs(gain)):.3f}")
    try:
        print(f"compression_1db_mv = {measure.compression_point(LEVELS, gains) * 1e3:.1f}")
    except Exception as error:
        print(f"compression_1db_mv is not given: {error}", file=sys.stderr)
    print(f"vtune_v = {vtune:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
