Crossings of the ranges
=======================

The specification holds numsense to sg13_lv devices from 1.08 to 1.32 V and
from -40 to 105 C. The five corners of the lock fix the supply and temperature
of each process corner (ss at 1.08 V and -40 C, ff at 1.32 V and 105 C, sf
and fs at 1.08 V and 105 C, tt at 1.2 V and 27 C), and only ss and ff move
the passives (wcs and bcs). Before the corners count as closed, we ran the
shortest testbench of each block once at eleven more corners that cross the
ranges the other way. They are defined in ``crossings/crossings.toml``, which
includes ``signoff/numsense.toml``, so every bench, cell and row is the one CI
runs.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives
     - Crossing
   * - ff_low
     - ff
     - 1.08
     - 105
     - bcs
     - fast and hot at low supply
   * - ss_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - slow transistors with fast passives
   * - ff_wcs
     - ff
     - 1.32
     - 105
     - wcs
     - fast transistors with slow passives
   * - sf_wcs, fs_wcs
     - sf, fs
     - 1.08
     - 105
     - wcs
     - mixed transistors with slow passives
   * - tt_low, tt_high
     - tt
     - 1.08, 1.32
     - 27
     - typical
     - both supply ends at typical
   * - tt_cold, tt_hot
     - tt
     - 1.2
     - -40, 105
     - typical
     - both temperature ends at typical
   * - sf_cold, fs_cold
     - sf, fs
     - 1.08
     - -40
     - typical
     - mixed transistors, low supply and cold

Every supply and temperature in the file is an end of its range or the
typical value, and the passives are the kit's bcs or wcs, so no definition
was changed. ``signoff validate crossings/crossings.toml`` reads the file
without error.

Run
---

``make crossings`` builds the netlists and the drawn cells and runs
``scripts/crossings.py -j 2``. The script runs each bench at each crossing
with ``signoff sim -j 1 crossings/crossings.toml BENCH --corner C --out
build/crossings/BENCH.C``, two such runs at a time, so at most two
simulations share the machine. It records the exit code and the CPU time of
each run (signoff and every simulator under it), writes every figure and row
verdict to ``build/crossings/crossings.rst``, and exits 1 when a run gives no
figures or a row that is not a stretch row is missed. ``--table-only``
rebuilds the table from the recorded runs, and a bench named on the command
line with ``--corners`` runs alone (the access bench runs only that way).

The run recorded here is ``make crossings`` at commit 2625aed, on
2026-12-24 from 19:10 to 19:26 UTC, on 8 cores shared with other work. The
access bench was run at commit 3195fc9 the same day (19:28 UTC) with
``python3 scripts/crossings.py --corners ff_low,ss_bcs access``, which issues
``signoff sim -j 1 crossings/crossings.toml access --corner ff_low`` and the
same at ss_bcs. Between the two commits only the runner script changed.
Settings are those of CI: ``method=gear reltol=1e-4``, one ngspice thread, the
read path and its four blocks extracted (C only) from the GDS of ``make
layout``, and the array, decoders, column mux, bitline loads and write driver
as schematics with estimated wire loads. Only the snm testbench takes
mismatch (30 fixed-seed samples, the read_snm row's own count).

.. list-table:: Testbenches
   :header-rows: 1

   * - Bench
     - Block
     - Rows judged at each crossing
   * - snm
     - bit cell, half-selected, bitlines at the clamp level
     - read_snm (at least 90 mV at 3 sigma)
   * - column
     - column write and hold through the mux and write driver
     - column_write, column_hold
   * - leakage
     - array current into vssa, word lines off
     - leakage_stretch (stretch, at most 1 nA a bit)
   * - decoders
     - rowdec, coldec, trimsel
     - decoders, break_before_make
   * - stability
     - conveyor in sensing mode, swept up and down
     - sense_stability (at most 0.05)
   * - readpath
     - read path with clamps, column mux and two cell stand-ins
     - none (figures only)
   * - search
     - successive-approximation search on the read path, 0.5 of the minimum
       cell current injected with each sign
     - search_sign (0)
   * - access
     - whole column to dl, three bitline loads (ff_low and ss_bcs only)
     - access, access_slow_stretch, bitline_sensitivity, ab_margin

Results
-------

The seven short benches gave figures at all eleven crossings (77 runs), and
every row they carry was met except the stretch row on leakage at the two
fast and hot crossings. The access bench met all its rows at ff_low and gave
no figures at ss_bcs in this run; a later run with a shunt in the access
bench met them there too (see below).

.. list-table:: Array, column and decoders
   :header-rows: 1

   * - Corner
     - read_snm, 3 sigma of 30 (mV)
     - leakage (nA a bit)
     - flip_ns
     - precharge_after_deselect_ns
     - decode_errors
   * - ff_low
     - 132.4
     - 3.19
     - 0.311
     - 0.147
     - 0
   * - ss_bcs
     - 190.4
     - 0.000602
     - 0.480
     - 0.161
     - 0
   * - ff_wcs
     - 162.1
     - 3.68
     - 0.256
     - 0.117
     - 0
   * - sf_wcs
     - 175.4
     - 0.428
     - 0.525
     - 0.187
     - 0
   * - fs_wcs
     - 125.2
     - 0.804
     - 0.377
     - 0.169
     - 0
   * - tt_low
     - 166.4
     - 0.0136
     - 0.399
     - 0.159
     - 0
   * - tt_high
     - 207.0
     - 0.024
     - 0.257
     - 0.112
     - 0
   * - tt_cold
     - 198.0
     - 0.00424
     - 0.311
     - 0.118
     - 0
   * - tt_hot
     - 166.8
     - 0.429
     - 0.327
     - 0.145
     - 0
   * - sf_cold
     - 201.4
     - 0.00184
     - 0.494
     - 0.157
     - 0
   * - fs_cold
     - 153.7
     - 0.00399
     - 0.350
     - 0.135
     - 0

.. list-table:: Conveyor stability and read path
   :header-rows: 1

   * - Corner
     - gm_rg
     - hysteresis_ratio
     - readpath t_access_ns
     - t_eq_ns
     - t_sae_ns
     - ab_peak_v
   * - ff_low
     - 0.446
     - 4.4e-09
     - 1.800
     - 0.471
     - 0.212
     - 0.075
   * - ss_bcs
     - 0.494
     - 1.3e-08
     - 2.929
     - 0.705
     - 0.346
     - 0.057
   * - ff_wcs
     - 0.462
     - 1.7e-09
     - 1.310
     - 0.340
     - 0.164
     - 0.104
   * - sf_wcs
     - 0.474
     - 8.8e-09
     - 2.289
     - 0.590
     - 0.278
     - 0.081
   * - fs_wcs
     - 0.396
     - 3.6e-09
     - 2.282
     - 0.582
     - 0.292
     - 0.065
   * - tt_low
     - 0.439
     - 6.2e-09
     - 2.291
     - 0.576
     - 0.269
     - 0.064
   * - tt_high
     - 0.433
     - 2.1e-09
     - 1.517
     - 0.380
     - 0.191
     - 0.085
   * - tt_cold
     - 0.467
     - 4.4e-09
     - 1.772
     - 0.441
     - 0.200
     - 0.073
   * - tt_hot
     - 0.430
     - 3.1e-09
     - 1.858
     - 0.476
     - 0.241
     - 0.081
   * - sf_cold
     - 0.536
     - 1.5e-08
     - 2.293
     - 0.575
     - 0.244
     - 0.072
   * - fs_cold
     - 0.443
     - 5.0e-09
     - 2.276
     - 0.563
     - 0.250
     - 0.057

.. list-table:: Calibration search with 0.5 of the minimum cell current injected
   :header-rows: 1

   * - Corner
     - code (+)
     - residual (+)
     - code (-)
     - residual (-)
     - search_wrong_codes
   * - ff_low
     - 15
     - 0.175
     - 7
     - 0.081
     - 0
   * - ss_bcs
     - 15
     - 0.209
     - 7
     - 0.150
     - 0
   * - ff_wcs
     - 15
     - 0.136
     - 7
     - 0.010
     - 0
   * - sf_wcs
     - 15
     - 0.108
     - 6
     - 0.087
     - 0
   * - fs_wcs
     - 15
     - 0.220
     - 7
     - 0.134
     - 0
   * - tt_low
     - 15
     - 0.191
     - 7
     - 0.150
     - 0
   * - tt_high
     - 15
     - 0.192
     - 7
     - 0.097
     - 0
   * - tt_cold
     - 15
     - 0.186
     - 7
     - 0.118
     - 0
   * - tt_hot
     - 15
     - 0.188
     - 7
     - 0.088
     - 0
   * - sf_cold
     - 15
     - 0.119
     - 7
     - 0.050
     - 0
   * - fs_cold
     - 15
     - 0.241
     - 7
     - 0.182
     - 0

.. list-table:: Access bench
   :header-rows: 1

   * - Figure
     - ff_low
     - ss_bcs
     - ss_bcs, cells set by ``.nodeset``
   * - t_access_ns (0.2 pF bitlines)
     - 1.755
     - no figure
     - 2.925
   * - t_access_heavy_ns (0.4 pF)
     - 1.641
     - no figure
     - 2.986
   * - bl_change_pct
     - 7.94
     - no figure
     - 5.67
   * - ab_peak_v
     - 0.112
     - no figure
     - 0.072
   * - vth_n_v
     - 0.259
     - no figure
     - 0.486
   * - ab_margin_v
     - 0.146
     - no figure
     - 0.414
   * - Rows
     - access, access_slow_stretch, bitline_sensitivity and ab_margin met
     - not measured
     - access, bitline_sensitivity and ab_margin within their limits,
       access_slow_stretch (2.0 ns) not
   * - CPU time (s)
     - 242
     - 1634
     - 245

The third column is not a signoff run. It comes from a copy of the ss_bcs
deck that signoff wrote, with a ``.nodeset`` added on every cell of the
group (q at 0 V, qb at vdd), run by ngspice alone and measured by
``benches/access_post.py``. The reason for it is given below.

The whole run took 2,034 CPU-s for the 77 short runs (34 CPU-minutes, about
16 minutes on two slots) and 1,875 CPU-s for the two access runs, 3,910
CPU-s in all. The copies of the access deck described below are not
counted.

Met and missed
--------------

- read_snm, column_write, column_hold, decoders, break_before_make,
  sense_stability and search_sign were met at every crossing.
- leakage_stretch was missed at ff_low (3.19 nA a bit) and ff_wcs (3.68 nA a
  bit). It is a stretch row and gates nothing. The leakage follows
  temperature and the NMOS corner: 0.43 to 0.80 nA at the other 105 C
  crossings and below 0.03 nA at 27 C and -40 C. At ff the lower supply
  takes off 13 %, which is far from the factor of three the row needs.
- These runs predate the sleep mode (commit 2ebdd07), which changed the bit
  cell's pull-up and put footers under the array ground, and the crossings
  were not run again. The leakage testbench now measures the sleeping array
  over 15 to 20 us, which settles the ground at ff only, so a new run at the
  cold crossings would print a leakage below the settled one.
- They also predate the drawn bit cell, the read path redrawn to its
  column group's width and the switched-capacitance trim, and the crossings
  were not run again on those either. The rows that use the read path
  (sense_stability, search_sign and the readpath and access testbenches)
  are therefore known at the crossings only for the 25 um drawing.
- In the recorded run the access bench at ss_bcs stopped without a figure,
  so its four rows were not measured there (met in the later run with the
  shunt). The operating point of the deck failed for the
  threshold sweep and for each of the three bitline loads: dynamic gmin,
  true gmin and source stepping and the transient operating point all
  failed, every node ended as NaN, and ngspice named ``xdclk.mid`` only
  because it is the first node.

The access failure is not caused by the crossing. A copy of the same deck
reduced to one ``op`` at ss (wcs passives, the lock's own corner) failed in
the same way after about 22 minutes, and the same copy with a ``.nodeset``
on every cell of the group (q at 0 V, qb at vdd) converged by dynamic gmin
stepping in 8 s. Further copies reduced to the operating point showed that
the free cells alone are not the cause: with the trim of the first macro
the deck converges at ss with its cells free, and with the present trim it
converges once the PMOS stacks of the trim's enable gates are removed, at
27 C, with a nodeset on their inner nodes, or with a 1 pA shunt on every
node. The inner nodes of those stacks carry only leakage at -40 C. The
access bench now sets ``rshunt`` to 1e12 ohm (commit 3580a66).

.. list-table:: Access bench at ss_bcs with the shunt
   (``signoff sim -j 1 crossings/crossings.toml access --corner ss_bcs``,
   commit 6e992a6, 2026-12-24 20:50 UTC)
   :header-rows: 1

   * - Figure
     - Value
   * - t_access_ns (0.2 pF bitlines)
     - 2.880
   * - t_access_heavy_ns (0.4 pF)
     - 2.928
   * - bl_change_pct
     - 4.59
   * - ab_margin_v
     - 0.414
   * - Rows
     - access, bitline_sensitivity and ab_margin met, access_slow_stretch
       (2.0 ns) missed
   * - CPU time (s)
     - 241

The access time at ss_bcs is 120 ps inside the 3.0 ns limit, and the
locked ss corner has less margin (2.924 ns on the same design, access
testbench at commit 3580a66), against the 2.533 ns that the extracted read
path gave at commit 0f42472.

Other observations, none of them against a row:

- The read noise margin is lowest at fs_wcs (125.2 mV, the fs transistors at
  105 C, where passives do not enter the deck) and next at ff_low
  (132.4 mV against 162.1 mV for the same transistors at 1.32 V). Both are
  above the 110 mV design target.
- gm Rg is at most 0.536 (sf_cold), inside the 0.8 design target.
- The readpath bench is slowest at ss_bcs (2.929 ns from column select to
  dl). The same bench at ss and the same commit gives 2.961 ns
  (``signoff sim -j 1 crossings/crossings.toml readpath --corner ss``), so
  fast passives do not slow the read path.
- break_before_make keeps at least 0.112 ns (tt_high).
- Every search ran to full scale on the side it chose: code 15 for the
  positive offset and code 7 for the negative one, except code 6 at sf_wcs.
  They left 0.11 to 0.24 (positive) and 0.01 to 0.18 (negative) of the
  minimum cell current. A search that keeps every bit never saw the
  decision flip, so the trim range on B falls short of half the minimum
  cell current at every crossing, and the range on A at every crossing but
  sf_wcs. No row covers this here, because the trim_cover rows compare the
  range with the untrimmed offset of the offset bench, which was not run.

Not run
-------

- The offset bench (rows offset, offset_residual, offset_search,
  trim_cover_positive and trim_cover_negative) takes 20 samples at 20 to
  50 CPU-s each, about 1 to 3 CPU-hours over the eleven crossings. The
  search bench stands in for the trim's direction at each crossing.
- The whole-macro bench (rows function_tt and function) takes 42 to 48
  CPU-minutes a corner.
- The power bench has its row at tt only.
- The access bench ran at ff_low and ss_bcs only, because of its CPU time.
- ss at 105 C and ff at -40 C are not among the crossings.
- Mismatch was taken in the snm bench only.

CPU time
--------

.. list-table:: CPU time of each run (s)
   :header-rows: 1

   * - Corner
     - snm
     - column
     - leakage
     - decoders
     - stability
     - readpath
     - search
   * - ff_low
     - 24.5
     - 2.9
     - 9.9
     - 62.0
     - 27.3
     - 14.2
     - 26.8
   * - ss_bcs
     - 26.7
     - 3.4
     - 33.4
     - 65.3
     - 26.9
     - 19.7
     - 42.8
   * - ff_wcs
     - 28.3
     - 3.7
     - 9.6
     - 68.7
     - 26.4
     - 14.8
     - 22.3
   * - sf_wcs
     - 23.1
     - 2.8
     - 10.8
     - 62.7
     - 28.1
     - 21.0
     - 34.0
   * - fs_wcs
     - 25.9
     - 2.9
     - 9.4
     - 66.3
     - 26.8
     - 18.2
     - 35.1
   * - tt_low
     - 23.3
     - 3.5
     - 10.0
     - 68.7
     - 31.4
     - 15.7
     - 41.5
   * - tt_high
     - 24.2
     - 4.9
     - 9.8
     - 61.1
     - 25.4
     - 14.8
     - 33.3
   * - tt_cold
     - 23.9
     - 4.1
     - 9.9
     - 68.9
     - 25.9
     - 13.9
     - 39.1
   * - tt_hot
     - 24.9
     - 3.0
     - 11.3
     - 60.3
     - 23.4
     - 14.2
     - 36.3
   * - sf_cold
     - 25.3
     - 3.1
     - 10.8
     - 64.5
     - 24.2
     - 14.6
     - 35.9
   * - fs_cold
     - 25.7
     - 3.5
     - 9.7
     - 69.8
     - 25.0
     - 14.3
     - 54.5
   * - all corners
     - 276
     - 38
     - 135
     - 718
     - 291
     - 175
     - 402
