import pytest

from numsense import InputError
from numsense.biterrors import bit_errors, classify, read_bits, read_samples

VDD = 1.2


def test_bands():
    assert classify(0.85, VDD) == 1
    assert classify(0.35, VDD) == 0
    assert classify(0.6, VDD) is None
    assert classify(0.83, VDD) is None


def test_known_count():
    samples = [1.15, 0.02, 1.19, 0.03, 0.05, 1.10]
    assert bit_errors(samples, [1, 0, 1, 0, 0, 1], VDD) == 0
    assert bit_errors(samples, [1, 0, 1, 1, 0, 0], VDD) == 2


def test_both_orders():
    samples = [1.15, 0.02]
    assert bit_errors(samples, [0, 0], VDD) == 1
    assert bit_errors(samples[::-1], [0, 0], VDD) == 1
    assert bit_errors(samples, [1, 1], VDD) == 1
    assert bit_errors(samples[::-1], [1, 1], VDD) == 1


def test_undecided_is_an_error_either_way():
    assert bit_errors([0.6, 1.1], [1, 1], VDD) == 1
    assert bit_errors([0.6, 1.1], [0, 1], VDD) == 1


def test_count_mismatch_fails():
    with pytest.raises(InputError):
        bit_errors([1.1, 0.0, 1.1], [1, 0], VDD)
    with pytest.raises(InputError):
        bit_errors([], [], VDD)


def test_garbled_bit_fails():
    with pytest.raises(InputError):
        bit_errors([1.1, 0.0], [1, 2], VDD)
    with pytest.raises(InputError):
        bit_errors([1.1, 0.0], ["1", "x"], VDD)


def test_files(cases):
    assert bit_errors(read_samples(cases / "samples_ok.txt"),
                      read_bits(cases / "bits_ok.txt"), VDD) == 0
    with pytest.raises(InputError):
        read_bits(cases / "bits_garbled.txt")
    with pytest.raises(InputError):
        read_samples(cases / "step_060.txt")
    with pytest.raises(InputError):
        read_bits(cases / "missing.txt")


def test_command(cases, command):
    result = command("numsense.biterrors", cases / "samples_ok.txt", cases / "bits_ok.txt",
                     "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "bit_errors = 0\n"
    # At 1.5 V the 0.90 V sample falls in the undecided band
    result = command("numsense.biterrors", cases / "samples_ok.txt", cases / "bits_ok.txt",
                     "--vdd", "1.5")
    assert result.stdout == "bit_errors = 1\n"


@pytest.mark.parametrize("samples, bits", [
    ("missing", "bits_ok"), ("empty", "bits_ok"), ("garbled_line", "bits_ok"),
    ("samples_ok", "bits_garbled"), ("samples_ok", "empty"), ("samples_ok", "missing"),
])
def test_bad_input_fails(cases, command, samples, bits):
    result = command("numsense.biterrors", cases / f"{samples}.txt", cases / f"{bits}.txt",
                     "--vdd", "1.2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr
