bias_tree block bench: operating point, trim codes, power-down current, start-up
* signoff supplies the models, the temperature, the cells and the parameter vdd.
* Every output is loaded with the using block's diode (sg13_lv_nmos 2u/0.3u) behind a 0 V ammeter.
* iref is a 100 uA ideal current source from its own supply, so idd counts the vdd pin only.
* Figures (uA, us): i_in_ua ... i_ofc_ua, idd_ua at code 3; trim0_ratio_min/max and
* trim7_ratio_min/max (output over its code 3 value, every output); trim_step_min_pct (smallest
* step of ib_g1 from code 0 to 7, percent of nominal: > 0 means monotonic); idd_off_ua (en = 0);
* settle_ramp_us (supply ramp 0 -> vdd in 1 us, en tied to the supply), settle_en_us (en rises at
* 1 us, supply up), settle_us the worse of the two: time after the event from which the vdd current
* stays within 2 % of its final value (taken at 6 us); startup_ramp_err_pct and startup_en_err_pct
* compare that final value with the operating point's idd_ua (a master stuck at zero shows there).

.param t0=1 t1=1 t2=1 t3=0 t4=0 t5=0 t6=0
* supply and enable waveforms: va = vdd at t = 0 (0 for the ramp), ea/eb = en at t = 0 / 1 us
.param va=1 ea=1 eb=1
.csparam vdd_c={vdd}

vvdd vdd 0 dc {vdd} pwl(0 {vdd*va} 1u {vdd} 10 {vdd})
vsupi supi 0 dc {vdd}
iiref supi iref dc 100u
ven ens 0 dc {vdd} pwl(0 {vdd*ea*va} 1u {vdd*eb} 1.002u {vdd} 10 {vdd})
ren ens en 1k
vth0 ts0 0 {vdd*t0}
vth1 ts1 0 {vdd*t1}
vth2 ts2 0 {vdd*t2}
vth3 ts3 0 {vdd*t3}
vth4 ts4 0 {vdd*t4}
vth5 ts5 0 {vdd*t5}
vth6 ts6 0 {vdd*t6}
rth0 ts0 th0 1k
rth1 ts1 th1 1k
rth2 ts2 th2 1k
rth3 ts3 th3 1k
rth4 ts4 th4 1k
rth5 ts5 th5 1k
rth6 ts6 th6 1k

xdut iref en th0 th1 th2 th3 th4 th5 th6 ib_in ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_drv ib_ofc vdd 0 bias_tree

* loads: the using blocks' diodes
vm_in ib_in l_in 0
vm_g1 ib_g1 l_g1 0
vm_g2 ib_g2 l_g2 0
vm_g3 ib_g3 l_g3 0
vm_g4 ib_g4 l_g4 0
vm_g5 ib_g5 l_g5 0
vm_drv ib_drv l_drv 0
vm_ofc ib_ofc l_ofc 0
xd_in l_in l_in 0 0 sg13_lv_nmos w=2u l=0.3u ng=1
xd_g1 l_g1 l_g1 0 0 sg13_lv_nmos w=2u l=0.3u ng=1
xd_g2 l_g2 l_g2 0 0 sg13_lv_nmos w=2u l=0.3u ng=1
xd_g3 l_g3 l_g3 0 0 sg13_lv_nmos w=2u l=0.3u ng=1
xd_g4 l_g4 l_g4 0 0 sg13_lv_nmos w=2u l=0.3u ng=1
xd_g5 l_g5 l_g5 0 0 sg13_lv_nmos w=2u l=0.3u ng=1
xd_drv l_drv l_drv 0 0 sg13_lv_nmos w=2u l=0.3u ng=1
xd_ofc l_ofc l_ofc 0 0 sg13_lv_nmos w=2u l=0.3u ng=1

.option method=gear reltol=1e-4

.control
set num_threads=1
* ---- operating point at code 3
op
let i_in_ua = i(vm_in)*1e6
let i_g1_ua = i(vm_g1)*1e6
let i_g2_ua = i(vm_g2)*1e6
let i_g3_ua = i(vm_g3)*1e6
let i_g4_ua = i(vm_g4)*1e6
let i_g5_ua = i(vm_g5)*1e6
let i_drv_ua = i(vm_drv)*1e6
let i_ofc_ua = i(vm_ofc)*1e6
let idd_ua = -i(vvdd)*1e6
let v_g1_load = v(ib_g1)
let v_drv_load = v(ib_drv)
print i_in_ua i_g1_ua i_g2_ua i_g3_ua i_g4_ua i_g5_ua i_drv_ua i_ofc_ua idd_ua v_g1_load v_drv_load
set iddop = $&idd_ua
* code 3 currents kept in shell variables (vectors do not outlive their plot)
set c3in = $&i_in_ua
set c3g1 = $&i_g1_ua
set c3g2 = $&i_g2_ua
set c3g3 = $&i_g3_ua
set c3g4 = $&i_g4_ua
set c3g5 = $&i_g5_ua
set c3drv = $&i_drv_ua
set c3ofc = $&i_ofc_ua

* ---- trim: codes 0 to 7; smallest step of ib_g1; every output over its code 3 value at 0 and 7
set prev = 0
set stepmin = 1000
foreach code 0 1 2 3 4 5 6 7
  alterparam t0=0
  alterparam t1=0
  alterparam t2=0
  alterparam t3=0
  alterparam t4=0
  alterparam t5=0
  alterparam t6=0
  if $code > 0
    alterparam t0=1
  end
  if $code > 1
    alterparam t1=1
  end
  if $code > 2
    alterparam t2=1
  end
  if $code > 3
    alterparam t3=1
  end
  if $code > 4
    alterparam t4=1
  end
  if $code > 5
    alterparam t5=1
  end
  if $code > 6
    alterparam t6=1
  end
  reset
  op
  let cur = i(vm_g1)*1e6
  if $code > 0
    let st = 100*(cur - $prev)/$c3g1
    if st < $stepmin
      set stepmin = $&st
    end
  end
  set prev = $&cur
  if $code = 0 or $code = 7
    let r = vector(8)
    let r[0] = i(vm_in)*1e6/$c3in
    let r[1] = i(vm_g1)*1e6/$c3g1
    let r[2] = i(vm_g2)*1e6/$c3g2
    let r[3] = i(vm_g3)*1e6/$c3g3
    let r[4] = i(vm_g4)*1e6/$c3g4
    let r[5] = i(vm_g5)*1e6/$c3g5
    let r[6] = i(vm_drv)*1e6/$c3drv
    let r[7] = i(vm_ofc)*1e6/$c3ofc
    let rmin = vecmin(r)
    let rmax = vecmax(r)
    set rmin$code = $&rmin
    set rmax$code = $&rmax
  end
end
let trim0_ratio_min = $rmin0
let trim0_ratio_max = $rmax0
let trim7_ratio_min = $rmin7
let trim7_ratio_max = $rmax7
let trim_step_min_pct = $stepmin
print trim0_ratio_min trim0_ratio_max trim7_ratio_min trim7_ratio_max trim_step_min_pct

* ---- power-down: en = 0, code 3
alterparam t0=1
alterparam t1=1
alterparam t2=1
alterparam t3=0
alterparam t4=0
alterparam t5=0
alterparam t6=0
alterparam ea=0
alterparam eb=0
reset
alter ven dc=0
op
let idd_off_ua = -i(vvdd)*1e6
print idd_off_ua
alter ven dc=$&vdd_c

* ---- start-up 1: supply ramps 0 -> vdd in 1 us, en tied to the supply
alterparam va=0
alterparam ea=1
alterparam eb=1
reset
save vvdd#branch
tran 2n 6u
let idd = -i(vvdd)
let ifin = idd[length(idd)-1]
let bad = abs(idd - ifin) gt (0.02*ifin)
let tlast = vecmax(bad*time)
let settle_ramp_us = (tlast - 1e-6)*1e6
if settle_ramp_us < 0
  let settle_ramp_us = 0
end
let idd_final_ramp_ua = ifin*1e6
let startup_ramp_err_pct = 100*abs(idd_final_ramp_ua - $iddop)/$iddop
print settle_ramp_us idd_final_ramp_ua startup_ramp_err_pct
set s1 = $&settle_ramp_us

* ---- start-up 2: supply up, en rises at 1 us
alterparam va=1
alterparam ea=0
alterparam eb=0
reset
tran 2n 6u
let idd = -i(vvdd)
let ifin = idd[length(idd)-1]
let bad = abs(idd - ifin) gt (0.02*ifin)
let tlast = vecmax(bad*time)
let settle_en_us = (tlast - 1e-6)*1e6
if settle_en_us < 0
  let settle_en_us = 0
end
let idd_final_en_ua = ifin*1e6
let startup_en_err_pct = 100*abs(idd_final_en_ua - $iddop)/$iddop
print settle_en_us idd_final_en_ua startup_en_err_pct
let settle_us = settle_en_us
if $s1 > settle_en_us
  let settle_us = $s1
end
print settle_us
.endc
.end
