import numpy as np
import pytest

from numsense import InputError, MeasureError
from numsense.snm import lobe_squares, read_snm, read_snm_files


def test_symmetric_inverters(cases):
    # Two equal inverters of gain 4 about vdd/2 = 0.6 V: each lobe holds a
    # square of 0.6 * (1 - 1/4) = 0.45 V.
    curve = cases / "inverter_gain4.txt"
    assert read_snm_files(curve, curve) == pytest.approx(0.45, abs=1e-6)


@pytest.mark.parametrize("first, second, low, high", [
    ("step_060", "step_030", 0.30, 0.31),   # lower-right lobe is the smaller
    ("step_060", "step_085", 0.34, 0.35),   # upper-left lobe is the smaller
])
def test_unequal_lobes(cases, first, second, low, high):
    # Steps with 10 mV edges at trip points of 0.6 V and 0.3 or 0.85 V. The
    # square lies between the rectangles inside and outside the smaller lobe.
    margin = read_snm_files(cases / f"{first}.txt", cases / f"{second}.txt")
    assert low <= margin <= high
    swapped = read_snm_files(cases / f"{second}.txt", cases / f"{first}.txt")
    assert swapped == pytest.approx(margin, abs=1e-9)


def test_smaller_lobe_on_either_side(cases):
    upper, lower = lobe_squares(*_curves(cases, "step_060", "step_030"))
    assert upper > 0.55 and lower < 0.32
    upper, lower = lobe_squares(*_curves(cases, "step_060", "step_085"))
    assert upper < 0.36 and lower > 0.55


def test_monostable_is_zero(cases):
    # The 0.5 V low level of curve 1 lies above the trip point of curve 2, so
    # the lower-right stable point is gone.
    assert read_snm_files(cases / "step_060_low050.txt", cases / "step_030.txt") == 0.0
    assert read_snm_files(cases / "step_030.txt", cases / "step_060_low050.txt") == 0.0


def test_coinciding_curves_are_zero():
    sweep = np.linspace(0.0, 1.2, 121)
    line = 1.2 - sweep
    assert read_snm(sweep, line, sweep, line) == 0.0


def test_rising_curve_fails():
    sweep = np.linspace(0.0, 1.2, 121)
    with pytest.raises(MeasureError):
        read_snm(sweep, sweep * 1.5, sweep, 1.2 - sweep)


@pytest.mark.parametrize("name", ["missing", "empty", "garbled_line", "single_column"])
def test_bad_file_fails(cases, command, name):
    bad = cases / f"{name}.txt"
    good = cases / "step_060.txt"
    with pytest.raises(InputError):
        read_snm_files(bad, good)
    with pytest.raises(InputError):
        read_snm_files(good, bad)
    result = command("numsense.snm", good, bad)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout
    assert "error" in result.stderr


def test_command_prints_figure(cases, command):
    curve = cases / "inverter_gain4.txt"
    result = command("numsense.snm", curve, curve)
    assert result.returncode == 0
    assert result.stdout == "read_snm_mv = 450.000\n"


def test_command_prints_named_figure(cases, command):
    curve = cases / "inverter_gain4.txt"
    result = command("numsense.snm", curve, curve, "--name", "sleep_hold_snm_mv")
    assert result.returncode == 0
    assert result.stdout == "sleep_hold_snm_mv = 450.000\n"


def _curves(cases, first, second):
    one = np.loadtxt(cases / f"{first}.txt")
    two = np.loadtxt(cases / f"{second}.txt")
    return one[:, 0], one[:, 1], two[:, 0], two[:, 1]
