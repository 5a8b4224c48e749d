import pytest

from micora.benches import Corner, quadrature_ac_sources, trim_sources, vtune_at
from micora.errors import MeasurementError


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n.temp -40\n.param vdd=1.71\n")
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "-40", "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    environ.update(changes)
    return {key: value for key, value in environ.items() if value is not None}


def test_corner_reads_environment(tmp_path):
    corner = Corner.from_environment(environment(tmp_path))
    assert corner.vdd == 1.8 and corner.temperature == -40
    assert f".include {tmp_path}/header.spice" in corner.includes()
    assert "complex_filter.spice" in corner.includes()


@pytest.mark.parametrize("changes", [{"SIGNOFF_HEADER": None}, {"SIGNOFF_VDD": "1.8V"}, {"SIGNOFF_TEMP": None},
                                     {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}])
def test_corner_refuses_missing_or_garbled_input(tmp_path, changes):
    with pytest.raises(MeasurementError):
        Corner.from_environment(environment(tmp_path, **changes))


def test_trim_condition_keeps_the_models_and_moves_temperature_and_supply(tmp_path):
    corner = Corner.from_environment(environment(tmp_path))
    trimmed = corner.trim_condition()
    text = open(trimmed.header).read()
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".temp -40" not in text and "vdd=1.71" not in text
    assert trimmed.temperature == 27 and trimmed.vdd == 1.8
    assert open(corner.header).read().count("-40") == 1


def test_trim_condition_needs_one_temperature_line(tmp_path):
    corner = Corner.from_environment(environment(tmp_path))
    (tmp_path / "header.spice").write_text("* header\n.param vdd=1.71\n")
    with pytest.raises(MeasurementError):
        corner.trim_condition()


def test_vtune_at_interpolates_between_bracketing_levels():
    assert vtune_at([1.2, 1.1, 1.0], [2.2e6, 2.05e6, 1.9e6]) == pytest.approx(1.0 + 0.1 * 100 / 150)
    assert vtune_at([1.0, 1.1, 1.2], [1.9e6, 1.95e6, 2.1e6]) == pytest.approx(1.1 + 0.1 * 50 / 150)


def test_vtune_at_skips_levels_without_oscillation():
    assert vtune_at([1.2, 1.1, 1.0, 0.9], [2.2e6, 2.1e6, None, 1.8e6]) == pytest.approx(0.9 + 0.2 * 2 / 3)


def test_vtune_at_outside_the_levels():
    assert vtune_at([1.0, 1.1], [2.1e6, 2.2e6]) is None
    with pytest.raises(MeasurementError):
        vtune_at([1.0, 1.1, 1.2], [2.1e6, 2.0e6, 2.2e6])
    with pytest.raises(MeasurementError):
        vtune_at([1.0, 1.1], [None, 2.2e6])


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
