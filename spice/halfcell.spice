.subckt halfcell bl wl in out vdd vss
* The NMOS bodies sit on the substrate (node 0), so they stay at ground when the footer
* raises vss in sleep.
xpu out in vdd vdd sg13_lv_pmos w=0.6u l=0.35u    $ the minimum device's drive at half its leakage at ff
xpd out in vss 0 sg13_lv_nmos w=0.30u l=0.13u   $ cell ratio 2 against the access device for read margin
xax bl wl out 0 sg13_lv_nmos w=0.15u l=0.13u    $ minimum, gives about 28 uA read current at ss
.ends halfcell
