bias_tree block bench: master, Vgs/R branch, blend, trim, power-down and start-up
* ==============================================================================
* bias_tree.sp  bias block alone, outputs into their blocks' references
* ==============================================================================
* The @ device probes read the schematic: once the block is drawn, run with --schematic.

.param t0=1 t1=1 t2=1
.param ni=5 nv=5
.csparam ni_units={ni} nv_units={nv}
.param vs={vdd}
* supply at t = 0 (share of vs), en at t = 0 and after 1 us (share of the supply)
.param va=1 ea=1 eb=1

* ---- supplies and controls -------------------------------------------------------
vvdd vdd 0 dc {vs} pwl(0 {vs*va} 1u {vs} 10 {vs})
vsupi supi 0 dc {vs}
iiref supi iref dc 100u
ven ens 0 dc {vs*eb} pwl(0 {vs*va*ea} 1u {vs*ea} 1.002u {vs*eb} 10 {vs*eb})
ren ens en 1k
vth0 ts0 0 {vs*t0}
vth1 ts1 0 {vs*t1}
vth2 ts2 0 {vs*t2}
rth0 ts0 th0 1k
rth1 ts1 th1 1k
rth2 ts2 th2 1k

xdut iref en th0 th1 th2 ib_in ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6 ib_g7 ib_g8 ib_g9
+ ib_drv ib_ofc vdd 0 bias_tree ni={ni} nv={nv}

* ---- loads: one 10u/0.3u diode finger for term_in, driver and loop ---------------
vm_in ib_in l_in 0
vm_drv ib_drv l_drv 0
vm_ofc ib_ofc l_ofc 0
xd_in l_in l_in 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd_drv l_drv l_drv 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd_ofc l_ofc l_ofc 0 0 sg13_lv_nmos w=10u l=0.3u ng=1

* ---- loads: the gain cells' reference, diode finger under a pair replica ----------
* The replica's gate sits at the cells' input common mode, 0.89 V at 1.2 V.
vcm cm 0 {vs-0.31}
vm_g1 ib_g1 l_g1 0
vm_g2 ib_g2 l_g2 0
vm_g3 ib_g3 l_g3 0
vm_g4 ib_g4 l_g4 0
vm_g5 ib_g5 l_g5 0
vm_g6 ib_g6 l_g6 0
vm_g7 ib_g7 l_g7 0
vm_g8 ib_g8 l_g8 0
vm_g9 ib_g9 l_g9 0
xd_g1 s_g1 l_g1 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd_g2 s_g2 l_g2 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd_g3 s_g3 l_g3 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd_g4 s_g4 l_g4 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd_g5 s_g5 l_g5 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd_g6 s_g6 l_g6 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd_g7 s_g7 l_g7 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd_g8 s_g8 l_g8 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd_g9 s_g9 l_g9 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xr_g1 l_g1 cm s_g1 0 sg13_lv_nmos w=2.2u l=0.13u ng=1
xr_g2 l_g2 cm s_g2 0 sg13_lv_nmos w=2.2u l=0.13u ng=1
xr_g3 l_g3 cm s_g3 0 sg13_lv_nmos w=2.2u l=0.13u ng=1
xr_g4 l_g4 cm s_g4 0 sg13_lv_nmos w=2.2u l=0.13u ng=1
xr_g5 l_g5 cm s_g5 0 sg13_lv_nmos w=2.2u l=0.13u ng=1
xr_g6 l_g6 cm s_g6 0 sg13_lv_nmos w=2.2u l=0.13u ng=1
xr_g7 l_g7 cm s_g7 0 sg13_lv_nmos w=2.2u l=0.13u ng=1
xr_g8 l_g8 cm s_g8 0 sg13_lv_nmos w=2.2u l=0.13u ng=1
xr_g9 l_g9 cm s_g9 0 sg13_lv_nmos w=2.2u l=0.13u ng=1

.option method=gear reltol=1e-4

.control
set num_threads=1
set outs = ( in g1 g2 g3 g4 g5 g6 g7 g8 g9 drv ofc )

* ---- operating point, code 3 -------------------------------------------------------
op
let i_master_ua = @n.xdut.xm1.nsg13_lv_nmos[ids]*1e6
let i_master_m2_ua = @n.xdut.xm2.nsg13_lv_nmos[ids]*1e6
let gm_id_m1 = @n.xdut.xm1.nsg13_lv_nmos[gm]/@n.xdut.xm1.nsg13_lv_nmos[ids]
let i_vgsr_ua = @n.xdut.xv2.nsg13_lv_nmos[ids]*1e6
let v_vgsr_mv = v(xdut.vr)*1e3
let i_rail_ua = @n.xdut.xmrb.nsg13_lv_pmos[ids]*1e6
let idd_ua = -i(vvdd)*1e6
let v_g1_load = v(ib_g1)
let v_in_load = v(ib_in)
let v_startup_mv = v(xdut.x)*1e3
let v_startup_vgsr_mv = v(xdut.y)*1e3
print i_master_ua i_master_m2_ua gm_id_m1 i_vgsr_ua v_vgsr_mv i_rail_ua idd_ua
print v_g1_load v_in_load v_startup_mv v_startup_vgsr_mv

* ---- blend: rail pb in units of each branch ------------------------------------------
* The rail is 20 - ni - nv master units, nv Vgs/R units and ni iref units of 5 uA at tt, so
* the three unit currents give the rail of any other blend at this corner.
let i_unit_master_ua = @n.xdut.xsm.nsg13_lv_nmos[ids]*1e6/(20 - ni_units - nv_units)
let i_unit_vgsr_ua = @n.xdut.xsv.nsg13_lv_nmos[ids]*1e6/nv_units
let i_unit_iref_ua = @n.xdut.xsi.nsg13_lv_nmos[ids]*1e6/ni_units
print i_unit_master_ua i_unit_vgsr_ua i_unit_iref_ua

* ---- trim codes 0 to 3: every output at 0 and 3, smallest step of ib_g1 ---------------
set prev = 0
set stepmin = 1000
set l0 = ( )
set l3 = ( )
foreach code 0 1 2 3
  alterparam t0=0
  alterparam t1=0
  alterparam t2=0
  if $code > 0
    alterparam t0=1
  end
  if $code > 1
    alterparam t1=1
  end
  if $code > 2
    alterparam t2=1
  end
  reset
  op
  let cur = i(vm_g1)*1e6
  if $code > 0
    let st = cur - $prev
    if st < $stepmin
      set stepmin = $&st
    end
  end
  set prev = $&cur
  foreach o $outs
    let c = i(vm_{$o})*1e6
    if $code = 0
      set l0 = ( $l0 $&c )
    end
    if $code = 3
      set l3 = ( $l3 $&c )
    end
  end
end
let r0 = vector(12)
let k = 0
foreach o $outs
  let kk = k + 1
  set j = $&kk
  let i_{$o}_c0_ua = $l0[$j]
  let i_{$o}_c3_ua = $l3[$j]
  print i_{$o}_c0_ua i_{$o}_c3_ua
  let r0[k] = $l0[$j]/$l3[$j]
  let k = k + 1
end
let trim0_ratio_min = vecmin(r0)
let trim0_ratio_max = vecmax(r0)
* smallest step of ib_g1 over its code 3 current: 5 % per leg
let trim_step_min_pct = 100*$stepmin/$l3[2]
print trim0_ratio_min trim0_ratio_max trim_step_min_pct

* ---- power-down: en = 0 --------------------------------------------------------------
alterparam eb=0
reset
op
let idd_off_ua = -i(vvdd)*1e6
let i_off_max_ua = 0
foreach o $outs
  let c = abs(i(vm_$o))*1e6
  if c > i_off_max_ua
    let i_off_max_ua = c
  end
end
print idd_off_ua i_off_max_ua
alterparam eb=1

* ---- start-up from zero current at 1.14 V and 1.26 V --------------------------------
* Ramp: the supply rises 0 -> vs in 1 us with en tied to it. Enable: the supply is up and
* en rises at 1 us. The master's and the Vgs/R branch's currents at 8 us are compared with the
* operating point at the same supply; settling is the last time the supply current is more than
* 2 % off its value at 8 us.
set settle_worst = 0
set err_worst = 0
set verr_worst = 0
foreach sup 114 126
  let vsup = $sup/100
  alterparam vs=$&vsup
  alterparam va=1
  alterparam ea=1
  reset
  op
  let im = @n.xdut.xm1.nsg13_lv_nmos[ids]
  set imop = $&im
  let iv = @n.xdut.xv2.nsg13_lv_nmos[ids]
  set ivop = $&iv
  let id = -i(vvdd)
  set idop = $&id
  foreach case 1 2
    if $case = 1
      set name = ramp
      alterparam va=0
      alterparam ea=1
    else
      set name = en
      alterparam va=1
      alterparam ea=0
    end
    reset
    save vvdd#branch @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xv2.nsg13_lv_nmos[ids] xdut.x xdut.y
    tran 4n 8u
    let idd = -i(vvdd)
    let ifin = idd[length(idd)-1]
    let imt = @n.xdut.xm1.nsg13_lv_nmos[ids]
    let imfin = imt[length(imt)-1]
    let ivt = @n.xdut.xv2.nsg13_lv_nmos[ids]
    let ivfin = ivt[length(ivt)-1]
    let bad = abs(idd - ifin) gt (0.02*ifin)
    let tl = vecmax(bad*time)
    let settle = (tl - 1e-6)*1e6
    if settle < 0
      let settle = 0
    end
    let err = 100*abs(imfin - $imop)/$imop
    let verr = 100*abs(ivfin - $ivop)/$ivop
    let errdd = 100*abs(ifin - $idop)/$idop
    let xv = v(xdut.x)
    let xfin = xv[length(xv)-1]*1e3
    let yv = v(xdut.y)
    let yfin = yv[length(yv)-1]*1e3
    set tag = {$name}_{$sup}
    let su_{$tag}_i_master_ua = imfin*1e6
    let su_{$tag}_i_master_op_ua = $imop*1e6
    let su_{$tag}_master_err_pct = err
    let su_{$tag}_i_vgsr_ua = ivfin*1e6
    let su_{$tag}_i_vgsr_op_ua = $ivop*1e6
    let su_{$tag}_vgsr_err_pct = verr
    let su_{$tag}_idd_err_pct = errdd
    let su_{$tag}_settle_us = settle
    let su_{$tag}_v_startup_mv = xfin
    let su_{$tag}_v_startup_vgsr_mv = yfin
    print su_{$tag}_i_master_ua su_{$tag}_i_master_op_ua su_{$tag}_master_err_pct
    print su_{$tag}_i_vgsr_ua su_{$tag}_i_vgsr_op_ua su_{$tag}_vgsr_err_pct
    print su_{$tag}_idd_err_pct su_{$tag}_settle_us su_{$tag}_v_startup_mv su_{$tag}_v_startup_vgsr_mv
    if settle > $settle_worst
      set settle_worst = $&settle
    end
    if err > $err_worst
      set err_worst = $&err
    end
    if verr > $verr_worst
      set verr_worst = $&verr
    end
  end
end
let settle_us = $settle_worst
let startup_master_err_pct = $err_worst
let startup_vgsr_err_pct = $verr_worst
print settle_us startup_master_err_pct startup_vgsr_err_pct
.endc
.end
