Ruspeak ac bench: gain, bandwidth, peaking, group delay, low corner, S11
* Source: 50 ohm a side, common mode vdd (the input's CML level), antiphase 0.5 V each side.
* Figures come from python3 -m ruspeak.post ac, reading ac.txt:
*   vo = output pins, vi = input pins (differential), ii = current into pin inp,
*   n1..n6 = differential voltage after term_in and after each gain cell (stage bandwidths).
.include $ROOT/cells/gain_chain.spice
.include $ROOT/cells/ruspeak.spice
.include $ROOT/benches/pins.inc
vsp sp 0 dc {vdd} ac 0.5 0
vsn sn 0 dc {vdd} ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn iref pd trim0 trim1 trim2 vdd 0 ruspeak
.control
save v(outp) v(outn) v(inp) v(inn) v(sp) v(xdut.xr.a1p) v(xdut.xr.a1n) v(xdut.xr.xcore.n1p) v(xdut.xr.xcore.n1n) v(xdut.xr.xcore.n2p) v(xdut.xr.xcore.n2n) v(xdut.xr.xcore.n3p) v(xdut.xr.xcore.n3n) v(xdut.xr.xcore.n4p) v(xdut.xr.xcore.n4n) v(xdut.s6p) v(xdut.s6n)
ac dec 40 10 40e9
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let ii = (v(sp) - v(inp)) / 50
let n1 = v(xdut.xr.a1p) - v(xdut.xr.a1n)
let n2 = v(xdut.xr.xcore.n1p) - v(xdut.xr.xcore.n1n)
let n3 = v(xdut.xr.xcore.n2p) - v(xdut.xr.xcore.n2n)
let n4 = v(xdut.xr.xcore.n3p) - v(xdut.xr.xcore.n3n)
let n5 = v(xdut.xr.xcore.n4p) - v(xdut.xr.xcore.n4n)
let n6 = v(xdut.s6p) - v(xdut.s6n)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ac.txt vo vi ii n1 n2 n3 n4 n5 n6
.endc
.end
