import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402
import model as bench  # noqa: E402

NOMINAL = {"SubtractGain": 1.0, "OffsetV": 0.0, "SubtractGain2": 1.0, "Offset2V": 0.0, "ForceGain": 1.0,
           "ForceOffsetV": 0.0, "StageOffsetV": 0.0, "R32Ohm": 1.0e6, "RSlopePerK": 0.0, "RCurvePerK2": 0.0,
           "RSupplyPerV": 0.0, "K0": 64.0, "MirrorRatio": 1.0, "MirrorSlopePerV": 0.0, "HeadroomV": 0.2}


def string(temp):
    d = temp - 27.0
    return 1.0e6 * (1 + 1e-4 * d + 2e-6 * d * d)


# TEMPERATURE FIT

def test_temperature_fit_gives_back_slope_and_curvature():
    fit = bench.temperature_fit([0.0, 27.0, 70.0], [string(t) for t in (0.0, 27.0, 70.0)])
    assert fit["r32_ohm"] == pytest.approx(1.0e6, rel=1e-9)
    assert fit["slope_per_k"] == pytest.approx(1e-4, rel=1e-6)
    assert fit["curve_per_k2"] == pytest.approx(2e-6, rel=1e-6)


def test_temperature_fit_ignores_the_order_of_the_runs():
    fit = bench.temperature_fit([70.0, 0.0, 27.0], [string(t) for t in (70.0, 0.0, 27.0)])
    assert fit["slope_per_k"] == pytest.approx(1e-4, rel=1e-6)
    assert fit["curve_per_k2"] == pytest.approx(2e-6, rel=1e-6)


def test_temperature_fit_refuses_a_repeated_temperature():
    with pytest.raises(measure.MeasureError):
        bench.temperature_fit([0.0, 27.0, 27.0], [1e6, 1e6, 1e6])


def test_temperature_fit_refuses_a_negative_resistance():
    with pytest.raises(measure.MeasureError):
        bench.temperature_fit([0.0, 27.0, 70.0], [1e6, -1e6, 1e6])


# SUPPLY AND DAC

def test_supply_fit_keeps_its_sign():
    assert bench.supply_fit(0.99e6, 1.01e6, 1.0e6) == pytest.approx(0.02 / 0.36)
    assert bench.supply_fit(1.01e6, 0.99e6, 1.0e6) == pytest.approx(-0.02 / 0.36)


def test_k0_from_codes_0_and_63():
    assert bench.k0_fit(64e-9, 127e-9) == pytest.approx(64.0)
    assert bench.k0_fit(48e-9, 111e-9) == pytest.approx(48.0)


def test_k0_refuses_a_current_that_falls_with_the_code():
    with pytest.raises(measure.MeasureError):
        bench.k0_fit(127e-9, 64e-9)


# SUBTRACTOR

def test_subtract_fit_gives_gain_and_offset():
    inputs = [0.82, 0.87, 0.92]
    outputs = [0.998 * (v - 0.810 + 0.002) for v in inputs]
    fit = bench.subtract_fit(inputs, outputs)
    assert fit["gain"] == pytest.approx(0.998)
    assert fit["offset_v"] == pytest.approx(0.002, abs=1e-9)


def test_subtract_fit_refuses_a_falling_output():
    with pytest.raises(measure.MeasureError):
        bench.subtract_fit([0.82, 0.92], [0.1, 0.01])


def test_subtract_fit_refuses_a_single_point():
    with pytest.raises(measure.MeasureError):
        bench.subtract_fit([0.87], [0.06])


def subtractor_log(path, paths):
    """A subtractor log with each path's output at 820, 870 and 920 mV, from its gain and offset."""
    lines = []
    for run, (gain, offset) in paths.items():
        for volts in (0.82, 0.87, 0.92):
            lines.append(f"d_{run}_{int(round(volts * 1000))} = {gain * (volts - 0.810 + offset):.10e}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_subtractor_parameters_give_each_path_its_own_fit(tmp_path):
    log = subtractor_log(tmp_path / "subtractor.log",
                         {"m0": (0.998, 0.001), "m1": (0.997, 0.002), "ch2": (0.999, -0.0015)})
    fit = bench.subtractor_parameters(log)
    assert fit["SubtractGain"] == pytest.approx(0.998)
    assert fit["OffsetV"] == pytest.approx(0.001, abs=1e-9)
    assert fit["ForceGain"] == pytest.approx(0.997)
    assert fit["ForceOffsetV"] == pytest.approx(0.002, abs=1e-9)
    assert fit["SubtractGain2"] == pytest.approx(0.999)
    assert fit["Offset2V"] == pytest.approx(-0.0015, abs=1e-9)


def test_subtractor_parameters_refuse_a_missing_channel_2_run(tmp_path):
    log = subtractor_log(tmp_path / "subtractor.log", {"m0": (1.0, 0.0), "m1": (1.0, 0.0)})
    with pytest.raises(measure.MeasureError):
        bench.subtractor_parameters(log)


def test_subtractor_parameters_refuse_a_garbled_channel_2_read(tmp_path):
    path = tmp_path / "subtractor.log"
    log = subtractor_log(path, {"m0": (1.0, 0.0), "m1": (1.0, 0.0), "ch2": (1.0, 0.0)})
    path.write_text(path.read_text().replace("d_ch2_870 = 6", "d_ch2_870 = x6"))
    with pytest.raises(measure.MeasureError):
        bench.subtractor_parameters(log)


def test_subtractor_parameters_refuse_channel_2_following_vin(tmp_path):
    # With CH high VIN sits at the other end of the range, so a read of VIN falls with VIN2.
    path = tmp_path / "subtractor.log"
    subtractor_log(path, {"m0": (1.0, 0.0), "m1": (1.0, 0.0), "ch2": (-1.0, -0.12)})
    with pytest.raises(measure.MeasureError):
        bench.subtractor_parameters(str(path))


def test_channel_2_runs_raise_ch_and_cross_the_inputs():
    lines = bench.subtractor_analyses(1.62).splitlines()
    ops = []
    state = {}
    for line in lines:
        if line.startswith("alter "):
            source, value = line.split()[1:]
            state[source] = float(value.split("=")[1])
        elif line == "op":
            ops.append(dict(state))
    assert len(ops) == 9
    channel2 = [op for op in ops if op["VCH"] == 1.62]
    assert [(op["VSENSE2"], op["VSENSE"]) for op in channel2] == [(0.82, 0.92), (0.87, 0.87), (0.92, 0.82)]
    assert all(op["VMODE"] == 0 for op in channel2)
    assert all(op["VCH"] == 0 for op in ops if op not in channel2)


# MIRROR

def mirror_points():
    rooms = [0.60, 0.55, 0.50, 0.45, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15, 0.10, 0.05]
    node = 60e-9
    out = [node * 0.99 * (1 + 0.01 * (r - 0.45)) * min(1.0, r / 0.1) for r in rooms]
    return rooms, out, [node] * len(rooms)


def test_mirror_fit_gives_ratio_slope_and_headroom():
    fit = bench.mirror_fit(*mirror_points())
    assert fit["ratio"] == pytest.approx(0.99, rel=1e-6)
    assert fit["slope_per_v"] == pytest.approx(0.01, rel=1e-3)
    assert fit["headroom_v"] == pytest.approx(0.1, rel=0.02)


def test_mirror_fit_ignores_the_sweep_direction():
    rooms, out, node = mirror_points()
    forward = bench.mirror_fit(rooms, out, node)
    backward = bench.mirror_fit(rooms[::-1], out[::-1], node[::-1])
    assert backward == pytest.approx(forward)


def test_mirror_fit_refuses_a_sweep_that_misses_the_load_point():
    with pytest.raises(measure.MeasureError):
        bench.mirror_fit([0.1, 0.2, 0.3], [1e-9] * 3, [1e-9] * 3)


def test_mirror_fit_refuses_a_dead_node():
    rooms, out, node = mirror_points()
    with pytest.raises(measure.MeasureError):
        bench.mirror_fit(rooms, out, [0.0] * len(rooms))


# LOG READING

def test_read_values_takes_each_name_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("r_t27 = 1.0e+06\nictrl_0 = 6.4e-08\n")
    assert bench.read_values(str(log), ["r_t27", "ictrl_0"]) == {"r_t27": 1.0e6, "ictrl_0": 6.4e-8}


def test_read_values_refuses_a_repeated_or_missing_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("r_t27 = 1.0e+06\nr_t27 = 2.0e+06\n")
    with pytest.raises(measure.MeasureError):
        bench.read_values(str(log), ["r_t27"])
    with pytest.raises(measure.MeasureError):
        bench.read_values(str(log), ["r_t0"])


def test_read_values_refuses_a_garbled_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("r_t27 = nan\nr_t0 = 1.0e+06x\n")
    with pytest.raises(measure.MeasureError):
        bench.read_values(str(log), ["r_t27"])
    with pytest.raises(measure.MeasureError):
        bench.read_values(str(log), ["r_t0"])


def test_read_values_refuses_a_missing_log(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.read_values(str(tmp_path / "none.log"), ["r_t27"])


# MODEL IN ICARUS

def test_model_gives_one_microamp_per_volt_at_code_32(tmp_path):
    reads = bench.run_model(str(tmp_path), NOMINAL, 27.0, 1.8, 1.35)
    assert reads["model_low"] == pytest.approx(10e-9, rel=1e-6)
    assert reads["model_mid"] == pytest.approx(60e-9, rel=1e-6)
    assert reads["model_high"] == pytest.approx(110e-9, rel=1e-6)


def test_model_takes_its_terms_with_their_signs(tmp_path):
    parameters = dict(NOMINAL, OffsetV=0.001, StageOffsetV=0.0005, RSlopePerK=1e-3, MirrorRatio=0.5)
    reads = bench.run_model(str(tmp_path), parameters, 37.0, 1.8, 1.35)
    assert reads["model_mid"] == pytest.approx(0.5 * (0.061 + 0.0005) / 1.01e6, rel=1e-6)


def test_model_collapses_without_headroom(tmp_path):
    reads = bench.run_model(str(tmp_path), NOMINAL, 27.0, 1.8, 1.70)
    assert reads["model_mid"] == pytest.approx(0.5 * 60e-9, rel=1e-6)
    reads = bench.run_model(str(tmp_path), NOMINAL, 27.0, 1.8, 1.90)
    assert reads["model_mid"] == 0.0


def test_model_follows_the_trim_law(tmp_path):
    reads = bench.run_model(str(tmp_path), NOMINAL, 27.0, 1.8, 1.35, trim=0)
    assert reads["model_mid"] == pytest.approx(60e-9 * 64 / 96, rel=1e-6)
    reads = bench.run_model(str(tmp_path), NOMINAL, 27.0, 1.8, 1.35, trim=63)
    assert reads["model_mid"] == pytest.approx(60e-9 * 127 / 96, rel=1e-6)


def test_model_reads_vforce_in_test_mode(tmp_path):
    reads = bench.run_model(str(tmp_path), NOMINAL, 27.0, 1.8, 1.35, test_mode=1, vforce=0.900)
    assert reads["model_low"] == pytest.approx(90e-9, rel=1e-6)
    assert reads["model_high"] == pytest.approx(90e-9, rel=1e-6)


def test_model_reads_vin2_with_its_own_gain_and_offset_on_channel_2(tmp_path):
    parameters = dict(NOMINAL, SubtractGain2=0.5, Offset2V=0.002)
    points = [{"ch": 1, "vin": 0.92, "vin2": 0.87}, {"ch": 0, "vin": 0.92, "vin2": 0.87},
              {"ch": 1, "vin": 0.82, "vin2": 0.92}]
    reads = bench.model_reads(str(tmp_path), parameters, points)
    assert reads == pytest.approx([0.5 * 0.062 / 1e6, 110e-9, 0.5 * 0.112 / 1e6], rel=1e-6)


def test_model_reads_vforce_in_test_mode_whatever_ch_says(tmp_path):
    points = [{"test_mode": 1, "ch": ch, "vforce": 0.900, "vin": 0.82, "vin2": 0.92} for ch in (0, 1)]
    assert bench.model_reads(str(tmp_path), NOMINAL, points) == pytest.approx([90e-9, 90e-9], rel=1e-6)


def test_model_bench_refuses_an_unknown_pin(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.model_reads(str(tmp_path), NOMINAL, [{"vsense": 0.87}])


def test_a_dead_chain_gives_no_figure():
    bench.check_alive(60e-9)
    for dead in (0.0, 1e-10, -60e-9, float("nan")):
        with pytest.raises(measure.MeasureError):
            bench.check_alive(dead)


# CHANNEL 2

def test_chain_reads_channel_2_with_ch_high_and_the_inputs_crossed():
    lines = bench.chain_analyses(1.98).splitlines()
    second = lines.index("op", lines.index("op") + 1)
    assert {"alter VCH dc=1.98", "alter VSENSE dc=0.82", "alter VSENSE2 dc=0.87"} <= set(lines[:second])
    assert "alter VCH dc=1.98" not in lines[:lines.index("op")]
    assert lines[second + 1:] == ["let iout_ch2 = i(VLOAD)", "let node_ch2 = v(iout)", "print iout_ch2 node_ch2"]


def test_channels_that_agree_pass_the_selection_check():
    bench.check_selected(59.60e-9, 59.61e-9)


def test_a_wrong_channel_fails_the_selection_check_in_either_order():
    for channel1, channel2 in ((59.6e-9, 10.1e-9), (10.1e-9, 59.6e-9), (59.6e-9, 65.0e-9), (65.0e-9, 59.6e-9)):
        with pytest.raises(measure.MeasureError):
            bench.check_selected(channel1, channel2)


def test_the_selection_check_refuses_a_read_that_is_not_finite():
    with pytest.raises(measure.MeasureError):
        bench.check_selected(float("nan"), 59.6e-9)
    with pytest.raises(measure.MeasureError):
        bench.check_selected(59.6e-9, float("inf"))


def test_point_error_in_nanoamps_either_side():
    assert bench.point_error(60.3e-9, 60.0e-9) == pytest.approx(0.3)
    assert bench.point_error(59.2e-9, 60.0e-9) == pytest.approx(0.8)


def test_point_error_refuses_a_current_that_is_not_finite():
    with pytest.raises(measure.MeasureError):
        bench.point_error(float("nan"), 60e-9)
    with pytest.raises(measure.MeasureError):
        bench.point_error(60e-9, float("-inf"))


def test_channel_2_comparison_reads_the_model_on_vin2(tmp_path):
    chain = {"iout_ch2": 60.3e-9, "node_ch2": 1.35}
    result = bench.compare_channel2(str(tmp_path), NOMINAL, 27.0, 1.8, chain)
    assert result["model"] == pytest.approx(60e-9, rel=1e-6)
    assert result["error_na"] == pytest.approx(0.3, rel=1e-4)
    result = bench.compare_channel2(str(tmp_path), dict(NOMINAL, Offset2V=0.001), 27.0, 1.8, chain)
    assert result["error_na"] == pytest.approx(0.7, rel=1e-4)


def test_channel_2_comparison_refuses_a_chain_read_that_is_not_finite(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.compare_channel2(str(tmp_path), NOMINAL, 27.0, 1.8, {"iout_ch2": float("nan"), "node_ch2": 1.35})


# CODES AGAINST THE TRANSISTORS

def test_compared_codes_are_the_ends_and_the_trimmed_code():
    assert bench.compared_codes(40) == [0, 40, 63]
    assert bench.compared_codes(32) == [0, 32, 63]


def test_compared_codes_takes_an_end_once():
    assert bench.compared_codes(0) == [0, 63]
    assert bench.compared_codes(63) == [0, 63]


def test_compared_codes_refuses_a_code_out_of_range_or_not_a_code():
    for code in (-1, 64, 32.0, "32", None, True):
        with pytest.raises(measure.MeasureError):
            bench.compared_codes(code)


def test_codes_error_gives_the_largest_distance_in_nanoamps():
    model = {0: 40.25e-9, 32: 60.1e-9, 63: 79.4e-9}
    chain = {0: 40.0e-9, 32: 60.0e-9, 63: 80.0e-9}
    result = bench.codes_error(model, chain)
    assert result["error_na"] == pytest.approx(0.6, rel=1e-6)
    assert result["worst_code"] == 63


def test_codes_error_takes_the_worst_in_either_order():
    chain = {0: 40e-9, 63: 80e-9}
    first = bench.codes_error({0: 40.9e-9, 63: 80.2e-9}, chain)
    last = bench.codes_error({0: 40.2e-9, 63: 80.9e-9}, chain)
    assert (first["error_na"], first["worst_code"]) == (pytest.approx(0.9), 0)
    assert (last["error_na"], last["worst_code"]) == (pytest.approx(0.9), 63)


def test_codes_error_counts_a_model_below_the_transistors():
    result = bench.codes_error({0: 39.3e-9, 63: 80.1e-9}, {0: 40e-9, 63: 80e-9})
    assert result["error_na"] == pytest.approx(0.7)
    assert result["worst_code"] == 0


def test_codes_error_refuses_missing_or_unmatched_codes():
    with pytest.raises(measure.MeasureError):
        bench.codes_error({}, {})
    with pytest.raises(measure.MeasureError):
        bench.codes_error({0: 40e-9, 63: 80e-9}, {0: 40e-9})
    with pytest.raises(measure.MeasureError):
        bench.codes_error({0: 40e-9, 40: 66e-9}, {0: 40e-9, 41: 66e-9})


def test_codes_error_refuses_a_current_that_is_not_finite():
    with pytest.raises(measure.MeasureError):
        bench.codes_error({0: float("nan"), 63: 80e-9}, {0: 40e-9, 63: 80e-9})
    with pytest.raises(measure.MeasureError):
        bench.codes_error({0: 40e-9, 63: 80e-9}, {0: 40e-9, 63: float("inf")})


def test_model_at_the_compared_codes_follows_the_trim_law(tmp_path):
    points = [{"trim": code, "v_iout": 1.35} for code in (0, 40, 63)]
    reads = bench.model_reads(str(tmp_path), NOMINAL, points, name="model_codes")
    assert reads == pytest.approx([60e-9 * (64 + code) / 96 for code in (0, 40, 63)], rel=1e-6)
