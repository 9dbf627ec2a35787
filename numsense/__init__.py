import math
import sys
from pathlib import Path

import numpy as np


class InputError(ValueError):
    """A file or value that a measurement cannot use."""


class MeasureError(RuntimeError):
    """A measurement that has no valid answer for good input."""


def read_columns(path, columns=None, min_rows=1):
    """Read an ngspice wrdata file as a (rows, columns) float array.

    Blank lines are skipped. A first line made only of names (wr_vecnames)
    is skipped too, every other line must hold the same count of finite
    numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if not rows and width is None and all(_is_name(f) for f in fields):
                width = len(fields)
                continue
            raise InputError(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
        if not all(math.isfinite(v) for v in values):
            raise InputError(f"{path}:{number}: value not finite: {line.strip()!r}")
        if width is None:
            width = len(values)
        if len(values) != width:
            raise InputError(f"{path}:{number}: {len(values)} columns, expected {width}")
        rows.append(values)
    if not rows:
        raise InputError(f"{path}: no data")
    if len(rows) < min_rows:
        raise InputError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    if columns is not None and width != columns:
        raise InputError(f"{path}: {width} columns, expected {columns}")
    return np.array(rows, dtype=float)


def sweep_vectors(axis, value, minimum, names=("time", "value")):
    """Two float vectors of one sweep, checked: equal length of at least minimum, and an axis that increases."""
    axis = np.asarray(axis, dtype=float)
    value = np.asarray(value, dtype=float)
    if axis.shape != value.shape or axis.ndim != 1 or len(axis) < minimum:
        raise InputError(f"{names[0]} and {names[1]} must be vectors of equal length, at least {minimum}")
    if np.any(np.diff(axis) <= 0):
        raise InputError(f"{names[0]} does not increase")
    return axis, value


def _is_name(field):
    try:
        float(field)
    except ValueError:
        return True
    return False


_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def parse_number(text):
    """A float, with an optional SPICE scale suffix (5n, 2.5u)."""
    body = text.strip().lower()
    for unit in ("s", "v", "a"):
        if len(body) > 1 and body.endswith(unit) and body[-2] in _SUFFIXES:
            body = body[:-1]
    scale = 1.0
    if body and body[-1] in _SUFFIXES:
        scale = _SUFFIXES[body[-1]]
        body = body[:-1]
    try:
        value = float(body) * scale
    except ValueError:
        raise InputError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise InputError(f"not a finite number: {text!r}")
    return value


def parse_bit(value):
    """0 or 1 from an int, a bool or a one-character string, else an error."""
    if isinstance(value, (bool, np.bool_)):
        return int(value)
    if isinstance(value, (int, np.integer)) and value in (0, 1):
        return int(value)
    if isinstance(value, str) and value.strip() in ("0", "1"):
        return int(value.strip())
    raise InputError(f"not a bit: {value!r}")


def run_command(program, main, argv=None):
    """Run a command's main, turning input and measurement errors into exit 1."""
    try:
        main(sys.argv[1:] if argv is None else argv)
    except (InputError, MeasureError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    return 0
