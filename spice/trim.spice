.subckt trim a b trim0 trim1 trim2 trim3 sae vdd vss

* BIT INVERTERS
xi0n trim0b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static, one NOR input each
xi0p trim0b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xi0n
xi1n trim1b trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; as xi0n
xi1p trim1b trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xi0n
xi2n trim2b trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; as xi0n
xi2p trim2b trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xi0n
xi3n trim3b trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; as xi0n
xi3p trim3b trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xi0n

* ENABLES FOR A
* ena = NOR3(trim_kb, trim3, sae), so a unit conducts only while the conveyor
* senses and lets go of its node as sae rises, together with the gating
* devices. The sae pull-downs are sized so that every enable falls with the
* conveyor's saeb.
xea0n1 ena0 trim0b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static, the finger width of the shared stack
xea0n2 ena0 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xea0n3 ena0 sae vss vss sg13_lv_nmos w=0.3u l=0.13u  ; one switch gate, falls with the conveyor's saeb
xea0p1 ena0m trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; rises while eq is high, not timed
xea0p2 ena0n trim0b ena0m vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p1
xea0p3 ena0 sae ena0n vdd sg13_lv_pmos w=0.3u l=0.13u  ; next to the output, so sae discharges only the output
xea1n1 ena1 trim1b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xea1n2 ena1 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xea1n3 ena1 sae vss vss sg13_lv_nmos w=0.6u l=0.13u  ; two switch gates, on a wire as long as that of ena2
xea1p1 ena1m trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p1
xea1p2 ena1n trim1b ena1m vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p1
xea1p3 ena1 sae ena1n vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p3
xea2n1 ena2 trim2b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xea2n2 ena2 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xea2n3 ena2 sae vss vss sg13_lv_nmos w=0.6u l=0.13u  ; four switch gates
xea2p1 ena2m trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p1
xea2p2 ena2n trim2b ena2m vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p1
xea2p3 ena2 sae ena2n vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p3

* ENABLES FOR B
xeb0n1 enb0 trim0b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xeb0n2 enb0 trim3b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xeb0n3 enb0 sae vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n3
xeb0p1 enb0m trim3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p1
xeb0p2 enb0n trim0b enb0m vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p1
xeb0p3 enb0 sae enb0n vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p3
xeb1n1 enb1 trim1b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xeb1n2 enb1 trim3b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xeb1n3 enb1 sae vss vss sg13_lv_nmos w=0.3u l=0.13u  ; two switch gates on a short wire
xeb1p1 enb1m trim3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p1
xeb1p2 enb1n trim1b enb1m vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p1
xeb1p3 enb1 sae enb1n vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p3
xeb2n1 enb2 trim2b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xeb2n2 enb2 trim3b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xeb2n3 enb2 sae vss vss sg13_lv_nmos w=0.6u l=0.13u  ; as xea2n3
xeb2p1 enb2m trim3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p1
xeb2p2 enb2n trim2b enb2m vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p1
xeb2p3 enb2 sae enb2n vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0p3

* UNITS ON A
* The switch sits on the node and the long device below it, with its gate on
* vdd, holds the inner node at vss. No node floats, and after sae A and B see
* only the switch drains.
xa1s a ena0 a1 vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum width, half the turn-off charge of 0.3u
xa1l a1 vdd vss vss sg13_lv_nmos w=0.15u l=0.75u  ; step near 0.1 of the minimum cell current
xa2s a ena1 a2 vss sg13_lv_nmos w=0.15u l=0.13u  ; as xa1s
xa2l a2 vdd vss vss sg13_lv_nmos w=0.15u l=0.75u  ; as xa1l
xa3s a ena1 a3 vss sg13_lv_nmos w=0.15u l=0.13u  ; as xa1s
xa3l a3 vdd vss vss sg13_lv_nmos w=0.15u l=0.75u  ; as xa1l
xa4s a ena2 a4 vss sg13_lv_nmos w=0.15u l=0.13u  ; as xa1s
xa4l a4 vdd vss vss sg13_lv_nmos w=0.15u l=0.75u  ; as xa1l
xa5s a ena2 a5 vss sg13_lv_nmos w=0.15u l=0.13u  ; as xa1s
xa5l a5 vdd vss vss sg13_lv_nmos w=0.15u l=0.75u  ; as xa1l
xa6s a ena2 a6 vss sg13_lv_nmos w=0.15u l=0.13u  ; as xa1s
xa6l a6 vdd vss vss sg13_lv_nmos w=0.15u l=0.75u  ; as xa1l
xa7s a ena2 a7 vss sg13_lv_nmos w=0.15u l=0.13u  ; as xa1s
xa7l a7 vdd vss vss sg13_lv_nmos w=0.15u l=0.75u  ; as xa1l

* UNITS ON B
xb1s b enb0 b1 vss sg13_lv_nmos w=0.15u l=0.13u  ; as xa1s
xb1l b1 vdd vss vss sg13_lv_nmos w=0.15u l=0.75u  ; as xa1l
xb2s b enb1 b2 vss sg13_lv_nmos w=0.15u l=0.13u  ; as xa1s
xb2l b2 vdd vss vss sg13_lv_nmos w=0.15u l=0.75u  ; as xa1l
xb3s b enb1 b3 vss sg13_lv_nmos w=0.15u l=0.13u  ; as xa1s
xb3l b3 vdd vss vss sg13_lv_nmos w=0.15u l=0.75u  ; as xa1l
xb4s b enb2 b4 vss sg13_lv_nmos w=0.15u l=0.13u  ; as xa1s
xb4l b4 vdd vss vss sg13_lv_nmos w=0.15u l=0.75u  ; as xa1l
xb5s b enb2 b5 vss sg13_lv_nmos w=0.15u l=0.13u  ; as xa1s
xb5l b5 vdd vss vss sg13_lv_nmos w=0.15u l=0.75u  ; as xa1l
xb6s b enb2 b6 vss sg13_lv_nmos w=0.15u l=0.13u  ; as xa1s
xb6l b6 vdd vss vss sg13_lv_nmos w=0.15u l=0.75u  ; as xa1l
xb7s b enb2 b7 vss sg13_lv_nmos w=0.15u l=0.13u  ; as xa1s
xb7l b7 vdd vss vss sg13_lv_nmos w=0.15u l=0.75u  ; as xa1l

.ends trim
