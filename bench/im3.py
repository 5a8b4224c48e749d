"""IM3 with positive-frequency quadrature tones at 1.9 and 2.1 MHz, 30 mV peak each."""

import os
import sys

sys.path.insert(0, os.getcwd())
from micora import measure
from micora.benches import (TONE_PEAK, TONE_SETTLE, TONE_WINDOW, TWO_TONES, Corner, Master, cpu_seconds,
                            filter_deck, tone_sources)
from micora.spice import read_wrdata, run_ngspice

F1, F2 = TWO_TONES
SETTLE, WINDOW = TONE_SETTLE, TONE_WINDOW


def main():
    corner = Corner.from_environment()
    vtune, = Master(corner, "im3").vtune(8)
    body = f"""{tone_sources(TWO_TONES, TONE_PEAK)}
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
