"""Filter passband at a held V_TUNE: gain at +2 MHz, peak and spread from 1 to 3 MHz, image at -2 MHz.

The held V_TUNE is the master's lock at code 8 from a sign-off run (the im3 bench prints it).

    python3 bench/design/passband.py CORNER VTUNE
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "bench", "design"))
import common  # noqa: E402
from micora.benches import Corner, filter_response  # noqa: E402

LEAVES = ("transconductor", "nonlinear_conductance", "inverter", "slicer", "pfd", "charge_pump",
          "loop_filter", "bias")


def main(corner_name, vtune):
    path = os.path.abspath(common.folder(os.path.join("passband", corner_name)))
    netlist = os.path.join(path, "leaves.spice")
    with open(netlist, "w") as leaves:
        leaves.write("\n".join(f".include {common.CELLS}/{name}.spice" for name in LEAVES) + "\n")
    environ = {"SIGNOFF_CORNER": corner_name, "SIGNOFF_VDD": str(common.VDD[corner_name]),
               "SIGNOFF_DIR": path, "SIGNOFF_HEADER": f"{common.HEADERS}/hdr_{corner_name}.spice",
               "SIGNOFF_NETLIST": netlist}
    corner = Corner(environ)
    f, pos, neg = filter_response(corner, 8, vtune, 1e6, 3e6, 41)
    gain = 20 * np.log10(np.abs(pos))
    at_2 = float(np.interp(2e6, f, gain))
    image = 20 * np.log10(float(np.interp(2e6, f, np.abs(neg))))
    print(f"{corner_name}: V_TUNE {vtune:.4f} V, gain at +2 MHz {at_2:.2f} dB, peak {gain.max():.2f} dB "
          f"at {f[gain.argmax()] / 1e6:.2f} MHz, spread 1 to 3 MHz {gain.max() - gain.min():.2f} dB, "
          f"image rejection at 2 MHz {at_2 - image:.1f} dB")


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]))
