.subckt trimsel cal0 cal1 cal2 cal3 ovr0 ovr1 ovr2 ovr3 ovr_en trim0 trim1 trim2 trim3 vdd vss

* OVERRIDE ENABLE
xep ovr_enb ovr_en vdd vdd sg13_lv_pmos w=1u l=0.13u    $ four mux inputs, static in use
xen ovr_enb ovr_en vss vss sg13_lv_nmos w=0.5u l=0.13u  $ four mux inputs, static in use

* MUX
* trim = nand(nand(ovr, ovr_en), nand(cal, ovr_enb)), restoring at every stage.
xo0pa o0 ovr0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ static select, near minimum
xo0pb o0 ovr_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ static select, near minimum
xo0na o0 ovr_en o0m vss sg13_lv_nmos w=0.6u l=0.13u     $ stack of two
xo0nb o0m ovr0 vss vss sg13_lv_nmos w=0.6u l=0.13u      $ stack of two
xc0pa c0 cal0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ static select, near minimum
xc0pb c0 ovr_enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ static select, near minimum
xc0na c0 ovr_enb c0m vss sg13_lv_nmos w=0.6u l=0.13u    $ stack of two
xc0nb c0m cal0 vss vss sg13_lv_nmos w=0.6u l=0.13u      $ stack of two
xt0pa trim0 o0 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ trim unit gates and wire, about 10 fF
xt0pb trim0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ trim unit gates and wire, about 10 fF
xt0na trim0 o0 t0m vss sg13_lv_nmos w=1u l=0.13u        $ stack of two
xt0nb t0m c0 vss vss sg13_lv_nmos w=1u l=0.13u          $ stack of two

xo1pa o1 ovr1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ as trim0
xo1pb o1 ovr_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ as trim0
xo1na o1 ovr_en o1m vss sg13_lv_nmos w=0.6u l=0.13u     $ as trim0
xo1nb o1m ovr1 vss vss sg13_lv_nmos w=0.6u l=0.13u      $ as trim0
xc1pa c1 cal1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ as trim0
xc1pb c1 ovr_enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ as trim0
xc1na c1 ovr_enb c1m vss sg13_lv_nmos w=0.6u l=0.13u    $ as trim0
xc1nb c1m cal1 vss vss sg13_lv_nmos w=0.6u l=0.13u      $ as trim0
xt1pa trim1 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ as trim0
xt1pb trim1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ as trim0
xt1na trim1 o1 t1m vss sg13_lv_nmos w=1u l=0.13u        $ as trim0
xt1nb t1m c1 vss vss sg13_lv_nmos w=1u l=0.13u          $ as trim0

xo2pa o2 ovr2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ as trim0
xo2pb o2 ovr_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ as trim0
xo2na o2 ovr_en o2m vss sg13_lv_nmos w=0.6u l=0.13u     $ as trim0
xo2nb o2m ovr2 vss vss sg13_lv_nmos w=0.6u l=0.13u      $ as trim0
xc2pa c2 cal2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ as trim0
xc2pb c2 ovr_enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ as trim0
xc2na c2 ovr_enb c2m vss sg13_lv_nmos w=0.6u l=0.13u    $ as trim0
xc2nb c2m cal2 vss vss sg13_lv_nmos w=0.6u l=0.13u      $ as trim0
xt2pa trim2 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ as trim0
xt2pb trim2 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ as trim0
xt2na trim2 o2 t2m vss sg13_lv_nmos w=1u l=0.13u        $ as trim0
xt2nb t2m c2 vss vss sg13_lv_nmos w=1u l=0.13u          $ as trim0

xo3pa o3 ovr3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ as trim0
xo3pb o3 ovr_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ as trim0
xo3na o3 ovr_en o3m vss sg13_lv_nmos w=0.6u l=0.13u     $ as trim0
xo3nb o3m ovr3 vss vss sg13_lv_nmos w=0.6u l=0.13u      $ as trim0
xc3pa c3 cal3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ as trim0
xc3pb c3 ovr_enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ as trim0
xc3na c3 ovr_enb c3m vss sg13_lv_nmos w=0.6u l=0.13u    $ as trim0
xc3nb c3m cal3 vss vss sg13_lv_nmos w=0.6u l=0.13u      $ as trim0
xt3pa trim3 o3 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ as trim0
xt3pb trim3 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ as trim0
xt3na trim3 o3 t3m vss sg13_lv_nmos w=1u l=0.13u        $ as trim0
xt3nb t3m c3 vss vss sg13_lv_nmos w=1u l=0.13u          $ as trim0

* WIRE LOADS
xwen ovr_enb vss cparasitic c=4f
.ends trimsel
