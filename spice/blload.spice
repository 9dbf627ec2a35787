.subckt blload bl blb pcb vdd vss cbl=0.2p

* CLAMPS
* Gate area of 1 um2 keeps the clamp's threshold error small against the cell current.
xclamp vdd vss bl vdd sg13_lv_pmos w=1.8u l=0.56u      $ triode, about 50 uA at 0.3 V drop at ss
xclampb vdd vss blb vdd sg13_lv_pmos w=1.8u l=0.56u    $ as xclamp

* PRECHARGE AND EQUALIZER
xpre vdd pcb bl vdd sg13_lv_pmos w=3u l=0.13u ng=2     $ restores a written-down 0.4 pF bitline in 1 ns at ss
xpreb vdd pcb blb vdd sg13_lv_pmos w=3u l=0.13u ng=2   $ as xpre
xeq bl pcb blb vdd sg13_lv_pmos w=1.5u l=0.13u         $ half the precharge width, shares charge between the pair

* BITLINE LOAD
* The specification's bitline load is a test condition, so it is divided by the
* capacitor corner's factor and stays at its value at every corner.
xcbl bl vss cparasitic c={cbl/cap_cpara}
xcblb blb vss cparasitic c={cbl/cap_cpara}
.ends blload
