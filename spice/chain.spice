.subckt chain sense sae eq vdd vss

* EQUALIZE HOLD
* Long-channel inverters set the delay, so it scales with the device corner as
* the bitline settling does.
xh1n h1 sense vss vss sg13_lv_nmos w=0.15u l=0.18u  ; sets the eq hold
xh1p h1 sense vdd vdd sg13_lv_pmos w=0.3u l=0.18u  ; sets the eq hold
xh2n d1 h1 vss vss sg13_lv_nmos w=0.15u l=0.18u  ; sets the eq hold
xh2p d1 h1 vdd vdd sg13_lv_pmos w=0.3u l=0.18u  ; sets the eq hold

* BUILD-UP DELAY
xu1n u1 d1 vss vss sg13_lv_nmos w=0.15u l=0.22u  ; sets the build-up time
xu1p u1 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.22u  ; sets the build-up time
xu2n d2 u1 vss vss sg13_lv_nmos w=0.15u l=0.22u  ; sets the build-up time
xu2p d2 u1 vdd vdd sg13_lv_pmos w=0.3u l=0.22u  ; sets the build-up time

* EQ
* eq falls only when both sense and d1 are high, and rises as soon as sense falls.
xe1n eq sense xe vss sg13_lv_nmos w=1u l=0.13u  ; drives two equalizer gates
xe2n xe d1 vss vss sg13_lv_nmos w=1u l=0.13u  ; drives two equalizer gates
xe1p eq sense vdd vdd sg13_lv_pmos w=1u l=0.13u  ; drives two equalizer gates
xe2p eq d1 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; drives two equalizer gates

* SAE
xa1n sn sense xa vss sg13_lv_nmos w=0.6u l=0.13u  ; drives one inverter
xa2n xa d2 vss vss sg13_lv_nmos w=0.6u l=0.13u  ; drives one inverter
xa1p sn sense vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; drives one inverter
xa2p sn d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; drives one inverter
xsn sae sn vss vss sg13_lv_nmos w=1.5u l=0.13u  ; footer and the saeb inverter
xsp sae sn vdd vdd sg13_lv_pmos w=3u l=0.13u  ; as xsn

.ends chain
