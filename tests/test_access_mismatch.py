import statistics
import sys

import numpy as np
import pytest

from conftest import ROOT
from numsense import InputError, MeasureError

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import access_mismatch  # noqa: E402
import access_mismatch_table  # noqa: E402

VDD = 1.08
STEP = 1e-12


# BEST CODE
def linear_trim(untrimmed, step=1.0):
    """Decision at zero input of a trim that moves the switching point by one step a unit."""
    def decide(code):
        units = code & 7
        point = untrimmed + units * step if code & 8 else untrimmed - units * step
        return int(point > 0)
    return decide


@pytest.mark.parametrize("untrimmed, pair", [
    (2.5, (2, 3)),
    (0.4, (0, 1)),
    (6.5, (6, 7)),
    (-0.4, (8, 9)),
    (-3.7, (11, 12)),
])
def test_flip_pair_of_a_linear_trim(untrimmed, pair):
    assert access_mismatch.flip_pair(linear_trim(untrimmed)) == (*pair, True)


@pytest.mark.parametrize("untrimmed, pair", [(9.0, (6, 7)), (-7.5, (14, 15))])
def test_flip_pair_beyond_the_range(untrimmed, pair):
    assert access_mismatch.flip_pair(linear_trim(untrimmed)) == (*pair, False)


def test_flip_pair_needs_no_more_reads_than_the_search():
    asked = []
    decide = linear_trim(2.5)
    access_mismatch.flip_pair(lambda code: asked.append(code) or decide(code))
    assert asked == [0, 4, 2, 3]


def test_flip_pair_of_a_trim_that_is_not_monotonic():
    # Code 3 decides against codes 2 and 4, so the search ends between 4 and 5 and the pair still flips.
    table = {0: 1, 1: 1, 2: 1, 3: 0, 4: 1, 5: 0, 6: 0, 7: 0}
    low, high, flipped = access_mismatch.flip_pair(table.__getitem__)
    assert (low, high, flipped) == (4, 5, True)
    assert table[low] != table[high]


def test_flip_pair_rejects_a_garbled_decision():
    with pytest.raises(InputError):
        access_mismatch.flip_pair(lambda code: 2)


def test_point_figures():
    figures = access_mismatch.point_figures(20e-6, {0: 1.3e-6, 1: -0.2e-6}, 1, True)
    assert figures["switch_best_ua"] == pytest.approx(-0.2)
    assert figures["switch_best_ratio"] == pytest.approx(-0.01)
    assert figures["switch_other_ua"] == pytest.approx(1.3)
    assert figures["trim_step_local_ua"] == pytest.approx(1.5)
    assert figures["residual_steps"] == pytest.approx(0.2 / 1.5)
    assert figures["zero_bracketed"] == 1


@pytest.mark.parametrize("minimum, points, best, error", [
    (0.0, {0: 1e-6, 1: -1e-6}, 1, InputError),
    (20e-6, {0: 1e-6}, 0, InputError),
    (20e-6, {0: 1e-6, 1: -1e-6}, 2, InputError),
    (20e-6, {6: 1e-6, 7: 1e-6}, 7, MeasureError),
])
def test_point_figures_refuse_bad_input(minimum, points, best, error):
    with pytest.raises(error):
        access_mismatch.point_figures(minimum, points, best, True)


# DECK
def test_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    lines = access_mismatch.deck(VDD).splitlines()
    assert lines[0] == access_mismatch.TITLE
    assert "isink bl0 0 dc 0" in lines
    assert "xdl dl 0 cparasitic c={1e-12/cap_cpara}" in lines
    assert "xload bl0 blb0 pcb vdd 0 blload cbl=0.2p" in lines
    assert "xread cbl cblb sense trim0 trim1 trim2 trim3 dl vdd 0 readpath" in lines
    assert "vw0 w0_in 0 pulse(0 1.08 6n 50p 50p 2.5n 10n)" in lines
    assert all(f"vtrim{bit} trim{bit}_in 0 dc 0" in lines for bit in range(4))


def test_offset_reads_keep_word_lines_and_precharge_off():
    access, offset_mode = access_mismatch.pulses(VDD, "access"), access_mismatch.pulses(VDD, "offset")
    assert access.keys() == offset_mode.keys()
    assert offset_mode["vw0"][:2] == offset_mode["vw1"][:2] == (0, 0)
    assert offset_mode["vpc"][:2] == (VDD, VDD)
    assert offset_mode["vcs"][2] == offset_mode["vse"][2]


def test_unknown_read_mode_fails():
    with pytest.raises(InputError):
        access_mismatch.pulses(VDD, "write")


# ACCESS
def ramp(time_axis, at, rising=True):
    level = np.clip((time_axis - at) / 50e-12 + 0.5, 0, 1) * VDD
    return level if rising else VDD - level


def timed_waves(rise_at=8.0e-9, fall_at=13.5e-9):
    """Sense pulses of the three cycles from 1.1 ns, and dl low, high from rise_at, low again from fall_at."""
    time_axis = np.arange(0, 15e-9, STEP)
    sense = sum(ramp(time_axis, start) - ramp(time_axis, start + 2.4e-9) for start in (1.1e-9, 6.1e-9, 11.1e-9))
    dl = ramp(time_axis, rise_at) - ramp(time_axis, fall_at)
    return time_axis, sense, dl


def test_access_times():
    times = access_mismatch.access_times(*timed_waves(), VDD)
    assert times[1] == pytest.approx(1.9e-9, abs=2 * STEP)
    assert times[0] == pytest.approx(2.4e-9, abs=2 * STEP)


def test_access_times_of_a_signal_that_rises_on_both():
    time_axis, sense, _ = timed_waves()
    sae = sum(ramp(time_axis, start) - ramp(time_axis, start + 2.4e-9) for start in (2.1e-9, 7.1e-9, 12.1e-9))
    times = access_mismatch.access_times(time_axis, sense, sae, VDD, "sae", follows=False)
    assert times == pytest.approx({1: 1e-9, 0: 1e-9}, abs=2 * STEP)


def test_access_fails_when_dl_stays():
    time_axis, sense, _ = timed_waves()
    with pytest.raises(MeasureError, match="dl"):
        access_mismatch.access_times(time_axis, sense, np.zeros_like(time_axis), VDD)


def test_access_fails_when_dl_moves_past_its_cycle():
    with pytest.raises(MeasureError, match="reading 0"):
        access_mismatch.access_times(*timed_waves(fall_at=15.5e-9), VDD)


def test_access_refuses_garbled_waves():
    time_axis, sense, dl = timed_waves()
    with pytest.raises(InputError):
        access_mismatch.access_times(time_axis[::-1], sense, dl, VDD)
    with pytest.raises(InputError):
        access_mismatch.access_times(time_axis, sense[:-5], dl, VDD)
    with pytest.raises(InputError):
        access_mismatch.access_times(time_axis, sense, dl, 0.0)


# TABLE
def write_sample(folder, corner, number, access, code=3, cpu=20.0, extra=""):
    run = folder / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(f"t_access_ns = {access}\nbest_code = {code}\ncell_min_ua = 22.1\n{extra}cpu_s = {cpu}\n")
    return run


def test_table_of_two_corners(tmp_path):
    for number, access in enumerate((2.90, 2.95, 2.85), start=1):
        write_sample(tmp_path, "ss", number, access, code=number)
    for number, access in enumerate((1.24, 1.26), start=1):
        write_sample(tmp_path, "ff", number, access, cpu=10.0)
    corners = access_mismatch_table.read_runs(tmp_path)
    assert [number for number, _ in corners["ss"]] == [1, 2, 3]
    assert [sample["best_code"] for _, sample in corners["ss"]] == [1, 2, 3]
    ss = access_mismatch_table.summary(corners["ss"])
    assert ss["mean"] == pytest.approx(2.90)
    assert ss["sigma"] == pytest.approx(0.05)
    assert ss["mean_3sigma"] == pytest.approx(3.05)
    assert ss["worst"] == pytest.approx(2.95)
    ff = access_mismatch_table.summary(corners["ff"])
    assert ff["sigma"] == pytest.approx(statistics.stdev([1.24, 1.26]))
    assert ff["cpu"] == pytest.approx(10.0)


def test_table_orders_samples_by_number(tmp_path):
    for number in (10, 2, 1):
        write_sample(tmp_path, "ss", number, 2.9)
    assert [number for number, _ in access_mismatch_table.read_runs(tmp_path)["ss"]] == [1, 2, 10]


def test_table_prints(tmp_path, capsys):
    write_sample(tmp_path, "ss", 1, 2.90)
    write_sample(tmp_path, "ss", 2, 2.95)
    access_mismatch_table.main([str(tmp_path)])
    assert "mean + 3 sigma 3.0311 ns" in capsys.readouterr().out


def test_table_fails_on_an_unfinished_sample(tmp_path):
    write_sample(tmp_path, "ss", 1, 2.9)
    (tmp_path / "ss_sample_2").mkdir()
    with pytest.raises(access_mismatch_table.TableError, match="did not finish"):
        access_mismatch_table.read_runs(tmp_path)


@pytest.mark.parametrize("access, code, extra, match", [
    ("2.9x", 3, "", "unparsed"),
    ("nan", 3, "", "not finite"),
    ("2.9", 16, "", "no trim code"),
    ("2.9", 3, "t_access_ns = 3.1\n", "two|expected one"),
])
def test_table_fails_on_a_garbled_sample(tmp_path, access, code, extra, match):
    write_sample(tmp_path, "ss", 1, 2.9)
    write_sample(tmp_path, "ss", 2, access, code=code, extra=extra)
    with pytest.raises(access_mismatch_table.TableError, match=match):
        access_mismatch_table.read_runs(tmp_path)


def test_table_fails_on_a_missing_figure(tmp_path):
    write_sample(tmp_path, "ss", 1, 2.9)
    run = tmp_path / "ss_sample_2"
    run.mkdir()
    (run / "command.log").write_text("t_access_ns = 2.9\ncpu_s = 20\n")
    with pytest.raises(access_mismatch_table.TableError, match="best_code"):
        access_mismatch_table.read_runs(tmp_path)


def test_table_needs_two_samples_and_a_folder(tmp_path):
    write_sample(tmp_path, "ff", 1, 1.25)
    with pytest.raises(access_mismatch_table.TableError, match="one sample"):
        access_mismatch_table.read_runs(tmp_path)
    with pytest.raises(access_mismatch_table.TableError, match="no such folder"):
        access_mismatch_table.read_runs(tmp_path / "missing")
    with pytest.raises(access_mismatch_table.TableError, match="no sample runs"):
        access_mismatch_table.read_runs(tmp_path / "ff_sample_1")
