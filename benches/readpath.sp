read path with clamp, column mux and cell stand-ins, reading 1, 0, 1, 0

vdd vdd 0 {vdd}

* STIMULUS
* Reads at 5 ns cycles with the select phase 1.0 to 3.5 ns into each cycle. The
* first read sets dl high so that the next read of 0 makes an edge.
vcs cssrc 0 pulse({vdd} 0 1n 50p 50p 2.5n 5n)
vse sesrc 0 pulse(0 {vdd} 1.1n 50p 50p 2.5n 5n)
vw0 w0src 0 pulse(0 {vdd} 6n 50p 50p 2.5n 10n)
vw1 w1src 0 pulse(0 {vdd} 1n 50p 50p 2.5n 10n)

* COLUMN SELECT BUFFER
xcs1n cs1 cssrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcs1p cs1 cssrc vdd vdd sg13_lv_pmos w=1u l=0.13u
xcs2n csb cs1 0 0 sg13_lv_nmos w=1u l=0.13u
xcs2p csb cs1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* SENSE BUFFER
xse1n se1 sesrc 0 0 sg13_lv_nmos w=0.3u l=0.13u
xse1p se1 sesrc vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xse2n sense se1 0 0 sg13_lv_nmos w=0.6u l=0.13u
xse2p sense se1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* WORD LINE BUFFERS
xw01n w01 w0src 0 0 sg13_lv_nmos w=0.3u l=0.13u
xw01p w01 w0src vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xw02n wl0 w01 0 0 sg13_lv_nmos w=0.6u l=0.13u
xw02p wl0 w01 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xw11n w11 w1src 0 0 sg13_lv_nmos w=0.3u l=0.13u
xw11p w11 w1src vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xw12n wl1 w11 0 0 sg13_lv_nmos w=0.6u l=0.13u
xw12p wl1 w11 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xcw0 wl0 0 cparasitic c=10f
xcw1 wl1 0 cparasitic c=10f

* BITLINES
xclb bl 0 vdd vdd sg13_lv_pmos w=2u l=0.5u
xclbb blb 0 vdd vdd sg13_lv_pmos w=2u l=0.5u
xcb bl 0 cparasitic c={0.2e-12/cap_cpara}
xcbb blb 0 cparasitic c={0.2e-12/cap_cpara}

* CELLS
xc0a bl wl0 c0 0 sg13_lv_nmos w=0.15u l=0.13u
xc0d c0 vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u
xc1a blb wl1 c1 0 sg13_lv_nmos w=0.15u l=0.13u
xc1d c1 vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u

* COLUMN MUX
xmx bl csb cbl vdd sg13_lv_pmos w=2u l=0.13u
xmxb blb csb cblb vdd sg13_lv_pmos w=2u l=0.13u

* READ PATH
xrp cbl cblb sense 0 0 0 0 dl vdd 0 readpath
xcdl dl 0 cparasitic c={1e-12/cap_cpara}

.include "../spice/readpath.spice"

.save v(csb) v(sense) v(dl) v(cbl) v(cblb) v(xrp.a) v(xrp.b) v(xrp.sae) v(xrp.eq)
.tran 5p 20n

* ACCESS
.meas tran t0a trig v(csb) val='vdd/2' td=5n fall=1 targ v(dl) val='vdd/2' td=5n fall=1
.meas tran t1 trig v(csb) val='vdd/2' td=10n fall=1 targ v(dl) val='vdd/2' td=10n rise=1
.meas tran t0b trig v(csb) val='vdd/2' td=15n fall=1 targ v(dl) val='vdd/2' td=15n fall=1
.meas tran t_access_0a_ns param='t0a*1e9'
.meas tran t_access_1_ns param='t1*1e9'
.meas tran t_access_0b_ns param='t0b*1e9'
.meas tran t_access_ns param='max(max(t0a,t1),t0b)*1e9'

* TIMING CHAIN
.meas tran teq trig v(sense) val='vdd/2' td=10n rise=1 targ v(xrp.eq) val='vdd/2' td=10n fall=1
.meas tran tsae trig v(xrp.eq) val='vdd/2' td=10n fall=1 targ v(xrp.sae) val='vdd/2' td=10n rise=1
.meas tran t_eq_ns param='teq*1e9'
.meas tran t_sae_ns param='tsae*1e9'

* A AND B BEFORE SAE
.meas tran ab0a max par('v(xrp.sae) < vdd/2 ? max(v(xrp.a),v(xrp.b)) : 0') from=5n to=8.5n
.meas tran ab1 max par('v(xrp.sae) < vdd/2 ? max(v(xrp.a),v(xrp.b)) : 0') from=10n to=13.5n
.meas tran ab0b max par('v(xrp.sae) < vdd/2 ? max(v(xrp.a),v(xrp.b)) : 0') from=15n to=18.5n
.meas tran ab_peak_v param='max(max(ab0a,ab1),ab0b)'

* LEVELS AND SIGNAL
.meas tran dl_0a find v(dl) at=9.9n
.meas tran dl_1 find v(dl) at=14.9n
.meas tran dl_0b find v(dl) at=19.9n
* A minus B as sae rises on the read of 1
.meas tran vab_sae find par('v(xrp.a)-v(xrp.b)') when v(xrp.sae)='vdd/2' td=10n rise=1
.meas tran vcbl_sae find v(cbl) when v(xrp.sae)='vdd/2' td=10n rise=1
.end
