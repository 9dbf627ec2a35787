from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.2


def write(name, *columns):
    rows = np.column_stack(columns)
    text = "".join(" " + "  ".join(f"{value:.8e}" for value in row) + "\n" for row in rows)
    (HERE / name).write_text(text)


def inverter(x, trip, gain, low=0.0):
    return np.clip(trip - gain * (x - trip), low, VDD)


# BUTTERFLY CURVES
# A 10 mV sweep. The gain of 4 puts both corners of the transition on the
# grid. The steps fall between two grid points, so their edge spans 10 mV.
sweep = np.round(np.linspace(0.0, VDD, 121), 6)
write("inverter_gain4.txt", sweep, inverter(sweep, 0.6, 4.0))
for trip in (0.30, 0.60, 0.85):
    step = np.where(sweep <= trip + 1e-9, VDD, 0.0)
    write(f"step_{round(trip * 100):03d}.txt", sweep, step)
write("step_060_low050.txt", sweep, np.where(sweep <= 0.6 + 1e-9, VDD, 0.5))

# READ WAVEFORMS
# Column select falls at 1 ns and 6 ns (100 ps edges). The data line rises
# through 0.6 V at 2.5 ns and falls through it at 8.0 ns, so the accesses
# are 1.45 ns and 1.95 ns.
time = np.round(np.arange(0.0, 10.0001e-9, 10e-12), 15)
select = np.interp(time, [0, 1.0e-9, 1.1e-9, 4.9e-9, 5.0e-9, 6.0e-9, 6.1e-9, 9.9e-9, 10e-9],
                   [VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD])
data = np.interp(time, [0, 2.4e-9, 2.6e-9, 7.9e-9, 8.1e-9, 10e-9], [0, 0, VDD, VDD, 0, 0])
write("reads_two.txt", time, select, time, data)

# LATCH SPLIT
# A and B rise together towards 0.45 V after sae at 1 ns, with a 40 mV dip
# against A at 1.1 ns. A - B then grows from 2 mV with a 0.2 ns time
# constant, so it reaches 0.1 V at 1.782 ns, and the inverter on A switches
# once A passes 0.6 V. The flat case never splits.
time = np.round(np.arange(0.0, 3.0001e-9, 10e-12), 15)
common = 0.07 + 0.38 * np.clip((time - 1e-9) / 0.5e-9, 0, 1)
split = np.where(time > 1e-9, 2e-3 * np.exp((time - 1e-9) / 0.2e-9), 0.0)
split -= 0.04 * np.exp(-(((time - 1.1e-9) / 0.03e-9) ** 2))
a = np.clip(common + split / 2, 0, VDD)
b = np.clip(common - split / 2, 0, VDD)
write("latch_split.txt", time, a, b, inverter(a, 0.6, 20.0), inverter(b, 0.6, 20.0))
time = np.round(np.arange(0.0, 6.0001e-9, 20e-12), 15)
flat = np.full(time.shape, 0.4)
write("latch_flat.txt", time, flat, flat, np.full(time.shape, VDD), np.full(time.shape, VDD))
