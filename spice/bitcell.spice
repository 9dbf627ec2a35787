.subckt bitcell bl blb wl vdd vss
xtrue bl wl qb q vdd vss halfcell
xcomp blb wl q qb vdd vss halfcell
.ends bitcell
