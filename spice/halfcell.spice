.subckt halfcell bl wl in out vdd vss
xpu out in vdd vdd sg13_lv_pmos w=0.15u l=0.13u   $ minimum, only holds a 1 and must lose to the access device on a write
xpd out in vss vss sg13_lv_nmos w=0.30u l=0.13u   $ cell ratio 2 against the access device for read margin
xax bl wl out vss sg13_lv_nmos w=0.15u l=0.13u    $ minimum, gives about 28 uA read current at ss
.ends halfcell
