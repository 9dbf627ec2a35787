import pytest

from numsense import InputError, MeasureError
from numsense.search import bisect, final_code, next_code, trial_codes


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
