import argparse
import sys
from dataclasses import dataclass

import numpy as np

from numsense import InputError, MeasureError, parse_bit, parse_number, read_columns, run_command, sweep_vectors

EDGES = ("rise", "fall")


def read_waveforms(path):
    """Time and value columns of a wrdata file (time, value, [time, value ...]).

    Every time column must equal the first, as ngspice writes them from one
    transient. Returns the time vector and a list of value vectors.
    """
    data = read_columns(path, min_rows=2)
    if data.shape[1] % 2:
        raise InputError(f"{path}: {data.shape[1]} columns, expected time and value pairs")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise InputError(f"{path}: time column {column + 1} differs from column 1")
    if np.any(np.diff(time) <= 0):
        raise InputError(f"{path}: time does not increase")
    return time, [data[:, column] for column in range(1, data.shape[1], 2)]


def crossings(time, value, level, edge, after=None, before=None):
    """Times at which value crosses level on the given edge, linearly interpolated.

    A rising crossing goes from below the level to at or above it, a falling
    one from above to at or below. Only crossings in [after, before] count.
    """
    if edge not in EDGES:
        raise InputError(f"edge must be rise or fall, not {edge!r}")
    time, value = sweep_vectors(time, value, 2)

    shifted = value - level
    if edge == "rise":
        hits = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    else:
        hits = np.nonzero((shifted[:-1] > 0) & (shifted[1:] <= 0))[0]
    fraction = shifted[hits] / (shifted[hits] - shifted[hits + 1])
    times = time[hits] + fraction * (time[hits + 1] - time[hits])
    if after is not None:
        times = times[times >= after]
    if before is not None:
        times = times[times <= before]
    return times


def index_at(time, at):
    """Index of the first time point at or after at; MeasureError where the run ends before it."""
    index = int(np.searchsorted(np.asarray(time, dtype=float), at, side="left"))
    if index >= len(time):
        raise MeasureError(f"the run ended before {at:g} s")
    return index


def first_crossing(time, value, level, edge, after=None, before=None, what="signal"):
    """The first crossing in the window, or MeasureError if there is none."""
    times = crossings(time, value, level, edge, after, before)
    if len(times) == 0:
        window = f" between {after} and {before} s" if before is not None else ""
        raise MeasureError(f"{what} never crosses {level:g} V on a {edge}{window}")
    return float(times[0])


@dataclass(frozen=True)
class Read:
    start: float   # window start, s
    end: float     # window end, s
    bit: int       # value expected on the data line


def access_time(time, select, data, vdd, read):
    """Column select falling through vdd/2 to the data line through vdd/2, in s.

    The data line edge is the one that the expected bit calls for (rise for
    1). Both crossings must fall inside the read's window.
    """
    if not read.end > read.start:
        raise InputError(f"read window {read.start} to {read.end} s is empty")
    bit = parse_bit(read.bit)
    half = 0.5 * vdd
    start = first_crossing(time, select, half, "fall", read.start, read.end, "column select")
    edge = "rise" if bit else "fall"
    stop = first_crossing(time, data, half, edge, start, read.end, f"data line (expecting {bit})")
    return stop - start


def access_times(time, select, data, vdd, reads):
    if not reads:
        raise InputError("no reads given")
    if not vdd > 0:
        raise InputError(f"vdd must be positive, not {vdd}")
    return [access_time(time, select, data, vdd, read) for read in reads]


def worst_access(time, select, data, vdd, reads):
    """Longest access over the reads, with the index of the read that sets it."""
    times = access_times(time, select, data, vdd, reads)
    index = int(np.argmax(times))
    return times[index], index


def parse_read(fields):
    start, end, bit = fields
    return Read(parse_number(start), parse_number(end), parse_bit(bit))


def main(argv):
    parser = argparse.ArgumentParser(
        prog="numsense.edges",
        description="Worst read access from column select to data line.")
    parser.add_argument("waves", help="wrdata file: time, value pairs")
    parser.add_argument("--vdd", required=True, help="supply, V")
    parser.add_argument("--select", type=int, default=0,
                        help="index of the column select among the values (default 0)")
    parser.add_argument("--data", type=int, default=1,
                        help="index of the data line among the values (default 1)")
    parser.add_argument("--read", nargs=3, action="append", required=True,
                        metavar=("START", "END", "BIT"), help="one read window and its bit")
    parser.add_argument("--name", default="t_access_ns", help="figure name")
    args = parser.parse_args(argv)

    vdd = parse_number(args.vdd)
    time, values = read_waveforms(args.waves)
    for index in (args.select, args.data):
        if not 0 <= index < len(values):
            raise InputError(f"{args.waves}: holds {len(values)} values, no index {index}")
    reads = [parse_read(fields) for fields in args.read]
    worst, _ = worst_access(time, values[args.select], values[args.data], vdd, reads)
    print(f"{args.name} = {worst * 1e9:.4f}")


if __name__ == "__main__":
    sys.exit(run_command("numsense.edges", main))
