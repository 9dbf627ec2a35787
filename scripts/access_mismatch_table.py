#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
FIGURES = ("t_access_ns", "best_code", "cpu_s")


class TableError(ValueError):
    """A run folder that the table cannot use."""


def read_sample(path):
    text = path.read_text(errors="replace")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise TableError(f"{path}: expected one {name} line, found {len(found)}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise TableError(f"{path}: unparsed {name} = {found[0]}") from None
        if not math.isfinite(figures[name]):
            raise TableError(f"{path}: {name} is not finite")
    if figures["best_code"] not in range(16):
        raise TableError(f"{path}: no trim code {figures['best_code']:g}")
    figures["best_code"] = int(figures["best_code"])
    return figures


def read_runs(folder):
    """Samples of each corner, in sample order, from the run folders of the bench."""
    if not folder.is_dir():
        raise TableError(f"{folder}: no such folder")
    corners = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE.match(run.name)
        if not (run.is_dir() and match):
            continue
        log = run / "command.log"
        if not log.is_file():
            raise TableError(f"{run}: no command.log, the sample did not finish")
        corners.setdefault(match.group(1), []).append((int(match.group(2)), read_sample(log)))
    if not corners:
        raise TableError(f"{folder}: no sample runs")
    for corner, samples in corners.items():
        if len(samples) < 2:
            raise TableError(f"{folder}: one sample of {corner}, a sigma needs two or more")
        samples.sort()
    return corners


def summary(samples):
    access = [figures["t_access_ns"] for _, figures in samples]
    mean, sigma = statistics.fmean(access), statistics.stdev(access)
    return {"samples": len(access), "mean": mean, "sigma": sigma, "mean_3sigma": mean + 3 * sigma,
            "worst": max(access), "cpu": statistics.fmean(figures["cpu_s"] for _, figures in samples)}


def main(argv):
    parser = argparse.ArgumentParser(description="Access under mismatch at each sample's best trim code, by corner")
    parser.add_argument("folder", type=Path, help="the bench's run folders, e.g. build/mismatch/spec/access_mismatch")
    args = parser.parse_args(argv)
    try:
        corners = read_runs(args.folder)
    except (OSError, TableError) as error:
        sys.exit(f"access_mismatch_table: {error}")

    for corner, samples in corners.items():
        figures = summary(samples)
        print(f"{corner}: {figures['samples']} samples")
        print("  sample  t_access_ns  best_code  cpu_s")
        for number, sample in samples:
            print(f"  {number:6d}  {sample['t_access_ns']:11.4f}  {sample['best_code']:9d}  {sample['cpu_s']:5.1f}")
        print(f"  mean {figures['mean']:.4f} ns, sigma {figures['sigma'] * 1e3:.1f} ps, "
              f"mean + 3 sigma {figures['mean_3sigma']:.4f} ns, worst sample {figures['worst']:.4f} ns, "
              f"CPU {figures['cpu']:.1f} s a sample")


if __name__ == "__main__":
    main(sys.argv[1:])
