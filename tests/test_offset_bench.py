import math
import sys

import numpy as np
import pytest

from numsense import MeasureError
from numsense.search import Trial

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import offset  # noqa: E402

NAMES = ("time", "v(xread.a)", "v(xread.b)", "v(an)", "v(bn)")


class Replay:
    """Stands in for the ngspice session: a run stops where a stop condition of the bench holds, as
    ngspice does at every time point while one is true, and resume moves on."""

    def __init__(self, table):
        self.columns = dict(zip(NAMES, table.T))
        self.index = self.next_stop(0)

    def next_stop(self, start):
        a, b, an, bn = (self.columns[name] for name in NAMES[1:])
        held = (a > offset.STOP_LEVEL) | (b > offset.STOP_LEVEL) | (an < 0.6) | (bn < 0.6)
        later = np.flatnonzero(held[start:])
        return start + later[0] if later.size else len(held) - 1

    def vector(self, name):
        return list(self.columns[name][:self.index + 1])

    def command(self, text):
        assert text == "resume"
        self.index = self.next_stop(self.index + 1)


def decide(table):
    bench = offset.Bench.__new__(offset.Bench)
    bench.vdd, bench.an, bench.bn = 1.2, "an", "bn"
    bench.session = Replay(table)
    return bench.decide("test read"), bench.session.columns["time"][bench.session.index]


@pytest.fixture
def split(cases):
    return np.loadtxt(cases / "latch_split.txt")


def test_decides_once_split(split):
    # The 40 mV dip against A at 1.1 ns must not decide. A - B passes 0.1 V at 1.782 ns.
    decision, stopped = decide(split)
    assert decision == 1
    assert stopped == pytest.approx(1.79e-9, abs=1e-12)


def test_decides_b_when_swapped(split):
    decision, stopped = decide(split[:, [0, 2, 1, 4, 3]])
    assert decision == 0
    assert stopped == pytest.approx(1.79e-9, abs=1e-12)


def test_inverter_decides_before_split(split, monkeypatch):
    monkeypatch.setattr(offset, "DECIDED", 1.0)
    decision, stopped = decide(split)
    assert decision == 1
    assert stopped == pytest.approx(2.01e-9, abs=1e-12)


def test_both_inverters_fail(split, monkeypatch):
    monkeypatch.setattr(offset, "DECIDED", 1.0)
    with pytest.raises(MeasureError):
        decide(split[:, [0, 1, 2, 3, 3]])


def test_no_split_fails(cases):
    with pytest.raises(MeasureError, match="no decision"):
        decide(np.loadtxt(cases / "latch_flat.txt"))


def test_garbled_read_fails(split):
    garbled = split.copy()
    garbled[:, 1:] = np.nan
    with pytest.raises(MeasureError):
        decide(garbled)


# STEP AND RESOLUTION

def latch(points, kept, gain=2e3, grid=30, tau=6.0, stop=0.3):
    """Reads of a read path whose switching point at each code is given: the margin grows as exp(index / tau)
    from gain times the distance, and the run ends once the margin passes stop. Every read is kept in kept,
    as the bench keeps its own."""
    reads = []

    def read(code, column, current):
        reads.append((code, current))
        point = points[0 if code == 8 else code]
        margins = []
        for index in range(grid):
            margins.append(gain * (point - current) * math.exp(index / tau))
            if abs(margins[-1]) > stop:
                break
        margins += [math.nan] * (grid - len(margins))
        kept[(code, column, current)] = Trial(current, int(current < point), tuple(margins))
        return kept[(code, column, current)]

    return read, reads


def bench_on(points, minimum=40e-6):
    bench = offset.Bench.__new__(offset.Bench)
    bench.minimum, bench.points, bench.gains, bench.reads = minimum, {}, [], {}
    bench.read, reads = latch(points, bench.reads)
    return bench, reads


@pytest.mark.parametrize("points, step, most", [
    ({0: 1e-6, 7: -12e-6, 15: 16e-6}, 2e-6, 12),            # the step is larger than expected
    ({0: -1e-6, 7: -15e-6, 15: 13e-6}, 2e-6, 12),           # the same with the offset's sign turned
    ({0: 0.3e-6, 7: -2.9e-6, 15: 3.5e-6}, 0.457e-6, 18),    # smaller, so the brackets close further
])
def test_scale_resolves_a_tenth_of_the_step(points, step, most):
    bench, reads = bench_on(points)
    found = bench.scale()
    assert bench.step == pytest.approx(step, rel=0.03)
    for value, code in zip(found, (0, 7, 15)):
        assert value == pytest.approx(points[code], abs=0.05 * step)
        currents = [current for read_code, current in reads if read_code == code]
        below = max(c for c in currents if c < points[code])
        above = min(c for c in currents if c >= points[code])
        assert above - below <= 0.1 * bench.step * (1 + 1e-6)
    assert len(reads) <= most


def test_point_resolution_follows_the_step():
    bench, reads = bench_on({3: 4.37e-6})
    bench.step = 0.5e-6
    assert bench.point(3, 0, 3e-6) == pytest.approx(4.37e-6, abs=0.025e-6)
    bench.step = 5e-6
    bench.points, bench.gains = {}, []
    assert bench.point(3, 0, 3e-6) == pytest.approx(4.37e-6, abs=0.25e-6)
