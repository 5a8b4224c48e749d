"""Run ngspice in batch mode and read its logs and wrdata files."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from micora.errors import MeasurementError, SimulationError

# 'Error' is matched with its case; the other markers in any case.
_ERROR_MARK = "Error"
_FAILURE_MARKS = ("aborted", "singular matrix", "timestep too small")

_NAME = r"[A-Za-z_][A-Za-z0-9_.:#@\[\]()+\-*/]*"
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
_MEASURE_LINE = re.compile(
    rf"^\s*({_NAME})\s*=\s*({_NUMBER})(?=\s|$)", re.IGNORECASE)


def _failure_lines(text):
    bad = []
    for line in text.splitlines():
        low = line.lower()
        if _ERROR_MARK in line or any(mark in low for mark in _FAILURE_MARKS):
            bad.append(line.strip())
    return bad


def run_ngspice(deck_text, folder, name, timeout=None):
    """Write folder/name.sp, run ngspice on it in batch mode and return the log text.

    Raises SimulationError on a non-zero exit, on a log (or stderr) line that
    reports an error, an abort, a singular matrix or a too small time step, or
    when the run takes longer than timeout seconds.
    """
    if not isinstance(deck_text, str) or not deck_text.strip():
        raise MeasurementError("empty deck")
    if not isinstance(name, str) or not name or Path(name).name != name:
        raise MeasurementError(f"bad deck name {name!r}")
    if timeout is not None and not (timeout > 0):
        raise MeasurementError(f"bad timeout {timeout!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    if log.exists():
        log.unlink()
    try:
        proc = subprocess.run(
            ["ngspice", "-b", deck.name, "-o", log.name],
            cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{deck}: ngspice ran past {timeout} s") from exc
    except OSError as exc:
        raise SimulationError(f"cannot run ngspice: {exc}") from exc
    if not log.exists():
        raise SimulationError(f"{deck}: ngspice wrote no log (exit {proc.returncode})")
    text = log.read_text(errors="replace")
    bad = list(dict.fromkeys(_failure_lines(text) + _failure_lines(proc.stderr)))
    if proc.returncode != 0:
        raise SimulationError(
            f"{deck}: ngspice exit {proc.returncode}: " + " | ".join(bad[:5]))
    if bad:
        raise SimulationError(f"{deck}: " + " | ".join(bad[:5]))
    return text


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to a numpy array; the first column is the
    scale (time or frequency).
    """
    # ngspice 45 writes a complex vector as two columns under the same name,
    # real part then imaginary part (checked on an RC deck's AC analysis).
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} columns, header has {len(header)}")
        try:
            row = [float(f) for f in fields]
        except ValueError as exc:
            raise MeasurementError(f"{path}: line {number}: {exc}") from exc
        if not all(math.isfinite(v) for v in row):
            raise MeasurementError(f"{path}: line {number}: non-finite value")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    data = np.array(rows, dtype=float)
    vectors = {}
    col = 0
    while col < len(header):
        key = header[col]
        if key in vectors:
            raise MeasurementError(f"{path}: column name {key!r} repeated apart")
        if col + 1 < len(header) and header[col + 1] == key:
            vectors[key] = data[:, col] + 1j * data[:, col + 1]
            col += 2
        else:
            vectors[key] = data[:, col]
            col += 1
    return vectors


def read_measures(log_text):
    """Return a dict of the 'name = value' lines of an ngspice log.

    ngspice prints .meas and print names in lower case; echo prints what it
    is given. Lines whose value is not a number are left out. A later line
    with the same name replaces an earlier one.
    """
    if not isinstance(log_text, str):
        raise MeasurementError("log text is not a string")
    measures = {}
    for line in log_text.splitlines():
        match = _MEASURE_LINE.match(line)
        if match:
            measures[match.group(1)] = float(match.group(2))
    return measures


def require(measures, names):
    """Return the values of names, in order, from a read_measures dict.

    Raises MeasurementError for a name that is absent or not finite.
    """
    if isinstance(names, str):
        raise MeasurementError("names must be a list of names, not one string")
    names = list(names)
    if not names:
        raise MeasurementError("no names requested")
    values = []
    for key in names:
        if key not in measures:
            raise MeasurementError(
                f"measure {key!r} not in log (found: {', '.join(sorted(measures)) or 'none'})")
        value = measures[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"measure {key!r} is not a finite number: {value!r}")
        values.append(float(value))
    return tuple(values)


_ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def analysis_cpu_seconds(folder):
    """Analysis time that a deck's 'rusage time' wrote to its log in folder (run.log first, then the
    other logs in name order): the last such line of the first log that has one. Raises
    MeasurementError when no log has it, so a bench can't print a CPU time it did not read."""
    logs = sorted(Path(folder).glob("*.log"), key=lambda log: (log.name != "run.log", log.name))
    for log in logs:
        if log.is_file():
            found = _ANALYSIS_TIME.findall(log.read_text(errors="replace"))
            if found:
                try:
                    return float(found[-1])
                except ValueError:
                    raise MeasurementError(f"{log}: unreadable analysis time {found[-1]!r}") from None
    raise MeasurementError(f"no log in {folder} gives the analysis time ('rusage time' in the deck)")
