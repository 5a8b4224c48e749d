"""Longer records on the Verilog-A model, outside CI, with the parameters that a sign-off run fitted.

Usage: python3 bench/model_records.py RUN [FOLDER] [--dies N]
"""

import argparse
import csv
import dataclasses
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure, model
from micora.benches import TONE_PEAK, TONE_SETTLE, TWO_TONES
from micora.errors import MeasurementError, SimulationError
from micora.ladder import F0_HZ
from micora.spice import read_measures, require

CORNER_ORDER = ("tt", "slow_cold", "fast_hot")
DIES = 1000
STRETCH_DB = 35.0
WIDE = (0.05e6, 8e6, 796)
WIDE_CODES = (0, 8, 15)

# peak volts per tone
IM3_LEVELS = (0.01, 0.015, 0.02, 0.03, 0.05, 0.07, 0.1)
COMPRESSION_START = 0.01
COMPRESSION_STEP_DB = 1.0
COMPRESSION_STOP_DB = 3.0
COMPRESSION_MAX = 2.0

# long spectrum: 200 us puts every line on a 5 kHz bin
SPECTRUM_LENGTH = 200e-6
SPECTRUM_RATE = 40e6
SPECTRUM_SPAN = 10e6
SPECTRUM_CLEAR_BINS = 6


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


def db(x):
    return 20 * math.log10(x)


def decks(folder):
    return os.path.join(folder, "decks")


# the sign-off run

def bench_log(run, bench, corner):
    path = Path(run) / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    return path, path.read_text(errors="replace")


def run_corners(run):
    """The corners at which the run holds the model bench's log, in the specification's order."""
    found = sorted(path.parent.name for path in (Path(run) / "spec" / "model").glob("*/command.log"))
    if not found:
        raise MeasurementError(f"{run}: the run holds no model bench")
    return sorted(found, key=lambda corner: (CORNER_ORDER.index(corner) if corner in CORNER_ORDER
                                             else len(CORNER_ORDER), corner))


@dataclasses.dataclass
class Corner:
    name: str
    parameters: model.ModelParameters
    vl_small_signal: float
    sigmas: tuple = None
    transistor_im3_dbc: float = None


def read_corner(run, name, lines):
    path, text = bench_log(run, "model", name)
    parameters = model.bench_parameters(text, str(path))
    vl_small, = require(read_measures(text), ["vl_small_signal"])
    corner = Corner(name, parameters, vl_small)
    lines.append(f"{name}: parameters from {path}: " + ", ".join(f"{field.name} {getattr(parameters, field.name):.6g}"
                                                                 for field in dataclasses.fields(parameters)))
    lines.append(f"{name}: vl {parameters.vl:.4f} V fitted over the unit's DC sweep, {vl_small:.4f} V from its cubic "
                 "term near zero")
    dies_log = Path(run) / "spec" / "dies" / name / "command.log"
    if dies_log.is_file():
        corner.sigmas = model.bench_sigmas(dies_log.read_text(errors="replace"), str(dies_log))
        lines.append(f"{name}: sigma_unit {corner.sigmas[0] * 100:.4f}%, sigma_mim {corner.sigmas[1] * 100:.4f}% "
                     f"from {dies_log}")
    im3_log = Path(run) / "spec" / "im3" / name / "command.log"
    if im3_log.is_file():
        corner.transistor_im3_dbc, = require(read_measures(im3_log.read_text(errors="replace")), ["im3_dbc"])
    return corner


# records

def im3_record(corner, folder, lines):
    small = dataclasses.replace(corner.parameters, vl=corner.vl_small_signal) \
        if math.isfinite(corner.vl_small_signal) else None
    rows, fitted = [], {}
    for level in IM3_LEVELS:
        im3, _ = model.two_tone_im3(corner.parameters, level, folder=decks(folder), name=f"im3_{level * 1e3:.1f}mv")
        fitted[level] = im3
        row = [f"{level * 1e3:g}", f"{im3:.2f}", f"{level * 10 ** (-im3 / 40) * 1e3:.1f}"]
        if small:
            other, _ = model.two_tone_im3(small, level, folder=decks(folder),
                                             name=f"im3_small_{level * 1e3:.1f}mv")
            row.append(f"{other:.2f}")
        rows.append(row)
    write_csv(os.path.join(folder, "im3.csv"),
              ["tone_mv", "im3_dbc", "iip3_mv", "im3_dbc_vl_small_signal"][:len(rows[0])], rows)
    lines.append(f"{corner.name}: IM3 (dBc) at " + ", ".join(f"{row[0]} mV {row[1]}" for row in rows))
    if small:
        lines.append(f"{corner.name}: IM3 (dBc) with vl {corner.vl_small_signal:.4f} V at "
                     + ", ".join(f"{row[0]} mV {row[3]}" for row in rows))
    slope = (fitted[0.03] - fitted[0.01]) / db(3)
    lines.append(f"{corner.name}: IM3 rises {slope:.2f} dB per dB from 10 to 30 mV; input IP3 from 10 mV "
                 f"{rows[0][2]} mV peak per tone")
    if corner.transistor_im3_dbc is not None:
        lines.append(f"{corner.name}: at 30 mV the model gives {fitted[0.03]:.2f} dBc and the transistor im3 bench "
                     f"{corner.transistor_im3_dbc:.2f} dBc, {fitted[0.03] - corner.transistor_im3_dbc:+.2f} dB apart")


def compression(parameters, folder, tag):
    """Gains of one 2 MHz tone from COMPRESSION_START up in COMPRESSION_STEP_DB steps, until the gain has
    fallen COMPRESSION_STOP_DB."""
    levels, gains = [], []
    level = COMPRESSION_START
    while level <= COMPRESSION_MAX:
        gain, _ = model.tone_gain(parameters, level, F0_HZ, folder=decks(folder),
                                  name=f"{tag}_{level * 1e3:.1f}mv")
        levels.append(level)
        gains.append(gain)
        if db(gain / gains[0]) < -COMPRESSION_STOP_DB:
            break
        level *= 10 ** (COMPRESSION_STEP_DB / 20)
    return levels, gains


def compression_record(corner, folder, lines):
    levels, gains = compression(corner.parameters, folder, "tone")
    write_csv(os.path.join(folder, "compression.csv"), ["tone_mv", "gain", "gain_change_db"],
              [[f"{x * 1e3:.3f}", f"{g:.6f}", f"{db(g / gains[0]):.4f}"] for x, g in zip(levels, gains)])
    point = measure.compression_point(levels, gains)
    lines.append(f"{corner.name}: gain at 2 MHz {db(gains[0]):.2f} dB at {levels[0] * 1e3:g} mV, 1 dB compression at "
                 f"{point * 1e3:.1f} mV peak input ({len(levels)} levels)")
    if math.isfinite(corner.vl_small_signal):
        small = dataclasses.replace(corner.parameters, vl=corner.vl_small_signal)
        levels, gains = compression(small, folder, "tone_small")
        lines.append(f"{corner.name}: with vl {corner.vl_small_signal:.4f} V, 1 dB compression at "
                     f"{measure.compression_point(levels, gains) * 1e3:.1f} mV peak input ({len(levels)} levels)")


def spectrum_record(corner, folder, lines):
    run = model.locked_transient(corner.parameters, 8, TWO_TONES, TONE_PEAK, TONE_SETTLE + SPECTRUM_LENGTH + 0.2e-6,
                                 folder=decks(folder), name="spectrum")
    f, amplitude = measure.complex_spectrum(run.time, run.out_i, run.out_q, TONE_SETTLE,
                                            TONE_SETTLE + SPECTRUM_LENGTH, SPECTRUM_RATE)
    f1, f2 = TWO_TONES
    tone = min(measure.spectral_line(f, amplitude, f1), measure.spectral_line(f, amplitude, f2))
    named = {"tones": (f1, f2), "tone images": (-f1, -f2), "IM3": (2 * f1 - f2, 2 * f2 - f1),
             "IM3 images": (f2 - 2 * f1, f1 - 2 * f2), "IM5": (3 * f1 - 2 * f2, 3 * f2 - 2 * f1)}
    readings = {key: max(measure.spectral_line(f, amplitude, x) for x in pair) for key, pair in named.items()}

    inside = np.abs(f) <= SPECTRUM_SPAN
    step = f[1] - f[0]
    clear = inside.copy()
    for pair in named.values():
        for x in pair:
            clear &= np.abs(f - x) > SPECTRUM_CLEAR_BINS * step
    other = int(np.argmax(np.where(clear, np.abs(amplitude), 0)))
    level = 20 * np.log10(np.maximum(np.abs(amplitude[inside]), 1e-30) / tone)
    write_csv(os.path.join(folder, "spectrum.csv"), ["frequency_hz", "dbc"],
              [[f"{x:.0f}", f"{y:.2f}"] for x, y in zip(f[inside], level)])

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(f[inside] / 1e6, level, lw=0.5)
    axis.set_xlabel("frequency of I + jQ (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-160, 5)
    axis.grid(True, lw=0.3)
    figure.suptitle(f"Model at {corner.name}, two tones of {TONE_PEAK * 1e3:g} mV, {SPECTRUM_LENGTH * 1e6:g} us "
                    f"({commit()})", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "spectrum.png"), dpi=120)
    plt.close(figure)

    lines.append(f"{corner.name}: {SPECTRUM_LENGTH * 1e6:g} us spectrum at {TONE_PEAK * 1e3:g} mV, dBc: "
                 + ", ".join(f"{key} {db(value / tone):.2f}" for key, value in readings.items() if key != "tones")
                 + f", largest other line {db(abs(amplitude[other]) / tone):.2f} at {f[other] / 1e6:+.3f} MHz")
    lines.append(f"{corner.name}: IM3 of the long record by the two-tone fit "
                 f"{measure.im3_dbc(run.time, run.out_i, f1, f2, TONE_SETTLE, TONE_SETTLE + SPECTRUM_LENGTH):.2f} dBc")


def codes_record(corner, folder, lines):
    parameters = corner.parameters
    rows = []
    responses = {}
    for code in range(16):
        try:
            responses[code] = model.locked_response(parameters, code, folder=decks(folder), name=f"code{code}")
        except MeasurementError as error:
            lines.append(f"{corner.name}: code {code}: FAILED ({error})")
    if 8 not in responses:
        lines.append(f"{corner.name}: codes: FAILED, no figure at code 8, so no ratios")
        return
    reference = responses[8].centre_hz
    lines.append(f"{corner.name}: code  vtune_v  centre_mhz  ratio_to_8  expected  ripple_db  image_rejection_db")
    for code, response in responses.items():
        ratio = response.centre_hz / reference
        expected = 1 + parameters.cm_step * (code - 8)
        rows.append([code, f"{response.vtune:.6f}", f"{response.centre_hz:.1f}", f"{ratio:.5f}", f"{expected:.5f}",
                     f"{response.ripple_db:.3f}", f"{response.image_rejection_db:.3f}"])
        lines.append(f"{corner.name}: {code:4d}  {response.vtune:.4f}  {response.centre_hz / 1e6:10.5f}  "
                     f"{ratio:10.5f}  {expected:8.5f}  {response.ripple_db:9.3f}  "
                     f"{response.image_rejection_db:18.3f}")
    write_csv(os.path.join(folder, "codes.csv"),
              ["code", "vtune_v", "centre_hz", "ratio_to_code_8", "expected_ratio", "ripple_db", "image_rejection_db"],
              rows)
    worst = max(abs(float(row[3]) / float(row[4]) - 1) for row in rows)
    lines.append(f"{corner.name}: centre ratio against 1 + {parameters.cm_step:.5g} (code - 8): "
                 f"worst {worst * 100:.3f}%")


def wide_record(corner, folder, lines):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for code in WIDE_CODES:
        try:
            vtune, ((f, pos), (_, neg)) = model.locked_filter_response(corner.parameters, code, WIDE, WIDE,
                                                                       folder=decks(folder), name=f"wide{code}")
        except MeasurementError as error:
            lines.append(f"{corner.name}: wide sweep at code {code}: FAILED ({error})")
            continue
        pos_db, neg_db = 20 * np.log10(np.abs(pos)), 20 * np.log10(np.abs(neg))
        write_csv(os.path.join(folder, f"wide_code{code}.csv"), ["frequency_hz", "gain_pos_db", "gain_neg_db"],
                  [[f"{x:.1f}", f"{a:.4f}", f"{b:.4f}"] for x, a, b in zip(f, pos_db, neg_db)])
        axis.plot(np.concatenate((-f[::-1], f)) / 1e6, np.concatenate((neg_db[::-1], pos_db)), lw=0.9,
                  label=f"code {code}, V_TUNE {vtune:.3f} V")
        lines.append(f"{corner.name}: wide sweep at code {code}: peak {pos_db.max():.2f} dB at "
                     f"{f[np.argmax(pos_db)] / 1e6:.3f} MHz, gain at -8 MHz {neg_db[-1]:.2f} dB, "
                     f"at +6 MHz {pos_db[np.argmin(np.abs(f - 6e6))]:.2f} dB")
    axis.set_xlabel("input frequency (MHz), negative is the image side")
    axis.set_ylabel("I output gain (dB)")
    axis.set_ylim(-70, 5)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    figure.suptitle(f"Model at {corner.name}, locked response at three trim codes ({commit()})", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "wide.png"), dpi=120)
    plt.close(figure)


def dies_record(corner, count, folder, lines):
    sigma_unit, sigma_mim = corner.sigmas
    dies = model.draw_dies(count, sigma_unit, sigma_mim)
    work = os.path.join(folder, "dies")
    model.compile_model(work)
    rows, results, failures = [], [], []
    for index, mismatch in enumerate(dies):
        try:
            result = model.run_die(corner.parameters, mismatch, work, f"die{index:04d}")
        except (MeasurementError, SimulationError) as error:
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
    lines.append(f"{corner.name}: dies: {count} drawn (seed {model.DIE_SEED}), sigma_unit {sigma_unit:.6g}, "
                 f"sigma_mim {sigma_mim:.6g}" + (f", FAILED at {len(failures)} (dies {failures[:10]})" if failures
                                                 else ", none failed"))
    if not results:
        return
    rejection = np.array([r.image_rejection_db for r in results])
    trimmed = np.array([r.centre_error_pct for r in results])
    untrimmed = np.array([r.centre_error_untrimmed_pct for r in results])
    ripple = np.array([r.ripple_db for r in results])
    codes = np.bincount([r.code for r in results], minlength=16)
    lines.append(f"{corner.name}: image rejection after trim: worst {rejection.min():.2f} dB, 1st percentile "
                 f"{np.percentile(rejection, 1):.2f}, median {np.median(rejection):.2f}, "
                 f"{np.count_nonzero(rejection < STRETCH_DB)} dies under {STRETCH_DB:g} dB, "
                 f"{np.count_nonzero(rejection < 30)} under 30 dB")
    lines.append(f"{corner.name}: centre error before trim: {untrimmed.min():+.3f} to {untrimmed.max():+.3f}%, "
                 f"sigma {untrimmed.std():.3f}%")
    lines.append(f"{corner.name}: centre error after trim: worst {np.abs(trimmed).max():.3f}%, "
                 f"sigma {trimmed.std():.3f}%")
    lines.append(f"{corner.name}: ripple after trim: worst {ripple.max():.3f} dB")
    lines.append(f"{corner.name}: codes chosen (0 to 15): " + " ".join(str(n) for n in codes))


def timed(record, corner, lines, *args):
    """Run one record; a failure is written down and the other records go on."""
    start = cpu_seconds()
    try:
        record(*args)
    except (MeasurementError, SimulationError) as error:
        lines.append(f"{corner.name}: {record.__name__}: FAILED ({error})")
    lines.append(f"{corner.name}: {record.__name__}: {cpu_seconds() - start:.1f} CPU s")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the sign-off run's folder (build/signoff/NAME)")
    parser.add_argument("folder", nargs="?", default="build/model-records")
    parser.add_argument("--dies", type=int, default=DIES)
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)
    lines = [f"Micora model records, commit {commit()}, sign-off run {args.run}"]

    corners = []
    try:
        names = run_corners(args.run)
    except MeasurementError as error:
        names = []
        lines.append(f"run: FAILED ({error})")
    for name in names:
        try:
            corners.append(read_corner(args.run, name, lines))
        except MeasurementError as error:
            lines.append(f"{name}: FAILED ({error})")
    if corners and not any(corner.sigmas for corner in corners):
        lines.append(f"dies: FAILED, {args.run} holds no dies bench at {', '.join(c.name for c in corners)}")

    for corner in corners:
        folder = os.path.join(args.folder, corner.name)
        os.makedirs(folder, exist_ok=True)
        model.compile_model(decks(folder))
        timed(im3_record, corner, lines, corner, folder, lines)
        timed(compression_record, corner, lines, corner, folder, lines)
        timed(spectrum_record, corner, lines, corner, folder, lines)
        timed(codes_record, corner, lines, corner, folder, lines)
        timed(wide_record, corner, lines, corner, folder, lines)
        if corner.sigmas:
            timed(dies_record, corner, lines, corner, args.dies, folder, lines)

    text = "\n".join(lines) + "\n"
    with open(os.path.join(args.folder, "summary.txt"), "w") as out:
        out.write(text)
    print(text, end="")
    if any("FAILED" in line for line in lines):
        sys.exit(1)


if __name__ == "__main__":
    main()
