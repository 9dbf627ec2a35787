import numpy as np

from numsense import InputError, MeasureError, sweep_vectors


def linear_threshold(gate, drain_current, drain_voltage):
    """Threshold by linear extrapolation at the point of highest transconductance.

    gate and drain_current come from a sweep of the gate at a small drain voltage. The tangent at the
    highest gm meets zero current at gate - Id/gm, and half the drain voltage is taken off that.
    """
    gate, current = sweep_vectors(gate, drain_current, 5, ("gate", "current"))
    if not np.all(np.isfinite(current)):
        raise InputError("a current is not finite")
    if not 0 < drain_voltage < 0.2:
        raise InputError(f"drain voltage {drain_voltage} V is not a small linear-region bias")
    gm = np.gradient(current, gate)
    peak = int(np.argmax(gm))
    if gm[peak] <= 0 or peak in (0, len(gate) - 1):
        raise MeasureError("the transconductance has no peak inside the sweep")
    return float(gate[peak] - current[peak] / gm[peak] - drain_voltage / 2)
