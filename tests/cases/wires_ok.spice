* small read path netlist, one capacitor on each budget net
.subckt readpath a b vss
Cw0 a vss 1e-15
Cw1 b vss 1e-15
Cw2 xchain_h1 vss 1e-15
Cw3 xchain_d1 vss 1e-15
Cw4 xchain_u1 vss 1e-15
Cw5 xchain_d2 vss 1e-15
Cw6 xchain_sn vss 1e-15
Cw7 xout_q vss 1e-15
Cw8 xout_qb vss 1e-15
Cw9 xout_an vss 1e-15
Cw10 xout_bn vss 1e-15
Cw11 xout_d1 vss 1e-15
Cw12 xout_dq vss 1e-15
Cw13 xout_d2 vss 1e-15
Cw14 xout_d3 vss 1e-15
Cw15 dl vss 1e-15
Cw16 sae vss 1e-15
Cw17 eq vss 1e-15
Cw18 xconv_saeb vss 1e-15
Cw19 xconv_eqb vss 1e-15
Cw20 xconv_tail vss 1e-15
Cw21 cbl vss 1e-15
Cw22 cblb vss 1e-15
Cw23 sense vss 1e-15
Cw24 a b 0.5f
.ends readpath
