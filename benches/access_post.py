import sys
from pathlib import Path

import numpy as np

from numsense import InputError, MeasureError, read_columns
from numsense.edges import Read, access_time, read_waveforms
from numsense.threshold import linear_threshold

LOADS = ("0.1p", "0.2p", "0.4p")
READS = (Read(16e-9, 21e-9, 1), Read(24e-9, 29e-9, 0))


def measure(folder, vdd):
    sweep = read_columns(folder / "threshold.txt", columns=2, min_rows=5)
    threshold = linear_threshold(sweep[:, 0], -sweep[:, 1], 0.05)

    access, peak = {}, 0.0
    for load in LOADS:
        time, (select, data, node_a, node_b, sae) = read_waveforms(folder / f"access_{load}.txt")
        access[load] = [access_time(time, select, data, vdd, read) for read in READS]

        # Highest A or B from column select until sae rises, in every read of the run
        for read in READS:
            start = np.searchsorted(time, read.start)
            fire = start + np.argmax(sae[start:] > vdd / 2)
            if sae[fire] <= vdd / 2:
                raise MeasureError(f"sae never rises in the read at {read.start * 1e9:g} ns with {load} bitlines")
            peak = max(peak, float(np.max(np.maximum(node_a[start:fire], node_b[start:fire]))))

    middle = access["0.2p"]
    change = max(abs(heavy - light) / light for light, heavy in zip(access["0.1p"], access["0.4p"]))
    print(f"t_access_ns = {max(middle) * 1e9:.4f}")
    print(f"t_access_rise_ns = {middle[0] * 1e9:.4f}")
    print(f"t_access_fall_ns = {middle[1] * 1e9:.4f}")
    print(f"t_access_light_ns = {max(access['0.1p']) * 1e9:.4f}")
    print(f"t_access_heavy_ns = {max(access['0.4p']) * 1e9:.4f}")
    print(f"bl_change_pct = {change * 100:.3f}")
    print(f"ab_peak_v = {peak:.4f}")
    print(f"vth_n_v = {threshold:.4f}")
    print(f"ab_margin_v = {threshold - peak:.4f}")


if __name__ == "__main__":
    try:
        measure(Path(sys.argv[1]), float(sys.argv[2]))
    except (InputError, MeasureError, IndexError, ValueError) as error:
        sys.exit(f"access: {error}")
