.subckt coldec a0 a1 clk re we csb0 csb1 csb2 csb3 wcs0 wcs1 wcs2 wcs3 pcb sense vdd vss

* PRECHARGE CLOCK
* pcb is the only clock inside the block, so csb, wcs and sense can only follow
* the precharge turning off.
xc1p clkb clk vdd vdd sg13_lv_pmos w=3u l=0.13u             $ pcb fall, precharge on, not timed
xc1n clkb clk vss vss sg13_lv_nmos w=3u l=0.13u             $ pulls the big stage's gate down on the clock edge
xc2p pcb clkb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4       $ precharge gates of 16 pairs and 60 fF, about 250 fF
xc2n pcb clkb vss vss sg13_lv_nmos w=6u l=0.13u ng=2        $ precharge on as the clock falls

* COLUMN PREDECODE
xi0p a0b a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u             $ address set up before clk, not timed
xi0n a0b a0 vss vss sg13_lv_nmos w=0.3u l=0.13u             $ address set up before clk, not timed
xi1p a1b a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u             $ as a0b
xi1n a1b a1 vss vss sg13_lv_nmos w=0.3u l=0.13u             $ as a0b
xk0pa k0b a0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u           $ near minimum, off the clock path
xk0pb k0b a1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u           $ near minimum, off the clock path
xk0na k0b a0b k0m vss sg13_lv_nmos w=0.6u l=0.13u           $ stack of two
xk0nb k0m a1b vss vss sg13_lv_nmos w=0.6u l=0.13u           $ stack of two
xk0dp k0 k0b vdd vdd sg13_lv_pmos w=1.2u l=0.13u            $ two select gates
xk0dn k0 k0b vss vss sg13_lv_nmos w=0.6u l=0.13u            $ two select gates
xk1pa k1b a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u            $ as k0
xk1pb k1b a1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u           $ as k0
xk1na k1b a0 k1m vss sg13_lv_nmos w=0.6u l=0.13u            $ as k0
xk1nb k1m a1b vss vss sg13_lv_nmos w=0.6u l=0.13u           $ as k0
xk1dp k1 k1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u            $ as k0
xk1dn k1 k1b vss vss sg13_lv_nmos w=0.6u l=0.13u            $ as k0
xk2pa k2b a0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u           $ as k0
xk2pb k2b a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u            $ as k0
xk2na k2b a0b k2m vss sg13_lv_nmos w=0.6u l=0.13u           $ as k0
xk2nb k2m a1 vss vss sg13_lv_nmos w=0.6u l=0.13u            $ as k0
xk2dp k2 k2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u            $ as k0
xk2dn k2 k2b vss vss sg13_lv_nmos w=0.6u l=0.13u            $ as k0
xk3pa k3b a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u            $ as k0
xk3pb k3b a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u            $ as k0
xk3na k3b a0 k3m vss sg13_lv_nmos w=0.6u l=0.13u            $ as k0
xk3nb k3m a1 vss vss sg13_lv_nmos w=0.6u l=0.13u            $ as k0
xk3dp k3 k3b vdd vdd sg13_lv_pmos w=1.2u l=0.13u            $ as k0
xk3dn k3 k3b vss vss sg13_lv_nmos w=0.6u l=0.13u            $ as k0

* SENSE
xsap sa re vdd vdd sg13_lv_pmos w=1u l=0.13u                $ sa rise at clock fall, not timed
xsbp sa pcb vdd vdd sg13_lv_pmos w=1u l=0.13u               $ sa rise at clock fall, not timed
xsan sa pcb sam vss sg13_lv_nmos w=1.2u l=0.13u             $ stack of two, pcb next to the output as the late input
xsbn sam re vss vss sg13_lv_nmos w=1.2u l=0.13u             $ stack of two
xs1p sb sa vdd vdd sg13_lv_pmos w=1u l=0.13u                $ sets sense delay to match csb
xs1n sb sa vss vss sg13_lv_nmos w=0.5u l=0.13u              $ sets sense delay to match csb
xs2p sc sb vdd vdd sg13_lv_pmos w=2u l=0.13u                $ sets sense delay to match csb
xs2n sc sb vss vss sg13_lv_nmos w=1u l=0.13u                $ sets sense delay to match csb
xs3p sense sc vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2        $ four timing chains and 40 fF, about 60 fF
xs3n sense sc vss vss sg13_lv_nmos w=4u l=0.13u             $ sense fall resets the chains, kept as fast

* READ SELECT
xr0pa rb0 pcb vdd vdd sg13_lv_pmos w=0.8u l=0.13u           $ rb rise at clock fall
xr0pb rb0 re vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ rb rise at clock fall
xr0pc rb0 k0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ rb rise at clock fall
xr0na rb0 pcb r0m vss sg13_lv_nmos w=1.5u l=0.13u           $ stack of three, pcb next to the output as the late input
xr0nb r0m re r0n vss sg13_lv_nmos w=1.5u l=0.13u            $ stack of three
xr0nc r0n k0 vss vss sg13_lv_nmos w=1.5u l=0.13u            $ stack of three
xr0bp rc0 rb0 vdd vdd sg13_lv_pmos w=3u l=0.13u             $ taper toward the driver
xr0bn rc0 rb0 vss vss sg13_lv_nmos w=1.5u l=0.13u           $ taper toward the driver
xr0dp csb0 rc0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4      $ csb rise deselects the column at clock fall
xr0dn csb0 rc0 vss vss sg13_lv_nmos w=10u l=0.13u ng=4      $ csb fall into 8 mux gates and 15 fF

xr1pa rb1 pcb vdd vdd sg13_lv_pmos w=0.8u l=0.13u           $ as csb0
xr1pb rb1 re vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ as csb0
xr1pc rb1 k1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ as csb0
xr1na rb1 pcb r1m vss sg13_lv_nmos w=1.5u l=0.13u           $ as csb0
xr1nb r1m re r1n vss sg13_lv_nmos w=1.5u l=0.13u            $ as csb0
xr1nc r1n k1 vss vss sg13_lv_nmos w=1.5u l=0.13u            $ as csb0
xr1bp rc1 rb1 vdd vdd sg13_lv_pmos w=3u l=0.13u             $ as csb0
xr1bn rc1 rb1 vss vss sg13_lv_nmos w=1.5u l=0.13u           $ as csb0
xr1dp csb1 rc1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4      $ as csb0
xr1dn csb1 rc1 vss vss sg13_lv_nmos w=10u l=0.13u ng=4      $ as csb0

xr2pa rb2 pcb vdd vdd sg13_lv_pmos w=0.8u l=0.13u           $ as csb0
xr2pb rb2 re vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ as csb0
xr2pc rb2 k2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ as csb0
xr2na rb2 pcb r2m vss sg13_lv_nmos w=1.5u l=0.13u           $ as csb0
xr2nb r2m re r2n vss sg13_lv_nmos w=1.5u l=0.13u            $ as csb0
xr2nc r2n k2 vss vss sg13_lv_nmos w=1.5u l=0.13u            $ as csb0
xr2bp rc2 rb2 vdd vdd sg13_lv_pmos w=3u l=0.13u             $ as csb0
xr2bn rc2 rb2 vss vss sg13_lv_nmos w=1.5u l=0.13u           $ as csb0
xr2dp csb2 rc2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4      $ as csb0
xr2dn csb2 rc2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4      $ as csb0

xr3pa rb3 pcb vdd vdd sg13_lv_pmos w=0.8u l=0.13u           $ as csb0
xr3pb rb3 re vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ as csb0
xr3pc rb3 k3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ as csb0
xr3na rb3 pcb r3m vss sg13_lv_nmos w=1.5u l=0.13u           $ as csb0
xr3nb r3m re r3n vss sg13_lv_nmos w=1.5u l=0.13u            $ as csb0
xr3nc r3n k3 vss vss sg13_lv_nmos w=1.5u l=0.13u            $ as csb0
xr3bp rc3 rb3 vdd vdd sg13_lv_pmos w=3u l=0.13u             $ as csb0
xr3bn rc3 rb3 vss vss sg13_lv_nmos w=1.5u l=0.13u           $ as csb0
xr3dp csb3 rc3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4      $ as csb0
xr3dn csb3 rc3 vss vss sg13_lv_nmos w=10u l=0.13u ng=4      $ as csb0

* WRITE SELECT
xw0pa wb0 pcb vdd vdd sg13_lv_pmos w=0.8u l=0.13u           $ wb rise at clock fall
xw0pb wb0 we vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ wb rise at clock fall
xw0pc wb0 k0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ wb rise at clock fall
xw0na wb0 pcb w0m vss sg13_lv_nmos w=1.2u l=0.13u           $ stack of three, pcb next to the output
xw0nb w0m we w0n vss sg13_lv_nmos w=1.2u l=0.13u            $ stack of three
xw0nc w0n k0 vss vss sg13_lv_nmos w=1.2u l=0.13u            $ stack of three
xw0dp wcs0 wb0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2       $ wcs rise into 8 write select gates and wire
xw0dn wcs0 wb0 vss vss sg13_lv_nmos w=3u l=0.13u            $ wcs fall at clock fall

xw1pa wb1 pcb vdd vdd sg13_lv_pmos w=0.8u l=0.13u           $ as wcs0
xw1pb wb1 we vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ as wcs0
xw1pc wb1 k1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ as wcs0
xw1na wb1 pcb w1m vss sg13_lv_nmos w=1.2u l=0.13u           $ as wcs0
xw1nb w1m we w1n vss sg13_lv_nmos w=1.2u l=0.13u            $ as wcs0
xw1nc w1n k1 vss vss sg13_lv_nmos w=1.2u l=0.13u            $ as wcs0
xw1dp wcs1 wb1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2       $ as wcs0
xw1dn wcs1 wb1 vss vss sg13_lv_nmos w=3u l=0.13u            $ as wcs0

xw2pa wb2 pcb vdd vdd sg13_lv_pmos w=0.8u l=0.13u           $ as wcs0
xw2pb wb2 we vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ as wcs0
xw2pc wb2 k2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ as wcs0
xw2na wb2 pcb w2m vss sg13_lv_nmos w=1.2u l=0.13u           $ as wcs0
xw2nb w2m we w2n vss sg13_lv_nmos w=1.2u l=0.13u            $ as wcs0
xw2nc w2n k2 vss vss sg13_lv_nmos w=1.2u l=0.13u            $ as wcs0
xw2dp wcs2 wb2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2       $ as wcs0
xw2dn wcs2 wb2 vss vss sg13_lv_nmos w=3u l=0.13u            $ as wcs0

xw3pa wb3 pcb vdd vdd sg13_lv_pmos w=0.8u l=0.13u           $ as wcs0
xw3pb wb3 we vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ as wcs0
xw3pc wb3 k3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ as wcs0
xw3na wb3 pcb w3m vss sg13_lv_nmos w=1.2u l=0.13u           $ as wcs0
xw3nb w3m we w3n vss sg13_lv_nmos w=1.2u l=0.13u            $ as wcs0
xw3nc w3n k3 vss vss sg13_lv_nmos w=1.2u l=0.13u            $ as wcs0
xw3dp wcs3 wb3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2       $ as wcs0
xw3dn wcs3 wb3 vss vss sg13_lv_nmos w=3u l=0.13u            $ as wcs0

* WIRE LOADS
xwclkb clkb vss cparasitic c=4f
xwsa sa vss cparasitic c=2f
xwk0 k0 vss cparasitic c=3f
xwk1 k1 vss cparasitic c=3f
xwk2 k2 vss cparasitic c=3f
xwk3 k3 vss cparasitic c=3f
xwrc0 rc0 vss cparasitic c=2f
xwrc1 rc1 vss cparasitic c=2f
xwrc2 rc2 vss cparasitic c=2f
xwrc3 rc3 vss cparasitic c=2f
.ends coldec
