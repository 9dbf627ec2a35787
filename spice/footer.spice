.subckt footer vgnd wake vss

* FOOTER
xfoot vgnd wake vss vss sg13_lv_nmos w=10u l=0.13u ng=4   $ about 10 mV at four cell read currents

* SLEEP CLAMP
* With wake low the array ground rises until the cells' leakage meets that of the footer and
* this diode. The diode holds it near 0.35 V at ss and -40 C, where without it the ground
* floats to about 0.66 V, above the 0.5 V at which the hold margin is taken.
xclamp vgnd vss vss vgnd sg13_lv_pmos w=0.15u l=8u
.ends footer
