read noise margin of a half-selected cell

vsup vdd 0 {vdd}

* CONTROL BUFFERS
* Word line on and precharge off, each through two kit inverters.
vctl ctl 0 {vdd}
xwlp1 wlm ctl vdd vdd sg13_lv_pmos w=1u l=0.13u
xwln1 wlm ctl 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwlp2 wl wlm vdd vdd sg13_lv_pmos w=2u l=0.13u
xwln2 wl wlm 0 0 sg13_lv_nmos w=1u l=0.13u
xpcp1 pcm ctl vdd vdd sg13_lv_pmos w=1u l=0.13u
xpcn1 pcm ctl 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpcp2 pcb pcm vdd vdd sg13_lv_pmos w=2u l=0.13u
xpcn2 pcb pcm 0 0 sg13_lv_nmos w=1u l=0.13u
xwwl wl 0 cparasitic c=10f

* BITLINES AT THE CLAMP LEVEL
xload bl blb pcb vdd 0 blload cbl=0.2p

* CELL OPENED INTO TWO HALVES
xtrue bl wl in1 out1 vdd 0 halfcell
xcomp blb wl in2 out2 vdd 0 halfcell
vin1 in1 0 0
vin2 in2 0 0
xwout1 out1 0 cparasitic c=0.3f
xwout2 out2 0 cparasitic c=0.3f

* CELL IN SLEEP
* Word line off, bitlines precharged, and the cell's ground forced to 0.5 V, above every level
* at which the sleeping array ground was seen to settle.
xloadh blh blbh 0 vdd 0 blload cbl=0.2p
xholdt blh 0 hin1 hout1 vdd gsleep halfcell
xholdc blbh 0 hin2 hout2 vdd gsleep halfcell
vsleep gsleep 0 0.5
vhin1 hin1 0 0
vhin2 hin2 0 0
xwhout1 hout1 0 cparasitic c=0.3f
xwhout2 hout2 0 cparasitic c=0.3f

.csparam vsweep={vdd}
.save v(in1) v(in2) v(out1) v(out2) v(bl) v(blb) v(hin1) v(hin2) v(hout1) v(hout2)

.control
dc vin1 0 $&vsweep 2m
wrdata butterfly_1.txt v(out1)
meas dc trip_1_v when v(out1)=v(in1)
dc vin2 0 $&vsweep 2m
wrdata butterfly_2.txt v(out2)
meas dc trip_2_v when v(out2)=v(in2)
dc vhin1 0 $&vsweep 2m
wrdata hold_1.txt v(hout1)
dc vhin2 0 $&vsweep 2m
wrdata hold_2.txt v(hout2)
.endc

.end
