import math

import pytest

from numsense import InputError, MeasureError
from numsense.search import (Trial, best_code, bisect, extrapolate, final_code, margin_gain, next_code, offset_figures,
                             predicted_point, regula_falsi, switching_point, trial_codes, typical_gain)


def test_bisection_known_point():
    result = bisect(lambda current: current > 7.3e-6, 0.0, 20e-6, 0.01e-6, 40)
    assert result.point == pytest.approx(7.3e-6, abs=0.01e-6)
    assert result.high - result.low <= 0.01e-6
    assert result.steps == 2 + 11


def test_bisection_falling_decision():
    result = bisect(lambda x: 1 if x < -2.3 else 0, -10.0, 10.0, 1e-3, 40)
    assert result.point == pytest.approx(-2.3, abs=1e-3)
    assert result.low < -2.3 < result.high


def test_bisection_no_switch_fails():
    with pytest.raises(MeasureError):
        bisect(lambda x: 1, 0.0, 1.0, 1e-3, 40)


def test_bisection_step_bound():
    with pytest.raises(InputError):
        bisect(lambda x: x > 0.5, 0.0, 1.0, 1e-9, 10)


def test_bisection_garbled_decision_fails():
    with pytest.raises(MeasureError):
        bisect(lambda x: 0.7, 0.0, 1.0, 1e-3, 40)


@pytest.mark.parametrize("first, decisions, tried, code", [
    (1, [1, 0, 1], [0, 4, 6, 5], 5),          # dl = 1 loads A, trim3 = 0
    (0, [0, 1, 0], [0, 12, 14, 13], 13),      # dl = 0 loads B, trim3 = 1
    (1, [1, 1, 1], [0, 4, 6, 7], 7),
    (0, [0, 0, 0], [0, 12, 14, 15], 15),
])
def test_trim_known(first, decisions, tried, code):
    assert trial_codes(first, decisions) == tried
    assert final_code(first, decisions) == code


@pytest.mark.parametrize("first, code", [(1, 0), (0, 8)])
def test_trim_flips_at_every_bit(first, code):
    decisions = [1 - first] * 3
    assert trial_codes(first, decisions) == [0, code | 4, code | 2, code | 1]
    assert final_code(first, decisions) == code


def test_trim_next_code():
    assert next_code(1, []) == 4
    assert next_code(0, []) == 12
    assert next_code(0, [1]) == 10
    assert next_code(0, [1, 0]) == 11


@pytest.mark.parametrize("first, decisions", [
    (2, [1, 1, 1]), (1, [1, "x", 0]), (1, [1, 0]), (1, [1, 0, 1, 1]), (None, [0, 0, 0]),
])
def test_trim_garbled_fails(first, decisions):
    with pytest.raises(InputError):
        final_code(first, decisions)


def test_trim_command(command):
    result = command("numsense.search", "trim", "0", "0", "1", "0")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "trim_code = 13\n"
    result = command("numsense.search", "trim", "1", "1")
    assert result.stdout == "next_code = 6\n"
    result = command("numsense.search", "trim", "1", "1", "z", "0")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_bisect_command(command):
    decide = "python3 -c \"import sys; print(int(float(sys.argv[1]) > 0.25))\" {}"
    result = command("numsense.search", "bisect", "--low", "0", "--high", "1",
                     "--resolution", "1m", decide)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(0.25, abs=1e-3)
    result = command("numsense.search", "bisect", "--low", "0.5", "--high", "1",
                     "--resolution", "1m", decide)
    assert result.returncode != 0
    assert result.stdout == ""


# SWITCHING POINT

def reader(point, gain=2e3, grid=30, tau=6.0, stop=0.3):
    """A latch with its switching point at point: the margin grows as exp(index / tau) from gain times the
    distance, the decision is 1 below the point, and the run ends once the margin passes stop."""
    reads = []

    def read(current):
        reads.append(current)
        margins = []
        for index in range(grid):
            value = gain * (point - current) * math.exp(index / tau)
            margins.append(value)
            if abs(value) > stop:
                break
        margins += [math.nan] * (grid - len(margins))
        return Trial(current, int(current < point), tuple(margins))

    return read, reads


@pytest.mark.parametrize("point, guess", [(7.31e-6, 0.0), (-4.13e-6, 0.0), (0.21e-6, 0.0), (-30.07e-6, -20e-6)])
def test_switching_known_point(point, guess):
    read, reads = reader(point)
    result = switching_point(read, guess, 0.5e-6, 0.5e-6, max_runs=12)
    assert result.low < point < result.high
    assert result.high - result.low <= 0.5e-6 * (1 + 1e-9)
    assert result.point == pytest.approx(point, abs=0.25e-6)
    assert result.runs == len(reads)


def test_switching_close_guess_takes_two_reads():
    read, reads = reader(1.2e-6)
    result = switching_point(read, 1.0e-6, 0.5e-6, 0.5e-6)
    assert reads == [1.0e-6, 1.5e-6]
    assert result.point == pytest.approx(1.25e-6)


def test_switching_reuses_trials():
    read, reads = reader(3.0e-6)
    known = [read(2.8e-6), read(3.2e-6)]
    result = switching_point(read, 0.0, 0.5e-6, 0.5e-6, trials=known)
    assert result.runs == 0
    assert result.point == pytest.approx(3.0e-6)


def test_switching_rising_decision_fails():
    def read(current):
        return Trial(current, int(current > 1e-6), (0.0,))
    with pytest.raises(MeasureError):
        switching_point(read, 0.0, 0.5e-6, 0.5e-6)


def test_switching_no_switch_fails():
    with pytest.raises(MeasureError):
        switching_point(lambda current: Trial(current, 1, (0.1,)), 0.0, 0.5e-6, 0.5e-6, max_runs=6)


@pytest.mark.parametrize("decision", [2, "x", None])
def test_switching_garbled_decision_fails(decision):
    with pytest.raises(InputError):
        switching_point(lambda current: Trial(current, decision, (0.0,)), 0.0, 0.5e-6, 0.5e-6)


def test_switching_bad_read_and_resolution_fail():
    with pytest.raises(MeasureError):
        switching_point(lambda current: (current, 1), 0.0, 0.5e-6, 0.5e-6)
    with pytest.raises(InputError):
        switching_point(reader(1e-6)[0], 0.0, 0.0, 0.5e-6)


def test_regula_falsi_uses_margins_of_the_right_sign():
    low = Trial(1.0, 1, (0.02, 0.04, math.nan))
    high = Trial(3.0, 0, (-0.06, -0.12, -0.24))
    assert regula_falsi(low, high, 0.3) == pytest.approx(1.5)
    assert regula_falsi(high, low, 0.3) is None
    assert regula_falsi(Trial(1.0, 1, (-0.01,)), high, 0.3) is None


# MARGIN GAIN AND ESTIMATES

GAIN = tuple(2e3 * math.exp(index / 6.0) for index in range(30))   # the gain of reader()


def test_margin_gain_known_in_both_orders():
    read, _ = reader(5e-6)
    near, far = read(4.9e-6), read(3.0e-6)
    for first, second in ((near, far), (far, near)):
        gain = margin_gain(first, second)
        assert gain[0] == pytest.approx(2e3)
        assert gain[6] == pytest.approx(2e3 * math.e)
        assert math.isnan(gain[-1])          # far read saturated, near read stopped


def test_margin_gain_same_current_fails():
    with pytest.raises(InputError):
        margin_gain(Trial(1.0, 1, (0.1,)), Trial(1.0, 0, (-0.1,)))


def test_typical_gain_median_in_both_orders():
    gains = [(1.0, 4.0, -1.0), (3.0, math.nan, -2.0), (2.0, 5.0, 7.0)]
    assert typical_gain(gains)[:2] == (2.0, 4.5)
    assert typical_gain(gains)[2] == 7.0
    assert typical_gain(gains[::-1]) == typical_gain(gains)
    assert typical_gain([]) is None
    with pytest.raises(InputError):
        typical_gain([(1.0,), (1.0, 2.0)])


def test_extrapolate_known_and_sign():
    read, _ = reader(3e-6)
    assert extrapolate(read(2.5e-6), GAIN) == pytest.approx(3e-6)
    assert extrapolate(read(3.2e-6), GAIN) == pytest.approx(3e-6)
    assert extrapolate(read(2.5e-6), None) is None
    assert extrapolate(Trial(0.0, 1, (-0.01, -0.02)), GAIN) is None      # margin against the decision
    assert extrapolate(Trial(0.0, 1, (0.02, -0.01)), GAIN) == pytest.approx(1e-5)
    with pytest.raises(InputError):
        extrapolate(Trial(0.0, 3, (0.01,)), GAIN)


@pytest.mark.parametrize("point", [7.31e-6, -12.4e-6])
def test_switching_with_gain_closes_far_point_in_three_reads(point):
    read, reads = reader(point)
    result = switching_point(read, 0.0, 0.5e-6, 0.5e-6, gain=GAIN)
    assert result.low < point < result.high
    assert result.high - result.low <= 0.5e-6 * (1 + 1e-9)
    assert len(reads) == 3


@pytest.mark.parametrize("scale", [0.4, 2.5])
def test_switching_with_wrong_gain_still_brackets(scale):
    read, reads = reader(9.87e-6)
    result = switching_point(read, 0.0, 0.5e-6, 0.5e-6, max_runs=12, gain=tuple(scale * g for g in GAIN))
    assert result.low < 9.87e-6 < result.high
    assert result.high - result.low <= 0.5e-6 * (1 + 1e-9)


@pytest.mark.parametrize("point", [6.03e-6, -6.03e-6])
def test_switching_with_far_too_steep_gain_does_not_crawl(point):
    read, reads = reader(point)
    result = switching_point(read, 0.0, 0.05e-6, 0.5e-6, max_runs=16, gain=tuple(40 * g for g in GAIN))
    assert result.low < point < result.high
    assert result.high - result.low <= 0.05e-6 * (1 + 1e-9)
    assert len(reads) <= 16


def test_switching_local_gain_beats_doubling():
    read, reads = reader(-15.37e-6)
    result = switching_point(read, 0.0, 0.5e-6, 0.5e-6, max_runs=12)
    assert result.low < -15.37e-6 < result.high
    assert len(reads) == 4      # 0, one step, then half a resolution short of the estimate and one beyond


# OFFSET FIGURES

def test_offset_figures_known():
    figures = offset_figures(40e-6, 1e-6, -27e-6, 29e-6, [0.5e-6, -1.5e-6, 2.5e-6, 0.0], -1e-6)
    assert figures["trim_step_ua"] == pytest.approx(4.0)
    assert figures["trim_range_a_ua"] == pytest.approx(28.0)
    assert figures["trim_range_b_ua"] == pytest.approx(28.0)
    assert figures["trim_cover_positive_ratio"] == pytest.approx(27 / 40)
    assert figures["trim_cover_negative_ratio"] == pytest.approx(29 / 40)
    assert figures["offset_trimmed_ratio"] == pytest.approx(2.5 / 40)
    assert figures["residual_steps"] == pytest.approx(0.125)
    assert figures["offset_search_ratio"] == pytest.approx(1 / 40)


def test_offset_figures_in_steps_known_and_signed():
    figures = offset_figures(40e-6, -2e-6, -30e-6, 26e-6, [0.5e-6], 3e-6)
    assert figures["trim_step_ua"] == pytest.approx(4.0)
    assert figures["untrimmed_steps"] == pytest.approx(-0.5)
    assert figures["search_offset_steps"] == pytest.approx(0.75)
    flipped = offset_figures(40e-6, 2e-6, -26e-6, 30e-6, [0.5e-6], -3e-6)
    assert flipped["untrimmed_steps"] == pytest.approx(0.5)
    assert flipped["search_offset_steps"] == pytest.approx(0.75)


def test_offset_figures_worst_column_in_both_orders():
    forward = offset_figures(40e-6, 0.0, -28e-6, 28e-6, [0.1e-6, -3e-6, 2e-6], 0.0)
    backward = offset_figures(40e-6, 0.0, -28e-6, 28e-6, [2e-6, -3e-6, 0.1e-6], 0.0)
    assert forward["offset_trimmed_ratio"] == backward["offset_trimmed_ratio"] == pytest.approx(3 / 40)
    assert forward["residual_steps"] == pytest.approx(0.025)
    assert backward["residual_steps"] == pytest.approx(0.5)


def test_offset_figures_trim_against_the_table():
    # Units on A that raise the switching point and units on B that lower it give a negative step.
    figures = offset_figures(40e-6, 0.0, 2e-6, -1.5e-6, [1e-6], 0.5e-6)
    assert figures["trim_step_ua"] == pytest.approx(-0.25)
    assert figures["residual_steps"] == pytest.approx(4.0)
    assert figures["search_offset_steps"] == pytest.approx(2.0)
    assert figures["trim_cover_positive_ratio"] < 0 and figures["trim_cover_negative_ratio"] < 0


@pytest.mark.parametrize("args", [
    (0.0, 0.0, -28e-6, 28e-6, [0.0], 0.0),
    (40e-6, 0.0, -28e-6, 28e-6, [], 0.0),
    (40e-6, math.nan, -28e-6, 28e-6, [0.0], 0.0),
    (40e-6, 0.0, -28e-6, 28e-6, [0.0, None], 0.0),
])
def test_offset_figures_garbled_fail(args):
    with pytest.raises(InputError):
        offset_figures(*args)


def test_offset_figures_no_step_fails():
    with pytest.raises(MeasureError):
        offset_figures(40e-6, 1e-6, 1e-6, 1e-6, [0.0], 0.0)


def test_predicted_and_best_code():
    assert predicted_point(1e-6, -27e-6, 29e-6, 7) == pytest.approx(-27e-6)
    assert predicted_point(1e-6, -27e-6, 29e-6, 12) == pytest.approx(17e-6)
    assert predicted_point(1e-6, -27e-6, 29e-6, 8) == pytest.approx(1e-6)
    with pytest.raises(InputError):
        predicted_point(0.0, -1.0, 1.0, 16)
    assert best_code({0: 2e-6, 9: -0.5e-6, 3: 1e-6}) == 9
    assert best_code({9: -0.5e-6, 3: 1e-6, 0: 2e-6}) == 9
    assert best_code({4: 1e-6, 12: -1e-6}) == 4
    with pytest.raises(InputError):
        best_code({})
