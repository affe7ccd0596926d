* ==============================================================================
* pins.inc  supply, reference, static pins and output load of every bench
* ==============================================================================
.include sg13g2_stdcell.spice
vdd vdd 0 {vdd}

* reference current from the supply, so that power counts it
iiref vdd iref 100u

* pd low, trim code 3
vpd pd 0 0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0

* output load
rload outp outn 100
cloadp outp 0 100f
cloadn outn 0 100f
