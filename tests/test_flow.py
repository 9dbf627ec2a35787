import subprocess
import sys
from pathlib import Path

import pytest

from numsense import InputError, MeasureError
from numsense.flow import (check_setup_clean, count_route_violations, read_route_metric,
                           read_slack_summary, route_violations, session_clean, worst_slacks)

RUN = Path(__file__).resolve().parent.parent / "flow" / "run.py"


# ROUTE VIOLATIONS
def test_route_report_known_count(cases):
    # Detailed route of a trial controller database, stopped after two iterations: four shorts and four
    # spacings.
    assert count_route_violations(cases / "flow_drc_eight.rpt") == 8


def test_empty_route_report_is_clean(cases):
    assert count_route_violations(cases / "empty.txt") == 0


def test_report_and_metric_agree(cases):
    assert route_violations(cases / "flow_drc_eight.rpt", cases / "flow_route_eight.json") == 8
    assert route_violations(cases / "empty.txt", cases / "flow_route_zero.json") == 0


def test_report_and_metric_disagree_fails(cases):
    with pytest.raises(MeasureError):
        route_violations(cases / "empty.txt", cases / "flow_route_eight.json")
    with pytest.raises(MeasureError):
        route_violations(cases / "flow_drc_eight.rpt", cases / "flow_route_zero.json")


@pytest.mark.parametrize("name", ["missing.rpt", "flow_drc_garbled.rpt", "flow_slack_slow.rpt"])
def test_bad_route_report_fails(cases, name):
    with pytest.raises(InputError):
        count_route_violations(cases / name)


@pytest.mark.parametrize("name", ["missing.json", "flow_route_garbled.json", "flow_slack_slow.rpt"])
def test_bad_route_metric_fails(cases, name):
    with pytest.raises(InputError):
        read_route_metric(cases / name)


# SLACK
def test_slack_summary_known_answer(cases):
    assert read_slack_summary(cases / "flow_slack_slow.rpt") == (0.3583, 0.2579)
    assert read_slack_summary(cases / "flow_slack_fast.rpt") == (0.8304, 0.0798)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners(cases, order):
    files = {"slow": cases / "flow_slack_slow.rpt", "fast": cases / "flow_slack_fast.rpt"}
    assert worst_slacks({corner: files[corner] for corner in order}) == (0.3583, 0.0798)


@pytest.mark.parametrize("order", [("setup_miss", "hold_miss"), ("hold_miss", "setup_miss")])
def test_negative_slack_is_the_worst(cases, order):
    files = {name: cases / f"flow_slack_{name}.rpt" for name in order}
    assert worst_slacks(files) == (-0.12, -0.05)


@pytest.mark.parametrize("name", ["missing.rpt", "empty.txt", "flow_slack_no_hold.rpt",
                                  "flow_slack_garbled.rpt", "flow_drc_eight.rpt"])
def test_bad_slack_summary_fails(cases, name):
    with pytest.raises(InputError):
        read_slack_summary(cases / name)


@pytest.mark.parametrize("name", ["flow_slack_no_path", "flow_slack_unannotated"])
def test_unusable_timing_fails(cases, name):
    with pytest.raises(MeasureError):
        read_slack_summary(cases / f"{name}.rpt")


def test_one_bad_corner_fails_the_worst(cases):
    with pytest.raises(InputError):
        worst_slacks({"slow": cases / "flow_slack_slow.rpt", "fast": cases / "missing.rpt"})
    with pytest.raises(InputError):
        worst_slacks({})


def test_check_setup(cases):
    check_setup_clean(cases / "empty.txt")
    with pytest.raises(MeasureError):
        check_setup_clean(cases / "flow_check_setup_open.rpt")
    with pytest.raises(InputError):
        check_setup_clean(cases / "missing.rpt")


def test_session_log(cases):
    session_clean(cases / "flow_session_clean.log")
    # The SDC named cal_strt for cal_start, so the port lost its input budget.
    with pytest.raises(MeasureError, match="cal_strt"):
        session_clean(cases / "flow_session_typo.log")
    with pytest.raises(InputError):
        session_clean(cases / "missing.log")


# SCRIPT
def test_script_without_flow_prints_no_figures(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "FLOW_HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(RUN), str(tmp_path / "work")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_script_keeps_a_foreign_folder(tmp_path):
    (tmp_path / "notes.txt").write_text("kept\n")
    env = {"PATH": "/usr/bin:/bin", "FLOW_HOME": str(tmp_path)}
    (tmp_path / "Makefile").write_text("finish:\n")
    result = subprocess.run([sys.executable, str(RUN), str(tmp_path)], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert (tmp_path / "notes.txt").is_file()
    assert "=" not in result.stdout
