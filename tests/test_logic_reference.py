import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "tests", "test_logic_reference.cpp")
NAMES = ["key_enters", "wrong_bit_ignored", "wrapped_frame_ignored", "idle_high_refused",
         "select_in_test_mode", "select_in_normal_mode_ignored", "key_again_clears_select",
         "other_frame_leaves", "refused_select_leaves", "reset_clears",
         "follows_known_answer", "rises_both_orders"]


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("reference") / "reference_test"
    subprocess.run(["g++", "-std=c++17", "-O1", "-Wall", "-Werror",
                    "-I", os.path.join(ROOT, "benches", "logic"), SOURCE, "-o", str(path)],
                   check=True)
    return str(path)


def test_every_case_is_listed(program):
    listed = subprocess.run([program, "list"], capture_output=True, text=True, check=True)
    assert listed.stdout.split() == NAMES


@pytest.mark.parametrize("name", NAMES)
def test_reference(program, name):
    result = subprocess.run([program, name], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout


def test_an_unknown_case_fails(program):
    assert subprocess.run([program, "missing_case"], capture_output=True).returncode == 2
