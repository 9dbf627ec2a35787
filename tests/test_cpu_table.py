import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cpu_table  # noqa: E402


def deck_run(folder, started, ended):
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (started, started))
    os.utime(folder / "run.log", (ended, ended))


def test_deck_and_command_runs(tmp_path):
    deck_run(tmp_path / "access" / "tt", 1000, 1240)
    deck_run(tmp_path / "access" / "ss", 1000, 1090)
    (tmp_path / "offset" / "tt_sample_1").mkdir(parents=True)
    (tmp_path / "offset" / "tt_sample_1" / "command.log").write_text("best_code = 9\ncpu_s = 19.5\n")
    rows = {row[0]: row for row in cpu_table.table(tmp_path)}
    assert rows["access"][1:5] == (2, 90, 240, 330)
    assert rows["access"][5] == "elapsed"
    assert rows["offset"][1:5] == (1, 19.5, 19.5, 19.5)
    assert rows["offset"][5] == "process"


def test_command_log_without_cpu_fails(tmp_path):
    (tmp_path / "array" / "tt").mkdir(parents=True)
    (tmp_path / "array" / "tt" / "command.log").write_text("bit_errors = 0\n")
    with pytest.raises(ValueError, match="cpu_s"):
        cpu_table.table(tmp_path)


def test_run_without_log_fails(tmp_path):
    (tmp_path / "column" / "tt").mkdir(parents=True)
    (tmp_path / "column" / "tt" / "run.sp").write_text("* column\n")
    with pytest.raises(ValueError, match="no command.log"):
        cpu_table.table(tmp_path)
