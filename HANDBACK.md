# Read path handback

Runs are `signoff sim signoff/numsense.toml BENCH --corner C`, schematic, no mismatch.

## Sizes

- P1, P2: 4u/0.13u, ng=2. Short channel gives the most current for the load on A and B, which sets the regeneration time. An 8u/0.2u first cut made A rise to vdd/2 0.5 ns after sae at tt. Matching is 0.52 um2, about 3 mV sigma each.
- Gating: 0.8u/0.13u. gm Rg came out nearly flat over corners (0.31 to 0.39 at 1.2u), because a short triode device's Rg rises with temperature about as fast as 1/gm does. A 1u/0.5u device rose 1.76x from ss to sf in a device run, against 1.13x for 1u/0.13u. So we used the short device and scaled its width for gm Rg near 0.6.
- N1, N2: 2u/0.3u ng=2 (0.6 um2). Footer 4u/0.13u gated by sae. The gating gates come from an inverter of sae inside the conveyor.
- Equalizers: NMOS 1u across A-B. A transmission gate (NMOS 1u, PMOS 2u) across cbl-cblb, because the bitline sits from 0.66 V (sf) to 0.77 V (ss).
- Trim unit: a 0.15u/1u NMOS on the node (gate on saeb) in series with a 0.3u/0.13u switch to vss, 7 units a node, repeated instances. The long device sits on the node, so A and B see the same load whatever the code. The enables are NOR gates of trim[k]b with trim3 or trim3b.
- The units are turned off while sae is high. If they stayed on, they would pull the winning node down against P1, draw static bitline current through the latch (up to several hundred uA with 7 units), and shift the decision by a different amount than they did while sensing.
- chain: eq = NAND(sense, d1) and sae = NAND(sense, d2) followed by an inverter. d1 and d2 come from pairs of long-channel inverters (l=0.18u and 0.22u), so both outputs are reset one gate after sense falls.
- outbuf: input inverters 1.5u N / 0.6u P, which switch below vdd/2 because the winning node only rises to the bitline level (about 0.75 V). The losing node peaked at 0.03 V (tt) and 0.06 V (ss) after sae. Cross-coupled NAND latch, then 4 inverters from q (taper about 4.5, last stage 40u/80u) into 1 pF. A matching inverter on qb keeps the latch loads equal.

## Figures

stability bench (gating held on, trim code 0, outbuf as load):

| corner | input level V | icell uA | gm_p1 uS | Rg ohm | gm Rg | hysteresis mV | ratio |
|---|---|---|---|---|---|---|---|
| tt | 0.751 | 49.9 | 632 | 951 | 0.55 | 0 (5e-7) | 6e-9 |
| ss | 0.768 | 28.3 | 544 | 1199 | 0.62 | 0 (1.5e-6) | 3e-8 |
| ff | 0.735 | 66.5 | 711 | 969 | 0.61 | 0 (2e-7) | 2e-9 |
| sf | 0.657 | 30.0 | 499 | 1384 | 0.65 | 0 (1.2e-6) | 2e-8 |
| fs | 0.684 | 38.4 | 446 | 1243 | 0.49 | 0 (4e-7) | 5e-9 |

The bench also prints gm_rg, taken as (gd - gc)/(gd + gc) from the differential and common-mode input conductances. Rg is V(A)/I(P1) at balance.

We checked the bench with an unstable conveyor once at tt (gating 0.45u/0.13u, since removed). It printed hysteresis_mv = 51.4 (balance at +37.6 mV going up and -13.8 mV going down), hysteresis_ratio = 0.28, and the row missed. At 0.3u/0.13u it printed 388 mV. The gm that it prints in that case is low (275 uS), because the differential slope at the jump has no meaning and gm then comes out near twice the common-mode conductance.

Trim step, from the shift of the balance point in the stability bench with code 1 (a one-off edit that was not kept), times gm: 2.6 uA (tt), 2.24 uA (ss), 1.81 uA (sf). Code 7 at ss shifted the balance by 26.4 mV (15.6 uA), so the steps are linear within a few percent. That is 0.08 of the ss stand-in cell current, or 0.11 of a 20 uA minimum cell. The untrimmed offset still has to be measured by the offset bench.

readpath bench (reads 1 to prime dl, then 0, 1, 0; the access is from csb at 50% to dl at 50%):

| corner | read 0 ns | read 1 ns | worst ns | sense to eq fall ns | eq fall to sae ns | A-B at sae mV | ab_peak_v |
|---|---|---|---|---|---|---|---|
| tt | 1.442 | 1.385 | 1.442 | 0.277 | 0.284 | 30.4 | 0.136 |
| ss | 2.229 | 2.142 | 2.229 | 0.441 | 0.441 | 21.3 | 0.099 |
| ff | 1.075 | 1.033 | 1.075 | 0.198 | 0.212 | 46.0 | 0.202 |
| sf | 1.792 | 1.717 | 1.792 | 0.354 | 0.363 | 30.8 | 0.153 |
| fs | 1.826 | 1.758 | 1.826 | 0.351 | 0.368 | 27.5 | 0.108 |

All reads returned the right value at every corner. The ss breakdown at an earlier sizing (gating 1.2u) was csb to sense 0.12 ns, sense to eq fall 0.44, eq to sae 0.44, sae to A at vdd/2 0.46, A to latch set 0.26, and latch to dl 0.47.

## Unmet or open

- ss access is 2.23 ns. It meets the 3.0 ns row but misses the 2.0 ns stretch. Against the budget, the chain takes 0.88 ns (0.70 budgeted), regeneration 0.46 ns (0.25), and inverter plus latch plus buffer about 0.73 ns (0.65).
- The chain delays were not tuned against measured bitline settling. The eq hold at ff is 0.20 ns, and no bench yet checks it against two bitline time constants there.
- ab_peak_v reaches 0.20 V at ff, 105 C. The DR1 project row (0.1 V below the NMOS threshold of the corner) has not been checked. The footer keeps N1 and N2 off in any case.
- No mismatch runs, no 0.1 and 0.4 pF bitline runs, and no crossings outside the corners were made.
- The stability bench drives cbl only (cbl = cm + vd, cblb = cm), so the common mode moves by vd/2 during the sweep. That is harmless at zero hysteresis but makes the unstable case asymmetric.

## Design failures met

- The first chain (l=0.6u delay inverters plus an input buffer) gave 0.85 ns eq hold and 0.67 ns build-up at tt, and a 2.75 ns tt access. We dropped the input buffer and went to l=0.18u and 0.22u.
- With 8u/0.2u input devices and 3u/0.3u N1/N2, regeneration took 0.49 ns at tt, because A and B were too heavily loaded for the 50 to 60 uA bias. We halved the loads and went to short-channel P1/P2.
- Output inverters skewed high (switching above vdd/2) were slow, because the winning node only reaches the bitline level. We skewed them low instead. The losing node stays under 0.06 V, so both sides never switch together.
- A 3-stage buffer from qb with a taper near 7 was slow (0.31 ns at tt). We changed to 4 stages from q with a taper near 4.5.
- In the stability bench, a sweep of plus or minus 40 mV found no crossing with an unstable conveyor, because the hysteresis was wider than the sweep. It now sweeps plus or minus 0.3 V in 0.25 mV steps. The level replica's equalizers are held on, so it cannot latch.
- Running two `signoff sim` jobs of the same bench at once clears the other's run folder, so corners were run one after another.
