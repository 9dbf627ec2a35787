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
