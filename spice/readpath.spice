.subckt readpath cbl cblb sense trim0 trim1 trim2 trim3 dl vdd vss

xconv cbl cblb a b sae eq vdd vss conveyor
xtrim a b trim0 trim1 trim2 trim3 sae vdd vss trim
xchain sense sae eq vdd vss chain
xout a b dl vdd vss outbuf

.ends readpath
