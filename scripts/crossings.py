#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
CORNERS = ["ff_low", "ss_bcs", "ff_wcs", "sf_wcs", "fs_wcs", "tt_low", "tt_high", "tt_cold", "tt_hot",
           "sf_cold", "fs_cold"]

# SHORTEST BENCH OF EACH BLOCK
# Each bench is listed with the figures that go into the table.
BENCHES = {
    "snm": ["read_snm_mv"],
    "column": ["write_ok", "hold_ok", "flip_ns"],
    "leakage": ["leakage_na_per_bit"],
    "decoders": ["decode_errors", "precharge_after_deselect_ns", "csb_sense_skew_ns"],
    "stability": ["gm_rg", "hysteresis_ratio"],
    "readpath": [],
    "search": ["search_wrong_codes"],
}

FIGURES = re.compile(r"^(\w+) (\w+)( mismatch)?: (.*)$")
ROW = re.compile(r"^row (\w+), (\w+)[^:]*: (.*)$")


def run(bench, corner, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out / f"{bench}.{corner}")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return bench, corner, result


def parse(bench, corner, result):
    """Figures and row verdicts of one run; a run that printed no figure line for its corner is an error."""
    figures, rows = None, {}
    for line in result.stdout.splitlines():
        if match := FIGURES.match(line):
            if match.group(1) == bench and match.group(2) == corner:
                figures = dict(item.split("=", 1) for item in match.group(4).split(", "))
        elif match := ROW.match(line):
            rows[match.group(1)] = (match.group(2), match.group(3))
    if figures is None:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise RuntimeError(f"{bench} at {corner}: no figures (exit {result.returncode}): {' / '.join(tail)}")
    return figures, rows


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Corner", "     - Figures",
             "     - Rows"]
    for (bench, corner), (figures, rows) in results.items():
        shown = [f"{name} = {figures[name]}" for name in BENCHES[bench] if name in figures]
        if bench == "readpath":
            shown = [f"{name} = {value}" for name, value in figures.items()]
        verdicts = [f"{name} {verdict}" for name, (verdict, _) in rows.items()]
        lines += [f"   * - {bench}", f"     - {corner}", f"     - {', '.join(shown) or 'none'}",
                  f"     - {', '.join(verdicts) or 'none'}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    jobs = [(bench, corner) for bench in arguments.benches for corner in CORNERS]
    with ThreadPoolExecutor(arguments.j) as pool:
        finished = list(pool.map(lambda job: run(job[0], job[1], out), jobs))

    results, failures = {}, []
    for bench, corner, result in finished:
        (out / f"{bench}.{corner}.log").write_text(result.stdout + result.stderr)
        try:
            results[(bench, corner)] = parse(bench, corner, result)
        except RuntimeError as error:
            failures.append(str(error))
    (out / "crossings.rst").write_text(table(results))
    print(table(results))
    missed = [f"{bench} at {corner}: {name} {verdict} ({text})" for (bench, corner), (_, rows) in results.items()
              for name, (verdict, text) in rows.items() if verdict != "met"]
    for line in failures + missed:
        print(line, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
