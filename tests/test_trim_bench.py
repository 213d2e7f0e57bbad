import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402
import trim as bench  # noqa: E402


def test_header_takes_the_trim_temperature_and_supply(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* ss\n.include models.spice\n.temp 70\n.param vdd=1.62\n")
    text = bench.header_text(str(path), 27.0, 1.8)
    assert ".temp 27.0\n" in text
    assert ".param vdd=1.8\n" in text
    assert ".temp 70" not in text
    assert "vdd=1.62" not in text
    assert ".include models.spice\n" in text


def test_header_without_a_temperature_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* ss\n.param vdd=1.62\n")
    with pytest.raises(measure.MeasureError):
        bench.header_text(str(path), 27.0, 1.8)


def test_code_sources_set_each_bit():
    lines = bench.code_sources(37).splitlines()
    assert lines == ["RT5 high t5 50", "RT4 0 t4 50", "RT3 0 t3 50",
                     "RT2 high t2 50", "RT1 0 t1 50", "RT0 high t0 50"]
    assert bench.code_sources(26).splitlines()[0] == "RT5 0 t5 50"


# SUPPLY CHANGE

def line(gain, offset=0.0):
    vin = [0.82, 0.92]
    return vin, [gain * (v - 0.81) + offset for v in vin]


def test_supply_change_known_answer():
    low = line(0.99e-6)
    high = line(1.01e-6, offset=2e-9)
    assert measure.supply_change(*low, *high) == pytest.approx(2.0, abs=1e-6)


def test_supply_change_in_both_orders():
    low, high = line(0.99e-6), line(1.004e-6)
    assert measure.supply_change(*low, *high) == pytest.approx(1.4, abs=1e-6)
    assert measure.supply_change(*high, *low) == pytest.approx(1.4, abs=1e-6)


def test_supply_change_refuses_a_falling_output():
    with pytest.raises(measure.MeasureError):
        measure.supply_change(*line(1e-6), *line(-1e-6))


def test_supply_change_refuses_a_short_sweep():
    with pytest.raises(measure.MeasureError):
        measure.supply_change([0.82], [1e-8], *line(1e-6))


# SAME MISMATCH IN BOTH DECKS

def test_witness_read_from_the_log(tmp_path):
    (tmp_path / "trimmed.log").write_text("Circuit: x\nwitness_mv = 4.123400e+02\nDone\n")
    assert bench.read_witness(str(tmp_path), "trimmed") == pytest.approx(412.34)


@pytest.mark.parametrize("text", ["Circuit: x\nDone\n", "witness_mv = 1\nwitness_mv = 2\n", "witness_mv = nan?\n"])
def test_witness_missing_doubled_or_garbled_fails(tmp_path, text):
    (tmp_path / "trimmed.log").write_text(text)
    with pytest.raises((measure.MeasureError, ValueError)):
        bench.read_witness(str(tmp_path), "trimmed")


SCHEMATIC_BIAS = """.subckt orcvi_ota1 VDD VSS INP INN OUT IBIAS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends orcvi_ota1
.subckt orcvi_bias VDD VSS IOTA1 NG
XSS S NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1A NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
.ends orcvi_bias
"""

EXTRACTED_BIAS = """.subckt orcvi_bias VDD VSS IOTA1 NG
X0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X1 pg NGC rs VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X2 VSS VMON VMON VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=8
.ends
"""


@pytest.mark.parametrize("text, name", [
    (SCHEMATIC_BIAS, "@m.xdut.xbias.xm1a.msky130_fd_pr__nfet_01v8[vth]"),
    (EXTRACTED_BIAS, "@m.xdut.xbias.x1.msky130_fd_pr__nfet_01v8[vth]"),
])
def test_witness_is_the_first_core_unit_of_the_bias(tmp_path, text, name):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    assert bench.witness_name(str(path)) == name


@pytest.mark.parametrize("text", [
    "",
    SCHEMATIC_BIAS.replace("XM1A NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8", "XM1A NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8"),
    SCHEMATIC_BIAS.replace(".subckt orcvi_bias", ".subckt orcvi_other"),
    EXTRACTED_BIAS.replace("as=0.29 ps=2.29 w=2", "as=0.29 ps=2.29 w=two"),
])
def test_witness_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        bench.witness_name(str(path))


def test_witness_needs_the_netlist(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.witness_name(str(tmp_path / "cells.spice"))


def test_same_draw_passes_equal_thresholds():
    bench.same_draw(412.3456, 412.3456)


@pytest.mark.parametrize("first, second", [(412.30, 412.35), (412.35, 412.30)])
def test_same_draw_refuses_another_draw(first, second):
    with pytest.raises(measure.MeasureError):
        bench.same_draw(first, second)


def test_supply_sweeps_run_at_27_c_and_both_supplies():
    text = bench.supply_sweeps()
    assert "alterparam vdd=1.62" in text and "alterparam vdd=1.98" in text
    assert text.count("option temp=27") == 2


def test_mismatch_is_read_from_the_kit_switch(tmp_path):
    on = tmp_path / "on.spice"
    on.write_text("* ss_cold sample 1\n.param MC_MM_SWITCH=1\n.temp 0\n")
    off = tmp_path / "off.spice"
    off.write_text("* ss_cold\n.param MC_MM_SWITCH=0\n.temp 0\n")
    bare = tmp_path / "bare.spice"
    bare.write_text("* tt\n.temp 27\n")
    assert bench.mismatch_on(str(on))
    assert not bench.mismatch_on(str(off))
    assert not bench.mismatch_on(str(bare))


def test_mismatch_switch_of_a_missing_header_fails(tmp_path):
    with pytest.raises(OSError):
        bench.mismatch_on(str(tmp_path / "none.spice"))


def limits_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.8\ntemp = 27\n\n'
                    '[[corner]]\nname = "ss_cold"\nvdd = 1.62\ntemp = 0\n')
    return str(path)


def nominal_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* ss_cold\n.param MC_MM_SWITCH=0\n.temp 0\n")
    return str(path)


def test_corner_point_comes_from_the_limits(tmp_path):
    limits = limits_file(tmp_path)
    assert bench.corner_point("ss_cold", limits) == (0.0, 1.62)
    assert bench.corner_point("tt", limits) == (27.0, 1.8)
    assert bench.corner_point("nokit_corner", limits) is None


def test_full_measurement_at_the_corners_own_point_only(tmp_path):
    limits = limits_file(tmp_path)
    header = nominal_header(tmp_path)
    assert bench.full_measurement(header, "ss_cold", 0.0, 1.62, limits)
    assert not bench.full_measurement(header, "ss_cold", 27.0, 1.62, limits)
    assert not bench.full_measurement(header, "ss_cold", 0.0, 1.98, limits)
    assert bench.full_measurement(header, "nokit_corner", 70.0, 1.98, limits)


def test_no_full_measurement_on_a_mismatch_sample(tmp_path):
    limits = limits_file(tmp_path)
    header = tmp_path / "sample.spice"
    header.write_text("* ss_cold sample 3\n.param MC_MM_SWITCH=1\n.temp 0\n")
    assert not bench.full_measurement(str(header), "ss_cold", 0.0, 1.62, limits)


def test_full_measurement_refuses_a_missing_limits_file(tmp_path):
    with pytest.raises(OSError):
        bench.full_measurement(nominal_header(tmp_path), "tt", 27.0, 1.8, str(tmp_path / "none.toml"))
