"""Decks shared by the command benches: the master's V_TUNE staircase, the closed loop, and the filter at a held V_TUNE."""

import dataclasses
import os
import re
import resource

import numpy as np

from micora import measure
from micora.errors import MeasurementError
from micora.spice import read_wrdata, run_ngspice

ROOT = os.getcwd()
# The core (micora_core, with the master VCO in it) is a cell of the configuration: the sign-off
# netlist holds its extraction, or its schematic under --schematic.
UPPER_LEVELS = ("resonator", "complex_filter")
REF_PERIOD = 500e-9
F_REF = 2e6

# production trim condition
TRIM_TEMPERATURE = 27
TRIM_VDD = 1.8

# staircase timing
EN_RISE = 0.2e-6
FIRST_SETTLE = 7e-6
CODE_SETTLE = 2e-6
LEVEL = 2.5e-6
READ = 2.2e-6
STAIR_STEP = "5n"
START_GUESS = 1.3
WIDE_SPAN = 0.08
FINE_SPAN = 0.012
ATTEMPTS = 6


def cpu_seconds():
    """CPU time of the simulations that this bench has run."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@dataclasses.dataclass(frozen=True)
class Corner:
    """The corner, sample and files that the sign-off hands to a command bench."""

    name: str
    vdd: float
    temperature: float
    folder: str
    header: str
    netlist: str
    seed: str = ""

    @classmethod
    def from_environment(cls, environ=os.environ):
        try:
            corner = cls(name=environ["SIGNOFF_CORNER"], vdd=float(environ["SIGNOFF_VDD"]),
                         temperature=float(environ["SIGNOFF_TEMP"]), folder=environ["SIGNOFF_DIR"],
                         header=environ["SIGNOFF_HEADER"], netlist=environ["SIGNOFF_NETLIST"],
                         seed=environ.get("SIGNOFF_SEED", ""))
        except KeyError as missing:
            raise MeasurementError(f"the sign-off environment lacks {missing}") from None
        except ValueError as bad:
            raise MeasurementError(f"the sign-off environment has a bad number: {bad}") from None
        for path in (corner.header, corner.netlist):
            if not os.path.isfile(path):
                raise MeasurementError(f"missing file {path}")
        return corner

    def at(self, temperature, vdd, tag):
        """The same process, resistor and capacitor corner and mismatch sample at another
        temperature and supply. The header is copied with its .temp and vdd lines replaced."""
        with open(self.header) as source:
            text = source.read()
        text, temps = re.subn(r"(?im)^\.temp[ \t]+\S+[ \t]*$", f".temp {temperature:g}", text)
        text, vdds = re.subn(r"(?im)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text)
        if temps != 1 or vdds != 1:
            raise MeasurementError(f"{self.header}: expected one .temp and one vdd line, found {temps} and {vdds}")
        header = os.path.join(self.folder, f"header_{tag}.spice")
        with open(header, "w") as copy:
            copy.write(text)
        return dataclasses.replace(self, name=f"{self.name}_{tag}", temperature=temperature, vdd=vdd, header=header)

    def trim_condition(self):
        return self.at(TRIM_TEMPERATURE, TRIM_VDD, "trim")

    def includes(self):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT}/cells/{name}.spice" for name in UPPER_LEVELS]
        return "\n".join(lines)


def trim_sources(code):
    if not 0 <= int(code) <= 15:
        raise MeasurementError(f"trim code out of range: {code!r}")
    return "\n".join(f"vtrim{bit} trim{bit} 0 {{{(int(code) >> bit) & 1}*vdd}}" for bit in range(4))


# The netlist is written in one order in every deck, so that a mismatch sample draws the same
# devices in the staircase, the closed loop and the filter runs.
MASTER = """* bias, master core and slicer
xbias en vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias
xcore n2p_i n2n_i n2p_q n2n_q vco_ip vco_in vco_qp vco_qn vtune vtf en trim0 trim1 trim2 trim3 vcm vbn vbs vbnc vbp vbpc vdd vss micora_core
xslicer vco_ip vco_in fb vbn vdd vss slicer
"""

LOOP = """* tuning loop
xpfd ref fb en up dn vdd vss pfd
xpump up dn vtune vbn vbp vdd vss charge_pump
xloop vtune vtune_f en vpre vdd vss loop_filter
"""

FILTER = """* filter; its resonator 2 is the one in the core
xfilter inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q n2p_i n2n_i n2p_q n2n_q vtf vcm vbn vbs vbnc vbp vbpc vdd vss complex_filter

* next stage: one transconductor input and 0.5 pF per side, with its own bias
vsupl vddl 0 {vdd}
xbias_load vddl lvbn lvbs lvbnc lvbp lvbpc lvcm lvpre vtune_l vddl vss bias
vtl vtune_l 0 1.15
xload_i outp_i outn_i lo1 lo2 lo1 lo2 vtune_l lvcm lvbn lvbs lvbnc lvbp lvbpc vddl vss transconductor units=1
xload_q outp_q outn_q lo3 lo4 lo3 lo4 vtune_l lvcm lvbn lvbs lvbnc lvbp lvbpc vddl vss transconductor units=1
cl1 outp_i 0 0.5p
cl2 outn_i 0 0.5p
cl3 outp_q 0 0.5p
cl4 outn_q 0 0.5p
"""

def reference(first_edge=0.0):
    """The 2 MHz reference, 1 ns edges through 100 ohm, its first rising edge at first_edge."""
    return f"""* reference, 1 ns edges through 100 ohm
vref ref_src 0 pulse(0 {{vdd}} {first_edge:.9g} 1n 1n 249n 500n)
rref ref_src ref 100
"""


def _supply(corner, enable):
    return f"""{corner.includes()}

* supply and enable
vsup vdd 0 {{vdd}}
vss vss 0 0
ven en_src 0 {enable}
ren en_src en 100
"""


# master staircase

@dataclasses.dataclass(frozen=True)
class Segment:
    code: int
    levels: tuple


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v}" for t, v in points) + ")"


# a transient deck's control block up to its wrdata line, with the master's differential I node as vco
RUN_AND_WRITE = """.control
set num_threads=1
run
let vco = v(vco_ip) - v(vco_in)
set wr_singlescale
set wr_vecnames"""


def master_deck(corner, title, trim_lines, vtune_source, step, t_stop, name, extra=""):
    """The master alone, en rising after EN_RISE, its V_TUNE from vtune_source (a source on node
    vtune), with the bench's own extra lines, writing the differential I node to name.txt as vco."""
    return f"""{title}
{_supply(corner, f"pwl(0 0 {EN_RISE:.9g} 0 {EN_RISE + 1e-9:.9g} {{vdd}})")}
{trim_lines}
{MASTER}
{vtune_source}
{extra}
vlink vtf vtune 0
.save v(vco_ip) v(vco_in)
.tran {step} {t_stop:.9g} 0 {step}
{RUN_AND_WRITE}
wrdata {name}.txt vco
.endc
.end
"""


def staircase(corner, segments, name):
    """The master alone on a held V_TUNE: en rises after EN_RISE, then each segment sets its trim
    code and steps V_TUNE through its levels. Returns, per segment, the master frequency on each level,
    read over the last READ of the level."""
    if not segments:
        raise MeasurementError("a staircase needs at least one segment")
    vtune, starts, windows = [], [], []
    t = EN_RISE
    for index, segment in enumerate(segments):
        if not 0 <= segment.code <= 15 or not segment.levels:
            raise MeasurementError(f"bad staircase segment {segment!r}")
        starts.append((t, segment.code))
        reads = []
        for number, level in enumerate(segment.levels):
            settle = (FIRST_SETTLE if index == 0 else CODE_SETTLE) if number == 0 else 0
            end = t + settle + LEVEL
            vtune += [(t + 1e-9, level), (end, level)]
            reads.append((end - READ, end))
            t = end
        windows.append(reads)
    vtune = [(0, segments[0].levels[0])] + vtune
    trim_lines = []
    for bit in range(4):
        high = ["0", "{vdd}"]
        points = [(0, high[(segments[0].code >> bit) & 1])]
        for start, code in starts[1:]:
            points += [(start, points[-1][1]), (start + 1e-9, high[(code >> bit) & 1])]
        trim_lines.append(f"vtrim{bit} trim{bit} 0 {_pwl(points)}")
    deck = master_deck(corner, "Micora master staircase of held V_TUNE", chr(10).join(trim_lines),
                       f"vstair vtune 0 {_pwl(vtune)}", STAIR_STEP, t, name)
    run_ngspice(deck, corner.folder, name)
    data = read_wrdata(os.path.join(corner.folder, f"{name}.txt"))
    return [[_frequency_or_none(data["time"], data["vco"], start, stop) for start, stop in reads]
            for reads in windows]


def _frequency_or_none(t, vco, start, stop):
    """Master frequency in a window, or None where it does not oscillate there."""
    try:
        return measure.frequency(t, vco, start, stop)
    except MeasurementError:
        return None


def vtune_at(levels, frequencies, target=F_REF):
    """V_TUNE where the master runs at target, interpolated between the two levels that bracket it.
    Levels where the master did not oscillate (frequency None) are left out. Returns None when no
    pair of neighbouring levels brackets the target."""
    running = [(level, f) for level, f in zip(levels, frequencies) if f is not None]
    if len(running) < 2:
        raise MeasurementError(f"the master oscillates on {len(running)} of the levels {tuple(levels)}")
    levels = np.array([level for level, _ in running])
    frequencies = np.array([f for _, f in running])
    order = np.argsort(levels)
    levels, frequencies = levels[order], frequencies[order]
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"master frequency does not rise with V_TUNE: {frequencies} at {levels}")
    for k in range(levels.size - 1):
        if frequencies[k] <= target <= frequencies[k + 1]:
            share = (target - frequencies[k]) / (frequencies[k + 1] - frequencies[k])
            return float(levels[k] + share * (levels[k + 1] - levels[k]))
    return None


def _levels(guess, span):
    return tuple(round(guess + step, 5) for step in (span, 0.0, -span))


class Master:
    """The master's locked V_TUNE at each trim code, estimated from staircases of held V_TUNE at
    one temperature and supply. Each code's V_TUNE is found once a bench run."""

    def __init__(self, corner, tag):
        self.corner = corner
        self.tag = tag
        self.found = {}
        self.slope = None
        self.runs = 0

    def _run(self, segments):
        self.runs += 1
        return staircase(self.corner, segments, f"stair_{self.tag}{self.runs}")

    def _guess(self, code):
        nearest = min(self.found, key=lambda known: abs(known - code))
        # one code is 1% of the master's capacitance, so 1% of its frequency at a held V_TUNE
        return self.found[nearest] + (code - nearest) * 0.01 * F_REF / self.slope

    def vtune(self, *codes, guesses=None):
        """Locked V_TUNE of each code; codes not yet found share each staircase. A code with no
        guess, at a condition where no code is known yet, starts with a wide span around the
        middle of the window, and each run moves its guess by the slope it measured."""
        todo = [code for code in dict.fromkeys(codes) if code not in self.found]
        guesses = dict(guesses or {})
        spans = {}
        for code in todo:
            if code in guesses:
                spans[code] = FINE_SPAN
            elif self.found:
                guesses[code], spans[code] = self._guess(code), FINE_SPAN
            else:
                guesses[code], spans[code] = START_GUESS, WIDE_SPAN
        for attempt in range(ATTEMPTS):
            if not todo:
                break
            levels = {code: _levels(guesses[code], spans[code]) for code in todo}
            results = self._run([Segment(code, levels[code]) for code in todo])
            missed = []
            for code, frequencies in zip(todo, results):
                if spans[code] == FINE_SPAN and None in frequencies:
                    raise MeasurementError(f"code {code}: the master stopped on V_TUNE {levels[code]} V")
                value = vtune_at(levels[code], frequencies)
                running = [(level, f) for level, f in zip(levels[code], frequencies) if f is not None]
                (low, f_low), (high, f_high) = running[-1], running[0]
                slope = (f_high - f_low) / (high - low)
                if slope <= 0:
                    raise MeasurementError(f"code {code}: master frequency falls with V_TUNE")
                self.slope = slope
                if value is not None and spans[code] == FINE_SPAN:
                    self.found[code] = value
                    continue
                if value is not None:
                    guesses[code] = value
                else:
                    # from the level nearest 2 MHz, by the slope just measured
                    level, f = min(running, key=lambda point: abs(point[1] - F_REF))
                    guesses[code] = level + (F_REF - f) / slope
                spans[code] = FINE_SPAN
                missed.append(code)
            todo = missed
        if todo:
            raise MeasurementError(f"codes {todo}: no staircase bracketed 2 MHz after {ATTEMPTS} runs")
        return [self.found[code] for code in codes]


# closed loop

CLOSED_LOOP_TIME = 16e-6
LOOP_STEP = "2n"
# The kick drives the master's I node negative with 312 fC in 5.3 ns, so its first rising zero
# crossing comes about a quarter period later, and the slicer's first fb edge about 60 ns after that
# (near 190 ns). The reference's first edge is put 20 ns before it, so the loop starts near zero
# phase error and V_TUNE stays near its estimate. The kick is short so that it overcomes a mismatch
# sample's offset on the I node before the slicer can follow it (doc/notes/closed-loop-check-start.md).
KICK = "pulse(0 65u 0 0.5n 0.5n 4.3n 1)"
FIRST_REFERENCE_EDGE = REF_PERIOD / 4 + 48e-9


def closed_loop(corner, code, vtune, name="loop", t_stop=CLOSED_LOOP_TIME):
    """The product's loop at one trim code, started with V_TUNE at an estimate and the master given
    a small kick, with the filter and the next stage on V_TUNE. Returns the final V_TUNE at the master
    and at the filter (means over the last four reference periods; leakage through the ripple branch
    can part them), the master frequency at the end and the drift. Fails unless the master ends
    locked, or when the PFD makes an illegal transition."""
    deck = f"""Micora closed-loop check at trim code {code}
{_supply(corner, "{vdd}")}
{trim_sources(code)}
{reference(FIRST_REFERENCE_EDGE)}
{MASTER}
{LOOP}
vlink vtf vtune_f 0
{FILTER}
* inputs at rest through the source resistors
rsip inp_i vcm 1k
rsin inn_i vcm 1k
rsqp inp_q vcm 1k
rsqn inn_q vcm 1k

* start: V_TUNE at the estimate, the PFD cleared with fb low, the master kicked by 312 fC towards a negative I (about 40 mV, near its settled amplitude)
* The slicer releases fb at the first step, so the PFD's first dn is set by a real edge.
.ic v(vtune)={vtune:.6f} v(vtune_f)={vtune:.6f} v(up)=0 v(dn)=0 v(fb)=0
ikick vco_ip vco_in {KICK}
.save v(vtune) v(vtune_f) v(vco_ip) v(vco_in) v(ref) v(fb) v(up) v(dn)
.tran {LOOP_STEP} {t_stop:.9g} 0 {LOOP_STEP}
{RUN_AND_WRITE}
wrdata {name}.txt v(vtune) v(vtune_f) vco v(ref) v(fb) v(up) v(dn)
.endc
.end
"""
    run_ngspice(deck, corner.folder, name)
    data = read_wrdata(os.path.join(corner.folder, f"{name}.txt"))
    t = data["time"]
    illegal = measure.pfd_illegal_transitions(t, data["v(ref)"], data["v(fb)"], data["v(up)"], data["v(dn)"],
                                              corner.vdd / 2)
    if illegal:
        raise MeasurementError(f"{name}: the PFD made {illegal} illegal transitions")
    frequency, drift = measure.lock_check(t, data["v(vtune_f)"], data["vco"])
    master, filter_side = (_window_mean(t, data[node], t[-1] - 4 * REF_PERIOD, t[-1]) for node in ("v(vtune)", "v(vtune_f)"))
    return master, filter_side, frequency, drift


def _window_mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 4:
        raise MeasurementError(f"too few points between {start} and {stop}")
    return np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0])


# filter at a held V_TUNE

def filter_deck(corner, vtune, body, title, code=8):
    """The whole netlist at rest (en low, so the master is held by its kick), the filter and the
    pump node (which sets the bias's tail boost) on a held V_TUNE, the next stage on the filter's
    outputs, and the bench's own sources in body."""
    return f"""{title}
{_supply(corner, "0")}
{trim_sources(code)}
{reference()}
{MASTER}
{LOOP}
vhold vtf 0 {vtune:.6f}
vhold_pump vtune 0 {vtune:.6f}
{FILTER}
{body}
.end
"""


def quadrature_ac_sources(sign):
    """AC sources for a positive (sign +1) or negative (sign -1) frequency, 1 V per port."""
    q = -90 * sign
    return f"""vsip sp_i vcm dc 0 ac 0.5 0
vsin sn_i vcm dc 0 ac 0.5 180
vsqp sp_q vcm dc 0 ac 0.5 {q}
vsqn sn_q vcm dc 0 ac 0.5 {q + 180}
rsip sp_i inp_i 1k
rsin sn_i inn_i 1k
rsqp sp_q inp_q 1k
rsqn sn_q inn_q 1k"""


# two-tone test
TWO_TONES = (1.9e6, 2.1e6)
TONE_PEAK = 0.03
TONE_SETTLE, TONE_WINDOW = 8e-6, 10e-6


def tone_sources(frequencies, peak):
    """Positive-frequency quadrature tones of peak volts differential each, stacked in series about vcm,
    through 1 kohm per side."""
    frequencies = [float(f) for f in frequencies]
    if not frequencies or any(not f > 0 for f in frequencies):
        raise MeasurementError(f"tone frequencies must be positive, got {frequencies!r}")
    if isinstance(peak, bool) or not isinstance(peak, (int, float)) or not 0 < peak < 2:
        raise MeasurementError(f"tone peak must be a number of volts from 0 to 2, got {peak!r}")
    lines = []
    for index, f in enumerate(frequencies):
        # I leads Q by 90 degrees; each side carries half the differential amplitude
        lines += [f"vi{index}p sp_i{index} sp_i{index + 1} sin(0 {peak / 2:.9g} {f:.9g} 0 0 90)",
                  f"vi{index}n sn_i{index} sn_i{index + 1} sin(0 {-peak / 2:.9g} {f:.9g} 0 0 90)",
                  f"vq{index}p sp_q{index} sp_q{index + 1} sin(0 {peak / 2:.9g} {f:.9g} 0 0 0)",
                  f"vq{index}n sn_q{index} sn_q{index + 1} sin(0 {-peak / 2:.9g} {f:.9g} 0 0 0)"]
    last = len(frequencies)
    lines += [f"vcmi sp_i{last} vcm 0", f"vcmin sn_i{last} vcm 0", f"vcmq sp_q{last} vcm 0", f"vcmqn sn_q{last} vcm 0",
              "rsip sp_i0 inp_i 1k", "rsin sn_i0 inn_i 1k", "rsqp sp_q0 inp_q 1k", "rsqn sn_q0 inn_q 1k"]
    return "\n".join(lines)


def _sweep(points, f_start, f_stop):
    if points == 1:
        return f"ac lin 1 {f_start:.6g} {f_start:.6g}"
    return f"ac lin {points} {f_start:.6g} {f_stop:.6g}"


def filter_response(corner, vtune, positive, negative=None, name="ac"):
    """I-output gain for a quadrature input of 1 V per port, at a held V_TUNE. positive and negative
    are (f_start, f_stop, points) sweeps, run in one ngspice session; negative may be None.
    Returns (frequencies, gains) for the positive sweep and, when asked, for the negative one."""
    runs = [("pos", positive)] + ([("neg", negative)] if negative else [])
    lines = []
    for tag, (f_start, f_stop, points) in runs:
        if tag == "neg":
            # Q leads I at a negative frequency
            lines += ["alter vsqp acphase = 90", "alter vsqn acphase = 270"]
        lines += [_sweep(points, f_start, f_stop), "let h = v(outp_i) - v(outn_i)",
                  f"wrdata {name}_{tag}.txt h"]
    body = f"""{quadrature_ac_sources(1)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(lines)}
.endc"""
    run_ngspice(filter_deck(corner, vtune, body, "Micora filter response"), corner.folder, name)
    results = []
    for tag, (f_start, f_stop, points) in runs:
        data = read_wrdata(os.path.join(corner.folder, f"{name}_{tag}.txt"))
        f = np.real(data["frequency"])
        if f.size != points or abs(f[0] - f_start) > 1:
            raise MeasurementError(f"{name}_{tag}: sweep gave {f.size} points from {f[0]:g} Hz")
        results.append((f, data["h"]))
    return results
