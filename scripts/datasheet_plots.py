import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
COLOURS = dict(tt="black", ss="tab:blue", ff="tab:red", sf="tab:green", fs="tab:orange")


class PlotError(RuntimeError):
    """A run folder that lacks what a plot needs."""


def figure(text, name, path):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        raise PlotError(f"{path}: no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise PlotError(f"{path}: unparsed {name} = {match.group(1)}") from None


# ACCESS AGAINST BITLINE LOAD
def read_sweep(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    model, transistors = [], []
    with open(path) as file:
        for row in csv.DictReader(file):
            point = (float(row["c_bl_pf"]), max(float(row["access_rise_ns"]), float(row["access_fall_ns"])))
            if float(row["c_dl_pf"]) != 1.0 and row["source"] == "model":
                raise PlotError(f"{path}: model point at {row['c_dl_pf']} pF on dl")
            (model if row["source"] == "model" else transistors).append((point, float(row["c_dl_pf"])))
    if len(model) < 2 or not transistors:
        raise PlotError(f"{path}: {len(model)} model and {len(transistors)} transistor points")
    return sorted(point for point, _ in model), transistors


def plot_access(run, out):
    fig, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    for corner in CORNERS:
        model, transistors = read_sweep(run / "model" / corner / "model_sweep.csv")
        axes.plot(*zip(*model), color=COLOURS[corner], label=corner)
        compare = [point for point, load in transistors if load == 1.0]
        if compare:
            axes.plot(*zip(*compare), "o", color=COLOURS[corner], markersize=5)
    axes.axhline(3.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("bitline load (pF)")
    axes.set_ylabel("access, sense to dl (ns)")
    axes.set_title("Access at 1 pF on dl: model (lines), transistors at 0.2 pF (dots)", fontsize=9)
    axes.legend(fontsize=8, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


# OFFSET BEFORE AND AFTER TRIM
def read_offsets(run, corner):
    logs = sorted((run / "offset").glob(f"{corner}_sample_*/command.log"))
    if not logs:
        raise PlotError(f"{run / 'offset'}: no samples of {corner}")
    rows = []
    for log in logs:
        text = log.read_text(errors="replace")
        rows.append((figure(text, "offset_untrimmed_ratio", log), figure(text, "offset_search_ratio", log)))
    return rows


def plot_offset(run, out):
    fig, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    for place, corner in enumerate(CORNERS):
        rows = read_offsets(run, corner)
        before = [abs(untrimmed) for untrimmed, _ in rows]
        after = [search for _, search in rows]
        axes.plot([place - 0.12] * len(before), before, "o", color="tab:grey", markersize=3,
                  label="before trim" if place == 0 else None)
        axes.plot([place + 0.12] * len(after), after, "o", color="tab:blue", markersize=3,
                  label="at the searched code" if place == 0 else None)
    axes.axhline(0.25, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("|offset| / minimum cell current")
    axes.set_title("Column-0 offset of 20 mismatch samples a corner", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="Plots of the datasheet from the spec folder of a signoff run.")
    parser.add_argument("run", type=Path, help="build/signoff/numsense/spec of a signoff run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    try:
        if not args.run.is_dir():
            raise PlotError(f"{args.run}: no such folder")
        plot_access(args.run, args.out / "datasheet_access.png")
        plot_offset(args.run, args.out / "datasheet_offset.png")
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
