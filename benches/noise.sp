Ruspeak noise bench: output and input-referred noise, kit resistor noise
* ==============================================================================
* noise.sp  noise of the whole chain and of the kit resistors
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

* kit resistors alone
* Each is held at 10 mV and its short-circuit noise current is read through a 1 ohm
* transresistance, so that the device's own capacitance drops out. The 2 Mohm rhigh body is not
* used because at 1 GHz its end capacitance makes its port noise that of its contacts, 15 to 19
* times 4kT/R.
vrp rp 0 dc 10m ac 1
xrp rp 0 0 rppd w=4u l=5.12u b=0       ; a gain cell's load
hrp rpo 0 vrp 1
vrh rh 0 dc 10m ac 1
xrh rh 0 0 rhigh w=0.5u l=7.35u b=0    ; the offset loop's 20 kohm piece
hrh rho 0 vrh 1
btk tk 0 v=temper+273.15

.control
* resistors and temperature at the operating point
op
let r_rppd = v(rp) / abs(i(vrp))
let r_rhigh = v(rh) / abs(i(vrh))
let kt4 = 4 * 1.380649e-23 * v(tk)
set r_rppd = "$&r_rppd"
set r_rhigh = "$&r_rhigh"
set kt4 = "$&kt4"

* resistor noise at 1 GHz, over 4kT/R
noise v(rpo) vrp lin 1 1e9 1e9
let rppd_noise_ratio = onoise_spectrum^2 * $r_rppd / $kt4
print rppd_noise_ratio
noise v(rho) vrh lin 1 1e9 1e9
let rhigh_noise_ratio = onoise_spectrum^2 * $r_rhigh / $kt4
print rhigh_noise_ratio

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
