"""K_vco and amplitude of the master at its 2 MHz point, three corners, trim codes 0 and 15.

Writes doc/kvco.md and the record that loop_margin.py reads.
"""

import json
import os
import resource
import subprocess
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "bench", "design"))
from master_corners import KVCO_RECORD, T_EN, sweep

DOC = os.path.join("doc", "kvco.md")


def main():
    results = sweep()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    record = []
    rows = []
    for (corner, code), values in results.items():
        record.append({"corner": corner, "code": code, **values})
        rows.append(f"| {corner} | {code} | {values['vtune']:.3f} | {values['kvco'] / 1e6:.2f} "
                    f"| {values['amplitude'] * 1e3:.1f} | {values['settle'] * 1e6:.1f} "
                    f"| {values['window_shift_pct']:.2f} |")
        print(f"{corner}_{code}: vtune {values['vtune']:.4f} V, kvco {values['kvco'] / 1e6:.3f} MHz/V, "
              f"amplitude {values['amplitude'] * 1e3:.2f} mV, settled {values['settle'] * 1e6:.2f} us after en, "
              f"frequency shift over 30 to 45 mV {values['window_shift_pct']:.3f}%")
    with open(KVCO_RECORD, "w") as out:
        json.dump(record, out, indent=1)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    lines = [
        "# Master VCO at its 2 MHz point",
        "",
        f"Written by bench/design/kvco.py at commit {commit}. Each row is the master alone with the real bias "
        f"block and the slicer, V_TUNE held, en rising {T_EN * 1e6:.0f} us after the supply ramp starts. "
        "V_TUNE at 2 MHz is found by the secant method, K_vco is the slope between points 10 mV either side, "
        "the amplitude is the mean differential cycle peak of the last 4 us of 16 us, and the settling time "
        "is from en until every cycle peak stays within 5% of that. The last column is the frequency change "
        "between 30 and 45 mV of amplitude, from a second run with 1 uS across each node.",
        "",
        "| corner | code | V_TUNE (V) | K_vco (MHz/V) | amplitude (mV) | settled after en (us) "
        "| frequency shift, 30 to 45 mV (%) |",
        "|---|---|---|---|---|---|---|",
    ] + rows + [""]
    with open(DOC, "w") as doc:
        doc.write("\n".join(lines))


if __name__ == "__main__":
    main()
