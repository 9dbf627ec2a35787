Design review
=============

The plan was reviewed before design work. Each finding is a concrete case
worked through the plan by hand, without simulation, and the plan was fixed
for each. A second review of the plan added the cases R1 to R5. A review of
the first macro, which read every block and ran its testbenches again at
single corners, added RV1 to RV4. The last column names the testbench or
test that covers each case, and the figures it gives are in the results
table of the numsense front page.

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
