Ruspeak noise bench: output and input-referred noise of the chain
* ==============================================================================
* noise.sp  noise of the whole chain
* ==============================================================================
.include $ROOT/cells/ruspeak.spice
.include $ROOT/benches/pins.inc

* solver
* ngspice 45 stops .noise under KLU, so Sparse is set here, after any option that signoff adds.
.options sparse

* source: one differential source, 50 ohm a side at the input's common mode
* The source's resistors are noiseless (noisy=0) because their noise belongs to the stage that
* drives the pins, so the figures hold the chain's own noise, its termination included.
vd d 0 dc 0 ac 1
esp sp vdd d 0 0.5
esn sn vdd d 0 -0.5
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0
xdut inp inn outp outn iref pd trim0 trim1 trim2 vdd 0 ruspeak

.control
* chain noise, then exactly 1 GHz and 7.5 GHz
* The noise runs come before the save list, which would leave their plots empty.
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(outp, outn) vd dec 40 10e3 20e9
* A swept .noise leaves its integrated plot current: the spectra are in the one before it.
setplot previous
wrdata noise_main.txt onoise_spectrum
* three points, as the ac sweep below
noise v(outp, outn) vd lin 3 1e9 7.5e9
setplot previous
wrdata noise_edges.txt onoise_spectrum

* chain response over the same frequencies
save v(outp) v(outn) v(inp) v(inn)
foreach run 1 2
  if $run = 1
    ac dec 40 10e3 20e9
    set tag = main
  else
    * three points: ngspice 45 stops `ac lin 2` after its first point
    ac lin 3 1e9 7.5e9
    set tag = edges
  end
  let vo = v(outp) - v(outn)
  let vi = v(inp) - v(inn)
  wrdata ac_{$tag}.txt vo vi
end
.endc
.end
