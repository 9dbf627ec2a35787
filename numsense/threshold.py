import numpy as np

from numsense import InputError, MeasureError


def linear_threshold(gate, drain_current, drain_voltage):
    """Threshold by linear extrapolation at the point of highest transconductance.

    gate and drain_current come from a sweep of the gate at a small drain voltage. The tangent at the
    highest gm meets zero current at gate - Id/gm, and half the drain voltage is taken off that.
    """
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(drain_current, dtype=float)
    if gate.shape != current.shape or gate.ndim != 1 or len(gate) < 5:
        raise InputError("gate and current must be vectors of equal length, at least 5")
    if np.any(np.diff(gate) <= 0):
        raise InputError("the gate sweep does not increase")
    if not np.all(np.isfinite(current)):
        raise InputError("a current is not finite")
    if not 0 < drain_voltage < 0.2:
        raise InputError(f"drain voltage {drain_voltage} V is not a small linear-region bias")
    gm = np.gradient(current, gate)
    peak = int(np.argmax(gm))
    if gm[peak] <= 0 or peak in (0, len(gate) - 1):
        raise MeasureError("the transconductance has no peak inside the sweep")
    return float(gate[peak] - current[peak] / gm[peak] - drain_voltage / 2)
