import argparse
import re
import shutil
import statistics
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "sf", "fs")
FIGURES = ("cell_min_ua", "offset_untrimmed_ua", "trim_range_a_ua", "trim_range_b_ua", "trim_step_ua")
OFFSETS = 1000
SEED = 20261224
OFFSET_LIMIT = 0.25     # of the minimum cell current, the specification's offset row
SOURCES = ["benches/cal_macro.sv", "benches/cal_run_tb.sv", "rtl/numsense_cal.sv", "model/numsense_readpath.sv"]
CODE_LINE = re.compile(r"^code \S*groups\[(\d+)\]\S* path (\d) offset \S+ step_a \S+ step_b \S+ code (\d+)$")


class CalibrationError(RuntimeError):
    """Missing or unusable input, or a testbench that did not run to its end."""


# MEASURED FIGURES
def read_sample(path):
    text = path.read_text(errors="replace")
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not match:
            raise CalibrationError(f"{path}: no {name}")
        try:
            figures[name] = float(match.group(1))
        except ValueError:
            raise CalibrationError(f"{path}: unparsed {name} = {match.group(1)}") from None
    return figures


def read_corner(folder, corner):
    logs = sorted(folder.glob(f"{corner}_sample_*/command.log"))
    if len(logs) < 2:
        raise CalibrationError(f"{folder}: {len(logs)} samples of {corner}, at least two needed for a sigma")
    return [read_sample(log) for log in logs]


def corner_figures(samples):
    """Untrimmed sigma, mean unit steps of A and B and the smallest minimum cell current, in uA."""
    return {
        "samples": len(samples),
        "sigma": statistics.stdev(sample["offset_untrimmed_ua"] for sample in samples),
        "mean": statistics.mean(sample["offset_untrimmed_ua"] for sample in samples),
        "step_a": statistics.mean(sample["trim_range_a_ua"] for sample in samples) / 7,
        "step_b": statistics.mean(sample["trim_range_b_ua"] for sample in samples) / 7,
        "cell_min": min(sample["cell_min_ua"] for sample in samples),
    }


# SEARCH IN ICARUS
def write_cases(path, offsets_ua, step_a, step_b):
    lines = [f"localparam int CASES = {len(offsets_ua)};",
             f"localparam real STEP_A = {float(step_a) * 1e-6!r};",
             f"localparam real STEP_B = {float(step_b) * 1e-6!r};",
             "",
             "function automatic real case_offset(input int index);",
             "  case (index)"]
    lines += [f"    {index}: return {float(offset) * 1e-6!r};" for index, offset in enumerate(offsets_ua)]
    lines += ["    default: return 0.0;", "  endcase", "endfunction", ""]
    path.write_text("\n".join(lines))


def read_codes(text, count):
    codes = {}
    for line in text.splitlines():
        match = CODE_LINE.match(line)
        if match:
            index = 4 * int(match.group(1)) + int(match.group(2))
            if index in codes:
                raise CalibrationError(f"two codes for offset {index}")
            codes[index] = int(match.group(3))
    if sorted(codes) != list(range(count)):
        raise CalibrationError(f"codes for {len(codes)} of {count} offsets")
    failures = re.findall(r"^failures = (\d+)$", text, re.M)
    if len(failures) != 1 or "$finish called" not in text:
        raise CalibrationError("the testbench did not reach its end")
    return [codes[index] for index in range(count)], int(failures[0])


def run_search(folder, offsets_ua, step_a, step_b):
    folder.mkdir(parents=True, exist_ok=True)
    write_cases(folder / "cases.svh", offsets_ua, step_a, step_b)
    image = folder / "cal_run_tb.vvp"
    for command in (["iverilog", "-g2012", "-I", str(folder), "-o", str(image), *SOURCES],
                    ["vvp", "-n", str(image), "+codes"]):
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise CalibrationError(f"{command[0]} exited with {result.returncode}, see {folder}")
    return read_codes(result.stdout, len(offsets_ua))


# RESIDUAL
def residual(offset, code, step_a, step_b):
    """Offset left at a trim code, positive toward dl = 1, as in the read path model."""
    units = code & 7
    return offset + (units * step_b if code & 8 else -units * step_a)


def summarise(offsets, codes, figures):
    step_a, step_b, cell_min = figures["step_a"], figures["step_b"], figures["cell_min"]
    residuals = np.array([residual(offset, code, step_a, step_b) for offset, code in zip(offsets, codes)])
    steps = np.array([step_b if code & 8 else step_a for code in codes])
    return {
        "residual_sigma": float(np.std(residuals, ddof=1)) / cell_min,
        "residual_worst": float(np.max(np.abs(residuals))) / cell_min,
        "misses_limit": int(np.sum(np.abs(residuals) > OFFSET_LIMIT * cell_min)),
        "misses_step": int(np.sum(np.abs(residuals) > steps)),
    }


# NOTE
def table(rows):
    header = ("Corner", "Imin (uA)", "Untrimmed sigma (uA)", "Step A (uA)", "Step B (uA)",
              "Residual sigma (Imin)", "Worst residual (Imin)", "Over 0.25 Imin", "Over one step", "Bench failures")
    lines = [".. list-table:: Calibration of 1,000 offsets a corner", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def note(rows, source, misses, means):
    paragraphs = [
        f"We run the calibration controller (rtl/numsense_cal.sv) on four real-number read path models in "
        f"Icarus, for {OFFSETS:,} offsets at each corner. The offsets are drawn with a fixed seed ({SEED} plus "
        f"the place of the corner in the list tt, ss, ff, sf, fs) from a normal distribution with the mean and "
        f"the sigma of the untrimmed offset that the offset testbench measured at that corner. The unit steps "
        f"are the mean trim ranges of A and B over seven. The figures come from the offset testbench of "
        f"{source} (20 mismatch samples a corner, precharge off), so they are not those of the macro's reads, "
        f"which start from precharged bitlines.",
        f"The residual is the offset left at the code that the search ends on, given as a share of the "
        f"smallest minimum cell current (Imin) among the samples of the corner. Its limit is the "
        f"specification's offset row (0.25 Imin). A search inside the trim range leaves less than one step of "
        f"the side that it loads, unless one of its reads lies so close to a decision boundary that the latch "
        f"does not resolve it within the 2.5 ns high phase (about 33 nA at the model's default parameters). "
        f"Such a read leaves dl as it was, and the search can end one code away, a little over one step from "
        f"balance. A residual well above one step marks an offset beyond the range.",
        misses,
        f"The mean of the measured untrimmed offset lies between {min(means):.2f} uA and {max(means):.2f} uA "
        f"at the five corners. The model keeps its default timing parameters at every corner, so the window of "
        f"unresolved reads is the same at each. It has one step a side, so "
        f"a spread of the trim units within a read path is not covered here. The other three columns of a "
        f"group are covered on transistors by the offset testbench only.",
    ]
    wrapped = [textwrap.fill(paragraph, 78) for paragraph in paragraphs]
    return "\n\n".join([
        ".. Written by scripts/calibration.py (make calibration). Edit the script, not this file.",
        "Calibration over many offsets\n=============================",
        *wrapped[:2], table(rows), *wrapped[2:]]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Calibration search over many offsets on the read path model.")
    parser.add_argument("runs", type=Path, help="folder of the offset testbench runs of a signoff run")
    parser.add_argument("--source", default=None, help="words that name the run, for the note")
    parser.add_argument("--note", type=Path, help="write the engineering note here")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "calibration")
    args = parser.parse_args()

    try:
        if not args.runs.is_dir():
            raise CalibrationError(f"{args.runs}: no such folder")
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise CalibrationError(f"{tool} not found")

        rows, means, total_limit, total_step, total_failures = [], [], 0, 0, 0
        for place, corner in enumerate(CORNERS):
            figures = corner_figures(read_corner(args.runs, corner))
            offsets = np.random.default_rng(SEED + place).normal(figures["mean"], figures["sigma"], OFFSETS)
            codes, failures = run_search(args.work.resolve() / corner, offsets, figures["step_a"], figures["step_b"])
            result = summarise(offsets, codes, figures)
            means.append(figures["mean"])
            total_limit += result["misses_limit"]
            total_step += result["misses_step"]
            total_failures += failures
            rows.append((corner, f"{figures['cell_min']:.2f}", f"{figures['sigma']:.3f}",
                         f"{figures['step_a']:.3f}", f"{figures['step_b']:.3f}",
                         f"{result['residual_sigma']:.4f}", f"{result['residual_worst']:.4f}",
                         str(result["misses_limit"]), str(result["misses_step"]), str(failures)))
            print(f"{corner}: sigma {figures['sigma']:.3f} uA, steps {figures['step_a']:.3f} / "
                  f"{figures['step_b']:.3f} uA, residual sigma {result['residual_sigma']:.4f} and worst "
                  f"{result['residual_worst']:.4f} of Imin, misses {result['misses_limit']} (0.25 Imin) and "
                  f"{result['misses_step']} (one step), bench failures {failures}")
    except CalibrationError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    misses = (f"Over the five corners, {total_limit} of {5 * OFFSETS:,} searches leave more than 0.25 Imin "
              f"and {total_step} leave more than one step. The testbench counted {total_failures} failures "
              f"of the controller, which are codes that differ from the ideal search and errors of the read "
              f"timing or the handshake.")
    print(misses)
    if args.note:
        source = args.source or f"the signoff run in {args.runs}"
        args.note.write_text(note(rows, source, misses, means))
    return 1 if total_failures else 0


if __name__ == "__main__":
    sys.exit(main())
