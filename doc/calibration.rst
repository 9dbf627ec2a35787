.. Written by scripts/calibration.py (make calibration). Edit the script, not this file.

Calibration over many offsets
=============================

We run the calibration controller (rtl/numsense_cal.sv) on four real-number
read path models in Icarus, for 1,000 offsets at each corner. The offsets are
drawn with a fixed seed (20261224 plus the place of the corner in the list tt,
ss, ff, sf, fs) from a normal distribution with the mean and the sigma of the
untrimmed offset that the offset testbench measured at that corner. The unit
steps are the mean trim ranges of A and B over seven. The figures come from
the offset testbench of the CI run of commit 9bf7bfd (20 mismatch samples a
corner, precharge off), so they are not those of the macro's reads, which
start from precharged bitlines.

The residual is the offset left at the code that the search ends on, given as
a share of the smallest minimum cell current (Imin) among the samples of the
corner. Its limit is the specification's offset row (0.25 Imin). A search
inside the trim range leaves less than one step of the side that it loads,
unless one of its reads lies so close to a decision boundary that the latch
does not resolve it within the 2.5 ns high phase (about 33 nA at the model's
default parameters). Such a read leaves dl as it was, and the search can end
one code away, a little over one step from balance. A residual well above one
step marks an offset beyond the range.

.. list-table:: Calibration of 1,000 offsets a corner
   :header-rows: 1

   * - Corner
     - Imin (uA)
     - Untrimmed sigma (uA)
     - Step A (uA)
     - Step B (uA)
     - Residual sigma (Imin)
     - Worst residual (Imin)
     - Over 0.25 Imin
     - Over one step
     - Bench failures
   * - tt
     - 41.56
     - 2.699
     - 0.791
     - 0.972
     - 0.0125
     - 0.0753
     - 0
     - 55
     - 0
   * - ss
     - 21.02
     - 1.610
     - 0.719
     - 0.661
     - 0.0188
     - 0.0358
     - 0
     - 34
     - 0
   * - ff
     - 59.69
     - 2.994
     - 1.814
     - 1.690
     - 0.0161
     - 0.0308
     - 0
     - 8
     - 0
   * - sf
     - 23.97
     - 2.418
     - 0.586
     - 0.741
     - 0.0191
     - 0.1239
     - 0
     - 79
     - 0
   * - fs
     - 31.85
     - 2.101
     - 0.568
     - 0.655
     - 0.0124
     - 0.0682
     - 0
     - 74
     - 0

Over the five corners, 0 of 5,000 searches leave more than 0.25 Imin and 250
leave more than one step. The testbench counted 0 failures of the controller,
which are codes that differ from the ideal search and errors of the read
timing or the handshake.

The mean of the measured untrimmed offset lies between -0.73 uA and 0.41 uA at
the five corners. The model keeps its default timing parameters at every
corner, so the window of unresolved reads is the same at each. It has one step
a side, so a spread of the trim units within a read path is not covered here.
The other three columns of a group are covered on transistors by the offset
testbench only.
