"""Longer records on the Verilog-A model, outside CI: the locked response over the trim codes and a
wide sweep, and the production trim over 1000 mismatched dies.

Usage: python3 bench/model_records.py [FOLDER] [--sigma-unit S] [--sigma-mim S] [--dies N]
The parameters are the model's defaults (the design's values). Results go in FOLDER
(build/model-records by default): CSV files, a plot and summary.txt.
"""

import argparse
import csv
import math
import os
import resource
import subprocess
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.getcwd())
from micora import model
from micora.errors import MeasurementError

# One sigma of a unit's Gm and of one 1.82 pF MIM unit. Neither is measured yet: the unit's figure
# is about twice what the kit's threshold mismatch gives its triode device and tails.
SIGMA_UNIT = 0.005
SIGMA_MIM = 0.002
DIES = 1000
WIDE = (0.05e6, 8e6, 796)
WIDE_CODES = (0, 8, 15)
STRETCH_DB = 35.0


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def write_csv(path, header, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(header)
        writer.writerows(rows)


def codes_record(parameters, folder, lines):
    rows = []
    responses = {}
    for code in range(16):
        try:
            responses[code] = model.locked_response(parameters, code, folder=folder, name=f"code{code}")
        except MeasurementError as error:
            lines.append(f"code {code}: FAILED ({error})")
    if 8 not in responses:
        lines.append("codes: no figure at code 8, so no ratios")
        return
    reference = responses[8].centre_hz
    lines.append("code  vtune_v  centre_mhz  ratio_to_8  expected  ripple_db  image_rejection_db")
    for code, response in responses.items():
        ratio = response.centre_hz / reference
        expected = 1 + parameters.cm_step * (code - 8)
        rows.append([code, f"{response.vtune:.6f}", f"{response.centre_hz:.1f}", f"{ratio:.5f}", f"{expected:.2f}",
                     f"{response.ripple_db:.3f}", f"{response.image_rejection_db:.3f}"])
        lines.append(f"{code:4d}  {response.vtune:.4f}  {response.centre_hz / 1e6:10.5f}  {ratio:10.5f}  "
                     f"{expected:8.2f}  {response.ripple_db:9.3f}  {response.image_rejection_db:18.3f}")
    write_csv(os.path.join(folder, "codes.csv"),
              ["code", "vtune_v", "centre_hz", "ratio_to_code_8", "expected_ratio", "ripple_db", "image_rejection_db"],
              rows)
    worst = max(abs(float(row[3]) / float(row[4]) - 1) for row in rows)
    lines.append(f"centre ratio against 1 + {parameters.cm_step:g} (code - 8): worst {worst * 100:.3f}%")


def wide_record(parameters, folder, lines):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for code in WIDE_CODES:
        try:
            vtune, ((f, pos), (_, neg)) = model.locked_filter_response(parameters, code, WIDE, WIDE, folder=folder,
                                                                       name=f"wide{code}")
        except MeasurementError as error:
            lines.append(f"wide sweep at code {code}: FAILED ({error})")
            continue
        pos_db, neg_db = 20 * np.log10(np.abs(pos)), 20 * np.log10(np.abs(neg))
        write_csv(os.path.join(folder, f"wide_code{code}.csv"), ["frequency_hz", "gain_pos_db", "gain_neg_db"],
                  [[f"{x:.1f}", f"{a:.4f}", f"{b:.4f}"] for x, a, b in zip(f, pos_db, neg_db)])
        frequency = np.concatenate((-f[::-1], f))
        gain = np.concatenate((neg_db[::-1], pos_db))
        axis.plot(frequency / 1e6, gain, lw=0.9, label=f"code {code}, V_TUNE {vtune:.3f} V")
        peak = pos_db.max()
        worst_image = neg_db.max()
        at_six = pos_db[np.argmin(np.abs(f - 6e6))]
        lines.append(f"wide sweep at code {code}: peak {peak:.2f} dB at {f[np.argmax(pos_db)] / 1e6:.3f} MHz, "
                     f"largest negative-frequency gain {worst_image:.2f} dB, gain at +6 MHz {at_six:.2f} dB")
    axis.set_xlabel("input frequency (MHz), negative is the image side")
    axis.set_ylabel("I output gain (dB)")
    axis.set_ylim(-70, 5)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    figure.suptitle(f"Model, locked response at three trim codes ({commit()})", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "wide.png"), dpi=120)
    plt.close(figure)


def dies_record(parameters, sigma_unit, sigma_mim, count, folder, lines):
    dies = model.draw_dies(count, sigma_unit, sigma_mim)
    work = os.path.join(folder, "dies")
    model.compile_model(work)
    rows, results, failures = [], [], []
    for index, mismatch in enumerate(dies):
        try:
            result = model.run_die(parameters, mismatch, work, f"die{index:04d}")
        except MeasurementError as error:
            failures.append(index)
            rows.append([index, "FAILED", str(error).replace("\n", " ")])
            continue
        results.append(result)
        rows.append([index, result.code, f"{result.vtune:.6f}", f"{result.image_rejection_db:.3f}",
                     f"{result.centre_error_pct:.4f}", f"{result.centre_error_untrimmed_pct:.4f}",
                     f"{result.ripple_db:.3f}", " ".join(str(step[0]) for step in result.history)])
    write_csv(os.path.join(folder, "dies.csv"),
              ["die", "code", "vtune_v", "image_rejection_db", "centre_error_pct", "centre_error_untrimmed_pct",
               "ripple_db", "codes_read"], rows)
    lines.append(f"dies: {count} drawn (seed {model.DIE_SEED}), sigma_unit {sigma_unit:g}, sigma_mim {sigma_mim:g}, "
                 f"{len(failures)} failed" + (f" (dies {failures[:10]})" if failures else ""))
    if not results:
        return
    rejection = np.array([r.image_rejection_db for r in results])
    trimmed = np.array([r.centre_error_pct for r in results])
    untrimmed = np.array([r.centre_error_untrimmed_pct for r in results])
    ripple = np.array([r.ripple_db for r in results])
    codes = np.bincount([r.code for r in results], minlength=16)
    lines.append(f"image rejection after trim: worst {rejection.min():.2f} dB, 1st percentile "
                 f"{np.percentile(rejection, 1):.2f}, median {np.median(rejection):.2f}, "
                 f"{np.count_nonzero(rejection < STRETCH_DB)} dies under {STRETCH_DB:g} dB, "
                 f"{np.count_nonzero(rejection < 30)} under 30 dB")
    lines.append(f"centre error before trim: {untrimmed.min():+.3f} to {untrimmed.max():+.3f}%, "
                 f"sigma {untrimmed.std():.3f}%")
    lines.append(f"centre error after trim: worst {np.abs(trimmed).max():.3f}%, sigma {trimmed.std():.3f}%")
    lines.append(f"ripple after trim: worst {ripple.max():.3f} dB")
    lines.append("codes chosen (0 to 15): " + " ".join(str(n) for n in codes))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default="build/model-records")
    parser.add_argument("--sigma-unit", type=float, default=SIGMA_UNIT)
    parser.add_argument("--sigma-mim", type=float, default=SIGMA_MIM)
    parser.add_argument("--dies", type=int, default=DIES)
    args = parser.parse_args()
    folder = args.folder
    os.makedirs(folder, exist_ok=True)
    parameters = model.ModelParameters()
    lines = [f"Micora model records, commit {commit()}", f"parameters: {parameters}"]

    codes_record(parameters, folder, lines)
    wide_record(parameters, folder, lines)

    # the sign-off's 200 dies, timed alone
    start, clock = cpu_seconds(), time.monotonic()
    try:
        model.run_dies(parameters, args.sigma_unit, args.sigma_mim, 200, folder=os.path.join(folder, "dies200"))
        lines.append(f"200 dies: {cpu_seconds() - start:.1f} CPU s, {time.monotonic() - clock:.1f} s")
    except MeasurementError as error:
        lines.append(f"200 dies: FAILED ({error})")

    start = cpu_seconds()
    dies_record(parameters, args.sigma_unit, args.sigma_mim, args.dies, folder, lines)
    lines.append(f"{args.dies} dies: {cpu_seconds() - start:.1f} CPU s")

    text = "\n".join(lines) + "\n"
    with open(os.path.join(folder, "summary.txt"), "w") as out:
        out.write(text)
    print(text, end="")
    if any("FAILED" in line for line in lines):
        sys.exit(1)


if __name__ == "__main__":
    main()
