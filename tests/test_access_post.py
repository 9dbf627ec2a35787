import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

VDD = 1.2
TIME = np.linspace(0, 29.5e-9, 2951)


def edge(at, rising):
    """A 100 ps linear edge centred on at."""
    ramp = np.clip((TIME - at) / 100e-12 + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def waves(rise_ns, fall_ns, peak=0.12, rise_first=True):
    """Column select falls at 16.5 and 24.5 ns; the data line answers after the given access times."""
    select = VDD - edge(16.5e-9, True) + edge(19e-9, True) - edge(24.5e-9, True) + edge(27e-9, True)
    data = edge(16.5e-9 + rise_ns * 1e-9, True) - edge(24.5e-9 + fall_ns * 1e-9, True) if rise_first else \
        edge(16.5e-9 + rise_ns * 1e-9, False) + VDD - VDD
    sae = edge(17.2e-9, True) - edge(19e-9, True) + edge(25.2e-9, True) - edge(27e-9, True)
    node_a = np.where((TIME > 16.6e-9) & (TIME < 17.0e-9), peak, 0.02) + np.where(TIME > 17.3e-9, 0.7, 0) * (TIME < 19e-9)
    node_b = np.full_like(TIME, 0.03)
    return [select, data, node_a, node_b, sae]


def threshold(folder, value=0.45):
    gate = np.linspace(0, VDD, 241)
    mobility = 1 / (1 + 0.2 * np.clip(gate - value, 0, None))
    current = 1e-3 * mobility * 0.02 * np.log1p(np.exp((gate - value - 0.025) / 0.02)) * 0.05
    np.savetxt(folder / "threshold.txt", np.column_stack([gate, -current]))


def write(folder, load, vectors):
    if not (folder / "threshold.txt").exists():
        threshold(folder)
    columns = []
    for vector in vectors:
        columns += [TIME, vector]
    np.savetxt(folder / f"access_{load}.txt", np.column_stack(columns))


def run(folder):
    return subprocess.run([sys.executable, "benches/access_post.py", str(folder), str(VDD)], cwd=ROOT,
                          capture_output=True, text=True, env={"PYTHONPATH": str(ROOT)})


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.strip().splitlines())}


def test_known_answer(tmp_path):
    write(tmp_path, "0.1p", waves(1.4, 1.7))
    write(tmp_path, "0.2p", waves(1.5, 1.8))
    write(tmp_path, "0.4p", waves(1.6, 1.9))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["t_access_ns"] == pytest.approx(1.8, abs=0.005)
    assert found["t_access_rise_ns"] == pytest.approx(1.5, abs=0.005)
    assert found["t_access_fall_ns"] == pytest.approx(1.8, abs=0.005)
    assert found["bl_change_pct"] == pytest.approx(100 * 0.2 / 1.4, abs=0.2)
    assert found["ab_peak_v"] == pytest.approx(0.12, abs=1e-6)
    assert found["vth_n_v"] == pytest.approx(0.45, abs=0.01)
    assert found["ab_margin_v"] == pytest.approx(0.33, abs=0.01)


@pytest.mark.parametrize("rise, fall", [(2.1, 1.2), (1.2, 2.1)])
def test_worst_of_both_values_in_either_order(tmp_path, rise, fall):
    for load in ("0.1p", "0.2p", "0.4p"):
        write(tmp_path, load, waves(rise, fall))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["t_access_ns"] == pytest.approx(2.1, abs=0.005)


def test_wrong_edge_fails(tmp_path):
    for load in ("0.1p", "0.2p", "0.4p"):
        write(tmp_path, load, waves(1.5, 1.8, rise_first=False))
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("garbled", [False, True])
def test_missing_or_garbled_run_fails(tmp_path, garbled):
    write(tmp_path, "0.1p", waves(1.4, 1.7))
    write(tmp_path, "0.2p", waves(1.5, 1.8))
    if garbled:
        shutil.copy(CASES / "garbled_line.txt", tmp_path / "access_0.4p.txt")
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_threshold_sweep_fails(tmp_path):
    for load in ("0.1p", "0.2p", "0.4p"):
        write(tmp_path, load, waves(1.5, 1.8))
    (tmp_path / "threshold.txt").unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
