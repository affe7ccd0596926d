* pins.inc: what every Ruspeak bench shares (included by the decks, not a block of the IP).
* Supply from {vdd} (the corner's), the reference current, trim code 3 (trim = 011: tails at
* 1.00 of nominal), pd low, and the specification's output load: 100 ohm differential
* plus 100 fF a side. The kit's standard cells serve the control logic's gate netlist.
.include sg13g2_stdcell.spice
vdd vdd 0 {vdd}
* reference current: 100 uA into the iref pin, drawn from the supply so that power counts it
iiref vdd iref 100u
vpd pd 0 0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0
rload outp outn 100
cloadp outp 0 100f
cloadn outn 0 100f
