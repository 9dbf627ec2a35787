.subckt bitcell bl blb wl vdd vss
xtrue bl wl qb q vdd vss halfcell
xcomp blb wl q qb vdd vss halfcell

* WIRE LOADS
xwq q vss cparasitic c=0.3f
xwqb qb vss cparasitic c=0.3f
.ends bitcell
