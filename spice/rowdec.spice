.subckt rowdec a2 a3 a4 a5 wlen wloff wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* ADDRESS COMPLEMENTS
xi2p a2b a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u           $ two predecode inputs, set up before wlen
xi2n a2b a2 vss vss sg13_lv_nmos w=0.3u l=0.13u           $ address path, not timed
xi3p a3b a3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u           $ as a2b
xi3n a3b a3 vss vss sg13_lv_nmos w=0.3u l=0.13u           $ as a2b
xi4p a4b a4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u           $ as a2b
xi4n a4b a4 vss vss sg13_lv_nmos w=0.3u l=0.13u           $ as a2b
xi5p a5b a5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u           $ as a2b
xi5n a5b a5 vss vss sg13_lv_nmos w=0.3u l=0.13u           $ as a2b

* PREDECODE A2 A3
xp0pa p0b a2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u         $ near minimum, off the clock path
xp0pb p0b a3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u         $ near minimum, off the clock path
xp0na p0b a2b p0m vss sg13_lv_nmos w=0.6u l=0.13u         $ stack of two, twice the inverter NMOS
xp0nb p0m a3b vss vss sg13_lv_nmos w=0.6u l=0.13u         $ stack of two, twice the inverter NMOS
xp0dp p0 p0b vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ four row gates and wire, about 15 fF
xp0dn p0 p0b vss vss sg13_lv_nmos w=0.6u l=0.13u          $ four row gates and wire, about 15 fF
xp1pa p1b a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ as p0
xp1pb p1b a3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u         $ as p0
xp1na p1b a2 p1m vss sg13_lv_nmos w=0.6u l=0.13u          $ as p0
xp1nb p1m a3b vss vss sg13_lv_nmos w=0.6u l=0.13u         $ as p0
xp1dp p1 p1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ as p0
xp1dn p1 p1b vss vss sg13_lv_nmos w=0.6u l=0.13u          $ as p0
xp2pa p2b a2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u         $ as p0
xp2pb p2b a3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ as p0
xp2na p2b a2b p2m vss sg13_lv_nmos w=0.6u l=0.13u         $ as p0
xp2nb p2m a3 vss vss sg13_lv_nmos w=0.6u l=0.13u          $ as p0
xp2dp p2 p2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ as p0
xp2dn p2 p2b vss vss sg13_lv_nmos w=0.6u l=0.13u          $ as p0
xp3pa p3b a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ as p0
xp3pb p3b a3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ as p0
xp3na p3b a2 p3m vss sg13_lv_nmos w=0.6u l=0.13u          $ as p0
xp3nb p3m a3 vss vss sg13_lv_nmos w=0.6u l=0.13u          $ as p0
xp3dp p3 p3b vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ as p0
xp3dn p3 p3b vss vss sg13_lv_nmos w=0.6u l=0.13u          $ as p0

* PREDECODE A4 A5
xq0pa q0b a4b vdd vdd sg13_lv_pmos w=0.6u l=0.13u         $ near minimum, off the clock path
xq0pb q0b a5b vdd vdd sg13_lv_pmos w=0.6u l=0.13u         $ near minimum, off the clock path
xq0na q0b a4b q0m vss sg13_lv_nmos w=0.6u l=0.13u         $ stack of two, twice the inverter NMOS
xq0nb q0m a5b vss vss sg13_lv_nmos w=0.6u l=0.13u         $ stack of two, twice the inverter NMOS
xq0dp q0 q0b vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ four row gates and wire, about 15 fF
xq0dn q0 q0b vss vss sg13_lv_nmos w=0.6u l=0.13u          $ four row gates and wire, about 15 fF
xq1pa q1b a4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ as q0
xq1pb q1b a5b vdd vdd sg13_lv_pmos w=0.6u l=0.13u         $ as q0
xq1na q1b a4 q1m vss sg13_lv_nmos w=0.6u l=0.13u          $ as q0
xq1nb q1m a5b vss vss sg13_lv_nmos w=0.6u l=0.13u         $ as q0
xq1dp q1 q1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ as q0
xq1dn q1 q1b vss vss sg13_lv_nmos w=0.6u l=0.13u          $ as q0
xq2pa q2b a4b vdd vdd sg13_lv_pmos w=0.6u l=0.13u         $ as q0
xq2pb q2b a5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ as q0
xq2na q2b a4b q2m vss sg13_lv_nmos w=0.6u l=0.13u         $ as q0
xq2nb q2m a5 vss vss sg13_lv_nmos w=0.6u l=0.13u          $ as q0
xq2dp q2 q2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ as q0
xq2dn q2 q2b vss vss sg13_lv_nmos w=0.6u l=0.13u          $ as q0
xq3pa q3b a4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ as q0
xq3pb q3b a5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ as q0
xq3na q3b a4 q3m vss sg13_lv_nmos w=0.6u l=0.13u          $ as q0
xq3nb q3m a5 vss vss sg13_lv_nmos w=0.6u l=0.13u          $ as q0
xq3dp q3 q3b vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ as q0
xq3dn q3 q3b vss vss sg13_lv_nmos w=0.6u l=0.13u          $ as q0

* ENABLE
* en is wlen gated by wloff, buffered once for the sixteen row gates.
xowp wloffb wloff vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ static through a cycle
xown wloffb wloff vss vss sg13_lv_nmos w=0.3u l=0.13u     $ static through a cycle
xepa enb wlen vdd vdd sg13_lv_pmos w=1u l=0.13u           $ enb rise at clock fall, not timed
xepb enb wloffb vdd vdd sg13_lv_pmos w=1u l=0.13u         $ enb rise at clock fall, not timed
xena enb wlen enm vss sg13_lv_nmos w=2u l=0.13u           $ stack of two pulls enb down on the clock edge
xenb enm wloffb vss vss sg13_lv_nmos w=2u l=0.13u         $ stack of two pulls enb down on the clock edge
xedp en enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4        $ sixteen row gates and wire, about 70 fF
xedn en enb vss vss sg13_lv_nmos w=4u l=0.13u ng=2        $ en fall ends the word line, kept as fast

* ROWS
xr0pa wlb0 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ each alone restores wlb as the clock falls
xr0pb wlb0 q0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ each alone restores wlb as the clock falls
xr0pc wlb0 p0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ each alone restores wlb as the clock falls
xr0na wlb0 en r0m vss sg13_lv_nmos w=1.5u l=0.13u         $ stack of three, en next to the output as the late input
xr0nb r0m q0 r0n vss sg13_lv_nmos w=1.5u l=0.13u          $ stack of three
xr0nc r0n p0 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ stack of three
xr0dp wl0 wlb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ word line rise into 32 access gates and 20 fF at ss
xr0dn wl0 wlb0 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ word line fall, not timed

xr1pa wlb1 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr1pb wlb1 q0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr1pc wlb1 p1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr1na wlb1 en r1m vss sg13_lv_nmos w=1.5u l=0.13u         $ as row 0
xr1nb r1m q0 r1n vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr1nc r1n p1 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr1dp wl1 wlb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ as row 0
xr1dn wl1 wlb1 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0

xr2pa wlb2 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr2pb wlb2 q0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr2pc wlb2 p2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr2na wlb2 en r2m vss sg13_lv_nmos w=1.5u l=0.13u         $ as row 0
xr2nb r2m q0 r2n vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr2nc r2n p2 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr2dp wl2 wlb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ as row 0
xr2dn wl2 wlb2 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0

xr3pa wlb3 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr3pb wlb3 q0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr3pc wlb3 p3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr3na wlb3 en r3m vss sg13_lv_nmos w=1.5u l=0.13u         $ as row 0
xr3nb r3m q0 r3n vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr3nc r3n p3 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr3dp wl3 wlb3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ as row 0
xr3dn wl3 wlb3 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0

xr4pa wlb4 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr4pb wlb4 q1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr4pc wlb4 p0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr4na wlb4 en r4m vss sg13_lv_nmos w=1.5u l=0.13u         $ as row 0
xr4nb r4m q1 r4n vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr4nc r4n p0 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr4dp wl4 wlb4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ as row 0
xr4dn wl4 wlb4 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0

xr5pa wlb5 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr5pb wlb5 q1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr5pc wlb5 p1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr5na wlb5 en r5m vss sg13_lv_nmos w=1.5u l=0.13u         $ as row 0
xr5nb r5m q1 r5n vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr5nc r5n p1 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr5dp wl5 wlb5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ as row 0
xr5dn wl5 wlb5 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0

xr6pa wlb6 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr6pb wlb6 q1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr6pc wlb6 p2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr6na wlb6 en r6m vss sg13_lv_nmos w=1.5u l=0.13u         $ as row 0
xr6nb r6m q1 r6n vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr6nc r6n p2 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr6dp wl6 wlb6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ as row 0
xr6dn wl6 wlb6 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0

xr7pa wlb7 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr7pb wlb7 q1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr7pc wlb7 p3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr7na wlb7 en r7m vss sg13_lv_nmos w=1.5u l=0.13u         $ as row 0
xr7nb r7m q1 r7n vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr7nc r7n p3 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr7dp wl7 wlb7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ as row 0
xr7dn wl7 wlb7 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0

xr8pa wlb8 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr8pb wlb8 q2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr8pc wlb8 p0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr8na wlb8 en r8m vss sg13_lv_nmos w=1.5u l=0.13u         $ as row 0
xr8nb r8m q2 r8n vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr8nc r8n p0 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr8dp wl8 wlb8 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ as row 0
xr8dn wl8 wlb8 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0

xr9pa wlb9 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr9pb wlb9 q2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr9pc wlb9 p1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u         $ as row 0
xr9na wlb9 en r9m vss sg13_lv_nmos w=1.5u l=0.13u         $ as row 0
xr9nb r9m q2 r9n vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr9nc r9n p1 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ as row 0
xr9dp wl9 wlb9 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ as row 0
xr9dn wl9 wlb9 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0

xr10pa wlb10 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr10pb wlb10 q2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr10pc wlb10 p2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr10na wlb10 en r10m vss sg13_lv_nmos w=1.5u l=0.13u      $ as row 0
xr10nb r10m q2 r10n vss sg13_lv_nmos w=1.5u l=0.13u       $ as row 0
xr10nc r10n p2 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0
xr10dp wl10 wlb10 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ as row 0
xr10dn wl10 wlb10 vss vss sg13_lv_nmos w=1.5u l=0.13u     $ as row 0

xr11pa wlb11 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr11pb wlb11 q2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr11pc wlb11 p3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr11na wlb11 en r11m vss sg13_lv_nmos w=1.5u l=0.13u      $ as row 0
xr11nb r11m q2 r11n vss sg13_lv_nmos w=1.5u l=0.13u       $ as row 0
xr11nc r11n p3 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0
xr11dp wl11 wlb11 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ as row 0
xr11dn wl11 wlb11 vss vss sg13_lv_nmos w=1.5u l=0.13u     $ as row 0

xr12pa wlb12 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr12pb wlb12 q3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr12pc wlb12 p0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr12na wlb12 en r12m vss sg13_lv_nmos w=1.5u l=0.13u      $ as row 0
xr12nb r12m q3 r12n vss sg13_lv_nmos w=1.5u l=0.13u       $ as row 0
xr12nc r12n p0 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0
xr12dp wl12 wlb12 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ as row 0
xr12dn wl12 wlb12 vss vss sg13_lv_nmos w=1.5u l=0.13u     $ as row 0

xr13pa wlb13 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr13pb wlb13 q3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr13pc wlb13 p1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr13na wlb13 en r13m vss sg13_lv_nmos w=1.5u l=0.13u      $ as row 0
xr13nb r13m q3 r13n vss sg13_lv_nmos w=1.5u l=0.13u       $ as row 0
xr13nc r13n p1 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0
xr13dp wl13 wlb13 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ as row 0
xr13dn wl13 wlb13 vss vss sg13_lv_nmos w=1.5u l=0.13u     $ as row 0

xr14pa wlb14 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr14pb wlb14 q3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr14pc wlb14 p2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr14na wlb14 en r14m vss sg13_lv_nmos w=1.5u l=0.13u      $ as row 0
xr14nb r14m q3 r14n vss sg13_lv_nmos w=1.5u l=0.13u       $ as row 0
xr14nc r14n p2 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0
xr14dp wl14 wlb14 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ as row 0
xr14dn wl14 wlb14 vss vss sg13_lv_nmos w=1.5u l=0.13u     $ as row 0

xr15pa wlb15 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr15pb wlb15 q3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr15pc wlb15 p3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ as row 0
xr15na wlb15 en r15m vss sg13_lv_nmos w=1.5u l=0.13u      $ as row 0
xr15nb r15m q3 r15n vss sg13_lv_nmos w=1.5u l=0.13u       $ as row 0
xr15nc r15n p3 vss vss sg13_lv_nmos w=1.5u l=0.13u        $ as row 0
xr15dp wl15 wlb15 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ as row 0
xr15dn wl15 wlb15 vss vss sg13_lv_nmos w=1.5u l=0.13u     $ as row 0

* WIRE LOADS
xwen en vss cparasitic c=12f
xwp0 p0 vss cparasitic c=4f
xwp1 p1 vss cparasitic c=4f
xwp2 p2 vss cparasitic c=4f
xwp3 p3 vss cparasitic c=4f
xwq0 q0 vss cparasitic c=4f
xwq1 q1 vss cparasitic c=4f
xwq2 q2 vss cparasitic c=4f
xwq3 q3 vss cparasitic c=4f
.ends rowdec
