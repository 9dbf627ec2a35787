Decoders and trim select, decode and timing

vsup vdd 0 {vdd}

* INPUT DRIVERS
* Every input comes from a pulse source through two inverters of kit devices.
.subckt drv in out vdd vss wp=1u wn=0.5u
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn2 out mid vss vss sg13_lv_nmos w={wn} l=0.13u
.ends drv

vclk clk_s 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xdclk clk_s clk vdd 0 drv wp=6u wn=3u
vra0 ra0_s 0 pulse(0 {vdd} 5.2n 50p 50p 4.95n 10n)
xdra0 ra0_s ra0 vdd 0 drv
vra1 ra1_s 0 pulse(0 {vdd} 10.2n 50p 50p 9.95n 20n)
xdra1 ra1_s ra1 vdd 0 drv
vra2 ra2_s 0 pulse(0 {vdd} 20.2n 50p 50p 19.95n 40n)
xdra2 ra2_s ra2 vdd 0 drv
vra3 ra3_s 0 pulse(0 {vdd} 40.2n 50p 50p 39.95n 80n)
xdra3 ra3_s ra3 vdd 0 drv
vwloff wloff_s 0 pwl(0 0 80.1n 0 80.15n {vdd})
xdwloff wloff_s wloff vdd 0 drv
vre re_s 0 pwl(0 {vdd} 20.2n {vdd} 20.25n 0)
xdre re_s re vdd 0 drv
vwe we_s 0 pwl(0 0 20.2n 0 20.25n {vdd} 40.2n {vdd} 40.25n 0)
xdwe we_s we vdd 0 drv
venov ovr_en_s 0 pulse(0 {vdd} 20n 50p 50p 19.95n 40n)
xdenov ovr_en_s ovr_en vdd 0 drv
vcal0 cal0_s 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
xdcal0 cal0_s cal0 vdd 0 drv
vovr0 ovr0_s 0 pwl(0 0 40n 0 40.05n {vdd})
xdovr0 ovr0_s ovr0 vdd 0 drv
vcal1 cal1_s 0 pwl(0 0 40n 0 40.05n {vdd})
xdcal1 cal1_s cal1 vdd 0 drv
vovr1 ovr1_s 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
xdovr1 ovr1_s ovr1 vdd 0 drv
vcal2 cal2_s 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
xdcal2 cal2_s cal2 vdd 0 drv
vovr2 ovr2_s 0 pwl(0 0 40n 0 40.05n {vdd})
xdovr2 ovr2_s ovr2 vdd 0 drv
vcal3 cal3_s 0 pwl(0 0 40n 0 40.05n {vdd})
xdcal3 cal3_s cal3 vdd 0 drv
vovr3 ovr3_s 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
xdovr3 ovr3_s ovr3 vdd 0 drv

* DEVICES UNDER TEST
xrow ra0 ra1 ra2 ra3 clk wloff wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec
xcol ra0 ra1 clk re we csb0 csb1 csb2 csb3 wcs0 wcs1 wcs2 wcs3 pcb sense vdd 0 coldec
xtrim cal0 cal1 cal2 cal3 ovr0 ovr1 ovr2 ovr3 ovr_en trim0 trim1 trim2 trim3 vdd 0 trimsel

* LOADS
* Each load is the gate area of the devices that the net drives, as one
* fingered device, plus its wire. The sizes are those of colmux, blload and
* chain.
.subckt wlload wl vss
xg vss wl vss vss sg13_lv_nmos w=4.8u l=0.13u ng=32
xw wl vss cparasitic c=20f
.ends wlload
xlw0 wl0 0 wlload
xlw1 wl1 0 wlload
xlw2 wl2 0 wlload
xlw3 wl3 0 wlload
xlw4 wl4 0 wlload
xlw5 wl5 0 wlload
xlw6 wl6 0 wlload
xlw7 wl7 0 wlload
xlw8 wl8 0 wlload
xlw9 wl9 0 wlload
xlw10 wl10 0 wlload
xlw11 wl11 0 wlload
xlw12 wl12 0 wlload
xlw13 wl13 0 wlload
xlw14 wl14 0 wlload
xlw15 wl15 0 wlload
.subckt csbload csb vdd vss
xg vdd csb vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32
xw csb vss cparasitic c=15f
.ends csbload
.subckt wcsload wcs vss
xg vss wcs vss vss sg13_lv_nmos w=32u l=0.13u ng=16
xw wcs vss cparasitic c=10f
.ends wcsload
xlc0 csb0 vdd 0 csbload
xlwc0 wcs0 0 wcsload
xlc1 csb1 vdd 0 csbload
xlwc1 wcs1 0 wcsload
xlc2 csb2 vdd 0 csbload
xlwc2 wcs2 0 wcsload
xlc3 csb3 vdd 0 csbload
xlwc3 wcs3 0 wcsload
xlpg vdd pcb vdd vdd sg13_lv_pmos w=80u l=0.13u ng=40
xlpw pcb 0 cparasitic c=60f
xlsn 0 sense 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xlsp vdd sense vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xlsw sense 0 cparasitic c=40f
xltn0 0 trim0 0 0 sg13_lv_nmos w=1u l=0.13u
xltp0 vdd trim0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xltw0 trim0 0 cparasitic c=5f
xltn1 0 trim1 0 0 sg13_lv_nmos w=1u l=0.13u
xltp1 vdd trim1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xltw1 trim1 0 cparasitic c=5f
xltn2 0 trim2 0 0 sg13_lv_nmos w=1u l=0.13u
xltp2 vdd trim2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xltw2 trim2 0 cparasitic c=5f
xltn3 0 trim3 0 0 sg13_lv_nmos w=1u l=0.13u
xltp3 vdd trim3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xltw3 trim3 0 cparasitic c=5f

.tran 10p 85.5n
.save v(clk) v(pcb) v(sense) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(csb0) v(wcs0) v(csb1) v(wcs1) v(csb2) v(wcs2) v(csb3) v(wcs3) v(trim0) v(trim1) v(trim2) v(trim3)

* ROW DECODE
* Row r is addressed in cycle r. In cycle 16 wloff is high with row 0
* addressed, so no word line may rise after its own cycle.
.meas tran wl0_on max v(wl0) from=1.25n to=6.25n
.meas tran wl0_pre max v(wl0) from=0.5n to=1.25n
.meas tran wl0_post max v(wl0) from=6.25n to=85.5n
.meas tran wl0_err param='(wl0_on < 0.9*vdd ? 1 : 0) + (wl0_pre > 0.1*vdd ? 1 : 0) + (wl0_post > 0.1*vdd ? 1 : 0)'
.meas tran wl1_on max v(wl1) from=6.25n to=11.25n
.meas tran wl1_pre max v(wl1) from=0.5n to=6.25n
.meas tran wl1_post max v(wl1) from=11.25n to=85.5n
.meas tran wl1_err param='(wl1_on < 0.9*vdd ? 1 : 0) + (wl1_pre > 0.1*vdd ? 1 : 0) + (wl1_post > 0.1*vdd ? 1 : 0)'
.meas tran wl2_on max v(wl2) from=11.25n to=16.25n
.meas tran wl2_pre max v(wl2) from=0.5n to=11.25n
.meas tran wl2_post max v(wl2) from=16.25n to=85.5n
.meas tran wl2_err param='(wl2_on < 0.9*vdd ? 1 : 0) + (wl2_pre > 0.1*vdd ? 1 : 0) + (wl2_post > 0.1*vdd ? 1 : 0)'
.meas tran wl3_on max v(wl3) from=16.25n to=21.25n
.meas tran wl3_pre max v(wl3) from=0.5n to=16.25n
.meas tran wl3_post max v(wl3) from=21.25n to=85.5n
.meas tran wl3_err param='(wl3_on < 0.9*vdd ? 1 : 0) + (wl3_pre > 0.1*vdd ? 1 : 0) + (wl3_post > 0.1*vdd ? 1 : 0)'
.meas tran wl4_on max v(wl4) from=21.25n to=26.25n
.meas tran wl4_pre max v(wl4) from=0.5n to=21.25n
.meas tran wl4_post max v(wl4) from=26.25n to=85.5n
.meas tran wl4_err param='(wl4_on < 0.9*vdd ? 1 : 0) + (wl4_pre > 0.1*vdd ? 1 : 0) + (wl4_post > 0.1*vdd ? 1 : 0)'
.meas tran wl5_on max v(wl5) from=26.25n to=31.25n
.meas tran wl5_pre max v(wl5) from=0.5n to=26.25n
.meas tran wl5_post max v(wl5) from=31.25n to=85.5n
.meas tran wl5_err param='(wl5_on < 0.9*vdd ? 1 : 0) + (wl5_pre > 0.1*vdd ? 1 : 0) + (wl5_post > 0.1*vdd ? 1 : 0)'
.meas tran wl6_on max v(wl6) from=31.25n to=36.25n
.meas tran wl6_pre max v(wl6) from=0.5n to=31.25n
.meas tran wl6_post max v(wl6) from=36.25n to=85.5n
.meas tran wl6_err param='(wl6_on < 0.9*vdd ? 1 : 0) + (wl6_pre > 0.1*vdd ? 1 : 0) + (wl6_post > 0.1*vdd ? 1 : 0)'
.meas tran wl7_on max v(wl7) from=36.25n to=41.25n
.meas tran wl7_pre max v(wl7) from=0.5n to=36.25n
.meas tran wl7_post max v(wl7) from=41.25n to=85.5n
.meas tran wl7_err param='(wl7_on < 0.9*vdd ? 1 : 0) + (wl7_pre > 0.1*vdd ? 1 : 0) + (wl7_post > 0.1*vdd ? 1 : 0)'
.meas tran wl8_on max v(wl8) from=41.25n to=46.25n
.meas tran wl8_pre max v(wl8) from=0.5n to=41.25n
.meas tran wl8_post max v(wl8) from=46.25n to=85.5n
.meas tran wl8_err param='(wl8_on < 0.9*vdd ? 1 : 0) + (wl8_pre > 0.1*vdd ? 1 : 0) + (wl8_post > 0.1*vdd ? 1 : 0)'
.meas tran wl9_on max v(wl9) from=46.25n to=51.25n
.meas tran wl9_pre max v(wl9) from=0.5n to=46.25n
.meas tran wl9_post max v(wl9) from=51.25n to=85.5n
.meas tran wl9_err param='(wl9_on < 0.9*vdd ? 1 : 0) + (wl9_pre > 0.1*vdd ? 1 : 0) + (wl9_post > 0.1*vdd ? 1 : 0)'
.meas tran wl10_on max v(wl10) from=51.25n to=56.25n
.meas tran wl10_pre max v(wl10) from=0.5n to=51.25n
.meas tran wl10_post max v(wl10) from=56.25n to=85.5n
.meas tran wl10_err param='(wl10_on < 0.9*vdd ? 1 : 0) + (wl10_pre > 0.1*vdd ? 1 : 0) + (wl10_post > 0.1*vdd ? 1 : 0)'
.meas tran wl11_on max v(wl11) from=56.25n to=61.25n
.meas tran wl11_pre max v(wl11) from=0.5n to=56.25n
.meas tran wl11_post max v(wl11) from=61.25n to=85.5n
.meas tran wl11_err param='(wl11_on < 0.9*vdd ? 1 : 0) + (wl11_pre > 0.1*vdd ? 1 : 0) + (wl11_post > 0.1*vdd ? 1 : 0)'
.meas tran wl12_on max v(wl12) from=61.25n to=66.25n
.meas tran wl12_pre max v(wl12) from=0.5n to=61.25n
.meas tran wl12_post max v(wl12) from=66.25n to=85.5n
.meas tran wl12_err param='(wl12_on < 0.9*vdd ? 1 : 0) + (wl12_pre > 0.1*vdd ? 1 : 0) + (wl12_post > 0.1*vdd ? 1 : 0)'
.meas tran wl13_on max v(wl13) from=66.25n to=71.25n
.meas tran wl13_pre max v(wl13) from=0.5n to=66.25n
.meas tran wl13_post max v(wl13) from=71.25n to=85.5n
.meas tran wl13_err param='(wl13_on < 0.9*vdd ? 1 : 0) + (wl13_pre > 0.1*vdd ? 1 : 0) + (wl13_post > 0.1*vdd ? 1 : 0)'
.meas tran wl14_on max v(wl14) from=71.25n to=76.25n
.meas tran wl14_pre max v(wl14) from=0.5n to=71.25n
.meas tran wl14_post max v(wl14) from=76.25n to=85.5n
.meas tran wl14_err param='(wl14_on < 0.9*vdd ? 1 : 0) + (wl14_pre > 0.1*vdd ? 1 : 0) + (wl14_post > 0.1*vdd ? 1 : 0)'
.meas tran wl15_on max v(wl15) from=76.25n to=81.25n
.meas tran wl15_pre max v(wl15) from=0.5n to=76.25n
.meas tran wl15_post max v(wl15) from=81.25n to=85.5n
.meas tran wl15_err param='(wl15_on < 0.9*vdd ? 1 : 0) + (wl15_pre > 0.1*vdd ? 1 : 0) + (wl15_post > 0.1*vdd ? 1 : 0)'

* COLUMN DECODE
* Cycles 0 to 3 read columns 0 to 3, cycles 4 to 7 write them, and re and we
* stay low from cycle 8 on.
.meas tran csb0_on min v(csb0) from=1.25n to=6.25n
.meas tran csb0_pre min v(csb0) from=0.5n to=1.25n
.meas tran csb0_post min v(csb0) from=6.25n to=85.5n
.meas tran csb0_err param='(csb0_on > 0.1*vdd ? 1 : 0) + (csb0_pre < 0.9*vdd ? 1 : 0) + (csb0_post < 0.9*vdd ? 1 : 0)'
.meas tran csb1_on min v(csb1) from=6.25n to=11.25n
.meas tran csb1_pre min v(csb1) from=0.5n to=6.25n
.meas tran csb1_post min v(csb1) from=11.25n to=85.5n
.meas tran csb1_err param='(csb1_on > 0.1*vdd ? 1 : 0) + (csb1_pre < 0.9*vdd ? 1 : 0) + (csb1_post < 0.9*vdd ? 1 : 0)'
.meas tran csb2_on min v(csb2) from=11.25n to=16.25n
.meas tran csb2_pre min v(csb2) from=0.5n to=11.25n
.meas tran csb2_post min v(csb2) from=16.25n to=85.5n
.meas tran csb2_err param='(csb2_on > 0.1*vdd ? 1 : 0) + (csb2_pre < 0.9*vdd ? 1 : 0) + (csb2_post < 0.9*vdd ? 1 : 0)'
.meas tran csb3_on min v(csb3) from=16.25n to=21.25n
.meas tran csb3_pre min v(csb3) from=0.5n to=16.25n
.meas tran csb3_post min v(csb3) from=21.25n to=85.5n
.meas tran csb3_err param='(csb3_on > 0.1*vdd ? 1 : 0) + (csb3_pre < 0.9*vdd ? 1 : 0) + (csb3_post < 0.9*vdd ? 1 : 0)'
.meas tran wcs0_on max v(wcs0) from=21.25n to=26.25n
.meas tran wcs0_pre max v(wcs0) from=0.5n to=21.25n
.meas tran wcs0_post max v(wcs0) from=26.25n to=85.5n
.meas tran wcs0_err param='(wcs0_on < 0.9*vdd ? 1 : 0) + (wcs0_pre > 0.1*vdd ? 1 : 0) + (wcs0_post > 0.1*vdd ? 1 : 0)'
.meas tran wcs1_on max v(wcs1) from=26.25n to=31.25n
.meas tran wcs1_pre max v(wcs1) from=0.5n to=26.25n
.meas tran wcs1_post max v(wcs1) from=31.25n to=85.5n
.meas tran wcs1_err param='(wcs1_on < 0.9*vdd ? 1 : 0) + (wcs1_pre > 0.1*vdd ? 1 : 0) + (wcs1_post > 0.1*vdd ? 1 : 0)'
.meas tran wcs2_on max v(wcs2) from=31.25n to=36.25n
.meas tran wcs2_pre max v(wcs2) from=0.5n to=31.25n
.meas tran wcs2_post max v(wcs2) from=36.25n to=85.5n
.meas tran wcs2_err param='(wcs2_on < 0.9*vdd ? 1 : 0) + (wcs2_pre > 0.1*vdd ? 1 : 0) + (wcs2_post > 0.1*vdd ? 1 : 0)'
.meas tran wcs3_on max v(wcs3) from=36.25n to=41.25n
.meas tran wcs3_pre max v(wcs3) from=0.5n to=36.25n
.meas tran wcs3_post max v(wcs3) from=41.25n to=85.5n
.meas tran wcs3_err param='(wcs3_on < 0.9*vdd ? 1 : 0) + (wcs3_pre > 0.1*vdd ? 1 : 0) + (wcs3_post > 0.1*vdd ? 1 : 0)'
.meas tran sense_hi0 max v(sense) from=2.5n to=5n
.meas tran sense_hi1 max v(sense) from=7.5n to=10n
.meas tran sense_hi2 max v(sense) from=12.5n to=15n
.meas tran sense_hi3 max v(sense) from=17.5n to=20n
.meas tran sense_lo1 max v(sense) from=6n to=7.4n
.meas tran sense_lo2 max v(sense) from=11n to=12.4n
.meas tran sense_lo3 max v(sense) from=16n to=17.4n
.meas tran sense_off max v(sense) from=21.25n to=85.5n
.meas tran pcb_lo max v(pcb) from=41n to=42.4n
.meas tran pcb_hi min v(pcb) from=43n to=45n
.meas tran clock_err param='(sense_hi0 < 0.9*vdd ? 1 : 0) + (sense_hi1 < 0.9*vdd ? 1 : 0) + (sense_hi2 < 0.9*vdd ? 1 : 0) + (sense_hi3 < 0.9*vdd ? 1 : 0) + (sense_lo1 > 0.1*vdd ? 1 : 0) + (sense_lo2 > 0.1*vdd ? 1 : 0) + (sense_lo3 > 0.1*vdd ? 1 : 0) + (sense_off > 0.1*vdd ? 1 : 0) + (pcb_lo > 0.1*vdd ? 1 : 0) + (pcb_hi < 0.9*vdd ? 1 : 0)'

* TRIM SELECT
* ovr_en is low, high, low and high in the four 20 ns phases. cal holds 0101
* (trim3 first) and ovr 1010 until 40 ns, then the two swap.
.meas tran trim0_0 find v(trim0) at=10n
.meas tran trim0_1 find v(trim0) at=30n
.meas tran trim0_2 find v(trim0) at=50n
.meas tran trim0_3 find v(trim0) at=70n
.meas tran trim1_0 find v(trim1) at=10n
.meas tran trim1_1 find v(trim1) at=30n
.meas tran trim1_2 find v(trim1) at=50n
.meas tran trim1_3 find v(trim1) at=70n
.meas tran trim2_0 find v(trim2) at=10n
.meas tran trim2_1 find v(trim2) at=30n
.meas tran trim2_2 find v(trim2) at=50n
.meas tran trim2_3 find v(trim2) at=70n
.meas tran trim3_0 find v(trim3) at=10n
.meas tran trim3_1 find v(trim3) at=30n
.meas tran trim3_2 find v(trim3) at=50n
.meas tran trim3_3 find v(trim3) at=70n
.meas tran trim_err param='(trim0_0 < 0.9*vdd ? 1 : 0) + (trim0_1 > 0.1*vdd ? 1 : 0) + (trim0_2 > 0.1*vdd ? 1 : 0) + (trim0_3 < 0.9*vdd ? 1 : 0) + (trim1_0 > 0.1*vdd ? 1 : 0) + (trim1_1 < 0.9*vdd ? 1 : 0) + (trim1_2 < 0.9*vdd ? 1 : 0) + (trim1_3 > 0.1*vdd ? 1 : 0) + (trim2_0 < 0.9*vdd ? 1 : 0) + (trim2_1 > 0.1*vdd ? 1 : 0) + (trim2_2 > 0.1*vdd ? 1 : 0) + (trim2_3 < 0.9*vdd ? 1 : 0) + (trim3_0 > 0.1*vdd ? 1 : 0) + (trim3_1 < 0.9*vdd ? 1 : 0) + (trim3_2 < 0.9*vdd ? 1 : 0) + (trim3_3 > 0.1*vdd ? 1 : 0)'

.meas tran decode_errors param='wl0_err + wl1_err + wl2_err + wl3_err + wl4_err + wl5_err + wl6_err + wl7_err + wl8_err + wl9_err + wl10_err + wl11_err + wl12_err + wl13_err + wl14_err + wl15_err + csb0_err + csb1_err + csb2_err + csb3_err + wcs0_err + wcs1_err + wcs2_err + wcs3_err + clock_err + trim_err'

* TIMING
* Read cycles 0 to 3, word lines of rows 0 and 3 in the same cycles.
.meas tran t_clk0 when v(clk)={0.5*vdd} rise=1 td=2n
.meas tran t_pcb0 when v(pcb)={0.5*vdd} rise=1 td=2n
.meas tran t_csb0 when v(csb0)={0.5*vdd} fall=1 td=2n
.meas tran t_sense0 when v(sense)={0.5*vdd} rise=1 td=2n
.meas tran t_wl0 when v(wl0)={0.5*vdd} rise=1 td=2n
.meas tran wl_rise0 trig v(wl0) val={0.1*vdd} rise=1 td=2n targ v(wl0) val={0.9*vdd} rise=1 td=2n
.meas tran t_clk1 when v(clk)={0.5*vdd} rise=1 td=7n
.meas tran t_pcb1 when v(pcb)={0.5*vdd} rise=1 td=7n
.meas tran t_csb1 when v(csb1)={0.5*vdd} fall=1 td=7n
.meas tran t_sense1 when v(sense)={0.5*vdd} rise=1 td=7n
.meas tran t_wl1 when v(wl1)={0.5*vdd} rise=1 td=7n
.meas tran wl_rise1 trig v(wl1) val={0.1*vdd} rise=1 td=7n targ v(wl1) val={0.9*vdd} rise=1 td=7n
.meas tran t_clk2 when v(clk)={0.5*vdd} rise=1 td=12n
.meas tran t_pcb2 when v(pcb)={0.5*vdd} rise=1 td=12n
.meas tran t_csb2 when v(csb2)={0.5*vdd} fall=1 td=12n
.meas tran t_sense2 when v(sense)={0.5*vdd} rise=1 td=12n
.meas tran t_wl2 when v(wl2)={0.5*vdd} rise=1 td=12n
.meas tran wl_rise2 trig v(wl2) val={0.1*vdd} rise=1 td=12n targ v(wl2) val={0.9*vdd} rise=1 td=12n
.meas tran t_clk3 when v(clk)={0.5*vdd} rise=1 td=17n
.meas tran t_pcb3 when v(pcb)={0.5*vdd} rise=1 td=17n
.meas tran t_csb3 when v(csb3)={0.5*vdd} fall=1 td=17n
.meas tran t_sense3 when v(sense)={0.5*vdd} rise=1 td=17n
.meas tran t_wl3 when v(wl3)={0.5*vdd} rise=1 td=17n
.meas tran wl_rise3 trig v(wl3) val={0.1*vdd} rise=1 td=17n targ v(wl3) val={0.9*vdd} rise=1 td=17n
.meas tran wl_rise_ns param='1e9*max(max(max(wl_rise0, wl_rise1), wl_rise2), wl_rise3)'
.meas tran csb_sense_skew_ns param='1e9*max(max(max(abs(t_sense0 - t_csb0), abs(t_sense1 - t_csb1)), abs(t_sense2 - t_csb2)), abs(t_sense3 - t_csb3))'
.meas tran pcb_lead_ns param='1e9*min(min(min(min(t_csb0, t_wl0) - t_pcb0, min(t_csb1, t_wl1) - t_pcb1), min(t_csb2, t_wl2) - t_pcb2), min(t_csb3, t_wl3) - t_pcb3)'
.meas tran wl_delay_ns param='1e9*max(max(max(t_wl0 - t_clk0, t_wl1 - t_clk1), t_wl2 - t_clk2), t_wl3 - t_clk3)'
.meas tran csb_delay_ns param='1e9*max(max(max(t_csb0 - t_clk0, t_csb1 - t_clk1), t_csb2 - t_clk2), t_csb3 - t_clk3)'
.meas tran sense_delay_ns param='1e9*max(max(max(t_sense0 - t_clk0, t_sense1 - t_clk1), t_sense2 - t_clk2), t_sense3 - t_clk3)'

* CLOCK FALL
* Order of deselect and precharge at the end of read cycle 2.
.meas tran t_clkf when v(clk)={0.5*vdd} fall=1 td=14n
.meas tran t_pcbf when v(pcb)={0.5*vdd} fall=1 td=14n
.meas tran t_csbr when v(csb2)={0.5*vdd} rise=1 td=14n
.meas tran t_wlf when v(wl2)={0.5*vdd} fall=1 td=14n
.meas tran precharge_after_deselect_ns param='1e9*(t_pcbf - max(t_csbr, t_wlf))'

.end
