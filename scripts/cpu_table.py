#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s = ([0-9.]+)$", re.M)


def run_seconds(folder):
    """CPU seconds of one testbench run. A command bench prints its own process time; a deck run is timed
    from its command file to its log, which is its CPU time while each run has a core of its own."""
    command = folder / "command.log"
    if command.exists():
        found = CPU.findall(command.read_text())
        if len(found) != 1:
            raise ValueError(f"{command}: expected one cpu_s line, found {len(found)}")
        return float(found[0]), "process"
    log, started = folder / "run.log", folder / "run.log.cmd"
    if not (log.exists() and started.exists()):
        raise ValueError(f"{folder}: no command.log, and no run.log with its run.log.cmd")
    ended = max(path.stat().st_mtime for path in folder.iterdir())
    return ended - started.stat().st_mtime, "elapsed"


def table(spec):
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise ValueError(f"{bench}: no runs")
        timed = [run_seconds(run) for run in runs]
        seconds = [value for value, _ in timed]
        kinds = {kind for _, kind in timed}
        rows.append((bench.name, len(runs), min(seconds), max(seconds), sum(seconds), "/".join(sorted(kinds))))
    return rows


def main():
    parser = argparse.ArgumentParser(description="CPU time of each testbench of a signoff run, as a Markdown table")
    parser.add_argument("spec", type=Path, help="the spec folder of a run, e.g. build/signoff/numsense/spec")
    args = parser.parse_args()
    try:
        rows = table(args.spec)
    except (OSError, ValueError) as error:
        sys.exit(f"cpu_table: {error}")
    print("| Testbench | Runs | CPU a run (s) | CPU in all (min) | Timed by |")
    print("|---|---|---|---|---|")
    for name, count, low, high, total, kind in rows:
        print(f"| {name} | {count} | {low:.0f} to {high:.0f} | {total / 60:.1f} | {kind} |")
    print(f"| all | {sum(row[1] for row in rows)} | | {sum(row[4] for row in rows) / 60:.1f} | |")


if __name__ == "__main__":
    main()
