.subckt conveyor cbl cblb a b sae eq vdd vss

* INPUT PAIR
xp1 a b cbl vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; most current for the load it puts on A and B
xp2 b a cblb vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; as xp1

* GATING
xga a saeb vss vss sg13_lv_nmos w=1u l=0.13u  ; keeps A and B 0.1 V under the threshold at ff with 0.4 pF, and short so Rg tracks gm
xgb b saeb vss vss sg13_lv_nmos w=1u l=0.13u  ; as xga

* REGENERATION
xn1 a b tail vss sg13_lv_nmos w=2u l=0.3u ng=2  ; 0.6 um2 keeps the latch offset near the trim step range
xn2 b a tail vss sg13_lv_nmos w=2u l=0.3u ng=2  ; as xn1
xft tail sae vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; keeps N1 and N2 off until sae
xdna a vss vss vss sg13_lv_nmos w=1u l=0.3u ng=2  ; dummy fingers closing the N1 and N2 diffusions, off
xdnb b vss vss vss sg13_lv_nmos w=1u l=0.3u ng=2  ; as xdna

* EQUALIZERS
xeab a eq b vss sg13_lv_nmos w=1u l=0.13u  ; A and B sit near 0.1 V, so an NMOS is enough
xra a eq vss vss sg13_lv_nmos w=12u l=0.13u ng=6  ; keeps A below the NMOS threshold through the bitline step at ff
xrb b eq vss vss sg13_lv_nmos w=12u l=0.13u ng=6  ; as xra
xebn cbl eq cblb vss sg13_lv_nmos w=1u l=0.13u  ; low bitline level at ff and hot corners
xebp cbl eqb cblb vdd sg13_lv_pmos w=2u l=0.13u  ; bitlines near 0.8 V at ss

* LOCAL INVERTERS
xisn saeb sae vss vss sg13_lv_nmos w=0.6u l=0.13u  ; drives two gating gates
xisp saeb sae vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; as xisn
xien eqb eq vss vss sg13_lv_nmos w=0.3u l=0.13u  ; drives one PMOS gate
xiep eqb eq vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; as xien

.ends conveyor
