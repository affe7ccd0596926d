Ruspeak input stress bench: pin amplitude at which the input pair reaches the supply
* ==============================================================================
* input_stress.sp  largest input amplitude for the 1.2 V input pair
* ==============================================================================
.include $ROOT/cells/ruspeak.spice
.include $ROOT/benches/pins.inc

* source: one differential EMF, 50 ohm a side at the input's common mode
vcm cm 0 dc {vdd}
vdm dm 0 dc 0
esp sp cm dm 0 0.5
esn sn cm dm 0 -0.5
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn iref pd trim0 trim1 trim2 vdd 0 ruspeak

* As in the ac bench: rshunt for the extraction's capacitive islands and source stepping at once.
* Without them the operating point at ss_cold fails on a singular matrix.
.option method=gear reltol=5e-4 klu rshunt=1e10 gminsteps=0
.control
save v(inp) v(inn) v(vdd) v(xdut.xr.xcore.xin_tail) v(xdut.xr.xcore.n0p) v(xdut.xr.xcore.n0n)
dc vdm 0 4 0.02

* The higher pin drives the on side's gate to the supply plus its amplitude, so its gate-source
* and gate-drain voltages are the ones held to the supply here. The tail and the termination
* are not checked.
let apin = (v(inp) - v(inn)) / 2
let vgs_on = v(inp) - v(xdut.xr.xcore.xin_tail)
let vgd_on = v(inp) - v(xdut.xr.xcore.n0n)
let gd_more = vgd_on gt vgs_on
let stress = gd_more * vgd_on + (1 - gd_more) * vgs_on
let margin = stress - v(vdd)
meas dc apin_at find apin when margin=0
let apin_limit_mv = 1000 * apin_at
print apin_limit_mv
.endc
.end
