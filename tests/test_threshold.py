import numpy as np
import pytest

from numsense import InputError, MeasureError
from numsense.threshold import linear_threshold


def square_law(gate, threshold, vds, soft=0.02):
    """Linear-region current of a long device, with a smooth turn-on below threshold."""
    overdrive = soft * np.log1p(np.exp((gate - threshold - vds / 2) / soft))
    mobility = 1 / (1 + 0.2 * np.clip(gate - threshold, 0, None))
    return 1e-3 * mobility * overdrive * vds


@pytest.mark.parametrize("threshold", [0.18, 0.38])
def test_known_threshold(threshold):
    gate = np.linspace(0, 1.2, 241)
    found = linear_threshold(gate, square_law(gate, threshold, 0.05), 0.05)
    assert found == pytest.approx(threshold, abs=0.02)


def test_higher_device_gives_higher_threshold():
    gate = np.linspace(0, 1.2, 241)
    low = linear_threshold(gate, square_law(gate, 0.2, 0.05), 0.05)
    high = linear_threshold(gate, square_law(gate, 0.4, 0.05), 0.05)
    assert high - low == pytest.approx(0.2, abs=0.02)


def test_no_peak_fails():
    gate = np.linspace(0, 1.2, 50)
    with pytest.raises(MeasureError):
        linear_threshold(gate, 1e-4 * gate ** 3, 0.05)


@pytest.mark.parametrize("gate, current, vds", [
    ([0, 1, 2], [0, 1, 2], 0.05),
    (np.linspace(0, 1, 10), np.full(10, np.nan), 0.05),
    (np.linspace(1, 0, 10), np.linspace(0, 1, 10), 0.05),
    (np.linspace(0, 1, 10), np.linspace(0, 1, 10), 0.6),
])
def test_bad_input_fails(gate, current, vds):
    with pytest.raises(InputError):
        linear_threshold(gate, current, vds)
