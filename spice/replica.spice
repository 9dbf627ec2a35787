.subckt replica sense pcb det vdd vss crbl=85f

* WORD LINE
* The replica word line follows sense, so the cells discharge rbl from the
* start of the read and stop as soon as sense falls.
xw1n rwlb sense vss vss sg13_lv_nmos w=0.15u l=0.13u  ; light load on sense
xw1p rwlb sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; light load on sense
xw2n rwl rwlb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; drives four access gates
xw2p rwl rwlb vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; drives four access gates
xwrwl rwl vss cparasitic c=2f

* REPLICA CELLS
* Half cells of the array with their inner node held at vdd, so each always
* reads a 0 and sinks one cell read current from rbl.
xcell0 rbl rwl vdd out0 vdd vss halfcell
xcell1 rbl rwl vdd out1 vdd vss halfcell
xcell2 rbl rwl vdd out2 vdd vss halfcell
xcell3 rbl rwl vdd out3 vdd vss halfcell

* IDLE CELLS
* The other twelve rows of a column, word line off, for the junction and leakage load.
xidle0 rbl vss vdd idle0 vdd vss halfcell
xidle1 rbl vss vdd idle1 vdd vss halfcell
xidle2 rbl vss vdd idle2 vdd vss halfcell
xidle3 rbl vss vdd idle3 vdd vss halfcell
xidle4 rbl vss vdd idle4 vdd vss halfcell
xidle5 rbl vss vdd idle5 vdd vss halfcell
xidle6 rbl vss vdd idle6 vdd vss halfcell
xidle7 rbl vss vdd idle7 vdd vss halfcell
xidle8 rbl vss vdd idle8 vdd vss halfcell
xidle9 rbl vss vdd idle9 vdd vss halfcell
xidle10 rbl vss vdd idle10 vdd vss halfcell
xidle11 rbl vss vdd idle11 vdd vss halfcell

* PRECHARGE
xpre rbl pcb vdd vdd sg13_lv_pmos w=2u l=0.13u  ; restores rbl within the 1.3 ns precharge at ss

* REPLICA BITLINE LOAD
xcrbl rbl vss cparasitic c={crbl}  ; sets sae at the chain's margin at ss and ff

* DETECTOR
xdn det rbl vss vss sg13_lv_nmos w=0.3u l=0.13u  ; drives one NAND input
xdp det rbl vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; trips above vdd/2, so rbl swings less

.ends replica
