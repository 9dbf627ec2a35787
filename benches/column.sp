one column written and restored through blload, colmux and wdriver

.include "../spice/bitcell.spice"
vsup vdd 0 {vdd}

* STIMULUS
* Cycles of 5 ns with the clock low for the first 2.5 ns. Cycle 1 writes 0 into row 0,
* cycle 2 writes 1, cycle 3 reads it without a read path so the bitline split shows the data.
vpcb pcbs 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vwl wls 0 pulse(0 {vdd} 2.7n 50p 50p 2.0n 5n)
vwcs wcss 0 pwl(0 0 2.7n 0 2.75n {vdd} 4.75n {vdd} 4.8n 0 7.7n 0 7.75n {vdd} 9.75n {vdd} 9.8n 0)
vcsb csbs 0 pwl(0 {vdd} 12.7n {vdd} 12.75n 0 14.75n 0 14.8n {vdd})
vdin dins 0 pwl(0 0 5.5n 0 5.55n {vdd})

* INPUT BUFFERS
xpcbp1 pcbm pcbs vdd vdd sg13_lv_pmos w=1u l=0.13u
xpcbn1 pcbm pcbs 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpcbp2 pcb pcbm vdd vdd sg13_lv_pmos w=4u l=0.13u
xpcbn2 pcb pcbm 0 0 sg13_lv_nmos w=2u l=0.13u
xwlp1 wlm wls vdd vdd sg13_lv_pmos w=1u l=0.13u
xwln1 wlm wls 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwlp2 wl0 wlm vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln2 wl0 wlm 0 0 sg13_lv_nmos w=1u l=0.13u
xwcsp1 wcsm wcss vdd vdd sg13_lv_pmos w=1u l=0.13u
xwcsn1 wcsm wcss 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwcsp2 wcs0 wcsm vdd vdd sg13_lv_pmos w=4u l=0.13u
xwcsn2 wcs0 wcsm 0 0 sg13_lv_nmos w=2u l=0.13u
xcsbp1 csbm csbs vdd vdd sg13_lv_pmos w=1u l=0.13u
xcsbn1 csbm csbs 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcsbp2 csb0 csbm vdd vdd sg13_lv_pmos w=2u l=0.13u
xcsbn2 csb0 csbm 0 0 sg13_lv_nmos w=1u l=0.13u
xdinp1 dinm dins vdd vdd sg13_lv_pmos w=1u l=0.13u
xdinn1 dinm dins 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdinp2 din dinm vdd vdd sg13_lv_pmos w=4u l=0.13u
xdinn2 din dinm 0 0 sg13_lv_nmos w=2u l=0.13u

* IDLE LEVELS
* Unused word lines and write selects are held low, unused read selects high.
vidle idles 0 0
xidlep1 hi idles vdd vdd sg13_lv_pmos w=1u l=0.13u
xidlen1 hi idles 0 0 sg13_lv_nmos w=0.5u l=0.13u
xidlep2 lo hi vdd vdd sg13_lv_pmos w=1u l=0.13u
xidlen2 lo hi 0 0 sg13_lv_nmos w=0.5u l=0.13u

* COLUMN 0
xc0 bl0 blb0 wl0 vdd 0 bitcell
xc1 bl0 blb0 lo vdd 0 bitcell
xc2 bl0 blb0 lo vdd 0 bitcell
xc3 bl0 blb0 lo vdd 0 bitcell
xwwl0 wl0 0 cparasitic c=16f

* BITLINE LOADS
xload0 bl0 blb0 pcb vdd 0 blload cbl=0.2p
xload1 bl1 blb1 pcb vdd 0 blload cbl=0.2p
xload2 bl2 blb2 pcb vdd 0 blload cbl=0.2p
xload3 bl3 blb3 pcb vdd 0 blload cbl=0.2p

* MUX AND WRITE DRIVER
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 csb0 hi hi hi wcs0 lo lo lo
+ cbl cblb wbl wblb vdd 0 colmux
xdrv din wbl wblb vdd 0 wdriver
xwcbl cbl 0 cparasitic c=20f
xwcblb cblb 0 cparasitic c=20f

.ic v(xc0.qb)=0 v(xc1.q)=0 v(xc2.qb)=0 v(xc3.q)=0
.tran 10p 15n
.save v(vdd) v(wcs0) v(xc0.q) v(xc1.q) v(xc2.q) v(xc3.q) v(bl0) v(blb0) v(pcb)

* FIGURES
.meas tran q_after_write0 find v(xc0.q) at=5n
.meas tran q_after_write1 find v(xc0.q) at=10n
.meas tran supply_v find v(vdd) at=1n
.meas tran write_ok param='q_after_write0 < 0.2*supply_v && q_after_write1 > 0.8*supply_v ? 1 : 0'
.meas tran wcs_rise_1 when v(wcs0)={vdd/2} rise=1
.meas tran bl_written when v(bl0)={0.1*vdd} fall=1
.meas tran write_fall_ns param='(bl_written - wcs_rise_1)*1e9'
.meas tran q_flipped when v(xc0.q)={vdd/2} fall=1
.meas tran flip_ns param='(q_flipped - wcs_rise_1)*1e9'
.meas tran q_row1 find v(xc1.q) at=15n
.meas tran q_row2 find v(xc2.q) at=15n
.meas tran q_row3 find v(xc3.q) at=15n
.meas tran hold_ok param='q_row1 < 0.2*supply_v && q_row2 > 0.8*supply_v && q_row3 < 0.2*supply_v ? 1 : 0'
.meas tran pcb_fall_1 when v(pcb)={vdd/2} fall=1 td=4n
.meas tran bl_restored when v(bl0)={vdd-0.05} rise=1 td=5n
.meas tran restore_bl_ns param='(bl_restored - pcb_fall_1)*1e9'
.meas tran pcb_fall_2 when v(pcb)={vdd/2} fall=1 td=9n
.meas tran blb_restored when v(blb0)={vdd-0.05} rise=1 td=10n
.meas tran restore_blb_ns param='(blb_restored - pcb_fall_2)*1e9'
.meas tran bl_low_write0 min v(bl0) from=2.5n to=5n
.meas tran read_split_mv find par('(v(bl0)-v(blb0))*1000') at=14.7n

.end
