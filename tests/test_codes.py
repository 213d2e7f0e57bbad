import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import codes  # noqa: E402
import measure  # noqa: E402

CODES = list(range(64))


def readings(gain_of_code, offset=0.0):
    """IOUT at 820, 870 and 920 mV in A for a die whose gain in uA/V follows gain_of_code."""
    low, middle, high = [], [], []
    for code in CODES:
        gain = gain_of_code(code) * 1e-6
        low.append(gain * (0.820 - 0.810) + offset)
        middle.append(gain * (0.870 - 0.810) + offset)
        high.append(gain * (0.920 - 0.810) + offset)
    return low, middle, high


def ideal(code):
    return (64 + code) / 96


# DECK

def test_deck_steps_every_code_on_voltage_sources():
    text = codes.deck("/run/header.spice", "/run/cells.spice")
    assert text.splitlines()[0] == "orcvi full-scale gain at every trim code"
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert "while k < 64" in text
    for bit in range(6):
        assert f"VT{bit} t{bit}src 0 0" in text
        assert f"RT{bit} t{bit}src t{bit} 50" in text
        assert f"alter VT{bit} dc = $&level{bit}" in text
    assert "RTM 0 tm 50" in text
    assert "dc VSENSE 0.820 0.920 0.050" in text
    assert "wrdata codes.dat iout820 iout870 iout920" in text


# FIGURES

def test_ideal_dac_known_answer():
    figures = codes.code_figures([float(code) for code in CODES], *readings(ideal))
    assert figures["gain_code0_uav"] == pytest.approx(64 / 96)
    assert figures["gain_code32_uav"] == pytest.approx(1.0)
    assert figures["gain_code63_uav"] == pytest.approx(127 / 96)
    assert figures["iout_mid_code32_na"] == pytest.approx(60.0)
    assert figures["max_gain_step_pct"] == pytest.approx(100 / 64)
    assert figures["max_gain_step_code"] == 1
    assert figures["min_gain_step_pct"] == pytest.approx(100 / 126)
    assert figures["monotonic"] == 1
    assert figures["unity_code"] == 32
    assert figures["unity_margin"] == 31


def test_offset_leaves_the_gain_alone():
    figures = codes.code_figures(CODES, *readings(ideal, offset=3e-9))
    assert figures["gain_code32_uav"] == pytest.approx(1.0)
    assert figures["iout_mid_code32_na"] == pytest.approx(63.0)


def test_unity_near_an_end_leaves_a_small_margin():
    figures = codes.code_figures(CODES, *readings(lambda code: (64 + code) / 125))
    assert figures["unity_code"] == 61
    assert figures["unity_margin"] == 2


@pytest.mark.parametrize("where,size", [(10, 4.0), (50, -5.0)])
def test_largest_step_in_either_direction(where, size):
    def gain(code):
        return ideal(code) * (1 + size / 100 if code >= where else 1)

    figures = codes.code_figures(CODES, *readings(gain))
    assert figures["max_gain_step_code"] == where
    assert figures["max_gain_step_pct"] == pytest.approx(abs((1 + size / 100) * ideal(where) / ideal(where - 1) - 1) * 100)
    assert figures["monotonic"] == (1 if size > 0 else 0)


def test_largest_step_picks_the_larger_of_two_in_both_orders():
    def two_steps(first, second):
        def gain(code):
            value = ideal(code)
            if code >= 20:
                value *= 1 + first / 100
            if code >= 40:
                value *= 1 + second / 100
            return value
        return gain

    one = codes.code_figures(CODES, *readings(two_steps(1.0, -4.0)))
    other = codes.code_figures(CODES, *readings(two_steps(-4.0, 1.0)))
    assert (one["max_gain_step_code"], other["max_gain_step_code"]) == (40, 20)
    assert one["max_gain_step_pct"] == pytest.approx((1 - 0.96 * 104 / 103) * 100)
    assert other["max_gain_step_pct"] == pytest.approx((1 - 0.96 * 84 / 83) * 100)
    assert one["monotonic"] == other["monotonic"] == 0


def test_swapped_ends_fail():
    low, middle, high = readings(ideal)
    with pytest.raises(measure.MeasureError):
        codes.code_figures(CODES, high, middle, low)


def test_nearest_unity_picks_the_closer_code_from_either_side():
    assert codes.nearest_unity([0.97, 0.995, 1.02]) == 1
    assert codes.nearest_unity([1.02, 0.995, 0.97]) == 1
    assert codes.nearest_unity([0.9, 1.004, 0.997]) == 2


@pytest.mark.parametrize("code_list", [CODES[:-1], CODES[1:] + [0], [0.5] + CODES[1:]])
def test_codes_missing_or_out_of_order_fail(code_list):
    low, middle, high = readings(ideal)
    with pytest.raises(measure.MeasureError):
        codes.code_figures(code_list, low[:len(code_list)], middle[:len(code_list)], high[:len(code_list)])


def test_short_reading_fails():
    low, middle, high = readings(ideal)
    with pytest.raises(measure.MeasureError):
        codes.code_figures(CODES, low, middle[:-1], high)


# FILES

def write_data(folder, low, middle, high):
    with open(os.path.join(folder, codes.DATA), "w") as handle:
        handle.write(" code iout820 iout870 iout920\n")
        for row in zip(CODES, low, middle, high):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def test_folder_figures_write_the_table(tmp_path):
    write_data(str(tmp_path), *readings(ideal))
    figures = codes.folder_figures(str(tmp_path))
    assert figures["unity_code"] == 32
    table = measure.read_table(str(tmp_path / codes.TABLE))
    assert table["code"] == [float(code) for code in CODES]
    assert table["gain_uav"][32] == pytest.approx(1.0, abs=1e-6)
    assert table["iout920_na"][0] == pytest.approx(110 * 64 / 96, abs=1e-4)


def test_missing_data_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        codes.folder_figures(str(tmp_path))


def test_garbled_data_fails(tmp_path):
    (tmp_path / codes.DATA).write_text(" code iout820 iout870 iout920\n 0 1e-9 2e-9\n")
    with pytest.raises(measure.MeasureError):
        codes.folder_figures(str(tmp_path))


def test_data_without_a_column_fails(tmp_path):
    (tmp_path / codes.DATA).write_text(" code iout820 iout870\n 0 1e-9 2e-9\n")
    with pytest.raises(measure.MeasureError):
        codes.folder_figures(str(tmp_path))
