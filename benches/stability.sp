conveyor in sensing mode, balance point under a slow up and down input sweep

vdd vdd 0 {vdd}

* LEVEL REPLICA
* Clamps, selected mux devices and a second conveyor set the input level of the
* corner, which the operating point below reads before the sweeps. Its
* equalizers stay on, so the replica cannot latch even when the conveyor would.
xrload rbl rblb vdd vdd 0 blload cbl=0.2p
xrmux rbl vdd vdd vdd rblb vdd vdd vdd 0 vdd vdd vdd 0 0 0 0 rcbl rcblb rwbl rwblb vdd 0 colmux
xrconv rcbl rcblb ra rb 0 vdd vdd 0 conveyor
xrtrim ra rb 0 0 0 0 0 vdd 0 trim
xrout ra rb rdl vdd 0 outbuf
xrcdl rdl 0 cparasitic c={1e-12/cap_cpara}

* CONVEYOR UNDER TEST
* cbl = cm + vd and cblb = cm, both from ideal sources, so no source
* conductance hides a negative input resistance.
vcm cm 0 dc 0.75
vdif cbl cm dc 0
vsb cblb cm dc 0
xconv cbl cblb a b 0 0 vdd 0 conveyor
xtrim a b 0 0 0 0 0 vdd 0 trim
xout a b dl vdd 0 outbuf
xcdl dl 0 cparasitic c={1e-12/cap_cpara}

* CELL AT THE INPUT LEVEL
vcl cellbl 0 dc 0.75
xcell cellbl vdd vdd cellout vdd 0 halfcell



.control
op
set level = $&v(rcbl)
alter vcm dc = $level
alter vcl dc = $level
op
set icell = $&i(vcl)

* UP AND DOWN SWEEPS
* Each DC point starts from the last one, so a bistable conveyor stays on its
* branch past the balance point and the two crossings part.
dc vdif -0.3 0.3 0.00025
let vab = v(a) - v(b)
let idiff = i(vsb) - i(vdif)
let gdiff = deriv(idiff)
let ip1 = -i(vdif)
meas dc vup when vab=0 cross=1
meas dc gd find gdiff at=vup
meas dc vbal find v(a) at=vup
meas dc ibal find ip1 at=vup
set vup = $&vup
set gd = $&gd
set rg = $&vbal
set ibal = $&ibal
dc vdif 0.3 -0.3 -0.00025
let vab = v(a) - v(b)
meas dc vdown when vab=0 cross=1
set vdown = $&vdown

* COMMON-MODE CONDUCTANCE AT BALANCE
alter vdif dc = $vup
let low = $level - 0.005
let high = $level + 0.005
dc vcm $&low $&high 0.001
let isum = -i(vdif) - i(vsb)
let gsum = deriv(isum)
meas dc gsum2 find gsum at=$level

* FIGURES
* P1's gm follows from the differential and common-mode conductances of one
* side, gd = gm/(1 - gm Rg) and gc = gm/(1 + gm Rg).
let gd = $gd
let gc = gsum2/2
let gm = 2/(1/gd + 1/gc)
let input_level_v = $level
let icell_ua = -$icell*1e6
let gm_p1_us = gm*1e6
let rg_ohm = $rg/$ibal
let gm_rg = (gd - gc)/(gd + gc)
let hysteresis_mv = abs($vup - $vdown)*1e3
let hysteresis_ratio = abs($vup - $vdown)*gm/(-$icell)
print input_level_v icell_ua gm_p1_us rg_ohm gm_rg hysteresis_mv hysteresis_ratio
.endc
.end
