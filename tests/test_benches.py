import pytest

from micora.benches import Corner, quadrature_ac_sources, trim_sources
from micora.errors import MeasurementError


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    environ.update(changes)
    return {key: value for key, value in environ.items() if value is not None}


def test_corner_reads_environment(tmp_path):
    corner = Corner(environment(tmp_path))
    assert corner.vdd == 1.8
    assert f".include {tmp_path}/header.spice" in corner.includes()
    assert "complex_filter.spice" in corner.includes()


@pytest.mark.parametrize("changes", [{"SIGNOFF_HEADER": None}, {"SIGNOFF_VDD": "1.8V"},
                                     {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}])
def test_corner_refuses_missing_or_garbled_input(tmp_path, changes):
    with pytest.raises(MeasurementError):
        Corner(environment(tmp_path, **changes))


def test_trim_code_sets_the_binary_pins():
    lines = trim_sources(11).splitlines()
    assert lines == ["vtrim0 trim0 0 {1*vdd}", "vtrim1 trim1 0 {1*vdd}",
                     "vtrim2 trim2 0 {0*vdd}", "vtrim3 trim3 0 {1*vdd}"]


@pytest.mark.parametrize("code", [-1, 16])
def test_trim_code_out_of_range(code):
    with pytest.raises(MeasurementError):
        trim_sources(code)


def test_quadrature_sign():
    positive = quadrature_ac_sources(1)
    negative = quadrature_ac_sources(-1)
    assert "vsqp sp_q vcm dc 0 ac 0.5 -90" in positive
    assert "vsqp sp_q vcm dc 0 ac 0.5 90" in negative
