"""The Verilog-A model of the filter and its tuning law: decks, trim on model dies and mismatch runs."""

import dataclasses
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from micora import measure, trim
from micora.benches import TONE_SETTLE, TONE_WINDOW, TWO_TONES, quadrature_ac_sources, tone_sources
from micora.errors import MeasurementError, SimulationError
from micora.ladder import F0_HZ
from micora.spice import read_measures, read_wrdata, require, run_ngspice

SOURCE = Path(__file__).resolve().parents[1] / "model" / "micora_filter.va"
OSDI_NAME = "micora_filter.osdi"

VDD = 1.8
VCM = 0.954
VTUNE_START = 1.3
SWEEP = (0.2e6, 4.2e6, 161)
TRANSIENT_STEP = 5e-9

# mismatch draws
DIE_SEED = 200
CELL_UNITS = {"in": 6, "t1": 3, "21": 3, "12": 3, "32": 3, "23": 3, "t3": 3, "x1": 10, "x2": 5, "x3": 10}
NODE_UNITS = {"c1": 10, "c2": 5, "c3": 10}
MASTER_UNITS = 5


@dataclasses.dataclass(frozen=True)
class ModelParameters:
    """Unit law, node capacitances and master of the model. The defaults are the design's values."""

    gm1: float = 100e-6
    kp: float = 115e-6
    vth: float = 0.95
    vs: float = 0.02
    boost: float = 0.0
    vboost: float = 1.5
    vwidth: float = 0.05
    go0: float = 0.1e-6
    go1: float = 0.0
    vref_go: float = 1.3
    tau: float = 0.0
    vl: float = 1.0
    cin: float = 17.3e-15
    cout: float = 6.8e-15
    c1: float = 17.77e-12
    c2: float = 8.835e-12
    c3: float = 17.58e-12
    cload: float = 0.267e-12
    cm8: float = 9.1e-12
    cm_step: float = 0.01

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasurementError(f"model parameter {field.name} is not a finite number: {value!r}")
        for name in ("gm1", "kp", "vs", "vwidth", "vl", "c1", "c2", "c3", "cm8"):
            if getattr(self, name) <= 0:
                raise MeasurementError(f"model parameter {name} must be positive, got {getattr(self, name)!r}")
        for name in ("boost", "go0", "cin", "cout", "cload"):
            if getattr(self, name) < 0:
                raise MeasurementError(f"model parameter {name} must not be negative, got {getattr(self, name)!r}")
        if not 0 <= self.cm_step <= 0.1:
            raise MeasurementError(f"cm_step {self.cm_step!r} outside 0 to 0.1")

    def unit_gm(self, vtune):
        """The unit's Gm at vtune, by the model's own law."""
        x = (vtune - self.vth) / self.vs
        overdrive = self.vs * (max(x, 0.0) + math.log1p(math.exp(-abs(x))))
        g = self.kp * overdrive
        gm1 = self.gm1 * (1 + self.boost * (1 + math.tanh((vtune - self.vboost) / self.vwidth)) / 2)
        return gm1 * g / (2 * g + gm1)


FILTER_FIELDS = ("gm1", "kp", "vth", "vs", "boost", "vboost", "vwidth", "go0", "go1", "vref_go", "tau", "vl", "cin", "cout", "c1", "c2", "c3",
                 "cload")
MASTER_FIELDS = ("gm1", "kp", "vth", "vs", "boost", "vboost", "vwidth", "cm8", "cm_step")


@dataclasses.dataclass(frozen=True)
class Mismatch:
    """One die's relative errors: every cell's Gm (d_) and every node capacitor (e_), and the master's."""

    d_in_i: float = 0.0
    d_t1_i: float = 0.0
    d_21_i: float = 0.0
    d_12_i: float = 0.0
    d_32_i: float = 0.0
    d_23_i: float = 0.0
    d_t3_i: float = 0.0
    d_in_q: float = 0.0
    d_t1_q: float = 0.0
    d_21_q: float = 0.0
    d_12_q: float = 0.0
    d_32_q: float = 0.0
    d_23_q: float = 0.0
    d_t3_q: float = 0.0
    d_x1_i: float = 0.0
    d_x1_q: float = 0.0
    d_x2_i: float = 0.0
    d_x2_q: float = 0.0
    d_x3_i: float = 0.0
    d_x3_q: float = 0.0
    e_c1_i: float = 0.0
    e_c1_q: float = 0.0
    e_c2_i: float = 0.0
    e_c2_q: float = 0.0
    e_c3_i: float = 0.0
    e_c3_q: float = 0.0
    d_master: float = 0.0
    e_master: float = 0.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasurementError(f"mismatch {field.name} is not a finite number: {value!r}")
            if value <= -0.5:
                raise MeasurementError(f"mismatch {field.name} of {value!r} is not a small relative error")

    def filter_values(self):
        return {field.name: getattr(self, field.name) for field in dataclasses.fields(self)
                if field.name not in ("d_master", "e_master")}

    def master_values(self):
        return {"d_master": self.d_master, "e_master": self.e_master}


NOMINAL = Mismatch()


@dataclasses.dataclass(frozen=True)
class Response:
    """The I output's response on one V_TUNE: held, or locked by the master at code."""

    vtune: float
    centre_hz: float
    ripple_db: float
    image_rejection_db: float
    tone_low: float
    tone_high: float
    code: int = None

    @property
    def centre_error_pct(self):
        return (self.centre_hz / F0_HZ - 1) * 100


@dataclasses.dataclass(frozen=True)
class DieResult:
    """One die of run_dies: its code, and the locked figures at that code and before trim (code 8)."""

    code: int
    vtune: float
    image_rejection_db: float
    centre_error_pct: float
    centre_error_untrimmed_pct: float
    ripple_db: float
    history: tuple


# parameters from a sign-off run

def bench_parameters(text, where="the model bench's log"):
    """ModelParameters from the model bench's printed 'name = value' lines. Every parameter must be there."""
    figures = read_measures(text)
    names = [field.name for field in dataclasses.fields(ModelParameters)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{where} gives no {', '.join(missing)}")
    return ModelParameters(**dict(zip(names, require(figures, names))))


def bench_sigmas(text, where="the dies bench's log"):
    """(sigma_unit, sigma_mim), relative, from the dies bench's sigma_unit_pct and sigma_mim_pct lines."""
    figures = read_measures(text)
    for name in ("sigma_unit_pct", "sigma_mim_pct"):
        if name not in figures:
            raise MeasurementError(f"{where} gives no {name}")
    unit, mim = require(figures, ["sigma_unit_pct", "sigma_mim_pct"])
    if not (0 < unit < 10 and 0 < mim < 10):
        raise MeasurementError(f"{where}: sigmas of {unit!r}% and {mim!r}% are outside 0 to 10%")
    return unit / 100, mim / 100


# compile

def compile_model(folder):
    """Compile the model into folder once, and again only when the source is newer. Returns the
    OSDI path. Raises SimulationError when openvaf is missing or fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / OSDI_NAME
    if osdi.is_file() and osdi.stat().st_mtime >= SOURCE.stat().st_mtime:
        return osdi
    return compile_source(SOURCE, osdi)


def compile_source(source, osdi):
    osdi = Path(osdi)
    if osdi.exists():
        osdi.unlink()
    try:
        proc = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    except OSError as exc:
        raise SimulationError(f"cannot run openvaf: {exc}") from exc
    if proc.returncode != 0 or not osdi.is_file():
        text = re.sub(r"\x1b\[[0-9;]*m", "", proc.stdout + proc.stderr).strip().splitlines()
        raise SimulationError(f"openvaf failed on {source} (exit {proc.returncode}): " + " | ".join(text[-5:]))
    return osdi


# decks

def _card(name, kind, values):
    lines = [f".model {name} {kind}"]
    lines += [f"+ {key}={value:.12g}" for key, value in values.items()]
    return "\n".join(lines)


def _filter_card(parameters, mismatch):
    values = {name: getattr(parameters, name) for name in FILTER_FIELDS}
    values.update(mismatch.filter_values())
    return _card("filter", "micora_filter", values)


def _master_card(parameters, mismatch):
    values = {name: getattr(parameters, name) for name in MASTER_FIELDS}
    values.update(mismatch.master_values())
    return _card("master", "micora_master", values)


def _trim_pins(code):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {VDD if (code >> bit) & 1 else 0}" for bit in range(4))


def _checked_code(code):
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
        raise MeasurementError(f"trim code must be an integer from 0 to 15, got {code!r}")
    return int(code)


def _checked(parameters, mismatch):
    if not isinstance(parameters, ModelParameters):
        raise MeasurementError(f"parameters must be ModelParameters, got {type(parameters).__name__}")
    mismatch = NOMINAL if mismatch is None else mismatch
    if not isinstance(mismatch, Mismatch):
        raise MeasurementError(f"mismatch must be a Mismatch, got {type(mismatch).__name__}")
    return mismatch


def _sweep_line(sweep):
    f_start, f_stop, points = sweep
    if not (0 < f_start <= f_stop) or int(points) != points or points < 1 or (points > 1) != (f_stop > f_start):
        raise MeasurementError(f"bad sweep {sweep!r}")
    return f"ac lin {int(points)} {f_start:.9g} {f_stop:.9g}"


def _operating_point(osdi):
    """The control block's start: load the model, find the locked operating point and print V_TUNE."""
    return f""".control
pre_osdi {osdi.name}
set num_threads=1
* No transient operating point: without a lock V_TUNE runs away in it and the run never ends.
optran 1 1 1 0 1u 0
set wr_singlescale
set wr_vecnames
set numdgt=12
op
print v(vtune)"""


def _deck(title, parameters, mismatch, tuning, runs, osdi, name):
    """A deck with the filter on node vtune, set by tuning, and the quadrature input. runs is a list
    of (tag, sign, sweep); each writes the I output's differential gain to {name}_{tag}.txt."""
    lines = []
    sign_now = 1
    for tag, sign, sweep in runs:
        if sign != sign_now:
            # Q leads I at a negative frequency
            phase = 90 if sign < 0 else -90
            lines += [f"alter vsqp acphase = {phase}", f"alter vsqn acphase = {phase + 180}"]
            sign_now = sign
        lines += [_sweep_line(sweep), "let h = v(outp_i) - v(outn_i)", f"wrdata {name}_{tag}.txt h"]
    return f"""{title}
{_filter_card(parameters, mismatch)}

vdd vdd 0 {VDD}
vcm vcm 0 {VCM}
{tuning}
nfilter inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q vtune vcm filter

{quadrature_ac_sources(1)}

{_operating_point(osdi)}
{chr(10).join(lines)}
.endc
.end
"""


def _held(vtune):
    if isinstance(vtune, bool) or not isinstance(vtune, (int, float)) or not 0 < vtune < VDD:
        raise MeasurementError(f"held V_TUNE must be a number between 0 and {VDD} V, got {vtune!r}")
    return f"vhold vtune 0 {vtune:.9g}"


def _locked(parameters, mismatch, code):
    # At the default reltol the operating point stopped 0.34 mV short of the lock (0.1% of the
    # master's frequency), so the lock's decks tighten it.
    return f"""{_master_card(parameters, mismatch)}
{_trim_pins(code)}
nmaster vtune trim0 trim1 trim2 trim3 vdd master
.nodeset v(vtune)={VTUNE_START}
.options reltol=1e-6"""


def _run(deck, folder, name, runs):
    """Run a deck in folder as name.sp; returns V_TUNE and each run's (frequencies, gains)."""
    log = run_ngspice(deck, folder, name)
    vtune, = require(read_measures(log), ["v(vtune)"])
    if not 0 < vtune < VDD:
        raise MeasurementError(f"{folder}/{name}: V_TUNE settled at {vtune:.6g} V, outside the supply: not locked")
    results = {}
    for tag, _, (f_start, f_stop, points) in runs:
        path = Path(folder) / f"{name}_{tag}.txt"
        data = read_wrdata(path)
        f = np.real(data["frequency"])
        if f.size != points or abs(f[0] - f_start) > 1e-6 * f_start or abs(f[-1] - f_stop) > 1e-6 * f_stop:
            raise MeasurementError(f"{path}: sweep gave {f.size} points from {f[0]:g} to {f[-1]:g} Hz")
        results[tag] = (f, data["h"])
    return vtune, results


def _simulate(parameters, mismatch, tuning, title, runs, folder, name):
    osdi = compile_model(folder)
    return _run(_deck(title, parameters, mismatch, tuning, runs, osdi, name), folder, name, runs)


def _sweeps(positive, negative):
    runs = [(tag, sign, sweep) for tag, sign, sweep in (("pos", 1, positive), ("neg", -1, negative)) if sweep]
    if not runs:
        raise MeasurementError("no sweep asked for")
    return runs


def filter_response(parameters, vtune, positive=SWEEP, negative=None, mismatch=None, folder="build/model",
                    name="held"):
    """The I output's complex gain for a quadrature input of 1 V per port through 1 kohm per side,
    V_TUNE held. positive and negative are (f_start, f_stop, points) sweeps, both in Hz above zero;
    either may be None. Returns [(frequencies, gains)] for positive, then negative."""
    mismatch = _checked(parameters, mismatch)
    runs = _sweeps(positive, negative)
    _, results = _simulate(parameters, mismatch, _held(vtune),
                           f"Micora model: filter on a held V_TUNE of {vtune!r} V", runs, folder, name)
    return [results[tag] for tag, _, _ in runs]


def locked_filter_response(parameters, code, positive=SWEEP, negative=None, mismatch=None, folder="build/model",
                           name="locked_sweep"):
    """As filter_response, with V_TUNE set by the master at trim code. Returns (vtune, [(frequencies,
    gains)])."""
    mismatch = _checked(parameters, mismatch)
    code = _checked_code(code)
    runs = _sweeps(positive, negative)
    vtune, results = _simulate(parameters, mismatch, _locked(parameters, mismatch, code),
                               f"Micora model: locked filter at trim code {code}", runs, folder, name)
    return vtune, [results[tag] for tag, _, _ in runs]


# full response and tones

# ngspice drops the last point of a two-point linear sweep, so the tones go in a three-point
# one, whose middle point is the wanted 2 MHz
TONES = (trim.TONE_LOW_HZ, trim.TONE_HIGH_HZ, 3)
RESPONSE_RUNS = [("tones", 1, TONES), ("pos", 1, SWEEP), ("image", -1, (F0_HZ, F0_HZ, 1))]
TONE_RUNS = RESPONSE_RUNS[:1]


def _tones(results):
    f, gain = results["tones"]
    return float(abs(gain[0])), float(abs(gain[-1]))


def _response(vtune, results, code):
    f, gain = results["pos"]
    centre, ripple, _, _ = measure.centre_and_ripple(f, 20 * np.log10(np.abs(gain)))
    f_tones, tones = results["tones"]
    if abs(f_tones[1] - F0_HZ) > 1e-6 * F0_HZ:
        raise MeasurementError(f"the tone sweep's middle point is {f_tones[1]:g} Hz, not 2 MHz")
    wanted = abs(tones[1])
    image = abs(results["image"][1][0])
    if wanted == 0 or image == 0:
        raise MeasurementError(f"zero gain at 2 MHz (wanted {wanted!r}, image {image!r})")
    low, high = _tones(results)
    return Response(vtune=vtune, centre_hz=centre, ripple_db=ripple, image_rejection_db=20 * math.log10(wanted / image),
                    tone_low=low, tone_high=high, code=code)


def held_response(parameters, vtune, mismatch=None, folder="build/model", name="held"):
    """Centre, ripple, image rejection at 2 MHz and the trim tones with V_TUNE held. Returns a Response."""
    mismatch = _checked(parameters, mismatch)
    found, results = _simulate(parameters, mismatch, _held(vtune),
                               f"Micora model: filter on a held V_TUNE of {vtune!r} V", RESPONSE_RUNS, folder, name)
    return _response(found, results, None)


def locked_response(parameters, code, mismatch=None, folder="build/model", name="locked"):
    """The same figures with V_TUNE where the master, at trim code, runs at 2 MHz. Returns a Response."""
    mismatch = _checked(parameters, mismatch)
    code = _checked_code(code)
    vtune, results = _simulate(parameters, mismatch, _locked(parameters, mismatch, code),
                               f"Micora model: locked filter at trim code {code}", RESPONSE_RUNS, folder, name)
    return _response(vtune, results, code)


def locked_tones(parameters, code, mismatch=None, folder="build/model", name="tones"):
    """(vtune, amp_low, amp_high): the locked V_TUNE at trim code and the I output's amplitudes for
    positive-frequency tones of 1 V per port at the trim's two frequencies."""
    mismatch = _checked(parameters, mismatch)
    code = _checked_code(code)
    vtune, results = _simulate(parameters, mismatch, _locked(parameters, mismatch, code),
                               f"Micora model: trim tones at code {code}", TONE_RUNS, folder, name)
    return (vtune, *_tones(results))


# transient

@dataclasses.dataclass(frozen=True)
class Transient:
    """A locked transient: V_TUNE and the I and Q outputs (differential) against time."""

    vtune: float
    time: np.ndarray
    out_i: np.ndarray
    out_q: np.ndarray


def _transient_deck(title, parameters, mismatch, code, sources, stop, osdi, name):
    return f"""{title}
{_filter_card(parameters, mismatch)}

vdd vdd 0 {VDD}
vcm vcm 0 {VCM}
{_locked(parameters, mismatch, code)}
nfilter inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q vtune vcm filter

{sources}

{_operating_point(osdi)}
tran {TRANSIENT_STEP:.9g} {stop:.9g} 0 {TRANSIENT_STEP:.9g}
let out_i = v(outp_i) - v(outn_i)
let out_q = v(outp_q) - v(outn_q)
wrdata {name}.txt out_i out_q
.endc
.end
"""


def locked_transient(parameters, code, frequencies, peak, stop, mismatch=None, folder="build/model", name="tran"):
    """The filter locked at trim code, driven by positive-frequency quadrature tones of peak volts each
    (through 1 kohm per side) from time zero to stop. Returns a Transient."""
    mismatch = _checked(parameters, mismatch)
    code = _checked_code(code)
    if isinstance(stop, bool) or not isinstance(stop, (int, float)) or not 100 * TRANSIENT_STEP <= stop <= 1e-3:
        raise MeasurementError(f"transient stop must be from {100 * TRANSIENT_STEP:g} s to 1 ms, got {stop!r}")
    osdi = compile_model(folder)
    deck = _transient_deck(f"Micora model: tones of {peak!r} V at {frequencies!r} Hz, locked at trim code {code}",
                           parameters, mismatch, code, tone_sources(frequencies, peak), stop, osdi, name)
    log = run_ngspice(deck, folder, name)
    vtune, = require(read_measures(log), ["v(vtune)"])
    if not 0 < vtune < VDD:
        raise MeasurementError(f"{folder}/{name}: V_TUNE settled at {vtune:.6g} V, outside the supply: not locked")
    data = read_wrdata(Path(folder) / f"{name}.txt")
    time = data["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{folder}/{name}: the transient stopped at {time[-1]:g} s of {stop:g} s")
    return Transient(vtune, time, data["out_i"], data["out_q"])


def two_tone_im3(parameters, peak, code=8, mismatch=None, folder="build/model", name="im3"):
    """IM3 in dBc of the I output for the two-tone test at peak volts per tone, read as the transistor
    bench reads it. Returns (im3_dbc, Transient)."""
    run = locked_transient(parameters, code, TWO_TONES, peak, TONE_SETTLE + TONE_WINDOW + 0.2e-6, mismatch,
                           folder, name)
    im3 = measure.im3_dbc(run.time, run.out_i, *TWO_TONES, TONE_SETTLE, TONE_SETTLE + TONE_WINDOW)
    return im3, run


def tone_gain(parameters, peak, frequency=F0_HZ, code=8, mismatch=None, folder="build/model", name="tone"):
    """The I output's peak amplitude at frequency over the input's, for one positive-frequency tone of
    peak volts. Returns (gain, Transient)."""
    run = locked_transient(parameters, code, (frequency,), peak, TONE_SETTLE + TONE_WINDOW + 0.2e-6, mismatch,
                           folder, name)
    amplitude = measure.phasor(run.time, run.out_i, frequency, TONE_SETTLE, TONE_SETTLE + TONE_WINDOW)
    return abs(amplitude) / peak, run


# a die on the trim tester

class ModelDie:
    """The model as the trim tester sees a part: the register loads the pins when en rises, wait_lock
    finds the locked V_TUNE at the register's code, and the tones are read on it."""

    def __init__(self, parameters, mismatch=None, folder="build/model", name="die"):
        self.parameters = parameters
        self.mismatch = _checked(parameters, mismatch)
        self.folder = folder
        self.name = name
        self.pins = None
        self.register = None
        self.vtune = None
        self.reading = None

    def set_code(self, code):
        self.pins = _checked_code(code)

    def pulse_enable(self):
        if self.pins is None:
            raise MeasurementError("en pulsed before a code was set")
        self.register = self.pins
        self.vtune = None
        self.reading = None

    def wait_lock(self):
        if self.register is None:
            raise MeasurementError("waited for lock before the register was loaded")
        self.vtune, low, high = locked_tones(self.parameters, self.register, self.mismatch, self.folder,
                                             f"{self.name}_code{self.register}")
        self.reading = (low, high)

    def read_tones(self):
        if self.reading is None:
            raise MeasurementError("tones read before lock")
        return self.reading


# mismatch

def draw_dies(count, sigma_unit, sigma_mim, seed=DIE_SEED):
    """count dies of Mismatch. A k-unit cell draws its Gm error from N(0, sigma_unit / sqrt(k)) and a
    node capacitor of n units from N(0, sigma_mim / sqrt(n)); the master's d and e are the means of
    its two 5-unit cells and its two 5-unit capacitors."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise MeasurementError(f"die count must be a positive integer, got {count!r}")
    for name, sigma in (("sigma_unit", sigma_unit), ("sigma_mim", sigma_mim)):
        if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not 0 <= sigma < 0.1:
            raise MeasurementError(f"{name} must be a relative sigma from 0 to 0.1, got {sigma!r}")
    rng = np.random.default_rng(seed)
    dies = []
    for _ in range(count):
        values = {}
        for side in ("i", "q"):
            for cell in ("in", "t1", "21", "12", "32", "23", "t3"):
                values[f"d_{cell}_{side}"] = rng.normal(0, sigma_unit / math.sqrt(CELL_UNITS[cell]))
        for cell in ("x1", "x2", "x3"):
            for side in ("i", "q"):
                values[f"d_{cell}_{side}"] = rng.normal(0, sigma_unit / math.sqrt(CELL_UNITS[cell]))
        for node in ("c1", "c2", "c3"):
            for side in ("i", "q"):
                values[f"e_{node}_{side}"] = rng.normal(0, sigma_mim / math.sqrt(NODE_UNITS[node]))
        values["d_master"] = rng.normal(0, sigma_unit / math.sqrt(MASTER_UNITS), 2).mean()
        values["e_master"] = rng.normal(0, sigma_mim / math.sqrt(MASTER_UNITS), 2).mean()
        dies.append(Mismatch(**{key: float(value) for key, value in values.items()}))
    return dies


def run_die(parameters, mismatch, folder, name):
    """Trim one die with the production procedure, then measure it locked at its code and at code 8."""
    code, history = trim.trim_part(ModelDie(parameters, mismatch, folder, name))
    trimmed = locked_response(parameters, code, mismatch, folder, f"{name}_trimmed")
    untrimmed = locked_response(parameters, trim.NOMINAL_CODE, mismatch, folder, f"{name}_untrimmed")
    return DieResult(code=code, vtune=trimmed.vtune, image_rejection_db=trimmed.image_rejection_db,
                     centre_error_pct=trimmed.centre_error_pct,
                     centre_error_untrimmed_pct=untrimmed.centre_error_pct, ripple_db=trimmed.ripple_db,
                     history=tuple(history))


def run_dies(parameters, sigma_unit, sigma_mim, count=200, seed=DIE_SEED, folder="build/model/dies"):
    """Draw count dies, trim each and measure it. Returns a list of DieResult in draw order."""
    dies = draw_dies(count, sigma_unit, sigma_mim, seed)
    compile_model(folder)
    return [run_die(parameters, mismatch, folder, f"die{index:04d}") for index, mismatch in enumerate(dies)]
