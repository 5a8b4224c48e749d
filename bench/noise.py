"""Input-referred noise per input port, .noise with V_TUNE held at its locked value."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure
from micora.benches import Corner, Master, cpu_seconds, filter_deck, filter_response, quadrature_ac_sources
from micora.spice import read_wrdata, run_ngspice

F_START, F_STOP, POINTS = 0.8e6, 3.2e6, 49
SOURCE_RESISTORS = ("rsip", "rsin", "rsqp", "rsqn")


def output_noise(corner, vtune):
    body = f"""{quadrature_ac_sources(1)}
.control
set num_threads=1
* ngspice has no .noise under KLU, which the configuration sets for every run
option sparse
set sqrnoise
noise v(outp_i, outn_i) vsip lin {POINTS} {F_START:.6g} {F_STOP:.6g} 1
setplot noise1
let total = onoise_spectrum
let sources = {' + '.join(f'onoise_{name}' for name in SOURCE_RESISTORS)}
set wr_singlescale
set wr_vecnames
wrdata noise.txt total sources
.endc"""
    run_ngspice(filter_deck(corner, vtune, body, "Micora filter output noise"), corner.folder, "noise")
    return read_noise(corner.folder)[1:]


def read_noise(folder):
    """Frequency and the output densities in V/sqrt(Hz) (all sources, source resistors alone) of noise.txt."""
    data = read_wrdata(os.path.join(folder, "noise.txt"))
    return np.real(data["frequency"]), np.sqrt(np.real(data["total"])), np.sqrt(np.real(data["sources"]))


def main():
    corner = Corner.from_environment()
    vtune, = Master(corner, "noise").vtune(8)
    sweep = (F_START, F_STOP, POINTS)
    (f, gain_pos), (_, gain_neg) = filter_response(corner, vtune, sweep, sweep)
    total, sources = output_noise(corner, vtune)
    noise = measure.input_noise_uvrms(f, total, np.abs(gain_pos), np.abs(gain_neg))

    # Only the four 1 kohm source resistors: must read their own 5.75 nV/sqrt(Hz) per port
    per_port = measure.input_noise_density(f, sources, np.abs(gain_pos), np.abs(gain_neg))
    print(f"input_noise_uvrms = {noise:.3f}")
    print(f"source_only_nv = {np.mean(per_port) * 1e9:.4f}")
    print(f"vtune_v = {vtune:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
