Ruspeak out_driver output resistance bench: differential back-termination at 1 GHz
* ==============================================================================
* out_driver_rout.sp  differential output resistance of out_driver
* ==============================================================================
vdd vdd 0 {vdd}

* inputs balanced at the last cell's output level
vip inp 0 {vdd - 0.30}
vin inn 0 {vdd - 0.30}

* bias
iib vdd ib 100u

xdut inp inn outp outn ib vdd 0 out_driver

* pads
cpadp outp 0 100f
cpadn outn 0 100f

* test current into outp, out of outn
iinj outn outp dc 0 ac 1

.control
save v(outp) v(outn)
ac lin 3 0.5e9 1.5e9
let zr = real(v(outp) - v(outn))
meas ac rout_ohm find zr at=1e9
.endc
.end
