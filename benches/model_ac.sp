Ruspeak model bench: small-signal response of the fitted model chain
* ==============================================================================
* model_ac.sp  the Verilog-A chain's response, as the ac bench
* ==============================================================================

* source: 50 ohm a side at the input's common mode
vsp sp 0 dc {vdd} ac 0.5 0
vsn sn 0 dc {vdd} ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xmodel inp inn outp outn ruspeak_model

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach run 1 2 3
  if $run = 1
    ac dec 40 10e6 40e9
    set tag = main
  end
  if $run = 2
    * the mid-band point, then the band edges appended to the same file
    ac lin 1 10e6 10e6
    set tag = edges
  end
  if $run = 3
    * three points: ngspice 45 stops `ac lin 2` after its first point
    ac lin 3 100e6 5e9
    set appendwrite
    unset wr_vecnames
  end
  let vo = v(outp) - v(outn)
  let vi = v(inp) - v(inn)
  wrdata model_{$tag}.txt vo vi
end
.endc
.end
