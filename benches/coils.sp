Ruspeak coil bench: each stage unpeaked in the whole chain
* ==============================================================================
* coils.sp  node C, fitted coil and m of every peaked node
* ==============================================================================
.csparam lc0v={lcoil0}
.csparam lc1v={lcoil1}
.csparam lc2v={lcoil2}
.csparam lc3v={lcoil3}
.csparam lc4v={lcoil4}
.csparam lc5v={lcoil5}
.csparam lc6v={lcoil6}
.csparam lc7v={lcoil7}
.csparam lc8v={lcoil8}
.csparam lc9v={lcoil9}
.include $ROOT/cells/ruspeak.spice
.include $ROOT/benches/pins.inc

* source: 50 ohm a side at the input's common mode
vsp sp 0 dc {vdd} ac 0.5 0
vsn sn 0 dc {vdd} ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* every coil scaled to near zero, so each stage's own -3 dB point gives its whole node C
xdut inp inn outp outn iref pd trim0 trim1 trim2 vdd 0 ruspeak lscale=1e-6

* The extracted macro holds metal islands joined to the circuit by capacitance alone: rshunt
* gives each a 10 Gohm path (KLU takes 1 Tohm beside the mirrors' off nodes for a singular
* matrix). Gmin stepping fails at the cold corners after 20 s, so the operating point goes to
* source stepping at once; KLU halves the run against Sparse.
.option klu rshunt=1e10 gminsteps=0
.control
* load resistance of each stage at this corner: its drop over the current in its coil
op
let rdc0 = (v(xdut.xr.l0p) - v(xdut.xr.xcore.n0p)) / i(l.xdut.xr.xl0p.l1)
foreach k 1 2 3 4 5 6 7 8
  let rdc{$k} = (v(xdut.xr.l{$k}p) - v(xdut.xr.xcore.xchain_n{$k}p)) / i(l.xdut.xr.xl{$k}p.l1)
end
let rdc9 = (v(xdut.xr.l9p) - v(xdut.xr.xcore.s9p)) / i(l.xdut.xr.xl9p.l1)

save v(inp) v(inn) v(xdut.xr.xcore.n0p) v(xdut.xr.xcore.n0n) v(xdut.xr.xcore.s9p) v(xdut.xr.xcore.s9n)
+ v(xdut.xr.xcore.xchain_n1p) v(xdut.xr.xcore.xchain_n1n) v(xdut.xr.xcore.xchain_n2p) v(xdut.xr.xcore.xchain_n2n)
+ v(xdut.xr.xcore.xchain_n3p) v(xdut.xr.xcore.xchain_n3n) v(xdut.xr.xcore.xchain_n4p) v(xdut.xr.xcore.xchain_n4n)
+ v(xdut.xr.xcore.xchain_n5p) v(xdut.xr.xcore.xchain_n5n) v(xdut.xr.xcore.xchain_n6p) v(xdut.xr.xcore.xchain_n6n)
+ v(xdut.xr.xcore.xchain_n7p) v(xdut.xr.xcore.xchain_n7n) v(xdut.xr.xcore.xchain_n8p) v(xdut.xr.xcore.xchain_n8n)
ac dec 40 1e7 100e9
let vi = v(inp) - v(inn)
let n1 = v(xdut.xr.xcore.n0p) - v(xdut.xr.xcore.n0n)
let n2 = v(xdut.xr.xcore.xchain_n1p) - v(xdut.xr.xcore.xchain_n1n)
let n3 = v(xdut.xr.xcore.xchain_n2p) - v(xdut.xr.xcore.xchain_n2n)
let n4 = v(xdut.xr.xcore.xchain_n3p) - v(xdut.xr.xcore.xchain_n3n)
let n5 = v(xdut.xr.xcore.xchain_n4p) - v(xdut.xr.xcore.xchain_n4n)
let n6 = v(xdut.xr.xcore.xchain_n5p) - v(xdut.xr.xcore.xchain_n5n)
let n7 = v(xdut.xr.xcore.xchain_n6p) - v(xdut.xr.xcore.xchain_n6n)
let n8 = v(xdut.xr.xcore.xchain_n7p) - v(xdut.xr.xcore.xchain_n7n)
let n9 = v(xdut.xr.xcore.xchain_n8p) - v(xdut.xr.xcore.xchain_n8n)
let n10 = v(xdut.xr.xcore.s9p) - v(xdut.xr.xcore.s9n)

* load resistances and coils in use as real columns
let one = mag(frequency) / mag(frequency)
foreach k 0 1 2 3 4 5 6 7 8 9
  let rl{$k} = one * op1.rdc{$k}
  let lc{$k} = one * lc{$k}v
end
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ac.txt vi n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 rl0 rl1 rl2 rl3 rl4 rl5 rl6 rl7 rl8 rl9 lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9
.endc
.end
