"""Master VCO block bench: kick, start-up, settled frequency and amplitude, frequency against amplitude."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "bench", "design"))
from common import CELLS, CORNERS, folder, head, read_wrdata, run_ngspice, run_vco, vco_deck
from micora import measure

T_EN = 1e-6
T_STOP = 30e-6
WINDOW = 5e-6
PERIOD = 0.5e-6

# near the 2 MHz point of each corner at code 8 (see doc/kvco.md)
VTUNE_2MHZ = {"tt": 1.1, "slow_cold": 1.0, "fast_hot": 1.18}

# extra loss across each node at slow_cold, to lower the amplitude
EXTRA_LOSS_US = (0.0, 1.0, 2.0, 3.0, 3.5, 4.0)


def cycle_peaks(t, v):
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0] + 1
    peaks = [(t[a + np.argmax(np.abs(v[a:b]))], np.abs(v[a:b]).max())
             for a, b in zip(rising[:-1], rising[1:])]
    return np.array(peaks)


def settle_time(t, v, t0, band=0.05):
    """Time after t0 from which every cycle's peak stays within band of the final peak."""
    peaks = cycle_peaks(t, v)
    final = peaks[-3:, 1].mean()
    outside = np.nonzero(np.abs(peaks[:, 1] / final - 1) > band)[0]
    return 0.0 if outside.size == 0 else peaks[outside[-1] + 1, 0] - t0


def typical(path):
    data = run_vco(path, "tt_start", vco_deck("tt", 1.15, 8, T_STOP, T_EN))
    t, vi, vq = data["time"], data["vi"], data["vq"]
    start = T_STOP - WINDOW
    late = t >= start
    held = (t > T_EN / 2) & (t < T_EN)
    f = measure.frequency(t, vi, start, T_STOP)
    ratio = measure.phasor(t, vq, f, start, T_STOP) / measure.phasor(t, vi, f, start, T_STOP)
    phase = np.degrees(np.angle(ratio))
    print(f"kick_ip_v = {data['v(ip)'][held].mean():.4f}")
    print(f"kick_vi_mv = {vi[held].mean() * 1e3:.1f}")
    print(f"start_us = {measure.startup_time(t, vi, 0.9, T_EN, PERIOD) * 1e6:.3f}")
    print(f"settle_5pct_us = {settle_time(t, vi, T_EN) * 1e6:.3f}")
    print(f"f_mhz = {f / 1e6:.4f}")
    print(f"amp_i_mv = {(vi[late].max() - vi[late].min()) / 2 * 1e3:.2f}")
    print(f"amp_q_mv = {(vq[late].max() - vq[late].min()) / 2 * 1e3:.2f}")
    print(f"q_phase_deg = {phase:.2f}")
    print(f"idd_ua = {data['idd'][late].mean() * 1e6:.1f}")


def working_point(path, corner):
    data = run_vco(path, f"{corner}_2mhz", vco_deck(corner, VTUNE_2MHZ[corner], 8, T_STOP, T_EN))
    t, vi, vq = data["time"], data["vi"], data["vq"]
    late = t >= T_STOP - WINDOW
    return (measure.frequency(t, vi, T_STOP - WINDOW, T_STOP), (vi[late].max() - vi[late].min()) / 2,
            (vq[late].max() - vq[late].min()) / 2, data["idd"][late].mean())


def working_points(path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(CORNERS, pool.map(lambda corner: working_point(path, corner), CORNERS)))
    for corner, (f, amp_i, amp_q, idd) in results.items():
        print(f"f_mhz_{corner}_{VTUNE_2MHZ[corner]:.2f}v = {f / 1e6:.4f}")
        print(f"amp_i_mv_{corner} = {amp_i * 1e3:.2f}")
        print(f"amp_q_mv_{corner} = {amp_q * 1e3:.2f}")
        print(f"idd_ua_{corner} = {idd * 1e6:.1f}")


def amplitude_point(path, index, loss):
    # a bench resistor across each node adds loss, and the amplitude settles lower
    ohms = 1 / (loss * 1e-6) if loss else 0
    extra = f"rloss_i ip in {ohms:.6g}\nrloss_q qp qn {ohms:.6g}" if loss else ""
    deck = vco_deck("slow_cold", VTUNE_2MHZ["slow_cold"], 8, T_STOP, T_EN, extra)
    data = run_vco(path, f"cold_{index}", deck)
    t, vi = data["time"], data["vi"]
    late = t >= T_STOP - WINDOW
    return (vi[late].max() - vi[late].min()) / 2, measure.frequency(t, vi, T_STOP - WINDOW, T_STOP)


def against_amplitude(path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        points = list(pool.map(lambda item: amplitude_point(path, *item), enumerate(EXTRA_LOSS_US)))
    amps = np.array([a for a, _ in points])
    freqs = np.array([f for _, f in points])
    for loss, a, f in zip(EXTRA_LOSS_US, amps, freqs):
        print(f"cold_amp_mv_loss{loss:g} = {a * 1e3:.2f}")
        print(f"cold_mhz_loss{loss:g} = {f / 1e6:.4f}")

    # f against A^2, with a square term for the faster fall above 30 mV, through the live points
    live = amps > 3e-3
    f0 = np.polyfit(amps[live] ** 2, freqs[live], 2)[-1]
    print(f"cold_small_signal_mhz = {f0 / 1e6:.4f}")
    print(f"cold_working_amp_mv = {amps[0] * 1e3:.2f}")
    print(f"cold_compression_pct = {(1 - freqs[0] / f0) * 100:.3f}")


def trim_switches():
    """One side of each trim bit at 2 MHz: the bit through its switch against the bare capacitor."""
    text = open(os.path.join(CELLS, "master_vco.spice")).read()
    path = folder("master_vco")
    for corner in CORNERS:
        body = []
        for bit in range(4):
            cap = re.search(rf"^XC{bit}ip ip sw{bit}_ip (.*)$", text, re.M).group(1)
            switch = re.search(rf"^XS{bit}ip sw{bit}_ip trim{bit} vss vss (.*)$", text, re.M).group(1)
            for state, gate in (("on", "{vdd}"), ("off", "0")):
                body += [f"vs{bit}{state} a{bit}{state} 0 dc {{0.53*vdd}} ac 1",
                         f"xc{bit}{state} a{bit}{state} s{bit}{state} {cap}",
                         f"xs{bit}{state} s{bit}{state} g{bit}{state} 0 0 {switch}",
                         f"vg{bit}{state} g{bit}{state} 0 {gate}"]
            body += [f"vs{bit}bare a{bit}bare 0 dc {{0.53*vdd}} ac 1", f"xc{bit}bare a{bit}bare 0 {cap}"]
        names = [f"{bit}{state}" for bit in range(4) for state in ("on", "off", "bare")]
        lets = "\n".join(f"let y{name} = -i(vs{name})" for name in names)
        vectors = " ".join(f"y{name}" for name in names)
        deck = head(f"Master trim bits, {corner}", corner, ()) + "\n".join(body) + f"""
.control
set num_threads=1
ac lin 1 2meg 2meg
{lets}
set wr_singlescale
set wr_vecnames
wrdata trim_{corner}.txt {vectors}
.endc
.end
"""
        run_ngspice(deck, path, f"trim_{corner}")
        data = read_wrdata(os.path.join(path, f"trim_{corner}.txt"))
        w = 2 * math.pi * 2e6
        shift = 0.0
        for bit in range(4):
            bare, on, off = (data[f"y{bit}{state}"][0] / (1j * w) for state in ("bare", "on", "off"))
            print(f"bit{bit}_on_cap_ratio_{corner} = {on.real / bare.real:.6f}")
            print(f"bit{bit}_off_cap_ratio_{corner} = {off.real / bare.real:.5f}")
            shift += (bare.real - on.real) / 2
        # series pairs of all four bits against the 5.35 unit node at code 15
        nominal = 5.35 * data["y3bare"][0].imag / w / 0.8
        print(f"switch_freq_shift_ppm_{corner} = {shift / nominal * 1e6:.3f}")


def main():
    path = folder("master_vco")
    typical(path)
    working_points(path)
    against_amplitude(path)
    trim_switches()


if __name__ == "__main__":
    main()
