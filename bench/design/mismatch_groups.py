"""Which devices' mismatch sets a mismatch sample's master amplitude, with the extracted core, outside CI.

Reads a start-up deck that `signoff run bench/design/master_window.toml` left for one mismatch
sample (for example build/signoff/micora-master-window/spec/master/tt_sample_7) and reruns it with
the mismatch of one group of devices taken away. The kit draws each device's threshold (and each
MIM capacitor's area) mismatch over sqrt(W L mult), and mult enters nothing else, so a device
given mult=1e12 keeps its draw and its size but loses its mismatch. The other draws are unchanged.

Groups: nlc (both nonlinear conductances: the devices on the master's nodes with the conductance's
sizes, and every device that shares a net of their own with them), core_rest (the rest of the
core), outside (the bias and the slicer), all_core, all, none.

Usage: python3 bench/design/mismatch_groups.py RUN_FOLDER GROUP [CODE]
Prints amplitude_mv (mean cycle peak over the last 3 us). Runs go in build/mismatch_groups.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from window_rerun import core_lines, rerun

OUT = "build/mismatch_groups"
GLOBAL = set("vdd vss vbn vbs vbnc vbp vbpc vcm vco_ip vco_in vco_qp vco_qn vtune vtune_f en "
             "trim0 trim1 trim2 trim3 n2p_i n2n_i n2p_q n2n_q".split())
# the conductance's devices on the master's nodes: the cross-coupled pair, the diode pair, the triode devices
CONDUCTANCE = ((8, 0.5), (10, 0.5), (2.86, 0.75))


def nets(line):
    return [word for word in line.split()[1:] if "=" not in word and not word.startswith("sky130")]


def value(line, key):
    match = re.search(rf"\s{key}=(\S+)", line)
    return float(match.group(1)) if match else None


def groups(lines):
    inside = core_lines(lines)
    core = {k for k in inside if lines[k][:1] in "Xx"}
    nlc = {k for k in core if "nfet_01v8 " in lines[k] and lines[k].split()[2] in ("vco_ip", "vco_in", "vco_qp", "vco_qn")
           and (value(lines[k], "w"), value(lines[k], "l")) in CONDUCTANCE}
    while True:
        local = {net for k in nlc for net in nets(lines[k]) if net not in GLOBAL}
        more = {k for k in core - nlc if any(net in local for net in nets(lines[k]))}
        if not more:
            break
        nlc |= more
    outside = {k for k, line in enumerate(lines) if k not in inside and line[:1] in "Xx" and "sky130_fd_pr" in line}
    return {"nlc": nlc, "core_rest": core - nlc, "outside": outside, "all_core": core, "all": core | outside, "none": set()}


def main(folder, group, code="8"):
    with open(os.path.join(folder, "cells.spice")) as source:
        lines = source.read().splitlines()
    chosen = groups(lines)[group]
    for k in chosen:
        lines[k] = re.sub(r"\smult=\S+", "", lines[k]) + " mult=1e12"
    tag = f"{os.path.basename(os.path.abspath(folder))}_{group}_{code}"
    amplitude = rerun(folder, lines, code, tag, OUT)
    print(f"{group}: {len(chosen)} devices without mismatch")
    print(f"amplitude_mv = {amplitude * 1e3:.2f}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
