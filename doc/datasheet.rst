numsense datasheet
==================

numsense is a current-mode SRAM read path for IHP SG13G2 (sg13_lv devices),
delivered here in a 16 x 16 6T macro with four read paths (64 words of 4
bits). A gate-cross-coupled PMOS pair takes the column bitlines on its
sources and holds them at one level, so the cell current flows into two
nodes (A and B) that triode NMOS devices keep near ground. When sae rises
the four devices become a latch and regenerate the difference, and an output
latch and buffer hold the decision on the data line until the next read
decides. A signed 4-bit current trim on A or B cancels the offset of each
read path. A sleep mode raises the array ground under footers and cuts the
bit cells' leakage at ff from 3.1 nA to 0.89 nA a bit. The calibration
controller numsense_cal finds the code by
successive approximation with every word line off, in eight clock cycles,
and a pin overrides the code.

Every figure below names its run and its source: the model (Icarus), the
schematic (ngspice, estimated wire loads) or the extracted layout (ngspice,
C-only extraction of the drawn read path). "CI run" means the run of
``.ci/run`` on a clean clone of commit 9bf7bfd (2026-12-25) beside the shared folder, with
the lock compared.

Pins
----

.. list-table:: Macro pins (numsense)
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - a[5:0]
     - in
     - word address, a[5:2] the row and a[1:0] the column of each group
   * - clk
     - in
     - clock from the system, one read or write a cycle
   * - re, we
     - in
     - read and write enables, sampled while clk is high
   * - din[3:0]
     - in
     - write data
   * - dl[3:0]
     - out
     - data lines, held from one read's decision to the next (1 pF each)
   * - wloff
     - in
     - holds every word line off (calibration)
   * - ovr_en, ovr_code[15:0]
     - in
     - override of the trim code, bits 4j to 4j+3 for read path j
   * - cal_code[15:0]
     - in
     - trim code from numsense_cal, used while ovr_en is low
   * - wake
     - in
     - low puts the array in sleep (clk must be low), high for one clock
       period before the first access
   * - vdd, vss, vssa
     - supply
     - vssa is the array ground, joined to vss at the macro edge

.. list-table:: Controller pins (numsense_cal)
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk, rst_n
     - in
     - the macro clock, and an asynchronous reset (active low)
   * - cal_start
     - in
     - a search starts on a falling edge that finds it high after it was
       low on the falling edge before
   * - dl[3:0]
     - in
     - the macro's data lines
   * - wloff, cal_re, cal_code[15:0]
     - out
     - to the macro's wloff, re (during a search) and cal_code
   * - cal_busy, cal_done
     - out
     - search running, search ended

Operating conditions
--------------------

.. list-table:: Operating conditions
   :header-rows: 1

   * - Quantity
     - Range
   * - supply vdd
     - 1.08 V to 1.32 V
   * - temperature
     - -40 C to 105 C
   * - clock
     - from the system, 200 MHz (5 ns cycle, high for half of it)
   * - data-line load
     - 1 pF a data line
   * - bitline load
     - 0.2 pF a bitline (0.1 pF to 0.4 pF covered)

Inputs change on the falling edge before the cycle that uses them. A read's
data line is valid at the end of its cycle and is sampled on the next rising
edge. The trim code and wloff must change only on a falling edge, and a
read that follows a code change leaves one idle cycle before it, which
numsense_cal does.

In sleep (wake low, clk low) the array ground rises until the cells'
leakage meets that of the footers, and the cells keep their data. Raising
wake pulls the array ground back to vss within one clock period.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss
     - slow
     - 1.08 V
     - -40 C
     - worst case
   * - ff
     - fast
     - 1.32 V
     - 105 C
     - best case
   * - sf
     - slow NMOS, fast PMOS
     - 1.08 V
     - 105 C
     - typical
   * - fs
     - fast NMOS, slow PMOS
     - 1.08 V
     - 105 C
     - typical

Characteristics
---------------

.. list-table:: Characteristics at each corner
   :header-rows: 1

   * - Quantity
     - Source
     - tt
     - ss
     - ff
     - sf
     - fs
   * - access, column select to dl (ns)
     - extracted, CI run
     - 1.379
     - 2.333
     - 0.965
     - 1.786
     - 1.723
   * - access, worst read of the whole macro (ns)
     - extracted, CI run
     - 1.410
     - 2.264
     - 0.980
     - 1.878
     - 1.834
   * - smallest read current Imin (uA)
     - schematic, CI run
     - 41.56
     - 21.02
     - 59.69
     - 23.97
     - 31.85
   * - untrimmed offset, sigma (uA)
     - extracted, CI run, precharge off (not the macro's read timing)
     - 2.699
     - 1.610
     - 2.994
     - 2.418
     - 2.101
   * - untrimmed offset, sigma (Imin)
     - extracted, CI run, precharge off (not the macro's read timing)
     - 0.062
     - 0.071
     - 0.048
     - 0.096
     - 0.063
   * - trim range on A, mean (uA)
     - extracted, CI run, precharge off (not the macro's read timing)
     - 5.54
     - 5.03
     - 12.70
     - 4.10
     - 3.98
   * - trim range on B, mean (uA)
     - extracted, CI run, precharge off (not the macro's read timing)
     - 6.80
     - 4.63
     - 11.83
     - 5.19
     - 4.58
   * - trim step, mean (uA)
     - extracted, CI run, precharge off (not the macro's read timing)
     - 0.881
     - 0.690
     - 1.752
     - 0.664
     - 0.611
   * - trim step, mean (Imin)
     - extracted, CI run, precharge off (not the macro's read timing)
     - 0.020
     - 0.030
     - 0.028
     - 0.026
     - 0.018
   * - offset at the best code, worst column and sample (Imin)
     - extracted, CI run, precharge off (not the macro's read timing)
     - 0.036
     - 0.053
     - 0.090
     - 0.089
     - 0.046
   * - offset at the searched code, column 0, worst sample (Imin)
     - extracted, CI run, precharge off (not the macro's read timing)
     - 0.019
     - 0.029
     - 0.028
     - 0.031
     - 0.025
   * - read power at 200 MHz, read path and its four bitline loads; the
       shared decoders and drivers are not counted (mW)
     - extracted, CI run at tt; elsewhere the 25 um drawing, not rerun
     - 0.423
     - 0.328
     - 0.568
     - 0.330
     - 0.338
   * - read energy, read path and its four bitline loads; the shared
       decoders and drivers are not counted (pJ)
     - extracted, as read power
     - 2.113
     - 1.640
     - 2.842
     - 1.650
     - 1.692
   * - read noise margin, mean less 3 sigma (mV)
     - schematic, CI run
     - 191.6
     - 209.8
     - 158.4
     - 177.3
     - 135.5
   * - hold noise margin in sleep, ground at 0.5 V, mean less 3 sigma (mV)
     - schematic, CI run
     - 255.2
     - 189.6
     - 293.4
     - 158.5
     - 209.8
   * - leakage a bit in sleep (nA)
     - schematic, CI run at ff, operating points elsewhere
     - 0.012
     - 0.0007
     - 0.886
     - 0.343
     - 0.183
   * - array ground in sleep (V)
     - schematic, as leakage in sleep
     - 0.304
     - 0.349
     - 0.421
     - 0.404
     - 0.338
   * - leakage a bit awake and idle (nA)
     - schematic, operating points
     - 0.042
     - 0.0037
     - 3.09
     - 0.463
     - 0.890
   * - V(A) and V(B) below the NMOS threshold until sae (V)
     - extracted, CI run
     - 0.292
     - 0.426
     - 0.177
     - 0.261
     - 0.221
   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - T_SAE, sense to sae (ns)
     - 0.433
     - 0.668
     - 0.325
     - 0.556
     - 0.555
   * - R_GATE (ohm)
     - 297
     - 459
     - 152
     - 397
     - 344
   * - TAU_0 (ps)
     - 149.1
     - 192.1
     - 112.2
     - 180.6
     - 201.6
   * - TAU_BL (ps per pF)
     - -91.3
     - 22.3
     - -98.9
     - -103.8
     - -153.6
   * - T_RISE (ns), R_RISE (ohm)
     - 0.346, 37.6
     - 0.664, 74.0
     - 0.188, 37.0
     - 0.465, 38.5
     - 0.389, 59.0
   * - T_FALL (ns), R_FALL (ohm)
     - 0.404, 34.1
     - 0.756, 68.8
     - 0.229, 37.6
     - 0.535, 46.2
     - 0.465, 46.2
   * - cell read current (uA)
     - 50.4
     - 28.4
     - 67.6
     - 30.3
     - 38.9
   * - access, transistors (ns)
     - 1.377
     - 2.281
     - 0.987
     - 1.780
     - 1.713
   * - access, model (ns)
     - 1.354
     - 2.225
     - 0.976
     - 1.746
     - 1.698
   * - model error, worse edge (%)
     - 1.65
     - 2.45
     - 1.06
     - 1.95
     - 0.85

The transistors are the extracted read path with one column of schematic
cells, bitline load and column mux. The model reads 1% to 2.5% fast at
every corner.

.. image:: datasheet_access.png
   :alt: Access against bitline load at each corner, model and transistors

Calibration
-----------

The controller takes 8 cycles from the falling edge that starts a search to
cal_done (40 ns at 200 MHz). In the CI run the whole-macro testbench ran
numsense_cal in Icarus inside ngspice on the whole macro at every corner,
and it found code 0 on all four read paths at every corner, the code that
the reference search gives on the same decisions.

The search was also run on the model over 1,000 offsets at each corner,
drawn from the mean and sigma of the untrimmed offset that the offset
testbench measured with precharge off (``make calibration`` on the offset
runs of the CI run), with the mean trim step of each side. The model
keeps its default timing at every corner. The note on calibration
describes the run.

.. list-table:: Search over 1,000 offsets a corner (model)
   :header-rows: 1

   * - Corner
     - Residual sigma (Imin)
     - Worst residual (Imin)
     - Over 0.25 Imin
     - Over one step
   * - tt
     - 0.013
     - 0.075
     - 0
     - 55
   * - ss
     - 0.019
     - 0.036
     - 0
     - 34
   * - ff
     - 0.016
     - 0.031
     - 0
     - 8
   * - sf
     - 0.019
     - 0.124
     - 0
     - 79
   * - fs
     - 0.012
     - 0.068
     - 0
     - 74

No search of the 5,000 leaves more than the 0.25 Imin of the offset row,
and 250 leave more than one step. An offset beyond the trim's range ends
at full scale with more than one step left, and a read so close to a
decision boundary that the latch does not resolve it within the high phase
ends one code away. The note on calibration gives each corner's figures.

.. image:: datasheet_offset.png
   :alt: Column-0 offset before trim and at the searched code, 20 samples a corner

Calibration logic
-----------------

numsense_cal went through the PDK's stock OpenROAD flow (ORFS, ihp-sg13g2)
in the CI run. It routed with 0 detailed-route violations,
and the worst slack over the slow and fast corners with a 5% derate was
0.227 ns for setup and 0.077 ns for hold at a 5 ns clock (row flow_setup and
flow_hold, routed layout with extracted wire loads).

.. image:: calibration_flow.png
   :alt: Routed layout of numsense_cal

Layout
------

The read path (conveyor, trim, chain and output buffer) is drawn with the
PDK's PCells, 18.30 um wide and 68.13 um tall with its ptap ring
(1,256 um2 as signoff measures it), so it fits under its column group of
four data columns and a replica column (20.65 um). The bit cell is drawn
from plain layers, 4.13 um by 1.41 um at the abutment pitch. DRC, LVS and
C-only extraction pass for both in the CI run (signoff/readpath.toml and
signoff/bitcell.toml), and every testbench simulates their extracted
netlists. The footer, bitline loads, column mux, write driver and
decoders are schematics with estimated wire loads.

.. image:: readpath.png
   :alt: Layout of the read path

Known limits
------------

- The 2.0 ns stretch goal for access at ss is missed (2.333 ns in the CI
  run). The drawn wire on A and B (14.5 fF each against 5 fF planned)
  keeps the regeneration at about 0.98 ns.
- The drawn read path adds an offset of its own, without mismatch and with
  precharge off -1.10 uA at tt, +0.72 uA at ss and +0.41 uA at ff (design
  notes).
- The offset testbench measures Imin with the cells' ground at vss, so it
  leaves out the footer's 10 mV, which lowers the cell current by about 4%
  at ss.
- Calibration reads use the 2.5 ns high phase of a 200 MHz clock, in which
  a read of an input within a few trim steps may not decide at ss, so the
  search can work on the last decision. A calibration timing is not chosen
  yet.
- The replica-bitline timing mode is a schematic only, the macro does not
  use it yet, and its margin row is missed on the redrawn read path.
