"""The master's amplitude against a gate offset on each device of the I node's nonlinear conductance,
with the extracted core, outside CI.

Reads the code-8 start-up deck that `signoff run bench/design/master_window.toml` left at tt
(build/signoff/micora-master-window/spec/master/tt), finds the conductance's devices in the
extracted netlist by their sizes and nets, and reruns the deck once with no offset and once for each
device with OFFSET volts in series with its gate (the same as its threshold lowered by OFFSET).
Prints the settled amplitude (mean cycle peak over the last 3 us) of each run and each device's
expected one-sigma share of the amplitude, from the kit's threshold mismatch for nfet_01v8 (the
combined models' continuous/models_fet.spice: 3.356 mV um over sqrt(L W mult), times its small-size
factors). The kit draws threshold mismatch only. Runs go in build/nlc_offsets, two at a time.

Usage: python3 bench/design/nlc_offsets.py [RUN_FOLDER]
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from window_rerun import core_lines, rerun

OFFSET = 0.003
PELGROM = 3.356e-3
OUT = "build/nlc_offsets"
# device: (W, L, drain, gate) in the extracted netlist; None is a net found from another device
PATTERN = {
    "XM1a": (8, 0.5, "vco_ip", "vco_in"),
    "XM1b": (8, 0.5, "vco_in", "vco_ip"),
    "XM3a": (10, 0.5, "vco_ip", "vco_ip"),
    "XM3b": (10, 0.5, "vco_in", "vco_in"),
    "XM5a": (2.86, 0.75, None, "vco_ip"),
    "XM5b": (2.86, 0.75, None, "vco_in"),
}


def params(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def find_devices(lines):
    devices = {}
    core = core_lines(lines)
    for k in core:
        line = lines[k]
        words = line.split()
        if not words or words[0][0] not in "Xx" or "nfet_01v8" not in line:
            continue
        p = params(words)
        w, l = float(p.get("w", 0)), float(p.get("l", 0))
        for name, (pw, pl, drain, gate) in PATTERN.items():
            if math.isclose(w, pw) and math.isclose(l, pl) and words[2] == gate and (drain is None or words[1] == drain):
                devices.setdefault(name, []).append(k)
    found = {name: ks[0] for name, ks in devices.items() if len(ks) == 1}
    if set(found) != set(PATTERN):
        raise SystemExit(f"conductance devices not found once each: {devices}")
    # the tail under the pair and the diode pair's sources, then their current sources on vbn
    tail = lines[found["XM1a"]].split()[3]
    sources = {"XM2": tail, "XM4a": lines[found["XM3a"]].split()[3], "XM4b": lines[found["XM3b"]].split()[3]}
    for name, node in sources.items():
        hits = [k for k in core if lines[k].split()[1:3] == [node, "vbn"] and "nfet_01v8" in lines[k]]
        if len(hits) != 1:
            raise SystemExit(f"{name}: {len(hits)} devices from {node} with gate vbn")
        found[name] = hits[0]
    return found


def sigma_v(line):
    p = params(line.split())
    w, l, mult = float(p["w"]), float(p["l"]), float(p.get("mult", 1))
    size = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return PELGROM * size / math.sqrt(w * l * mult)


def run(folder, lines, name, index):
    cells = list(lines)
    if index is not None:
        words = cells[index].split()
        gate, words[2] = words[2], f"gofs_{name}"
        cells[index] = " ".join(words)
        cells.insert(index + 1, f"vofs_{name} gofs_{name} {gate} dc {OFFSET}")
    return rerun(folder, cells, "8", name, OUT)


def main():
    folder = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/micora-master-window/spec/master/tt")
    with open(os.path.join(folder, "cells.spice")) as source:
        lines = source.read().splitlines()
    devices = find_devices(lines)
    jobs = [("none", None)] + sorted(devices.items())
    with ThreadPoolExecutor(max_workers=2) as pool:
        amplitudes = dict(zip([name for name, _ in jobs], pool.map(lambda job: run(folder, lines, *job), jobs)))
    base = amplitudes.pop("none")
    print(f"amplitude_mv = {base * 1e3:.3f}")
    total = 0.0
    for name, index in sorted(devices.items()):
        slope = (amplitudes[name] - base) / OFFSET
        share = slope * sigma_v(lines[index])
        total += share ** 2
        print(f"{name}: {amplitudes[name] * 1e3:.3f} mV with {OFFSET * 1e3:g} mV on the gate, "
              f"sigma_vth {sigma_v(lines[index]) * 1e3:.2f} mV, one-sigma share {share * 1e3:+.2f} mV")
    print(f"one_nlc_sigma_mv = {math.sqrt(total) * 1e3:.2f}")


if __name__ == "__main__":
    main()
