Ruspeak model bench: stage runs of the open chain
* ==============================================================================
* model_stages.sp  every stage's response and transfer, loop held open
* ==============================================================================
.include $ROOT/cells/ruspeak.spice
.include $ROOT/benches/pins.inc

* source: one differential EMF, 50 ohm a side at the input's common mode
vcm cm 0 dc {vdd}
vdm dm 0 dc 0 ac 1
esp sp cm dm 0 0.5
esn sn cm dm 0 -0.5
rsp sp inp 50
rsn sn inn 50

* The filter's two inputs both sit at the sense point's common mode, so the loop corrects
* nothing and a DC sweep reaches every stage's limit.
xdut inp inn outp outn iref pd trim0 trim1 trim2 sop son hold hold vdd 0 ruspeak_open
rholdp sop hold 1meg
rholdn son hold 1meg

* As in the ac bench: rshunt for the extraction's capacitive islands and source stepping at once.
* With a 1 Tohm shunt the operating point at ss_cold under the coil fault's coils did not converge
* in 14 minutes.
.option reltol=5e-4 klu rshunt=1e10 gminsteps=0
.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.xcore.n0p) v(xdut.xcore.n0n) v(xdut.xcore.s9p) v(xdut.xcore.s9n)
+ v(xdut.xcore.xchain_n1p) v(xdut.xcore.xchain_n1n) v(xdut.xcore.xchain_n2p) v(xdut.xcore.xchain_n2n)
+ v(xdut.xcore.xchain_n3p) v(xdut.xcore.xchain_n3n) v(xdut.xcore.xchain_n4p) v(xdut.xcore.xchain_n4n)
+ v(xdut.xcore.xchain_n5p) v(xdut.xcore.xchain_n5n) v(xdut.xcore.xchain_n6p) v(xdut.xcore.xchain_n6n)
+ v(xdut.xcore.xchain_n7p) v(xdut.xcore.xchain_n7n) v(xdut.xcore.xchain_n8p) v(xdut.xcore.xchain_n8n)
set wr_singlescale
set wr_vecnames
option numdgt=12

* stage boundaries: pins, term_in, nine cells, driver
foreach run 1 2 3
  if $run = 1
    ac dec 40 100e6 40e9
    set tag = ac
  end
  if $run = 2
    dc vdm 0 10e-3 50e-6
    set tag = fine
  end
  if $run = 3
    dc vdm 0 1.2 10e-3
    set tag = wide
  end
  let s0 = v(inp) - v(inn)
  let s1 = v(xdut.xcore.n0p) - v(xdut.xcore.n0n)
  let s2 = v(xdut.xcore.xchain_n1p) - v(xdut.xcore.xchain_n1n)
  let s3 = v(xdut.xcore.xchain_n2p) - v(xdut.xcore.xchain_n2n)
  let s4 = v(xdut.xcore.xchain_n3p) - v(xdut.xcore.xchain_n3n)
  let s5 = v(xdut.xcore.xchain_n4p) - v(xdut.xcore.xchain_n4n)
  let s6 = v(xdut.xcore.xchain_n5p) - v(xdut.xcore.xchain_n5n)
  let s7 = v(xdut.xcore.xchain_n6p) - v(xdut.xcore.xchain_n6n)
  let s8 = v(xdut.xcore.xchain_n7p) - v(xdut.xcore.xchain_n7n)
  let s9 = v(xdut.xcore.xchain_n8p) - v(xdut.xcore.xchain_n8n)
  let s10 = v(xdut.xcore.s9p) - v(xdut.xcore.s9n)
  let s11 = v(outp) - v(outn)
  wrdata stages_{$tag}.txt s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11
end

* common modes at balance
op
let c0 = (v(inp) + v(inn)) / 2
let c1 = (v(xdut.xcore.n0p) + v(xdut.xcore.n0n)) / 2
let c2 = (v(xdut.xcore.xchain_n1p) + v(xdut.xcore.xchain_n1n)) / 2
let c3 = (v(xdut.xcore.xchain_n2p) + v(xdut.xcore.xchain_n2n)) / 2
let c4 = (v(xdut.xcore.xchain_n3p) + v(xdut.xcore.xchain_n3n)) / 2
let c5 = (v(xdut.xcore.xchain_n4p) + v(xdut.xcore.xchain_n4n)) / 2
let c6 = (v(xdut.xcore.xchain_n5p) + v(xdut.xcore.xchain_n5n)) / 2
let c7 = (v(xdut.xcore.xchain_n6p) + v(xdut.xcore.xchain_n6n)) / 2
let c8 = (v(xdut.xcore.xchain_n7p) + v(xdut.xcore.xchain_n7n)) / 2
let c9 = (v(xdut.xcore.xchain_n8p) + v(xdut.xcore.xchain_n8n)) / 2
let c10 = (v(xdut.xcore.s9p) + v(xdut.xcore.s9n)) / 2
let c11 = (v(outp) + v(outn)) / 2
wrdata stages_cm.txt c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
.endc
.end
