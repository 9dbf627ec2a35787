Read access with replica timing beside the delay chain, sense to dl, one column each
.include "../spice/readpath.spice"
.include "../spice/readpath_replica.spice"
.include "../spice/chain_replica.spice"
.include "../spice/replica.spice"
.include "../spice/colmux.spice"
.include "../spice/blload.spice"
.include "../spice/bitcell.spice"
.include "../spice/halfcell.spice"
.include "drivers.spice"

vsup vdd 0 {vdd}

* INPUTS
* The timing of the read path access bench. Both copies take the same sources
* through drivers of their own, so neither loads the other.
vcs cs_in 0 pulse({vdd} 0 1n 50p 50p 2.5n 5n)
vse sense_in 0 pulse(0 {vdd} 1.1n 50p 50p 2.4n 5n)
vpc pcb_in 0 pulse({vdd} 0 3.6n 50p 50p 1.3n 5n)
vw0 wl0_in 0 pulse(0 {vdd} 6n 50p 50p 2.5n 10n)
vw1 wl1_in 0 pulse(0 {vdd} 1n 50p 50p 2.5n 10n)
vlow low_in 0 0
vhigh high_in 0 {vdd}
xdlow low_in low vdd 0 benchdrive
xdhigh high_in high vdd 0 benchdrive

* CHAIN COPY
xdcs cs_in csb0 vdd 0 benchdrive
xdse sense_in sense vdd 0 benchdrive
xdpc pcb_in pcb vdd 0 benchdrive
xdw0 wl0_in wl0 vdd 0 benchdrive
xdw1 wl1_in wl1 vdd 0 benchdrive
xcell0 bl0 blb0 wl0 vdd 0 bitcell
xcell1 bl0 blb0 wl1 vdd 0 bitcell
xload bl0 blb0 pcb vdd 0 blload cbl=0.2p
xmux bl0 vdd vdd vdd blb0 vdd vdd vdd csb0 high high high low low low low cbl cblb wbl wblb vdd 0 colmux
xwbl wbl 0 cparasitic c=1f
xwblb wblb 0 cparasitic c=1f
xrp cbl cblb sense low low low low dl vdd 0 readpath
xdl dl 0 cparasitic c={1e-12/cap_cpara}

* REPLICA COPY
xrdcs cs_in rcsb0 vdd 0 benchdrive
xrdse sense_in rsense vdd 0 benchdrive
xrdpc pcb_in rpcb vdd 0 benchdrive
xrdw0 wl0_in rwl0 vdd 0 benchdrive
xrdw1 wl1_in rwl1 vdd 0 benchdrive
xrcell0 rbl0 rblb0 rwl0 vdd 0 bitcell
xrcell1 rbl0 rblb0 rwl1 vdd 0 bitcell
xrload rbl0 rblb0 rpcb vdd 0 blload cbl=0.2p
xrmux rbl0 vdd vdd vdd rblb0 vdd vdd vdd rcsb0 high high high low low low low rcbl rcblb rwbl rwblb vdd 0 colmux
xrwbl rwbl 0 cparasitic c=1f
xrwblb rwblb 0 cparasitic c=1f
xrr rcbl rcblb rsense rpcb low low low low rdl vdd 0 readpath_replica
xrdl rdl 0 cparasitic c={1e-12/cap_cpara}

* Row 0 holds a 1 and row 1 a 0 in both columns. The replica bitline starts
* precharged, because the first precharge comes only after the first read.
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xrcell0.q)={vdd} v(xrcell0.qb)=0 v(xrcell1.q)=0 v(xrcell1.qb)={vdd}
.ic v(xrr.xrep.rbl)={vdd}

.save v(sense) v(dl) v(xrp.a) v(xrp.b) v(xrp.sae)
.save v(rsense) v(rdl) v(xrr.a) v(xrr.b) v(xrr.sae) v(xrr.eq) v(xrr.xrep.rbl)
.tran 10p 20n

* ACCESS
.meas tran r1 trig v(rsense) val='vdd/2' td=5n rise=1 targ v(rdl) val='vdd/2' td=5n rise=1
.meas tran r0 trig v(rsense) val='vdd/2' td=10n rise=1 targ v(rdl) val='vdd/2' td=10n fall=1
.meas tran t_access_ns param='max(r1,r0)*1e9'
.meas tran c1 trig v(sense) val='vdd/2' td=5n rise=1 targ v(dl) val='vdd/2' td=5n rise=1
.meas tran c0 trig v(sense) val='vdd/2' td=10n rise=1 targ v(dl) val='vdd/2' td=10n fall=1
.meas tran t_access_chain_ns param='max(c1,c0)*1e9'

* SENSE TO SAE
.meas tran rs1 trig v(rsense) val='vdd/2' td=5n rise=1 targ v(xrr.sae) val='vdd/2' td=5n rise=1
.meas tran rs0 trig v(rsense) val='vdd/2' td=10n rise=1 targ v(xrr.sae) val='vdd/2' td=10n rise=1
.meas tran t_sae_ns param='max(rs1,rs0)*1e9'
.meas tran cs1 trig v(sense) val='vdd/2' td=5n rise=1 targ v(xrp.sae) val='vdd/2' td=5n rise=1
.meas tran cs0 trig v(sense) val='vdd/2' td=10n rise=1 targ v(xrp.sae) val='vdd/2' td=10n rise=1
.meas tran t_sae_chain_ns param='max(cs1,cs0)*1e9'

* A AND B AT SAE
* Row 0 (a 1) must leave A above B, row 1 (a 0) B above A.
.meas tran ra1 find v(xrr.a) when v(xrr.sae)='vdd/2' rise=1 td=5n
.meas tran rb1 find v(xrr.b) when v(xrr.sae)='vdd/2' rise=1 td=5n
.meas tran ra0 find v(xrr.a) when v(xrr.sae)='vdd/2' rise=1 td=10n
.meas tran rb0 find v(xrr.b) when v(xrr.sae)='vdd/2' rise=1 td=10n
.meas tran sae_margin_v param='min(ra1-rb1,rb0-ra0)'
.meas tran ab_at_sae_v param='max(max(ra1,rb1),max(ra0,rb0))'
.meas tran ca1 find v(xrp.a) when v(xrp.sae)='vdd/2' rise=1 td=5n
.meas tran cb1 find v(xrp.b) when v(xrp.sae)='vdd/2' rise=1 td=5n
.meas tran ca0 find v(xrp.a) when v(xrp.sae)='vdd/2' rise=1 td=10n
.meas tran cb0 find v(xrp.b) when v(xrp.sae)='vdd/2' rise=1 td=10n
.meas tran sae_margin_chain_v param='min(ca1-cb1,cb0-ca0)'
.meas tran ab_at_sae_chain_v param='max(max(ca1,cb1),max(ca0,cb0))'
.end
