import sys

import numpy as np
import pytest

from numsense import MeasureError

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
