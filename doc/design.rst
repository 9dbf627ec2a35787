Design notes
============

numsense senses the SRAM cell current with a positive-feedback current
conveyor. P1 and P2 take the column bitlines (cbl, cblb) on their sources and
have their gates cross-coupled to the opposite drain node (B and A). Triode
NMOS gating devices hold A and B near ground while the conveyor senses, so the
cell current appears as a small voltage difference between A and B. When sae
rises the gating devices turn off, the footer of the cross-coupled NMOS pair
N1 and N2 turns on, and the four devices regenerate as a latch.

Selecting a column steps its bitlines down from vdd by 0.3 V (ss) to 0.7 V
(ff), and P1 and P2 pass that step on to A and B. While eq is high, two
12 um NMOS hold A and B at ground, so they stay well below the NMOS
threshold until sae (ab_margin).

Net names
---------

SPICE has no buses, so a bus bit is written as the bus name and the bit
number with no brackets (``bl0`` ... ``bl15``, ``trim3``). Ports are listed
in the order of the tables below, lowest bit first within a bus.

.. list-table:: Block ports
   :header-rows: 1

   * - Block
     - Ports
   * - halfcell
     - bl wl in out vdd vss
   * - bitcell
     - bl blb wl vdd vss
   * - array
     - bl0..bl15 blb0..blb15 wl0..wl15 vdd vssa
   * - blload
     - bl blb pcb vdd vss
   * - colmux
     - bl0..bl3 blb0..blb3 csb0..csb3 wcs0..wcs3 cbl cblb wbl wblb vdd vss
   * - wdriver
     - din wbl wblb vdd vss
   * - conveyor
     - cbl cblb a b sae eq vdd vss
   * - trim
     - a b trim0..trim3 sae vdd vss
   * - chain
     - sense sae eq vdd vss
   * - outbuf
     - a b dl vdd vss
   * - readpath
     - cbl cblb sense trim0..trim3 dl vdd vss
   * - rowdec
     - a2..a5 wlen wloff wl0..wl15 vdd vss
   * - coldec
     - a0 a1 clk re we csb0..csb3 wcs0..wcs3 pcb sense vdd vss
   * - trimsel
     - cal0..cal3 ovr0..ovr3 ovr_en trim0..trim3 vdd vss
   * - numsense
     - a0..a5 clk re we din0..din3 dl0..dl3 wloff ovr_en ovr_code0..ovr_code15
       cal_code0..cal_code15 wake vdd vss vssa
   * - footer
     - vgnd wake vss

Read path j takes bits 4j to 4j+3 of ovr_code and cal_code, with bit 4j+3
as its trim3.

Data polarity
-------------

The cell stores 1 when its node on the bl side is high. A stored 0 sinks the
cell current from bl, so less current reaches node A through P1, B wins the
latch and dl goes low. A stored 1 sinks it from blb, A wins and dl goes high.
The data line holds its value between reads.

Trim code
---------

Each trim unit is an NMOS switch (0.42 um / 0.13 um) from A or B to a small
diffusion node, and a reset device of the same size that holds that node at
ground while the unit is off. An enabled unit adds the capacitance of that
node and of the two channels to A or B for the whole read, which holds back
the node's rise as cell current on that side would. The step follows the
conveyor's own charging of A and B, so it tracks the untrimmed offset over
the corners far better than a conductance to ground, whose step grows with
vdd - Vt (step over sigma 1.08 at ss and 1.83 at ff with the old unit,
0.45 to 0.57 at every corner with this one, see the design failures). The
enables are static: each is a NOR2 of its inverted code bit and trim3 (or
its inverse on the B side), with an inverter for the reset gate, so no
device of the trim switches during a read and sae reaches no device of the
trim. The trim keeps sae as a port.

.. list-table:: Trim code against the decision
   :header-rows: 1

   * - trim3
     - Node loaded by trim2..trim0
     - Pushes the decision toward
     - Chosen when dl at code 0 is
   * - 0
     - A
     - dl = 0
     - 1
   * - 1
     - B
     - dl = 1
     - 0

trim2, trim1 and trim0 switch 4, 2 and 1 unit devices. The search sets trim3
from the decision at code 0. It then sets trim2, trim1 and trim0 in turn and
keeps each one unless the decision flips from the decision at code 0.

Trim measurement
----------------

The offset testbench finds every switching point from transient reads of
one read path with the bitline loads and column mux of its group and no
cells. Precharge is held off, so the bitlines sit at the clamp level with
the current flowing before each read. The macro's reads start from
precharged bitlines, and their trim step and offset are not those of this
testbench. A read injects a current on the bitline of one column, positive
when it is sunk from bl as a stored 0 does, and stops once one of the output
inverters has switched, which is the decision that the output latch keeps.
The switching point is the injected current at which the decision goes from
A (dl = 1) to B. It is bracketed by two reads a tenth of the measured trim
step apart. Code 0 and the two full scales (codes 7 and 15) are first
bracketed to a tenth of the step that the design expects (0.018 Imin, under
the smallest measured), the step is taken from them, and a point is closed
further only where the measured step is smaller. Imin is
the smallest read current of the 128 half cells of a group with the
bitline at the conveyor's input level. The margin V(A) - V(B) after sae
only places the reads. The search reads its four decisions at zero input,
following the code table above. Code 8 is taken as code 0, since both
leave every unit off.

.. list-table:: Figures of the offset testbench (s is a switching point)
   :header-rows: 1

   * - Figure
     - Definition
   * - offset_untrimmed
     - s at code 0 on column 0
   * - trim_range_a, trim_range_b
     - s(0) - s(7) and s(15) - s(0) on column 0
   * - trim_step
     - (trim_range_a + trim_range_b) / 14, negative for a trim that moves
       the decision against the code table
   * - trim_cover_positive, trim_cover_negative
     - (trim_range_a - s(0)) / Imin and (trim_range_b + s(0)) / Imin
   * - best code
     - the code with s nearest zero on column 0, among code 0, the code
       that the search found and, where neither lies within half a step,
       the two codes whose s a straight line through s(0) and the full scale
       of each side puts nearest zero
   * - offset_trimmed_ratio
     - largest \|s\| of the four columns at the best code, over Imin
   * - residual_steps
     - \|s\| of column 0 at the best code over \|trim_step\|
   * - offset_search_ratio
     - \|s\| of column 0 at the code that the search found, over Imin
   * - untrimmed_steps
     - s(0) over \|trim_step\|, whose sigma over the samples is the untrimmed
       sigma in steps (row trim_step_sigma, at least 1/0.6)
   * - search_offset_steps
     - \|s\| of column 0 at the code that the search found, over
       \|trim_step\|

Input timing
------------

Every cycle starts on the rising clock edge. The macro samples a0 to a5,
re, we and din0 to din3 while the clock is high, so they must change on the
falling edge of the cycle before. The data line is valid at the end of the
read cycle, so it is sampled on the next rising edge. A read that takes
3.0 ns does not fit in the 2.5 ns high phase of a 5 ns cycle, which is why
the decision is held in the output latch and not sampled on the falling edge.

During calibration the trim code that the read path uses (cal_code, or
ovr_code with ovr_en high) and wloff must also change only on a falling edge,
and the read that follows a code change must leave one idle cycle before
it in which dl of the last decision is sampled. The calibration controller
follows this timing.

Calibration controller
----------------------

numsense_cal (``rtl/numsense_cal.sv``) searches the four read paths at once
with every word line off. It reads at code 0 and sets trim3 to the inverse
of that decision, then tries trim2, trim1 and trim0 in turn and keeps each
one unless the decision flips from the one at code 0. Every decision takes
two cycles, a read cycle and an idle cycle whose rising edge samples dl, so
a search takes 8 cycles from the falling edge that starts it to cal_done.

.. list-table:: Ports of numsense_cal
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - the macro clock (200 MHz)
   * - rst_n
     - in
     - asynchronous reset, active low, clears every output
   * - cal_start
     - in
     - a search starts on the falling edge that finds it high after it was
       low on the falling edge before
   * - dl[3:0]
     - in
     - data lines of the four read paths
   * - wloff
     - out
     - high through the search, holds every word line off
   * - cal_re
     - out
     - re of the macro for each search read
   * - cal_code[15:0]
     - out
     - trim code, bits 4j to 4j+3 for read path j
   * - cal_busy
     - out
     - high from the falling edge that starts a search to the one that ends it
   * - cal_done
     - out
     - high from the end of a search until the next search starts or a reset

wloff, cal_re and cal_code change only on the falling edge, and dl is
sampled in the controller on the rising edge. A cal_start held high runs
one search, and a cal_start raised during a search is ignored. The code
stays unchanged while cal_done is high.

The logic testbench (``benches/logic.py``) runs two Icarus testbenches and
gives the rows logic_bench and logic_reset. ``cal_tb.sv`` places 54 copies of
the controller, each with four read path models (216 offsets at the trim
steps of the typical, slow and fast corners). The offsets take both signs,
lie on every step boundary and 0.2 uA to each side of it, and run out to
20 steps. Every copy holds offsets of both signs on its four paths. The
testbench drives the reset, start and wait sequences of a user, with a reset
during a search, a held cal_start and a cal_start during a search. It counts
these failures:

- a code that differs from the ideal search of the model's offset and steps,
  or that adds to the offset. Code 8 counts as code 0. Either neighbour is
  accepted within 0.1 uA of a decision boundary, because the model does not
  resolve an input of less than about 33 nA within the 2.5 ns high phase
  (default parameters), and such a read leaves dl as it was.
- wloff low in a search read, a read in the cycle that samples dl, or a read
  outside a search
- a change of cal_code, cal_re or wloff away from a falling edge, other than
  under reset
- an output away from its reset value under reset, or unknown after it
- cal_busy and cal_done together, a search that is not 4 reads, ends
  without cal_done or passes 12 cycles, a code that moves while cal_done is
  high, and a count of ended searches that differs from the sequence

``cal_reset_tb.sv`` counts unknown output bits on both clock edges from the
assertion of rst_n, through its release and the first search, with dl
unknown until the first read. ``make calibration`` runs the same controller
on 1,000 drawn offsets a corner, and the note on calibration gives the
result.

Controller in the whole-macro testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array testbench (``benches/function.py``) runs the controller's RTL
inside its ngspice run, in Icarus through the XSPICE d_cosim model. The
testbench compiles ``benches/cal_cosim.sv`` and ``rtl/numsense_cal.sv`` with
``iverilog -g2012`` into its run folder first. cal_cosim packs the ports into
one input and one output vector, and it also holds the one line that stands
for the user's wiring: the macro's re is cal_re while cal_busy is high and
the testbench's own re otherwise.

.. list-table:: Signals between the macro and the controller
   :header-rows: 1

   * - Signal
     - Path
   * - clk, dl0 to dl3, rst_n, cal_start, user re
     - adc bridges at vdd/2, 10 ps delay
   * - cal_code0 to cal_code15, re, wloff
     - controller output delay 100 ps, dac bridges with 50 ps edges, then
       the bench drivers into the macro pins
   * - cal_busy, cal_done
     - dac bridges only, saved for the checks

The run holds rst_n low for its first nanosecond and cal_start high from the
start to the second falling edge, so the search starts on the falling edge
of the first clock cycle. It then takes the eight cycles of the search (read
and idle, four times) with every word line off, and ends 1 ns after the
falling edge that should end the search. The testbench fails there unless
cal_busy was high in the first search read and cal_done is high with
cal_busy low. An XSPICE instance about doubles the time points of a whole
run (see the design failures), so the writes and reads go into a second
run of the same macro without the controller, in the same ngspice session
and from the same initial cell states (all 0, as at the start of the first
run). The controller's final codes, read from the cal_code nets, are set on
ovr_code there, and the writes and reads go through the override pins as
before.

The Python search (``numsense/search.py``) is kept as a reference. From dl
at the rising edges that start the idle cycles, the same edges at which the
controller samples, it computes the code of each of the four reads and the
final code. search_mismatches counts the read paths on which any of these
differs from the cal_code nets at the start of each read and at the stop,
and the project row array_search holds it to 0.

With the two runs (``signoff sim signoff/numsense.toml array``, trap,
reltol 1e-3, 200 ps, commit f66e82d) the controller found code 0 on all four
read paths at tt and at ss, the same codes as the Python search of the CI
run of commit 953e282, with 0 bit errors, 104 timed reads and
search_mismatches = 0. The worst access was 1.854 ns at tt and 2.907 ns at
ss, in 730 and 704 CPU-s (the search run took 168 CPU-s of the 730), against
608 and 591 CPU-s for the single run of that CI run. The earlier single run
with the controller in it took 1,248 CPU-s at tt (commit 9bde289).
A copy whose controller never ends its search (the test for step 3 made
false) stopped at 45.5 ns with exit status 1 and "the controller did not
raise cal_done within its 8 cycles" (same command with ``--samples 0``).

Read path model
---------------

``model/numsense_readpath.sv`` is a real-number model of one read path from
sense to dl. A read starts when sense rises. The chain raises sae after
T_SAE, and the latch then regenerates from the difference that the input
current has built between A and B.

.. list-table:: Model equations
   :header-rows: 1

   * - Quantity
     - Equation
   * - input current
     - i = i_read + OFFSET - n STEP_A (trim3 = 0) or + n STEP_B (trim3 = 1),
       n = 4 trim2 + 2 trim1 + trim0
   * - difference at sae
     - dv0 = R_GATE i
   * - regeneration
     - t_regen = (TAU_0 + TAU_BL c_bl) ln(SWING / abs(dv0))
   * - output
     - T_RISE + R_RISE c_dl for a rising dl, T_FALL + R_FALL c_dl for a
       falling one
   * - access
     - T_SAE + t_regen + output delay, and dl takes the sign of dv0

A read that has not regenerated when sense falls is lost, since the chain
resets the latch, and dl keeps its value. An exact tie resolves to 0. The
parameters are given at elaboration. The model testbench passes the fit of
its corner, and the datasheet lists each corner's fit.

The difference at sae does not depend on the bitline load, because the
conveyor holds both bitlines at one level and the cell current flows into
A and B without moving them. At tt it was 32 mV at 0.1 pF and 35 mV at
0.4 pF (model testbench in the CI run of commit 6dc5c82). The bitline load acts on the
regeneration instead, because the latch draws its current from the
bitlines, and the model takes that as a time constant that is a straight
line in the bitline load.

The model testbench (``benches/model.py``) runs one column of a group (two
cells, bitline load, column mux) and the read path with the bench drivers,
as the readpath_access testbench does, and times a rising and a falling dl
from sense. It fits the model at 0.1 pF on the bitlines with 0.5 pF on dl
and at 0.4 pF with 2 pF, runs the model in Icarus, and compares both edges
at 0.2 pF and 1 pF with the transistors (row model_access, the worst edge).
SWING is vdd/2, R_GATE is the mean difference at sae over the cell current
of one half cell at the bitline level, each fit point gives its regeneration
time constant, and each edge's output delay is a line through its two
data-line loads. The read path in this testbench is the extracted layout,
and the testbench says so in its log. The project row model_access_time
holds the model's own access at the compared point to 3.0 ns.

The planted chain fault (build-up inverters at twice their length) moves
the model with the transistors. In the fault run of the CI run of commit
6dc5c82 the sense-to-sae delay at ss went from 1.040 ns to 1.305 ns, and
the model's access from 2.816 ns to 3.076 ns (transistors 2.877 ns to
3.120 ns), so the row model_access_time fails at ss.

Changes to the block ports
--------------------------

- The top brings the array ground out as its own port vssa, after vss. The
  leakage figure is the current into that net, and on the chip it is joined
  to vss at the macro edge.
- The top has a wake input before vdd. The array's own ground (vgnd) reaches
  vssa through four footers, one a column group, which wake turns on (see
  Sleep mode).
- The half cell's NMOS bodies sit on the substrate (node 0) and no longer on
  its vss port, because in sleep the cell's ground rises and the bodies of a
  bulk NMOS cannot follow it.
- The top and blload have a parameter cbl (default 0.2 pF), the bitline load
  that the specification gives for a full-size tag macro bitline. It stands
  in blload as the PDK's wire capacitor on bl and blb, so the benches can run
  0.1 and 0.4 pF as well.
- rowdec's wlen is the clock at the top, so a word line is up only while the
  clock is high.
- coldec breaks before make. The read and write selects are gated by the
  clock itself and drop as it falls, and the precharge (pcb low) waits for
  a delayed copy of the clock, so it comes on after csb, wcs and the word
  line are down. The decoders testbench measures that gap after a read and
  after a write (row break_before_make).

Sleep mode
----------

The bit cells leak about 3.1 nA a bit at ff (1.32 V, 105 C) when idle, in
three nearly equal parts through the off pull-up, the off pull-down and the
off access device. A sleep mode raises the array ground so that every one of
these devices sees a negative gate-source voltage, a smaller drain bias and,
for the NMOS, a reverse body bias. The source bias alone leaves the off
pull-up near 1 nA, so the pull-up is also made longer (0.6 um / 0.35 um). At
that size it has about 93% of the minimum device's drive and 46% of its
leakage at ff.

Each column group has a footer (10 um NMOS between vgnd and vssa, gate on
wake) and a clamp (0.15 um / 8 um PMOS diode from vgnd to vssa). With wake
high the footers carry the read currents of the row's 16 cells with about
10 mV of drop. With wake low the ground floats up until the cells' leakage
meets that of the footers and clamps. The clamp sets that level where the
leakage is small (cold). Without the clamps an operating point at ss puts the
ground at 0.661 V (outside CI, with the cells and footers of commit 2ebdd07),
above the 0.5 V at which the hold margin is taken. A cell keeps at least 0.67 V across it at every
corner.

Sleep needs clk low, so the bitlines stay precharged and every word line is
off, and wake must be high for one clock period before the first access.

.. list-table:: Sleep mode at each corner (schematic)
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
     - sf
     - fs
   * - settled array ground in sleep (V)
     - 0.304
     - 0.349
     - 0.422
     - 0.404
     - 0.338
   * - leakage a bit in sleep (nA)
     - 0.012
     - 0.0007
     - 0.890
     - 0.343
     - 0.183
   * - leakage a bit awake and idle (nA)
     - 0.042
     - 0.0037
     - 3.09
     - 0.463
     - 0.890

The table comes from operating points of the leakage testbench's run deck
(``signoff sim`` at each corner, with the cells and footers of commit
2ebdd07), with the cell states given as nodesets in place of the transient
and wake held low or high. At ff the operating point agrees with the testbench's transient to
four digits. The testbench itself gives the sleeping ground's current over
15 to 20 us, which at ff is the settled figure (rows leakage_stretch and
sleep_ground). At tt and ss the ground needs milliseconds to settle, so the
testbench's figure there is not the settled one, and signoff takes these
rows at ff only. The same testbench raises wake at 20 us and times the
ground's return to within 10 mV of vss (row wake_time, at most one 5 ns
clock period).

Retention is checked by the snm testbench, which also opens a cell with its
word line off, its bitlines precharged and its ground forced to 0.5 V,
above every settled level in the table, and takes the hold margin over the
same 30 mismatch samples as the read margin (row sleep_hold_snm, at least
90 mV at three sigma, the read margin's limit).

The access, power and whole-macro testbenches hold the footer awake under
their cells. The offset and search testbenches and the model testbench still
tie the cells' ground to vss, so their minimum read current does not see the
footer's 10 mV. A run of one half cell at ss outside CI, with the bitline at
0.8 V, gave 28.46 uA with the ground at vss and 27.22 uA with it at 10 mV, so
the offset row's reference current is about 4% high there.

Junction areas
--------------

Schematics leave as, ad, ps and pd at zero, so the PDK's device subcircuits
compute them from the finger geometry. A run of the offset testbench at tt
shows them on P1 of the read path (as = 1.36 um2, ad = 0.76 um2, source
junction capacitance 1.12 fF).

Threshold for the A and B margin
--------------------------------

The access testbench takes the NMOS threshold of each corner from a device of
the N1 size (2 um / 0.3 um, two fingers) at 50 mV drain bias. The tangent of
its drain current at the highest transconductance meets zero current at
Vgs0, and the threshold is Vgs0 less half the drain bias. The CI run of
commit 2f2cbdd gave 0.38 V (tt), 0.49 V (ss), 0.26 V (ff), 0.35 V (sf) and 0.29 V
(fs). A constant-current threshold at 100 nA per square reads 0.1 V lower,
which would tighten the margin further.

Bit cell
--------

The bit cell is the project's own 6T cell of spice/bitcell.spice, drawn by
``layout/bitcell.py`` from plain layers with ``klayout.db``. It is 4.13 um
wide and 1.41 um tall (5.82 um2 at the abutment pitch) and abuts mirrored on
every side. Each half has one NMOS column (the access device and the
pull-down on one diffusion) and one PMOS column, with horizontal poly gates.
The cross-coupling is on Metal1. bl, blb, vdd and vss run vertically on
Metal2, and the word line crosses on Metal3 with vss and vdd on the cell's
top and bottom edges. Contacts on the top and bottom edges and the ties on
the side edges are shared with the neighbouring cell.

The cell carries its own substrate and well ties, so that a lone cell meets
the PDK's latch-up rules (LU.a in the PDK's deck and LU.b in the project's
own measurement). They cost width, because the substrate tie's pSD must
stay 0.30 um from the NMOS gates and the NMOS columns sit 0.42 um in from
each edge. A cell with tap rows every few columns would be narrower, but it
could not be signed off alone. The NMOS bodies are on the substrate and the
sources on the cell's vss, as in the schematic, so the sleep mode can raise
the array ground. In a drawn array the substrate ties must be strapped to
ground at the array's edge and never to vssa.

``signoff/bitcell.toml`` runs DRC, LVS and C-only extraction on the cell and
on a block of 3 x 3 mirrored cells (bitcell_tile), which checks every
abutment, and holds the cell to one short row. The bitcell testbench writes
0 and 1 into the extracted cell through the write driver and column mux and
reads each value back with only the clamps holding the bitlines (row
bitcell_write_read). The extracted cell carries 4.5 fF of wiring. In
``signoff/numsense.toml`` the cell is listed with its layout, so every
testbench that places bit cells simulates the extracted cell, and the array
netlist carries no estimated bitline and word line wire of its own any more.

.. list-table:: Drawn cell alone (bitcell testbench, ``signoff run signoff/bitcell.toml`` on commit 3d358b4)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - read current at the clamp level (uA)
     - 52.26
     - 29.33
     - 71.56
   * - bitline during the read (V)
     - 0.995
     - 0.974
     - 1.021
   * - rise of the low node in the read (V)
     - 0.172
     - 0.149
     - 0.221

.. image:: bitcell.png
   :width: 20%

Column group floorplan
----------------------

A column group is everything that one read path serves. It was settled
before the read path was redrawn, because the read path must fit under its
group to abut the array. The bit cell sets the pitch (4.13 um wide and
1.41 um tall, see Bit cell above), and the group is five cells wide: four
data columns and the replica column that the replica timing will need.
That gives a group width of 20.65 um, and the read path is drawn to fit
inside it.

.. list-table:: Group from the word lines down
   :header-rows: 1

   * - Part
     - Contents
     - Width
   * - array
     - 16 rows of four data columns (bl0 to bl3 of the group), cells
       mirrored at every edge, bitlines on Metal2, word lines on Metal3
     - 4 x 4.13 um
   * - replica column
     - 16 cells at the group's edge, of which four read the replica bitline
       and the rest are dummies with their word lines off
     - 4.13 um
   * - footer
     - the group's 10 um sleep footer and its clamp, as one row across the
       group under the array, on the array ground vgnd
     - 20.65 um
   * - bitline loads
     - four blload cells (clamps, precharge and equalizer), one a column
     - 20.65 um
   * - column mux and write driver
     - read selects (PMOS) and write selects (NMOS) of the four columns,
       the write driver beside them
     - 20.65 um
   * - read path
     - conveyor, trim, chain and output buffer, cbl, cblb, sense and the
       trim code entering from the top, dl leaving at the bottom
     - at most 20.65 um

The replica column is placed now so that the group's width does not change
when the replica timing replaces the chain's build-up delay. Only the bit
cell and the read path are drawn. The footer, the bitline loads, the column
mux and the write driver are schematics with estimated wire loads, and
their heights are not fixed yet.

Layout
------

The read path is drawn by ``layout/readpath.py`` with ``klayout.db`` from the
PDK's PCells (nmos, pmos, ptap1, ntap1), one PCell at a time, and ``make
layout`` writes ``build/gds/``. It is 18.30 um wide with its ptap ring and
68.13 um tall, so it fits under its column group (20.65 um). Every block is a
column of row pairs: an NMOS row with its gates up and a PMOS row with its
gates down (or a second NMOS row), a ptap under the vss rail and a 1 um wide
ntap under the vdd rail. Each block has a placement table at the top of the
script: its stacks (finger width, length, strip nets, gate nets and, where
it matters, the x place), the nets that leave their strips on Metal1 straps
into the gate channel, the gates that an NMOS and a PMOS finger share across
the channel, and the nets of each Metal2 track. Metal3 columns join a net's
tracks within a block, and Metal4 joins the blocks.

The blocks are stacked from the top as chain, trim, conveyor and output
buffer, so that A and B run from the trim switches through the conveyor
into the buffer's input inverters on a short spine. A lies left of the
middle and B mirrored right of it, with sae's column between them. The
trim's fourteen unit switches sit in two rows right next to the conveyor,
and its enable gates and code inverters above them, away from A and B.

.. list-table:: Matching
   :header-rows: 1

   * - Devices
     - Arrangement
   * - P1, P2
     - four identical one-finger islands, A B B A
   * - N1, N2
     - A B B A and B A A B on two diffusions, each closed at both ends by an
       off dummy finger on the same diffusion (xdna, xdnb in the schematic)
   * - xga, xgb and the hold devices
     - mirrored about the middle on one row
   * - trim units of A and B
     - one diffusion a row, A's units left of the middle and B's mirrored
       right, so that the A and B units of each bit sit side by side

The script checks the spacing of every pair of nets on each wire layer, and
the space of Activ, GatPoly, Cont, Metal1 to Metal4 and the vias over the
whole hierarchy, PCell shapes included. It writes the GDS into a scratch
folder and moves them into ``build/gds`` only when every check passed, and
a failed run removes the old ones, so a second ``make layout`` runs again.

``make wires`` extracts the read path (``signoff extract``) and prints the
capacitance of each net of the wire budget beside its target
(``scripts/wires.py``). A net's figure is the sum of every extracted
capacitor on it, coupling included. The devices' own Metal1 strips and gate
poly count as wire in that extraction. A split of A's capacitance from a
Magic extraction outside signoff put about 5.8 fF on P1, P2, N1 and N2
with their straps (2.9 fF of it to B, mostly P1's strips beside their own
B gate poly and N2's gate poly), 3.3 fF on the hold, gating and equalizer
devices, and the rest on the Metal3 and Metal4 columns, the trim's tracks
and the buffer's gates. With these device sizes and the A B B A matching,
5 fF on A and 1 fF between A and B are out of reach. The last pass, which
balanced the couplings of eq and saeb into A and B, added 1.3 fF to eq and
0.6 fF to saeb.

.. list-table:: Extracted wire against the budget (fF, make wires on commit 9bf7bfd, and the 25 um drawing of commit 9df8e91)
   :header-rows: 1

   * - Net
     - Target
     - Now
     - 25 um drawing
   * - A, B
     - 5, 5
     - 14.5, 14.7
     - 19.8, 20.3
   * - between A and B
     - 1
     - 3.5
     - 4.1
   * - chain h1, d1, u1, d2, sn
     - 0.5, 1.1, 0.8, 0.8, 0.9
     - 1.0, 1.9, 1.0, 1.1, 2.1
     - 2.0, 4.4, 3.1, 3.1, 3.5
   * - q, qb, an, bn
     - 1.9, 1.9, 1.2, 1.2
     - 3.1, 3.1, 1.7, 1.7
     - 7.4, 7.6, 4.6, 4.9
   * - buffer d1, d2, d3, dl
     - 3.1, 13.8, 61.5, 250
     - 1.9, 7.0, 11.8, 17.8
     - not measured
   * - sae, eq
     - 6.7, 4.3
     - 8.0, 13.1
     - 16.8, 10.7
   * - saeb, eqb, tail
     - 1.8, 2.0, 1.0
     - 4.5, 1.6, 2.7
     - 4.6, 5.1, 2.4
   * - cbl, cblb, sense
     - 5, 4, 2
     - 7.4, 8.1, 4.5
     - 9.7, 8.2, 3.9

The offset testbench without mismatch and with precharge off (``signoff
sim`` at each corner with ``--samples 0``, commit 9e4db9c) shows what the
drawing itself adds to the latch's offset on the extracted read path. The
schematic gives about +0.2 uA at tt.

.. list-table:: Untrimmed offset without mismatch, with precharge off, extracted read path
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - untrimmed offset (uA)
     - -1.10
     - +0.72
     - +0.41
   * - in trim steps
     - -1.45
     - +1.05
     - +0.23
   * - trim range on A, B (uA)
     - 3.93, 6.66
     - 5.04, 4.61
     - 12.77, 11.94

The offset comes from the nets that switch during a read (eq, eqb, sae,
saeb, tail) coupling unequally into A and B, and its sign changes across
the corners, so it is not a static load (design failures). Balancing eq
and saeb within 0.03 fF halved it at ss and ff. The part at tt is not
explained, and a few hundredths of a femtofarad between A and the output
latch's q moved it by several microamperes in netlist trials. The offset
also makes the two trim ranges unequal at tt. The mean of the mismatch
samples is this offset.

Every terminal of a dummy that closes a diffusion cannot be on its rail,
because one strip is A or B, so those dummies are off devices (gate and
source on vss) and appear in the schematic. The PMOS dummies of the old
drawing are gone, since P1 and P2 are four islands.

.. image:: readpath.png
   :width: 30%

Sign-off of the drawn read path
-------------------------------

``signoff/readpath.toml`` runs DRC, LVS and C-only extraction on the read path
and its four blocks, and holds the read path alone to the access limit at tt,
ss and ff (``benches/readpath_access.sp``, sense to dl, 1 pF on dl, 0.2 pF
bitlines through one column of the mux).

In ``signoff/numsense.toml`` the read path is listed whole with its layout, so
every bench that uses it simulates the extracted cell with its Metal4 nets
(A, B, sae and eq). The four blocks are listed with their layouts too, for the
benches that place one alone (the conveyor, trim and output buffer of the
stability bench, the three chains that load sense in the access and power
benches). Listing only the blocks was tried first: signoff then simulates the
extracted blocks inside the schematic read path, whose nets between blocks
have neither layout nor wire load (readpath bench at tt, 1.670 ns against
1.706 ns with the whole cell extracted).

The stages of the read path alone at ss come from the readpath_access
testbench, which prints each stage of both reads: sense to sae, sae to the
output inverter's switching (regeneration), that inverter to q (output
latch), and q to dl at 50% into 1 pF (buffer). The worse read is the one
with dl falling, whose output latch waits on its second stage.

.. list-table:: Stages at ss, read path alone, extracted (ps, dl rising / falling)
   :header-rows: 1

   * - Stage
     - Budget
     - 25 um drawing (b0eaeeb)
     - first redrawing (8e2714e)
     - second pass (02f1af6)
     - balanced couplings (9e4db9c)
   * - sense to sae
     - 600
     - 1040
     - 727
     - 667
     - 667
   * - regeneration
     - 650
     - 1108 / 1122
     - 1066 / 1092
     - 971 / 1009
     - 981 / 993
   * - output latch
     - 200
     - 134 / 292
     - 119 / 233
     - 111 / 221
     - 111 / 221
   * - buffer
     - 400
     - 480 / 437
     - 419 / 398
     - 421 / 398
     - 421 / 398
   * - sense to dl
     - 1850
     - 2891
     - 2449
     - 2295
     - 2280

The column select to sense stage (about 20 ps from coldec) lies outside the
read path and is in the access testbench's figure only. Both redrawings are
runs of ``signoff run signoff/readpath.toml`` on the named commit, with the
gating devices at 1 um and exact loads. Regeneration stays the largest
stage over its budget, because A and B carry 14.5 fF of wire each against
5 fF planned.

Access under mismatch
---------------------

The access rows run without mismatch. ``make access-mismatch`` reads the
access of ten mismatch samples at ss and at ff, each at the best trim code of
its own draw, and prints every sample's access and code with the mean, sigma
and mean plus three sigma of each corner. It runs outside CI, whose CPU budget
has no room for it. ``mismatch/access.toml`` includes ``signoff/numsense.toml``
and adds the testbench and the row access_mismatch (t_access_ns at most
3.0 ns at the mean plus three sigma, ss and ff). It is kept out of
``signoff/`` because CI runs every configuration there.

The testbench (``benches/access_mismatch.py``) loads one deck into one ngspice
session a sample, so the trim search and the timed reads see the same draw.
The deck holds the column of readpath_access (two cells on column 0 holding 1
and 0, 0.2 pF bitline load, column mux, read path, 1 pF on dl), trim sources
and a current source on bl0, and ``alter`` changes the sources between runs.

- With the word lines off and column 0 selected, the decision at zero input
  is read at code 0 and at the three trials of the calibration search. The
  search ends on the last code that decides as code 0, and it has already read
  the next code up, which decides the other way.
- The switching points of these two codes are bracketed to a tenth of a trim
  step by reads that stop once the latch has decided, as in the offset
  testbench. The code whose point lies nearer zero is the best code.
- With the current source at zero, the two timed reads of readpath_access run
  at that code (row 0 raises dl, row 1 lowers it), and t_access_ns is the
  worse of the two, sense to dl.

A sample takes 8 to 12 offset reads and one timed run. At code 0 and without
mismatch the deck gives the figure of readpath_access to 1 ps (2.892 ns
against 2.891 ns at ss, 1.263 ns against 1.263 ns at ff, commit dd78582).

.. list-table:: Access at each sample's best code, extracted read path (make access-mismatch, commit 326a36d; the 25 um drawing, commit 0a04a8e)
   :header-rows: 1

   * - Figure
     - ss
     - ff
     - ss, 25 um drawing
     - ff, 25 um drawing
   * - mean (ns)
     - 2.283
     - 0.987
     - 2.880
     - 1.260
   * - sigma (ps)
     - 18.4
     - 7.5
     - 24.8
     - 11.1
   * - mean + 3 sigma (ns)
     - 2.338
     - 1.009
     - 2.954
     - 1.294
   * - worst sample (ns)
     - 2.311
     - 0.999
     - 2.916
     - 1.275
   * - best codes (samples)
     - 0 to 11, nine codes
     - 0 (4), 1, 2 (2), 3, 9 (2)
     - 0 (7), 1 (1), 2 (2)
     - 0 (6), 1 (3), 9 (1)
   * - CPU a sample (s)
     - 19.9 to 32.2
     - 12.9 to 15.2
     - 17.8 to 23.1
     - 13.5 to 15.2

The run on the redrawn read path took 3 min 21 s of wall time on two cores,
and that on the 25 um drawing 2 min 52 s. On the 25 um drawing the same
samples read at code 0 (the testbench with ``--code 0`` on the run folders of that run) give
2.888 ns with a sigma of 26.4 ps at ss and 1.261 ns with 10.1 ps at ff. The
worst of them, sample 6 at ss, reads 2.948 ns at code 0 and 2.916 ns at its
best code 2. The trim narrows the spread only a little, which we read as most
of it coming from the timing path and not from the offset. The mismatch run in
the replica-bitline timing section gave 40 ps at ss on other draws, and a
sigma from ten samples is itself uncertain by about a quarter. On the redrawn
read path the mean plus three sigma at ss (2.338 ns) lies 0.66 ns inside the
3.0 ns limit, and its best codes spread over nine codes, because the trim
step is now about half the untrimmed sigma.

Own rule measurement
--------------------

``layout/rules.py`` measures two rules of the PDK on the drawn GDS, and ``make
rules`` runs it on every cell. It fails on a violation and on a file that it
cannot read.

- LU.b: every part of an N+ area (Activ without pSD or nSD block, outside
  NWell) lies within 20 um of a substrate tie (Activ with pSD outside NWell,
  with a contact). The reach is an inscribed 64-gon, so it errs short of
  20 um.
- Wide-metal spacing: 0.22 um on Metal1 beside a line wider than 0.3 um and
  0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, over a
  parallel run above 1 um; 0.6 um on Metal1 to Metal5 where width and run pass
  10 um; 5 um on TopMetal2 beside a line wider than 5 um over a run above
  50 um.

.. list-table:: Layers (GDS number and datatype, from the PDK's layer table)
   :header-rows: 1

   * - Layer
     - GDS
   * - Activ, Cont, nSD block, pSD, NWell
     - 1/0, 6/0, 7/21, 14/0, 31/0
   * - Metal1 to Metal5
     - 8/0, 10/0, 30/0, 50/0, 67/0
   * - TopMetal2
     - 134/0

Calibration controller layout
-----------------------------

The controller (rtl/numsense_cal.sv) goes through the kit's stock ORFS flow
($FLOW_HOME, platform ihp-sg13g2) from synthesis (Yosys with the slang front
end) to detailed routing and the final database. ``flow/run.py`` runs the
flow's own make file on flow/config.mk into one output folder, and then times
the routed database in sessions of its own. Nothing is written under
$FLOW_HOME. ``make flow`` uses build/flow, and the bench flow of
signoff/numsense.toml uses its run folder.

.. list-table:: Flow settings that differ from the platform
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - CORNERS
     - slow fast
     - the flow repairs setup and hold at the two Liberty corners that the
       rows judge
   * - HOLD_SLACK_MARGIN
     - 0.05 ns
     - hold is repaired with some room
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 holds on the clock tree too
   * - MAKE_TRACKS
     - x pitch 0.48 um, y pitch 0.42 um on Metal1 to Metal5
     - the platform's tracks miss the 0.48 x 3.78 um site
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     - room for the detailed router
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30 %, 0.60
     -
   * - NUM_CORES
     - 1
     - one thread for OpenROAD

The library has no falling-edge flip-flop, so Yosys puts an inverter in the
clock of each register that the RTL clocks on the falling edge, and the clock
tree builder clones one beside each register.

Constraints
~~~~~~~~~~~

flow/constraint.sdc holds one clock, clk, with a 5 ns period, 0.10 ns of
setup and 0.05 ns of hold uncertainty, 5 % early and late derates, a
sg13g2_buf_4 driving every input and 20 fF on every output. The port budgets
count from the clock at the port.

.. list-table:: Port budgets
   :header-rows: 1

   * - Port
     - Budget
     - Why
   * - dl[3:0]
     - input delay 4.0 ns max, 1.0 ns min
     - the output latch settles within the 3.0 ns access limit after the
       rising edge that starts a read, 1 ns is kept for the wire, and the
       fastest read (1.24 ns at ff) moves it no sooner than 1.0 ns
   * - cal_start, rst_n
     - input delay 1.25 ns max, 0.2 ns min
     - system registers on the rising edge, given half of the high phase
   * - all outputs
     - output delay 1.0 ns max, against the rising edge
     - each output changes on the falling edge and must settle 1.0 ns before
       the rising edge that starts the read (trimsel, row decoder, wire)
   * - all outputs
     - output delay 0 min, against the falling edge
     - the macro samples through the high phase, so no output may move
       before the falling edge

Timing of the routed layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~

flow/sta.tcl opens one OpenROAD session for each corner, so that no clock
latency mixes the two libraries. It reads the corner's Liberty, the final
database and the SDC, propagates the clock, sets the 0.95 and 1.05 derates
again, extracts the wires with OpenRCX and the platform's rules, and reads
them back through a SPEF. The platform has one set of extraction rules, so
both corners time nominal wires. The figures are the worst setup and hold
slack over the two sessions, recovery and removal included, and the
violation count at the end of detailed routing.

The script stops with an error and prints no figure when a make stage or a
session fails, when a session logs a warning, when the route report and the flow's own metric disagree or
either is missing, when a summary line is missing or is not a number, when a
driver with a net has no parasitics, when check_setup reports anything, or
when no path is constrained. A warning is enough, because OpenSTA only warns
about an SDC name that matches nothing: with cal_start misspelt, the port lost
its budget and the setup slack at slow read 0.469 ns in place of 0.358 ns.
numsense/flow.py reads the reports, and tests/test_flow.py holds its tests.

.. list-table:: Routed controller (signoff sim of the flow bench, commit b0eaeeb)
   :header-rows: 1

   * - Figure
     - Value
   * - route_violations
     - 0 (58 after the first iteration, 0 after the fourth)
   * - setup_slack_ns
     - 0.227 at slow, cal_start into cal_code[2], a half-cycle path to the
       falling edge
   * - hold_slack_ns
     - 0.077 at fast, state[2] into state[1], both on the falling edge
   * - cells
     - 217 (33 flip-flops, 36 clock inverters, 9 clock buffers, 41 repair
       buffers), 3,143 um2, 38 % of the core
   * - die, core
     - 16,217 um2, 8,317 um2
   * - CPU time
     - 75.4 s a run (cpu_s of the bench)

The controller of this run holds start_last, which starts a search only on a
rising cal_start. doc/calibration_flow.png shows the routed layout of the
same run (``make doc/calibration_flow.png`` after ``make flow`` draws it from
build/flow).

Replica-bitline timing (schematic only)
---------------------------------------

The chain fires sae a fixed number of inverter delays after sense, so it
fires on whatever signal the cell current has built by then. In the second
mode a replica column takes the place of the chain's build-up delay. Four half
cells of the array (``halfcell``, inner node tied to vdd, so each always reads
a 0) discharge a replica bitline rbl from vdd while sense is high. A skewed
inverter detects the fall and its output det replaces d2 in the sae gate. The
eq hold keeps the chain's two 0.18 um inverters and its eq gate. Note that d1
no longer drives the build-up inverters, so eq falls slightly sooner, and
ab_margin has not been measured in this mode.

- The replica word line is sense through two inverters, so the discharge runs
  alongside the eq hold and stops as soon as sense falls.
- rbl carries the other twelve half cells of a column with their word line
  off, a 2 um precharge PMOS on pcb and 85 fF of the PDK's wire capacitor
  (crbl, 0.43 of the 0.2 pF bitline). In this read path the real bitline
  does not swing, so crbl is a time setting and not a charge ratio. It was
  chosen so that the margin at sae meets the row below at ss and ff.
- The detector (1.2 um PMOS over 0.3 um NMOS) trips above vdd/2, so rbl swings
  less. The NMOS of the sae gate are 1.2 um instead of 0.6 um, because det
  comes late in the read and sn must fall fast.

The drawn read path, spice/readpath.spice, spice/chain.spice and the layout
are unchanged. The second mode is a separate schematic variant.

.. list-table:: Ports of the replica mode
   :header-rows: 1

   * - Block
     - Ports
   * - replica
     - sense pcb det vdd vss (parameter crbl, default 85 fF)
   * - chain_replica
     - sense det sae eq vdd vss
   * - readpath_replica
     - cbl cblb sense pcb trim0..trim3 dl vdd vss

The replica and chain_replica are listed as schematic cells in
signoff/numsense.toml, and readpath_replica is included by the testbench.
Its conveyor, trim and output buffer are the extracted cells. Nets between
blocks have estimated wire loads, taken as the extracted read path less its
three extracted blocks (A 2.4 fF, B 2.5 fF, sae 4.8 fF, eq 4.2 fF, cbl
3.6 fF, cblb 3.4 fF, sense 3.9 fF), and the chain's inner nets carry the
loads of the extracted chain.

The testbench ``benches/replica_access.sp`` holds two copies of the column of
``benches/readpath_access.sp`` (two cells, the bitline load at 0.2 pF, the
column mux, 1 pF on dl) with the same timing. One copy has the drawn read
path with its chain and the other the replica variant, and each copy has its
own bench drivers. Both reads of each copy are timed after a precharge. The
margin at sae is V(A) - V(B) toward the stored value at the moment sae crosses
vdd/2, the worse of the two reads.

A run takes 22 to 26 CPU-s at each of the five corners (user and system time
of ``signoff sim`` at one corner, of which ngspice's analysis is 18 to 21 s),
so the bench adds about 2 CPU-minutes to CI.

.. list-table:: Rows of the replica mode
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - replica_access
     - replica_access.t_access_ns
     - at most 3.0 ns
   * - replica_margin
     - replica_access.sae_margin_v
     - at least 23 mV

The margin limit is the chain's own worst margin at sae (23.4 mV at ss), so
at no corner does the replica mode decide on less signal than the signed-off
chain does at its worst corner.

.. list-table:: Replica mode against the chain (signoff sim of replica_access, five corners, commit 7af2bc6, mismatch off)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - access, replica (ns)
     - 1.668
     - 2.911
     - 1.144
     - 2.164
     - 2.068
   * - access, chain (ns)
     - 1.763
     - 2.877
     - 1.249
     - 2.262
     - 2.215
   * - sense to sae, replica (ns)
     - 0.597
     - 1.112
     - 0.399
     - 0.788
     - 0.744
   * - sense to sae, chain (ns)
     - 0.674
     - 1.040
     - 0.502
     - 0.863
     - 0.867
   * - margin at sae, replica (mV)
     - 29.7
     - 25.8
     - 25.8
     - 27.8
     - 26.5
   * - margin at sae, chain (mV)
     - 30.9
     - 23.4
     - 39.2
     - 28.1
     - 28.7

The chain figures in the same run equal the readpath_access row of
signoff/readpath.toml to 1 ps. The replica holds the margin at sae between
25.8 and 29.7 mV, where the chain spreads from 23.4 to 39.2 mV. Its sae
comes 2.79 times later at ss than at ff, against 2.07 for the chain. We read
this as the cell current falling further from ff to ss than the drive of the
chain's inverters, which was not measured on its own.
The replica gives back the chain's surplus margin at the fast corners as
access time (0.11 ns at ff, 0.15 ns at fs) and costs 34 ps at ss, where the
access is 89 ps inside its limit. The higher of A and B at sae is at most
78 mV with the replica and 92 mV with the chain (ff), far below the NMOS
threshold of every corner.

A mismatch run of 10 samples at ss and at ff (signoff sim of a scratch copy of
signoff/numsense.toml with samples = 10 on both rows, commit 1eb990e) shows
the replica's own spread. Every device of both copies takes its draw, so the
margin also carries the offset of each conveyor.

.. list-table:: Ten mismatch samples a corner (mean, sigma, worst sample)
   :header-rows: 1

   * - Figure
     - ss
     - ff
   * - sense to sae, replica (ns)
     - 1.106, 0.030, 1.148
     - 0.399, 0.006, 0.409
   * - sense to sae, chain (ns)
     - 1.034, 0.019, 1.069
     - 0.500, 0.007, 0.511
   * - access, replica (ns)
     - 2.902, 0.040, 2.979
     - 1.146, 0.009, 1.158
   * - access, chain (ns)
     - 2.889, 0.040, 2.934
     - 1.249, 0.008, 1.264
   * - margin at sae, replica (mV)
     - 24.3, 2.5, 20.2
     - 24.3, 3.3, 19.4
   * - margin at sae, chain (mV)
     - 19.3, 2.9, 14.1
     - 36.9, 1.6, 35.1

Six of the twenty samples fall below the 23 mV of replica_margin, which is
held without mismatch like ab_margin. The chain falls lower still at ss
(14.1 mV), so the replica mode is no worse than the chain under mismatch
either. The replica's sae time spreads half as much again as the chain's at
ss, and its worst sample reads 2.979 ns of access there, 21 ps inside the
limit.

The testbench also ran once, outside CI, at the eleven corners of the
crossings note. Both rows hold at every one of them.

.. list-table:: Replica mode at the crossing corners of crossings/crossings.toml (signoff sim of replica_access, commit 583e2fa, mismatch off)
   :header-rows: 1

   * - Corner
     - access, replica (ns)
     - access, chain (ns)
     - sense to sae, replica (ns)
     - sense to sae, chain (ns)
     - margin, replica (mV)
     - margin, chain (mV)
   * - ff_low
     - 1.611
     - 1.751
     - 0.553
     - 0.679
     - 23.4
     - 29.9
   * - ss_bcs
     - 2.740
     - 2.841
     - 0.976
     - 1.040
     - 24.7
     - 23.5
   * - ff_wcs
     - 1.185
     - 1.242
     - 0.450
     - 0.502
     - 34.3
     - 39.3
   * - sf_wcs
     - 2.215
     - 2.262
     - 0.837
     - 0.863
     - 29.9
     - 28.2
   * - fs_wcs
     - 2.111
     - 2.210
     - 0.789
     - 0.867
     - 28.3
     - 28.8
   * - tt_low
     - 2.141
     - 2.240
     - 0.763
     - 0.837
     - 26.7
     - 26.5
   * - tt_high
     - 1.369
     - 1.456
     - 0.494
     - 0.568
     - 32.8
     - 35.3
   * - tt_cold
     - 1.637
     - 1.705
     - 0.587
     - 0.637
     - 30.7
     - 30.2
   * - tt_hot
     - 1.689
     - 1.805
     - 0.612
     - 0.712
     - 29.5
     - 32.9
   * - sf_cold
     - 2.211
     - 2.240
     - 0.814
     - 0.813
     - 29.6
     - 25.9
   * - fs_cold
     - 2.107
     - 2.196
     - 0.741
     - 0.804
     - 26.9
     - 26.1

The replica's wire capacitor follows the passives corner while its cells
follow the transistors, so the passives move it apart from the chain. With
fast passives at ss (ss_bcs) its sae comes 0.14 ns sooner than at ss, and
with slow passives at ff (ff_wcs) 0.05 ns later than at ff. Its lowest
margin is 23.4 mV at ff_low, where the fast cells meet the low supply.

The replica is not drawn and the macro does not use it yet. signoff/pending
lists each of these.
