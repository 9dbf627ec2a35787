.subckt colmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 csb0 csb1 csb2 csb3
+ wcs0 wcs1 wcs2 wcs3 cbl cblb wbl wblb vdd vss

* READ SELECT
xrs0 bl0 csb0 cbl vdd sg13_lv_pmos w=10u l=0.13u ng=4     $ 30 to 40 mV at 50 uA with Vsg near 0.8 V at ss
xrsb0 blb0 csb0 cblb vdd sg13_lv_pmos w=10u l=0.13u ng=4  $ matched to xrs0
xrs1 bl1 csb1 cbl vdd sg13_lv_pmos w=10u l=0.13u ng=4     $ 30 to 40 mV at 50 uA with Vsg near 0.8 V at ss
xrsb1 blb1 csb1 cblb vdd sg13_lv_pmos w=10u l=0.13u ng=4  $ matched to xrs1
xrs2 bl2 csb2 cbl vdd sg13_lv_pmos w=10u l=0.13u ng=4     $ 30 to 40 mV at 50 uA with Vsg near 0.8 V at ss
xrsb2 blb2 csb2 cblb vdd sg13_lv_pmos w=10u l=0.13u ng=4  $ matched to xrs2
xrs3 bl3 csb3 cbl vdd sg13_lv_pmos w=10u l=0.13u ng=4     $ 30 to 40 mV at 50 uA with Vsg near 0.8 V at ss
xrsb3 blb3 csb3 cblb vdd sg13_lv_pmos w=10u l=0.13u ng=4  $ matched to xrs3

* WRITE SELECT
xws0 wbl wcs0 bl0 vss sg13_lv_nmos w=4u l=0.13u ng=2      $ with the driver, 0.2 pF low in 0.6 ns at ss
xwsb0 wblb wcs0 blb0 vss sg13_lv_nmos w=4u l=0.13u ng=2   $ matched to xws0
xws1 wbl wcs1 bl1 vss sg13_lv_nmos w=4u l=0.13u ng=2      $ with the driver, 0.2 pF low in 0.6 ns at ss
xwsb1 wblb wcs1 blb1 vss sg13_lv_nmos w=4u l=0.13u ng=2   $ matched to xws1
xws2 wbl wcs2 bl2 vss sg13_lv_nmos w=4u l=0.13u ng=2      $ with the driver, 0.2 pF low in 0.6 ns at ss
xwsb2 wblb wcs2 blb2 vss sg13_lv_nmos w=4u l=0.13u ng=2   $ matched to xws2
xws3 wbl wcs3 bl3 vss sg13_lv_nmos w=4u l=0.13u ng=2      $ with the driver, 0.2 pF low in 0.6 ns at ss
xwsb3 wblb wcs3 blb3 vss sg13_lv_nmos w=4u l=0.13u ng=2   $ matched to xws3

* WIRE LOADS
xwcbl cbl vss cparasitic c=10f
xwcblb cblb vss cparasitic c=10f
xwwbl wbl vss cparasitic c=8f
xwwblb wblb vss cparasitic c=8f
.ends colmux
