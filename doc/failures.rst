Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause
and the fix. Figures are schematic runs of the named bench at the named
corner.

Bit cell and column
-------------------

- The first clamp (3u/0.34u) gave 126 uA at a 0.3 V drop at ss, about 2.5
  times the conveyor bias. We went to 1.8u/0.56u (1.01 um2 of gate), which
  gives 50.7 uA.
- The read select device (4u) dropped 83 mV at 50 uA at ss, because Vsg is
  only about 0.8 V there and the threshold is high. It is now 10u with four
  fingers and drops 38 mV.
- A write pulled the bitline to 10% of vdd in 1.58 ns at ss and the cell
  flipped at 1.27 ns, too slow for a 3 ns write cycle. The write select and
  the driver NMOS are now 4u each, and the column bench gives 0.62 ns.
- The leakage bench first read 49 uA a bit, because an inverter of the wrong
  polarity held every word line high. The word line drivers now take the
  idle-high net.
- A quoted ``.meas param`` expression does not expand ``{vdd}`` in ngspice,
  so write_ok printed no value. The column bench measures the supply as
  supply_v and uses that.

Read path
---------

- The first timing chain (0.6 um delay inverters and an input buffer) held
  eq for 0.85 ns and built up for 0.67 ns at tt, so the tt access was
  2.75 ns. The input buffer was dropped and the delay devices went to 0.18 and
  0.22 um.
- With 8u/0.2u input devices and 3u/0.3u N1 and N2, regeneration took
  0.49 ns at tt, because A and B were loaded too heavily for the 50 to 60 uA
  bias. The loads were halved and P1 and P2 became short-channel devices.
- Output inverters that switched above vdd/2 were slow, since the winning
  node only rises to the bitline level (about 0.75 V). They now switch low.
  The losing node stays under 0.06 V, so both sides never switch together.
- A three-stage output buffer with a taper near 7 took 0.31 ns at tt. It is
  now four stages with a taper near 4.5.
- The first access run (tt) lifted A and B to 0.20 V before sae, against an
  NMOS threshold of 0.28 V, because the bitline step at column select drives
  P1 and P2 hard while only the gating devices hold A and B. Two 2 um NMOS
  now pull A and B to ground while eq is high, and tt gives 0.145 V.
- At ff (1.32 V, 105 C) with 0.4 pF bitlines, A and B still reach 0.22 V at
  sae against a threshold of 0.26 V. The bitline step is 0.7 V there and its
  time constant through P1 near 0.5 ns, so eq is released long before the
  bitline settles. An eq hold two inverters longer gave 0.20 V at ff and
  cost 0.07 ns at ss (access runs at ff and ss). About four times that delay
  would be needed, so the row stays open until the corners are closed, and a
  hold that tracks the bitline (the replica-bitline timing path) is the
  planned fix.
- A second attempt drained the bitline step to ground while eq was high,
  through two PMOS thresholds in series from cbl and from cblb (64 um
  devices behind a 24 um switch on each input). On the access deck at ff and
  0.4 pF it kept A and B to 0.14 V (a margin near 0.12 V), but the stacks
  still drew mismatched current from cbl and cblb after eq fell. Over five
  samples at ff the untrimmed offset spread went from 2.3 uA to 6.6 uA
  (sigma) and trim_cover_negative fell to -0.044, so the bypass was
  dropped. These are schematic runs of the access deck and of the offset
  testbench (five samples) with the bypass added to commit 7e5c5e0.
- The third attempt, which stands, widens the hold devices of A and B from
  2 um to 12 um. The access testbench (schematic, commit 0070903)
  gives ab_margin 0.122 V at ff, 0.269 V at tt and 0.413 V at ss, and the
  access at ss grew from 2.07 ns to 2.17 ns through the extra drain
  capacitance on A and B. A 10 um hold left only 0.103 V at ff (access deck
  at ff on commit 7e5c5e0).
- Once coldec broke before make, the precharge came on later, after csb,
  wcs and the word line had fallen, and the first such decoder left a
  decode error at ss in the decoders testbench. The precharge pair and the
  equalizer of the bitline load were widened by half (3 um and 1.5 um), so
  a written-down 0.4 pF bitline is restored in 1 ns at ss, and the word
  line now falls faster. The decoders testbench then gives 0.13 ns (tt),
  0.17 ns (ss), 0.11 ns (ff), 0.18 ns (sf) and 0.16 ns (fs) from deselect
  to precharge (schematic, commit 7e5c5e0).
- With the new trim, the operating point of the access testbench failed at
  ss (-40 C): gmin and source stepping both failed, and every node ended as
  NaN. Trim variants run on the operating point alone showed the cause in
  the PMOS stacks of the enable gates, whose inner nodes carry only leakage
  at -40 C (the deck converged with those gates removed, at 27 C, or with a
  nodeset on the inner nodes). A 1 pA shunt on every node (rshunt of
  1e12 ohm) makes it converge, and the access at ss is then 2.924 ns on the
  extracted read path (commit 3580a66).
- The new trim and the wider hold devices slowed the extracted read path at
  ss from 2.49 ns to 2.93 ns (readpath_access). A and B ran on neighbouring
  Metal2 tracks across the trim and coupled by 5.9 fF. With a unit track
  between them the coupling is 4.1 fF and the access 2.88 ns; removing ten
  of the twelve hold fingers from the extracted netlist gave 2.82 ns, so the
  hold devices cost about 0.1 ns.
- In the stability bench a sweep of plus or minus 40 mV found no balance
  point for an unstable conveyor, because its hysteresis was wider than the
  sweep. The sweep now spans plus or minus 0.3 V in 0.25 mV steps, and the
  level replica keeps its equalizers on, so it cannot latch.

Measurements and benches
------------------------

- The noise margin code rejected curve 2 as rising, because it sorted the
  mirrored curve by its input and so ran it backwards. Curve 2 is now taken in
  falling input order.
- The shared ngspice library does not read the start-up file that
  SPICE_USERINIT_DIR points to, so the first offset run found no PSP model.
  The session now runs that file's commands itself.
- The offset bench as first written took 191 s a sample at tt (39 transient
  reads of 6 ns). The trim steps now come from coarse DC sweeps with
  interpolation, the transient bisection is bracketed around the DC balance
  point, columns 1 to 3 take their static shift from DC, and a read stops
  when sense falls. That gives 14 transient reads and about 50 s a sample.
- The whole-macro bench hung in its operating point at ss (256 free latches)
  and took six minutes for it at ff with the cells held by .ic. It now sets
  every cell to 0 and starts the transient from those values (uic).
- The whole-macro bench first timed every read, but a read of the value that
  dl already holds makes no edge, so the measurement stopped with no figure
  after 40 minutes of simulation. Only reads that change dl are timed now,
  and the bench writes its waveforms before it measures.
- ngspice read ``access_$load.txt`` as a variable named ``load.txt``, so the
  access bench wrote no waveforms. The three loads are now written out one
  after the other.
- With the calibration controller in Icarus inside the whole-macro run
  (d_cosim, adc and dac bridges), the run at tt took 1,149 CPU-s against
  608 CPU-s for the bench with the Python search (commit 953e282), and it
  kept 10,255 time points against 4,801. The step after every clock edge
  stays near 12 ps for about 0.5 ns, where it was near 40 ps. Runs of the
  first 30 ns of the deck alone in ngspice show the cause: one adc bridge
  with all its inputs tied to ground, and no controller or dac bridge, takes
  704 accepted and 199 rejected time points against 419 and 62 with no
  XSPICE instance, so the presence of an event-driven instance changes the
  step control of the whole run, whatever the bridges carry. Even the first
  2 ns, before any clock edge, take 85 accepted time points against 54. Shorter bridge
  delays (10 ps against 100 ps), leaving dl out of the bridges, and taking
  the clock from its source node changed nothing. The run of commit
  9bde289 at tt took 1,248 CPU-s, over the 20 CPU-minutes a bench run may
  take. The controller now runs only in a first run of the search (45.5 ns),
  and the writes and reads go into a second run without XSPICE instances,
  which brought the run at tt to 730 CPU-s (commit f66e82d).
- With a 10 ps output delay on the controller, the run at ss printed
  "time reversal" from the Icarus shim three times after each falling edge
  on which the controller's outputs change (4.72 ns to 39.72 ns), and
  signoff failed the run on those lines, although it gave 0 bit errors,
  code 0 on all four read paths, search_mismatches = 0 and a worst access
  of 2.930 ns in 1,138 CPU-s (``signoff sim`` at ss, commit 9ecd379). The
  controller places an output up to its delay after the event that made
  it, and where the analog step had already gone further, ngspice backed
  up to a time behind the one Icarus had reached. With 100 ps the first
  46 ns of the same deck at ss ran with no such message and cal_done high
  (ngspice alone on the deck of that run, commit 9ecd379 with the delay
  changed), and the bench now uses 100 ps.

Trim and offset testbench
-------------------------

- The first trim barely moves the latch decision, and at fs it moves it
  the wrong way. Runs of the read path alone (the offset read deck, no
  mismatch, zero input) give transient switching points of +0.04, +3.63 and
  -2.77 uA at codes 0, 7 and 15 at fs, and +0.04, +0.66 and -0.59 uA at tt,
  where code 7 must move the point negative and code 15 positive. At fs and
  code 15, A stands 26 mV above B at sae and 30 mV above it 0.1 ns later,
  and then B wins. The cause is the disabled units. Their long device is
  switched off by saeb while its inner node floats, so its channel charge
  drives that node to -0.2 V and the device then keeps drawing charge from
  the node it hangs on. In the first 0.4 ns after sae the seven disabled
  units on A took 8.6 fC from A and the seven enabled units on B took
  7.2 fC from B (each side takes 8.7 fC at code 0), against about 0.5 fC of
  signal. The trim's own saeb, 0.2 ns later than the conveyor's, is not the
  cause: with an inverter as strong as the conveyor's, A - B at 0.1 ns after
  sae fell from +30 mV to -18 mV and B won sooner. The trim was then
  rebuilt so that no unit device switches at sae while its inner node
  floats (design notes, trim code).
- The offset testbench took its trim steps from the DC balance point, which
  moved 2 to 10 times further than the latch decision and the wrong way at
  fs, so the best code left nearly the untrimmed offset. Every switching
  point is now bracketed by transient reads, and the first trim then fails
  the residual and cover rows at every corner and the search sign row at
  tt, ss and fs (20 samples, commit df1a43f, the figures in the table below).
- Reads near a switching point at ss had not decided when the bench's sense
  pulse ended at 3.2 ns, so the latch was reset undecided. Sense is now held
  for 6 ns, and each read stops once an output inverter has switched.
- A regula falsi step on the margin V(A) - V(B) marched by one resolution at
  a time at full scale, because at code 7 the margin dips to about -55 mV
  after sae even where A wins later. The margin is now used only inside a
  bracket and only at a time where it has the sign of the decision, a
  bracket that fails to halve in two reads is bisected, and reads outside a
  bracket step by one resolution, doubled each time.
- The operating point of every read first ran 100 direct Newton iterations
  that never converge on the read path, then gmin stepping. The bench skips
  the direct iteration (noopiter), which gives the same solution in half
  the time. Loading the read deck again after the cell deck cost 0.5 s, so
  the session now keeps both circuits and switches back.
- The offset testbench took 27 to 38 CPU-s a sample at tt (19 to 31 reads,
  3 samples, commit e312293), against the 15 s that CI on two cores allows.
  A read costs about 1.1 s at tt and 1.7 s at ss. The operating point is
  about 15% of it (110 gmin-stepping iterations, and no stepping option we
  tried was shorter with the same solution), and the rest is the 10 ps step
  over the 0.85 ns up to sae (1.28 ns at ss) and the slow regeneration after
  it. The next read is now placed from the margin of the nearest read and
  the median margin gain of the brackets closed so far, and a read stops
  once A or B has passed 0.35 V and A - B has reached 0.1 V, which saves 12
  to 14% of the time points. In 137 reads at the five corners run on to the
  output inverters, A - B never moved more than 42 mV against the final
  decision after sae. The bench now takes a mean of 18 to 22 reads and of
  19 (ff) to 38 (ss) CPU-s a sample (20 samples a corner, commit c390e37,
  whole process). That is still over 15 s, because each of the seven switching
  points of a sample needs two reads a resolution apart, on top of the three
  search reads.

.. list-table:: First trim, offset and search testbenches at commit df1a43f
   (20 samples a corner for offset; worst sample, or three sigma)
   :header-rows: 1

   * - Row (limit)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - offset_residual (at most 1)
     - 6.20
     - 8.96
     - 2.63
     - 1.45
     - 1.95
   * - offset_search (at most 0.25)
     - 0.164
     - 0.250
     - 0.030
     - 0.050
     - 0.237
   * - trim_cover_positive (at least 0, 3 sigma)
     - -0.204
     - -0.318
     - -0.068
     - -0.061
     - -0.266
   * - trim_cover_negative (at least 0, 3 sigma)
     - -0.137
     - -0.233
     - -0.027
     - 0.005
     - -0.185
   * - offset (at most 0.25)
     - 0.065
     - 0.100
     - 0.040
     - 0.060
     - 0.035
   * - search_sign (0)
     - 2
     - 2
     - 0
     - 0
     - 2

The offset_search row is met on the first trim, because that trim moves the
switching point by at most 0.06 of the minimum cell current either way, so
even a search that runs to full scale the wrong way stays near the small
untrimmed offset.

Layout
------

The runs named here are ``signoff extract`` and ``signoff run --only drc,lvs``
on ``signoff/readpath.toml``, and single-corner runs of the numsense
testbenches, at the commits named.

- The first output buffer extracted with A joined to an, B to bn and d1 to
  d2, because nets that shared a Metal2 track overlapped once the tracks were
  stretched to their jumpers. The script now checks the spacing of every pair
  of nets on each wire layer before it writes the GDS.
- M2.d: a track that held one via had 0.058 um2 of Metal2 against 0.144 um2.
  Such tracks now grow to 0.75 um on whichever side is free.
- M3.c1: the supply straps ended on their last via. They now run 0.25 um past
  the outer rails.
- pSD.b in the chain: two P islands 0.42 um apart left a 0.06 um gap between
  their PCells' pSD. One pSD rectangle now covers each P row.
- NBL.b in the one-pair blocks: the DRC deck derives a buried layer from NWell
  (shrunk by 1.495 um and grown by 0.495 um), and the step where the ntap1's
  own well passed the drawn well left a 0.06 um notch against the ntap1's
  nBuLay. The drawn well now runs 0.74 um over the vdd rail, so the derived
  layer is a rectangle.
- V1.a, V1.b and M1.b where a P finger and an N finger of one net reached
  their track 0.09 to 0.35 um apart. The second finger now shares the first
  one's via through a Metal1 bridge.
- M1.b between the via pads of two nets on adjacent tracks at one x (trim
  units, found by the script's own check). The pads had their 0.05 um
  end-of-line enclosure along y, which left 0.15 um. It is now along x.
- The first read path (commit 1e58607) had 13.1 fF between A and B and
  22.5 fF in all on A, against 5 fF of estimated wire load, because the A and
  B Metal4 lines ran 0.51 um apart down the whole column and their tracks were
  neighbours in most channels. The lines are now 1.8 um apart with other
  tracks between A and B (4.3 fF between them at commit 0f42472).
- The offset testbench without mismatch at tt gave -6.14 uA of untrimmed
  offset on the extracted read path (commit 2ed8551), against +0.47 uA on the
  schematic, because sae, tail and the bitlines coupled unequally into A and B
  (sae 0.24 fF into A and 0.73 fF into B). With the tracks reordered it gives
  -2.36 uA (commit 0f42472). That trim had a saeb of its own, which the
  trim of RV1 replaced with enable gates. On the read path of commit
  b0eaeeb the same testbench without mismatch (``signoff sim`` of the offset
  testbench at tt with ``--samples 0``) gives +0.505 uA, which is one step
  of its resolution there.
- The timing chain was first placed across the whole cell width, and d1
  carried 6.7 fF against 2 fF estimated. Placed compactly it carries 4.4 fF,
  but the extracted chain still lengthens the eq hold and the build-up time
  (readpath bench at tt: teq 0.342 ns and tsae 0.329 ns, against 0.306 ns and
  0.252 ns on the schematic with its estimated wire loads).

Calibration controller
----------------------

The runs named here are the logic testbench (``benches/cal_tb.sv`` in Icarus
13) at the commits named.

- The first controller started a search on every falling edge that found
  cal_start high in its idle state. With cal_start held high it restarted
  the search on the falling edge after each search ended, so cal_done was
  high for one cycle at a time, the code went back to 0 and wloff kept the
  word lines off almost all the time. A cal_start raised during a search and
  held past its end started a second search too. The testbench gave 162
  failures on commit 14106ef (three sequences on each of its 54 macros). The
  controller now keeps cal_start of the last falling edge and starts only
  when it was low there, so a held cal_start runs exactly one search and the
  testbench gives 0 (commit 04e4e14).
- In the first testbench rst_n started low as a declared value, so the
  asynchronous reset saw no falling edge and the outputs stayed unknown
  until the first clock edge. The testbenches now assert rst_n 1 ns after
  the start, as a power-on reset does from an undriven level.
- ``$isunknown`` on a concatenation of the controller's outputs, in the
  clocked check of the testbench, returned 1 in Icarus 13 while every bit
  was 0 or 1, which counted 8,370 false failures. A small module with the
  same concatenation did not show it, so the cause is not known. The
  testbench reduces the concatenation with ``^`` and compares the result
  with ``1'bx`` instead.

- When the read path model took its typical parameters as defaults (the
  model testbench's fit at tt), the logic testbench counted 336 failures
  (``signoff sim`` of the logic bench on commit 174f96c merged with the
  testbenches). Every one was an offset within 10 nA of a step boundary,
  or code 8 where code 0 was expected. The model does not resolve an input
  of less than about 33 nA within the 2.5 ns high phase, and a read that it
  cannot resolve leaves dl as it was, as the read path does. The testbench
  now accepts either neighbour within 0.1 uA of a boundary, places its
  boundary cases 0.2 uA to each side, and counts code 8 as code 0, since
  both leave every unit off. The calibration over 1,000 offsets then gave
  18 searches a little over one step, for the same reason.

Calibration controller flow
---------------------------

- The first timing sessions on the routed controller reported 223 drivers
  without parasitics, because OpenRCX writes its result into the database
  only. On the trial database before commit 2a70e05 the setup slack at slow
  read 0.422 ns without wire parasitics and 0.372 ns with them. The session
  now writes a SPEF and reads it back, and the script stops when a driver
  with a net is left without parasitics.
- The check for drivers without parasitics then counted the seven dummy loads
  of the clock tree, whose outputs drive no net. OpenSTA gives the string NULL
  for a pin without a net, and that is what the check now compares.

Read path model
---------------

- The first model took the difference at sae as the input current settling
  on the bitline load through the conveyor's input resistance,
  R_GATE (1 - exp(-T_BUILD / (R_IN c_bl))). The model testbench at tt
  (commit 14106ef with the first model bench) measured 32 mV at 0.1 pF and
  35 mV at 0.4 pF, a difference that grows with the load, which that
  equation cannot fit, and the testbench stopped there. The regeneration
  time fell instead, from 0.54 ns to 0.47 ns, because the latch draws its
  current from the bitlines. The model now takes the difference at sae as
  independent of the bitline load and the regeneration time constant as a
  straight line in it, and it came within 2.3% of the transistors at tt.

Replica timing
--------------

The runs named here are ``signoff sim`` of replica_access at the named
corner on the working tree before commit b149daf, and ngspice on the deck
that signoff wrote for that corner with crbl or one device width edited.

- The first replica started its word line as eq fell, with 60 fF on rbl, a
  0.6 um over 0.3 um detector and the chain's 0.6 um sae gate. Without wire
  loads it fired sae 0.784 ns after sense at tt (chain 0.674 ns). Once the
  wire loads estimated from the extracted read path were added it took
  1.026 ns, and det to sae alone took 0.19 ns. The cause of that 0.24 ns
  step was not isolated.
- A 1.2 um detector pull-up and 30 fF brought tt to 0.870 ns, but ss took
  1.480 ns from sense to sae and 3.256 ns of access, against the 3.0 ns
  limit. At ss eq fell 0.631 ns after sense, the replica word line rose
  0.166 ns later, rbl reached vdd/2 after another 0.248 ns, and det and the
  sae gate took 0.43 ns. Every step of the replica came after the whole eq
  hold. The word line now follows sense, so the discharge runs alongside
  the eq hold. The 1.2 um sae gate NMOS took 45 ps off at tt, a run made with
  the word line still on eq.
- With the word line on sense and 80 fF on rbl, the margin at sae at ff was
  22.6 mV (sae at 0.388 ns), below the chain's worst 23.4 mV. At 95 fF the
  ff margin was 31.6 mV, but the ss access was 2.981 ns. The 85 fF that
  stands gives 25.8 mV at ff and 2.911 ns at ss (commit 7af2bc6).

Leakage and sleep mode
----------------------

The runs named here are ``signoff sim`` of the leakage testbench at ff on
commit b56c08c with each change applied, schematic. That commit gives
3.68 nA a bit. One cell at ff splits it into 1.44 nA through the off
pull-up, 1.10 nA through the off access device and 1.06 nA through the off
pull-down, with about 0.08 nA of gate leakage.

- Sizing alone cannot reach 1 nA. The sg13_lv NMOS leaks more as its channel
  gets longer at 105 C (1.1 nA at 0.13 um, 10.5 nA at 0.5 um, both 0.15 um
  wide), and a narrower NMOS leaks about the same, so the off pull-down
  alone stays near 1.06 nA.
- A 0.15 um / 0.5 um pull-up brought the leakage to 2.50 nA a bit, but the
  weak pull-up lets the access device pull the high node toward the
  clamped bitline. The read noise margin fell to 73.5 mV at ff and 80.5 mV
  at fs, below 90 mV, so the change was dropped.
- Four group footers with a PMOS diode clamp raise the array ground in
  sleep, and the NMOS bodies went to the substrate. The ground settled at
  0.476 V and the leakage fell to 1.20 nA a bit, still above 1 nA, because
  the off pull-up leaks 1.0 nA even with its source bias.
- The first run of the footers read 0.12 nA over the testbench's old 10 to
  20 ns window. That figure was false, because the floating ground started
  at 0 V and the cells' leakage was still charging it. The window is now 15
  to 20 us, where the ground at ff has settled (an operating point agrees to
  four digits).
- The footers with a 0.6 um / 0.35 um pull-up gave 0.890 nA a bit with the
  ground at 0.422 V, and this design stands. The read noise margin rose to
  135.5 mV at fs, the write flip at ss slowed from 0.560 ns to 0.651 ns, and
  the access at ss went from 1.815 ns to 1.822 ns (schematic read path).

Exact loads
-----------

- The testbenches built the 1 pF data line and the bitline loads from the
  PDK's ``cparasitic``, which follows the capacitor corner, so ff ran 0.9 pF
  and 0.18 pF and ss 1.1 pF and 0.22 pF. With the loads divided by the
  corner's factor (access testbench, ``signoff sim`` on commit 56b7b08)
  ab_margin at ff was 0.0983 V against its 0.1 V row, and the access at ss
  2.919 ns (2.980 ns at 0.4 pF). The highest of A and B comes just before
  sae and grows with the bitline load (0.083, 0.108 and 0.160 V at 0.1, 0.2
  and 0.4 pF), because the bitline still settles from its precharge level
  and its current flows through P1 and P2 into the gating devices. The
  gating devices went from 0.8 um to 1 um, which gave 0.1237 V at ff and
  2.950 ns at ss (3.030 ns at 0.4 pF) in the same testbench.

Main job in a new folder
------------------------

- ``make array`` on a fresh clone stopped because no GDS was built, and in a
  folder whose path has capital letters the whole-macro testbench stopped
  with "the controller did not start". ngspice lowercases the d_cosim card,
  so the absolute path of the Icarus image named a file that does not exist.
  The target now builds the layout first, and the testbench runs ngspice in
  its run folder and names the image relative to it. ``make array`` on a
  fresh clone of commit 56b7b08 under a path with capital letters then ran
  through with 0 bit errors, code 0 on all four read paths and
  search_mismatches 0, in 589 CPU-s.

Finer trim
----------

The runs named here are ``signoff sim`` of the offset testbench with 20
mismatch samples a corner on the extracted read path, the 25 um drawing
with each trim drawn into it for the measurement.

- The old trim, with the two new rows (commit f9c2bb7): the step was 1.08
  untrimmed sigma at ss and 1.83 at ff (trim_step_sigma 0.92 and 0.55
  against at least 1.667), and the searched code left up to 1.47 steps at
  ss (search_offset_steps, at most 1.25). Its unit is a triode conductance
  whose step follows vdd - Vt, while the offset follows that step divided
  by vdd - Vt.
- A longer long device (2 um for 0.75 um), without mismatch: step over
  sigma 0.80 (ss) to 1.33 (ff). More than half of the step at ss did not
  scale with the length, because it came from the capacitance that an
  enabled switch adds and from the charge it kicks into A or B when it
  opens at sae, which grows over the corners faster than the offset.
- Units whose gate swings between vdd and a lower node, so that the step
  follows the swing: the enable pull-downs with their sources on that node
  could not pull the enables down at ss, the units stayed on through
  regeneration, and reads at full scale did not decide. Dropped.
- Units left on through regeneration with a 0.15 um / 8 um device to
  ground: 3 to 4 sigma a unit, since the long device loads the node while
  it regenerates. Dropped.
- The first measuring layout of the capacitive trim put all A units in one
  row and all B units in the other, and the enables' Metal3 jumpers crossed
  the B tracks only. The untrimmed offset without mismatch went to 1.04 uA
  at ss and 2.43 uA at ff. Mixing the rows and a jumper on A brought it
  back.
- Capacitive units at 0.45 um with B's wiring 0.6 fF above A's (commit
  0c31e70): trim_step_sigma 1.625 at tt (a step of 0.62 sigma), and the
  mean offset of 0.33 to 0.88 uA left trim_cover_positive at 0.008 Imin at
  sf.
- Capacitive units at 0.42 um with A and B balanced within 0.14 fF (commit
  80bce39): step over sigma 0.45 to 0.57 at every corner, search_offset_steps
  at most 1.23, and trim_cover_positive at sf -1.1e-5 Imin, every other row
  met. The window for the step is narrow, 3/7 of sigma (a range of seven
  steps covering three sigma) to 0.6, and a sigma from 20 samples has a
  standard error of about 16%, while every change of the layout draws the
  mismatch of every device anew.
- Swapping the trim's devices into an extracted netlist to explore dropped
  the wire of the unit nets and moved the untrimmed offset by 1.1 uA at ss.
  Editing the unit devices in place kept every capacitor.
- ``signoff sim`` runs the samples of a testbench on every core unless
  given ``-j``, and a testbench script edited during a run is used by its
  later samples.

Read path at the group's width
------------------------------

The stretch goal of 2.0 ns at ss was attempted three times in this stage,
each with the stage table of the readpath_access testbench (design notes,
Sign-off of the drawn read path). Figures are the read path alone, sense to
dl, and the access testbench, column select to dl, both at ss and extracted.

- The read path redrawn at the group's width (commit 8e2714e): 2.449 ns
  and 2.477 ns, with 727 ps from sense to sae and 1.07 to 1.09 ns of
  regeneration, because A and B still carried about 20 fF each.
- Half-width hold devices and wider output inverters on that drawing:
  2.359 ns alone, but ab_margin at ff fell under 0.1 V (below), so it was
  dropped.
- The second layout pass with the switched-capacitance trim (commit
  02f1af6): 2.295 ns and 2.349 ns, with A and B at 14.5 fF. Balancing the
  couplings into A and B then gave 2.280 ns and 2.333 ns (CI run of commit
  9bf7bfd). Regeneration stays near 0.98 ns against its 0.65 ns budget.

- Dummy fingers that closed the N1 and N2 diffusions were first drawn with
  their outer strip tied to the inner one (source and drain on A, gate on
  vss). netgen drops only a dummy whose every terminal is on one net, so LVS
  failed. The dummies are now off devices (drain on A or B, gate and source
  on vss), and the conveyor's schematic lists them as xdna and xdnb.
- A PMOS row with no source and drain track put its pSD onto the ntap of the
  vdd rail, which made a parasitic pnp in LVS and broke pSD.e and Cnt.g1 in
  DRC. An empty outer channel now keeps 0.55 um.
- A contact pad on a gate shared by an NMOS and a PMOS finger needs
  0.09 um2 of Metal1 (M1.d). The first pad grew vertically into the via of
  the next track, and it now grows along its own track.
- The first spacing check of the drawing script grew every net's shapes and
  looked for overlaps, which flagged diagonal spaces that the PDK's deck
  accepts. It now measures the Euclidean separation.
- Gate contact places were compared with a rounded value by equality and
  never matched, so the fallback put a contact beside a strap. They are
  compared within 1 nm now.
- A deliberate break in a placement table left no GDS in build/gds, and a
  second ``make layout`` ran the script again (``.DELETE_ON_ERROR`` and the
  script's own scratch folder).
- With twice the length on the build-up inverters the redrawn read path no
  longer missed 3.0 ns at ss, so the planted chain fault now types them at
  four times their length (0.88 um). Ten times their length (2.2 um) left the
  latch undecided inside the sense pulse, so the testbench measured nothing.

- Hold devices of A and B at half their width (6 um) and the output
  buffer's input NMOS at 2.5 um in place of 1.5 um, on the first redrawn
  read path: readpath_access at ss went from 2.449 ns to 2.359 ns, but
  ab_margin at ff fell to 0.082 V against its 0.1 V row (access testbench,
  exact loads), because the bitline step at column select again lifts A and
  B. Dropped. The input NMOS alone gave 2.415 ns on the read path alone but
  only 2.473 ns against 2.477 ns in the access testbench, whose worst read
  (dl falling) waits on the output latch's second stage, so it was not
  taken either.

- The second layout pass took the trim's A and B strips into their gate
  channel first, but at a 0.51 um finger pitch a switch's gate contact
  could not clear an A strap without reaching the reset finger's poly. The
  strips now drop into the outer channels, one track each side.
- Two contacts on adjacent tracks within about 0.4 um of each other left
  0.15 um between their Metal1 pads (trim select and bit inputs, the
  latch's an and qb, the chain's d1 and sense, the conveyor's A and B).
  Track orders now keep such nets two tracks apart.
- The conveyor regrouped around one channel (an NMOS-only pair under an
  NMOS and PMOS pair) left a vdd rail on top, on which the trim's NMOS units
  cannot sit, and the chain cannot go between the conveyor and the trim for
  the same reason. The conveyor keeps its two pairs.
- Removing the vss shield between the A and B tracks took 1.3 fF off A but
  raised A to B by 0.57 fF and the read path alone at ss from 2.335 ns to
  2.356 ns, later cuts more than recovered it. eqb extended as a shield
  between them added 1.2 fF to A and slowed the read path to 2.366 ns, and
  the saeb inverter moved beside the footer raised A, B and A to B, so both
  were undone. sae's column moved off the middle read 27 ps faster, but that
  came from 0.64 fF more on B than on A, an offset and not a gain, so it was
  rejected.
- With the faster read path the chain fault at four times the build-up
  length gave 3.00015 ns at ss, 0.15 ps over the limit, and five times left
  the latch undecided. The fault now types 0.99 um (four and a half times).
- The offset testbench on the second layout pass failed 21 of 100 samples
  with "no bracket after 12 trials": with a step of a third of the old one,
  a point several steps from its guess needs more reads to close to a tenth
  of a step, and where the margins gave a gain that kept each estimate
  short the search crept toward the point by a resolution a read. A
  switching point may now take 16 reads, and the least move on an estimate
  doubles with every further read of one decision.
- The first clean-clone CI run with 16 reads (commit 9e4db9c) still lost 3
  of 100 samples (ff sample 19, sf samples 19 and 20). At ff the full scale
  on A lay at -13.8 uA against a guess of -9.0 uA, since the step there is
  0.029 Imin against the 0.018 Imin expected, and the margins gave a
  gain that kept each estimate short. The least move on an estimate
  already doubled with every further read of one decision, but the point
  still needed 17 to 18 reads. A point may now take 24 reads, and the three
  samples then closed in 47 to 60 reads in all.

- On the second layout pass the wire on A and B was balanced in total
  (14.46 and 14.53 fF), yet the offset testbench without mismatch gave an
  untrimmed offset of -0.64 uA at tt, +1.46 uA at ss (2.1 trim steps) and
  +0.87 uA at ff, which pushed trim_cover_positive at ss below 0 in a run
  with mismatch. The nets that switch during a read coupled unequally into
  A and B (eq 0.36 fF more into A, sae and saeb each about 0.2 fF more into
  B), and the sign change across corners showed that the offset came from
  these kicks and not from a static load. An equalizer gate's Metal1 stub
  crossing B's track was most of eq's excess on B's side. The eq gates now
  reach their track in poly, eq's track runs as far on each side along A
  and B, and sae moved between A and B in the upper pair. That gave
  -1.10, +0.72 and +0.41 uA (commit e9962db).
- Shielding eq with saeb's track balanced every control net within
  0.05 fF but took 0.9 fF of eq coupling off each of A and B, and ff went to
  -2.67 uA. eq's common-mode kick matters at ff, so eq was put back beside
  A and B. Stretching eq's track along B only added 0.54 fF of eq to B and
  moved ff to +1.80 uA. Both were undone.
- Netlist trials on the extracted read path, outside signoff, gave the
  offset's sensitivity to 0.3 fF added between A and a net: eq -2.4, eqb
  +4.8, sae +2.1, saeb -7.9 and tail -1.4 uA at ss, and two to four times
  more at ff. At tt a few hundredths of a femtofarad between A and the
  output latch's q moved the offset by several microamperes, far from a
  smooth function, and that part of the tt offset is not explained.

Access under mismatch
---------------------

- sae was first timed with the rule of dl's edges, which gave 2.67 ns from
  sense to sae at ss instead of 1.04 ns. It is now timed on its own rising
  edge in both reads.
- ``signoff sim --samples 1`` is refused, so a quick trial of the testbench
  takes two samples.

Access at the slow corner
-------------------------

The runs named here are ``signoff sim`` of the access testbench at ss (and
ff where named) on commit b56c08c with each change applied, on the
schematic read path. Because every one of them, the baseline included, is
under 2.0 ns on the schematic (1.815 ns), each change was also applied to
the devices of the extracted read path with its drawn parasitics kept, and
that deck was run by hand at ss. Such an estimate leaves out the wire that
a redraw would add. The extracted baseline is 2.924 ns, so the drawn wire
adds 1.11 ns.

.. list-table:: Stages of the worst read at ss (dl falling, 0.2 pF)
   :header-rows: 1

   * - Stage
     - Schematic (ps)
     - Extracted (ps)
   * - column select to sense
     - 19
     - 23
   * - sense to sae (chain)
     - 563
     - 1062
   * - sae to the input inverter's switching (regeneration)
     - 640
     - 1103
   * - output latch
     - 188
     - 293
   * - buffer to dl at 50%
     - 405
     - 443

The chain's minimum-width long inverters carry 2 to 4.4 fF of drawn wire
each. During regeneration the winning node is charged only by P2 from
bitlines near 0.77 V, N1 and N2 stay off until it passes the NMOS threshold
(about 0.5 V at ss), and A and B each carry about 20 fF of drawn wire.

- Every chain device three times wider, lengths kept: 1.810 ns on the
  schematic, an estimated 2.45 ns extracted, but the bitline sensitivity
  rose to 10.42% on the schematic, over its 10% limit. Dropped.
- A cross-coupled PMOS pair from vdd on A and B (2 um each) under a 4 um
  header switched by the inverse of sae: 1.562 ns on the schematic and an
  estimated 2.419 ns extracted, with ab_margin 0.178 V at ff on the
  schematic and an estimated 0.109 V extracted. This is the largest gain
  met without a missed row, but it still misses 2.0 ns and needs the
  conveyor redrawn, so it was not taken into the design.
- Both together: 1.538 ns on the schematic and an estimated 1.979 ns
  extracted, but the faster release of eq lets the bitline step reach A
  and B at ff, and ab_margin fell to 0.038 V on the schematic (estimated
  0.047 V extracted) against its 0.1 V limit. Dropped.

Smaller single changes estimated on the extracted read path at 0.2 pF
gave 2.976 ns (wider P1 and P2, which lowers the bitline level to 0.70 V),
2.884 ns (input inverters at 3 um / 0.3 um), 2.574 ns (chain twice as
wide) and 2.850 ns (build-up inverters at 0.13 um with a 2 um eq
pull-down). The search testbench at ss (schematic) kept search_sign met
under all three attempts. The offset testbench with mismatch, the
whole-macro testbench and the model testbench were not run on them. The
2.0 ns goal at ss needs the read path redrawn with less wire on A, B and
the chain's nodes together with an eq hold that keeps ab_margin at ff,
which has not been done.

CI runs of the sleep mode
-------------------------

- The first CI run of the sleep mode (commit 6903860) failed twice. The
  whole-macro testbench did not list the footer among its cells, so ngspice
  found no footer subcircuit under the top. The footer is now listed.
- In the same run the chain fault of the read path's configuration failed to
  build, because the PDK's PCell library writes a fixed file name into the
  temp folder and deletes it again, and signoff built both faults of that
  configuration at once. Earlier runs passed by their timing. The layout
  script now gives each run a temp folder of its own.
