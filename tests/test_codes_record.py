import datetime
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import plot_gain_error  # noqa: E402
import plot_trim_steps  # noqa: E402
import record_trim_codes  # noqa: E402

COMMAND = "signoff run tests/longsweep.toml --out build/signoff/longsweep -j 3"


# GAIN ERROR FROM VALUES.CSV

def test_where_known_answer():
    assert plot_gain_error.parse_where("ss_cold temp=0 vdd=1.98") == ("ss_cold", 0.0, 1.98)
    assert plot_gain_error.parse_where("tt vdd=1.8 temp=70") == ("tt", 70.0, 1.8)


@pytest.mark.parametrize("text", ["tt", "tt temp=0", "tt temp=0 vdd=1.8 cload=1p", "tt temp=0 temp=27",
                                  "tt temp=cold vdd=1.8", "tt temp0 vdd=1.8", "tt temp=0 load=1.8"])
def test_garbled_where_fails(text):
    with pytest.raises(plot_gain_error.PlotError):
        plot_gain_error.parse_where(text)


def values_csv(path, skip=None, extra=(), unit="%"):
    lines = ["row,where,value,unit,netlist", "function_typical,tt,60.3,nA,schematic"]
    for corner in plot_gain_error.CORNERS:
        for temperature in (0, 27, 70):
            for supply in ("1.62", "1.8", "1.98"):
                where = f"{corner} temp={temperature} vdd={supply}"
                if where == skip:
                    continue
                value = {"tt": 0.1, "ss_cold": 0.9, "ff_hot": 0.2}[corner] + temperature / 1000
                lines.append(f"gain_error,{where},{value},{unit},schematic")
                lines.append(f"gain_error_stretch,{where},99,{unit},schematic")
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_gain_errors_read_every_point(tmp_path):
    points = plot_gain_error.read_gain_errors(values_csv(tmp_path / "values.csv"))
    assert len(points) == 27
    assert points[("ss_cold", 70.0, 1.62)] == pytest.approx(0.97)
    assert points[("tt", 0.0, 1.8)] == pytest.approx(0.1)
    assert points[("ff_hot", 27.0, 1.98)] == pytest.approx(0.227)


def test_a_missing_point_fails(tmp_path):
    with pytest.raises(plot_gain_error.PlotError, match="ff_hot temp=70 vdd=1.98"):
        plot_gain_error.read_gain_errors(values_csv(tmp_path / "values.csv", skip="ff_hot temp=70 vdd=1.98"))


@pytest.mark.parametrize("extra", ["gain_error,tt temp=0 vdd=1.62,0.3,%,schematic",
                                   "gain_error,tt temp=0 vdd=1.62,,%,schematic",
                                   "gain_error,tt temp=0 vdd=1.62,nan,%,schematic",
                                   "gain_error,tt temp=0,0.3,%,schematic"])
def test_doubled_or_garbled_rows_fail(tmp_path, extra):
    with pytest.raises(plot_gain_error.PlotError):
        plot_gain_error.read_gain_errors(values_csv(tmp_path / "values.csv", extra=[extra]))


def test_wrong_unit_fails(tmp_path):
    with pytest.raises(plot_gain_error.PlotError):
        plot_gain_error.read_gain_errors(values_csv(tmp_path / "values.csv", unit="ppm"))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(plot_gain_error.PlotError):
        plot_gain_error.read_gain_errors(str(tmp_path / "values.csv"))


def test_values_file_without_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,result\ngain_error,0.2\n")
    with pytest.raises(plot_gain_error.PlotError):
        plot_gain_error.read_gain_errors(str(path))


# RESISTANCE STEPS

def test_resistance_steps_known_answer():
    current = [1e-9 * (64 + code) for code in range(64)]
    steps = plot_trim_steps.resistance_steps([float(code) for code in range(64)], current)
    assert len(steps) == 63
    assert steps[0] == pytest.approx(100 / 64)
    assert steps[-1] == pytest.approx(100 / 126)


def test_resistance_steps_in_either_order_of_the_file():
    codes = [float(code) for code in range(64)]
    current = [1e-9 * (64 + code) for code in codes]
    forward = plot_trim_steps.resistance_steps(codes, current)
    backward = plot_trim_steps.resistance_steps(codes[::-1], current[::-1])
    assert forward == backward


def test_a_falling_dac_gives_negative_steps():
    codes = [float(code) for code in range(64)]
    steps = plot_trim_steps.resistance_steps(codes, [1e-9 * (127 - code) for code in codes])
    assert steps[0] == pytest.approx(-100 / 127)


@pytest.mark.parametrize("codes,current", [(list(range(63)), [1e-9] * 63),
                                           (list(range(64)), [0.0] + [1e-9] * 63),
                                           ([0] + list(range(63)), [1e-9] * 64)])
def test_bad_dac_data_fails(codes, current):
    with pytest.raises(plot_trim_steps.PlotError):
        plot_trim_steps.resistance_steps(codes, current)


def test_missing_dac_file_fails(tmp_path):
    with pytest.raises(plot_trim_steps.PlotError):
        plot_trim_steps.corner_steps(str(tmp_path), "tt")


# RECORD

def report(items):
    return {"version": "x", "name": "longsweep", "verdict": "FAIL",
            "checks": {"spec": {"status": "fail", "seconds": 600.0, "notes": ["orcvi_bias: a note"],
                                "items": items}}}


def make_run(folder, corners=("tt", "ff_hot"), names=("code_gain_step", "code_monotonic", "code_unity_margin")):
    items = [{"name": name, "status": "pass", "text": f"{name} text"} for name in names]
    (folder / "report.json").write_text(json.dumps(report(items)))
    for number, corner in enumerate(corners):
        place = folder / "spec" / "codes" / corner
        place.mkdir(parents=True)
        rows = ["code iout820_na iout870_na iout920_na gain_uav"]
        rows += [f"{code} 1 2 3 {(64 + code) / 96 * (1 + number / 100):.6f}" for code in range(64)]
        (place / "gains.dat").write_text("\n".join(rows) + "\n")
        (place / "cells.spice").write_text("* The cells of bench codes\n* orcvi_ota2, extracted by Magic\n"
                                           ".subckt orcvi_ota2 a b\n.ends\n* orcvi_bias\n* orcvi_rnet\n")
    return str(folder)


def test_record_round_trip(tmp_path):
    run = make_run(tmp_path)
    corners, limits = record_trim_codes.read_config()
    assert [corner["name"] for corner in corners] == ["tt", "ss_cold", "ff_hot"]
    assert limits["code_gain_step"] == "at most 3%"
    assert limits["code_unity_margin"] == "at least 4 codes"
    data = record_trim_codes.read_report(run, limits)
    gains = {corner["name"]: record_trim_codes.corner_gains(run, corner["name"]) for corner in corners}
    extracted, schematic = record_trim_codes.netlist_sources(run, corners)
    assert (extracted, schematic) == (["orcvi_ota2"], ["orcvi_bias", "orcvi_rnet"])
    text = record_trim_codes.record_text(run, COMMAND, corners, limits, data, gains, extracted, schematic)
    path = tmp_path / "trim_codes.rst"
    path.write_text(text)
    assert "SIGNOFF FAIL" in text and "10.0 minutes" in text
    assert "No gains were written at ss_cold" in text
    parsed = plot_trim_steps.record_gains(str(path))
    assert parsed["ss_cold"] is None
    assert parsed["tt"][32] == pytest.approx(1.0)
    assert parsed["ff_hot"][0] == pytest.approx(64 / 96 * 1.01, abs=1e-5)
    assert plot_trim_steps.record_run(str(path)).startswith(COMMAND + ", ended ")


def test_record_table_step_known_answer(tmp_path):
    run = make_run(tmp_path)
    corners, limits = record_trim_codes.read_config()
    gains = {corner["name"]: record_trim_codes.corner_gains(run, corner["name"]) for corner in corners}
    table = record_trim_codes.code_table(["tt", "ss_cold", "ff_hot"], gains)
    row = [line for line in table.splitlines() if line.startswith("1 ")][0].split()
    assert row == ["1", "0.67708", "1.562", "failed", "failed", "0.68385", "1.563"]


def test_rule_departure_known_answer_and_sign():
    values = [(64 + code) / 96 for code in range(64)]
    assert record_trim_codes.rule_departure(values)[1] == pytest.approx(0.0)
    low = list(values)
    low[0] *= 0.995
    assert record_trim_codes.rule_departure(low) == (0, pytest.approx(-0.5))
    high = list(values)
    high[63] *= 1.002
    high[1] *= 0.999
    assert record_trim_codes.rule_departure(high) == (63, pytest.approx(0.2))


def test_run_without_a_report_fails(tmp_path):
    with pytest.raises(record_trim_codes.RecordError):
        record_trim_codes.read_report(str(tmp_path), {"code_gain_step": "at most 3%"})


def test_report_without_a_row_fails(tmp_path):
    run = make_run(tmp_path, names=("code_gain_step",))
    with pytest.raises(record_trim_codes.RecordError):
        record_trim_codes.read_report(run, {"code_gain_step": "", "code_monotonic": ""})


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(record_trim_codes.RecordError):
        record_trim_codes.read_report(str(tmp_path), {})


def test_gains_out_of_order_fail(tmp_path):
    place = tmp_path / "spec" / "codes" / "tt"
    place.mkdir(parents=True)
    (place / "gains.dat").write_text("code gain_uav\n1 0.68\n0 0.67\n")
    with pytest.raises(record_trim_codes.RecordError):
        record_trim_codes.corner_gains(str(tmp_path), "tt")


def test_run_without_netlists_fails(tmp_path):
    corners, _ = record_trim_codes.read_config()
    with pytest.raises(record_trim_codes.RecordError):
        record_trim_codes.netlist_sources(str(tmp_path), corners)


@pytest.mark.parametrize("damage", ["title", "row", "number"])
def test_damaged_record_fails(tmp_path, damage):
    run = make_run(tmp_path)
    corners, limits = record_trim_codes.read_config()
    gains = {corner["name"]: record_trim_codes.corner_gains(run, corner["name"]) for corner in corners}
    data = {"verdict": "pass", "items": {name: {"status": "pass", "text": ""} for name in limits},
            "notes": [], "seconds": None, "finished": datetime.datetime(2026, 1, 1)}
    text = record_trim_codes.record_text(run, COMMAND, corners, limits, data, gains, ["orcvi_ota2"], [])
    if damage == "title":
        text = text.replace(record_trim_codes.TABLE_TITLE, "Gains")
    elif damage == "row":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("17 "))
    else:
        text = text.replace("0.67708", "0.6x708")
    path = tmp_path / "trim_codes.rst"
    path.write_text(text)
    with pytest.raises(plot_trim_steps.PlotError):
        plot_trim_steps.record_gains(str(path))


def test_record_without_a_command_fails(tmp_path):
    path = tmp_path / "trim_codes.rst"
    path.write_text("Full-scale gain at every trim code\n==\n\nThe run ended on 2026-01-01.\n")
    with pytest.raises(plot_trim_steps.PlotError):
        plot_trim_steps.record_run(str(path))
