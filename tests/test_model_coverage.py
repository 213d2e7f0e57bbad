import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import model_coverage as bench  # noqa: E402
import measure  # noqa: E402


def rows(errors):
    return [{"code": 32, "temp": 27.0, "vdd": 1.8, "vin": 0.82 + 0.02 * n, "transistors_na": 60.0, "model_na": 60.0 + e}
            for n, e in enumerate(errors)]


def test_compare_finds_the_largest_distance_either_side():
    figures = bench.compare(rows([0.1, -0.4, 0.2]))
    assert figures["error_na"] == pytest.approx(0.4)
    assert figures["worst_vin"] == pytest.approx(0.84)
    assert figures["error_mean_na"] == pytest.approx(0.7 / 3)


def test_compare_takes_the_worst_in_either_order():
    assert bench.compare(rows([0.1, 0.9]))["error_na"] == pytest.approx(0.9)
    assert bench.compare(rows([0.9, 0.1]))["error_na"] == pytest.approx(0.9)


def test_compare_refuses_no_points():
    with pytest.raises(measure.MeasureError):
        bench.compare([])


def test_compare_names_the_code_of_the_worst_point():
    points = rows([0.1, 0.2]) + [dict(row, code=63) for row in rows([0.3, -0.5])]
    figures = bench.compare(points)
    assert figures["error_na"] == pytest.approx(0.5)
    assert figures["worst_code"] == 63
    assert figures["worst_vin"] == pytest.approx(0.84)
