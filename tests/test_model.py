import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from numsense import MeasureError  # noqa: E402

VDD = 1.2
STEP = 1e-12


def read_waves(value, sense_at=0.1e-9, eq_at=0.35e-9, sae_at=0.7e-9, dv0=0.03, decided_at=1.2e-9, dl_at=1.6e-9):
    """Waveforms of one timed read of model.TIMED, times counted from the start of its cycle."""
    cycle = dict((v, c) for c, v in model.TIMED)[value]
    start = model.FIRST + cycle * model.CYCLE
    time_axis = np.arange(0, 16e-9, STEP)
    local = time_axis - start

    def edge(at, rising=True):
        level = np.clip((local - at) / 50e-12 + 0.5, 0, 1) * VDD
        return level if rising else VDD - level

    # winner: dv0 at sae, then linear to vdd/2 at decided_at
    slope = (VDD / 2 - dv0) / (decided_at - sae_at)
    winner = np.where(local < sae_at, dv0, dv0 + slope * (local - sae_at))
    winner = np.clip(winner, 0, VDD)
    loser = np.zeros_like(time_axis)
    a, b = (winner, loser) if value else (loser, winner)
    dl = edge(dl_at, rising=bool(value))
    waves = dict(sense=edge(sense_at), eq=edge(eq_at, rising=False), sae=edge(sae_at), a=a, b=b, dl=dl,
                 bl=np.full_like(time_axis, 0.75))
    return time_axis, waves


@pytest.mark.parametrize("value", [1, 0])
def test_measure_read_known(value):
    time_axis, waves = read_waves(value)
    read = model.measure_read(time_axis, waves, dict((v, c) for c, v in model.TIMED)[value], value, VDD)
    assert read["t_sae"] == pytest.approx(0.6e-9, abs=2e-12)
    assert read["t_build"] == pytest.approx(0.35e-9, abs=2e-12)
    assert read["dv0"] == pytest.approx(0.03 if value else -0.03, abs=1e-3)
    assert read["t_regen"] == pytest.approx(0.5e-9, abs=2e-12)
    assert read["t_out"] == pytest.approx(0.4e-9, abs=2e-12)
    assert read["access"] == pytest.approx(1.5e-9, abs=2e-12)


def test_measure_read_swapped_sign():
    time_axis, waves = read_waves(1)
    waves["a"], waves["b"] = waves["b"], waves["a"]
    with pytest.raises(MeasureError):
        model.measure_read(time_axis, waves, dict((v, c) for c, v in model.TIMED)[1], 1, VDD)


def test_measure_read_missing_edge():
    time_axis, waves = read_waves(0)
    waves["dl"] = np.full_like(time_axis, VDD)
    waves["dl"][:10] = 0
    with pytest.raises(MeasureError):
        model.measure_read(time_axis, waves, dict((v, c) for c, v in model.TIMED)[0], 0, VDD)


KNOWN = dict(T_SAE=0.9e-9, R_GATE=800.0, TAU_0=0.2e-9, TAU_BL=-80.0, SWING=VDD / 2,
             T_RISE=0.5e-9, R_RISE=60.0, T_FALL=0.6e-9, R_FALL=70.0)
I_CELL = 40e-6


def synthetic(point):
    c_bl, c_dl = point
    dv0 = KNOWN["R_GATE"] * I_CELL
    tau = KNOWN["TAU_0"] + KNOWN["TAU_BL"] * c_bl
    regen = tau * math.log(KNOWN["SWING"] / dv0)
    reads = {}
    for value, edge in ((1, "RISE"), (0, "FALL")):
        out = KNOWN[f"T_{edge}"] + KNOWN[f"R_{edge}"] * c_dl
        reads[value] = dict(t_sae=KNOWN["T_SAE"], dv0=dv0 if value else -dv0, t_regen=regen, t_out=out,
                            access=KNOWN["T_SAE"] + regen + out)
    return reads


def test_fit_known():
    found = model.fit(synthetic(model.FIT_LOW), synthetic(model.FIT_HIGH), I_CELL, VDD)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-9), name


def test_fit_fails_without_regeneration():
    low = synthetic(model.FIT_LOW)
    for read in low.values():
        read["t_regen"] = -read["t_regen"]
    with pytest.raises(MeasureError):
        model.fit(low, synthetic(model.FIT_HIGH), I_CELL, VDD)


@pytest.mark.parametrize("predicted, measured, expected", [
    ({0: 2.2e-9, 1: 2.0e-9}, {0: 2.0e-9, 1: 2.0e-9}, 10.0),
    ({0: 2.0e-9, 1: 2.0e-9}, {0: 2.2e-9, 1: 2.0e-9}, 100 * 0.2 / 2.2),
    ({0: 1.0e-9, 1: 1.5e-9}, {0: 1.0e-9, 1: 1.2e-9}, 25.0),
    ({0: 1.0e-9, 1: 1.2e-9}, {0: 1.0e-9, 1: 1.5e-9}, 20.0),
])
def test_access_error_both_orders(predicted, measured, expected):
    assert model.access_error_pct(predicted, measured) == pytest.approx(expected)


def test_access_error_needs_both_edges():
    with pytest.raises(MeasureError):
        model.access_error_pct({1: 1e-9}, {0: 1e-9, 1: 1e-9})
    with pytest.raises(MeasureError):
        model.access_error_pct({0: 0.0, 1: 1e-9}, {0: 1e-9, 1: 1e-9})


POINTS = [(0.2e-12, 1e-12)]


def test_parse_model_known():
    text = "access 2.000000e-13 1.000000e-12 1 1.650000e-09\naccess 2.000000e-13 1.000000e-12 0 1.720000e-09\n"
    found = model.parse_model(text, POINTS)
    assert found[(0.2e-12, 1e-12, 1)] == pytest.approx(1.65e-9)
    assert found[(0.2e-12, 1e-12, 0)] == pytest.approx(1.72e-9)


@pytest.mark.parametrize("text", [
    "access 2.000000e-13 1.000000e-12 1 1.650000e-09\n",
    "access 2.000000e-13 1.000000e-12 1 1.650000e-09\naccess 2.000000e-13 1.000000e-12 0 x\n",
    "access 2.000000e-13 1.000000e-12 1 1.650000e-09\naccess 2.000000e-13 1.000000e-12\n",
    "access 2.000000e-13 1.000000e-12 1 1.650000e-09\nundecided 2.000000e-13 1.000000e-12 0\n",
    "",
])
def test_parse_model_garbled_or_missing(text):
    with pytest.raises(MeasureError):
        model.parse_model(text, POINTS)


def test_model_in_icarus_known(tmp_path):
    points = [model.FIT_LOW, model.COMPARE]
    found = model.run_model(KNOWN, I_CELL, points, tmp_path)
    for point in points:
        expected = synthetic(point)
        for value in (0, 1):
            assert found[(*point, value)] == pytest.approx(expected[value]["access"], abs=1e-12)
