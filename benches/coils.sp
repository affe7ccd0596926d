Ruspeak coil sizing bench: each stage unpeaked in the whole chain (review R3)
* The product netlist with every coil scaled by lscale = 1e-6, so that each stage's own -3 dB
* point n_k / n_(k-1) gives its whole node C = 1 / (2 pi R f3) with its real load. The loads'
* R at this corner comes from copies of the load resistors, each fed from 1 V ac: g0..g5 = their
* conductance (term_in, cells 1..5; sizes as in cells/term_in.spice and cells/gain_chain.spice).
* The coils in use (the global parameters lcoil0..5 of cells/ruspeak.spice) are written as the
* real columns lc0..lc5. python3 -m ruspeak.post coils prints per stage c<k>_ff, lfit<k>_nh (the
* coil for m = 3.1, its own series R counted) and m<k>, the m that the coil in use sets there.
.csparam lc0v={lcoil0}
.csparam lc1v={lcoil1}
.csparam lc2v={lcoil2}
.csparam lc3v={lcoil3}
.csparam lc4v={lcoil4}
.csparam lc5v={lcoil5}
.include $ROOT/cells/gain_chain.spice
.include $ROOT/cells/ruspeak.spice
.include $ROOT/benches/pins.inc
vsp sp 0 dc {vdd} ac 0.5 0
vsn sn 0 dc {vdd} ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn iref pd trim0 trim1 trim2 vdd 0 ruspeak lscale=1e-6
* copies of the six load resistors
vrt rt 0 dc 0 ac 1
xrt0 rt r0 0 rppd w=4u l=1.27u b=0
xrt1 rt r1 0 rppd w=4u l=3.3u b=0
xrt2 rt r2 0 rppd w=4u l=2.79u b=0
xrt3 rt r3 0 rppd w=4u l=2.11u b=0
xrt4 rt r4 0 rppd w=4u l=1.515u b=0
xrt5 rt r5 0 rppd w=4u l=1.07u b=0
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 0
vr4 r4 0 0
vr5 r5 0 0
.control
save v(inp) v(inn) v(xdut.xr.a1p) v(xdut.xr.a1n) v(xdut.xr.xcore.n1p) v(xdut.xr.xcore.n1n) v(xdut.xr.xcore.n2p) v(xdut.xr.xcore.n2n) v(xdut.xr.xcore.n3p) v(xdut.xr.xcore.n3n) v(xdut.xr.xcore.n4p) v(xdut.xr.xcore.n4n) v(xdut.s6p) v(xdut.s6n) i(vr0) i(vr1) i(vr2) i(vr3) i(vr4) i(vr5)
ac dec 40 1e7 100e9
let vi = v(inp) - v(inn)
let n1 = v(xdut.xr.a1p) - v(xdut.xr.a1n)
let n2 = v(xdut.xr.xcore.n1p) - v(xdut.xr.xcore.n1n)
let n3 = v(xdut.xr.xcore.n2p) - v(xdut.xr.xcore.n2n)
let n4 = v(xdut.xr.xcore.n3p) - v(xdut.xr.xcore.n3n)
let n5 = v(xdut.xr.xcore.n4p) - v(xdut.xr.xcore.n4n)
let n6 = v(xdut.s6p) - v(xdut.s6n)
let g0 = i(vr0)
let g1 = i(vr1)
let g2 = i(vr2)
let g3 = i(vr3)
let g4 = i(vr4)
let g5 = i(vr5)
let one = mag(frequency) / mag(frequency)
let lc0 = one * lc0v
let lc1 = one * lc1v
let lc2 = one * lc2v
let lc3 = one * lc3v
let lc4 = one * lc4v
let lc5 = one * lc5v
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ac.txt vi n1 n2 n3 n4 n5 n6 g0 g1 g2 g3 g4 g5 lc0 lc1 lc2 lc3 lc4 lc5
.endc
.end
