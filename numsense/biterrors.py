import argparse
import sys

import numpy as np

from numsense import InputError, parse_bit, parse_number, read_columns, run_command

HIGH = 0.7   # share of vdd above which a sample reads 1
LOW = 0.3    # share of vdd below which a sample reads 0


def classify(sample, vdd):
    """1, 0, or None for a sample in the undecided band."""
    if sample > HIGH * vdd:
        return 1
    if sample < LOW * vdd:
        return 0
    return None


def bit_errors(samples, expected, vdd):
    """Count of samples that do not read as their expected bit.

    A sample in the undecided band is an error whatever the bit.
    """
    samples = np.asarray(samples, dtype=float).ravel()
    bits = [parse_bit(bit) for bit in expected]
    if not vdd > 0:
        raise InputError(f"vdd must be positive, not {vdd}")
    if len(bits) == 0:
        raise InputError("no expected bits")
    if len(samples) != len(bits):
        raise InputError(f"{len(samples)} samples against {len(bits)} expected bits")
    if not np.all(np.isfinite(samples)):
        raise InputError("a sample is not finite")
    return sum(classify(sample, vdd) != bit for sample, bit in zip(samples, bits))


def read_samples(path):
    """Samples from a text file, one value per line (a single column)."""
    return read_columns(path, columns=1)[:, 0]


def read_bits(path):
    """Expected bits from a text file of 0 and 1 characters, whitespace ignored."""
    try:
        with open(path) as handle:
            text = "".join(handle.read().split())
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    if not text:
        raise InputError(f"{path}: no bits")
    bad = set(text) - {"0", "1"}
    if bad:
        raise InputError(f"{path}: not a bit: {sorted(bad)[0]!r}")
    return [int(character) for character in text]


def main(argv):
    parser = argparse.ArgumentParser(
        prog="numsense.biterrors",
        description="Bit errors of data line samples against the expected bits.")
    parser.add_argument("samples", help="file of data line voltages, one a line")
    parser.add_argument("expected", help="file of expected bits (0 and 1)")
    parser.add_argument("--vdd", required=True, help="supply, V")
    args = parser.parse_args(argv)
    bits = read_bits(args.expected)
    errors = bit_errors(read_samples(args.samples), bits, parse_number(args.vdd))
    print(f"bit_errors = {errors}")


if __name__ == "__main__":
    sys.exit(run_command("numsense.biterrors", main))
