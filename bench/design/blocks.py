"""Bias and tuning-loop block decks at the three corners, with the header and cells each needs."""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "bench", "design"))
from common import CELLS, CORNERS, HEADERS, folder
from micora.spice import run_ngspice

DECKS = {
    "bias_op": ("bias",),
    "charge_pump": ("inverter", "bias", "charge_pump"),
    "pfd": ("inverter", "bias", "charge_pump", "pfd"),
    "loop_filter": ("inverter", "bias", "transconductor", "loop_filter"),
}

# echo lines only; ngspice's own meas lines carry trailing fields
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def deck_text(name, corner):
    with open(os.path.join("bench", "design", f"{name}.sp")) as source:
        title, *rest = source.read().splitlines(keepends=True)
    includes = [f".include {HEADERS}/hdr_{corner}.spice\n"]
    includes += [f".include {CELLS}/{cell}.spice\n" for cell in DECKS[name]]
    return title + "".join(includes) + "".join(rest)


def main(names):
    for name in names:
        path = folder(name)
        for corner in CORNERS:
            log = run_ngspice(deck_text(name, corner), path, f"{name}_{corner}")
            for line in log.splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    print(f"{name}.{corner}.{match.group(1)} = {match.group(2)}")


if __name__ == "__main__":
    main(sys.argv[1:] or list(DECKS))
