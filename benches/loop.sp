Ruspeak loop bench: offset-loop gain and phase margin by double injection
* ==============================================================================
* loop.sp  offset-loop gain by Middlebrook double injection
* ==============================================================================
.include $ROOT/cells/ruspeak.spice
.include $ROOT/benches/pins.inc

* The loop is broken between the last cell's output (sop, son: the low-impedance drive side) and
* the filter's input (sip, sin). Both legs are injected in antiphase, so T comes from
* differential quantities: T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -vx / vy, Ti = -ix / iy.

* copy 1: voltage injection
rsp vdd inp 50
rsn vdd inn 50
xdut inp inn outp outn iref pd trim0 trim1 trim2 sop son sip sin vdd 0 ruspeak_open
vinjp sip sop dc 0 ac 0.5 0
vinjn sin son dc 0 ac 0.5 180
* copy 2: current injection (its own inputs, reference current and load)
rsp2 vdd inp2 50
rsn2 vdd inn2 50
iiref2 vdd iref2 100u
rload2 outp2 outn2 100
cloadp2 outp2 0 100f
cloadn2 outn2 0 100f
xdut2 inp2 inn2 outp2 outn2 iref2 pd trim0 trim1 trim2 sop2 son2 sip2 sin2 vdd 0 ruspeak_open
vmxp sop2 jp 0
vmyp jp sip2 0
vmxn son2 jn 0
vmyn jn sin2 0
iinjp 0 jp dc 0 ac 0.5 0
iinjn 0 jn dc 0 ac 0.5 180
* The extracted macro holds metal islands joined to the circuit by capacitance alone: rshunt
* gives each a 10 Gohm path (KLU takes 1 Tohm beside the mirrors' off nodes for a singular
* matrix). Gmin stepping fails at the cold corners after 20 s, so the operating point goes to
* source stepping at once; KLU halves the run against Sparse.
.option klu rshunt=1e10 gminsteps=0
.control
save v(sop) v(son) v(sip) v(sin) i(vmxp) i(vmyp) i(vmxn) i(vmyn)
ac dec 20 1 1e10
let vx = v(sop) - v(son)
let vy = v(sip) - v(sin)
let ix = i(vmxp) - i(vmxn)
let iy = i(vmyp) - i(vmyn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop_v.txt vy vx
wrdata loop_i.txt iy ix
.endc
.end
