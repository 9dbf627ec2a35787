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
* ena = NOR2(trim_kb, trim3) and offa = NOT ena. Both are static through a
* read: sae no longer reaches the trim, because switching the units at sae
* kicked charge into A or B that grew faster over the corners than the offset.
xea0n1 ena0 trim0b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static, the finger width of the shared stack
xea0n2 ena0 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xea0p1 ena0m trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xea0p2 ena0 trim0b ena0m vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xoa0n offa0 ena0 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xoa0p offa0 ena0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xea1n1 ena1 trim1b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xea1n2 ena1 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xea1p1 ena1m trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xea1p2 ena1 trim1b ena1m vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xoa1n offa1 ena1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xoa1p offa1 ena1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xea2n1 ena2 trim2b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xea2n2 ena2 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xea2p1 ena2m trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xea2p2 ena2 trim2b ena2m vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xoa2n offa2 ena2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xoa2p offa2 ena2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1

* ENABLES FOR B
xeb0n1 enb0 trim0b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xeb0n2 enb0 trim3b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xeb0p1 enb0m trim3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xeb0p2 enb0 trim0b enb0m vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xob0n offb0 enb0 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xob0p offb0 enb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xeb1n1 enb1 trim1b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xeb1n2 enb1 trim3b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xeb1p1 enb1m trim3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xeb1p2 enb1 trim1b enb1m vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xob1n offb1 enb1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xob1p offb1 enb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xeb2n1 enb2 trim2b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xeb2n2 enb2 trim3b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xeb2p1 enb2m trim3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xeb2p2 enb2 trim2b enb2m vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1
xob2n offb2 enb2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xea0n1
xob2p offb2 enb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xea0n1

* UNITS ON A
* A unit is a switch from the node to a small diffusion node and a reset
* device that holds that node at vss while the unit is off. It draws no DC
* current. An enabled unit adds the diffusion capacitance of the two devices
* to the node for the whole read, which holds back the node's rise as a cell
* current on that side would. That step tracks the untrimmed offset over the
* corners better than a conductance to vss, whose step grows with vdd - Vt.
xa1s a ena0 a1 vss sg13_lv_nmos w=0.42u l=0.13u  ; sets the step near half the untrimmed sigma
xa1r a1 offa0 vss vss sg13_lv_nmos w=0.42u l=0.13u  ; as wide as xa1s, on one diffusion with it
xa2s a ena1 a2 vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1s
xa2r a2 offa1 vss vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1r
xa3s a ena1 a3 vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1s
xa3r a3 offa1 vss vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1r
xa4s a ena2 a4 vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1s
xa4r a4 offa2 vss vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1r
xa5s a ena2 a5 vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1s
xa5r a5 offa2 vss vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1r
xa6s a ena2 a6 vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1s
xa6r a6 offa2 vss vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1r
xa7s a ena2 a7 vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1s
xa7r a7 offa2 vss vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1r

* UNITS ON B
xb1s b enb0 b1 vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1s
xb1r b1 offb0 vss vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1r
xb2s b enb1 b2 vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1s
xb2r b2 offb1 vss vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1r
xb3s b enb1 b3 vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1s
xb3r b3 offb1 vss vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1r
xb4s b enb2 b4 vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1s
xb4r b4 offb2 vss vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1r
xb5s b enb2 b5 vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1s
xb5r b5 offb2 vss vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1r
xb6s b enb2 b6 vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1s
xb6r b6 offb2 vss vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1r
xb7s b enb2 b7 vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1s
xb7r b7 offb2 vss vss sg13_lv_nmos w=0.42u l=0.13u  ; as xa1r

.ends trim
