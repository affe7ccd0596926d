Ruspeak trim bench: trim codes 0, 3 and 7 at the top level
* ==============================================================================
* trim.sp  supply current, gain and tail headroom per code
* ==============================================================================
.include $ROOT/cells/ruspeak.spice
.include $ROOT/benches/pins.inc

* source: 1 GHz small signal, 50 ohm a side at the input's common mode
vsp sp 0 dc {vdd} ac 0.5 0
vsn sn 0 dc {vdd} ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn iref pd trim0 trim1 trim2 vdd 0 ruspeak

* As in the ac bench: rshunt for the extraction's capacitive islands and source stepping at once.
.option klu rshunt=1e10 gminsteps=0
.csparam vdd_pin={vdd}

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) i(vdd)
+ xdut.xr.xcore.xchain_xg1_tail xdut.xr.xcore.xchain_xg2_tail xdut.xr.xcore.xchain_xg3_tail
+ xdut.xr.xcore.xchain_xg4_tail xdut.xr.xcore.xchain_xg5_tail xdut.xr.xcore.xchain_xg6_tail
+ xdut.xr.xcore.xchain_xg7_tail xdut.xr.xcore.xchain_xg8_tail xdut.xr.xcore.xchain_xg9_tail

* ---- codes 0, 3 and 7 ----------------------------------------------------------------
* Every analysis starts with no plot but const, and every figure with a sentinel that only a
* finished analysis overwrites, so a failed run leaves no stale value behind. A code whose runs
* did not all finish prints nothing.
set vsup = "$&vdd_pin"
set codes = ( 0 3 7 )
set oks = ( )
set idds = ( )
set vtails = ( )
set gains = ( )
foreach code $codes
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
  set ok = 1

  * supply current and the lowest tail of the nine cells
  destroy all
  op
  let idd = -1e9
  let idd = -i(vdd)*1000
  let vtail = 1e9
  let vtail = v(xdut.xr.xcore.xchain_xg1_tail)
  foreach k 2 3 4 5 6 7 8 9
    let vtail = min(vtail, v(xdut.xr.xcore.xchain_xg{$k}_tail))
  end
  if idd < -1e8
    set ok = 0
  end
  if vtail > 1e8
    set ok = 0
  end
  set idds = ( $idds $&idd )
  set vtails = ( $vtails $&vtail )

  * gain at 1 GHz
  destroy all
  ac lin 1 1e9 1e9
  let g = -1e9
  let g = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
  if g < -1e8
    set ok = 0
  end
  set gains = ( $gains $&g )

  set oks = ( $oks $ok )
end

* ---- figures ----------------------------------------------------------------------------
foreach j 1 2 3
  set code = $codes[$j]
  if $oks[$j] = 1
    let idd_c{$code}_ma = $idds[$j]
    let gain_c{$code}_db = $gains[$j]
    let vtail_min_c{$code}_mv = $vtails[$j] * 1000
    print idd_c{$code}_ma gain_c{$code}_db vtail_min_c{$code}_mv
  else
    echo "trim: code $code did not finish; its figures are not printed"
  end
end

* supply-current step from code 0 to code 3, and code 7 against code 3
if $oks[1] = 1
  if $oks[2] = 1
    let trim_step_0_to_3_ma = $idds[2] - $idds[1]
    print trim_step_0_to_3_ma
  end
end
if $oks[2] = 1
  if $oks[3] = 1
    let trim_top_diff_pct = 100 * abs($idds[3] - $idds[2]) / $idds[2]
    print trim_top_diff_pct
  end
end
.endc
.end
