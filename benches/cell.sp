Ruspeak cell study: one loaded gain cell, plain and with active feedback
* ==============================================================================
* cell.sp  loaded-cell study over density, load drop and tail current
* ==============================================================================
.include $ROOT/cells/gain_cell.spice
.include $ROOT/benches/cell_plain.inc

* ---- study point ---------------------------------------------------------------
* cur tail current (A), jd pair density per side at balance (A/m), vr load drop at balance (V),
* kt tail current scale, cnf neutralising cap per pair width (F/m), fbr feedback share
.param cur=3m jd=45 vr=0.28 kt=1 cnf=0.6n fbr=0.07 lc=1p lca=1p

* ---- sizes from the study point ------------------------------------------------
.param wp={cur/(2*jd)} ngp={2*max(1, nint(wp/6.6u))}
.param rpl={vr/(cur/2)} rlp={(rpl - 17.5)/260*4u}
.param raf={vr/(cur*(1 + fbr)/2)} rla={(raf - 17.5)/260*4u}
.param ngt={nint(cur/100u)} wr={1.35*wp*100u/cur}
.param cns={sqrt(cnf*wp/1.5m)} wf={fbr*wp} wft={fbr*cur/10}

vdd vdd 0 {vdd}
vcm cm 0 {vdd - vr}
vip ip cm dc 0 ac 0.5
vin in cm dc 0 ac -0.5

* plain cell: driver, cell under test, load (the study's candidate without feedback)
i1a vdd b1a {100u*kt}
i1b vdd b1b {100u*kt}
i1c vdd b1c {100u*kt}
x1a ip in a1p a1n l1ap l1an b1a vdd 0 gain_cell_plain wp={wp} ngp={ngp} rl={rlp} ngt={ngt} wr={wr} cns={cns}
x1b a1p a1n o1p o1n l1bp l1bn b1b vdd 0 gain_cell_plain wp={wp} ngp={ngp} rl={rlp} ngt={ngt} wr={wr} cns={cns}
x1c o1p o1n q1p q1n l1cp l1cn b1c vdd 0 gain_cell_plain wp={wp} ngp={ngp} rl={rlp} ngt={ngt} wr={wr} cns={cns}
xl1ap vdd l1ap coil l={lc}
xl1an vdd l1an coil l={lc}
xl1bp vdd l1bp coil l={lc}
xl1bn vdd l1bn coil l={lc}
xl1cp vdd l1cp coil l={lc}
xl1cn vdd l1cn coil l={lc}

* active-feedback cell, the product's gain_cell: driver, cell under test, load
i2a vdd b2a {100u*kt}
i2b vdd b2b {100u*kt}
i2c vdd b2c {100u*kt}
x2a ip in a2p a2n l2ap l2an b2a vdd 0 gain_cell wp={wp} ngp={ngp} rl={rla} ngt={ngt} wr={wr} cns={cns} wf={wf} wft={wft}
x2b a2p a2n o2p o2n l2bp l2bn b2b vdd 0 gain_cell wp={wp} ngp={ngp} rl={rla} ngt={ngt} wr={wr} cns={cns} wf={wf} wft={wft}
x2c o2p o2n q2p q2n l2cp l2cn b2c vdd 0 gain_cell wp={wp} ngp={ngp} rl={rla} ngt={ngt} wr={wr} cns={cns} wf={wf} wft={wft}
xl2ap vdd l2ap coil l={lca}
xl2an vdd l2an coil l={lca}
xl2bp vdd l2bp coil l={lca}
xl2bn vdd l2bn coil l={lca}
xl2cp vdd l2cp coil l={lca}
xl2cn vdd l2cn coil l={lca}

* load resistors at this corner
vr1 r1 0 dc 1
xr1 r1 r1x 0 rppd w=4u l={rlp} b=0
vr1x r1x 0 0
xr2 r1 r2x 0 rppd w=4u l={rla} b=0
vr2x r2x 0 0

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach jv 45 58
  foreach rv 35 30 28 22
    * unpeaked, nominal tail: each cell's whole node C, then its coil for m = 3.1
    alterparam jd=$jv
    alterparam vr=0.$rv
    alterparam kt=1
    alterparam lc=1p
    alterparam lca=1p
    reset
    op
    let rp = 1/i(vr1x)
    let ra = 1/i(vr2x)
    set rpv = $&rp
    set rav = $&ra
    ac dec 40 1e8 1e11
    let hp = (v(o1p) - v(o1n))/(v(a1p) - v(a1n))
    let ha = (v(o2p) - v(o2n))/(v(a2p) - v(a2n))
    wrdata cell_u_{$jv}_{$rv}.txt hp ha
    let gp = db(hp)
    let ga = db(ha)
    meas ac gp0 find gp at=1e8
    meas ac ga0 find ga at=1e8
    let thp = gp0 - 3.0103
    let tha = ga0 - 3.0103
    meas ac f3p when gp=thp fall=1
    meas ac f3a when ga=tha fall=1
    let rp = $rpv
    let ra = $rav
    let cp = 1/(2*pi*rp*f3p)
    let ca = 1/(2*pi*ra*f3a)
    let lp = rp*rp*cp/3.1
    let la = ra*ra*ca/3.1
    repeat 30
      let lp = (rp + 2*pi*5e9*lp/8)^2*cp/3.1
      let la = (ra + 2*pi*5e9*la/8)^2*ca/3.1
    end
    let lp_nh = lp*1e9
    let la_nh = la*1e9
    echo "coil_p_j{$jv}_r{$rv}_nh = $&lp_nh"
    echo "coil_a_j{$jv}_r{$rv}_nh = $&la_nh"
    alterparam lc=$&lp
    alterparam lca=$&la

    * peaked, tail current from 0.6 to 1.6 of nominal
    foreach kv 6 8 10 12 14 16
      let kk = $kv/10
      alterparam kt=$&kk
      reset
      op
      let tvp = v(x1b.tail)
      let tva = v(x2b.tail)
      echo "tailv_p_j{$jv}_r{$rv}_k{$kv} = $&tvp"
      echo "tailv_a_j{$jv}_r{$rv}_k{$kv} = $&tva"
      ac dec 40 1e7 1e11
      let hp = (v(o1p) - v(o1n))/(v(a1p) - v(a1n))
      let ha = (v(o2p) - v(o2n))/(v(a2p) - v(a2n))
      wrdata cell_p_{$jv}_{$rv}_{$kv}.txt hp ha
    end
  end
end
.endc
.end
