Ruspeak ac bench: gain, bandwidth, peaking, group delay, low corner, S11
* ==============================================================================
* ac.sp  small-signal response of the whole chain
* ==============================================================================
.include $ROOT/cells/ruspeak.spice
.include $ROOT/benches/pins.inc

* source: 50 ohm a side at the input's common mode
vsp sp 0 dc {vdd} ac 0.5 0
vsn sn 0 dc {vdd} ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn iref pd trim0 trim1 trim2 vdd 0 ruspeak

* The extracted macro holds metal islands joined to the circuit by capacitance alone: rshunt
* gives each a 10 Gohm path (KLU takes 1 Tohm beside the mirrors' off nodes for a singular
* matrix). Gmin stepping fails at the cold corners after 20 s, so the operating point goes to
* source stepping at once; KLU halves the run against Sparse.
.option klu rshunt=1e10 gminsteps=0
.control
* tails at the operating point
op
let tail_min_v = 10
foreach k 1 2 3 4 5 6 7 8 9
  let vt = v(xdut.xr.xcore.xchain_xg{$k}_tail)
  if vt < tail_min_v
    let tail_min_v = vt
  end
end
let tail_drv_v = v(xdut.xr.xcore.xdrv_tail)
print tail_min_v tail_drv_v

* response, then exactly the mid-band point 10 MHz and the band edges 100 MHz and 5 GHz
save v(outp) v(outn) v(inp) v(inn) v(sp) v(xdut.xr.xcore.n0p) v(xdut.xr.xcore.n0n) v(xdut.xr.xcore.s9p) v(xdut.xr.xcore.s9n)
+ v(xdut.xr.xcore.xchain_n1p) v(xdut.xr.xcore.xchain_n1n) v(xdut.xr.xcore.xchain_n2p) v(xdut.xr.xcore.xchain_n2n)
+ v(xdut.xr.xcore.xchain_n3p) v(xdut.xr.xcore.xchain_n3n) v(xdut.xr.xcore.xchain_n4p) v(xdut.xr.xcore.xchain_n4n)
+ v(xdut.xr.xcore.xchain_n5p) v(xdut.xr.xcore.xchain_n5n) v(xdut.xr.xcore.xchain_n6p) v(xdut.xr.xcore.xchain_n6n)
+ v(xdut.xr.xcore.xchain_n7p) v(xdut.xr.xcore.xchain_n7n) v(xdut.xr.xcore.xchain_n8p) v(xdut.xr.xcore.xchain_n8n)
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach run 1 2 3
  if $run = 1
    ac dec 40 10 40e9
    set tag = main
  end
  if $run = 2
    * the mid-band point, then the band edges appended to the same file
    ac lin 1 10e6 10e6
    set tag = edges
  end
  if $run = 3
    * three points: ngspice 45 stops `ac lin 2` after its first point
    ac lin 3 100e6 5e9
    set appendwrite
    unset wr_vecnames
  end
  let vo = v(outp) - v(outn)
  let vi = v(inp) - v(inn)
  let ii = (v(sp) - v(inp)) / 50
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
  wrdata ac_{$tag}.txt vo vi ii n1 n2 n3 n4 n5 n6 n7 n8 n9 n10
end
.endc
.end
