.subckt wdriver din wbl wblb vdd vss
xpb wblb din vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   $ only helps the clamp hold the high bitline
xnb wblb din vss vss sg13_lv_nmos w=4u l=0.13u ng=2   $ matches the write select, pulls blb down against the clamp
xp wbl wblb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2    $ as xpb
xn wbl wblb vss vss sg13_lv_nmos w=4u l=0.13u ng=2    $ as xnb, for bl

* WIRE LOADS
xwdin din vss cparasitic c=2f
.ends wdriver
