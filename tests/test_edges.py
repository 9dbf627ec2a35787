import numpy as np
import pytest

from numsense import InputError, MeasureError
from numsense.edges import (Read, access_time, crossings, first_crossing, read_waveforms,
                            worst_access)

VDD = 1.2
READS = [Read(0.5e-9, 5.5e-9, 1), Read(5.5e-9, 10e-9, 0)]


def test_ramp_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([1.25])
    assert len(crossings(time, value, 0.25, "fall")) == 0


def test_after_and_before():
    time = np.arange(6.0)
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.5, 2.5, 4.5])
    assert crossings(time, value, 0.5, "rise", after=1.0, before=4.0) == pytest.approx([2.5])
    assert crossings(time, value, 0.5, "fall", after=1.0) == pytest.approx([1.5, 3.5])


def test_swapped_edge_not_found():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([1.0, 1.0, 0.0])
    with pytest.raises(MeasureError):
        first_crossing(time, value, 0.5, "rise")
    assert first_crossing(time, value, 0.5, "fall") == pytest.approx(1.5)


def test_bad_edge_name():
    with pytest.raises(InputError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_access_known(cases):
    # Select falls through 0.6 V at 1.05 and 6.05 ns, the data line crosses
    # at 2.5 ns (rise) and 8.0 ns (fall).
    time, (select, data) = read_waveforms(cases / "reads_two.txt")
    assert access_time(time, select, data, VDD, READS[0]) == pytest.approx(1.45e-9, rel=1e-6)
    assert access_time(time, select, data, VDD, READS[1]) == pytest.approx(1.95e-9, rel=1e-6)


def test_worst_in_both_orders(cases):
    time, (select, data) = read_waveforms(cases / "reads_two.txt")
    assert worst_access(time, select, data, VDD, READS) == (pytest.approx(1.95e-9), 1)
    assert worst_access(time, select, data, VDD, READS[::-1]) == (pytest.approx(1.95e-9), 0)


def test_wrong_expected_bit_fails(cases):
    # In the first window the data line only rises, so a 0 is never read.
    time, (select, data) = read_waveforms(cases / "reads_two.txt")
    with pytest.raises(MeasureError):
        access_time(time, select, data, VDD, Read(0.5e-9, 5.5e-9, 0))


def test_data_line_never_crosses_fails():
    time = np.linspace(0.0, 5e-9, 501)
    select = np.where(time < 1e-9, VDD, 0.0)
    data = np.full_like(time, 0.55)
    with pytest.raises(MeasureError):
        access_time(time, select, data, VDD, Read(0.0, 5e-9, 1))


def test_command(cases, command):
    result = command("numsense.edges", cases / "reads_two.txt", "--vdd", "1.2",
                     "--read", "0.5n", "5.5n", "1", "--read", "5.5n", "10n", "0")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "t_access_ns = 1.9500\n"


@pytest.mark.parametrize("name", ["missing", "empty", "reads_garbled", "single_column"])
def test_bad_file_fails(cases, command, name):
    with pytest.raises(InputError):
        read_waveforms(cases / f"{name}.txt")
    result = command("numsense.edges", cases / f"{name}.txt", "--vdd", "1.2",
                     "--read", "0.5n", "5.5n", "1")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_command_no_crossing_fails(cases, command):
    result = command("numsense.edges", cases / "reads_two.txt", "--vdd", "1.2",
                     "--read", "0.5n", "5.5n", "0")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "never crosses" in result.stderr


def test_index_at():
    from numsense.edges import index_at
    time = [0.0, 1.0, 2.0, 3.0]
    assert index_at(time, 1.0) == 1
    assert index_at(time, 1.5) == 2
    assert index_at(time, 0.0) == 0
    with pytest.raises(MeasureError):
        index_at(time, 3.5)
