.subckt readpath cbl cblb sense trim0 trim1 trim2 trim3 dl vdd vss

xconv cbl cblb a b sae eq vdd vss conveyor
xtrim a b trim0 trim1 trim2 trim3 sae vdd vss trim
xchain sense sae eq vdd vss chain
xout a b dl vdd vss outbuf

* WIRES
xwcbl cbl vss cparasitic c=5f
xwcblb cblb vss cparasitic c=5f
xwa a vss cparasitic c=2f
xwb b vss cparasitic c=2f
xwsae sae vss cparasitic c=6f
xweq eq vss cparasitic c=5f
xwsense sense vss cparasitic c=2f
xwdl dl vss cparasitic c=10f
.ends readpath
