"""Deck pieces shared by the design benches of the master VCO and the slicer."""

import os
import sys

sys.path.insert(0, os.getcwd())
from micora.benches import trim_sources
from micora.spice import read_wrdata, run_ngspice

RUNS = os.environ.get("MICORA_DESIGN_RUNS", os.path.join("build", "design"))
HEADERS = os.path.join(os.getcwd(), RUNS, "headers")
CELLS = os.path.join(os.getcwd(), "cells")
IDEAL_BIAS = os.path.join(os.getcwd(), "bench", "design", "ideal_bias.spice")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

VDD = {"tt": 1.8, "slow_cold": 1.71, "fast_hot": 1.89, "slow_hot": 1.71, "fast_cold": 1.89}
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold")

# process, resistor and capacitor corner, temperature, as in the specification's corners
CORNER_MODELS = {"tt": ("tt", "nom", "typical", 27), "slow_cold": ("ss", "high", "high", -40),
                 "fast_hot": ("ff", "low", "low", 85), "slow_hot": ("ss", "high", "high", 85),
                 "fast_cold": ("ff", "low", "low", -40)}


def write_headers():
    """Model headers for the three corners, the same files the sign-off loads."""
    os.makedirs(HEADERS, exist_ok=True)
    for corner, (process, spread, rescap, temperature) in CORNER_MODELS.items():
        models = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{spread}.spice",
                  f"continuous/parameters_cap_{spread}.spice", "continuous/models_global.spice",
                  "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                  "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                  f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                  f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
        lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                 ".param process_mc_factor=1", ".param mismatch_factor=1"]
        lines += [f".include {KIT}/{model}" for model in models]
        lines += [f".temp {temperature}", f".param vdd={VDD[corner]}"]
        with open(os.path.join(HEADERS, f"hdr_{corner}.spice"), "w") as header:
            header.write("\n".join(lines) + "\n")


write_headers()

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

VCO_CELLS = ("transconductor", "nonlinear_conductance", "master_vco")


def folder(bench):
    path = os.path.join(RUNS, bench)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, ".spiceinit"), "w") as init:
        init.write(SPICEINIT)
    return path


def head(title, corner, cells):
    lines = [title, f".include {HEADERS}/hdr_{corner}.spice"]
    lines += [f".include {CELLS}/{name}.spice" for name in cells]
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0", f".include {IDEAL_BIAS}"]
    return "\n".join(lines) + "\n"


def vco_deck(corner, vtune, code, t_stop, t_en, extra="", vectors=""):
    """Master VCO from a low en (the kick) to t_stop; en rises at t_en."""
    return head(f"Master VCO, {corner}, vtune {vtune:.3f} V, code {code}", corner, VCO_CELLS) + f"""
* own supply, so that the master's current is read apart from the bias
vddm vddm 0 {{vdd}}
vt vtune 0 {vtune}
ven en 0 pwl(0 0 {t_en} 0 {t_en + 2e-9} {{vdd}})
{trim_sources(code)}
xvco ip in qp qn vtune en trim0 trim1 trim2 trim3 vcm vbn vbs vbnc vbp vbpc vddm vss master_vco
{extra}
.control
set num_threads=1
tran 5n {t_stop} 0 5n
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let idd = -i(vddm)
set wr_singlescale
set wr_vecnames
wrdata vco.txt vi vq idd v(ip) {vectors}
.endc
.end
"""


def run_vco(path, name, deck):
    """Run a VCO deck in its own subfolder (two may run at once) and return its vectors."""
    sub = os.path.join(path, name)
    os.makedirs(sub, exist_ok=True)
    with open(os.path.join(sub, ".spiceinit"), "w") as init:
        init.write(SPICEINIT)
    run_ngspice(deck, sub, name)
    return read_wrdata(os.path.join(sub, "vco.txt"))
