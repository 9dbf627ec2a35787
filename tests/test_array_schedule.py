import sys

from conftest import ROOT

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


def test_search_reads_have_word_lines_off_and_an_idle_cycle_after():
    schedule, _ = bench.build_schedule()
    search = schedule.cycles[:8]
    assert [cycle["kind"] for cycle in search] == ["read", "idle"] * 4
    assert all(cycle["wloff"] for cycle in search)
    assert all(cycle["column"] == 0 for cycle in search)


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
