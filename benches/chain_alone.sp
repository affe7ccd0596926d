Ruspeak chain-alone bench: the drawn gain_chain with its coils and the output driver as its load
* ==============================================================================
* chain_alone.sp  the chain alone, gain and -3 dB bandwidth
* ==============================================================================
.include $ROOT/cells/coil.spice
.include $ROOT/cells/out_driver.spice
.include $ROOT/cells/ruspeak.spice
vdd vdd 0 {vdd}

* source at the gain cells' input level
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
ib6 vdd ib6 100u
ib7 vdd ib7 100u
ib8 vdd ib8 100u
ib9 vdd ib9 100u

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
xl6p vdd l6p coil l={lcoil6}
xl6n vdd l6n coil l={lcoil6}
xl7p vdd l7p coil l={lcoil7}
xl7n vdd l7n coil l={lcoil7}
xl8p vdd l8p coil l={lcoil8}
xl8n vdd l8n coil l={lcoil8}
xl9p vdd l9p coil l={lcoil9}
xl9n vdd l9n coil l={lcoil9}

* load: the output driver into 50 ohm a side
ibd vdd ibd 100u
xdrv outp outn dp dn ibd vdd 0 out_driver
rdp vdd dp 50
rdn vdd dn 50

xdut inp inn outp outn l1p l1n l2p l2n l3p l3n l4p l4n l5p l5n l6p l6n l7p l7n l8p l8n l9p l9n
+ ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 vdd 0 gain_chain

.control
save v(outp) v(outn) v(inp) v(inn)
ac dec 100 1e6 1e11
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_db find gain at=10e6
let edge = gain_db - 3
meas ac f3_hz when gain=edge fall=1
let bw_ghz = f3_hz / 1e9
print bw_ghz
.endc
.end
