import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def read(cases, name):
    return (cases / name).read_text()


def test_failures_known(cases):
    assert logic.check_log(read(cases, "logic_failures_two.log"), "failures") == 2


def test_reset_known(cases):
    assert logic.check_log(read(cases, "logic_reset_three.log"), "reset_unknowns") == 3


def test_names_kept_apart(cases):
    with pytest.raises(logic.BenchError):
        logic.check_log(read(cases, "logic_reset_three.log"), "failures")
    with pytest.raises(logic.BenchError):
        logic.check_log(read(cases, "logic_failures_two.log"), "reset_unknowns")


@pytest.mark.parametrize("name, figure", [
    ("logic_failures_garbled.log", "failures"),
    ("logic_failures_missing.log", "failures"),
    ("logic_failures_unlisted.log", "failures"),
    ("logic_failures_unfinished.log", "failures"),
    ("logic_reset_twice.log", "reset_unknowns"),
    ("logic_reset_failed.log", "reset_unknowns"),
    ("empty.txt", "failures"),
])
def test_bad_log_fails(cases, name, figure):
    with pytest.raises(logic.BenchError):
        logic.check_log(read(cases, name), figure)


def test_negative_count_is_unparsed():
    with pytest.raises(logic.BenchError):
        logic.parse_count("failures = -1\n", "failures")


def test_missing_tool(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    assert logic.main() != 0
    assert "not found" in capsys.readouterr().err


def test_missing_source_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(logic.BENCHES, "cal_tb", (["benches/no_such_bench.sv"], "failures"))
    with pytest.raises(logic.BenchError):
        logic.bench("cal_tb", tmp_path)
