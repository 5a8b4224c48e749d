"""Block characterisation on transistors, for the parameters of the Verilog-A model."""

import dataclasses
import math
import os
import re

import numpy as np
from scipy.optimize import least_squares

from micora.benches import F_REF, Master, filter_deck
from micora.errors import MeasurementError
from micora.spice import read_wrdata, run_ngspice

W_TEST = 2 * math.pi * F_REF

# unit cell sweep, offsets from the master's locked V_TUNE at code 8
# The law departs from the transistors near threshold: a level 0.25 V below slow_cold's lock
# (60 mV above the fitted threshold) pulled the fit 0.9% low at the lock itself.
UNIT_OFFSETS = (-0.15, -0.1, -0.05, 0.0, 0.05, 0.15, 0.3)
# the overdrive's smoothing, small against the 0.25 V or more that the triode device runs at
OVERDRIVE_SMOOTHING = 0.02

# the bias block's tail boost: a copy of a unit's tail against V_TUNE, from BOOST_START up to the
# supply less BOOST_HEADROOM, in BOOST_POINTS steps
BOOST_START = 0.9
BOOST_HEADROOM = 0.05
BOOST_POINTS = 41

# the unit's limit: a DC sweep of its differential input at the locked V_TUNE
LIMIT_SWEEP = (-0.3, 0.3, 0.005)
# the slope and cubic term near zero are read from an odd fit over this span
SMALL_SIGNAL_SPAN = 0.06

# short Monte Carlo of the unit cell and the MIM unit
MONTE_CARLO_SEED = 1414
MONTE_CARLO_UNITS = 24
MONTE_CARLO_CAPACITORS = 24

# the filter's differential nodes as the filter deck names them, with the unit cells on each
NODES = {
    "c1": ("xfilter.n1p_{side}", "xfilter.n1n_{side}"),
    "c2": ("n2p_{side}", "n2n_{side}"),
    "c3": ("outp_{side}", "outn_{side}"),
}


# unit cell

# supply and bias block around a unit cell; the copy ecm keeps the cell's DC current off vcm
UNIT_BIAS = """vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
xbias en vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias
ecm vcmh 0 vcm 0 1"""

UNIT_DECK = """Micora unit cell against V_TUNE at 2 MHz
{includes}

""" + UNIT_BIAS.replace("{", "{{").replace("}", "}}") + """

* inputs and outputs held at the bias block's vcm
vip ip vcmh dc 0 ac 0.5
vin in vcmh dc 0 ac 0.5 180
vop op vcmh dc 0 ac 0 0
von on vcmh dc 0 ac 0 180
vt vtune 0 {first:.4f}
{cells}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
"""


def _unit_steps(levels, outputs):
    steps = []
    for index, level in enumerate(levels):
        steps += [f"alter vt dc = {level:.4f}",
                  "alter vip acmag = 0.5", "alter vin acmag = 0.5", "alter vop acmag = 0", "alter von acmag = 0",
                  f"ac lin 1 {F_REF:g} {F_REF:g}",
                  "let gm = (i(vop) - i(von)) / 2",
                  "let yin = (i(vin) - i(vip)) / 2",
                  f"wrdata unit_in{index}.txt gm yin"]
        if outputs:
            steps += ["alter vip acmag = 0", "alter vin acmag = 0", "alter vop acmag = 0.5", "alter von acmag = 0.5",
                      f"ac lin 1 {F_REF:g} {F_REF:g}",
                      "let yout = (i(von) - i(vop)) / 2",
                      f"wrdata unit_out{index}.txt yout"]
    return "\n".join(steps)


def _one_point(path, names):
    data = read_wrdata(path)
    values = []
    for name in names:
        if name not in data or np.size(data[name]) != 1:
            raise MeasurementError(f"{path}: expected one point of {name}")
        values.append(complex(np.ravel(data[name])[0]))
    return values


@dataclasses.dataclass(frozen=True)
class UnitSweep:
    """The unit cell's small-signal figures at 2 MHz on each V_TUNE level: transconductance (complex,
    current into outp per volt of differential input), input and output admittance (differential)."""

    vtune: np.ndarray
    gm: np.ndarray
    input_admittance: np.ndarray
    output_admittance: np.ndarray


def unit_cell(corner, levels, name="unit"):
    """The unit transconductor, biased by the bias block, outputs held at vcm, on each V_TUNE level."""
    levels = [float(level) for level in levels]
    if len(levels) < 4:
        raise MeasurementError("the unit sweep needs at least four V_TUNE levels")
    cell = "xunit ip in op on op on vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=1"
    deck = UNIT_DECK.format(includes=corner.includes(), first=levels[0], cells=cell,
                            steps=_unit_steps(levels, outputs=True))
    run_ngspice(deck, corner.folder, name)
    gm, yin, yout = [], [], []
    for index in range(len(levels)):
        g, y = _one_point(os.path.join(corner.folder, f"unit_in{index}.txt"), ("gm", "yin"))
        yo, = _one_point(os.path.join(corner.folder, f"unit_out{index}.txt"), ("yout",))
        gm.append(g)
        yin.append(y)
        yout.append(yo)
    return UnitSweep(np.array(levels), np.array(gm), np.array(yin), np.array(yout))


def overdrive(vtune, vth, smoothing=OVERDRIVE_SMOOTHING):
    """The triode device's overdrive, smoothed below threshold."""
    x = (np.asarray(vtune, dtype=float) - vth) / smoothing
    return smoothing * np.logaddexp(0.0, x)


@dataclasses.dataclass(frozen=True)
class Boost:
    """The bias block's tail boost: every tail is multiplied by 1 + boost (1 + tanh((V_TUNE - vboost) / vwidth)) / 2."""

    boost: float = 0.0
    vboost: float = 1.5
    vwidth: float = 0.05
    worst_error_pct: float = 0.0


NO_BOOST = Boost()


def boost_factor(vtune, boost):
    """The tails' multiplier at vtune."""
    return 1 + boost.boost * (1 + np.tanh((np.asarray(vtune, dtype=float) - boost.vboost) / boost.vwidth)) / 2


def unit_law(vtune, gm1, kp, vth, boost=NO_BOOST):
    """Gm = gm1 / (2 + gm1 R), with the triode device's conductance 1/R = kp (V_TUNE - vth) and gm1
    raised with the tails by the bias block's boost."""
    g = kp * overdrive(vtune, vth)
    gm1 = gm1 * boost_factor(vtune, boost)
    return gm1 * g / (2 * g + gm1)


def fit_boost(vtune, tail):
    """Least-squares fit of the boost to a tail current against V_TUNE, in relative error."""
    vtune = np.asarray(vtune, dtype=float)
    tail = np.asarray(tail, dtype=float)
    if vtune.size < 8 or vtune.size != tail.size or np.any(tail <= 0) or not np.all(np.isfinite(tail)):
        raise MeasurementError(f"cannot fit the boost to {tail} at {vtune}")
    order = np.argsort(vtune)
    vtune, tail = vtune[order], tail[order]
    if np.any(np.diff(vtune) <= 0) or np.any(np.diff(tail) < -1e-3 * tail[0]):
        raise MeasurementError(f"the tail falls with V_TUNE or a level repeats: {tail} at {vtune}")

    def residual(p):
        law = Boost(p[1], p[2], p[3])
        return p[0] * tail[0] * boost_factor(vtune, law) / tail - 1

    start = (1.0, tail[-1] / tail[0] - 1, float(vtune[np.argmax(np.diff(tail))]), 0.05)
    fit = least_squares(residual, start, bounds=([0.5, 0.0, vtune[0], 0.005], [2.0, 10.0, vtune[-1], 0.5]))
    if not fit.success:
        raise MeasurementError(f"the boost fit failed: {fit.message}")
    return Boost(float(fit.x[1]), float(fit.x[2]), float(fit.x[3]), float(np.max(np.abs(fit.fun)) * 100))


@dataclasses.dataclass(frozen=True)
class UnitLaw:
    gm1: float
    kp: float
    vth: float
    worst_error_pct: float
    boost: Boost = NO_BOOST


def fit_unit_law(vtune, gm, boost=NO_BOOST):
    """Least-squares fit of the unit law to |Gm| against V_TUNE, in relative error, with the
    bias block's boost already known."""
    vtune = np.asarray(vtune, dtype=float)
    gm = np.abs(np.asarray(gm))
    if vtune.size < 4 or vtune.size != gm.size or np.any(gm <= 0) or not np.all(np.isfinite(gm)):
        raise MeasurementError(f"cannot fit the unit law to {gm} at {vtune}")
    if np.any(np.diff(gm[np.argsort(vtune)]) <= 0):
        raise MeasurementError(f"the unit's Gm does not rise with V_TUNE: {gm} at {vtune}")

    def residual(p):
        gm1, kp, vth = p[0] * 1e-4, p[1] * 1e-4, p[2]
        return unit_law(vtune, gm1, kp, vth, boost) / gm - 1

    start = (4 * gm.max() * 1e4, 1.0, float(vtune.min()) - 0.3)
    fit = least_squares(residual, start, bounds=([0.1, 0.01, 0.0], [100.0, 100.0, float(vtune.min())]))
    if not fit.success:
        raise MeasurementError(f"the unit law fit failed: {fit.message}")
    worst = float(np.max(np.abs(fit.fun)) * 100)
    return UnitLaw(fit.x[0] * 1e-4, fit.x[1] * 1e-4, float(fit.x[2]), worst, boost)


BOOST_DECK = """Micora bias block's tail boost against V_TUNE
{includes}

""" + UNIT_BIAS.replace("{", "{{").replace("}", "}}") + """

* a unit's tail device on vbn, its drain held at the unit's source voltage
vt vtune 0 {first:.4f}
vprobe probe 0 0.3
xtail probe vbn vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=2 nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vt {first:.4f} {last:.4f} {step:.6f}
let tail = -i(vprobe)
wrdata {name}.txt tail
.endc
.end
"""


def bias_boost(corner, name="boost"):
    """The tail of a unit on the bias block against V_TUNE, fitted to the boost."""
    first, last = BOOST_START, corner.vdd - BOOST_HEADROOM
    step = (last - first) / (BOOST_POINTS - 1)
    run_ngspice(BOOST_DECK.format(includes=corner.includes(), first=first, last=last, step=step, name=name),
                corner.folder, name)
    data = read_wrdata(os.path.join(corner.folder, f"{name}.txt"))
    key = "v-sweep" if "v-sweep" in data else "vt-sweep" if "vt-sweep" in data else None
    if key is None or "tail" not in data:
        raise MeasurementError(f"{name}.txt lacks the sweep or the tail current: {sorted(data)}")
    return fit_boost(np.real(data[key]), np.real(data["tail"]))


def excess_delay(gm):
    """The unit's excess delay at 2 MHz (lag positive) from the phase of its transconductance."""
    return -np.angle(np.asarray(gm)) / W_TEST


# unit limit

UNIT_DC_DECK = """Micora unit cell against its differential input, DC
{includes}

""" + UNIT_BIAS.replace("{", "{{").replace("}", "}}") + """

* outputs held at the bias block's vcm; the input swings half each side of it
vdiff diff 0 dc 0
eip ip vcmh diff 0 0.5
ein in vcmh diff 0 -0.5
vop op vcmh dc 0
von on vcmh dc 0
vt vtune 0 {vtune:.6f}
xunit ip in op on op on vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiff {start:.6g} {stop:.6g} {step:.6g}
let iout = (i(vop) - i(von)) / 2
wrdata {name}.txt iout
.endc
.end
"""


def unit_transfer(corner, vtune, sweep=LIMIT_SWEEP, name="unit_dc"):
    """The unit cell's output current (into outp, per the AC figures' sign) against its differential input,
    outputs held at vcm, on a held V_TUNE. Returns (input volts, current amperes)."""
    start, stop, step = sweep
    deck = UNIT_DC_DECK.format(includes=corner.includes(), vtune=vtune, start=start, stop=stop, step=step, name=name)
    run_ngspice(deck, corner.folder, name)
    data = read_wrdata(os.path.join(corner.folder, f"{name}.txt"))
    if "iout" not in data:
        raise MeasurementError(f"{name}.txt holds no iout")
    scale = next(iter(data))
    return np.real(data[scale]), np.real(data["iout"])


@dataclasses.dataclass(frozen=True)
class UnitLimit:
    """The unit's current against its input, i = gu vl tanh(v / vl), with gu the slope at zero. vl_small_signal
    is the vl whose cubic term matches the curve's near zero, infinite when the curve does not compress there."""

    gu: float
    vl: float
    worst_error_pct: float
    vl_small_signal: float
    offset: float


def fit_unit_limit(v, current, span=SMALL_SIGNAL_SPAN):
    """Fit gu vl tanh(v / vl) to a DC transfer. gu is the slope at zero of an odd fit over +-span, and vl
    the least-squares fit over the whole sweep. The error is in percent of gu vl, the limit current."""
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if v.ndim != 1 or v.size != current.size or v.size < 9:
        raise MeasurementError(f"the unit transfer needs nine points or more of input and current, got {v.size}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(current))):
        raise MeasurementError("the unit transfer holds NaN or infinite values")
    if np.any(np.diff(v) <= 0):
        raise MeasurementError("the unit transfer's input does not rise from point to point")
    if np.any(np.diff(current) < 0):
        raise MeasurementError("the unit's current does not rise with its input")
    near = np.abs(v) <= span * (1 + 1e-9)
    if v[0] > -2 * span or v[-1] < 2 * span or np.count_nonzero(near) < 5:
        raise MeasurementError(f"the sweep {v[0]:g} to {v[-1]:g} V does not reach +-{2 * span:g} V with five points "
                               f"inside +-{span:g} V")

    # odd fit near zero
    offset = float(np.interp(0.0, v, current))
    centred = current - offset
    x = v[near] / span
    basis = np.column_stack((x, x ** 3, x ** 5))
    coefficients, *_ = np.linalg.lstsq(basis, centred[near], rcond=None)
    gu = coefficients[0] / span
    cubic = coefficients[1] / span ** 3
    if not gu > 0:
        raise MeasurementError(f"the unit's slope at zero is {gu:g} S, not positive")
    vl_small = math.sqrt(-gu / (3 * cubic)) if cubic < 0 else math.inf

    def residual(p):
        vl = math.exp(p[0])
        return (gu * vl * np.tanh(v / vl) - centred) / (gu * vl)

    reach = float(max(-v[0], v[-1]))
    fit = least_squares(residual, [math.log(reach / 2)], bounds=([math.log(reach / 100)], [math.log(100 * reach)]))
    vl = math.exp(fit.x[0])
    if not fit.success or vl > reach:
        raise MeasurementError(f"the unit's current does not limit within the sweep (vl {vl:.3g} V, the sweep "
                               f"reaches {reach:g} V)")
    worst = float(np.max(np.abs(residual(fit.x))) * 100)
    return UnitLimit(float(gu), float(vl), worst, float(vl_small), offset)


# node capacitors

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_LISTING_CAPACITOR = re.compile(r"^\s*\d+\s*:\s*(c\S*)\s+(\S+)\s+(\S+)\s+(?:c\s*=\s*)?(\S+)", re.IGNORECASE)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def listed_capacitors(listing):
    """Capacitor elements of ngspice's expanded listing: (name, node, node, farads)."""
    capacitors = []
    for line in listing.splitlines():
        match = _LISTING_CAPACITOR.match(line)
        if match:
            name, first, second, value = match.groups()
            capacitors.append((name.lower(), first.lower(), second.lower(), spice_number(value)))
    if not capacitors:
        raise MeasurementError("the listing holds no capacitors")
    return capacitors


def differential_capacitance(capacitors, positive, negative):
    """A balanced node's differential capacitance: what lies across it, plus a quarter of what each side
    carries to every other net (taken as AC ground)."""
    across, to_other = 0.0, 0.0
    touched = False
    for _, first, second, value in capacitors:
        ends = {first, second}
        if ends == {positive, negative}:
            across += value
            touched = True
        elif positive in ends or negative in ends:
            if first == second:
                continue
            to_other += value
            touched = True
    if not touched:
        raise MeasurementError(f"no capacitor on the node {positive}, {negative}")
    return across + to_other / 4


def node_capacitances(corner, vtune, name="nodes"):
    """Fixed differential capacitance of each filter node, I and Q, from the capacitors that the whole
    netlist instantiates (MIM, wiring, common-mode capacitors, the next stage, and the core's extraction)."""
    body = ".control\nset num_threads=1\nlisting e\nquit\n.endc"
    log = run_ngspice(filter_deck(corner, vtune, body, "Micora filter capacitors"), corner.folder, name)
    capacitors = listed_capacitors(log)
    result = {}
    for node, (positive, negative) in NODES.items():
        for side in ("i", "q"):
            result[f"{node}_{side}"] = differential_capacitance(capacitors, positive.format(side=side),
                                                                negative.format(side=side))
    return result


# master

@dataclasses.dataclass(frozen=True)
class MasterLaw:
    """The master's frequency f = 5 Gm(V_TUNE) / (2 pi cm8 (1 + cm_step (code - 8)))."""

    cm8: float
    cm_step: float
    locked: dict
    worst_error_pct: float


MASTER_CODES = (0, 8, 15)
MASTER_UNITS = 5


def fit_master_law(locked, law):
    """cm8 and cm_step from the locked V_TUNE of several codes, where the master runs at 2 MHz."""
    if len(locked) < 2:
        raise MeasurementError("the master law needs two codes or more")
    codes = np.array(sorted(locked), dtype=float)
    vtune = np.array([locked[code] for code in sorted(locked)])
    # capacitance that puts each code at 2 MHz, then a straight line in the code
    needed = MASTER_UNITS * unit_law(vtune, law.gm1, law.kp, law.vth, law.boost) / W_TEST
    slope, intercept = np.polyfit(codes - 8, needed, 1)
    cm8, cm_step = intercept, slope / intercept
    fitted = cm8 * (1 + cm_step * (codes - 8))
    worst = float(np.max(np.abs(fitted / needed - 1)) * 100)
    return MasterLaw(float(cm8), float(cm_step), dict(locked), worst)


def master_law(corner, law, master=None):
    master = master or Master(corner, "model")
    values = master.vtune(*MASTER_CODES)
    return fit_master_law(dict(zip(MASTER_CODES, values)), law)


# short Monte Carlo

def _mismatch_header(corner, seed):
    with open(corner.header) as source:
        text = source.read()
    text, switches = re.subn(r"(?im)^\.param[ \t]+mc_mm_switch[ \t]*=[ \t]*\S+[ \t]*$", ".param MC_MM_SWITCH=1", text)
    text, seeds = re.subn(r"(?im)^(\.option[^\n]*?)\bseed[ \t]*=[ \t]*\d+", rf"\g<1>seed={seed}", text)
    if switches != 1 or seeds != 1:
        raise MeasurementError(f"{corner.header}: expected one MC_MM_SWITCH and one seed line, found {switches} and {seeds}")
    path = os.path.join(corner.folder, "header_monte_carlo.spice")
    with open(path, "w") as copy:
        copy.write(text)
    return dataclasses.replace(corner, header=path)


@dataclasses.dataclass(frozen=True)
class Mismatch:
    """Relative one-sigma mismatch of one unit cell's Gm and of one MIM unit (30 um x 30 um)."""

    unit: float
    mim: float
    units: int
    capacitors: int


def monte_carlo(corner, vtune, seed=MONTE_CARLO_SEED, units=MONTE_CARLO_UNITS, capacitors=MONTE_CARLO_CAPACITORS,
                name="monte_carlo"):
    """Units and MIM units, each instance drawing its own mismatch, in one run at a held V_TUNE."""
    mismatched = _mismatch_header(corner, seed)
    cells = []
    for index in range(units):
        cells.append(f"vop{index} op{index} vcmh dc 0 ac 0 0")
        cells.append(f"von{index} on{index} vcmh dc 0 ac 0 180")
        cells.append(f"xunit{index} ip in op{index} on{index} op{index} on{index} vtune vcm vbn vbs vbnc vbp vbpc vdd vss "
                     "transconductor units=1")
    for index in range(capacitors):
        cells.append(f"xmim{index} vss vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30")
    steps = [f"ac lin 1 {F_REF:g} {F_REF:g}"]
    steps += [f"let gm{index} = (i(vop{index}) - i(von{index})) / 2" for index in range(units)]
    steps += [f"wrdata {name}.txt " + " ".join(f"gm{index}" for index in range(units)), "listing e"]
    deck = UNIT_DECK.format(includes=mismatched.includes(), first=vtune, cells="\n".join(cells),
                            steps="\n".join(steps))
    # the held outputs of the deck's own single cell are not used here
    deck = deck.replace("vop op vcmh dc 0 ac 0 0\nvon on vcmh dc 0 ac 0 180\n", "")
    log = run_ngspice(deck, corner.folder, name)
    gm = np.abs(np.array(_one_point(os.path.join(corner.folder, f"{name}.txt"), [f"gm{index}" for index in range(units)])))
    values = {name_: value for name_, first, _, value in listed_capacitors(log)
              if re.fullmatch(r"c\.xmim\d+\.c1", name_)}
    if len(values) != capacitors:
        raise MeasurementError(f"{name}: found {len(values)} of the {capacitors} MIM units")
    mim = np.array(list(values.values()))
    for what, sample in (("unit Gm", gm), ("MIM unit", mim)):
        if np.ptp(sample) <= 0:
            raise MeasurementError(f"{name}: the {what} shows no mismatch; the header's mismatch switch did not act")
    return Mismatch(float(np.std(gm, ddof=1) / np.mean(gm)), float(np.std(mim, ddof=1) / np.mean(mim)), units, capacitors)


# the model's parameters

def _at(levels, values, vtune):
    order = np.argsort(levels)
    return float(np.interp(vtune, np.asarray(levels)[order], np.asarray(values)[order]))


@dataclasses.dataclass(frozen=True)
class Characterisation:
    """What the transistor runs gave, and the model's parameters fitted to them."""

    parameters: dict
    mismatch_pairs: dict
    unit: UnitLaw
    master: MasterLaw
    sweep: UnitSweep
    nodes: dict
    limit: UnitLimit

    @property
    def vtune(self):
        return self.master.locked[8]


def characterise(corner, master=None):
    """The master's locked V_TUNE at codes 0, 8 and 15, the unit cell around code 8's V_TUNE, its DC transfer
    and the filter's node capacitors there. Returns the model's parameters (the names of
    model/micora_filter.va) and the I-Q differences of the node capacitors as relative capacitor errors."""
    master = master or Master(corner, "model")
    locked = dict(zip(MASTER_CODES, master.vtune(*MASTER_CODES)))
    vtune = locked[8]
    sweep = unit_cell(corner, [vtune + offset for offset in UNIT_OFFSETS])
    law = fit_unit_law(sweep.vtune, sweep.gm, bias_boost(corner))
    master_fit = fit_master_law(locked, law)
    nodes = node_capacitances(corner, vtune)
    limit = fit_unit_limit(*unit_transfer(corner, vtune))

    conductance = sweep.output_admittance.real
    slope, _ = np.polyfit(sweep.vtune - vtune, conductance, 1)
    parameters = {
        "gm1": law.gm1, "kp": law.kp, "vth": law.vth, "vs": OVERDRIVE_SMOOTHING,
        "boost": law.boost.boost, "vboost": law.boost.vboost, "vwidth": law.boost.vwidth,
        "go0": _at(sweep.vtune, conductance, vtune), "go1": float(slope), "vref_go": vtune,
        "tau": _at(sweep.vtune, excess_delay(sweep.gm), vtune), "vl": limit.vl,
        "cin": _at(sweep.vtune, sweep.input_admittance.imag / W_TEST, vtune),
        "cout": _at(sweep.vtune, sweep.output_admittance.imag / W_TEST, vtune),
        "cm8": master_fit.cm8, "cm_step": master_fit.cm_step,
    }
    pairs = {}
    for node in NODES:
        mean = (nodes[f"{node}_i"] + nodes[f"{node}_q"]) / 2
        parameters[node] = mean
        for side in ("i", "q"):
            pairs[f"e_{node}_{side}"] = nodes[f"{node}_{side}"] / mean - 1
    # the next stage's input unit; its 0.5 pF per side is among node 3's capacitors
    parameters["cload"] = parameters["cin"]
    return Characterisation(parameters, pairs, law, master_fit, sweep, nodes, limit)
