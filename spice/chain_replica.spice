.subckt chain_replica sense det sae eq vdd vss

* EQUALIZE HOLD
xh1n h1 sense vss vss sg13_lv_nmos w=0.15u l=0.18u  ; sets the eq hold, as in the chain
xh1p h1 sense vdd vdd sg13_lv_pmos w=0.3u l=0.18u  ; sets the eq hold, as in the chain
xh2n d1 h1 vss vss sg13_lv_nmos w=0.15u l=0.18u  ; sets the eq hold, as in the chain
xh2p d1 h1 vdd vdd sg13_lv_pmos w=0.3u l=0.18u  ; sets the eq hold, as in the chain

* EQ
xe1n eq sense xe vss sg13_lv_nmos w=1u l=0.13u  ; drives two equalizer gates
xe2n xe d1 vss vss sg13_lv_nmos w=1u l=0.13u  ; drives two equalizer gates
xe1p eq sense vdd vdd sg13_lv_pmos w=1u l=0.13u  ; drives two equalizer gates
xe2p eq d1 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; drives two equalizer gates

* SAE
* det from the replica takes the place of the build-up delay.
xa1n sn sense xa vss sg13_lv_nmos w=1.2u l=0.13u  ; det comes late in the read, so sn must fall fast
xa2n xa det vss vss sg13_lv_nmos w=1.2u l=0.13u  ; as xa1n
xa1p sn sense vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; drives one inverter
xa2p sn det vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; drives one inverter
xsn sae sn vss vss sg13_lv_nmos w=1.5u l=0.13u  ; footer, gating inverter and trim inverter
xsp sae sn vdd vdd sg13_lv_pmos w=3u l=0.13u  ; as xsn

* WIRE LOADS
* From the chain as extracted in the drawn read path.
xwh1 h1 vss cparasitic c=2f
xwd1 d1 vss cparasitic c=3f
xwsn sn vss cparasitic c=3.5f

.ends chain_replica
