Ruspeak trim bench: trim codes 0, 3 and 7 at the top level (review R11)
* Same pins as every bench; the trim sources are altered in turn. For each code it prints the
* supply current (idd_cK_ma), the 1 GHz differential gain (gain_cK_db) and the limited swing
* (swing_cK_mvppd: a 500 MHz square wave of 10 mVppd at the pins, 30 ps edges; the output's
* mean over 0.4 ns late in the last high half-period minus that of the last low one; a DC
* input would be cancelled by the offset loop). trim_step_min_ma is the smaller of the two supply-current steps 0 -> 3 -> 7
* (positive when the tails grow with the code).
.include $ROOT/cells/gain_chain.spice
.include $ROOT/cells/ruspeak.spice
.include $ROOT/benches/pins.inc
vsp sp 0 dc {vdd} ac 0.5 0
vsn sn 0 dc {vdd} ac 0.5 180
* the square wave starts from zero differential, so .op stores no offset in the loop (review R7)
vdi dp sp dc 0 pwl(0 0 0.475n 0 0.525n 0.005 1.475n 0.005 1.525n -0.005 2.475n -0.005 2.525n 0.005) r=0.525n
vdn sn2 sn dc 0 pwl(0 0 0.475n 0 0.525n -0.005 1.475n -0.005 1.525n 0.005 2.475n 0.005 2.525n -0.005) r=0.525n
rsp dp inp 50
rsn sn2 inn 50
xdut inp inn outp outn iref pd trim0 trim1 trim2 vdd 0 ruspeak
.option method=gear reltol=1e-4
.control
save v(outp) v(outn) v(inp) v(inn) i(vdd) v(vdd)
let vdd_v = 1.2
op
let vdd_v = v(vdd)
set vsup = "$&vdd_v"
foreach code 0 3 7
  if $code = 0
    alter vtrim0 dc = 0
    alter vtrim1 dc = 0
    alter vtrim2 dc = 0
  end
  if $code = 3
    alter vtrim0 dc = $vsup
    alter vtrim1 dc = $vsup
    alter vtrim2 dc = 0
  end
  if $code = 7
    alter vtrim0 dc = $vsup
    alter vtrim1 dc = $vsup
    alter vtrim2 dc = $vsup
  end
  op
  let idd = -i(vdd) * 1000
  set idd_$code = "$&idd"
  ac lin 1 1e9 1e9
  let g = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
  set g_$code = "$&g"
  tran 2p 6.5n
  let vo = v(outp) - v(outn)
  meas tran vhi avg vo from=5.0n to=5.4n
  meas tran vlo avg vo from=6.0n to=6.4n
  set vhi_$code = "$&vhi"
  set vlo_$code = "$&vlo"
end
let idd_c0_ma = $idd_0
let idd_c3_ma = $idd_3
let idd_c7_ma = $idd_7
let gain_c0_db = $g_0
let gain_c3_db = $g_3
let gain_c7_db = $g_7
let swing_c0_mvppd = ($vhi_0 - $vlo_0) * 1000
let swing_c3_mvppd = ($vhi_3 - $vlo_3) * 1000
let swing_c7_mvppd = ($vhi_7 - $vlo_7) * 1000
let trim_step_min_ma = min(idd_c3_ma - idd_c0_ma, idd_c7_ma - idd_c3_ma)
print idd_c0_ma idd_c3_ma idd_c7_ma gain_c0_db gain_c3_db gain_c7_db
print swing_c0_mvppd swing_c3_mvppd swing_c7_mvppd trim_step_min_ma
.endc
.end
