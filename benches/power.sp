read power of one read path and its column group, alternating data at 200 MHz
.include "group.spice"
.include "../spice/bitcell.spice"
.include "../spice/readpath.spice"
.include "drivers.spice"

* SUPPLIES
* The read path and the four bitline loads have their own sources, which are the counted
* supplies. The cells, colmux, wdriver, decoders, input buffers and the rest of the macro
* stay on vsup.
vsup vdd 0 {vdd}
vread vdd_read 0 {vdd}
vload vdd_load 0 {vdd}

* INPUTS
* Cycles of 5 ns start on the rising clock edge at 2 ns, and inputs change on the falling
* edge before. Cycle 1 writes row 0 to 1, cycle 2 writes row 15 to 0, cycle 3 reads row 15
* so that dl starts low, and cycles 4 to 13 read rows 0 and 15 in turn (17 to 67 ns).
vclk clk_in 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
vrow row_in 0 pwl(0 0 4.5n 0 4.55n {vdd} 14.5n {vdd} 14.55n 0 19.5n 0 19.55n {vdd}
+ 24.5n {vdd} 24.55n 0 29.5n 0 29.55n {vdd} 34.5n {vdd} 34.55n 0 39.5n 0 39.55n {vdd}
+ 44.5n {vdd} 44.55n 0 49.5n 0 49.55n {vdd} 54.5n {vdd} 54.55n 0 59.5n 0 59.55n {vdd})
vwe we_in 0 pwl(0 {vdd} 9.5n {vdd} 9.55n 0)
vre re_in 0 pwl(0 0 9.5n 0 9.55n {vdd})
vdin din_in 0 pwl(0 {vdd} 4.5n {vdd} 4.55n 0)
vlow low_in 0 0
xdclk clk_in clk vdd 0 benchdrive
xdrow row_in row vdd 0 benchdrive
xdwe we_in we vdd 0 benchdrive
xdre re_in re vdd 0 benchdrive
xddin din_in din vdd 0 benchdrive
xdlow low_in low vdd 0 benchdrive

* DECODERS
xrow row row row row clk low wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec
xcol low low clk re we csb0 csb1 csb2 csb3 wcs0 wcs1 wcs2 wcs3 pcb sense vdd 0 coldec

* COLUMN GROUP
xcells bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vgnd group
xfoot vgnd vdd 0 footer
xload0 bl0 blb0 pcb vdd_load 0 blload cbl=0.2p
xload1 bl1 blb1 pcb vdd_load 0 blload cbl=0.2p
xload2 bl2 blb2 pcb vdd_load 0 blload cbl=0.2p
xload3 bl3 blb3 pcb vdd_load 0 blload cbl=0.2p
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 csb0 csb1 csb2 csb3 wcs0 wcs1 wcs2 wcs3 cbl cblb wbl wblb vdd 0 colmux
xwrite din wbl wblb vdd 0 wdriver
xread cbl cblb sense low low low low dl vdd_read 0 readpath
* 1 pF at every corner, since cparasitic follows the capacitor corner
xdl dl 0 cparasitic c={1e-12/cap_cpara}

* REST OF THE MACRO AS LOAD
xmux1 vdd vdd vdd vdd vdd vdd vdd vdd csb0 csb1 csb2 csb3 wcs0 wcs1 wcs2 wcs3 cbl1 cblb1 wbl1 wblb1 vdd 0 colmux
xmux2 vdd vdd vdd vdd vdd vdd vdd vdd csb0 csb1 csb2 csb3 wcs0 wcs1 wcs2 wcs3 cbl2 cblb2 wbl2 wblb2 vdd 0 colmux
xmux3 vdd vdd vdd vdd vdd vdd vdd vdd csb0 csb1 csb2 csb3 wcs0 wcs1 wcs2 wcs3 cbl3 cblb3 wbl3 wblb3 vdd 0 colmux
xchain1 sense sae1 eq1 vdd 0 chain
xchain2 sense sae2 eq2 vdd 0 chain
xchain3 sense sae3 eq3 vdd 0 chain
xpre4 vdd vdd pcb vdd 0 blload cbl=1f
xpre5 vdd vdd pcb vdd 0 blload cbl=1f
xpre6 vdd vdd pcb vdd 0 blload cbl=1f
xpre7 vdd vdd pcb vdd 0 blload cbl=1f
xpre8 vdd vdd pcb vdd 0 blload cbl=1f
xpre9 vdd vdd pcb vdd 0 blload cbl=1f
xpre10 vdd vdd pcb vdd 0 blload cbl=1f
xpre11 vdd vdd pcb vdd 0 blload cbl=1f
xpre12 vdd vdd pcb vdd 0 blload cbl=1f
xpre13 vdd vdd pcb vdd 0 blload cbl=1f
xpre14 vdd vdd pcb vdd 0 blload cbl=1f
xpre15 vdd vdd pcb vdd 0 blload cbl=1f
xwire_pcb pcb 0 cparasitic c=60f
xwire_sense sense 0 cparasitic c=40f
xwire_csb0 csb0 0 cparasitic c=15f
xwire_wcs0 wcs0 0 cparasitic c=15f
xrest0 wl0 0 cparasitic c=7f
xrest15 wl15 0 cparasitic c=7f

* CELL STATES
* Checkerboard, so the operating point cannot leave a cell metastable. It stores the
* opposite of the written data in rows 0 and 15 of column 0, so a failed write shows up as
* read errors.
.ic v(xcells.xr0c0.q)=0 v(xcells.xr0c1.qb)=0 v(xcells.xr0c2.q)=0 v(xcells.xr0c3.qb)=0
.ic v(xcells.xr1c0.qb)=0 v(xcells.xr1c1.q)=0 v(xcells.xr1c2.qb)=0 v(xcells.xr1c3.q)=0
.ic v(xcells.xr2c0.q)=0 v(xcells.xr2c1.qb)=0 v(xcells.xr2c2.q)=0 v(xcells.xr2c3.qb)=0
.ic v(xcells.xr3c0.qb)=0 v(xcells.xr3c1.q)=0 v(xcells.xr3c2.qb)=0 v(xcells.xr3c3.q)=0
.ic v(xcells.xr4c0.q)=0 v(xcells.xr4c1.qb)=0 v(xcells.xr4c2.q)=0 v(xcells.xr4c3.qb)=0
.ic v(xcells.xr5c0.qb)=0 v(xcells.xr5c1.q)=0 v(xcells.xr5c2.qb)=0 v(xcells.xr5c3.q)=0
.ic v(xcells.xr6c0.q)=0 v(xcells.xr6c1.qb)=0 v(xcells.xr6c2.q)=0 v(xcells.xr6c3.qb)=0
.ic v(xcells.xr7c0.qb)=0 v(xcells.xr7c1.q)=0 v(xcells.xr7c2.qb)=0 v(xcells.xr7c3.q)=0
.ic v(xcells.xr8c0.q)=0 v(xcells.xr8c1.qb)=0 v(xcells.xr8c2.q)=0 v(xcells.xr8c3.qb)=0
.ic v(xcells.xr9c0.qb)=0 v(xcells.xr9c1.q)=0 v(xcells.xr9c2.qb)=0 v(xcells.xr9c3.q)=0
.ic v(xcells.xr10c0.q)=0 v(xcells.xr10c1.qb)=0 v(xcells.xr10c2.q)=0 v(xcells.xr10c3.qb)=0
.ic v(xcells.xr11c0.qb)=0 v(xcells.xr11c1.q)=0 v(xcells.xr11c2.qb)=0 v(xcells.xr11c3.q)=0
.ic v(xcells.xr12c0.q)=0 v(xcells.xr12c1.qb)=0 v(xcells.xr12c2.q)=0 v(xcells.xr12c3.qb)=0
.ic v(xcells.xr13c0.qb)=0 v(xcells.xr13c1.q)=0 v(xcells.xr13c2.qb)=0 v(xcells.xr13c3.q)=0
.ic v(xcells.xr14c0.q)=0 v(xcells.xr14c1.qb)=0 v(xcells.xr14c2.q)=0 v(xcells.xr14c3.qb)=0
.ic v(xcells.xr15c0.qb)=0 v(xcells.xr15c1.q)=0 v(xcells.xr15c2.qb)=0 v(xcells.xr15c3.q)=0

.save v(vdd) v(dl) i(vread) i(vload)
* The stacked PMOS nodes of the trim's enable gates carry only leakage at
* -40 C, where the operating point fails without a shunt. It draws 1 pA a
* node, far below any current that the bench measures.
.option rshunt=1e12
.tran 10p 67.2n

* SUPPLY ENERGY
* The window is exactly the ten counted cycles, from one clock edge to the tenth after it.
.meas tran supply_v find v(vdd) at=16n
.meas tran charge_read integ i(vread) from=17n to=67n
.meas tran charge_load integ i(vload) from=17n to=67n
.meas tran read_path_mw param='-charge_read*supply_v/50n*1e3'
.meas tran bitline_loads_mw param='-charge_load*supply_v/50n*1e3'
.meas tran read_power_mw param='read_path_mw+bitline_loads_mw'
.meas tran read_energy_pj param='-(charge_read+charge_load)*supply_v/10*1e12'

* READ CHECK
* dl is sampled at the end of each counted cycle. Reads of row 0 expect it high, reads of row 15 low.
.meas tran dl_04 find v(dl) at=21.9n
.meas tran dl_05 find v(dl) at=26.9n
.meas tran dl_06 find v(dl) at=31.9n
.meas tran dl_07 find v(dl) at=36.9n
.meas tran dl_08 find v(dl) at=41.9n
.meas tran dl_09 find v(dl) at=46.9n
.meas tran dl_10 find v(dl) at=51.9n
.meas tran dl_11 find v(dl) at=56.9n
.meas tran dl_12 find v(dl) at=61.9n
.meas tran dl_13 find v(dl) at=66.9n
.meas tran read_errors param='(dl_04 < 0.5*supply_v) + (dl_05 > 0.5*supply_v)
+ + (dl_06 < 0.5*supply_v) + (dl_07 > 0.5*supply_v) + (dl_08 < 0.5*supply_v)
+ + (dl_09 > 0.5*supply_v) + (dl_10 < 0.5*supply_v) + (dl_11 > 0.5*supply_v)
+ + (dl_12 < 0.5*supply_v) + (dl_13 > 0.5*supply_v)'

.end
