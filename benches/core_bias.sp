Ruspeak macro bias bench: every block's bias reference on the drawn macro alone
* ==============================================================================
* core_bias.sp  bias references of the macro at its operating point
* ==============================================================================
.include $ROOT/cells/coil.spice
.include $ROOT/cells/ruspeak.spice
vdd vdd 0 {vdd}

* pins as in the product, trim code 3
iiref vdd iref 100u
ven en 0 {vdd}
vth0 th0 0 {vdd}
vth1 th1 0 {vdd}
vth2 th2 0 {vdd}
rsp vdd inp 50
rsn vdd inn 50
rload outp outn 100
cloadp outp 0 100f
cloadn outn 0 100f

* the product's coils, and the loop closed as ruspeak closes it
xl0p vdd l0p coil l={lcoil0}
xl0n vdd l0n coil l={lcoil0}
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
xdut inp inn outp outn l0p l0n l1p l1n l2p l2n l3p l3n l4p l4n l5p l5n l6p l6n l7p l7n l8p l8n
+ l9p l9n sp sn sp sn iref en th0 th1 th2 vdd 0 ruspeak_core

* Each block's reference is a diode-connected finger fed by its own bias line: an open line
* leaves it near 0 V, a line shorted to the supply near vdd.
* As in the ac bench: rshunt for the extraction's capacitive islands and source stepping at once.
.option klu rshunt=1e10 gminsteps=0
.control
op
let vb = vector(12)
let vb[0] = v(xdut.ib_in)
let vb[1] = v(xdut.ib_g1)
let vb[2] = v(xdut.ib_g2)
let vb[3] = v(xdut.ib_g3)
let vb[4] = v(xdut.ib_g4)
let vb[5] = v(xdut.ib_g5)
let vb[6] = v(xdut.ib_g6)
let vb[7] = v(xdut.ib_g7)
let vb[8] = v(xdut.ib_g8)
let vb[9] = v(xdut.ib_g9)
let vb[10] = v(xdut.ib_drv)
let vb[11] = v(xdut.ib_ofc)
let bias_min_mv = vecmin(vb) * 1000
let bias_max_mv = vecmax(vb) * 1000
let idd_ma = -i(vdd) * 1000
print bias_min_mv bias_max_mv idd_ma
.endc
.end
