.subckt bitcell_tile bl0 bl1 bl2 blb0 blb1 blb2 wl0 wl1 wl2 vdd vss
* Three by three cells as layout/bitcell.py tiles them, each odd row and column mirrored
xr0c0 bl0 blb0 wl0 vdd vss bitcell
xr0c1 bl1 blb1 wl0 vdd vss bitcell
xr0c2 bl2 blb2 wl0 vdd vss bitcell
xr1c0 bl0 blb0 wl1 vdd vss bitcell
xr1c1 bl1 blb1 wl1 vdd vss bitcell
xr1c2 bl2 blb2 wl1 vdd vss bitcell
xr2c0 bl0 blb0 wl2 vdd vss bitcell
xr2c1 bl1 blb1 wl2 vdd vss bitcell
xr2c2 bl2 blb2 wl2 vdd vss bitcell
.ends bitcell_tile
