import importlib.util
import math
import struct
import subprocess
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np
import pytest

from micora import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "design" / "plots.py"
specification = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

NAMES = ("response_corners", "top_tt", "im3_spectrum", "noise_density", "dies_centre")

# known answers per corner
POSITIVE_DB = {"tt": -1.0, "slow_cold": -2.0, "slow_hot": -2.5, "fast_cold": -1.5, "fast_hot": -3.0}
NEGATIVE_DB = {"tt": -40.0, "slow_cold": -35.0, "slow_hot": -33.0, "fast_cold": -38.0, "fast_hot": -30.0}
PORT_NV = {"tt": 5.75, "slow_cold": 8.0, "slow_hot": 9.0, "fast_cold": 10.0, "fast_hot": 12.0}
IM3_DBC = {"tt": -50.0, "slow_cold": -43.0, "slow_hot": -48.0, "fast_cold": -49.0, "fast_hot": -47.0}
TONES_V = (0.1, 0.08)
DIES = 200


def write_record(path, columns):
    """A wrdata file as ngspice writes it, a complex vector in two columns of one name."""
    names, values = [], []
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(values), header=" ".join(names), comments=" ", fmt="%.10e")


def write_run(folder, im3_dbc=IM3_DBC):
    spec = folder / "spec"

    # trim
    start, stop, points = plots.trim.SWEEP
    f = np.linspace(start, stop, points)
    for corner in plots.CORNERS:
        for tag, gain_db in (("pos", POSITIVE_DB[corner]), ("neg", NEGATIVE_DB[corner])):
            h = 10 ** (gain_db / 20) * np.exp(1j * np.linspace(0, 3, points))
            write_record(spec / "trim" / corner / f"trimmed_{tag}.txt", {"frequency": f, "h": h})

    # top
    t = np.arange(0, 20e-6, 10e-9)
    write_record(spec / "top" / "tt" / "top.txt",
                 {"time": t, "vco": 0.04 * np.sin(2 * np.pi * 2e6 * t), "vtune_f": 1.3 * (1 - np.exp(-t / 2e-6)),
                  "lock": np.where(t > 9e-6, 1.8, 0.0)})

    # im3: the low product at the corner's figure, the high one 6 dB under it
    t = np.arange(0, plots.im3.SETTLE + plots.im3.WINDOW + 0.2e-6, 2.5e-9)
    f1, f2 = plots.im3.F1, plots.im3.F2
    for corner in plots.CORNERS:
        product = min(TONES_V) * 10 ** (im3_dbc[corner] / 20)
        out = (TONES_V[0] * np.cos(2 * np.pi * f1 * t) + TONES_V[1] * np.cos(2 * np.pi * f2 * t + 1)
               + product * np.cos(2 * np.pi * (2 * f1 - f2) * t) + product / 2 * np.sin(2 * np.pi * (2 * f2 - f1) * t)
               + 0.01)
        write_record(spec / "im3" / corner / "im3.txt", {"time": t, "out_i": out})
        (spec / "im3" / corner / "command.log").write_text(
            f"im3_dbc = {im3_dbc[corner]:.3f}\nvtune_v = 1.3000\ncpu_s = 60.0\n")

    # noise: gains 4 and 2, so the port density is the output's over sqrt(10)
    f = np.linspace(plots.noise.F_START, plots.noise.F_STOP, plots.noise.POINTS)
    for corner in plots.CORNERS:
        out = np.full(f.size, PORT_NV[corner] * 1e-9 * math.sqrt(10))
        folder_noise = spec / "noise" / corner
        write_record(folder_noise / "noise.txt", {"frequency": f, "total": out ** 2, "sources": out ** 2 / 4})
        write_record(folder_noise / "ac_pos.txt", {"frequency": f, "h": np.full(f.size, 4j)})
        write_record(folder_noise / "ac_neg.txt", {"frequency": f, "h": np.full(f.size, -2 + 0j)})

    # dies
    rows = ["die,code,vtune_v,image_rejection_db,centre_error_pct,centre_error_untrimmed_pct,ripple_db"]
    for die in range(DIES):
        share = die / (DIES - 1)
        rows.append(f"{die},9,1.30,{35.5 + share:.3f},{share - 0.5:.4f},{-1.5 - share / 4:.4f},1.1")
    (spec / "dies" / "tt").mkdir(parents=True)
    (spec / "dies" / "tt" / "dies.csv").write_text("\n".join(rows) + "\n")
    return folder


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    yield write_run(tmp_path / "signoff")
    plt.close("all")


def line(axis, label):
    found = [item for item in axis.get_lines() if item.get_label() == label]
    assert len(found) == 1, label
    return found[0]


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_every_plot_written_small_and_named(run):
    plots.main([str(run), "test run"])
    for name in NAMES:
        path = Path("doc") / f"{name}.png"
        assert png_size(path) == (640, 360)
        assert path.stat().st_size < 100_000


def test_response_reads_each_corner_and_sign(run):
    axis = plots.response_corners(str(run), "test run").axes[0]
    for corner in plots.CORNERS:
        assert line(axis, f"{corner}, +f").get_ydata() == pytest.approx(POSITIVE_DB[corner], abs=1e-6)
        assert line(axis, f"{corner}, -f").get_ydata() == pytest.approx(NEGATIVE_DB[corner], abs=1e-6)


def test_top_draws_the_lock_pin(run):
    figure = plots.top_tt(str(run), "test run")
    assert len(figure.axes) == 3
    lock = figure.axes[2].get_lines()[0].get_ydata()
    assert lock.min() == 0.0 and lock.max() == 1.8
    assert "test run" in figure.get_suptitle()


@pytest.mark.parametrize("worst, figures", [
    ("slow_cold", {"tt": -50.0, "slow_cold": -43.0, "slow_hot": -48.0, "fast_cold": -49.0, "fast_hot": -47.0}),
    ("fast_hot", {"tt": -50.0, "slow_cold": -47.0, "slow_hot": -48.0, "fast_cold": -49.0, "fast_hot": -43.0})])
def test_im3_spectrum_at_the_worst_corner(tmp_path, worst, figures):
    folder = write_run(tmp_path, figures)
    axis = plots.im3_spectrum(str(folder), "test run").axes[0]
    assert f"at {worst}," in axis.figure.get_suptitle()
    # levels against the weaker tone, as im3_dbc gives them
    assert line(axis, "tones").get_ydata() == pytest.approx([20 * math.log10(TONES_V[0] / TONES_V[1]), 0], abs=0.02)
    assert line(axis, "IM3 products").get_ydata() == pytest.approx([-43.0, -49.02], abs=0.05)
    assert "Hann" in axis.get_ylabel()
    plt.close("all")


def test_spectrum_reads_a_tone_amplitude_in_its_bin():
    t = np.arange(0, 12e-6, 5e-9)
    f, amplitude = plots.spectrum(t, 0.3 * np.sin(2 * np.pi * 1.7e6 * t) + 0.2, 1e-6, 11e-6)
    assert amplitude[np.argmin(np.abs(f - 1.7e6))] == pytest.approx(0.3, rel=1e-9)
    assert amplitude[np.argmin(np.abs(f - 1.9e6))] < 1e-12
    with pytest.raises(MeasurementError):
        plots.spectrum(t, t, 5e-6, 15e-6)


def test_noise_density_per_port(run):
    axis = plots.noise_density(str(run), "test run").axes[0]
    for corner in plots.CORNERS:
        label = f"{corner}, {PORT_NV[corner] * math.sqrt(2.4e6) * 1e-3:.1f} uVrms"
        assert line(axis, label).get_ydata() == pytest.approx(PORT_NV[corner], rel=1e-6)


def test_noise_needs_matching_frequencies(run):
    path = run / "spec" / "noise" / "tt" / "noise.txt"
    f = np.linspace(plots.noise.F_START, plots.noise.F_STOP, plots.noise.POINTS)
    write_record(path, {"frequency": f + 0.05e6, "total": np.full(f.size, 1e-16), "sources": np.full(f.size, 1e-17)})
    with pytest.raises(MeasurementError):
        plots.noise_density(str(run), "test run")


def test_dies_histograms_hold_every_die(run):
    left, right = plots.dies_centre(str(run), "test run").axes
    heights = [patch.get_height() for patch in left.patches]
    assert sum(heights[:len(heights) // 2]) == DIES and sum(heights[len(heights) // 2:]) == DIES
    assert sum(patch.get_height() for patch in right.patches) == DIES
    assert left.get_xlim()[0] < -1.75 and left.get_xlim()[1] > 0.5


@pytest.mark.parametrize("change", [
    lambda text: text.replace("centre_error_untrimmed_pct,", "centre_error_raw_pct,"),
    lambda text: text.replace("1.1\n", "n/a\n", 1),
    lambda text: text.splitlines()[0] + "\n"])
def test_dies_refuses_a_garbled_table(run, change):
    path = run / "spec" / "dies" / "tt" / "dies.csv"
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasurementError):
        plots.dies_centre(str(run), "test run")


def test_missing_file_fails_and_writes_nothing(run):
    missing = run / "spec" / "noise" / "slow_cold" / "ac_neg.txt"
    missing.unlink()
    with pytest.raises(SystemExit) as failure:
        plots.main([str(run), "test run"])
    assert str(missing) in str(failure.value.code)
    assert not Path("doc").exists()


def test_only_stops_at_its_own_files(run):
    (run / "spec" / "noise" / "slow_cold" / "ac_neg.txt").unlink()
    plots.main([str(run), "test run", "--only", "response_corners"])
    assert sorted(path.name for path in Path("doc").iterdir()) == ["response_corners.png"]


@pytest.mark.parametrize("damage", ["no lock", "garbled", "no im3_dbc"])
def test_damaged_input_fails(run, damage):
    if damage == "no lock":
        path = run / "spec" / "top" / "tt" / "top.txt"
        path.write_text("\n".join(" ".join(row.split()[:-1]) for row in path.read_text().splitlines()) + "\n")
        name = "top_tt"
    elif damage == "garbled":
        path = run / "spec" / "trim" / "fast_hot" / "trimmed_pos.txt"
        path.write_text(path.read_text().replace("e+00", "e+0x", 1))
        name = "response_corners"
    else:
        path = run / "spec" / "im3" / "tt" / "command.log"
        path.write_text("cpu_s = 60.0\n")
        name = "im3_spectrum"
    with pytest.raises(SystemExit) as failure:
        plots.main([str(run), "test run", "--only", name])
    assert str(path) in str(failure.value.code)


def test_command_line_exit_status(run):
    (run / "spec" / "top" / "tt" / "top.txt").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), "test run"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr and "top.txt" in result.stderr
