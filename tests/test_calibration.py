import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import calibration  # noqa: E402

FIGURES = {"step_a": 2.0, "step_b": 3.0, "cell_min": 40.0}


def test_corner_known(cases):
    figures = calibration.corner_figures(calibration.read_corner(cases / "offset_runs", "tt"))
    assert figures["sigma"] == pytest.approx(2 ** 0.5)
    assert figures["mean"] == pytest.approx(0.0)
    assert figures["step_a"] == pytest.approx(2.5)
    assert figures["step_b"] == pytest.approx(2.5)
    assert figures["cell_min"] == pytest.approx(40.0)


@pytest.mark.parametrize("folder, corner", [
    ("offset_runs_missing", "tt"),
    ("offset_runs_garbled", "tt"),
    ("offset_runs", "ss"),
    ("no_such_folder", "tt"),
])
def test_bad_runs_fail(cases, folder, corner):
    with pytest.raises(calibration.CalibrationError):
        calibration.read_corner(cases / folder, corner)


def test_residual_sides():
    # code 3 loads three units on A and pulls toward dl = 0, code 11 loads B and pushes toward dl = 1
    assert calibration.residual(7.0, 3, 2.0, 3.0) == pytest.approx(1.0)
    assert calibration.residual(-10.0, 11, 2.0, 3.0) == pytest.approx(-1.0)
    assert calibration.residual(-0.5, 8, 2.0, 3.0) == pytest.approx(-0.5)


def test_worst_in_both_orders():
    offsets, codes = [7.0, -10.0, 16.0], [3, 11, 0]
    forward = calibration.summarise(offsets, codes, FIGURES)
    backward = calibration.summarise(offsets[::-1], codes[::-1], FIGURES)
    assert forward["residual_worst"] == backward["residual_worst"] == pytest.approx(0.4)
    assert forward["misses_limit"] == backward["misses_limit"] == 1
    assert forward["misses_step"] == backward["misses_step"] == 1


def test_codes_read():
    text = ("code cal_run_tb.groups[0].macro.check_codes path 1 offset 1e-6 step_a 2e-6 step_b 2e-6 code 9\n"
            "code cal_run_tb.groups[0].macro.check_codes path 0 offset 1e-6 step_a 2e-6 step_b 2e-6 code 2\n"
            "failures = 0\n$finish called at 1\n")
    assert calibration.read_codes(text, 2) == ([2, 9], 0)


@pytest.mark.parametrize("text", [
    "code cal_run_tb.groups[0].macro.check_codes path 0 offset 1e-6 step_a 2e-6 step_b 2e-6 code 2\n"
    "failures = 0\n$finish called at 1\n",
    "code cal_run_tb.groups[0].macro.check_codes path 0 offset 1e-6 step_a 2e-6 step_b 2e-6 code 2\n"
    "code cal_run_tb.groups[0].macro.check_codes path 1 offset 1e-6 step_a 2e-6 step_b 2e-6 code x\n"
    "failures = 0\n$finish called at 1\n",
    "code cal_run_tb.groups[0].macro.check_codes path 0 offset 1e-6 step_a 2e-6 step_b 2e-6 code 2\n"
    "code cal_run_tb.groups[0].macro.check_codes path 1 offset 1e-6 step_a 2e-6 step_b 2e-6 code 9\n"
    "failures = 0\n",
])
def test_codes_incomplete_fail(text):
    with pytest.raises(calibration.CalibrationError):
        calibration.read_codes(text, 2)
