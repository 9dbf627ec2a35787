.subckt outbuf a b dl vdd vss

* INPUT INVERTERS
* The winning node only rises to the bitline level, so both inverters switch
* below vdd/2, above the highest level that the losing node reaches.
xian an a vss vss sg13_lv_nmos w=1.5u l=0.13u  ; skewed low, equal on A and B
xiap an a vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; weak pull-up lowers the threshold
xibn bn b vss vss sg13_lv_nmos w=1.5u l=0.13u  ; as xian
xibp bn b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; as xian

* SET-RESET LATCH
* an low sets q, bn low resets it, and both high hold the last decision.
xq1n q an xq vss sg13_lv_nmos w=1u l=0.13u  ; fast set
xq2n xq qb vss vss sg13_lv_nmos w=1u l=0.13u  ; fast set
xq1p q an vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fast set
xq2p q qb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fast set
xr1n qb bn xr vss sg13_lv_nmos w=1u l=0.13u  ; fast reset
xr2n xr q vss vss sg13_lv_nmos w=1u l=0.13u  ; fast reset
xr1p qb bn vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fast reset
xr2p qb q vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fast reset

* BUFFER
* Four stages from q with a taper near 4.5 into 1 pF. The first stage is
* repeated on qb to keep the latch loads equal.
xd1n d1 q vss vss sg13_lv_nmos w=0.5u l=0.13u  ; taper near 4.5
xd1p d1 q vdd vdd sg13_lv_pmos w=1u l=0.13u  ; taper near 4.5
xd2n d2 d1 vss vss sg13_lv_nmos w=2u l=0.13u  ; taper near 4.5
xd2p d2 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; taper near 4.5
xd3n d3 d2 vss vss sg13_lv_nmos w=9u l=0.13u ng=4  ; taper near 4.5
xd3p d3 d2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=8  ; taper near 4.5
xd4n dl d3 vss vss sg13_lv_nmos w=40u l=0.13u ng=16  ; 1 pF data line
xd4p dl d3 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32  ; 1 pF data line
xdqn dq qb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; load match for qb
xdqp dq qb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; as xdqn

.ends outbuf
