# numsense

numsense is a current-mode SRAM read path for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 105 C). It senses the cell current with a positive-feedback current conveyor that needs one PMOS source-gate drop above node A or B, so it fits in 1.08 V where the two-drop Seevinck conveyor does not. A gate-cross-coupled PMOS pair (P1, P2) takes the column bitlines on its sources. Triode NMOS gating devices hold nodes A and B low while the cell current builds a difference between them, and then a cross-coupled NMOS pair (N1, N2) with a switched footer turns the four devices into a latch. A signed 4-bit trim cancels the latch offset by switching small capacitances onto A or B, which hold that node back as cell current on the other side would, and the code is found by a successive-approximation search with every word line off.

The first macro built on it is a 16 x 16 6T array with a 4:1 column mux and four read paths, so a word is 4 bits and there are 64 words. Every block is a hand-written SPICE subcircuit in `spice/`, except the array, the decoders and the macro top, which are regular netlists typed out by the scripts in `scripts/` (each generated file says so on its first line). The bit cell (4.13 um x 1.41 um) and the read path (18.30 um x 68.13 um, under a column group of five cells, 20.65 um) are drawn, and every testbench simulates their extracted netlists. A sleep mode (wake low with the clock low) lets the array ground rise under four footers, one a column group, and cuts the bit cells' leakage at the fast corner from 3.1 nA to 0.89 nA a bit while they keep their data.

```
 a[5:2] --> rowdec --> wl[15:0] -----------------------------+
 wloff -->                                                    v
                                  +------- array 16 x 16 bitcell -------+
   blload x16 (clamps; precharge  | bl[c], blb[c]   c = 4j + k          |
   and equalizer while clk low) ->| j = read path, k = a[1:0]           |
                                  +-----------------+-------------------+
 a[1:0], clk, re, we --> coldec --> csb[3:0], wcs[3:0], pcb, sense
                                                    v
                      colmux j (PMOS read select, NMOS write select) <-- wdriver j <-- din[j]
                                                    | cbl, cblb
 cal_code, ovr_code, ovr_en --> trimsel j --> trim[3:0]
                                                    v
                readpath j: conveyor + trim + chain + outbuf --> dl[j] (1 pF, held)
```

Six documents sit in doc/. The datasheet gives the pins, the operating conditions and the figures of every corner with their runs. Design notes gives the net names, the port order of every block, the data polarity, the trim code table, the input timing, the calibration controller, the read path model, the replica-bitline timing mode, the drawn bit cell, the column group's floorplan, the layout of the read path with its wire and stage tables, and the access under mismatch. Design review keeps the cases found in the plan, in the review of the first macro and in the review of the built specification, with the fix and the testbench that covers each one. Design failures lists every failure met so far, with its cause and fix. Crossings gives the short testbenches at the crossings of the ranges, and Calibration gives the controller's search over 1,000 offsets a corner on the read path model.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 9bf7bfd, in a folder whose path has capital letters, beside the shared folder, so that the lock was compared and passed (2026-12-25, 8 cores, HOME empty). The bit cell and the read path (conveyor, trim, chain and output buffer) are drawn, and every testbench that uses them simulates their extracted netlists (C only); the decoders, footer, bitline loads, column mux and write driver are schematics with estimated wire loads. signoff marks the rows of those testbenches "on the schematic", because each also holds blocks that are not drawn. The model's figures come from Icarus, with parameters measured in the same run on the extracted read path. CI took 1,685 s of wall time and 198.7 CPU-minutes (user 11,840 s, system 82 s, from `time -v` around it), while the tail of an earlier CI run shared the machine for its first minutes. A last clean-clone run of commit 92d66bc (README only since 9bf7bfd), alone on the machine, gave the same values.csv, exit status 0 and the same verdicts in 1,704 s and 208.4 CPU-minutes (user 12,415 s, system 89 s). These runs are over the project's budget of 180 CPU-minutes (signoff/pending). A clean-clone run of commit 12a85bf (documents and comments only since 92d66bc) gave the same verdicts and the same figures of the failing rows in 1,193 s and 145.6 CPU-minutes (user 8,671 s, system 62 s), under the budget, so the CPU time of the same design moves by up to 63 CPU-minutes between runs. That earlier run, on commit 09a649d, which differs only in signoff/pending, gave the same values.csv for every configuration in 1,419 s and 169.8 CPU-minutes (user 10,117 s, system 70 s), and ended in SIGNOFF FAIL because the missed trim rows were not yet pending, and ended with SIGNOFF PASS for bitcell and readpath and SIGNOFF OPEN for numsense, whose failing rows all stand in signoff/pending. Worst means the worst corner, or mean minus three sigma where a row takes mismatch samples.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| access (read access, 1 pF dl, 0.2 pF bitlines; extracted read path) | at most 3.0 ns | 2.333 ns | ss | met |
| access_slow_stretch | at most 2.0 ns | 2.333 ns | ss | missed (stretch), out of reach after three recorded attempts |
| bitline_sensitivity (0.1 to 0.4 pF) | at most 10 % | 5.76 % | ss | met |
| function_tt (checkerboard and inverse, rows 0, 7, 8, 15) | 0 bit errors | 0 | tt | met |
| function | 0 bit errors | 0 | all five corners | met |
| offset (after trim, share of minimum cell current; offset testbench, precharge off) | at most 0.25 | 0.090 | ff, sample 14 of 20 | met |
| read_snm (schematic) | at least 90 mV | 135.5 mV | fs, 3 sigma of 30 | met (design target 110 mV) |
| read_power (200 MHz, extracted read path and its four bitline loads; the shared decoders and drivers are not counted) | at most 0.6 mW | 0.423 mW | tt | met |
| leakage_stretch (schematic cells, in sleep) | at most 1 nA a bit | 0.886 nA | ff | met (stretch) |
| sense_stability (hysteresis, share of cell current) | at most 0.05 | 8.5e-9 | ss | met |
| model_access (model against the extracted read path) | at most 10 % | 2.45 % | ss | met |
| logic_bench (calibration controller on the model, Icarus) | 0 failures | 0 | no corner | met |
| logic_reset (Icarus) | 0 unknown output bits | 0 | no corner | met |
| flow_violations (ORFS, routed controller) | 0 | 0 | no corner | met |
| flow_setup (slow and fast corners, 5% derate) | at least 0 ns | 0.227 ns | no corner | met |
| flow_hold (slow and fast corners, 5% derate) | at least 0 ns | 0.077 ns | no corner | met |
| ab_margin (project) | at least 0.1 V | 0.177 V | ff | met |
| access_heavy (project, 0.4 pF bitlines) | at most 3.0 ns | 2.413 ns | ss | met |
| sleep_hold_snm (project, ground at 0.5 V) | at least 90 mV | 158.5 mV | sf, 3 sigma of 30 | met |
| sleep_ground (project) | at most 0.5 V | 0.421 V | ff | met |
| wake_time (project) | at most 5.0 ns | 0.181 ns | ff | met |
| trim_cover_positive (project; offset testbench, precharge off) | at least 0 | -0.059 | sf, 3 sigma of 20 | missed at tt, ss, sf and fs, pending |
| trim_cover_negative (project; offset testbench, precharge off) | at least 0 | -0.065 | sf, 3 sigma of 20 | missed at tt, sf and fs, pending |
| trim_step_sigma (project, untrimmed sigma in steps; offset testbench, precharge off) | at least 1.667 | 1.73 | ff, sigma of 20 | met |
| offset_residual (project, trim steps; offset testbench, precharge off) | at most 1 | 0.892 | sf, sample 16 | met |
| offset_search (project; offset testbench, precharge off) | at most 0.25 | 0.031 | sf, sample 18 | met |
| search_offset_steps (project; offset testbench, precharge off) | at most 1.25 | 1.300 | fs, sample 16 | missed at sf and fs (one sample each), pending |
| search_sign (project) | 0 | 0 | all five corners | met |
| array_search (project) | 0 | 0 | all five corners | met |
| decoders (project) | 0 | 0 | all five corners | met |
| break_before_make (project) | at least 0 ns | 0.110 ns | ff | met |
| column_write, column_hold (project) | 1 | 1 | all five corners | met |
| model_access_time (project, model) | at most 3.0 ns | 2.225 ns | ss | met |
| replica_access (project, replica mode, schematic timing) | at most 3.0 ns | 2.731 ns | ss | met |
| replica_margin (project, replica mode) | at least 23 mV | 17.3 mV | ss | missed at ss, ff, sf and fs, pending |
| readpath_access (read path alone, extracted, signoff/readpath.toml) | at most 3.0 ns | 2.280 ns | ss | met |
| bitcell_write_read (drawn cell alone, signoff/bitcell.toml) | 1 | 1 | tt, ss and ff | met |

DRC, LVS and extraction of the five drawn cells of the read path and of the bit cell with its 3 x 3 tile pass, and so does the project's own measurement of LU.b and the wide-metal spacing. signoff/readpath.toml and signoff/bitcell.toml end in SIGNOFF PASS, and all five planted faults are caught. signoff/numsense.toml ends in SIGNOFF OPEN: the two trim cover rows and search_offset_steps, which the redrawn read path's larger untrimmed sigma took out of reach (design failures, finer trim), and the replica margin row, whose 23 mV was the old chain's own margin, stand in signoff/pending with their reasons, beside the stretch goal on access at ss and the review cases that are later work.

Access at each corner, from the access testbench of that run (0.2 pF bitlines, extracted read path), with the model testbench's comparison from sense to dl:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| t_access_ns | 1.379 | 2.333 | 0.965 | 1.786 | 1.723 |
| t_access_heavy_ns (0.4 pF) | 1.285 | 2.413 | 0.879 | 1.672 | 1.658 |
| ab_peak_v | 0.087 | 0.060 | 0.082 | 0.086 | 0.067 |
| NMOS threshold (V) | 0.380 | 0.486 | 0.259 | 0.348 | 0.288 |
| readpath_access, read path alone (ns) | 1.377 | 2.280 | 0.987 | | |
| model testbench, transistors, sense to dl (ns) | 1.377 | 2.281 | 0.987 | 1.780 | 1.713 |
| model testbench, model, sense to dl (ns) | 1.354 | 2.225 | 0.976 | 1.746 | 1.698 |
| whole macro, worst timed read (ns) | 1.410 | 2.264 | 0.980 | 1.878 | 1.834 |

The access at ss is 0.67 ns inside its limit (2.933 ns on the 25 um drawing). The read path alone at ss splits into 667 ps from sense to sae, 993 ps of regeneration, 221 ps of output latch and 398 ps of buffer (dl falling), against a budget of 600, 650, 200 and 400 ps; the design notes give the stage table and the wire table. At ff the change of access from 0.1 to 0.4 pF is 14.3 %, which no row holds (the specification takes that row at ss). In the whole-macro testbench the calibration controller (RTL in Icarus through d_cosim) found code 0 on all four read paths at every corner, the same codes as the reference search on the same decisions. The datasheet in doc/ gives the figures per corner and the model's parameters.

CPU time of each testbench in that run, one thread a simulation, from `scripts/cpu_table.py` on its run folders. The Python testbenches report their own process time and that of their child tools; a deck is timed from its start to its last file, which is its CPU time while every run has a core of its own. The fault runs took 83 s (signoff/numsense.toml) and 12 s (signoff/readpath.toml) of wall time, and their CPU time is in the total above only.

| Testbench | Runs | CPU a run (s) | CPU in all (min) |
|---|---|---|---|
| array (whole macro: search run of 45.5 ns with the controller, then about 255 ns of writes and reads) | 5 corners | 707 to 739 | 60.0 |
| offset | 100 samples | 22 to 83 | 83.1 |
| access (three bitline loads) | 5 corners | 271 to 442 | 26.3 |
| decoders | 5 corners | 67 to 92 | 6.7 |
| snm (read margin and hold margin in sleep) | 150 samples | 1 to 3 | 4.1 |
| power | tt | 237 | 4.0 |
| search | 5 corners | 27 to 44 | 3.3 |
| replica_access | 5 corners | 25 to 32 | 2.3 |
| model | 5 corners | 22 to 27 | 2.1 |
| stability | 5 corners | 19 to 27 | 1.8 |
| flow (ORFS, one thread) | no corner | 82 | 1.4 |
| column | 5 corners | 2 to 3 | 0.2 |
| leakage (sleep over 20 us, then wake) | ff | 8 | 0.1 |
| logic (Icarus) | no corner | 1 | 0.0 |
| readpath_access (signoff/readpath.toml) | 3 corners | 13 to 17 | 0.5 |
| bitcell (signoff/bitcell.toml) | 3 corners | 2 to 3 | 0.1 |

The whole-macro testbench alone runs at a relaxed setting: the trapezoidal rule, the default reltol (1e-3) and a 200 ps maximum step. One run at tt against the fine settings (gear, reltol 1e-4, `tran 50p`) on commit e312293, when the testbench was one run with the search emulated, gave the same figure for its only rows, 0 bit errors, and the same search codes (8 on all four read paths), with a worst access of 1.860 ns against 1.796 ns (no row takes it) in 548 CPU-s against 2,025 CPU-s. The access testbench stays at the fine settings, because the default reltol with a 50 ps step moved ab_margin_v at ff from 0.1077 V to 0.1216 V, more than 5% of its limit, and bl_change_pct at ss from 5.65% to 4.93% (access runs at ss and ff, commit 3580a66). The offset, search and decoders testbenches keep the fine settings, since rows with a limit of 0 on a continuous figure leave no room for a move. On a 2-core machine the 170 to 199 CPU-minutes of these runs would take roughly 85 to 100 minutes of wall time, an estimate from the CPU time that was not run there. The offset testbench grew from 48 to 72 to 83 CPU-minutes, because switching points are now bracketed to a tenth of a step a third the size of the old one.

## Commands

The main job runs the whole macro at the typical corner: the trim search with every word line off on all four read paths, then the checkerboard and its inverse written to rows 0, 7, 8 and 15 and read back through the override pins. The calibration controller's RTL runs the search in Icarus inside the ngspice run (XSPICE d_cosim), so `iverilog` must be on the path.

    make array

The read path and its four blocks are drawn by `layout/readpath.py` from the PDK's PCells, and the bit cell by `layout/bitcell.py` from plain layers, into build/gds/ (no GDS is committed). The second command measures LU.b and the wide-metal spacing on them with the project's own script, apart from the PDK's DRC deck. The third extracts the read path and prints the capacitance of each net of the wire budget beside its target.

    make layout
    make rules
    make wires

The access of the extracted read path over ten fixed-seed mismatch samples at ss and ff, each sample at its own best trim code, runs outside CI (its CPU time does not fit there). It prints every sample with the mean, sigma and mean plus three sigma, and the design notes give its results.

    make access-mismatch

Each block's shortest testbench also runs at the crossings of the specification's ranges (slow and cold, fast and hot at low supply, each corner's passives against its transistors, both supply ends at typical). This is a long run outside CI, and its results are in the crossings note in doc/.

    make crossings

The calibration controller runs its search on the read path model in Icarus for 1,000 offsets a corner, drawn with the mean and sigma of the untrimmed offset that the offset testbench of a signoff run measured. It is outside CI, and its results are in the calibration note and the datasheet in doc/.

    make calibration OFFSET_RUNS=build/signoff/numsense/spec/offset OFFSET_SOURCE="the CI run of commit ..."

The datasheet's plots are drawn from the run folders of a signoff run with matplotlib (`pip install -r requirements-doc.txt`, not needed by CI).

    make datasheet-plots SIGNOFF_RUN=build/signoff/numsense/spec

The calibration controller goes through the kit's stock ORFS flow from synthesis to detailed routing, and the script then times the routed layout at the slow and fast corners (see the design notes). It prints the detailed-route violations and the worst setup and hold slack, and writes into build/flow. The second command draws the routed layout into doc/.

    make flow
    make doc/calibration_flow.png

The tests run the pytest suite of the project's own measurement code, the rule measurement on the drawn cells, and then `signoff run` on each configuration in signoff/, and they fail on SIGNOFF FAIL. CI (`.ci/run`) installs what it needs and runs this command.

    make test

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and in CI. It judges every figure against the specification's rows, and only a run whose last line is SIGNOFF PASS is signed off. While a failing item of a configuration stands in signoff/pending the verdict is SIGNOFF OPEN, and no release is cut. CI prints that list before the tests.

signoff/readpath.toml signs off the drawn read path and its four blocks (DRC, LVS, C-only extraction) and holds the extracted read path alone to the access limit at tt, ss and ff (row readpath_access, at most 3.0 ns from sense to dl).

signoff/bitcell.toml signs off the drawn bit cell and a block of 3 x 3 mirrored cells that checks their abutment (DRC, LVS, C-only extraction), and holds the extracted cell to one short row at tt, ss and ff (row bitcell_write_read: it writes 0 and 1 through the write driver and column mux and reads each back without flipping).

signoff/numsense.limits.toml is the locked copy of the specification's rows, and signoff/numsense.toml adds the blocks, the testbenches and the project's own rows:

| Row | Figure | Limit | Why |
|---|---|---|---|
| ab_margin | access.ab_margin_v | at least 0.1 V | A and B stay below the NMOS threshold of the corner until sae (DR1) |
| access_heavy | access.t_access_heavy_ns | at most 3.0 ns at every corner | the access limit holds with 0.4 pF bitlines too |
| trim_cover_positive, trim_cover_negative | offset.trim_cover_*_ratio | at least 0 at three sigma | the trim range covers the untrimmed offset (R4) |
| offset_residual | offset.residual_steps | at most 1 in every sample | column 0 at the best code lies within one measured trim step of balance |
| offset_search | offset.offset_search_ratio | at most 0.25 in every sample | the code that the search finds from zero input trims column 0 as well as the offset row asks |
| trim_step_sigma | offset.untrimmed_steps | sigma at least 1/0.6 | the trim step is at most 0.6 of the untrimmed sigma at each corner (RB4) |
| search_offset_steps | offset.search_offset_steps | at most 1.25 in every sample | column 0 at the searched code lies within 1.25 measured steps of balance (RB4) |
| search_sign | search.search_wrong_codes | 0 | the search moves the code the right way for an offset of each sign (R3) |
| array_search | array.search_mismatches | 0 | the controller's codes in the whole-macro run match the reference search on the same decisions |
| decoders | decoders.decode_errors | 0 | decoders and trim select |
| break_before_make | decoders.precharge_after_deselect_ns | at least 0 ns | the precharge comes on only after the column is deselected (RV4) |
| column_write, column_hold | column.write_ok, column.hold_ok | 1 | one column writes both values and the other cells hold |
| model_access_time | model.model_access_ns | at most 3.0 ns | the model's own access at the compared loads, from parameters at the other loads; the chain fault must move it |
| replica_access | replica_access.t_access_ns | at most 3.0 ns | the replica-bitline timing mode, a schematic variant of the read path, meets the access limit (design notes, replica-bitline timing) |
| replica_margin | replica_access.sae_margin_v | at least 23 mV | the replica fires sae on no less signal than the chain does at its worst corner |

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must turn a passing item into a failing one.

| Patch | Slip | Caught by |
|---|---|---|
| conveyor_equalizer_gate.patch | the NMOS bitline equalizer of the conveyor drawn with the gate net of the PMOS one (eqb for eq) | LVS of the conveyor and the read path (signoff/readpath.toml) |
| chain_long_buildup.patch | the build-up inverters of the chain at 0.99 um instead of 0.22 um, in the schematic and the layout alike | readpath_access at ss (3.111 ns against 2.280 ns clean, sense to sae 1.518 ns against 0.667 ns, extracted), and in signoff/numsense.toml the model's access at ss (model_access_time 3.091 ns against 2.225 ns clean, with sense to sae 1.518 ns in the model's parameters; transistors of the model testbench 3.112 ns against 2.281 ns) |
| colmux_narrow_write_select.patch | the write select of blb in column 0 typed at a tenth of its width | column_write (0 at tt, and at three more corners; signoff/numsense.toml) |
| cal_trim_sign.patch | trim3 of the calibration search set to dl at code 0 in place of its inverse | logic_bench (2,940 failures against 0 clean) |

The figures of the faults on signoff/numsense.toml are from the fault runs of the CI run named under Results.

## Not built or not met

signoff/pending lists every row that is not met yet and every part of the specification that is not built yet, each with its reason. Every binding row and part of the specification is built and met, and so is the stretch goal on leakage, in the sleep mode. The list holds:

- the stretch goal on access at ss (2.0 ns), missed at 2.333 ns after three recorded attempts with the stage table on the redrawn read path (design failures), because A and B still carry 14.5 fF of wire each against the 5 fF planned;
- the project rows trim_cover_positive and trim_cover_negative (missed at three and four corners, worst -0.065 Imin at sf) and search_offset_steps (1.30 steps in one sample at sf and fs; offset testbench, precharge off): on the redrawn read path the untrimmed sigma grew to 1.6 to 3.0 uA, so the seven steps of the finer trim no longer cover three sigma, and the cause of the larger sigma is not found;
- replica_margin, whose 23 mV was the old chain's own margin at sae, while on the redrawn read path the chain itself decides on less than the replica does;
- the wire budget of the plan, which the redrawn read path misses on most nets, and the drawing script, which is not shorter;
- the review cases that are later work (calibration timing, replica timed from column select, stability at the build-up level, the model's discrimination, the word-line gate in sleep, shared drivers in read power, the logic bench's bound), the model's trim steps, the crossings of the redrawn read path, and the open items of the replica-bitline timing mode.

Other limits of what was run:

- The access and power testbenches carry a 1e12 ohm shunt, because the PMOS stack nodes of the trim's enable gates carry only leakage at -40 C. The enable gates were not redesigned.
- Read power and leakage are rows at one corner each (tt and ff). The datasheet's figures at the other corners come from single runs outside CI, which it names. The sleeping array ground settles within the leakage testbench's 20 us at ff only, so sleep_ground and wake_time are taken there alone, and the other corners' sleep levels are operating points outside CI (design notes).
- The offset, search and model testbenches tie the cells' ground to vss, so they leave out the footer's 10 mV (about 4% of the cell current at ss).
- The drawn read path has an offset of its own without mismatch and with precharge off (-1.10 uA at tt, +0.72 uA at ss, +0.41 uA at ff), from the switching nets coupling unequally into A and B.
- The calibration over 1,000 offsets runs on the model with its default timing at every corner, and the offsets of columns 1 to 3 of a group are covered on transistors only, by the offset testbench.
- The controller's flow uses the platform's one set of extraction rules at both corners, so no RC corner is timed.
