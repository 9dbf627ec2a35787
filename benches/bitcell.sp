Drawn bit cell written through its bitlines and read back at the clamp level

.include "../spice/bitcell.spice"
.include "../spice/blload.spice"
.include "../spice/colmux.spice"
.include "../spice/wdriver.spice"
.include "drivers.spice"

vsup vdd 0 {vdd}

* INPUTS
* Cycles of 5 ns, precharge for the first 2.5 ns of each. Cycle 1 writes 0 into a cell that
* holds 1, cycle 2 reads it, cycle 3 writes 1 and cycle 4 reads it. A read opens the word
* line with precharge and write select off, so only the clamps hold the bitlines.
vpcb pcb_in 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vwl wl_in 0 pulse(0 {vdd} 2.7n 50p 50p 2.0n 5n)
vwcs wcs_in 0 pwl(0 0 2.75n 0 2.8n {vdd} 4.7n {vdd} 4.75n 0 12.75n 0 12.8n {vdd} 14.7n {vdd} 14.75n 0)
vdin din_in 0 pwl(0 0 10.5n 0 10.55n {vdd})
vhigh high_in 0 {vdd}
vlow low_in 0 0
xdpcb pcb_in pcb vdd 0 benchdrive
xdwl wl_in wl vdd 0 benchdrive
xdwcs wcs_in wcs vdd 0 benchdrive
xddin din_in din vdd 0 benchdrive
xdhigh high_in high vdd 0 benchdrive
xdlow low_in low vdd 0 benchdrive

* CELL
* The zero-volt sources carry the read current into the cell from each bitline.
xcell cbl_cell cblb_cell wl vdd 0 bitcell
vibl bl cbl_cell 0
viblb blb cblb_cell 0
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* COLUMN
* Column 0 of the mux and its bitline load; the other three columns stay deselected.
xload bl blb pcb vdd 0 blload cbl=0.2p
xmux bl vdd vdd vdd blb vdd vdd vdd high high high high wcs low low low
+ cbl cblb wbl wblb vdd 0 colmux
xwrite din wbl wblb vdd 0 wdriver

.save v(xcell.q) v(xcell.qb) v(bl) v(blb) v(wl) i(vibl) i(viblb)
.tran 10p 20n

* WRITES
.meas tran supply_v find v(vdd) at=1n
.meas tran q_write0_v find v(xcell.q) at=5n
.meas tran q_write1_v find v(xcell.q) at=15n

* READS
.meas tran q_read0_v find v(xcell.q) at=10n
.meas tran q_read1_v find v(xcell.q) at=20n
.meas tran bump0_v max v(xcell.q) from=7.7n to=10n
.meas tran bump1_v max v(xcell.qb) from=17.7n to=20n
.meas tran split0_mv find par('(v(blb)-v(bl))*1000') at=9.6n
.meas tran split1_mv find par('(v(bl)-v(blb))*1000') at=19.6n
.meas tran bl_read0_v find v(bl) at=9.6n
.meas tran blb_read1_v find v(blb) at=19.6n
.meas tran read0_ua find par('i(vibl)*1e6') at=9.6n
.meas tran read1_ua find par('i(viblb)*1e6') at=19.6n
.meas tran read_current_ua param='min(read0_ua, read1_ua)'

* VERDICT
.meas tran write_read_ok param='q_write0_v < 0.2*supply_v && q_read0_v < 0.2*supply_v && split0_mv > 0 && q_write1_v > 0.8*supply_v && q_read1_v > 0.8*supply_v && split1_mv > 0 ? 1 : 0'
.end
