read access of one read path, bitline load 0.1, 0.2 and 0.4 pF
.include "group.spice"
.include "../spice/bitcell.spice"
.include "../spice/readpath.spice"
.include "drivers.spice"

.param cbl=0.2p
vsup vdd 0 {vdd}

* INPUTS
* Each cycle starts on the rising clock edge, and inputs change on the falling edge before it.
* Cycles: write row 0 to 1, write row 15 to 0, read row 15, write row 15 to 0,
* read row 0 (timed rise), write row 0 to 1, read row 15 (timed fall).
vclk clk_in 0 pwl(0 0 2n 0 2.05n {vdd} 3.5n {vdd} 3.55n 0 5n 0 5.05n {vdd} 6.5n {vdd} 6.55n 0
+ 8n 0 8.05n {vdd} 10.5n {vdd} 10.55n 0 13n 0 13.05n {vdd} 14.5n {vdd} 14.55n 0
+ 16n 0 16.05n {vdd} 18.5n {vdd} 18.55n 0 21n 0 21.05n {vdd} 22.5n {vdd} 22.55n 0
+ 24n 0 24.05n {vdd} 26.5n {vdd} 26.55n 0)
vrow row_in 0 pwl(0 0 3.5n 0 3.55n {vdd} 14.5n {vdd} 14.55n 0 22.5n 0 22.55n {vdd})
vwe we_in 0 pwl(0 {vdd} 6.5n {vdd} 6.55n 0 10.5n 0 10.55n {vdd} 14.5n {vdd} 14.55n 0
+ 18.5n 0 18.55n {vdd} 22.5n {vdd} 22.55n 0)
vre re_in 0 pwl(0 0 6.5n 0 6.55n {vdd} 10.5n {vdd} 10.55n 0 14.5n 0 14.55n {vdd}
+ 18.5n {vdd} 18.55n 0 22.5n 0 22.55n {vdd})
vdin din_in 0 pwl(0 {vdd} 3.5n {vdd} 3.55n 0 18.5n 0 18.55n {vdd})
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
xload0 bl0 blb0 pcb vdd 0 blload cbl={cbl}
xload1 bl1 blb1 pcb vdd 0 blload cbl={cbl}
xload2 bl2 blb2 pcb vdd 0 blload cbl={cbl}
xload3 bl3 blb3 pcb vdd 0 blload cbl={cbl}
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 csb0 csb1 csb2 csb3 wcs0 wcs1 wcs2 wcs3 cbl cblb wbl wblb vdd 0 colmux
xwrite din wbl wblb vdd 0 wdriver
xread cbl cblb sense low low low low dl vdd 0 readpath
* 1 pF at every corner, since cparasitic follows the capacitor corner
xdl dl 0 cparasitic c={1e-12/cap_cpara}

* REST OF THE MACRO AS LOAD
* The other three groups load the decoder outputs with their own devices, and the twelve other
* columns of each row add their access gates to the word lines.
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

* SHUNT
* The stacked PMOS nodes of the trim's enable gates carry only leakage at
* -40 C, where the operating point fails without a shunt. It draws 1 pA a
* node, far below any current that the bench measures.
.option rshunt=1e12

* THRESHOLD OF THE CORNER
* A device of the latch pair's size at 50 mV drain bias, swept before the reads.
vgth gth 0 0
vdth dth 0 0.05
xvth dth gth 0 0 sg13_lv_nmos w=2u l=0.3u ng=2

.csparam vsweep={vdd}
.save v(csb0) v(dl) v(xread.a) v(xread.b) v(xread.sae) i(vdth)

.control
dc vgth 0 $&vsweep 5m
wrdata threshold.txt i(vdth)

alterparam cbl = 0.1p
reset
tran 10p 29.5n
wrdata access_0.1p.txt v(csb0) v(dl) v(xread.a) v(xread.b) v(xread.sae)

alterparam cbl = 0.2p
reset
tran 10p 29.5n
wrdata access_0.2p.txt v(csb0) v(dl) v(xread.a) v(xread.b) v(xread.sae)

alterparam cbl = 0.4p
reset
tran 10p 29.5n
wrdata access_0.4p.txt v(csb0) v(dl) v(xread.a) v(xread.b) v(xread.sae)
.endc

.end
