"""Master amplitude, settling and frequency shift over the amplitude window at codes 0, 8 and 15.

V_TUNE is held near each code's 2 MHz point (from the K_vco record when one exists, else the
values below), so this is quicker than kvco.py, which searches for it.
"""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.getcwd(), "bench", "design"))
from common import CORNERS
from master_corners import KVCO_RECORD, amplitude_point

# 2 MHz points of codes 0 and 15 from the last kvco.py table, code 8 halfway
VTUNE = {("tt", 0): 1.274, ("tt", 15): 1.371, ("slow_cold", 0): 1.213, ("slow_cold", 15): 1.337,
         ("fast_hot", 0): 1.321, ("fast_hot", 15): 1.403}
CODES = (0, 8, 15)


def vtune(corner, code):
    table = dict(VTUNE)
    if os.path.exists(KVCO_RECORD):
        table.update({(row["corner"], row["code"]): row["vtune"] for row in json.load(open(KVCO_RECORD))})
    if code == 8:
        return round((table[(corner, 0)] + table[(corner, 15)]) / 2, 4)
    return table[(corner, code)]


def main():
    corners = sys.argv[1:] or CORNERS
    jobs = [(corner, code) for corner in corners for code in CODES]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("MICORA_JOBS", "2"))) as pool:
        results = pool.map(lambda job: amplitude_point(*job, vtune(*job)), jobs)
        for (corner, code), values in zip(jobs, results):
            print(f"{corner} code {code}: vtune {vtune(corner, code):.4f} V, f {values['f'] / 1e6:.4f} MHz, "
                  f"amplitude {values['amplitude'] * 1e3:.2f} mV, settled {values['settle'] * 1e6:.2f} us "
                  f"after en, frequency shift over 30 to 45 mV {values['window_shift_pct']:.3f}%", flush=True)


if __name__ == "__main__":
    main()
