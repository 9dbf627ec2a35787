#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
CORNERS = ["ff_low", "ss_bcs", "ff_wcs", "sf_wcs", "fs_wcs", "tt_low", "tt_high", "tt_cold", "tt_hot",
           "sf_cold", "fs_cold"]

# FIGURES SHOWN IN THE TABLE
# The access bench runs only when named, because one run of it takes longer than the seven short benches
# of a corner together.
BENCHES = {
    "snm": ["read_snm_mv"],
    "column": ["write_ok", "hold_ok", "flip_ns"],
    "leakage": ["leakage_na_per_bit"],
    "decoders": ["decode_errors", "precharge_after_deselect_ns", "csb_sense_skew_ns"],
    "stability": ["gm_rg", "hysteresis_ratio"],
    "readpath": ["t_access_ns", "t_eq_ns", "t_sae_ns", "ab_peak_v", "vab_sae"],
    "search": ["search_positive_code", "search_positive_residual_ratio", "search_negative_code",
               "search_negative_residual_ratio", "search_wrong_codes"],
    "access": ["t_access_ns", "t_access_heavy_ns", "bl_change_pct", "ab_peak_v", "vth_n_v", "ab_margin_v"],
}
DEFAULT = ["snm", "column", "leakage", "decoders", "stability", "readpath", "search"]

FIGURES = re.compile(r"^(\w+) (\w+)( mismatch)?: (.*)$")
ROW = re.compile(r"^row (\w+), ([^:]*): (.*)$")
MORE = re.compile(r"^(.*) and \d+ more$")
VALUE = re.compile(r"^(\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)")


def stretch_rows(path=CONFIG):
    """Names of the stretch rows, through the chain of included files."""
    config = tomllib.loads((ROOT / path).read_text())
    names = {row["name"] for row in config.get("spec", []) if row.get("stretch")}
    return names | (stretch_rows(config["include"]) if "include" in config else set())


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" (modified)" if dirty else "")


def run(bench, corner, out):
    """One signoff sim. Its CPU time covers signoff and every simulator under it."""
    name = f"{bench}.{corner}"

    # Without -j 1, signoff spreads the mismatch samples of a row over every core.
    command = ["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner, "--out",
               str((out / name).relative_to(ROOT))]
    started = datetime.now(timezone.utc)
    wall = time.monotonic()
    with open(out / f"{name}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    record = {
        "bench": bench,
        "corner": corner,
        "command": " ".join(command),
        "commit": commit(),
        "started": started.strftime("%Y-%m-%d %H:%M UTC"),
        "exit": os.waitstatus_to_exitcode(status),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
        "wall_s": round(time.monotonic() - wall, 1),
    }
    (out / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def logged(folder, names):
    """Figures that signoff left off its summary line, from the simulator logs of a one-sample run."""
    found = {}
    for log in sorted(folder.glob("*/*/*.log")):
        for line in log.read_text(errors="replace").splitlines():
            if (match := VALUE.match(line)) and match.group(1) in names:
                found[match.group(1)] = f"{float(match.group(2)):.5g}"
    return found


def parse(bench, corner, text, folder=None):
    """Figures and row verdicts of one run. A run without a full figure line for its corner is an error
    and never a pass, whatever signoff's exit code says."""
    figures, rows, truncated = None, {}, False
    for line in text.splitlines():
        if match := FIGURES.match(line):
            if match.group(1) == bench and match.group(2) == corner:
                items = match.group(4).split(", ")
                if more := MORE.match(items[-1]):
                    items[-1], truncated = more.group(1), True
                if not all(re.fullmatch(r"\w+=[^=]+", item) for item in items):
                    raise RuntimeError(f"{bench} at {corner}: {match.group(4)}")
                figures = dict(item.split("=", 1) for item in items)
        elif match := ROW.match(line):
            rows[match.group(1)] = (match.group(2).replace(" on the schematic", ""), match.group(3))
    if figures is None:
        tail = text.strip().splitlines()[-3:]
        raise RuntimeError(f"{bench} at {corner}: no figure line: {' / '.join(tail)}")

    # Signoff prints 30 figures at most, so a long deck leaves the rest in its log.
    missing = [name for name in BENCHES[bench] if name not in figures]
    if truncated and folder is not None:
        figures |= logged(folder, missing)
    missing = [name for name in BENCHES[bench] if figures.get(name, "none") == "none"]
    if missing:
        raise RuntimeError(f"{bench} at {corner}: no value for {', '.join(missing)}")
    return figures, rows


def collect(out):
    """Every run recorded in the folder, in bench and corner order."""
    records = [json.loads(path.read_text()) for path in out.glob("*.json")]
    order = list(BENCHES)
    records.sort(key=lambda record: (order.index(record["bench"]), CORNERS.index(record["corner"])))
    results, failures = [], []
    for record in records:
        text = (out / f"{record['bench']}.{record['corner']}.log").read_text()
        try:
            folder = out / f"{record['bench']}.{record['corner']}" / "spec"
            figures, rows = parse(record["bench"], record["corner"], text, folder)
        except RuntimeError as error:
            failures.append(str(error))
            figures, rows = {}, {}
        results.append((record, figures, rows))
    return results, failures


def table(results, stretch):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Corner", "     - Figures",
             "     - Rows", "     - CPU (s)"]
    for record, figures, rows in results:
        shown = [f"{name} = {figures[name]}" for name in BENCHES[record["bench"]] if name in figures]
        verdicts = [f"{name}{' (stretch)' * (name in stretch)} {verdict} at {text.split(' (')[0]}"
                    for name, (verdict, text) in rows.items()]
        lines += [f"   * - {record['bench']}", f"     - {record['corner']}",
                  f"     - {', '.join(shown) or 'no figures'}", f"     - {', '.join(verdicts) or 'none'}",
                  f"     - {record['cpu_s']}"]
    return "\n".join(lines) + "\n"


def summary(results, failures, stretch):
    commits = sorted({record["commit"] for record, _, _ in results})
    dates = sorted(record["started"] for record, _, _ in results)
    cpu = sum(record["cpu_s"] for record, _, _ in results)
    lines = [f"Commit {', '.join(commits)}, runs started {dates[0]} to {dates[-1]}, "
             f"{len(results)} runs, {cpu:.0f} CPU-s in all.", ""]
    for record, _, rows in results:
        for name, (verdict, text) in rows.items():
            if verdict != "met":
                label = " (stretch)" * (name in stretch)
                lines.append(f"- {record['bench']} at {record['corner']}: {name}{label} {verdict}, {text}")
    lines += [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("-j", type=int, default=2, choices=[1, 2], help="simulations at a time")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--table-only", action="store_true", help="rebuild the table from the recorded runs")
    parser.add_argument("benches", nargs="*", default=DEFAULT)
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    corners = arguments.corners.split(",")
    unknown = [name for name in arguments.benches if name not in BENCHES] + \
              [name for name in corners if name not in CORNERS]
    if unknown:
        parser.error(f"unknown bench or corner: {', '.join(unknown)}")

    # RUNS
    if not arguments.table_only:
        jobs = [(bench, corner) for bench in arguments.benches for corner in corners]
        with ThreadPoolExecutor(arguments.j) as pool:
            for record in pool.map(lambda job: run(job[0], job[1], out), jobs):
                print(f"{record['bench']} {record['corner']}: exit {record['exit']}, {record['cpu_s']} CPU-s",
                      flush=True)

    # TABLE
    results, failures = collect(out)
    if not results:
        print(f"no recorded runs in {out}", file=sys.stderr)
        return 1
    stretch = stretch_rows()
    text = summary(results, failures, stretch) + "\n" + table(results, stretch)
    (out / "crossings.rst").write_text(text)
    print(text)
    missed = any(verdict != "met" and name not in stretch
                 for _, _, rows in results for name, (verdict, _) in rows.items())
    return 1 if failures or missed else 0


if __name__ == "__main__":
    sys.exit(main())
