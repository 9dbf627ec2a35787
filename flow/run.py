#!/usr/bin/env python3
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from numsense import InputError, MeasureError  # noqa: E402
from numsense.flow import check_setup_clean, route_violations, session_clean, worst_slacks  # noqa: E402

DESIGN = "numsense_cal"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(RuntimeError):
    """A flow stage or timing session that did not finish."""


def run_logged(command, log, env=None, cwd=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} stopped with exit {result.returncode}, see {log}")


def run_flow(work, flow_home):
    # A stale result of an earlier run must never be read, so the folder starts empty.
    if work.exists():
        if any(work.iterdir()) and not (work / "make.log").is_file():
            raise InputError(f"{work} is not empty and holds no earlier flow run")
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        "NUM_CORES=1",
        "finish",
    ]
    run_logged(command, work / "make.log")


def run_timing(work, flow_home, results):
    platform = flow_home / "platforms" / PLATFORM
    summaries = {}
    for corner, library in CORNERS.items():
        env = dict(os.environ)
        env.update(
            FLOW_LIB=str(platform / "lib" / library),
            FLOW_ODB=str(results / "6_final.odb"),
            FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"),
            FLOW_RCX=str(platform / "rcx_patterns.rules"),
            FLOW_REPORT=str(work / f"sta_{corner}.rpt"),
        )
        command = ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")]
        run_logged(command, work / f"sta_{corner}.log", env=env, cwd=work)
        session_clean(work / f"sta_{corner}.log")
        check_setup_clean(work / f"sta_{corner}.check_setup.rpt")
        summaries[corner] = work / f"sta_{corner}.rpt"
    return worst_slacks(summaries)


def main(argv):
    parser = argparse.ArgumentParser(
        description="Route the calibration controller with ORFS and print its violations and slacks.")
    parser.add_argument("work", nargs="?", help="output folder (default: $SIGNOFF_DIR/orfs)")
    args = parser.parse_args(argv)
    if args.work:
        work = Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        raise InputError("no output folder and no SIGNOFF_DIR")
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise InputError(f"FLOW_HOME ({flow_home}) holds no ORFS Makefile")

    run_flow(work, flow_home)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    setup, hold = run_timing(work, flow_home, results)

    tools = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cpu_s = {time.process_time() + tools.ru_utime + tools.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (InputError, MeasureError, FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
