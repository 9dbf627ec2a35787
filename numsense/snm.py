import argparse
import math
import sys

import numpy as np

from numsense import InputError, MeasureError, read_columns, run_command

ROOT2 = math.sqrt(2.0)


def load_curve(path):
    """Input and output voltage of one half cell from a two-column wrdata file."""
    data = read_columns(path, columns=2, min_rows=3)
    return data[:, 0], data[:, 1]


def _rotated(x, y, sweep, name):
    """Curve points in the frame turned by 45 degrees, as v over increasing u.

    u runs along x = -y and v along x = y, so a falling transfer curve is a
    single-valued v(u). The points are taken in the order of the swept input.
    """
    order = np.argsort(sweep, kind="stable")
    u = (x[order] - y[order]) / ROOT2
    v = (x[order] + y[order]) / ROOT2
    step = np.diff(u)
    repeat = step == 0
    if np.any(step < 0) or np.any(np.diff(v)[repeat] != 0):
        raise MeasureError(f"{name} rises faster than it is swept, so it is no inverter curve")
    keep = np.concatenate(([True], ~repeat))
    return u[keep], v[keep]


def _runs(sign):
    """(first, last) index pairs of the runs of equal nonzero sign."""
    runs = []
    start = None
    for index, value in enumerate(sign):
        if start is not None and value != sign[start]:
            runs.append((start, index - 1))
            start = None
        if start is None and value != 0:
            start = index
    if start is not None:
        runs.append((start, len(sign) - 1))
    return runs


def lobe_squares(in1, out1, in2, out2, closure=None):
    """Sides of the largest squares in the upper-left and lower-right lobes.

    Curve 1 is taken as (in1, out1), curve 2 mirrored as (out2, in2). Each
    side is that of the best closed lobe on its side, or 0 where there is
    none.
    """
    in1, out1, in2, out2 = (np.asarray(a, dtype=float) for a in (in1, out1, in2, out2))
    if in1.shape != out1.shape or in2.shape != out2.shape or in1.ndim != 1 or in2.ndim != 1:
        raise InputError("input and output vectors differ in shape")
    if len(in1) < 3 or len(in2) < 3:
        raise InputError("a curve needs at least three points")
    if not all(np.all(np.isfinite(a)) for a in (in1, out1, in2, out2)):
        raise InputError("curve holds a value that is not finite")

    u1, v1 = _rotated(in1, out1, in1, "curve 1")
    u2, v2 = _rotated(out2, in2, -in2, "curve 2")
    span = max(np.ptp(in1), np.ptp(out1), np.ptp(in2), np.ptp(out2))
    if span <= 0:
        raise InputError("curves span no voltage")
    if closure is None:
        closure = 5e-3 * span

    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if high <= low:
        return 0.0, 0.0
    grid = np.union1d(u1, u2)
    grid = np.union1d(grid[(grid >= low) & (grid <= high)], [low, high])
    gap = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)

    # A lobe lies between two crossings. One that runs into the end of the
    # overlap counts only if the curves meet there within the closure, since
    # a stable point on a flat tail can fall just outside the swept range.
    best = {1.0: 0.0, -1.0: 0.0}
    sign = np.sign(gap)
    for first, last in _runs(sign):
        if first == 0 and abs(gap[0]) > closure:
            continue
        if last == len(gap) - 1 and abs(gap[-1]) > closure:
            continue
        lobe = sign[first]
        best[lobe] = max(best[lobe], float(np.max(np.abs(gap[first:last + 1]))))
    upper_left, lower_right = (best[lobe] / ROOT2 for lobe in (1.0, -1.0))

    # Coinciding curves leave rounding noise, not a lobe
    tiny = 1e-9 * span
    return (upper_left if upper_left > tiny else 0.0,
            lower_right if lower_right > tiny else 0.0)


def read_snm(in1, out1, in2, out2):
    """Side of the largest square in the smaller lobe, in volts (0 if not bistable)."""
    return min(lobe_squares(in1, out1, in2, out2))


def read_snm_files(path1, path2):
    in1, out1 = load_curve(path1)
    in2, out2 = load_curve(path2)
    return read_snm(in1, out1, in2, out2)


def main(argv):
    parser = argparse.ArgumentParser(prog="numsense.snm", description="Read static noise margin of a butterfly.")
    parser.add_argument("curve1", help="wrdata file of half cell 1 (input, output)")
    parser.add_argument("curve2", help="wrdata file of half cell 2 (input, output)")
    parser.add_argument("--name", default="read_snm_mv", help="name of the printed figure")
    args = parser.parse_args(argv)
    margin = read_snm_files(args.curve1, args.curve2)
    print(f"{args.name} = {margin * 1e3:.3f}")


if __name__ == "__main__":
    sys.exit(run_command("numsense.snm", main))
