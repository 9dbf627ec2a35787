sleep array leakage into vssa

.include "../spice/bitcell.spice"
.include "../spice/array.spice"

vsup vdd 0 {vdd}

* ARRAY GROUND
* The zero-volt source is the ammeter for the figure. In sleep the four group footers are off
* and the array ground vgnd settles where the cells' leakage meets the footers' and clamps'.
vsense vssa 0 0

* WAKE
* wake rises at 20 us through two kit inverters, and the wake-up time runs until the array
* ground is back within 10 mV of vss.
vwakein wakein 0 pwl(0 0 20u 0 20.0001u {vdd})
xwakep1 wakem wakein vdd vdd sg13_lv_pmos w=1u l=0.13u
xwaken1 wakem wakein 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwakep2 wake wakem vdd vdd sg13_lv_pmos w=4u l=0.13u
xwaken2 wake wakem 0 0 sg13_lv_nmos w=2u l=0.13u
xwwake wake 0 cparasitic c=50f
xfoot0 vgnd wake vssa footer
xfoot1 vgnd wake vssa footer
xfoot2 vgnd wake vssa footer
xfoot3 vgnd wake vssa footer

* CONTROL
* The idle macro has the clock low, so pcb is low and every bitline is precharged to vdd.
* Word lines are held off by one inverter each, as the row decoder does under wloff.
vidle idles 0 0
xidlep1 idlem idles vdd vdd sg13_lv_pmos w=1u l=0.13u
xidlen1 idlem idles 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpcbp pcb idlem vdd vdd sg13_lv_pmos w=4u l=0.13u
xpcbn pcb idlem 0 0 sg13_lv_nmos w=2u l=0.13u
xwlp0 wl0 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln0 wl0 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp1 wl1 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln1 wl1 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp2 wl2 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln2 wl2 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp3 wl3 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln3 wl3 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp4 wl4 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln4 wl4 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp5 wl5 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln5 wl5 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp6 wl6 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln6 wl6 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp7 wl7 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln7 wl7 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp8 wl8 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln8 wl8 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp9 wl9 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln9 wl9 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp10 wl10 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln10 wl10 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp11 wl11 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln11 wl11 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp12 wl12 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln12 wl12 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp13 wl13 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln13 wl13 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp14 wl14 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln14 wl14 idlem 0 0 sg13_lv_nmos w=1u l=0.13u
xwlp15 wl15 idlem vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln15 wl15 idlem 0 0 sg13_lv_nmos w=1u l=0.13u

* ARRAY AND BITLINE LOADS
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vgnd array
xload0 bl0 blb0 pcb vdd 0 blload cbl=0.2p
xload1 bl1 blb1 pcb vdd 0 blload cbl=0.2p
xload2 bl2 blb2 pcb vdd 0 blload cbl=0.2p
xload3 bl3 blb3 pcb vdd 0 blload cbl=0.2p
xload4 bl4 blb4 pcb vdd 0 blload cbl=0.2p
xload5 bl5 blb5 pcb vdd 0 blload cbl=0.2p
xload6 bl6 blb6 pcb vdd 0 blload cbl=0.2p
xload7 bl7 blb7 pcb vdd 0 blload cbl=0.2p
xload8 bl8 blb8 pcb vdd 0 blload cbl=0.2p
xload9 bl9 blb9 pcb vdd 0 blload cbl=0.2p
xload10 bl10 blb10 pcb vdd 0 blload cbl=0.2p
xload11 bl11 blb11 pcb vdd 0 blload cbl=0.2p
xload12 bl12 blb12 pcb vdd 0 blload cbl=0.2p
xload13 bl13 blb13 pcb vdd 0 blload cbl=0.2p
xload14 bl14 blb14 pcb vdd 0 blload cbl=0.2p
xload15 bl15 blb15 pcb vdd 0 blload cbl=0.2p

* CELL STATES
* Checkerboard, set by one node of each cell so the operating point cannot sit metastable.
.ic v(xarr.xr0c0.q)=0 v(xarr.xr0c1.qb)=0 v(xarr.xr0c2.q)=0 v(xarr.xr0c3.qb)=0 v(xarr.xr0c4.q)=0 v(xarr.xr0c5.qb)=0 v(xarr.xr0c6.q)=0 v(xarr.xr0c7.qb)=0
.ic v(xarr.xr0c8.q)=0 v(xarr.xr0c9.qb)=0 v(xarr.xr0c10.q)=0 v(xarr.xr0c11.qb)=0 v(xarr.xr0c12.q)=0 v(xarr.xr0c13.qb)=0 v(xarr.xr0c14.q)=0 v(xarr.xr0c15.qb)=0
.ic v(xarr.xr1c0.qb)=0 v(xarr.xr1c1.q)=0 v(xarr.xr1c2.qb)=0 v(xarr.xr1c3.q)=0 v(xarr.xr1c4.qb)=0 v(xarr.xr1c5.q)=0 v(xarr.xr1c6.qb)=0 v(xarr.xr1c7.q)=0
.ic v(xarr.xr1c8.qb)=0 v(xarr.xr1c9.q)=0 v(xarr.xr1c10.qb)=0 v(xarr.xr1c11.q)=0 v(xarr.xr1c12.qb)=0 v(xarr.xr1c13.q)=0 v(xarr.xr1c14.qb)=0 v(xarr.xr1c15.q)=0
.ic v(xarr.xr2c0.q)=0 v(xarr.xr2c1.qb)=0 v(xarr.xr2c2.q)=0 v(xarr.xr2c3.qb)=0 v(xarr.xr2c4.q)=0 v(xarr.xr2c5.qb)=0 v(xarr.xr2c6.q)=0 v(xarr.xr2c7.qb)=0
.ic v(xarr.xr2c8.q)=0 v(xarr.xr2c9.qb)=0 v(xarr.xr2c10.q)=0 v(xarr.xr2c11.qb)=0 v(xarr.xr2c12.q)=0 v(xarr.xr2c13.qb)=0 v(xarr.xr2c14.q)=0 v(xarr.xr2c15.qb)=0
.ic v(xarr.xr3c0.qb)=0 v(xarr.xr3c1.q)=0 v(xarr.xr3c2.qb)=0 v(xarr.xr3c3.q)=0 v(xarr.xr3c4.qb)=0 v(xarr.xr3c5.q)=0 v(xarr.xr3c6.qb)=0 v(xarr.xr3c7.q)=0
.ic v(xarr.xr3c8.qb)=0 v(xarr.xr3c9.q)=0 v(xarr.xr3c10.qb)=0 v(xarr.xr3c11.q)=0 v(xarr.xr3c12.qb)=0 v(xarr.xr3c13.q)=0 v(xarr.xr3c14.qb)=0 v(xarr.xr3c15.q)=0
.ic v(xarr.xr4c0.q)=0 v(xarr.xr4c1.qb)=0 v(xarr.xr4c2.q)=0 v(xarr.xr4c3.qb)=0 v(xarr.xr4c4.q)=0 v(xarr.xr4c5.qb)=0 v(xarr.xr4c6.q)=0 v(xarr.xr4c7.qb)=0
.ic v(xarr.xr4c8.q)=0 v(xarr.xr4c9.qb)=0 v(xarr.xr4c10.q)=0 v(xarr.xr4c11.qb)=0 v(xarr.xr4c12.q)=0 v(xarr.xr4c13.qb)=0 v(xarr.xr4c14.q)=0 v(xarr.xr4c15.qb)=0
.ic v(xarr.xr5c0.qb)=0 v(xarr.xr5c1.q)=0 v(xarr.xr5c2.qb)=0 v(xarr.xr5c3.q)=0 v(xarr.xr5c4.qb)=0 v(xarr.xr5c5.q)=0 v(xarr.xr5c6.qb)=0 v(xarr.xr5c7.q)=0
.ic v(xarr.xr5c8.qb)=0 v(xarr.xr5c9.q)=0 v(xarr.xr5c10.qb)=0 v(xarr.xr5c11.q)=0 v(xarr.xr5c12.qb)=0 v(xarr.xr5c13.q)=0 v(xarr.xr5c14.qb)=0 v(xarr.xr5c15.q)=0
.ic v(xarr.xr6c0.q)=0 v(xarr.xr6c1.qb)=0 v(xarr.xr6c2.q)=0 v(xarr.xr6c3.qb)=0 v(xarr.xr6c4.q)=0 v(xarr.xr6c5.qb)=0 v(xarr.xr6c6.q)=0 v(xarr.xr6c7.qb)=0
.ic v(xarr.xr6c8.q)=0 v(xarr.xr6c9.qb)=0 v(xarr.xr6c10.q)=0 v(xarr.xr6c11.qb)=0 v(xarr.xr6c12.q)=0 v(xarr.xr6c13.qb)=0 v(xarr.xr6c14.q)=0 v(xarr.xr6c15.qb)=0
.ic v(xarr.xr7c0.qb)=0 v(xarr.xr7c1.q)=0 v(xarr.xr7c2.qb)=0 v(xarr.xr7c3.q)=0 v(xarr.xr7c4.qb)=0 v(xarr.xr7c5.q)=0 v(xarr.xr7c6.qb)=0 v(xarr.xr7c7.q)=0
.ic v(xarr.xr7c8.qb)=0 v(xarr.xr7c9.q)=0 v(xarr.xr7c10.qb)=0 v(xarr.xr7c11.q)=0 v(xarr.xr7c12.qb)=0 v(xarr.xr7c13.q)=0 v(xarr.xr7c14.qb)=0 v(xarr.xr7c15.q)=0
.ic v(xarr.xr8c0.q)=0 v(xarr.xr8c1.qb)=0 v(xarr.xr8c2.q)=0 v(xarr.xr8c3.qb)=0 v(xarr.xr8c4.q)=0 v(xarr.xr8c5.qb)=0 v(xarr.xr8c6.q)=0 v(xarr.xr8c7.qb)=0
.ic v(xarr.xr8c8.q)=0 v(xarr.xr8c9.qb)=0 v(xarr.xr8c10.q)=0 v(xarr.xr8c11.qb)=0 v(xarr.xr8c12.q)=0 v(xarr.xr8c13.qb)=0 v(xarr.xr8c14.q)=0 v(xarr.xr8c15.qb)=0
.ic v(xarr.xr9c0.qb)=0 v(xarr.xr9c1.q)=0 v(xarr.xr9c2.qb)=0 v(xarr.xr9c3.q)=0 v(xarr.xr9c4.qb)=0 v(xarr.xr9c5.q)=0 v(xarr.xr9c6.qb)=0 v(xarr.xr9c7.q)=0
.ic v(xarr.xr9c8.qb)=0 v(xarr.xr9c9.q)=0 v(xarr.xr9c10.qb)=0 v(xarr.xr9c11.q)=0 v(xarr.xr9c12.qb)=0 v(xarr.xr9c13.q)=0 v(xarr.xr9c14.qb)=0 v(xarr.xr9c15.q)=0
.ic v(xarr.xr10c0.q)=0 v(xarr.xr10c1.qb)=0 v(xarr.xr10c2.q)=0 v(xarr.xr10c3.qb)=0 v(xarr.xr10c4.q)=0 v(xarr.xr10c5.qb)=0 v(xarr.xr10c6.q)=0 v(xarr.xr10c7.qb)=0
.ic v(xarr.xr10c8.q)=0 v(xarr.xr10c9.qb)=0 v(xarr.xr10c10.q)=0 v(xarr.xr10c11.qb)=0 v(xarr.xr10c12.q)=0 v(xarr.xr10c13.qb)=0 v(xarr.xr10c14.q)=0 v(xarr.xr10c15.qb)=0
.ic v(xarr.xr11c0.qb)=0 v(xarr.xr11c1.q)=0 v(xarr.xr11c2.qb)=0 v(xarr.xr11c3.q)=0 v(xarr.xr11c4.qb)=0 v(xarr.xr11c5.q)=0 v(xarr.xr11c6.qb)=0 v(xarr.xr11c7.q)=0
.ic v(xarr.xr11c8.qb)=0 v(xarr.xr11c9.q)=0 v(xarr.xr11c10.qb)=0 v(xarr.xr11c11.q)=0 v(xarr.xr11c12.qb)=0 v(xarr.xr11c13.q)=0 v(xarr.xr11c14.qb)=0 v(xarr.xr11c15.q)=0
.ic v(xarr.xr12c0.q)=0 v(xarr.xr12c1.qb)=0 v(xarr.xr12c2.q)=0 v(xarr.xr12c3.qb)=0 v(xarr.xr12c4.q)=0 v(xarr.xr12c5.qb)=0 v(xarr.xr12c6.q)=0 v(xarr.xr12c7.qb)=0
.ic v(xarr.xr12c8.q)=0 v(xarr.xr12c9.qb)=0 v(xarr.xr12c10.q)=0 v(xarr.xr12c11.qb)=0 v(xarr.xr12c12.q)=0 v(xarr.xr12c13.qb)=0 v(xarr.xr12c14.q)=0 v(xarr.xr12c15.qb)=0
.ic v(xarr.xr13c0.qb)=0 v(xarr.xr13c1.q)=0 v(xarr.xr13c2.qb)=0 v(xarr.xr13c3.q)=0 v(xarr.xr13c4.qb)=0 v(xarr.xr13c5.q)=0 v(xarr.xr13c6.qb)=0 v(xarr.xr13c7.q)=0
.ic v(xarr.xr13c8.qb)=0 v(xarr.xr13c9.q)=0 v(xarr.xr13c10.qb)=0 v(xarr.xr13c11.q)=0 v(xarr.xr13c12.qb)=0 v(xarr.xr13c13.q)=0 v(xarr.xr13c14.qb)=0 v(xarr.xr13c15.q)=0
.ic v(xarr.xr14c0.q)=0 v(xarr.xr14c1.qb)=0 v(xarr.xr14c2.q)=0 v(xarr.xr14c3.qb)=0 v(xarr.xr14c4.q)=0 v(xarr.xr14c5.qb)=0 v(xarr.xr14c6.q)=0 v(xarr.xr14c7.qb)=0
.ic v(xarr.xr14c8.q)=0 v(xarr.xr14c9.qb)=0 v(xarr.xr14c10.q)=0 v(xarr.xr14c11.qb)=0 v(xarr.xr14c12.q)=0 v(xarr.xr14c13.qb)=0 v(xarr.xr14c14.q)=0 v(xarr.xr14c15.qb)=0
.ic v(xarr.xr15c0.qb)=0 v(xarr.xr15c1.q)=0 v(xarr.xr15c2.qb)=0 v(xarr.xr15c3.q)=0 v(xarr.xr15c4.qb)=0 v(xarr.xr15c5.q)=0 v(xarr.xr15c6.qb)=0 v(xarr.xr15c7.q)=0
.ic v(xarr.xr15c8.qb)=0 v(xarr.xr15c9.q)=0 v(xarr.xr15c10.qb)=0 v(xarr.xr15c11.q)=0 v(xarr.xr15c12.qb)=0 v(xarr.xr15c13.q)=0 v(xarr.xr15c14.qb)=0 v(xarr.xr15c15.q)=0

* The floating array ground settles within 10 us at ff, so the figure is taken late. At tt and
* ss it takes milliseconds, and the figure of this window is not the settled one there.
.tran 100n 20.005u 0 1u
.save v(vdd) v(vgnd) v(wake) i(vsense) v(xarr.xr0c0.q) v(xarr.xr0c0.qb)

.meas tran i_vssa avg i(vsense) from=15u to=20u
.meas tran leakage_na_per_bit param='i_vssa/256*1e9'
.meas tran q_low find v(xarr.xr0c0.q) at=20u
.meas tran qb_high find v(xarr.xr0c0.qb) at=20u
.meas tran vgnd_v find v(vgnd) at=20u
.meas tran vgnd_settle_v find v(vgnd) at=10u

.meas tran wake_at when v(wake)={vdd/2} rise=1
.meas tran ground_at when v(vgnd)=0.01 fall=1 from=20u
.meas tran wake_ns param='(ground_at-wake_at)*1e9'

.end
