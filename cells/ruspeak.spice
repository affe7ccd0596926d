* ==============================================================================
* ruspeak.spice  top level of the limiting post-amplifier
* ==============================================================================

* peaking coils
* Global parameters, so that the coil bench reads the values in use. Each is sized for
* m = (R + Rcoil)^2 C / L = 3.1 on its node's whole C at tt, extracted macro (benches/coils.sp).
.param lcoil0=0.567n lcoil1=1.631n lcoil2=1.633n lcoil3=1.663n lcoil4=1.670n
+      lcoil5=1.201n lcoil6=0.887n lcoil7=0.728n lcoil8=0.481n lcoil9=0.716n

* The loop bench breaks the offset loop between the sense taps' far ends (sop, son) and the
* filter's input (sip, sin); ruspeak below joins them.
.subckt ruspeak_open inp inn outp outn iref pd trim0 trim1 trim2 sop son sip sin vdd vss lscale=1

* logic
xctrl pd trim0 trim1 trim2 en th0 th1 th2 vdd vss ctrl

* macro
xcore inp inn outp outn l0p l0n l1p l1n l2p l2n l3p l3n l4p l4n l5p l5n l6p l6n l7p l7n l8p l8n
+ l9p l9n sop son sip sin iref en th0 th1 th2 vdd vss ruspeak_core

* coils
xl0p vdd l0p coil l={lcoil0*lscale}
xl0n vdd l0n coil l={lcoil0*lscale}
xl1p vdd l1p coil l={lcoil1*lscale}
xl1n vdd l1n coil l={lcoil1*lscale}
xl2p vdd l2p coil l={lcoil2*lscale}
xl2n vdd l2n coil l={lcoil2*lscale}
xl3p vdd l3p coil l={lcoil3*lscale}
xl3n vdd l3n coil l={lcoil3*lscale}
xl4p vdd l4p coil l={lcoil4*lscale}
xl4n vdd l4n coil l={lcoil4*lscale}
xl5p vdd l5p coil l={lcoil5*lscale}
xl5n vdd l5n coil l={lcoil5*lscale}
xl6p vdd l6p coil l={lcoil6*lscale}
xl6n vdd l6n coil l={lcoil6*lscale}
xl7p vdd l7p coil l={lcoil7*lscale}
xl7n vdd l7n coil l={lcoil7*lscale}
xl8p vdd l8p coil l={lcoil8*lscale}
xl8n vdd l8n coil l={lcoil8*lscale}
xl9p vdd l9p coil l={lcoil9*lscale}
xl9n vdd l9n coil l={lcoil9*lscale}
.ends ruspeak_open

* lscale scales every coil: 1 in the product, near 0 in the coil bench's unpeaked run.
.subckt ruspeak inp inn outp outn iref pd trim0 trim1 trim2 vdd vss lscale=1
xr inp inn outp outn iref pd trim0 trim1 trim2 sp sn sp sn vdd vss ruspeak_open lscale={lscale}
.ends ruspeak
