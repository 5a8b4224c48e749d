import time

import numpy as np
import pytest

from micora import MeasurementError, SimulationError
from micora import measure as M
from micora import spice

RC_DECK = """rc low-pass, corner 1 MHz
v1 in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in out 1k
c1 out 0 159.155p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 10u 0 2n
wrdata {folder}/tran.txt v(in) v(out)
meas tran vmax max v(out) from=5u to=10u
ac lin 3 0.5meg 1.5meg
wrdata {folder}/ac.txt v(out) vdb(out)
echo "Custom_Name = 1.5e-3"
.endc
.end
"""


def test_rc_deck_tran_ac_and_measures(tmp_path):
    log = spice.run_ngspice(RC_DECK.format(folder=tmp_path), tmp_path, "rc")
    assert (tmp_path / "rc.sp").is_file() and (tmp_path / "rc.log").is_file()

    ac = spice.read_wrdata(tmp_path / "ac.txt")
    assert set(ac) == {"frequency", "v(out)", "vdb(out)"}
    assert not np.iscomplexobj(ac["frequency"])
    assert np.iscomplexobj(ac["v(out)"]) and not np.iscomplexobj(ac["vdb(out)"])
    assert ac["frequency"][1] == pytest.approx(1e6)
    # 1/(1 + j) at the corner: the imaginary column follows the real one
    assert ac["v(out)"][1] == pytest.approx(0.5 - 0.5j, abs=1e-4)
    assert ac["vdb(out)"][1] == pytest.approx(-3.0103, abs=1e-3)

    tr = spice.read_wrdata(tmp_path / "tran.txt")
    assert list(tr) == ["time", "v(in)", "v(out)"]
    assert not np.iscomplexobj(tr["v(out)"])
    # sin(wt) is Re(-j exp(jwt)); the RC output is -j/(1 + j)
    out = M.phasor(tr["time"], tr["v(out)"], 1e6, 5e-6, 10e-6)
    assert out == pytest.approx(-0.5 - 0.5j, abs=2e-3)

    measures = spice.read_measures(log)
    vmax, custom = spice.require(measures, ["vmax", "Custom_Name"])
    assert vmax == pytest.approx(2 ** -0.5, abs=2e-3)
    assert custom == 1.5e-3


def test_error_in_log_raises(tmp_path):
    deck = RC_DECK.format(folder=tmp_path).replace(
        "meas tran vmax", "meas tran never when v(out)=5\nmeas tran vmax")
    with pytest.raises(SimulationError):
        spice.run_ngspice(deck, tmp_path, "rc_meas")


ECHO_DECK = """echo only
r1 a 0 1k
.control
set num_threads=1
op
echo "{line}"
.endc
.end
"""


@pytest.mark.parametrize("line", ["Error: something", "run Aborted", "Singular Matrix seen",
                                  "TIMESTEP TOO SMALL"])
def test_failure_marks_in_log_raise(tmp_path, line):
    with pytest.raises(SimulationError):
        spice.run_ngspice(ECHO_DECK.format(line=line), tmp_path, "echo")


def test_lower_case_error_word_is_not_a_failure(tmp_path):
    log = spice.run_ngspice(ECHO_DECK.format(line="max_error = 2e-3"), tmp_path, "echo")
    assert spice.read_measures(log)["max_error"] == 2e-3


def test_singular_matrix_raises(tmp_path):
    deck = """two sources in parallel
v1 a 0 dc 1
v2 a 0 dc 2
r1 a 0 1k
.control
set num_threads=1
op
.endc
.end
"""
    with pytest.raises(SimulationError):
        spice.run_ngspice(deck, tmp_path, "singular")


def test_timeout_raises(tmp_path):
    deck = """slow
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
tran 1p 1 0 1p
.endc
.end
"""
    start = time.monotonic()
    with pytest.raises(SimulationError):
        spice.run_ngspice(deck, tmp_path, "slow", timeout=1.0)
    assert time.monotonic() - start < 5


def test_bad_arguments_raise(tmp_path):
    with pytest.raises(MeasurementError):
        spice.run_ngspice("", tmp_path, "empty")
    with pytest.raises(MeasurementError):
        spice.run_ngspice(RC_DECK, tmp_path, "../escape")


def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_raises_on_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        spice.read_wrdata(tmp_path / "missing.txt")
    with pytest.raises(MeasurementError):
        spice.read_wrdata(write(tmp_path / "empty.txt", ""))
    with pytest.raises(MeasurementError):
        spice.read_wrdata(write(tmp_path / "header.txt", " time v(a)\n"))
    with pytest.raises(MeasurementError):
        spice.read_wrdata(write(tmp_path / "ragged.txt", " time v(a)\n 0 1\n 1e-9\n"))
    with pytest.raises(MeasurementError):
        spice.read_wrdata(write(tmp_path / "word.txt", " time v(a)\n 0 1\n 1e-9 abc\n"))
    with pytest.raises(MeasurementError):
        spice.read_wrdata(write(tmp_path / "nan.txt", " time v(a)\n 0 nan\n"))
    with pytest.raises(MeasurementError):   # written without wr_singlescale
        spice.read_wrdata(write(tmp_path / "scales.txt", " time v(a) time v(b)\n 0 1 0 2\n"))


def test_read_measures_and_require():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "No. of Data Rows : 308",
        "td                  =  1.288930e-07 targ=  2.122359e-07 trig=  8.334295e-08",
        "gmax                =  9.999995e-01 at=  1.000000e+03",
        "q = 2.500000e+00",
        "tpd_ps = ",
        "bad = nan",
    ])
    m = spice.read_measures(log)
    assert m["td"] == 1.288930e-07
    assert m["gmax"] == 9.999995e-01
    assert m["q"] == 2.5
    assert "tpd_ps" not in m
    assert "Doing" not in m and "TNOM" not in m
    assert spice.require(m, ["gmax", "td"]) == (9.999995e-01, 1.288930e-07)
    with pytest.raises(MeasurementError):
        spice.require(m, ["tpd_ps"])
    with pytest.raises(MeasurementError):
        spice.require(m, ["bad"])
    with pytest.raises(MeasurementError):
        spice.require(m, "gmax")
    with pytest.raises(MeasurementError):
        spice.read_measures(None)


def test_analysis_cpu_seconds_reads_the_last_line(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1.5\nmore\n"
                                      "Total analysis time (seconds) = 12.25\n")
    assert spice.analysis_cpu_seconds(tmp_path) == 12.25


def test_analysis_cpu_seconds_other_log(tmp_path):
    (tmp_path / "run.log").write_text("no time here\n")
    (tmp_path / "deck.log").write_text("Total analysis time (seconds) = 3\n")
    assert spice.analysis_cpu_seconds(tmp_path) == 3.0


@pytest.mark.parametrize("text", [None, "Total analysis time (seconds) = \n", "Total analysis time (seconds) = abc\n"])
def test_analysis_cpu_seconds_missing_or_garbled_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasurementError):
        spice.analysis_cpu_seconds(tmp_path)


def test_analysis_cpu_seconds_from_ngspice(tmp_path):
    deck = RC_DECK.format(folder=tmp_path).replace(".endc", "rusage time\n.endc")
    spice.run_ngspice(deck, tmp_path, "run")
    assert spice.analysis_cpu_seconds(tmp_path) >= 0
