"""Decks shared by the command benches: lock the master loop, then run the filter at the held V_TUNE."""

import os
import resource

import numpy as np

from micora import measure
from micora.errors import MeasurementError
from micora.spice import read_wrdata, run_ngspice

ROOT = os.getcwd()
UPPER_LEVELS = ("resonator", "complex_filter", "master_vco", "micora_core")
REF_PERIOD = 500e-9


def cpu_seconds():
    """CPU time of the simulations that this bench has run."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Corner:
    """The corner, sample and files that the sign-off hands to a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.folder = environ["SIGNOFF_DIR"]
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
        except KeyError as missing:
            raise MeasurementError(f"the sign-off environment lacks {missing}") from None
        except ValueError:
            raise MeasurementError(f"SIGNOFF_VDD is not a number: {environ['SIGNOFF_VDD']!r}") from None
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise MeasurementError(f"missing file {path}")

    def includes(self):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT}/cells/{name}.spice" for name in UPPER_LEVELS]
        return "\n".join(lines)


def trim_sources(code):
    if not 0 <= int(code) <= 15:
        raise MeasurementError(f"trim code out of range: {code!r}")
    return "\n".join(f"vtrim{bit} trim{bit} 0 {{{(int(code) >> bit) & 1}*vdd}}" for bit in range(4))


def loop_prefix(corner, code, enable):
    """Bias, master core and tuning loop. The filter run keeps this text unchanged so that
    a mismatch sample draws the same devices in both runs. Enabled, the loop starts from a
    1 us supply ramp with en rising at 2 us; otherwise the supply is steady and en held low."""
    if enable:
        enable_source = "ven en_src 0 pulse(0 {vdd} 2u 1n 1n 1 2)"
        supply = "pwl(0 0 1u {vdd})"
    else:
        enable_source = "ven en_src 0 0"
        supply = "{vdd}"
    return f"""{corner.includes()}
.param vdd={corner.vdd}

* supply, enable and trim
vsup vdd 0 {supply}
vss vss 0 0
{enable_source}
ren en_src en 100
{trim_sources(code)}

* reference, 1 ns edges through 100 ohm
vref ref_src 0 pulse(0 {{vdd}} 0 1n 1n 249n 500n)
rref ref_src ref 100

* bias, master core and loop
xbias en vbn vbs vbnc vbp vbpc vcm vpre vdd vss bias
xcore n2p_i n2n_i n2p_q n2n_q vco_ip vco_in vco_qp vco_qn vtune vtf en trim0 trim1 trim2 trim3 vcm vbn vbs vbnc vbp vbpc vdd vss micora_core
xslicer vco_ip vco_in fb vbn vdd vss slicer
xpfd ref fb en up dn vdd vss pfd
xpump up dn vtune vbn vbp vdd vss charge_pump
xloop vtune vtune_f en vpre vdd vss loop_filter
"""


def lock_master(corner, code, t_stop=40e-6, name="lock"):
    """Lock the master from power-up at one trim code. Returns the filter's V_TUNE averaged over
    the last four reference periods, its drift over the last 5 us, and the master frequency
    over the last 5 us."""
    prefix = loop_prefix(corner, code, enable=True)
    # The logic in the loop needs a 2 ns step limit: with 10 ns the simulator stepped over the
    # slicer edge and the PFD's reset in one step and set the down flip-flop wrongly.
    deck = f"""Micora master loop lock at trim code {code}
{prefix}
vlink vtf vtune_f 0
.save v(vtune_f) v(vco_ip) v(vco_in)
.tran 2n {t_stop} 0 2n
.control
set num_threads=1
run
let vco = v(vco_ip) - v(vco_in)
let vtune_f = v(vtune_f)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt vtune_f vco
.endc
.end
"""
    run_ngspice(deck, corner.folder, name)
    data = read_wrdata(os.path.join(corner.folder, f"{name}.txt"))
    t, vtune = data["time"], data["vtune_f"]
    end = t[-1]
    final = _window_mean(t, vtune, end - 4 * REF_PERIOD, end)
    earlier = _window_mean(t, vtune, end - 5e-6 - 4 * REF_PERIOD, end - 5e-6)
    frequency = measure.frequency(t, data["vco"], end - 5e-6, end)
    return final, final - earlier, frequency


def _window_mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 4:
        raise MeasurementError(f"too few points between {start} and {stop}")
    return np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def filter_deck(corner, code, vtune, body, title):
    """The loop prefix held at rest (en low), the filter on the held V_TUNE, the quadrature
    sources through 1 kohm and the next stage with its own bias."""
    return f"""{title}
{loop_prefix(corner, code, enable=False)}
vhold vtf 0 {vtune}

* filter; its resonator 2 is the one in the core
xfilter inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q n2p_i n2n_i n2p_q n2n_q vtf vcm vbn vbs vbnc vbp vbpc vdd vss complex_filter

* next stage: one transconductor input and 0.5 pF per side, with its own bias
vsupl vddl 0 {{vdd}}
xbias_load vddl lvbn lvbs lvbnc lvbp lvbpc lvcm lvpre vddl vss bias
vtl vtune_l 0 1.15
xload_i outp_i outn_i lo1 lo2 lo1 lo2 vtune_l lvcm lvbn lvbs lvbnc lvbp lvbpc vddl vss transconductor units=1
xload_q outp_q outn_q lo3 lo4 lo3 lo4 vtune_l lvcm lvbn lvbs lvbnc lvbp lvbpc vddl vss transconductor units=1
cl1 outp_i 0 0.5p
cl2 outn_i 0 0.5p
cl3 outp_q 0 0.5p
cl4 outn_q 0 0.5p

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


def filter_response(corner, code, vtune, f_start, f_stop, points, name="ac"):
    """I-output gain on a linear sweep for a positive and a negative quadrature input of 1 V
    per port. Returns (frequencies, complex gain at +f, complex gain at -f)."""
    gains = {}
    for sign, tag in ((1, "pos"), (-1, "neg")):
        body = f"""{quadrature_ac_sources(sign)}
.control
set num_threads=1
ac lin {points} {f_start:.6g} {f_stop:.6g}
let h = v(outp_i) - v(outn_i)
set wr_singlescale
set wr_vecnames
wrdata {name}_{tag}.txt h
.endc"""
        run_ngspice(filter_deck(corner, code, vtune, body, f"Micora filter response, {tag} frequency"),
                    corner.folder, f"{name}_{tag}")
        data = read_wrdata(os.path.join(corner.folder, f"{name}_{tag}.txt"))
        gains[tag] = data["h"]
    return np.real(data["frequency"]), gains["pos"], gains["neg"]
