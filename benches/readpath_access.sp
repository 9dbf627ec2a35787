Read access of the read path alone, sense to dl, through one column of the mux
.include "../spice/readpath.spice"
.include "../spice/colmux.spice"
.include "../spice/blload.spice"
.include "../spice/bitcell.spice"
.include "../spice/halfcell.spice"
.include "drivers.spice"

vsup vdd 0 {vdd}

* INPUTS
* Cycles of 5 ns. The column is selected 1.0 to 3.5 ns into each cycle, sense
* rises 0.1 ns later, and the precharge runs from 3.6 to 4.9 ns. Row 1 (a 0) is
* read first so that the read of row 0 (a 1) makes a rising edge on dl.
vcs cs_in 0 pulse({vdd} 0 1n 50p 50p 2.5n 5n)
vse sense_in 0 pulse(0 {vdd} 1.1n 50p 50p 2.4n 5n)
vpc pcb_in 0 pulse({vdd} 0 3.6n 50p 50p 1.3n 5n)
vw0 wl0_in 0 pulse(0 {vdd} 6n 50p 50p 2.5n 10n)
vw1 wl1_in 0 pulse(0 {vdd} 1n 50p 50p 2.5n 10n)
vlow low_in 0 0
vhigh high_in 0 {vdd}
xdcs cs_in csb0 vdd 0 benchdrive
xdse sense_in sense vdd 0 benchdrive
xdpc pcb_in pcb vdd 0 benchdrive
xdw0 wl0_in wl0 vdd 0 benchdrive
xdw1 wl1_in wl1 vdd 0 benchdrive
xdlow low_in low vdd 0 benchdrive
xdhigh high_in high vdd 0 benchdrive

* COLUMN
* Row 0 holds a 1 and row 1 a 0. Columns 1 to 3 of the mux stay deselected.
xcell0 bl0 blb0 wl0 vdd 0 bitcell
xcell1 bl0 blb0 wl1 vdd 0 bitcell
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd}
xload bl0 blb0 pcb vdd 0 blload cbl=0.2p
xmux bl0 vdd vdd vdd blb0 vdd vdd vdd csb0 high high high low low low low cbl cblb wbl wblb vdd 0 colmux
xwbl wbl 0 cparasitic c=1f
xwblb wblb 0 cparasitic c=1f

* READ PATH
xrp cbl cblb sense low low low low dl vdd 0 readpath
xdl dl 0 cparasitic c={1e-12/cap_cpara}

.save v(sense) v(dl) v(cbl) v(cblb) v(xrp.a) v(xrp.b) v(xrp.sae)
.save v(xrp.xout_an) v(xrp.xout_bn) v(xrp.xout_q)
.tran 10p 20n

* ACCESS
.meas tran t1 trig v(sense) val='vdd/2' td=5n rise=1 targ v(dl) val='vdd/2' td=5n rise=1
.meas tran t0b trig v(sense) val='vdd/2' td=10n rise=1 targ v(dl) val='vdd/2' td=10n fall=1
.meas tran t_access_0_ns param='t0b*1e9'
.meas tran t_access_1_ns param='t1*1e9'
.meas tran t_access_ns param='max(t1,t0b)*1e9'

* STAGES
* Net names of the extracted read path, whose flat netlist writes xout/an as xout_an.
.meas tran sae1 trig v(sense) val='vdd/2' td=5n rise=1 targ v(xrp.sae) val='vdd/2' td=5n rise=1
.meas tran regen1 trig v(xrp.sae) val='vdd/2' td=5n rise=1 targ v(xrp.xout_an) val='vdd/2' td=5n fall=1
.meas tran latch1 trig v(xrp.xout_an) val='vdd/2' td=5n fall=1 targ v(xrp.xout_q) val='vdd/2' td=5n rise=1
.meas tran buffer1 trig v(xrp.xout_q) val='vdd/2' td=5n rise=1 targ v(dl) val='vdd/2' td=5n rise=1
.meas tran sae0 trig v(sense) val='vdd/2' td=10n rise=1 targ v(xrp.sae) val='vdd/2' td=10n rise=1
.meas tran regen0 trig v(xrp.sae) val='vdd/2' td=10n rise=1 targ v(xrp.xout_bn) val='vdd/2' td=10n fall=1
.meas tran latch0 trig v(xrp.xout_bn) val='vdd/2' td=10n fall=1 targ v(xrp.xout_q) val='vdd/2' td=10n fall=1
.meas tran buffer0 trig v(xrp.xout_q) val='vdd/2' td=10n fall=1 targ v(dl) val='vdd/2' td=10n fall=1
.meas tran sense_to_sae_rise_ps param='sae1*1e12'
.meas tran regeneration_rise_ps param='regen1*1e12'
.meas tran output_latch_rise_ps param='latch1*1e12'
.meas tran buffer_rise_ps param='buffer1*1e12'
.meas tran sense_to_sae_fall_ps param='sae0*1e12'
.meas tran regeneration_fall_ps param='regen0*1e12'
.meas tran output_latch_fall_ps param='latch0*1e12'
.meas tran buffer_fall_ps param='buffer0*1e12'
.end
