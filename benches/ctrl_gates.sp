Ruspeak ctrl_gates bench: the control logic on the kit's cells through every code and pd
* ==============================================================================
* ctrl_gates.sp  gate netlist of ctrl, every trim code and pd
* ==============================================================================
* Twelve 20 ns slots, every output sampled 2 ns before a slot ends; a sample is right within
* 10 % of its rail (en = !pd, th[i] = !pd & min(trim, 3) > i).
*   slot   0  1  2  3  4  5  6  7  8  9 10 11
*   pd     1  1  0  0  0  0  0  0  0  0  1  1
*   trim   7  5  0  1  2  3  4  5  6  7  7  0
* The logic is static, so ideal sources behind 1 kohm stand for the pins' drivers.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/ctrl.spice

vvdd vdd 0 {vdd}

* pins, each behind 1 kohm
vpd  pd_s    0 pwl(0n {vdd} 40n {vdd} 40.1n 0 200n 0 200.1n {vdd})
vt0  trim0_s 0 pwl(0n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd}
+ 120n {vdd} 120.1n 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0 180n 0 180.1n {vdd} 220n {vdd} 220.1n 0)
vt1  trim1_s 0 pwl(0n {vdd} 20n {vdd} 20.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd}
+ 220n {vdd} 220.1n 0)
vt2  trim2_s 0 pwl(0n {vdd} 40n {vdd} 40.1n 0 120n 0 120.1n {vdd} 220n {vdd} 220.1n 0)
rpd  pd_s    pd    1k
rt0  trim0_s trim0 1k
rt1  trim1_s trim1 1k
rt2  trim2_s trim2 1k

xctrl pd trim0 trim1 trim2 en th0 th1 th2 vdd 0 ctrl

* loads: the bias switch gates that each output drives, about 10 fF a pin
cen en  0 10f
c0  th0 0 10f
c1  th1 0 10f
c2  th2 0 10f

.control
tran 20p 240n
compose pdexp   values 1 1 0 0 0 0 0 0 0 0 1 1
compose codeexp values 7 5 0 1 2 3 4 5 6 7 7 0
let vsup = -1
meas tran vsup find v(vdd) at=10n
let nerr = 0
let nbad = 0
let slot = 0
while slot lt 12
  let tsamp = (slot + 1) * 20n - 2n
  let pdx = pdexp[slot]
  let code = codeexp[slot]
  let j = 0
  foreach out en th0 th1 th2
    if j eq 0
      let want = 1 - pdx
    else
      let want = (1 - pdx) * (code gt (j - 1))
    end
    let vo = -1
    meas tran vo find v($out) at=$&tsamp
    let good = want * (vo gt 0.9 * vsup) + (1 - want) * (abs(vo) lt 0.1 * vsup)
    if good eq 0
      let nerr = nerr + 1
      echo "ctrl_gates: slot $&slot $out = $&vo V, expected $&want"
    end
    let j = j + 1
  end
  let slot = slot + 1
end
* supply current with pd = 1; a failed meas leaves -1, which fails the check below
let ilk0 = -1
let ilk11 = -1
meas tran ilk0 avg i(vvdd) from=10n to=19n
meas tran ilk11 avg i(vvdd) from=230n to=239n
let ileak = -1e9 * (ilk0 lt ilk11) * ilk0 - 1e9 * (ilk0 ge ilk11) * ilk11
if vsup le 0
  echo "ctrl_gates: supply not measured"
  quit 1
end
echo "ctrl_errors = $&nerr"
echo "ctrl_ileak_pd_na = $&ileak"
.endc
.end
