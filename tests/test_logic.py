import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import logic  # noqa: E402
import logic_reset  # noqa: E402

# LOGIC BENCH SUMMARY
RUN = """channel 1: IOUT 10.000, 60.000 and 110.000 nA at 820, 870 and 920 mV
channel 2: IOUT 10.000, 60.000 and 110.000 nA at 820, 870 and 920 mV
FAIL 49-edge frame ending in the key, normal mode: test_mode rose without the key, at edge 51
logic: 4635 cases checked, 3 failed
failures = 3
trials = 3282
"""


def test_logic_known_answer():
    assert logic.summary(RUN) == (3, 3282)


def test_logic_figures_in_either_order():
    assert logic.summary("trials = 250\nfailures = 0\n") == (0, 250)
    assert logic.summary("failures = 0\ntrials = 250\n") == (0, 250)


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "trials = 250\n",
    "failures = x\ntrials = 250\n",
    "failures = -1\ntrials = 250\n",
    "failures = 0\ntrials = 2.5e2\n",
    "failures = 0\nfailures = 0\ntrials = 250\n",
    "failures = 0\ntrials = 0\n",
])
def test_logic_bad_summary_fails(text):
    with pytest.raises(logic.BenchError):
        logic.summary(text)


# RESET TEST SUMMARY
RESET = """before reset: 3 of 3 output bits unknown
rst_n low: test_mode 0 atest_sel x0
unknown_outputs = 1
outputs_checked = 3
"""


def test_reset_known_answer():
    assert logic_reset.summary(RESET) == (1, 3)


def test_reset_figures_in_either_order():
    text = "before reset: 2 of 3 output bits unknown\noutputs_checked = 3\nunknown_outputs = 0\n"
    assert logic_reset.summary(text) == (0, 3)


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = 0\noutputs_checked = 3\n",
    "before reset: 0 of 3 output bits unknown\nunknown_outputs = 0\noutputs_checked = 3\n",
    "before reset: 4 of 3 output bits unknown\nunknown_outputs = 0\noutputs_checked = 3\n",
    "before reset: three of 3 output bits unknown\nunknown_outputs = 0\noutputs_checked = 3\n",
    "before reset: 3 of 3 output bits unknown\noutputs_checked = 3\n",
    "before reset: 3 of 3 output bits unknown\nunknown_outputs = 0\n",
    "before reset: 3 of 3 output bits unknown\nunknown_outputs = z\noutputs_checked = 3\n",
    "before reset: 3 of 3 output bits unknown\nunknown_outputs = 0\noutputs_checked = 0\n",
    "before reset: 3 of 3 output bits unknown\nunknown_outputs = 4\noutputs_checked = 3\n",
    "before reset: 3 of 3 output bits unknown\nunknown_outputs = 0\nunknown_outputs = 0\n"
    "outputs_checked = 3\n",
])
def test_reset_bad_summary_fails(text):
    with pytest.raises(logic_reset.BenchError):
        logic_reset.summary(text)
