"""Datasheet plots from a sign-off run, written to doc/NAME.png with the run's name in the title.

Usage: python3 bench/design/plots.py BUILD_FOLDER "run name" [--only NAME]...
BUILD_FOLDER is a sign-off run's build/signoff/NAME folder. Nothing is written unless every file
that the chosen plots read is present and readable.
"""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]
import im3
import noise
import trim
from micora import measure
from micora.errors import MeasurementError
from micora.spice import read_measures, read_wrdata, require

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "slow_hot": "tab:orange", "fast_cold": "tab:purple",
           "fast_hot": "tab:red"}
SIZE = (6.4, 3.6)
DPI = 100
TITLE_SIZE = 9
SPECTRUM_STEP = 5e-9
DIE_COLUMNS = ("die", "code", "vtune_v", "image_rejection_db", "centre_error_pct",
               "centre_error_untrimmed_pct", "ripple_db")


def run_folder(folder, bench, corner, *names):
    """spec/bench/corner of the run, which must hold every file in names."""
    path = os.path.join(folder, "spec", bench, corner)
    for name in names:
        if not os.path.isfile(os.path.join(path, name)):
            raise MeasurementError(f"missing {os.path.join(path, name)}")
    return path


def record(path, *names):
    data = read_wrdata(path)
    for name in names:
        if name not in data:
            raise MeasurementError(f"{path} has no column {name} (found {', '.join(data)})")
    return data


def sweep_gain(path, sweep):
    """Frequency and complex I-output gain of a filter_response record, which must cover sweep."""
    data = record(path, "frequency", "h")
    f = np.real(data["frequency"])
    start, stop, points = sweep
    if f.size != points or abs(f[0] - start) > 1 or abs(f[-1] - stop) > 1:
        raise MeasurementError(f"{path}: {f.size} points from {f[0]:g} to {f[-1]:g} Hz, "
                               f"expected {points} from {start:g} to {stop:g} Hz")
    return f, data["h"]


def figure_with(run, title, *args, **kwargs):
    figure, axes = plt.subplots(*args, figsize=SIZE, layout="constrained", **kwargs)
    figure.suptitle(f"{title} ({run})", fontsize=TITLE_SIZE)
    return figure, axes


# locked and trimmed response at the corners

def response_corners(folder, run):
    responses = {}
    for corner in CORNERS:
        path = run_folder(folder, "trim", corner, "trimmed_pos.txt", "trimmed_neg.txt")
        f, positive = sweep_gain(os.path.join(path, "trimmed_pos.txt"), trim.SWEEP)
        _, negative = sweep_gain(os.path.join(path, "trimmed_neg.txt"), trim.SWEEP)
        responses[corner] = f, positive, negative

    figure, axis = figure_with(run, "Locked and trimmed filter, I output")
    for corner, (f, positive, negative) in responses.items():
        colour = COLOURS[corner]
        axis.plot(f / 1e6, 20 * np.log10(np.abs(positive)), color=colour, lw=1, label=f"{corner}, +f")
        axis.plot(f / 1e6, 20 * np.log10(np.abs(negative)), color=colour, lw=1, ls="--", label=f"{corner}, -f")
    axis.set_xlim(trim.SWEEP[0] / 1e6, trim.SWEEP[1] / 1e6)
    axis.set_ylim(-60, 5)
    axis.set_xlabel("|frequency| (MHz)")
    axis.set_ylabel("I output gain (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="lower center")
    return figure


# whole circuit from power-up

def top_tt(folder, run):
    path = os.path.join(run_folder(folder, "top", "tt", "top.txt"), "top.txt")
    data = record(path, "time", "vtune_f", "vco", "lock")
    t = data["time"] * 1e6

    figure, (upper, middle, lower) = figure_with(run, "Whole circuit at tt from power-up", 3, 1, sharex=True,
                                                 height_ratios=(2, 2, 1))
    upper.plot(t, data["vtune_f"], lw=0.8)
    upper.set_ylabel("V_TUNE (V)", fontsize=8)
    upper.set_ylim(1.1, 1.5)
    middle.plot(t, data["vco"] * 1e3, lw=0.3)
    middle.set_ylabel("master I (mV)", fontsize=8)
    middle.set_ylim(-80, 80)
    lower.plot(t, data["lock"], lw=0.8, color="tab:red")
    lower.set_ylabel("lock (V)", fontsize=8)
    lower.set_xlabel("time from power-up (us)")
    lower.set_xlim(t[0], t[-1])
    return figure


# two-tone spectrum at the worst corner

def spectrum(t, x, start, stop, step=SPECTRUM_STEP):
    """Peak amplitude per bin of x over [start, stop), resampled every step, with a periodic Hann
    window. A tone with a whole number of periods in the window reads its own amplitude in its bin
    and leaks only into the two bins beside it."""
    count = int(round((stop - start) / step))
    if start < t[0] or start + count * step > t[-1] or count < 16:
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")
    samples = np.interp(start + step * np.arange(count), t, x)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    amplitude = 2 * np.abs(np.fft.rfft(samples * window)) / window.sum()
    return np.fft.rfftfreq(count, step), amplitude


def im3_spectrum(folder, run):
    figures = {}
    for corner in CORNERS:
        log = os.path.join(run_folder(folder, "im3", corner, "command.log"), "command.log")
        try:
            figures[corner], = require(read_measures(Path(log).read_text(errors="replace")), ["im3_dbc"])
        except MeasurementError as error:
            raise MeasurementError(f"{log}: {error}") from None
    worst = max(figures, key=figures.get)
    path = os.path.join(run_folder(folder, "im3", worst, "im3.txt"), "im3.txt")
    data = record(path, "time", "out_i")
    f, amplitude = spectrum(data["time"], data["out_i"], im3.SETTLE, im3.SETTLE + im3.WINDOW)

    def level(frequency):
        return amplitude[int(np.argmin(np.abs(f - frequency)))]

    tones = (im3.F1, im3.F2)
    products = (2 * im3.F1 - im3.F2, 2 * im3.F2 - im3.F1)
    carrier = min(level(tone) for tone in tones)
    if carrier <= 0:
        raise MeasurementError(f"{path}: no tone at {im3.F1:g} or {im3.F2:g} Hz")
    dbc = 20 * np.log10(np.maximum(amplitude, carrier * 1e-9) / carrier)

    figure, axis = figure_with(run, f"Two-tone IM3 at {worst}, the worst corner, {figures[worst]:.1f} dBc by the bench")
    shown = (f >= 0.5e6) & (f <= 3.5e6)
    axis.plot(f[shown] / 1e6, dbc[shown], lw=0.8, marker=".", ms=3, color="0.3")
    for frequencies, marker, colour, label in ((tones, "v", "tab:blue", "tones"),
                                               (products, "^", "tab:red", "IM3 products")):
        levels = [20 * math.log10(level(frequency) / carrier) for frequency in frequencies]
        axis.plot(np.array(frequencies) / 1e6, levels, ls="none", marker=marker, color=colour, label=label)
        for frequency, value in zip(frequencies, levels):
            axis.annotate(f"{value:.1f}", (frequency / 1e6, value), textcoords="offset points", xytext=(0, 6),
                          ha="center", fontsize=7)
    axis.set_xlim(0.5, 3.5)
    axis.set_ylim(-120, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("I output (dBc, Hann window)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    return figure


# input-referred noise density

def noise_density(folder, run):
    densities = {}
    for corner in CORNERS:
        path = run_folder(folder, "noise", corner, "noise.txt", "ac_pos.txt", "ac_neg.txt")
        f, total, _ = noise.read_noise(path)
        sweep = (noise.F_START, noise.F_STOP, noise.POINTS)
        f_positive, positive = sweep_gain(os.path.join(path, "ac_pos.txt"), sweep)
        f_negative, negative = sweep_gain(os.path.join(path, "ac_neg.txt"), sweep)
        if f.size != f_positive.size or np.any(np.abs(f - f_positive) > 1) or np.any(np.abs(f - f_negative) > 1):
            raise MeasurementError(f"{path}: noise.txt and the ac records have different frequencies")
        gains = np.abs(positive), np.abs(negative)
        densities[corner] = (f, measure.input_noise_density(f, total, *gains),
                             measure.input_noise_uvrms(f, total, *gains, noise.F_START, noise.F_STOP))

    figure, axis = figure_with(run, "Input-referred noise per port, V_TUNE held at lock")
    for corner, (f, density, uvrms) in densities.items():
        axis.plot(f / 1e6, density * 1e9, color=COLOURS[corner], lw=1, label=f"{corner}, {uvrms:.1f} uVrms")
    axis.set_xlim(noise.F_START / 1e6, noise.F_STOP / 1e6)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("noise density (nV/sqrt(Hz))")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    return figure


# trimmed dies

def read_dies(path):
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        missing = [name for name in DIE_COLUMNS if name not in (reader.fieldnames or ())]
        if missing:
            raise MeasurementError(f"{path} lacks the columns {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise MeasurementError(f"{path} has no dies")
    columns = {}
    for name in DIE_COLUMNS:
        try:
            columns[name] = np.array([float(row[name]) for row in rows])
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"{path}: column {name}: {error}") from None
        if not np.all(np.isfinite(columns[name])):
            raise MeasurementError(f"{path}: column {name} holds a value that is not finite")
    if np.unique(columns["die"]).size != len(rows):
        raise MeasurementError(f"{path}: a die is listed twice")
    return columns


def dies_centre(folder, run):
    path = os.path.join(run_folder(folder, "dies", "tt", "dies.csv"), "dies.csv")
    dies = read_dies(path)
    count = dies["die"].size

    figure, (left, right) = figure_with(run, f"Trim of {count} mismatched dies at tt", 1, 2)
    trimmed, untrimmed = dies["centre_error_pct"], dies["centre_error_untrimmed_pct"]
    bins = np.histogram_bin_edges(np.concatenate((trimmed, untrimmed)), bins=30)
    left.hist(untrimmed, bins=bins, color="tab:orange", alpha=0.7, label="untrimmed")
    left.hist(trimmed, bins=bins, color="tab:blue", alpha=0.7, label="trimmed")
    left.set_xlabel("centre-frequency error (%)")
    left.set_ylabel("dies")
    left.legend(fontsize=7)
    right.hist(dies["image_rejection_db"], bins=20, color="tab:blue")
    right.set_xlabel("image rejection after trim (dB)")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    return figure


PLOTS = {"response_corners": response_corners, "top_tt": top_tt, "im3_spectrum": im3_spectrum,
         "noise_density": noise_density, "dies_centre": dies_centre}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run, written to doc/.")
    parser.add_argument("folder", help="the run's build/signoff/NAME folder")
    parser.add_argument("run", help="the run's name, shown in every title")
    parser.add_argument("--only", action="append", choices=PLOTS, metavar="NAME",
                        help=f"draw only this plot (one of {', '.join(PLOTS)}); may be repeated")
    arguments = parser.parse_args(argv)
    if not os.path.isdir(os.path.join(arguments.folder, "spec")):
        raise SystemExit(f"plots: {arguments.folder} is not a sign-off run folder (no spec folder)")

    figures, failures = {}, []
    for name in dict.fromkeys(arguments.only or PLOTS):
        try:
            figures[name] = PLOTS[name](arguments.folder, arguments.run)
        except MeasurementError as error:
            failures.append(f"{name}: {error}")
    if failures:
        raise SystemExit("plots: nothing written\n" + "\n".join(failures))

    os.makedirs("doc", exist_ok=True)
    for name, figure in figures.items():
        figure.savefig(os.path.join("doc", f"{name}.png"), dpi=DPI)
        plt.close(figure)
        print(f"doc/{name}.png")


if __name__ == "__main__":
    main()
