Ruspeak chain-alone bench: the drawn gain_chain with its coils and a lumped load
* ==============================================================================
* chain_alone.sp  the chain alone, gain and -3 dB bandwidth
* ==============================================================================
* Source 50 ohm a side at vdd - 0.25 V, the gain cells' input level; 100 uA from an ideal
* source into each ib pin; on each coil port the product's coil from vdd (lcoil1..5 of
* cells/ruspeak.spice); 150 fF a side for the driver's input and the loop's sense.
* Figures: gain_db (1 GHz) and bw_ghz (upper -3 dB point against 1 GHz).
.include $ROOT/cells/coil.spice
.include $ROOT/cells/ruspeak.spice
vdd vdd 0 {vdd}
vsp sp 0 dc {vdd - 0.25} ac 0.5 0
vsn sn 0 dc {vdd - 0.25} ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* bias
ib1 vdd ib1 100u
ib2 vdd ib2 100u
ib3 vdd ib3 100u
ib4 vdd ib4 100u
ib5 vdd ib5 100u

* coils
xl1p vdd l1p coil l={lcoil1}
xl1n vdd l1n coil l={lcoil1}
xl2p vdd l2p coil l={lcoil2}
xl2n vdd l2n coil l={lcoil2}
xl3p vdd l3p coil l={lcoil3}
xl3n vdd l3n coil l={lcoil3}
xl4p vdd l4p coil l={lcoil4}
xl4n vdd l4n coil l={lcoil4}
xl5p vdd l5p coil l={lcoil5}
xl5n vdd l5n coil l={lcoil5}

* load
cloadp outp 0 150f
cloadn outn 0 150f

xdut inp inn outp outn l1p l1n l2p l2n l3p l3n l4p l4n l5p l5n ib1 ib2 ib3 ib4 ib5 vdd 0 gain_chain

.control
save v(outp) v(outn) v(inp) v(inn)
ac dec 100 1e8 1e11
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_db find gain at=1e9
let edge = gain_db - 3
meas ac f3_hz when gain=edge fall=1
let bw_ghz = f3_hz / 1e9
print bw_ghz
.endc
.end
