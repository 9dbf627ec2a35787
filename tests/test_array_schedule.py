import sys

import pytest
from conftest import ROOT

from numsense import InputError, MeasureError

sys.path.insert(0, str(ROOT / "benches"))
import function as bench  # noqa: E402

VDD = 1.2


def test_checkerboard_and_inverse_on_four_rows():
    schedule, expected = bench.build_schedule()
    reads = [cycle for cycle in schedule.cycles if cycle["kind"] == "read" and cycle["override"]]
    assert len(reads) == len(expected) == 32
    assert {cycle["row"] for cycle in reads} == {0, 7, 8, 15}
    for cycle, value in zip(reads, expected):
        assert cycle["value"] == value
    first, second = expected[:16], expected[16:]
    assert second == [1 - value for value in first]
    assert first[:4] == [0, 1, 0, 1]


def test_each_column_read_first_follows_an_opposite_write_elsewhere():
    schedule, _ = bench.build_schedule()
    cycles = schedule.cycles
    for index, cycle in enumerate(cycles):
        if cycle["kind"] == "read" and cycle["override"] and cycles[index - 1]["kind"] == "write":
            before = cycles[index - 1]
            assert before["column"] == cycle["column"]
            assert before["row"] != cycle["row"]
            assert before["value"] != cycle["value"]


def test_search_is_four_reads_each_followed_by_an_idle_cycle():
    schedule, _ = bench.build_schedule()
    search = schedule.cycles[1:1 + bench.SEARCH_CYCLES]
    assert [cycle["kind"] for cycle in search] == ["read", "idle"] * 4
    assert all(cycle["search"] for cycle in search)
    assert not any(cycle["search"] for cycle in schedule.cycles[1 + bench.SEARCH_CYCLES:])
    assert all(cycle["column"] == 0 for cycle in search)


def test_controller_owns_re_through_the_search():
    schedule, _ = bench.build_schedule()
    levels = [schedule.levels(cycle) for cycle in schedule.cycles]
    assert not any(level["user_re"] for level, cycle in zip(levels, schedule.cycles) if cycle["search"])
    assert [level["cal_start"] for level in levels[:4]] == [1, 1, 0, 0]
    assert not any(level["cal_start"] for level in levels[2:])
    assert schedule.cycles[0]["kind"] == "idle" and not schedule.cycles[0]["search"]


def test_inputs_change_only_while_the_clock_is_low():
    schedule, _ = bench.build_schedule()
    waves = schedule.waveforms(VDD)
    clock = waves["clk"]
    highs = [(clock[n][0], clock[n + 2][0]) for n in range(len(clock) - 2) if clock[n][1] == 0 and clock[n + 1][1] == VDD]
    for name, points in waves.items():
        if name == "clk":
            continue
        for (start, level), (end, next_level) in zip(points, points[1:]):
            if level != next_level:
                assert not any(low < start < high or low < end < high for low, high in highs), name


def synthetic(delay_ns, wrong=None):
    """Waveforms of the macro at the bench's schedule: csb falls 0.3 ns into each read and dl follows after delay_ns."""
    import numpy as np
    schedule, expected = bench.build_schedule()
    time = np.arange(0, schedule.cycles[-1]["end"] * 1e-9, 10e-12)
    selects = {k: np.full_like(time, VDD) for k in range(4)}
    data = np.zeros_like(time)
    reads = [cycle for cycle in schedule.cycles if cycle["kind"] == "read" and cycle["override"]]
    for index, (cycle, value) in enumerate(zip(reads, expected)):
        fall = cycle["start"] * 1e-9 + 0.3e-9
        selects[cycle["column"]][(time > fall) & (time < fall + 2e-9)] = 0
        data[time > fall + delay_ns * 1e-9] = VDD * (1 - value if index == wrong else value)
    waves = {f"v(dl{j})": data for j in range(4)} | {f"v(xtop.csb{k})": selects[k] for k in range(4)}
    return schedule, expected, time, waves


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().splitlines())}


def test_judge_known_answer(capsys):
    schedule, expected, time, waves = synthetic(1.5)
    bench.judge(schedule, expected, [0] * 4, time, waves, VDD)
    found = figures(capsys.readouterr().out)
    assert found["bit_errors"] == 0
    assert abs(found["worst_access_ns"] - 1.5) < 0.02


def test_judge_counts_a_wrong_read_on_every_path(capsys):
    schedule, expected, time, waves = synthetic(1.5, wrong=5)
    bench.judge(schedule, expected, [0] * 4, time, waves, VDD)
    assert figures(capsys.readouterr().out)["bit_errors"] == 4


def test_bus_code_takes_the_lowest_bit_first():
    assert bench.bus_code([VDD, 0, 0, 0], VDD) == 1
    assert bench.bus_code([0, 0, 0, VDD], VDD) == 8
    assert bench.bus_code([VDD, 0.02, 0.01, 0.95 * VDD], VDD) == 9


def test_bus_code_refuses_an_undecided_bit_or_a_short_bus():
    with pytest.raises(MeasureError):
        bench.bus_code([VDD, VDD / 2, 0, 0], VDD)
    with pytest.raises(MeasureError):
        bench.bus_code([VDD, 0, 0], VDD)


def test_expected_codes_follow_the_search_on_both_sides():
    assert bench.expected_codes([1, 1, 1, 1]) == [0, 4, 6, 7, 7]
    assert bench.expected_codes([1, 0, 0, 0]) == [0, 4, 2, 1, 0]
    assert bench.expected_codes([0, 0, 0, 0]) == [0, 12, 14, 15, 15]
    assert bench.expected_codes([0, 1, 0, 1]) == [0, 12, 10, 11, 10]


def test_search_mismatches_counts_paths_that_differ():
    decisions = [[1, 1, 1, 1], [0, 1, 0, 1], [1, 0, 0, 0], [0, 0, 0, 0]]
    found = [bench.expected_codes(path) for path in decisions]
    assert bench.search_mismatches(found, decisions) == 0
    found[1] = [0, 12, 10, 11, 11]
    assert bench.search_mismatches(found, decisions) == 1
    found[3] = [0, 4, 6, 7, 7]
    assert bench.search_mismatches(found, decisions) == 2
    assert bench.search_mismatches(found[::-1], decisions[::-1]) == 2


def test_search_mismatches_refuses_garbled_decisions():
    with pytest.raises(MeasureError):
        bench.search_mismatches([[0, 4, 6, 7, 7]], [[1, 1, 1, 1], [0, 0, 0, 0]])
    with pytest.raises(MeasureError):
        bench.search_mismatches([[0, 4, 6, 7, 7]], [[1, 1, 1]])
    with pytest.raises(InputError):
        bench.search_mismatches([[0, 4, 6, 7, 7]], [[1, 2, 1, 1]])


def test_controller_bridges_follow_the_wrapper_vectors(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    schedule, _ = bench.build_schedule()
    lines = bench.deck(schedule, VDD, tmp_path / "cal_cosim.vvp").splitlines()
    bridge = next(line for line in lines if line.startswith("acal "))
    inputs, outputs = [part.split("]")[0].split() for part in bridge.split("[")[1:]]
    assert inputs == ["d_clk", "d_rst_n", "d_cal_start", "d_user_re", "d_dl3", "d_dl2", "d_dl1", "d_dl0"]
    assert outputs[0] == "d_cal_code15" and outputs[15] == "d_cal_code0"
    assert outputs[16:] == ["d_re", "d_wloff", "d_cal_busy", "d_cal_done"]
    wrapper = (ROOT / "benches/cal_cosim.sv").read_text()
    assert "assign {clk, rst_n, cal_start, user_re, dl} = in;" in wrapper
    assert "assign out = {cal_code, cal_busy ? cal_re : user_re, wloff, cal_busy, cal_done};" in wrapper
    assert not any(line.startswith(("vre ", "vwloff ", "vcal_code")) for line in lines)


def test_reads_schedule_starts_after_the_search_and_keeps_every_read():
    schedule, expected = bench.build_schedule()
    reads = bench.reads_schedule(schedule)
    assert reads.cycles[0]["start"] == bench.START_NS
    assert not any(cycle["search"] for cycle in reads.cycles)
    timed = [cycle for cycle in reads.cycles if cycle["kind"] == "read" and cycle["override"]]
    assert len(timed) == len(expected)
    assert len(reads.cycles) == len(schedule.cycles) - 1 - bench.SEARCH_CYCLES


def test_reads_schedule_refuses_a_schedule_without_reads():
    schedule, _ = bench.build_schedule()
    schedule.cycles = schedule.cycles[:1 + bench.SEARCH_CYCLES]
    with pytest.raises(MeasureError):
        bench.reads_schedule(schedule)


def test_reads_deck_has_no_controller_and_holds_the_codes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    schedule, _ = bench.build_schedule()
    lines = bench.deck(bench.reads_schedule(schedule), VDD, None, [0, 9, 7, 8]).splitlines()
    assert not any(line.startswith("a") for line in lines)
    assert "xduser_re user_re_in re vdd 0 benchdrive" in lines
    levels = {line.split()[0]: float(line.split()[-1]) for line in lines if line.startswith("vovr_code")}
    code = [sum(int(levels[f"vovr_code{4 * j + bit}"] > VDD / 2) << bit for bit in range(4)) for j in range(4)]
    assert code == [0, 9, 7, 8]
    assert any(line.startswith("xdwloff idle_in wloff") for line in lines)
