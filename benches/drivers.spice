.subckt benchdrive in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u  $ about a x4 logic buffer
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u
.ends benchdrive
