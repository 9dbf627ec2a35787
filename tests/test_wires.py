import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import wires  # noqa: E402


def totals(cases, name):
    return wires.capacitances((cases / name).read_text().splitlines())


def test_known_netlist(cases):
    found = totals(cases, "wires_ok.spice")
    assert found["a"] == pytest.approx(1.5)
    assert found["b"] == pytest.approx(1.5)
    assert found["a~b"] == pytest.approx(0.5)
    assert found["sae"] == pytest.approx(1.0)
    rows = wires.table(found)
    assert "| a | 1.50 | 5 | within |" in rows
    assert "| a to b | 0.50 | 1 | within |" in rows
    assert len(rows) == len(wires.BUDGET) + 2


def test_missing_net(cases):
    with pytest.raises(wires.NetlistError, match="sae"):
        wires.table(totals(cases, "wires_missing.spice"))


def test_garbled_line(cases):
    with pytest.raises(wires.NetlistError, match="line 6"):
        totals(cases, "wires_garbled.spice")


def test_command_fails_on_missing_net(cases):
    script = Path(wires.__file__)
    result = subprocess.run([sys.executable, str(script), str(cases / "wires_missing.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "sae" in result.stderr
