.subckt readpath_replica cbl cblb sense pcb trim0 trim1 trim2 trim3 dl vdd vss

xconv cbl cblb a b sae eq vdd vss conveyor
xtrim a b trim0 trim1 trim2 trim3 sae vdd vss trim
xchain sense det sae eq vdd vss chain_replica
xrep sense pcb det vdd vss replica
xout a b dl vdd vss outbuf

* WIRE LOADS
* The extracted read path less its extracted conveyor, trim and output buffer,
* which are the Metal4 nets between blocks and the chain's own wiring.
xwa a vss cparasitic c=2.4f
xwb b vss cparasitic c=2.5f
xwsae sae vss cparasitic c=4.8f
xweq eq vss cparasitic c=4.2f
xwcbl cbl vss cparasitic c=3.6f
xwcblb cblb vss cparasitic c=3.4f
xwsense sense vss cparasitic c=3.9f
xwdet det vss cparasitic c=3f  ; estimate for a replica placed beside the chain

.ends readpath_replica
