.subckt trim a b trim0 trim1 trim2 trim3 sae vdd vss

* BIT INVERTERS
xi0n trim0b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; one NOR input each
xi0p trim0b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; one NOR input each
xi1n trim1b trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; one NOR input each
xi1p trim1b trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; one NOR input each
xi2n trim2b trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; one NOR input each
xi2p trim2b trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; one NOR input each
xi3n trim3b trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; one NOR input each
xi3p trim3b trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; one NOR input each

* SENSE ENABLE
* The unit gates follow saeb, so every unit lets go of A and B while the latch
* regenerates. A unit left on would pull the winning node down against P1 and
* draw static current from the bitline.
xisn saeb sae vss vss sg13_lv_nmos w=0.6u l=0.13u  ; 14 unit gates
xisp saeb sae vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; as xisn

* ENABLES FOR A
xea0n1 ena0 trim0b vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum NOR, static while sensing
xea0n2 ena0 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum NOR, static while sensing
xea0p1 ena0m trim0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum NOR, static while sensing
xea0p2 ena0 trim3 ena0m vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum NOR, static while sensing
xea1n1 ena1 trim1b vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum NOR, static while sensing
xea1n2 ena1 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum NOR, static while sensing
xea1p1 ena1m trim1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum NOR, static while sensing
xea1p2 ena1 trim3 ena1m vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum NOR, static while sensing
xea2n1 ena2 trim2b vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum NOR, static while sensing
xea2n2 ena2 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum NOR, static while sensing
xea2p1 ena2m trim2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum NOR, static while sensing
xea2p2 ena2 trim3 ena2m vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum NOR, static while sensing

* ENABLES FOR B
xeb0n1 enb0 trim0b vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum NOR, static while sensing
xeb0n2 enb0 trim3b vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum NOR, static while sensing
xeb0p1 enb0m trim0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum NOR, static while sensing
xeb0p2 enb0 trim3b enb0m vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum NOR, static while sensing
xeb1n1 enb1 trim1b vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum NOR, static while sensing
xeb1n2 enb1 trim3b vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum NOR, static while sensing
xeb1p1 enb1m trim1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum NOR, static while sensing
xeb1p2 enb1 trim3b enb1m vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum NOR, static while sensing
xeb2n1 enb2 trim2b vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum NOR, static while sensing
xeb2n2 enb2 trim3b vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum NOR, static while sensing
xeb2p1 enb2m trim2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum NOR, static while sensing
xeb2p2 enb2 trim3b enb2m vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum NOR, static while sensing

* UNITS ON A
* Each unit is a long triode device with its gate on saeb and a switch to vss.
* The long device sits on the node, so every unit loads A and B with the same
* drain capacitance whatever the code.
xa1l a saeb a1 vss sg13_lv_nmos w=0.15u l=1u  ; about 30 kohm, one step near 2 uA at the input
xa1s a1 ena0 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; below a tenth of the unit's resistance
xa2l a saeb a2 vss sg13_lv_nmos w=0.15u l=1u  ; as xa1l
xa2s a2 ena1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xa1s
xa3l a saeb a3 vss sg13_lv_nmos w=0.15u l=1u  ; as xa1l
xa3s a3 ena1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xa1s
xa4l a saeb a4 vss sg13_lv_nmos w=0.15u l=1u  ; as xa1l
xa4s a4 ena2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xa1s
xa5l a saeb a5 vss sg13_lv_nmos w=0.15u l=1u  ; as xa1l
xa5s a5 ena2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xa1s
xa6l a saeb a6 vss sg13_lv_nmos w=0.15u l=1u  ; as xa1l
xa6s a6 ena2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xa1s
xa7l a saeb a7 vss sg13_lv_nmos w=0.15u l=1u  ; as xa1l
xa7s a7 ena2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xa1s

* UNITS ON B
xb1l b saeb b1 vss sg13_lv_nmos w=0.15u l=1u  ; as xa1l
xb1s b1 enb0 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xa1s
xb2l b saeb b2 vss sg13_lv_nmos w=0.15u l=1u  ; as xa1l
xb2s b2 enb1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xa1s
xb3l b saeb b3 vss sg13_lv_nmos w=0.15u l=1u  ; as xa1l
xb3s b3 enb1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xa1s
xb4l b saeb b4 vss sg13_lv_nmos w=0.15u l=1u  ; as xa1l
xb4s b4 enb2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xa1s
xb5l b saeb b5 vss sg13_lv_nmos w=0.15u l=1u  ; as xa1l
xb5s b5 enb2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xa1s
xb6l b saeb b6 vss sg13_lv_nmos w=0.15u l=1u  ; as xa1l
xb6s b6 enb2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xa1s
xb7l b saeb b7 vss sg13_lv_nmos w=0.15u l=1u  ; as xa1l
xb7s b7 enb2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xa1s

.ends trim
