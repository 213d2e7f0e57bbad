import math
import re
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402

VIN = [0.820 + 0.005 * step for step in range(21)]


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# TABLES

def test_table_reads_columns(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" v-sweep iout \n 0.82 1e-8\n 0.83 2e-8\n")
    columns = measure.read_table(str(path))
    assert columns == {"v-sweep": [0.82, 0.83], "iout": [1e-8, 2e-8]}


@pytest.mark.parametrize("text", ["", "v iout\n", "v iout\n0.8 nan\n", "v iout\n0.8\n", "v iout\n0.8 abc\n"])
def test_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "none.dat"))


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError):
        measure.column({"a": [1.0]}, "b")


# TRANSFER

def test_transfer_known_line():
    iout = [1e-6 * (v - 0.812) for v in VIN]
    figures = measure.transfer_figures(VIN, iout)
    assert figures["gain"] == pytest.approx(1.0, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["iout_mid_na"] == pytest.approx(58.0, abs=1e-6)
    assert figures["iout_low_na"] == pytest.approx(8.0, abs=1e-6)
    assert figures["inl"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rising"] == 1


def test_transfer_double_gain_and_negative_offset():
    iout = [2e-6 * (v - 0.805) for v in VIN]
    figures = measure.transfer_figures(VIN, iout)
    assert figures["gain"] == pytest.approx(2.0, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(-5.0, abs=1e-6)


def test_transfer_nonlinearity_of_a_bump():
    iout = [1e-6 * (v - 0.81) for v in VIN]
    iout[10] += 3e-9
    figures = measure.transfer_figures(VIN, iout)
    assert 2.5 < figures["inl"] < 3.0
    assert figures["rising"] == 1


def test_transfer_flags_a_step_that_falls():
    iout = [1e-6 * (v - 0.81) for v in VIN]
    iout[5] = iout[4] - 1e-10
    assert measure.transfer_figures(VIN, iout)["rising"] == 0


def test_transfer_refuses_a_falling_output():
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures(VIN, [-1e-6 * (v - 0.81) for v in VIN])


def test_value_at_refuses_a_point_outside():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.82, 0.83, 0.84], [1, 2, 3], 0.87)


# TRIM

def test_trim_known_die():
    iout = [0.96e-6 * (v - 0.80) for v in VIN]
    load = [110e-9, 110.4e-9, 110.1e-9, 109.9e-9]
    figures = measure.trim_figures(VIN, iout, load)
    assert figures["gain_error_pct"] == pytest.approx(4.0, abs=1e-6)
    assert figures["iout_mid_na"] == pytest.approx(67.2, abs=1e-6)
    assert figures["compliance_na"] == pytest.approx(0.5, abs=1e-6)
    assert figures["inl_na"] == pytest.approx(0.0, abs=1e-6)


def test_trim_gain_error_both_signs():
    high = measure.trim_figures(VIN, [1.03e-6 * (v - 0.81) for v in VIN], [1e-7, 1e-7])
    low = measure.trim_figures(VIN, [0.97e-6 * (v - 0.81) for v in VIN], [1e-7, 1e-7])
    assert high["gain_error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert low["gain_error_pct"] == pytest.approx(3.0, abs=1e-6)


def test_trim_refuses_a_short_load_sweep():
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(VIN, [1e-6 * (v - 0.81) for v in VIN], [1e-7])


# TRIM DAC

def test_trimdac_known_steps():
    codes = list(range(64))
    figures = measure.trimdac_figures(codes, [(64 + code) * 1e-9 for code in codes])
    assert figures["max_step_pct"] == pytest.approx(100 / 64, rel=1e-9)
    assert figures["range"] == pytest.approx(127 / 64, rel=1e-9)
    assert figures["monotonic"] == 1


def test_trimdac_order_of_rows_does_not_matter():
    codes = list(range(64))
    current = [(64 + code) * 1e-9 for code in codes]
    current[40] += 3e-9
    forward = measure.trimdac_figures(codes, current)
    backward = measure.trimdac_figures(codes[::-1], current[::-1])
    assert forward == backward
    assert forward["monotonic"] == 0
    assert forward["max_step_pct"] == pytest.approx(4 / 103 * 100, rel=1e-9)


def test_trimdac_refuses_a_missing_code():
    with pytest.raises(measure.MeasureError):
        measure.trimdac_figures(list(range(63)), [1e-9] * 63)


# PSEUDO-RESISTOR

def test_resistor_known_value_and_curvature():
    volts = [0.005 * step for step in range(23)]
    current = [v / 1.0e6 + 4e-7 * (v - 0.055) ** 2 for v in volts]
    figures = measure.resistor_figures(volts, current)
    assert figures["pr_r_mohm"] == pytest.approx(1.0, rel=1e-3)
    assert 0.4 < figures["pr_inl_na"] < 1.3


def test_resistor_double_value():
    volts = [0.005 * step for step in range(23)]
    figures = measure.resistor_figures(volts, [v / 2.0e6 for v in volts])
    assert figures["pr_r_mohm"] == pytest.approx(2.0, rel=1e-9)


def string_table(volts, main_ohm, replica_ohm=1.0e6):
    """Main string's sweep with the replica carrying the same voltages at its own value."""
    return {"vab": volts, "iab": [v / main_ohm for v in volts],
            "vrep": volts, "irep": [v / replica_ohm for v in volts]}


def test_resistor_drift_in_both_directions(tmp_path):
    volts = [0.005 * step for step in range(1, 23)]
    write_table(str(tmp_path / "pseudor_27.dat"), string_table(volts, 1.0e6))
    write_table(str(tmp_path / "pseudor.dat"), string_table(volts, 1.01e6))
    assert measure.resistor_files(str(tmp_path))["pr_drift_pct"] == pytest.approx(1.0, rel=1e-6)
    write_table(str(tmp_path / "pseudor.dat"), string_table(volts, 0.98e6))
    assert measure.resistor_files(str(tmp_path))["pr_drift_pct"] == pytest.approx(2.0, rel=1e-6)


def test_resistor_drift_needs_its_reference(tmp_path):
    volts = [0.005 * step for step in range(1, 23)]
    write_table(str(tmp_path / "pseudor.dat"), string_table(volts, 1.0e6))
    with pytest.raises(measure.MeasureError):
        measure.resistor_files(str(tmp_path))


def test_tracking_sign_and_size(tmp_path):
    volts = [0.005 * step for step in range(1, 23)]
    write_table(str(tmp_path / "pseudor_27.dat"), string_table(volts, 1.0e6))
    write_table(str(tmp_path / "pseudor.dat"), string_table(volts, 1.02e6, 1.0e6))
    figures = measure.resistor_files(str(tmp_path))
    assert figures["pr_replica_mohm"] == pytest.approx(1.0, rel=1e-9)
    assert figures["pr_track_pct"] == pytest.approx(2.0, rel=1e-6)
    write_table(str(tmp_path / "pseudor.dat"), string_table(volts, 1.0e6, 1.04e6))
    assert measure.resistor_files(str(tmp_path))["pr_track_pct"] == pytest.approx(-3.846, rel=1e-3)


def test_tracking_bench_sign_and_size(tmp_path):
    volts = [0.005 * step for step in range(1, 23)]
    write_table(str(tmp_path / "pseudor_track.dat"), string_table(volts, 1.02e6, 1.0e6))
    figures = measure.tracking_files(str(tmp_path))
    assert figures["pr_r_mohm"] == pytest.approx(1.02, rel=1e-6)
    assert figures["pr_track_pct"] == pytest.approx(2.0, rel=1e-6)
    write_table(str(tmp_path / "pseudor_track.dat"), string_table(volts, 1.0e6, 1.04e6))
    assert measure.tracking_files(str(tmp_path))["pr_track_pct"] == pytest.approx(-3.846, rel=1e-3)


def test_tracking_bench_needs_its_file_and_the_replica(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.tracking_files(str(tmp_path))
    volts = [0.005 * step for step in range(1, 23)]
    write_table(str(tmp_path / "pseudor_track.dat"), {"vab": volts, "iab": [v / 1.0e6 for v in volts]})
    with pytest.raises(measure.MeasureError):
        measure.tracking_files(str(tmp_path))


def test_tracking_needs_the_replica(tmp_path):
    volts = [0.005 * step for step in range(1, 23)]
    write_table(str(tmp_path / "pseudor_27.dat"), string_table(volts, 1.0e6))
    write_table(str(tmp_path / "pseudor.dat"), {"vab": volts, "iab": [v / 1.0e6 for v in volts]})
    with pytest.raises(measure.MeasureError):
        measure.resistor_files(str(tmp_path))
    write_table(str(tmp_path / "pseudor.dat"), string_table(volts, 1.0e6, -1.0e6))
    with pytest.raises(measure.MeasureError):
        measure.resistor_files(str(tmp_path))


# LOOP GAIN

def probe_runs(gain, load_x, load_y):
    """Probe readings of a loop made of a transconductance into two admittances."""
    total = gain + load_x + load_y
    return -(gain + load_y) / total, load_x / total, load_y / total


def test_loop_gain_is_that_of_the_loop():
    frequency = [10.0 ** (step / 20) for step in range(100)]
    xv, yv, iy, expected = [], [], [], []
    for f in frequency:
        gain = 1e-3 / (1 + 1j * f / 1e3)
        load_x = 1e-6 + 2j * math.pi * f * 1e-12
        load_y = 3e-7 + 2j * math.pi * f * 5e-13
        x, y, current = probe_runs(gain, load_x, load_y)
        xv.append(x)
        yv.append(y)
        iy.append(current)
        expected.append(gain / (load_x + load_y))
    for value, wanted in zip(measure.loop_gain(xv, yv, iy), expected):
        assert abs(value - wanted) < 1e-9 * abs(wanted)


def two_pole_loop(unity, pole):
    frequency = [10.0 ** (step / 200) for step in range(-400, 1800)]
    return frequency, [unity / ((1 + 1j * f) * (1 + 1j * f / pole)) for f in frequency]


def test_phase_margin_of_two_poles():
    frequency, gains = two_pole_loop(1e5, 1e5)
    assert measure.phase_margin(frequency, gains) == pytest.approx(51.83, abs=0.1)


def test_phase_margin_of_one_pole():
    frequency = [10.0 ** (step / 100) for step in range(0, 900)]
    gains = [1e4 / (1 + 1j * f / 10) for f in frequency]
    assert measure.phase_margin(frequency, gains) == pytest.approx(90.0, abs=0.1)


def test_phase_margin_refuses_positive_feedback():
    frequency, gains = two_pole_loop(1e5, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, [-value for value in gains])


def test_phase_margin_refuses_a_loop_without_gain():
    frequency, gains = two_pole_loop(1e5, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, [value * 1e-9 for value in gains])


def write_loop(folder, loop, mode, point, pole, unity=1e5):
    frequency, gains = two_pole_loop(unity, pole)
    load_x, load_y = 1e-6, 1e-6
    xv, yv, iy = [], [], []
    for value in gains:
        x, y, current = probe_runs(value * (load_x + load_y), load_x, load_y)
        xv.append(x)
        yv.append(y)
        iy.append(current)
    stem = os.path.join(folder, f"stability_{loop}_{mode}_{point}")
    write_table(stem + "_v.dat", {"frequency": frequency, "xr": [v.real for v in xv], "xi": [v.imag for v in xv],
                                  "yr": [v.real for v in yv], "yi": [v.imag for v in yv]})
    write_table(stem + "_i.dat", {"frequency": frequency, "ir": [v.real for v in iy], "ii": [v.imag for v in iy]})


def write_all_loops(folder, worst_point, worst_mode="normal"):
    for loop, (_, modes) in measure.LOOPS.items():
        for mode in modes:
            for point in measure.POINTS:
                worst = point == worst_point and mode == worst_mode
                write_loop(folder, loop, mode, point, 1e5 if worst else 1e6)
    for loop in measure.PEAK_LOOPS:
        for point in measure.POINTS:
            write_loop(folder, loop, "normal", point, 1e6, unity=0.25)


@pytest.mark.parametrize("worst_point", [820, 920])
def test_stability_takes_the_worst_point(tmp_path, worst_point):
    write_all_loops(str(tmp_path), worst_point)
    figures = measure.stability_figures(str(tmp_path))
    for name in ("pm_sub_deg", "pm_vi_deg", "pm_ref_deg", "pm_servo_deg"):
        assert figures[name] == pytest.approx(51.83, abs=0.2)


def test_stability_takes_the_worst_atest_selection(tmp_path):
    write_all_loops(str(tmp_path), 870, worst_mode="vrefi")
    figures = measure.stability_figures(str(tmp_path))
    assert figures["pm_ref_deg"] == pytest.approx(51.83, abs=0.2)
    assert figures["pm_sub_deg"] > 80


@pytest.mark.parametrize("run", ["sub_mon_920_i", "dr2_normal_870_v", "casc_normal_820_i"])
def test_stability_refuses_a_missing_run(tmp_path, run):
    write_all_loops(str(tmp_path), 870)
    os.remove(tmp_path / f"stability_{run}.dat")
    with pytest.raises(measure.MeasureError):
        measure.stability_figures(str(tmp_path))


@pytest.mark.parametrize("worst_drive", ["da0", "dr3"])
def test_drive_margin_takes_the_worst_drive(tmp_path, worst_drive):
    write_all_loops(str(tmp_path), None)
    for mode in measure.LOOPS[worst_drive][1]:
        for point in measure.POINTS:
            write_loop(str(tmp_path), worst_drive, mode, point, 1e5)
    figures = measure.stability_figures(str(tmp_path))
    assert figures["pm_drive_deg"] == pytest.approx(51.83, abs=0.2)
    assert figures["pm_servo_deg"] > 80


def test_peak_gain_of_a_known_loop():
    frequency, gains = two_pole_loop(0.5, 1e6)
    assert measure.peak_gain_db(gains) == pytest.approx(-6.02, abs=0.01)


def test_peak_gain_refuses_a_dead_probe():
    with pytest.raises(measure.MeasureError):
        measure.peak_gain_db([0j, 0j])
    with pytest.raises(measure.MeasureError):
        measure.peak_gain_db([])


@pytest.mark.parametrize("worst_point", [820, 920])
def test_core_loops_take_the_highest_point(tmp_path, worst_point):
    write_all_loops(str(tmp_path), 870)
    write_loop(str(tmp_path), "core", "normal", worst_point, 1e6, unity=0.5)
    figures = measure.stability_figures(str(tmp_path))
    assert figures["core_gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["start_gain_db"] == pytest.approx(-12.04, abs=0.01)


# REFERENCE BUFFER

def write_refbuf(folder, worst=None, pole=1e6, offset=0.0005, string=1.05e6):
    """Loop runs and operating points of every load case, the worst case at pole 1e5."""
    for mode in measure.REFBUF_LOOPS["ref"][1]:
        for point in measure.POINTS:
            write_loop(folder, "ref", mode, point, 1e5 if (mode, point) == worst else pole)
            path = os.path.join(folder, f"refbuf_op_{mode}_{point}.dat")
            vrefi = 0.70875 + offset
            nodea = vrefi + string * (point - 810) * 1e-9
            write_table(path, {"vdd": [1.8], "vrefi": [vrefi], "vref": [0.81], "nodea": [nodea]})


def test_refbuf_known_margin(tmp_path):
    write_refbuf(str(tmp_path), pole=1e5)
    figures = measure.refbuf_figures(str(tmp_path))
    assert list(figures) == ["pm_deg"]
    assert figures["pm_deg"] == pytest.approx(51.83, abs=0.2)


def test_refbuf_one_pole_margin(tmp_path):
    write_refbuf(str(tmp_path))
    for mode in measure.REFBUF_LOOPS["ref"][1]:
        for point in measure.POINTS:
            stem = tmp_path / f"stability_ref_{mode}_{point}"
            frequency = [10.0 ** (step / 100) for step in range(0, 900)]
            gains = [1e4 / (1 + 1j * f / 10) for f in frequency]
            xv, yv, iy = [], [], []
            for value in gains:
                x, y, current = probe_runs(value * 2e-6, 1e-6, 1e-6)
                xv.append(x)
                yv.append(y)
                iy.append(current)
            write_table(str(stem) + "_v.dat", {"frequency": frequency, "xr": [v.real for v in xv],
                                               "xi": [v.imag for v in xv], "yr": [v.real for v in yv],
                                               "yi": [v.imag for v in yv]})
            write_table(str(stem) + "_i.dat", {"frequency": frequency, "ir": [v.real for v in iy],
                                               "ii": [v.imag for v in iy]})
    assert measure.refbuf_figures(str(tmp_path))["pm_deg"] == pytest.approx(90.0, abs=0.2)


@pytest.mark.parametrize("worst", [("normal", 820), ("vrefi", 920), ("normal", 920), ("vrefi", 820)])
def test_refbuf_takes_the_worst_case(tmp_path, worst):
    write_refbuf(str(tmp_path), worst=worst)
    assert measure.refbuf_figures(str(tmp_path))["pm_deg"] == pytest.approx(51.83, abs=0.2)


@pytest.mark.parametrize("run", ["stability_ref_normal_870_v", "stability_ref_vrefi_920_i",
                                 "refbuf_op_vrefi_820"])
def test_refbuf_refuses_a_missing_run(tmp_path, run):
    write_refbuf(str(tmp_path))
    os.remove(tmp_path / f"{run}.dat")
    with pytest.raises(measure.MeasureError):
        measure.refbuf_figures(str(tmp_path))


def test_refbuf_refuses_a_garbled_run(tmp_path):
    write_refbuf(str(tmp_path))
    (tmp_path / "stability_ref_vrefi_870_v.dat").write_text(" frequency xr xi yr yi\n 1 2 x 4 5\n")
    with pytest.raises(measure.MeasureError):
        measure.refbuf_figures(str(tmp_path))


def test_refbuf_refuses_a_loop_that_never_crosses(tmp_path):
    write_refbuf(str(tmp_path))
    write_loop(str(tmp_path), "ref", "normal", 870, 1e6, unity=0.5)
    with pytest.raises(measure.MeasureError):
        measure.refbuf_figures(str(tmp_path))


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_refbuf_refuses_a_buffer_that_does_not_follow(tmp_path, offset):
    write_refbuf(str(tmp_path), offset=offset)
    with pytest.raises(measure.MeasureError):
        measure.refbuf_figures(str(tmp_path))


@pytest.mark.parametrize("string", [0.2e6, 4e6, -1e6])
def test_refbuf_refuses_a_string_without_the_pass_current(tmp_path, string):
    write_refbuf(str(tmp_path), string=string)
    with pytest.raises(measure.MeasureError):
        measure.refbuf_figures(str(tmp_path))


def test_refbuf_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "refbuf"]) == 1
    assert capsys.readouterr().out == ""
    write_refbuf(str(tmp_path), worst=("vrefi", 870))
    assert measure.main(["measure.py", "refbuf"]) == 0
    printed = capsys.readouterr().out.split()
    assert printed[:2] == ["pm_deg", "="]
    assert float(printed[2]) == pytest.approx(51.83, abs=0.2)


# SUBTRACTOR

def write_sub(folder, worst=None, pole=1e6, error=0.0002):
    """Loop runs and operating points of every case, the worst case at pole 1e5."""
    for mode in measure.SUB_LOOPS["sub"][1]:
        for point in measure.POINTS:
            write_loop(folder, "sub", mode, point, 1e5 if (mode, point) == worst else pole)
            vsel, vref, vrefi = point / 1000 - 0.0001, 0.8097, 0.7086
            vsub = vsel - vref + vrefi + error
            write_table(os.path.join(folder, f"sub_op_{mode}_{point}.dat"),
                        {"vdd": [1.8], "vsel": [vsel], "vsub": [vsub], "vref": [vref], "vrefi": [vrefi]})


def test_sub_known_margin(tmp_path):
    write_sub(str(tmp_path), pole=1e5)
    figures = measure.sub_figures(str(tmp_path))
    assert list(figures) == ["pm_deg"]
    assert figures["pm_deg"] == pytest.approx(51.83, abs=0.2)


@pytest.mark.parametrize("worst", [("normal", 820), ("vsub", 920), ("ch2", 870), ("force", 820)])
def test_sub_takes_the_worst_case(tmp_path, worst):
    write_sub(str(tmp_path), worst=worst)
    assert measure.sub_figures(str(tmp_path))["pm_deg"] == pytest.approx(51.83, abs=0.2)


@pytest.mark.parametrize("run", ["stability_sub_force_870_v", "stability_sub_ch2_920_i", "sub_op_vsub_820"])
def test_sub_refuses_a_missing_run(tmp_path, run):
    write_sub(str(tmp_path))
    os.remove(tmp_path / f"{run}.dat")
    with pytest.raises(measure.MeasureError):
        measure.sub_figures(str(tmp_path))


def test_sub_refuses_a_garbled_run(tmp_path):
    write_sub(str(tmp_path))
    (tmp_path / "sub_op_normal_870.dat").write_text(" vsel vsub vref vrefi\n 0.87 0.77 x 0.71\n")
    with pytest.raises(measure.MeasureError):
        measure.sub_figures(str(tmp_path))


def test_sub_refuses_a_loop_that_never_crosses(tmp_path):
    write_sub(str(tmp_path))
    write_loop(str(tmp_path), "sub", "vsub", 870, 1e6, unity=0.5)
    with pytest.raises(measure.MeasureError):
        measure.sub_figures(str(tmp_path))


@pytest.mark.parametrize("error", [0.02, -0.02])
def test_sub_refuses_a_subtractor_that_does_not_follow(tmp_path, error):
    write_sub(str(tmp_path), error=error)
    with pytest.raises(measure.MeasureError):
        measure.sub_figures(str(tmp_path))


def test_sub_refuses_an_input_off_its_level(tmp_path):
    write_sub(str(tmp_path))
    write_table(str(tmp_path / "sub_op_ch2_920.dat"),
                {"vsel": [0.82], "vsub": [0.7189], "vref": [0.8097], "vrefi": [0.7086]})
    with pytest.raises(measure.MeasureError):
        measure.sub_figures(str(tmp_path))


def test_sub_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "sub"]) == 1
    assert capsys.readouterr().out == ""
    write_sub(str(tmp_path), worst=("force", 920))
    assert measure.main(["measure.py", "sub"]) == 0
    printed = capsys.readouterr().out.split()
    assert printed[:2] == ["pm_deg", "="]
    assert float(printed[2]) == pytest.approx(51.83, abs=0.2)


# SUPPLY REJECTION

def write_ripple(path, frequency, currents):
    write_table(path, {"frequency": frequency, "ir": [c.real for c in currents], "ii": [c.imag for c in currents]})


def ripple_sweep(low=5e-9, corner=1e4):
    """One zero: low A/V at low frequency, rising by ten a decade above corner."""
    frequency = [10.0 ** (step / 20) for step in range(0, 141)]
    return frequency, [low * (1 + 1j * f / corner) for f in frequency]


def write_step(path, throw=5e-9, tau=10e-6, final=60.5e-9, supply=1.8, edges=(50e-6, 450e-6), end=850e-6):
    """Output steps by throw at each supply edge and decays with tau."""
    time = [step * 1e-6 for step in range(0, int(end * 1e6) + 1)]
    iout, vdd = [], []
    for t in time:
        high = edges[0] + 0.5e-6 <= t < edges[1] + 0.5e-6
        vdd.append(supply + (0.05 if high else 0.0))
        value = final
        for edge in edges:
            if t >= edge + 0.5e-6:
                value = final + throw * math.exp(-(t - edge - 0.5e-6) / tau)
        iout.append(value)
    write_table(path, {"time": time, "iout": iout, "supply": vdd})


def write_psrr(folder, shares=None, **step):
    write_table(os.path.join(folder, "psrr_op.dat"), {"iout_op": [60.5e-9]})
    write_ripple(os.path.join(folder, "psrr.dat"), *ripple_sweep())
    whole = ripple_sweep()[1][80]
    write_ripple(os.path.join(folder, "psrr_share_all.dat"), [1e4], [whole])
    if shares is None:
        shares = {block: whole / len(measure.PSRR_BLOCKS) for block in measure.PSRR_BLOCKS}
    for block, value in shares.items():
        write_ripple(os.path.join(folder, f"psrr_share_{block}.dat"), [1e4], [value])
    write_step(os.path.join(folder, "psrr_step.dat"), **step)


def test_psrr_known_sweep(tmp_path):
    write_psrr(str(tmp_path))
    figures, reasons = measure.psrr_files(str(tmp_path))
    assert reasons == []
    assert figures["psr_1khz"] == pytest.approx(5.0 * abs(1 + 0.1j), rel=1e-6)
    assert figures["psr_10khz"] == pytest.approx(5.0 * abs(1 + 1j), rel=1e-6)
    assert figures["psr_100khz"] == pytest.approx(5.0 * abs(1 + 10j), rel=1e-6)
    assert figures["psr_peak"] == pytest.approx(5.0 * abs(1 + 1000j), rel=1e-6)
    assert figures["psr_peak_hz"] == pytest.approx(1e7)
    assert figures["ripple_1khz_mv"] == pytest.approx(0.1 / (5.0 * abs(1 + 0.1j)) * 1e3, rel=1e-6)
    assert figures["ripple_100khz_mv"] == pytest.approx(0.1 / (5.0 * abs(1 + 10j)) * 1e3, rel=1e-6)


def test_psrr_shares_of_each_block(tmp_path):
    whole = ripple_sweep()[1][80]
    shares = {block: 0j for block in measure.PSRR_BLOCKS}
    shares["ota1"] = whole * 3
    shares["mir"] = -whole * 2
    write_psrr(str(tmp_path), shares=shares)
    figures, _ = measure.psrr_files(str(tmp_path))
    assert figures["share_ota1_10khz"] == pytest.approx(3 * abs(whole) * 1e9)
    assert figures["share_mir_10khz"] == pytest.approx(2 * abs(whole) * 1e9)
    assert figures["share_bias_10khz"] == 0


def test_psrr_refuses_shares_that_miss_a_block(tmp_path):
    write_psrr(str(tmp_path))
    whole = ripple_sweep()[1][80]
    write_ripple(str(tmp_path / "psrr_share_wells.dat"), [1e4], [0j])
    with pytest.raises(measure.MeasureError):
        measure.psrr_files(str(tmp_path))
    write_ripple(str(tmp_path / "psrr_share_wells.dat"), [1e4], [-whole / len(measure.PSRR_BLOCKS)])
    with pytest.raises(measure.MeasureError):
        measure.psrr_files(str(tmp_path))


@pytest.mark.parametrize("run", ["psrr", "psrr_op", "psrr_share_all", "psrr_share_ld", "psrr_step"])
def test_psrr_refuses_a_missing_run(tmp_path, run):
    write_psrr(str(tmp_path))
    os.remove(tmp_path / f"{run}.dat")
    with pytest.raises(measure.MeasureError):
        measure.psrr_files(str(tmp_path))


def test_psrr_refuses_a_garbled_run(tmp_path):
    write_psrr(str(tmp_path))
    (tmp_path / "psrr.dat").write_text(" frequency ir ii\n 1 2e-9 x\n 10 2e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.psrr_files(str(tmp_path))


def test_psrr_refuses_a_sweep_without_1khz(tmp_path):
    write_psrr(str(tmp_path))
    frequency = [10.0 ** (step / 7.3) for step in range(0, 50)]
    write_ripple(str(tmp_path / "psrr.dat"), frequency, [1e-9] * len(frequency))
    with pytest.raises(measure.MeasureError):
        measure.psrr_files(str(tmp_path))


def test_psrr_refuses_a_macro_that_does_not_convert(tmp_path):
    write_psrr(str(tmp_path))
    write_table(str(tmp_path / "psrr_op.dat"), {"iout_op": [1e-12]})
    with pytest.raises(measure.MeasureError):
        measure.psrr_files(str(tmp_path))


def test_step_settle_known_answer(tmp_path):
    # 5 nA decaying with 10 us falls within 0.1 nA after 10 us x ln(50), 39.1 us, on 1 us samples
    write_psrr(str(tmp_path))
    figures, _ = measure.psrr_files(str(tmp_path))
    assert figures["step_settle_us"] == pytest.approx(39.1, abs=1.0)


@pytest.mark.parametrize("edges", [(50e-6, 450e-6), (60e-6, 400e-6)])
def test_step_settle_takes_the_slower_edge(tmp_path, edges):
    write_psrr(str(tmp_path), edges=edges)
    fast, _ = measure.psrr_files(str(tmp_path))
    write_psrr(str(tmp_path), edges=edges, tau=20e-6)
    slow, _ = measure.psrr_files(str(tmp_path))
    assert slow["step_settle_us"] == pytest.approx(2 * fast["step_settle_us"] - 0.5, abs=2.0)


def test_step_settle_never_reached_gives_no_figure(tmp_path):
    write_psrr(str(tmp_path), tau=200e-6)
    figures, reasons = measure.psrr_files(str(tmp_path))
    assert "step_settle_us" not in figures
    assert reasons and "still moves" in reasons[0]
    assert "psr_1khz" in figures


def test_step_refuses_a_supply_without_its_step(tmp_path):
    write_psrr(str(tmp_path))
    write_table(str(tmp_path / "psrr_step.dat"), {"time": [0, 1e-6, 2e-6, 3e-6], "iout": [60e-9] * 4,
                                                  "supply": [1.8] * 4})
    with pytest.raises(measure.MeasureError):
        measure.psrr_files(str(tmp_path))


def test_psrr_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "psrr"]) == 1
    assert capsys.readouterr().out == ""
    write_psrr(str(tmp_path))
    assert measure.main(["measure.py", "psrr"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["psr_1khz"]) == pytest.approx(5.025, abs=0.001)
    assert "step_settle_us" in printed


# COMMAND LINE

def test_command_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "transfer"]) == 1
    assert measure.main(["measure.py", "stability"]) == 1
    assert measure.main(["measure.py", "nothing"]) == 2


def write_transfer(folder, second_offset=0.8115, second_gain=1e-6):
    write_table(str(folder / "transfer.dat"), {"v-sweep": VIN, "iout": [1e-6 * (v - 0.81) for v in VIN]})
    second = [0.82 + 0.01 * step for step in range(11)]
    write_table(str(folder / "transfer2.dat"),
                {"v-sweep": second, "iout": [second_gain * (v - second_offset) for v in second]})
    write_table(str(folder / "transfer_grounded.dat"), {"v-sweep": VIN, "iout": [1e-6 * (v - 0.8125) for v in VIN]})
    write_table(str(folder / "transfer_probe.dat"), {"probe_ratio": [1.0]})


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write_transfer(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "transfer"]) == 0
    printed = capsys.readouterr().out
    assert "iout_mid_na = 60\n" in printed
    assert "gain = 1\n" in printed
    assert "ch2_iout_mid_na = 58.5\n" in printed
    assert "ch2_offset_mv = 1.5\n" in printed
    assert "channel_delta_na = -1.5\n" in printed
    assert "grounded_iout_mid_na = 57.5\n" in printed
    assert "grounded_shift_na = -2.5\n" in printed


def test_channel_difference_keeps_its_sign(tmp_path, monkeypatch, capsys):
    # Channel 2 with twice the gain reads 110 nA more at 920 mV, not less.
    write_transfer(tmp_path, second_offset=0.81, second_gain=2e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "transfer"]) == 0
    printed = capsys.readouterr().out
    assert "channel_delta_na = 110\n" in printed
    assert "ch2_gain = 2\n" in printed


def test_command_fails_without_the_grounded_sweep(tmp_path, monkeypatch):
    write_transfer(tmp_path)
    (tmp_path / "transfer_grounded.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "transfer"]) == 1


def test_mismatch_sample_needs_no_grounded_sweep(tmp_path, monkeypatch, capsys):
    write_transfer(tmp_path)
    (tmp_path / "transfer_grounded.dat").unlink()
    write_table(str(tmp_path / "transfer_probe.dat"), {"probe_ratio": [1.0123]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "transfer"]) == 0
    printed = capsys.readouterr().out
    assert "iout_mid_na = 60\n" in printed
    assert "ch2_offset_mv = 1.5\n" in printed
    assert "grounded_shift_na" not in printed


@pytest.mark.parametrize("ratios", [[], [1.0, 1.0], [-1.0], [0.0]])
def test_mismatch_probe_garbled_fails(tmp_path, ratios):
    write_table(str(tmp_path / "transfer_probe.dat"), {"probe_ratio": ratios})
    with pytest.raises(measure.MeasureError):
        measure.mismatch_sample(str(tmp_path))


def test_mismatch_probe_missing_fails(tmp_path, monkeypatch):
    write_transfer(tmp_path)
    (tmp_path / "transfer_probe.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "transfer"]) == 1


def test_mismatch_probe_tells_both_ways(tmp_path):
    write_table(str(tmp_path / "transfer_probe.dat"), {"probe_ratio": [0.9987]})
    assert measure.mismatch_sample(str(tmp_path))
    write_table(str(tmp_path / "transfer_probe.dat"), {"probe_ratio": [1.0]})
    assert not measure.mismatch_sample(str(tmp_path))


def test_command_fails_without_the_second_channel(tmp_path, monkeypatch):
    write_transfer(tmp_path)
    (tmp_path / "transfer2.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "transfer"]) == 1


# V-TO-I STAGE

def test_vi_straight_line():
    step = [0.01 + 0.005 * k for k in range(21)]
    figures = measure.vi_figures(step, [1e-6 * v for v in step])
    assert figures["inl_na"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain"] == pytest.approx(1.0)


def test_vi_nonlinearity_of_a_bump():
    step = [0.01 + 0.005 * k for k in range(21)]
    current = [1e-6 * v for v in step]
    current[10] += 2e-9
    figures = measure.vi_figures(step, current)
    assert 1.8 < figures["inl_na"] < 2.0


def test_vi_refuses_a_falling_output():
    step = [0.01 + 0.005 * k for k in range(21)]
    with pytest.raises(measure.MeasureError):
        measure.vi_figures(step, [-1e-6 * v for v in step])


def test_trim_gain_figures_from_three_points():
    vin = [0.82, 0.87, 0.92]
    figures = measure.trim_gain_figures(vin, [1.02e-6 * (v - 0.81) for v in vin])
    assert figures["gain_error_pct"] == pytest.approx(2.0)
    assert figures["iout_mid_na"] == pytest.approx(61.2)
    figures = measure.trim_gain_figures(vin, [0.98e-6 * (v - 0.81) for v in vin])
    assert figures["gain_error_pct"] == pytest.approx(2.0)


def test_trim_gain_figures_refuse_a_falling_output():
    with pytest.raises(measure.MeasureError):
        measure.trim_gain_figures([0.82, 0.87, 0.92], [1e-7, 6e-8, 1e-8])


def test_trim_figures_agree_with_the_gain_figures():
    vin = [0.82 + 0.005 * k for k in range(21)]
    iout = [1.01e-6 * (v - 0.81) for v in vin]
    full = measure.trim_figures(vin, iout, [1.1e-7, 1.1e-7])
    short = measure.trim_gain_figures(vin, iout)
    assert full["gain_error_pct"] == pytest.approx(short["gain_error_pct"])
    assert full["iout_mid_na"] == pytest.approx(short["iout_mid_na"])


# CHANNELS

SWEEP = [0.82, 0.87, 0.92]


def write_channel_sweeps(folder, first_na=(60.0, 60.0, 60.0), second_na=(60.0, 60.0, 60.0),
                         first_grounded_na=60.0, second_grounded_na=60.0):
    for name, outputs in (("channel_ch1", first_na), ("channel_ch2", second_na)):
        write_table(str(folder / f"{name}.dat"), {"v-sweep": SWEEP, "iout": [value * 1e-9 for value in outputs]})
    for name, value in (("channel_ch1_grounded", first_grounded_na), ("channel_ch2_grounded", second_grounded_na)):
        write_table(str(folder / f"{name}.dat"), {"v-sweep": [0.0], "iout": [value * 1e-9]})


def switch_record(taus=(10e-6, 20e-6), low_na=10.0, high_na=110.0, gate_delays=((1.4, 1.6), (1.4, 1.6)),
                  drift_na=0.0):
    """CH rises at 5 us and falls at 405 us, crossing its half-supply level 1 ns after each start.
    The output moves exponentially to the other channel's value with each edge's time constant.
    Each edge's leaving drive falls and its entering drive rises through the level at the given
    times in ns after the edge's start, each over 100 ps."""
    starts = (5e-6, 405e-6)
    time = [step * 0.5e-6 for step in range(1611)]
    for start in starts:
        time += [start - 1e-9 + step * 5e-12 for step in range(2000)]
    time = sorted(set(round(t, 15) for t in time))

    def ramp(t, start, rising):
        share = min(max((t - start) / 2e-9, 0.0), 1.0)
        return 1.8 * (share if rising else 1 - share)

    def swing(t, centre_ns, start, rising):
        share = min(max((t - start - centre_ns * 1e-9) / 100e-12 + 0.5, 0.0), 1.0)
        return 1.8 * (share if rising else 1 - share)

    columns = {"time": time, "iout": [], "ch_pin": [], "gate_in": [], "gate_in2": [], "supply": []}
    for t in time:
        if t < starts[1]:
            ch = ramp(t, starts[0], True)
            edge = starts[0] + 1e-9
            level = low_na if t < edge else high_na + (low_na - high_na) * math.exp(-(t - edge) / taus[0])
            gate_in = swing(t, gate_delays[0][0], starts[0], False)
            gate_in2 = swing(t, gate_delays[0][1], starts[0], True)
        else:
            ch = ramp(t, starts[1], False)
            edge = starts[1] + 1e-9
            level = high_na if t < edge else low_na + (high_na - low_na) * math.exp(-(t - edge) / taus[1])
            gate_in2 = swing(t, gate_delays[1][0], starts[1], False)
            gate_in = swing(t, gate_delays[1][1], starts[1], True)
        columns["iout"].append((level + drift_na * t / time[-1]) * 1e-9)
        columns["ch_pin"].append(ch)
        columns["gate_in"].append(gate_in)
        columns["gate_in2"].append(gate_in2)
        columns["supply"].append(1.8)
    return columns


def channel_run(folder, monkeypatch, capsys, record=None, **switch):
    write_table(str(folder / "channel_switch.dat"), record if record is not None else switch_record(**switch))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = measure.main(["measure.py", "channel"])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


@pytest.mark.parametrize("worse", [1, 2])
def test_crosstalk_takes_the_worse_channel(tmp_path, monkeypatch, capsys, worse):
    small, large = (60.0, 60.01, 60.005), (60.03, 60.0, 60.07)
    write_channel_sweeps(tmp_path, *((large, small) if worse == 1 else (small, large)))
    status, figures, _ = channel_run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["crosstalk_na"] == pytest.approx(0.07, abs=1e-6)
    assert figures[f"crosstalk_ch{worse}_na"] == pytest.approx(0.07, abs=1e-6)
    assert figures[f"crosstalk_ch{3 - worse}_na"] == pytest.approx(0.01, abs=1e-6)


def test_grounded_shifts_keep_their_signs(tmp_path, monkeypatch, capsys):
    write_channel_sweeps(tmp_path, (59.0, 60.0, 61.0), (58.0, 59.0, 60.0), 60.3, 58.8)
    status, figures, _ = channel_run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["vin2_grounded_shift_na"] == pytest.approx(0.3, abs=1e-6)
    assert figures["vin_grounded_shift_na"] == pytest.approx(-0.2, abs=1e-6)


def test_dead_output_gives_no_crosstalk_or_shift(tmp_path, monkeypatch, capsys):
    write_channel_sweeps(tmp_path, (0.0, 0.0, 0.0), (0.0, 0.0, 0.0), 0.0, 0.0)
    status, figures, reasons = channel_run(tmp_path, monkeypatch, capsys)
    assert status == 0
    for name in ("crosstalk_na", "vin2_grounded_shift_na", "vin_grounded_shift_na"):
        assert name not in figures
    assert "not converting" in reasons


def test_crosstalk_needs_every_sweep_point(tmp_path, monkeypatch, capsys):
    write_channel_sweeps(tmp_path)
    write_table(str(tmp_path / "channel_ch2.dat"), {"v-sweep": [0.82, 0.87], "iout": [6e-8, 6e-8]})
    status, _, _ = channel_run(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_grounded_run_must_be_grounded(tmp_path, monkeypatch, capsys):
    write_channel_sweeps(tmp_path)
    write_table(str(tmp_path / "channel_ch1_grounded.dat"), {"v-sweep": [0.87], "iout": [6e-8]})
    status, _, _ = channel_run(tmp_path, monkeypatch, capsys)
    assert status == 1


@pytest.mark.parametrize("taus", [(10e-6, 20e-6), (20e-6, 10e-6)])
def test_switch_settling_takes_the_slower_edge(tmp_path, monkeypatch, capsys, taus):
    write_channel_sweeps(tmp_path)
    status, figures, _ = channel_run(tmp_path, monkeypatch, capsys, taus=taus)
    assert status == 0
    # 100 nA decaying to 0.5 nA takes ln(200) time constants.
    assert figures["switch_settle_us"] == pytest.approx(20 * math.log(200), rel=0.01)
    assert figures["switch_settle_rise_us"] == pytest.approx(taus[0] * 1e6 * math.log(200), rel=0.01)
    assert figures["switch_step_rise_na"] == pytest.approx(100.0, abs=0.01)
    assert figures["switch_step_fall_na"] == pytest.approx(-100.0, abs=0.01)


def test_break_before_make_of_the_drives(tmp_path, monkeypatch, capsys):
    write_channel_sweeps(tmp_path)
    status, figures, _ = channel_run(tmp_path, monkeypatch, capsys, gate_delays=((1.4, 1.6), (1.3, 1.75)))
    assert status == 0
    assert figures["break_rise_ns"] == pytest.approx(0.2, abs=0.005)
    assert figures["break_fall_ns"] == pytest.approx(0.45, abs=0.005)
    assert figures["break_ns"] == pytest.approx(0.2, abs=0.005)
    assert figures["gate_overlap_ns"] == 0


@pytest.mark.parametrize("overlapping", [0, 1])
def test_overlap_of_the_drives_at_either_edge(tmp_path, monkeypatch, capsys, overlapping):
    write_channel_sweeps(tmp_path)
    delays = [(1.4, 1.6), (1.4, 1.6)]
    delays[overlapping] = (1.6, 1.3)
    status, figures, _ = channel_run(tmp_path, monkeypatch, capsys, gate_delays=tuple(delays))
    assert status == 0
    assert figures["gate_overlap_ns"] == pytest.approx(0.3, abs=0.005)
    assert figures["break_ns"] == pytest.approx(-0.3, abs=0.005)


def test_no_switch_gives_no_settling(tmp_path, monkeypatch, capsys):
    write_channel_sweeps(tmp_path)
    status, figures, reasons = channel_run(tmp_path, monkeypatch, capsys, low_na=60.0, high_na=90.0)
    assert status == 0
    assert "switch_settle_us" not in figures
    assert "no switch" in reasons
    assert "break_ns" in figures


def test_drifting_output_gives_no_settling(tmp_path, monkeypatch, capsys):
    write_channel_sweeps(tmp_path)
    status, figures, reasons = channel_run(tmp_path, monkeypatch, capsys, drift_na=2.0)
    assert status == 0
    assert "switch_settle_us" not in figures
    assert "never settled" in reasons


def test_slow_settling_gives_no_time(tmp_path, monkeypatch, capsys):
    write_channel_sweeps(tmp_path)
    status, figures, reasons = channel_run(tmp_path, monkeypatch, capsys, taus=(10e-6, 200e-6))
    assert status == 0
    assert "switch_settle_us" not in figures
    assert "switch_settle_rise_us" in figures


def test_drives_that_do_not_switch_give_no_overlap(tmp_path, monkeypatch, capsys):
    write_channel_sweeps(tmp_path)
    record = switch_record()
    record["gate_in2"] = [0.0] * len(record["time"])
    status, figures, _ = channel_run(tmp_path, monkeypatch, capsys, record=record)
    assert status == 0
    assert "gate_overlap_ns" not in figures
    assert "break_ns" not in figures
    assert "switch_settle_us" in figures


def test_coarse_steps_give_no_break(tmp_path, monkeypatch, capsys):
    write_channel_sweeps(tmp_path)
    record = switch_record()
    keep = [k for k, t in enumerate(record["time"]) if k % 20 == 0 or not 5e-6 < t < 5.01e-6]
    coarse = {name: [values[k] for k in keep] for name, values in record.items()}
    status, figures, reasons = channel_run(tmp_path, monkeypatch, capsys, record=coarse)
    assert status == 0
    assert "break_ns" not in figures
    assert "coarser" in reasons


def test_channel_command_fails_without_the_switch(tmp_path, monkeypatch, capsys):
    write_channel_sweeps(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "channel"]) == 1


def test_channel_command_fails_on_a_garbled_switch(tmp_path, monkeypatch, capsys):
    write_channel_sweeps(tmp_path)
    record = switch_record()
    del record["gate_in2"]
    write_table(str(tmp_path / "channel_switch.dat"), record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "channel"]) == 1
    (tmp_path / "channel_switch.dat").write_text("time iout\n1e-6 abc\n")
    assert measure.main(["measure.py", "channel"]) == 1


def test_channel_command_fails_without_ch_edges(tmp_path, monkeypatch, capsys):
    write_channel_sweeps(tmp_path)
    record = switch_record()
    record["ch_pin"] = [0.0] * len(record["time"])
    write_table(str(tmp_path / "channel_switch.dat"), record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "channel"]) == 1


# NOISE SHARES

PSEUDOR_NETLIST = """.subckt orcvi_pseudor VDD VSS A B ICTRL IVX IBIAS SERVO VC
X1 A GA1 MA1 MA1 sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=16
X2 DA0 NA1 SA0 SA0 sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=8 l=8
X3 SERVO ICTRL stail VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=8
.ends orcvi_pseudor
"""


def noise_lines(devices):
    """ngspice's print of an integrated noise plot, with each device's parts after it."""
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    lines = [f"onoise_total = {total:.10e}"]
    for name, value in devices.items():
        lines.append(f"onoise_total{name} = {value:.10e}")
        if name.startswith(".m."):
            lines.append(f"onoise_total{name}.1overf = {value:.10e}")
            lines.append(f"onoise_total{name}.id = 0.0000000000e+00")
        else:
            lines.append(f"onoise_total{name}_thermal = {value:.10e}")
            lines.append(f"onoise_total{name}_1overf = 0.0000000000e+00")
    return "\n".join(lines) + "\n"


def write_noise(folder, devices):
    (folder / "noise_shares.txt").write_text(noise_lines(devices))
    (folder / "cells.spice").write_text(PSEUDOR_NETLIST)


NOISE_DEVICES = {
    ".m.xdut.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt": 3e-12,
    ".m.xdut.xota1.xm2.msky130_fd_pr__nfet_01v8_lvt": 4e-12,
    ".m.xdut.xbias.xmidac.msky130_fd_pr__nfet_01v8": 12e-12,
    ".m.xdut.xvi.xpr.x1.msky130_fd_pr__nfet_01v8_lvt": 2e-12,
    ".m.xdut.xvi.xpr.x2.msky130_fd_pr__nfet_01v8_lvt": 6e-12,
    ".m.xdut.xvi.xpr.x3.msky130_fd_pr__nfet_01v8": 1e-12,
    "_r.xdut.xnet.xr2a1.rbody": 0.5e-12,
    "_r.xdut.xbias.xrcore.rbody": 0.5e-12,
    "_rsense": 0.1e-12,
}


def test_noise_shares_known_answer(tmp_path):
    write_noise(tmp_path, NOISE_DEVICES)
    figures = measure.noise_files(str(tmp_path))
    assert figures["share_ota1_pa"] == pytest.approx(5.0, rel=1e-6)
    assert figures["share_bias_dac_pa"] == pytest.approx(12.0, rel=1e-6)
    assert figures["share_cells_pa"] == pytest.approx(2.0, rel=1e-6)
    assert figures["share_drives_pa"] == pytest.approx(6.0, rel=1e-6)
    assert figures["share_servo_pa"] == pytest.approx(1.0, rel=1e-6)
    assert figures["share_resistors_pa"] == pytest.approx(math.sqrt(0.5), rel=1e-6)
    assert figures["share_bench_pa"] == pytest.approx(0.1, rel=1e-6)


def test_noise_shares_follow_the_devices_not_their_order(tmp_path):
    reordered = dict(reversed(list(NOISE_DEVICES.items())))
    write_noise(tmp_path, reordered)
    figures = measure.noise_files(str(tmp_path))
    assert figures["share_drives_pa"] == pytest.approx(6.0, rel=1e-6)
    assert figures["share_cells_pa"] == pytest.approx(2.0, rel=1e-6)


def test_noise_shares_refuse_a_total_they_do_not_add_to(tmp_path):
    write_noise(tmp_path, NOISE_DEVICES)
    path = tmp_path / "noise_shares.txt"
    lines = path.read_text().splitlines()
    lines[0] = "onoise_total = 4.0000000000e-11"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.noise_files(str(tmp_path))


def test_noise_shares_refuse_a_device_in_no_block(tmp_path):
    write_noise(tmp_path, {".m.xdut.xnew.xm1.msky130_fd_pr__nfet_01v8": 1e-12})
    with pytest.raises(measure.MeasureError):
        measure.noise_files(str(tmp_path))


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-11\n", "onoise_total = abc\n",
                                  "onoise_total 1e-11\n"])
def test_noise_shares_refuse_garbled_files(tmp_path, text):
    (tmp_path / "noise_shares.txt").write_text(text)
    (tmp_path / "cells.spice").write_text(PSEUDOR_NETLIST)
    with pytest.raises(measure.MeasureError):
        measure.noise_files(str(tmp_path))


def test_noise_shares_refuse_missing_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.noise_files(str(tmp_path))
    (tmp_path / "noise_shares.txt").write_text(noise_lines(NOISE_DEVICES))
    with pytest.raises(measure.MeasureError):
        measure.noise_files(str(tmp_path))


# DECK RUNS

CLEAN_LOG = "Circuit: divider\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nv(b) = 7.500000e-01\n"


def test_clean_log_passes():
    assert not measure.deck_failed(0, CLEAN_LOG)


def test_nonzero_exit_fails_with_a_clean_log():
    assert measure.deck_failed(1, CLEAN_LOG)


@pytest.mark.parametrize("line", [
    "Error: no such vector iout",
    "  error on line 12 : bad card",
    "Note: Transient op finished successfully",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "Warning: Dynamic gmin stepping failed, no convergence",
    "Error: singular matrix:  check node b",
    "Warning from checkvalid: vector iout is not available or has zero length.",
])
def test_each_failure_in_the_log_fails(line):
    assert measure.deck_failed(0, CLEAN_LOG + line + "\n")


DIVIDER = """divider of 1 V by 1 kohm over 3 kohm
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
print v(b)
quit
.endc
.end
"""


def test_run_deck_known_answer(tmp_path):
    measure.run_deck("divider", DIVIDER, str(tmp_path))
    text = (tmp_path / "divider.log").read_text()
    values = [float(v) for v in re.findall(r"^v\(b\)\s*=\s*(\S+)", text, re.M)]
    assert values and abs(values[0] - 0.75) < 1e-6


def test_run_deck_fails_on_a_broken_deck(tmp_path):
    broken = DIVIDER.replace("print v(b)", "print v(nowhere)")
    with pytest.raises(measure.MeasureError):
        measure.run_deck("broken", broken, str(tmp_path))


def test_run_deck_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.run_deck("divider", DIVIDER, str(tmp_path))
