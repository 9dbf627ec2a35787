# numsense

numsense is a current-mode SRAM read path for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 105 C). It senses the cell current with a positive-feedback current conveyor that needs one PMOS source-gate drop above node A or B, so it fits in 1.08 V where the two-drop Seevinck conveyor does not. A gate-cross-coupled PMOS pair (P1, P2) takes the column bitlines on its sources. Triode NMOS gating devices hold nodes A and B low while the cell current builds a difference between them, and then a cross-coupled NMOS pair (N1, N2) with a switched footer turns the four devices into a latch. A signed 4-bit current trim on A and B cancels the latch offset, and the code is found by a successive-approximation search with every word line off.

The first macro built on it is a 16 x 16 6T array with a 4:1 column mux and four read paths, so a word is 4 bits and there are 64 words. Every block is a hand-written SPICE subcircuit in `spice/`, except the array, the decoders and the macro top, which are regular netlists typed out by the scripts in `scripts/` (each generated file says so on its first line).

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

Five engineering notes sit in doc/. Design notes gives the net names, the port order of every block, the data polarity, the trim code table, the input timing, the calibration controller and the layout of the read path. Design review keeps the cases found in the plan and in the review of the first macro, with the fix and the testbench that covers each one. Design failures lists every failure met so far, with its cause and fix. Crossings gives the short testbenches at the crossings of the ranges, and Calibration gives the controller's search over 1,000 offsets a corner on the read path model.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 99860e7 beside the shared folder, so that the lock was compared and passed (2026-12-24, 8 cores, HOME empty). A run of commit 953e282 gave the same figures. The read path (conveyor, trim, chain and output buffer) is drawn, and every testbench that uses it simulates its extracted netlist (C only); the array, decoders, bitline loads, column mux and write driver are schematics with estimated wire loads. signoff marks all of them "on the schematic", because every one of these testbenches also holds blocks that are not drawn. CI took 1,183 s of wall time and 140.4 CPU-minutes (user 8,375 s, system 51 s, from `times` at its end). Worst means the worst corner, or mean minus three sigma where a row takes mismatch samples.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| access (read access, 1 pF dl, 0.2 pF bitlines; extracted read path) | at most 3.0 ns | 2.924 ns | ss | met |
| access_slow_stretch | at most 2.0 ns | 2.924 ns | ss | missed (stretch) |
| bitline_sensitivity (0.1 to 0.4 pF) | at most 10 % | 5.65 % | ss | met |
| function_tt (checkerboard and inverse, rows 0, 7, 8, 15) | 0 bit errors | 0 | tt | met |
| function | 0 bit errors | 0 | all five corners | met |
| offset (after trim, share of minimum cell current) | at most 0.25 | 0.107 | ss, sample 12 of 20 | met |
| read_snm (schematic) | at least 90 mV | 125 mV | fs, 3 sigma of 30 | met (design target 110 mV) |
| read_power (200 MHz, extracted read path) | at most 0.6 mW | 0.446 mW | tt | met |
| leakage_stretch (schematic) | at most 1 nA a bit | 3.68 nA | ff | missed (stretch) |
| sense_stability (hysteresis, share of cell current) | at most 0.05 | 1.3e-8 | ss | met |
| logic_bench (calibration controller on the model, Icarus) | 0 failures | 0 | no corner | met |
| logic_reset (Icarus) | 0 unknown output bits | 0 | no corner | met |
| model_access, flow_violations, flow_setup, flow_hold | | | | not built yet |
| ab_margin (project) | at least 0.1 V | 0.108 V | ff | met |
| trim_cover_positive (project) | at least 0 | 0.283 | fs, 3 sigma of 20 | met |
| trim_cover_negative (project) | at least 0 | 0.219 | fs, 3 sigma of 20 | met |
| offset_residual (project, trim steps) | at most 1 | 0.846 | tt, sample 4 | met |
| offset_search (project) | at most 0.25 | 0.099 | ss, sample 4 | met |
| search_sign (project) | 0 | 0 | all five corners | met |
| decoders (project) | 0 | 0 | all five corners | met |
| break_before_make (project) | at least 0 ns | 0.110 ns | ff | met |
| column_write, column_hold (project) | 1 | 1 | all five corners | met |
| readpath_access (read path alone, extracted, signoff/readpath.toml) | at most 3.0 ns | 2.877 ns | ss | met |

The logic rows came after that run. Their figures are from `signoff sim signoff/numsense.toml logic --corner tt` on commit 0d55814, which ran no CI.

DRC, LVS and extraction of the five drawn cells pass, and so does the project's own measurement of LU.b and the wide-metal spacing. signoff/readpath.toml ends in SIGNOFF PASS. signoff/numsense.toml ends in SIGNOFF OPEN, since the rows of the model, the controller and its flow stood in signoff/pending in that run, and all three planted faults of that run are caught. The logic fault came later and has been shown only on a patched copy with `signoff sim` (below).

Access at each corner, from the access testbench of that run (0.2 pF bitlines, extracted read path):

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| t_access_ns | 1.77 | 2.92 | 1.24 | 2.27 | 2.23 |
| ab_peak_v | 0.111 | 0.073 | 0.151 | 0.113 | 0.090 |
| NMOS threshold (V) | 0.380 | 0.486 | 0.259 | 0.348 | 0.288 |
| readpath_access, read path alone (ns) | 1.763 | 2.877 | 1.250 | | |

The access at ss is 76 ps inside its limit. It was 2.53 ns on the first drawn read path (commit 0f42472), and the new trim and the wider A and B hold devices took most of that margin (see the design failures). The offset testbench of that run gives an untrimmed offset of 0.046 of the minimum cell current (sigma over all 100 samples) and a trim step of 0.060. The whole-macro testbench found code 0 on all four read paths at every corner (no unit on, as code 8), and its worst access over the timed reads was 1.85 ns at tt and 2.91 ns at ss.

CPU time of each testbench in that run, one thread a simulation, from `scripts/cpu_table.py` on its run folders. The Python testbenches report their own process time; a deck is timed from its start to its last file, which is its CPU time while every run has a core of its own (nothing else ran on the machine).

| Testbench | Runs | CPU a run (s) | CPU in all (min) |
|---|---|---|---|
| array (whole macro, about 300 ns) | 5 corners | 566 to 667 | 52.4 |
| offset | 100 samples | 14 to 49 | 46.7 |
| access (three bitline loads) | 5 corners | 263 to 295 | 23.0 |
| decoders | 5 corners | 61 to 77 | 5.7 |
| power | tt | 198 | 3.3 |
| stability | 5 corners | 24 to 29 | 2.2 |
| search | 5 corners | 18 to 28 | 1.9 |
| snm | 150 samples | 1 | 2.1 |
| column | 5 corners | 2 to 4 | 0.2 |
| leakage | ff | 9 | 0.1 |
| readpath_access (signoff/readpath.toml) | 3 corners | 11 to 13 | 0.6 |

The whole-macro testbench alone runs at a relaxed setting: the trapezoidal rule, the default reltol (1e-3) and a 200 ps maximum step. One run at tt against the fine settings (gear, reltol 1e-4, `tran 50p`) on commit e312293 gave the same figure for its only rows, 0 bit errors, and the same search codes (8 on all four read paths), with a worst access of 1.860 ns against 1.796 ns (no row takes it) in 548 CPU-s against 2,025 CPU-s. The access testbench stays at the fine settings, because the default reltol with a 50 ps step moved ab_margin_v at ff from 0.1077 V to 0.1216 V, more than 5% of its limit, and bl_change_pct at ss from 5.65% to 4.93% (access runs at ss and ff, commit 3580a66). The offset, search and decoders testbenches keep the fine settings, since rows with a limit of 0 on a continuous figure leave no room for a move. On a 2-core machine the 140 CPU-minutes of that run would take roughly 70 minutes of wall time, an estimate from the CPU time that was not run there.

## Commands

The main job runs the whole macro at the typical corner: the trim search with every word line off on all four read paths, then the checkerboard and its inverse written to rows 0, 7, 8 and 15 and read back through the override pins. The calibration controller's RTL runs the search in Icarus inside the ngspice run (XSPICE d_cosim), so `iverilog` must be on the path.

    make array

The read path and its four blocks are drawn by `layout/readpath.py` from the PDK's PCells into build/gds/ (no GDS is committed). The second command measures LU.b and the wide-metal spacing on them with the project's own script, apart from the PDK's DRC deck.

    make layout
    make rules

Each block's shortest testbench also runs at the crossings of the specification's ranges (slow and cold, fast and hot at low supply, each corner's passives against its transistors, both supply ends at typical). This is a long run outside CI, and its results are in the crossings note in doc/.

    make crossings

The calibration controller runs its search on the read path model in Icarus for 1,000 offsets a corner, drawn with the untrimmed offset sigma that the offset testbench of a signoff run measured. It is outside CI, and its results are in the calibration note in doc/.

    make calibration OFFSET_RUNS=build/signoff/numsense/spec/offset

The calibration controller goes through the kit's stock ORFS flow from synthesis to detailed routing, and the script then times the routed layout at the slow and fast corners (see the design notes). It prints the detailed-route violations and the worst setup and hold slack, and writes into build/flow. The second command draws the routed layout into doc/.

    make flow
    make doc/calibration_flow.png

The tests run the pytest suite of the project's own measurement code, the rule measurement on the drawn cells, and then `signoff run` on each configuration in signoff/, and they fail on SIGNOFF FAIL. CI (`.ci/run`) installs what it needs and runs this command.

    make test

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and in CI. It judges every figure against the specification's rows, and only a run whose last line is SIGNOFF PASS is signed off. While any row or part stands in signoff/pending the verdict is SIGNOFF OPEN, and no release is cut. CI prints that list before the tests.

signoff/readpath.toml signs off the drawn read path and its four blocks (DRC, LVS, C-only extraction) and holds the extracted read path alone to the access limit at tt, ss and ff (row readpath_access, at most 3.0 ns from sense to dl).

signoff/numsense.limits.toml is the locked copy of the specification's rows, and signoff/numsense.toml adds the blocks, the testbenches and the project's own rows:

| Row | Figure | Limit | Why |
|---|---|---|---|
| ab_margin | access.ab_margin_v | at least 0.1 V | A and B stay below the NMOS threshold of the corner until sae (DR1) |
| trim_cover_positive, trim_cover_negative | offset.trim_cover_*_ratio | at least 0 at three sigma | the trim range covers the untrimmed offset (R4) |
| offset_residual | offset.residual_steps | at most 1 in every sample | column 0 at the best code lies within one measured trim step of balance |
| offset_search | offset.offset_search_ratio | at most 0.25 in every sample | the code that the search finds from zero input trims column 0 as well as the offset row asks |
| search_sign | search.search_wrong_codes | 0 | the search moves the code the right way for an offset of each sign (R3) |
| array_search | array.search_mismatches | 0 | the controller's codes in the whole-macro run match the reference search on the same decisions |
| decoders | decoders.decode_errors | 0 | decoders and trim select |
| break_before_make | decoders.precharge_after_deselect_ns | at least 0 ns | the precharge comes on only after the column is deselected (RV4) |
| column_write, column_hold | column.write_ok, column.hold_ok | 1 | one column writes both values and the other cells hold |
| replica_access | replica_access.t_access_ns | at most 3.0 ns | the replica-bitline timing mode, a schematic variant of the read path, meets the access limit (design notes, replica-bitline timing) |
| replica_margin | replica_access.sae_margin_v | at least 23 mV | the replica fires sae on no less signal than the chain does at its worst corner |

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must turn a passing item into a failing one.

| Patch | Slip | Caught by |
|---|---|---|
| conveyor_equalizer_gate.patch | the NMOS bitline equalizer of the conveyor drawn with the gate net of the PMOS one (eqb for eq) | LVS of the conveyor and the read path (signoff/readpath.toml) |
| chain_long_buildup.patch | the build-up inverters of the chain at 0.44 um instead of 0.22 um, in the schematic and the layout alike | readpath_access at ss (3.163 ns against 2.925 ns clean, sense to sae 1.305 ns against 1.040 ns, extracted, commit 29ff410) |
| colmux_narrow_write_select.patch | the write select of blb in column 0 typed at a tenth of its width | column_write at tt, ss, sf and fs (signoff/numsense.toml) |
| cal_trim_sign.patch | trim3 of the calibration search set to dl at code 0 in place of its inverse | logic_bench (failures = 2982 against 0 clean, `signoff sim` of the logic bench on a patched copy of commit 6c3b790) |

The chain fault moves the sense-to-sae delay, which the read path model will take as a parameter, so the model bench must show it too once the model is built.

## Not built or not met

signoff/pending lists every row that is not met yet and every part of the specification that is not built yet, each with its reason. The real-number model's comparison bench, the controller's OpenROAD flow and the datasheet are not built yet, so their rows (model_access, flow_violations, flow_setup, flow_hold) are pending.

The replica-bitline timing mode is a schematic variant beside the drawn read path, and the CI run named above predates it. Its layout, its use in the macro and a mismatch row are open, each as a row of signoff/pending.
