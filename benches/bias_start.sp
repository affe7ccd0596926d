Ruspeak bias start bench: bias_tree alone starting after a supply ramp and after en rises
* ==============================================================================
* bias_start.sp  bias tree start-up into its consumers' references
* ==============================================================================

* ---- supplies and controls -------------------------------------------------------
* Copy 1 sees the supply ramp from 0 in 1 us with en and th0 th1 following it, copy 2 a
* supply that is up and en rising at 1 us. Each counts its own vdd pin; iref comes from a
* source of its own. Trim code 3 (th0 th1 high, th2 low).
vsup1 vdd1 0 pwl(0 0 1u {vdd})
vsup2 vdd2 0 {vdd}
vref vref 0 {vdd}
iiref1 vref iref1 100u
iiref2 vref iref2 100u
ven1 en1 0 pwl(0 0 1u {vdd})
ven2 en2 0 pwl(0 0 1u 0 1.001u {vdd})
vhi1 hi1 0 pwl(0 0 1u {vdd})
vhi2 hi2 0 {vdd}
vlow low 0 0

* ---- copy 1: supply ramp ---------------------------------------------------------
xdut1 iref1 en1 hi1 hi1 low
+ a_in a_g1 a_g2 a_g3 a_g4 a_g5 a_g6 a_g7 a_g8 a_g9 a_drv a_ofc vdd1 0 bias_tree
* loads: each consumer's reference diode, as xmd in term_in
xa_in a_in a_in 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xa_g1 a_g1 a_g1 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xa_g2 a_g2 a_g2 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xa_g3 a_g3 a_g3 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xa_g4 a_g4 a_g4 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xa_g5 a_g5 a_g5 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xa_g6 a_g6 a_g6 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xa_g7 a_g7 a_g7 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xa_g8 a_g8 a_g8 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xa_g9 a_g9 a_g9 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xa_drv a_drv a_drv 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xa_ofc a_ofc a_ofc 0 0 sg13_lv_nmos w=10u l=0.3u ng=1

* ---- copy 2: en rising -----------------------------------------------------------
xdut2 iref2 en2 hi2 hi2 low
+ b_in b_g1 b_g2 b_g3 b_g4 b_g5 b_g6 b_g7 b_g8 b_g9 b_drv b_ofc vdd2 0 bias_tree
* loads
xb_in b_in b_in 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xb_g1 b_g1 b_g1 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xb_g2 b_g2 b_g2 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xb_g3 b_g3 b_g3 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xb_g4 b_g4 b_g4 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xb_g5 b_g5 b_g5 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xb_g6 b_g6 b_g6 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xb_g7 b_g7 b_g7 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xb_g8 b_g8 b_g8 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xb_g9 b_g9 b_g9 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xb_drv b_drv b_drv 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xb_ofc b_ofc b_ofc 0 0 sg13_lv_nmos w=10u l=0.3u ng=1

* The extracted block lists every finger as a device of its own, many carrying nA, and
* the default abstol of 1 pA kept ngspice iterating for over 30 minutes at each corner;
* 100 pA is still 1e-5 of the 2 % window on the supply current. KLU and reltol 5e-4, as in
* the product's start-up bench, take a sixth off the run and move the settling time by under 2 ns.
.option method=gear reltol=5e-4 abstol=1e-10 klu rshunt=1e10
.control
save i(vsup1) i(vsup2)
tran 1n 4u
let i1 = -i(vsup1)
let i2 = -i(vsup2)
meas tran i1fin avg i1 from=3.8u to=4u
meas tran i2fin avg i2 from=3.8u to=4u
let idd1_ua = i1fin * 1e6
let idd2_ua = i2fin * 1e6
print idd1_ua idd2_ua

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
