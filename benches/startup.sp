Ruspeak startup bench: start-up after a supply ramp and after pd falls
* ==============================================================================
* startup.sp  bias master start-up and power-down current
* ==============================================================================
.include sg13g2_stdcell.spice
.include $ROOT/cells/ruspeak.spice

* supplies and pins
* Copy 1 sees the supply ramp from 0 in 1 us with pd low, copy 2 a supply that is up and pd
* falling at 1 us. Each counts its vdd pin only; iref comes from a source of its own.
vsup1 vdd1 0 pwl(0 0 1u {vdd})
vsup2 vdd2 0 {vdd}
vref vref 0 {vdd}
iiref1 vref iref1 100u
iiref2 vref iref2 100u
vpd1 pd1 0 0
vpd2 pd2 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vt01 t01 0 pwl(0 0 1u {vdd})
vt11 t11 0 pwl(0 0 1u {vdd})
vt2 t2 0 0
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}

* copy 1: trim code 3 pins follow the supply ramp
rsp1 vdd1 inp1 50
rsn1 vdd1 inn1 50
xdut1 inp1 inn1 outp1 outn1 iref1 pd1 t01 t11 t2 vdd1 0 ruspeak
rl1 outp1 outn1 100
cp1 outp1 0 100f
cn1 outn1 0 100f

* copy 2
rsp2 vdd2 inp2 50
rsn2 vdd2 inn2 50
xdut2 inp2 inn2 outp2 outn2 iref2 pd2 t0 t1 t2 vdd2 0 ruspeak
rl2 outp2 outn2 100
cp2 outp2 0 100f
cn2 outn2 0 100f

* KLU and reltol 5e-4 make the run 2.4 times shorter than Sparse at 1e-4; the settling time
* moved by 0.4 ns at tt.
.option method=gear reltol=5e-4 klu rshunt=1e12
.control
save i(vsup1) i(vsup2)
* 10 ns points: the settling time moved by 1.3 ns against 1 ns points at tt.
tran 10n 4u
let i1 = -i(vsup1)
let i2 = -i(vsup2)
meas tran i1fin avg i1 from=3.8u to=4u
meas tran i2fin avg i2 from=3.8u to=4u
meas tran i2pd avg i2 from=0.5u to=0.95u
let ipd_ua = i2pd * 1e6
print ipd_ua

* settling: the last time each current leaves 2 % of its final value
let e1 = abs(i1 - i1fin) / abs(i1fin)
let e2 = abs(i2 - i2fin) / abs(i2fin)
meas tran t1s when e1=0.02 cross=LAST
meas tran t2s when e2=0.02 cross=LAST
let settle1_us = (t1s - 1u) * 1e6
let settle2_us = (t2s - 1u) * 1e6
print settle1_us settle2_us
let settle_us = max(max(settle1_us, settle2_us), 0)
print settle_us
.endc
.end
