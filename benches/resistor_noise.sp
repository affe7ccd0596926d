Ruspeak resistor noise bench: thermal noise of the kit resistors in .noise
* ==============================================================================
* resistor_noise.sp  rppd and rhigh noise against 4kT/R
* ==============================================================================

* solver
* ngspice 45 stops .noise under KLU, so Sparse is set here, after any option that signoff adds.
.options sparse

* resistors alone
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
.endc
.end
