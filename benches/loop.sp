Ruspeak loop bench: offset-loop gain and phase margin by double injection (Middlebrook)
* The loop is broken where gain cell 5's output (sop/son, low impedance, the drive side)
* meets the loop's rhigh input (sip/sin, high impedance, the load side), on ruspeak_open.
* Both legs are probed in antiphase, so T comes from differential quantities (review R6).
* Copy 1, voltage injection: vx = v(sop) - v(son) (drive side), vy = v(sip) - v(sin) (load).
* Copy 2, current injection into the joint: ix = current out of the drive side, iy = current
*   into the load side, both in the drive -> load direction, differential (p minus n).
* python3 -m ruspeak.post loop: T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -vx/vy, Ti = -ix/iy;
* prints pm_deg, t0_db and fc_khz. Inputs sit at the source's level through 50 ohm.
.include $ROOT/cells/gain_chain.spice
.include $ROOT/cells/ruspeak.spice
.include $ROOT/benches/pins.inc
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
