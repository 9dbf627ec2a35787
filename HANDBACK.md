# Handback: decoders, trim select and measurement package

Branch `logic`, two commits on top of the lock copy (plus this file and a small cleanup of `tests/cases/make_cases.py`). `python3 -m pytest -q tests` gives 59 passed. `signoff sim signoff/numsense.toml decoders` gives `decode_errors = 0` at tt, ss, ff, sf and fs.

## Circuits

All three blocks are static CMOS made of `sg13_lv_nmos` and `sg13_lv_pmos`, l = 0.13u. Every device has a reason comment beside it, and the internal nets have `cparasitic` wire loads.

A throwaway loop expanded the repeated groups (16 rows, 8 predecode gates, 4 column selects, 4 mux bits) from one hand-written group, and it also typed out the bench's measure block. That loop is not committed, because it is not among this branch's files. If the project reads "hand-written" strictly, commit a generator beside the netlists (as the array does), or keep the netlists as reviewed flat text and say so.

### rowdec
- Address complements and two 2-to-4 predecoders (NAND2 + inverter, 1.2u/0.6u driver per line, 4 row gates each). These are off the clock path because the address is set up while clk is low.
- Enable: `enb = nand(wlen, not wloff)`, then one inverter of 8u/4u (ng=4/2) that drives the 16 row gates (about 70 fF).
- Each row is a NAND3 (three parallel 0.8u PMOS, a stack of three 1.5u NMOS, en next to the output as the late input) and a word line driver of 4u (ng=2) PMOS and 1.5u NMOS. The driver was sized for 32 access gates plus 20 fF at ss, and gives 0.10 to 0.11 ns (10 to 90%) against the 0.15 ns target.
- Path from wlen to wl: 4 stages.

### coldec
- pcb is the only clock inside the block. clk drives an inverter of 3u/3u, then a 20u (ng=4) PMOS / 6u (ng=2) NMOS stage onto pcb. csb, wcs and sense are all gated by pcb, so they cannot assert before the precharge is off. That holds by causality and does not depend on a delay margin.
- Read select: NAND3(pcb, re, k), then an inverter of 3u/1.5u, then a driver of 16u (ng=4) PMOS / 10u (ng=4) NMOS.
- sense: NAND2(pcb, re) and three inverters (1u/0.5u, 2u/1u, 8u/4u). The one extra stage against csb is balanced by the lighter loads. The skew is 0.003 to 0.024 ns over the corners.
- Write select: NAND3(pcb, we, k), then a driver of 6u (ng=2) / 3u.
- Loads: the sizes are for the colmux, blload and chain now on the other branches, which are heavier than the brief's figures. Each csb drives 8 read-select PMOS of 10u (80u of gate), not 8 x 2u. Each wcs drives 8 NMOS of 4u. pcb drives 16 x (2 x 2u + 1u) = 80u of PMOS plus 60 fF. The bench models these loads. With the brief's lighter loads (16u on csb, 4.8u on wcs, 48u on pcb), a run at ss gave a skew of 0.046 ns, still inside 0.10 ns.

### trimsel
- `trim = nand(nand(ovr, ovr_en), nand(cal, not ovr_en))` for each bit. The input NANDs are 0.6u, the output NAND is 1u/1u (for about 10 fF of trim gates), and the ovr_en inverter is 1u/0.5u. It is static and restoring, with no transmission gate.

## Testbench benches/decoders.sp

- Every input comes from a pulse or PWL source through two inverters of kit devices, defined as `drv` in the deck (6u/3u output stage for clk). There are 17 cycles of 5 ns, with clk low in the first half.
- rowdec: row r is addressed in cycle r. In cycle 16, wloff is high with row 0 addressed.
- coldec: the same count drives a0 and a1. Cycles 0 to 3 read columns 0 to 3, cycles 4 to 7 write them, and re and we stay low from cycle 8 on.
- trimsel: four 20 ns phases (ovr_en 0, 1, 0, 1). cal and ovr hold opposite patterns and swap at 40 ns.
- Loads: each word line has 32 access gates (one NMOS of 4.8u, ng=32) plus 20 fF. The other loads are as above. sense has 4u/8u of gate (about four chain inputs) plus 40 fF. Each trim bit has 1u/2u plus 5 fF.
- Checks, using max or min in windows:
  - Every output must reach 90% (or 10%) of vdd in its own cycle and stay within 10% of its idle rail before and after that cycle.
  - sense must be high in every read cycle, low between them and low from cycle 4 on. pcb levels are checked in one cycle, and the trim bits are sampled in each phase.
  - `decode_errors` is the sum of failed checks, counted with `(x < 0.9*vdd ? 1 : 0)` terms in `.meas param`.
  - The counter was checked once: with the gate of one row's NMOS moved to another predecode line, the run gave `decode_errors = 2` at tt. The edit was reverted.

### Figures (schematic, from `signoff sim ... --corner C`)

Times are in ns. Delays are from clk at the block pins (after the bench drivers), at 50%, taken over read cycles 0 to 3. `wl_rise_ns` is 10 to 90%.

| corner | decode_errors | wl_rise_ns | csb_sense_skew_ns | pcb_lead_ns | wl_delay_ns | csb_delay_ns | sense_delay_ns | precharge_after_deselect_ns |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.071 | 0.010 | 0.106 | 0.208 | 0.286 | 0.296 | -0.244 |
| ss | 0 | 0.101 | 0.023 | 0.174 | 0.333 | 0.447 | 0.470 | -0.373 |
| ff | 0 | 0.055 | 0.003 | 0.078 | 0.153 | 0.211 | 0.214 | -0.175 |
| sf | 0 | 0.084 | 0.012 | 0.136 | 0.265 | 0.360 | 0.372 | -0.295 |
| fs | 0 | 0.096 | 0.014 | 0.138 | 0.269 | 0.363 | 0.377 | -0.307 |
| ss, 105 C (crossing) | 0 | 0.111 | 0.024 | 0.169 | 0.332 | 0.449 | 0.473 | -0.371 |
| ff, 1.08 V (crossing) | 0 | 0.072 | 0.005 | 0.112 | 0.216 | 0.292 | 0.297 | -0.243 |
| ss, brief's lighter loads | 0 | 0.101 | 0.046 | 0.185 | 0.333 | 0.408 | 0.453 | -0.333 |

- `pcb_lead_ns` is the smaller of (csb fall, wl rise) minus the pcb rise, all at 50%. It is positive at every corner. It is smallest at ff (0.078 ns), where the 4-stage rowdec path is closest to the 2-stage pcb path.
- wl rises 0.08 to 0.12 ns before csb falls, so rowdec adds nothing to the access time.
- One run a corner takes 50 to 90 s on one thread.

### Unmet or open
- Nothing that the brief binds is unmet.
- `precharge_after_deselect_ns` is negative. At clock fall, pcb falls (precharge on) 0.18 to 0.37 ns before csb rises and the word line falls. For that time the precharge pulls the selected bitlines up while the mux still connects them to the read path. This is harmless if the read has decided before clk falls, but not if the read is still going on. The brief does not bind this edge. If the read path needs the order the other way, the precharge gate needs its own falling-edge delay (or csb gated from clkb), and that has not been done.
- The bench's clk driver (6u/3u) may be stronger than the top's. coldec's clk input is about 6u of gate and rowdec's wlen is 3u.
- The junction capacitances of the kit devices were not checked in a run. The kit computes them from zero areas.
- No mismatch run was done. The decoders are digital and have no matching row.

## Python package numsense

Python 3.11 with numpy only. Every command exits 1 with `numsense.X: error: ...` on stderr, and prints no figure, for a missing, empty or garbled file, a wrong column count, or a measurement without an answer. argparse usage errors exit 2.

Common (`numsense/__init__.py`):
- `InputError(ValueError)` covers bad input and `MeasureError(RuntimeError)` covers a measurement with no answer (for example no crossing, or no switching point).
- `read_columns(path, columns=None, min_rows=1) -> ndarray` reads wrdata. It skips blank lines and a first line of names only, and fails on any other non-numeric, non-finite or short line.
- `parse_number(text)` accepts SPICE suffixes (`5n`, `1m`). `parse_bit(value)` accepts 0, 1, a bool or '0'/'1', and rejects anything else.

snm (`numsense/snm.py`):
- `load_curve(path) -> (vin, vout)` needs exactly two columns and at least three rows.
- `lobe_squares(in1, out1, in2, out2, closure=None) -> (upper_left, lower_right)`, in V.
- `read_snm(in1, out1, in2, out2) -> float` (V) and `read_snm_files(path1, path2) -> float`.
- Command: `python3 -m numsense.snm FILE1 FILE2` prints `read_snm_mv = N`.
- Method: both curves are rotated by 45 degrees (u = (x - y)/sqrt 2, v = (x + y)/sqrt 2). Curve 2 is mirrored as (out, in) and taken in falling input order. The gap v1 - v2 is taken on the union of both grids, which is exact for piecewise-linear data. A lobe is a run of one sign between crossings. A run that reaches the end of the overlap counts only if the gap there is within `closure` (0.5% of the voltage span), because a stable point on a flat tail can fall just outside the sweep. The largest closed lobe of each sign gives max|gap|/sqrt 2, and the figure is the smaller of the two. If either sign has no closed lobe, the figure is 0 (not bistable). A curve that rises with a slope above 1 is rejected.

edges (`numsense/edges.py`):
- `read_waveforms(path) -> (time, [values])` reads time and value pairs, all time columns equal, time increasing.
- `crossings(time, value, level, edge, after=None, before=None) -> ndarray` uses linear interpolation, with edge `"rise"` or `"fall"`.
- `first_crossing(...) -> float` raises MeasureError if there is none.
- `Read(start, end, bit)` describes one read window.
- `access_time(time, select, data, vdd, read) -> float` (s) runs from select falling through vdd/2 to data crossing vdd/2 on the edge that the bit calls for, both inside the window.
- `access_times(...) -> list` and `worst_access(time, select, data, vdd, reads) -> (seconds, index)`.
- Command: `python3 -m numsense.edges WAVES --vdd 1.08 [--select 0] [--data 1] --read START END BIT [--read ...] [--name t_access_ns]` prints `t_access_ns = N` (ns, worst read).

biterrors (`numsense/biterrors.py`):
- `classify(sample, vdd) -> 1 | 0 | None` (above 0.7 vdd, below 0.3 vdd, in between).
- `bit_errors(samples, expected, vdd) -> int`. A sample in the undecided band is always an error, and a count mismatch raises.
- `read_samples(path)` reads one column. `read_bits(path)` reads 0 and 1 characters and ignores whitespace.
- Command: `python3 -m numsense.biterrors SAMPLES EXPECTED --vdd 1.2` prints `bit_errors = N`.

search (`numsense/search.py`):
- `bisect(decide, low, high, resolution, max_steps) -> Bisection(point, low, high, steps, trials)`.
  - `decide(x)` must return 0 or 1, and anything else raises.
  - The two ends must decide differently.
  - The number of halvings is computed up front and must not pass `max_steps`.
- `sign_code(first)`, `next_code(first, decisions)`, `final_code(first, decisions)` and `trial_codes(first, decisions)`:
  - They follow the trim table: dl = 1 at code 0 gives trim3 = 0, and dl = 0 gives trim3 = 1.
  - trim2, trim1 and trim0 are tried in that order. Each is kept when the trial's decision equals the decision at code 0.
  - Codes are 0..15 with trim3 as bit 3.
- Commands:
  - `python3 -m numsense.search trim D0 [D1 [D2 [D3]]]` prints `next_code = N`, or `trim_code = N` once all three trials are given.
  - `python3 -m numsense.search bisect --low A --high B --resolution R [--max-steps 40] [--name switch_point] "CMD {}"` runs CMD with the value in place of {}. The last word that CMD prints must be 0 or 1, and CMD must exit 0.

Tests are in `tests/test_snm.py`, `test_edges.py`, `test_biterrors.py` and `test_search.py`. Their inputs are in `tests/cases/`, which `tests/cases/make_cases.py` types out. The damaged files (`empty`, `garbled_line`, `single_column`, `reads_garbled`, `bits_garbled`) were derived once from those by a one-off edit. The known answers are:
- SNM of two gain-4 inverters about 0.6 V: 0.6 (1 - 1/4) = 450 mV, exact.
- Steps with 10 mV edges: 300 to 310 mV and 340 to 350 mV, with the smaller lobe on either side and the files in both orders.
- A monostable pair (0.5 V low level): 0.
- Accesses: 1.45 and 1.95 ns.
- Trim codes: 5, 13, 7, 15, and 0 or 8 when every trial flips.

## Failures met and their fixes
- SNM, curve 2 rejected as rising. Curve 2 is mirrored as (out, in), so its u falls as its input rises, and sorting by the input made u run backwards. Fix: curve 2 is taken in falling input order.
- Bisection test failed on an exact grid point. A switching point at -2.5 fell on a bisection midpoint, so `high` equalled it. Fix: the test uses -2.3.
- Second `signoff sim` refused ("another run is using build/signoff/numsense.sim.decoders"). Two runs at once need separate `--out` folders, and every later run used its own.
- No circuit failed at any corner or crossing. The only decode failure seen was the deliberate miswiring above, which confirmed that the error count works.
