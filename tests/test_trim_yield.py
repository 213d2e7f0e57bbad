import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import trim_yield  # noqa: E402


def die(code, error, in_range=True):
    return {"code": code, "gain_error_pct": error, "in_range": in_range}


def test_summary_counts_dies_within_margin_and_gain():
    result = trim_yield.summary([die(32, 1.0), die(2, 1.0), die(40, 6.0), die(30, 3.0)])
    assert result["yield_pct"] == pytest.approx(50.0)
    assert result["stretch_yield_pct"] == pytest.approx(25.0)
    assert result["worst_gain_error_pct"] == pytest.approx(6.0)
    assert result["least_margin"] == 2


def test_summary_takes_the_worst_in_either_order():
    forward = trim_yield.summary([die(60, 0.5), die(10, 4.0)])
    backward = trim_yield.summary([die(10, 4.0), die(60, 0.5)])
    assert forward == backward
    assert forward["least_margin"] == 3


def test_summary_fails_a_die_out_of_trim_range():
    assert trim_yield.summary([die(63, 0.1, in_range=False)])["yield_pct"] == 0.0


def test_summary_refuses_no_dies():
    with pytest.raises(measure.MeasureError):
        trim_yield.summary([])


def test_draws_repeat_for_one_seed():
    parameters = {"OffsetV": 0.0, "ForceOffsetV": 0.0, "R32Ohm": 1e6}
    first = trim_yield.draw_dies(parameters, 1e-3, 0.01, 5, 7)
    second = trim_yield.draw_dies(parameters, 1e-3, 0.01, 5, 7)
    assert [d["offset_v"] for d in first] == [d["offset_v"] for d in second]
    assert first[0]["parameters"]["R32Ohm"] == pytest.approx(1e6 * (1 + first[0]["string"]))


def test_sample_figures_refuse_a_garbled_log(tmp_path):
    for number in range(1, 11):
        folder = tmp_path / "spec" / "transfer" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("offset_mv = 0.5\n" if number != 4 else "offset_mv = \n")
    with pytest.raises(measure.MeasureError):
        trim_yield.sample_figures(str(tmp_path), "transfer", "tt", "offset_mv")


def test_sample_figures_refuse_too_few_samples(tmp_path):
    folder = tmp_path / "spec" / "transfer" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("offset_mv = 0.5\n")
    with pytest.raises(measure.MeasureError):
        trim_yield.sample_figures(str(tmp_path), "transfer", "tt", "offset_mv")


# MODEL DIES IN ICARUS

NOMINAL = {"SubtractGain": 1.0, "OffsetV": 0.0, "SubtractGain2": 1.0, "Offset2V": 0.0, "ForceGain": 1.0,
           "ForceOffsetV": 0.0, "StageOffsetV": 0.0, "R32Ohm": 1.0e6, "RSlopePerK": 0.0, "RCurvePerK2": 0.0,
           "RSupplyPerV": 0.0, "K0": 64.0, "MirrorRatio": 1.0, "MirrorSlopePerV": 0.0, "HeadroomV": 0.2}


def test_dies_trim_to_the_code_of_their_string(tmp_path):
    dies = trim_yield.draw_dies(NOMINAL, 0.0, 0.0, 2, 1)
    dies[1]["parameters"]["R32Ohm"] = 1.2e6
    trim_yield.trim_dies(str(tmp_path), dies)
    assert [d["code"] for d in dies] == [32, 51]
    point = {"vin": 0.87, "vforce": 0.83, "vdd": 1.8, "temp_c": 27.0, "test_mode": 0}
    (reads,) = trim_yield.run_dies(str(tmp_path), dies, [point])
    assert reads == pytest.approx([60e-9, 60e-9 * 1.0 / 1.2 * 115 / 96], rel=1e-6)
