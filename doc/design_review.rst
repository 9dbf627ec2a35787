Design review
=============

The plan was reviewed before design work. Each finding is a concrete case
worked through the plan step by step by reading, without simulation, and
the plan was fixed for each. A second review of the plan added the cases R1
to R5. A review of the first macro, which read every block and ran its
testbenches again at single corners, added RV1 to RV4. A review of the
built specification, which ran CI on a clean clone, the main job in a fresh
folder and single testbenches at corners outside CI, added RB1 to RB14, and
a review of the plan for the stage after it added TR1 to TR5. The last
column names the testbench or test that covers each case, and the figures
it gives are in the results table of the numsense front page.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Selecting a column steps its bitlines down from vdd by 0.3 V (ss) to
       0.7 V (ff, sf, fs). P1 and P2 start with a large Vsg and lift A and B
       toward the NMOS threshold, while a fast chain may already fire sae.
     - serious
     - The chain holds eq through the common-mode settling, and the sources
       of N1 and N2 are switched by sae.
     - access bench, figure ab_margin_v, project row ab_margin (at least
       0.1 V below the threshold of the corner)
   * - DR2
     - gm Rg of the input pair rises with temperature and passes 1 at sf and
       105 C, so the conveyor latches by itself while it senses.
     - serious
     - Design target gm Rg at most 0.8 at every corner.
     - stability bench, row sense_stability at every corner
   * - DR3
     - After a write only the clamp restores the bitline, which takes about
       3 ns on 0.2 pF, so the next read of another row in that column sees
       the written value.
     - serious
     - Precharge pair and equalizer in every bitline load, on while the
       clock is low.
     - access bench (each timed read follows a write of the opposite value
       into another row of the column), array bench sequence
   * - DR4
     - A data line that returned to idle made only one edge, so one value
       could not be timed, and the data was gone at the falling clock.
     - serious
     - The output stage holds its decision in a set-reset latch until the
       next read.
     - access bench times both values, array bench samples dl at the end of
       each read
   * - DR5
     - The code found on column 0 serves columns 1 to 3. Clamp threshold
       error turns into input current through the clamp conductance, about
       30% of a cell at three sigma with small clamps.
     - serious
     - Each clamp has at least 1 um2 of gate area.
     - offset bench, residual after trim on all four columns, worst column
   * - DR6
     - The offset bench as first planned took 3 to 7 minutes a sample.
     - serious
     - One ngspice session a sample on the read path without cells. Every
       switching point is bracketed by transient reads that stop once the
       output latch is set, and the DC balance is no longer used (it moved
       2 to 10 times further than the latch decision, and the wrong way at
       fs).
     - offset bench, CPU time a sample on the front page
   * - DR7
     - Read cycles of 3.4 ns left a 1.7 ns read phase, and a fault aimed at
       the whole-circuit bench reran it at every corner.
     - serious
     - 5 ns read and 3 ns write cycles, faults aimed at short benches.
     - array bench, CPU time and CI wall time on the front page
   * - DR8
     - The noise margin row takes mean minus 3 sigma over 30 samples, whose
       own spread is about 0.43 sigma, so a cell designed to exactly 90 mV
       passes or fails on the seeds.
     - serious
     - Design target 110 mV at fs, 1.08 V, 105 C.
     - snm bench, row read_snm, margin in the results table
   * - DR9
     - Array supply current misses the bitline leakage path through the
       access device.
     - minor
     - The figure is the current into the array ground with the word lines
       off.
     - leakage bench
   * - DR10
     - The middle rows of 16 are 7 and 8, not 5 and 10.
     - minor
     - Rows 0, 7, 8 and 15.
     - array bench
   * - DR11
     - With a data line that returned to idle, a run of equal values was the
       worst power pattern.
     - minor
     - Resolved by DR4, so alternating data is the worst pattern.
     - power bench uses alternating data
   * - R1
     - A current sweep of the conveyor has one solution for any gm Rg, so it
       shows no hysteresis even when the conveyor is unstable. Feeding
       through the clamps hides it as well.
     - serious
     - The stability bench sweeps the input difference as a voltage on cbl
       and cblb from a low source impedance, and converts the hysteresis to
       current with the gm of P1.
     - stability bench
   * - R2
     - A calibration controller clocked on the rising edge changes the trim
       code during the read that uses it, and cuts sense and word line
       pulses short.
     - serious
     - cal_code, cal_re and wloff change only on the falling edge, and dl is
       sampled on the rising edge after each read, with no read in that
       cycle.
     - array bench follows this timing, and the logic bench checks the
       controller (row logic_bench)
   * - R3
     - A trim sign reversed in the controller and its model passes every row,
       because the offset row picks its own best code and nominal devices
       leave no bit errors.
     - serious
     - The trim code table in the design notes fixes trim3 against dl. A
       search testbench runs the successive approximation on the transistor
       read path with a known offset of each sign injected, and counts a
       final code that adds to the offset.
     - search testbench, project row search_sign; the logic bench counts a
       controller code that adds to the offset on the model (row
       logic_bench, planted fault cal_trim_sign.patch)
   * - R4
     - No row compares the trim range with the three-sigma untrimmed offset,
       so a range that covers only two sigma passes at 20 samples.
     - serious
     - Project rows for the trim range less and plus the signed untrimmed
       offset, each at least 0 at three sigma.
     - offset bench, rows trim_cover_positive and trim_cover_negative
   * - R5
     - The own measurement of LU.b and the wide-metal spacing that the
       specification asks for beside the kit's DRC was dropped from the plan.
     - serious
     - A short klayout.db script measures both rules on the drawn read path.
     - rule script layout/rules.py on every drawn cell in CI, with tests on
       shapes just inside and just outside each limit
   * - RV1
     - The trim barely moved the latch decision, and at fs it moved it the
       wrong way, so the search ended on code 15 on every read path at fs.
       The offset testbench picked its best code from the DC balance step,
       which hid this. The cause is the disabled units: their long device
       was switched off by saeb while its inner node floated, and the
       channel charge drove that node below ground, so the device drained
       the node it hangs on after sae.
     - serious
     - A unit is now a minimum switch on A or B with a long device below
       it whose gate is on vdd, so no node floats and no unit device
       switches at sae. The switch is enabled by a NOR3 of its code bit,
       trim3 and sae, so it lets go of its node together with the gating
       devices. Trim steps and the best code come from transient
       switching points.
     - offset testbench, project rows offset_residual and offset_search
       over 20 samples at every corner (both failing on the first trim, see
       the design failures), trim_cover_positive and trim_cover_negative;
       search testbench, row search_sign
   * - RV2
     - CI took about 380 CPU-minutes, which a 2-core machine cannot run in
       CI's 120 minutes.
     - serious
     - Relaxed simulator settings only on the benches where a recorded run
       against the fine settings shows every row's figure moving by less
       than 5% of its limit, and a faster offset testbench at the fine
       settings.
     - CPU time of each testbench and the CI wall time on the front page,
       from the clean-clone run
   * - RV3
     - ab_margin was unmet at ff (0.036 V against 0.1 V at 0.4 pF). The
       0.7 V bitline step at column select lifts A and B through P1 and P2
       faster than the 2 um hold devices can sink it.
     - serious
     - Hold devices of A and B six times wider (12 um), after two attempts
       that fell short (see the design failures).
     - access testbench, project row ab_margin at every corner
   * - RV4
     - coldec turned the precharge on about 0.24 ns (tt) before the column
       was deselected at the falling clock.
     - minor
     - Selects are gated by the clock itself and drop as it falls, and the
       precharge waits for a delayed copy of the clock.
     - decoders testbench, project row break_before_make (deselect to
       precharge on at least 0 at every corner)
   * - RB1
     - The testbenches built the specification's loads from ``cparasitic``,
       which follows the capacitor corner, so ff ran 0.18 pF bitlines and a
       0.9 pF data line and ss 0.22 pF and 1.1 pF. At exact loads
       ab_margin at ff was 0.098 V against 0.1 V.
     - serious
     - Every testbench divides the specification's loads by the capacitor
       corner's factor, so they hold at every corner, while estimated wire
       loads still follow it. The gating devices of A and B went from
       0.8 um to 1 um to restore ab_margin at ff.
     - access testbench at exact loads, project row ab_margin at every
       corner (the run before the fix is in the design failures)
   * - RB2
     - Access at ss was 2.933 ns against 3.0 ns, and 3.02 ns at 0.4 pF. The
       drawn wire added 1.1 ns, because A and B carried about 20 fF each
       against 5 fF planned, the chain's nodes 2 to 4.4 fF and sae 16.8 fF.
     - serious
     - The read path is redrawn to the wire budget, A and B symmetric with
       a vss track between them, the chain's inverters abutted.
     - access row and the stretch row at ss, project row access_heavy
       (0.4 pF at every corner), the wire table of ``make wires`` in the
       design notes, the stage table of the readpath_access testbench
   * - RB3
     - The read path was 25 um wide while its column group (four columns
       and a replica column of a cell about 3.65 um wide) is about
       18.3 um, so it could not abut the array.
     - serious
     - The bit cell is drawn as a leaf to set the pitch, and the read path
       is drawn to the group's width.
     - DRC and LVS of the bit cell (signoff/bitcell.toml), the group
       floorplan and the read path's width in the design notes
   * - RB4
     - The trim step was 1.1 to 1.9 times the untrimmed sigma, so the
       searched code left a spread only 13 to 17% below the untrimmed one,
       and switching points were resolved to a third of a step at ss.
     - serious
     - A trim step near half the untrimmed sigma at every corner, with the
       range still covering three sigma and the mean, and switching points
       resolved to a tenth of a step.
     - offset testbench, project rows trim_step_sigma (mean step at most
       0.6 of the untrimmed sigma) and search_offset_steps (offset at the
       searched code at most 1.25 measured steps), trim_cover_positive and
       trim_cover_negative
   * - RB5
     - At ss a calibration read of an input within about 4 uA does not
       decide within the 2.5 ns high phase of a 200 MHz clock, and dl keeps
       the last decision, so the search works on stale decisions. The
       offset and search testbenches read with a 6 ns sense.
     - serious
     - A calibration timing at which a quarter-step input decides at every
       corner, used by the controller and the testbenches.
     - not covered yet, listed in signoff/pending
   * - RB6
     - replica_access is timed from sense, not from column select, its
       margin row takes no mismatch, and the replica's word-line inverters
       carry no wire load.
     - serious
     - The replica timed from column select through coldec, with wire
       loads and mismatch samples on its margin row.
     - not covered yet, listed in signoff/pending
   * - RB7
     - The stability testbench biases the conveyor at its level with eq
       on, where gm Rg is 0.46 at ff, while between eq falling and sae it
       is 0.78 to 0.91 at ff with 0.4 pF.
     - serious
     - Bias at the build-up level found in the testbench's own run, and a
       row on gm Rg.
     - not covered yet, listed in signoff/pending
   * - RB8
     - The model's fit points and compared point lie on one line, so the
       comparison interpolates and a model without its load terms passes,
       and it is never compared at small inputs.
     - serious
     - Fits off the compared line, and rows on the slopes and on the
       decision time at small inputs.
     - not covered yet, listed in signoff/pending
   * - RB9
     - ``make array`` on a fresh clone stopped because no GDS was built, and
       in a folder whose path has capital letters the whole-macro testbench
       stopped because ngspice lowercases the controller image's path in
       the d_cosim card.
     - serious
     - ``make array`` builds the layout first, and the testbench runs in its
       run folder and names the image relative to it, in lower case.
     - ``make array`` on a fresh clone under a path with capital letters
       (design failures), and ``.ci/run`` on a clean clone under such a path
   * - RB10
     - rowdec's word-line enable is the clock alone, so a clock pulse in
       sleep raises a word line over the floating array ground.
     - serious
     - Gate the word-line enable with wake.
     - not covered yet, listed in signoff/pending
   * - RB11
     - In the drawn read path each dummy was a PCell on its own island, N1
       and N2 ended at different distances from the active edge, P1 had two
       islands and P2 one, and the trim units were not common-centroid per
       bit.
     - minor
     - Four identical P islands, dummies on the same diffusion, N1 and N2
       as ABBA-BAAB, the A and B units of each bit side by side.
     - layout picture and LVS of the read path, the offset testbench
       without mismatch on the extracted read path (design notes)
   * - RB12
     - The layout script was 660 lines of channel tracks and jumpers with
       absolute places, its spacing check saw no active and no shapes
       across the hierarchy, and it wrote every GDS before failing, so a
       second ``make layout`` did nothing.
     - minor
     - A shorter script with a placement table per block, Activ in its
       check, and no GDS left after a failure.
     - ``make layout`` after a deliberate break (design failures)
   * - RB13
     - This table said the plan was worked through "by hand", the design
       failures gave a stale layout offset, the routed controller table
       predated the last change to the controller, read power left out the
       shared drivers, and the logic testbench's 12-cycle bound let a slower
       controller pass.
     - minor
     - The wording, the offset note and the routed controller table are
       mended. Read power and the logic testbench's bound are open.
     - this table and the design failures; read power and the logic bound
       are listed in signoff/pending
   * - RB14
     - Offset and trim figures taken with precharge off read as the
       macro's; read power's scope and the model's defaults were misstated.
     - minor
     - Each document says what its figures hold for.
     - datasheet, design notes, README, calibration note
   * - TR1
     - The first draft of the stage added the whole macro in replica mode,
       twenty replica mismatch samples and the group's configuration on the
       access testbench, about 55 CPU-minutes over the 180 of CI.
     - serious
     - Replica mismatch and any second mode are make targets outside CI
       until savings make room, and a configuration of a drawn group takes
       its row on a short testbench.
     - CPU table of the front page from the clean-clone run; the replica
       part is not covered yet (signoff/pending)
   * - TR2
     - The first access budget (1825 ps) was below the read path with no
       wire at all, and the buffer nets had no wire target.
     - serious
     - A budget of 1875 ps from a run at the wire targets, with targets for
       the buffer nets, and a change to regeneration adopted only with
       ab_margin at ff shown at exact loads.
     - stage table of the readpath_access testbench and the wire table in
       the design notes; access testbench at exact loads
   * - TR3
     - The first draft ran the replica mode in the macro at tt and ss only,
       while its margin is lowest at ff.
     - serious
     - The replica replaces the build-up delay only once it meets every
       row at every corner.
     - not covered yet, listed in signoff/pending
   * - TR4
     - A search counted as failed when it ends more than one step from
       balance would fail a read path that meets the quarter-step
       resolution.
     - serious
     - Count only searches that end further than one code gap plus a
       quarter step from balance.
     - not covered yet, listed in signoff/pending with RB5
   * - TR5
     - A group with a replica column is about 18.3 um wide, not the 14.6 um
       of four columns, and the footer was not placed, so a read path drawn
       at 14.6 um would grow taller and lengthen A, B, sae and eq.
     - serious
     - The group's contents and width are settled before the read path is
       redrawn.
     - group floorplan in the design notes

Before the new trim was built, its proposal was read against the
specification and the design notes, and its access and offset were run at
tt, ss and fs on the read path (schematic runs of the access and offset
testbenches on commit d9e9588 with each form of the unit). The proposal
placed the long device on A or B with its gate on vdd and the switch below
it. That loads A and B with fourteen long-device drains whatever the code,
and slowed the access at ss from 2.07 ns to 2.41 ns. With the switch on the
node and the long device below it, the access at ss was 2.28 ns and at tt
1.35 ns, so the units were built that way. The same reading found that the
enable nets needed their wire loads and a release aligned with the
conveyor's saeb (at ss, ena2 fell 131 ps after sae against 97 ps for saeb),
so the sae pull-downs of the enable gates are sized for the gates that each
one drives.
