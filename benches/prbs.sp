Ruspeak prbs bench: limited swing, errors and power on a 10 Gb/s PRBS7
* ==============================================================================
* prbs.sp  PRBS7 at 10 Gb/s through the whole chain
* ==============================================================================
.include $ROOT/cells/ruspeak.spice
.include $ROOT/benches/pins.inc
.include $ROOT/benches/prbs7_src.inc

* source: 50 ohm a side at the input's common mode
* The data stays at zero differential through .op and a 1 ns lead-in, so the offset loop's
* filter starts from the true operating point (vfilt0_mv prints its voltage at t = 0).
vcmp sp datap dc {vdd}
vcmn sn datan dc {vdd}
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn iref pd trim0 trim1 trim2 vdd 0 ruspeak

* The extracted macro holds metal islands joined to the circuit by capacitance alone: rshunt
* gives each a 10 Gohm path and the operating point goes to source stepping at once, as in the
* ac bench (with 1 Tohm and gmin stepping it failed at ss_cold). KLU halves the run against
* Sparse with the same figures, and gear avoids the timestep stalls.
.option method=gear reltol=5e-4 klu rshunt=1e10 gminsteps=0
.control
save v(outp) v(outn) v(inp) v(inn) v(vdd) i(vdd) v(xdut.xr.xcore.xofc_fp) v(xdut.xr.xcore.xofc_fn) v(xdut.xr.xcore.xdrv_tail)
* A 5 ps step limit, a sixth of an edge: against 1 ps it moved the swing by 0.06 % and the
* crossings by under 1 ps at tt, and the run is four times shorter.
tran 1p 28.2n 0 5p
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let vf = v(xdut.xr.xcore.xofc_fp) - v(xdut.xr.xcore.xofc_fn)
meas tran vf0 find vf at=0
let vfilt0_mv = vf0 * 1000
print vfilt0_mv
let psup = -v(vdd) * i(vdd)
meas tran pavg avg psup from=1n to=28.2n
let power_mw = pavg * 1000
print power_mw
* driver's lowest drain-to-tail voltage
let vdmin = v(outp) - v(xdut.xr.xcore.xdrv_tail)
meas tran vds_drv_min min vdmin from=2n to=28.2n
set wr_singlescale
set wr_vecnames
option numdgt=9
linearize vo vi
wrdata prbs.txt vo vi
.endc
.end
