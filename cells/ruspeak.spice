* ruspeak_open / ruspeak: top level of the 10 Gb/s limiting post-amplifier. .included by the benches.
* Ports: inp inn outp outn iref pd trim0 trim1 trim2 vdd vss
*   inp, inn    input pins, 50 ohm to vdd each (CML input, common mode vdd)
*   outp, outn  output pins, 50 ohm back-terminated, for 100 ohm differential and 100 fF a side
*   iref        reference current from the bench, 100 uA into the pin
*   pd          power-down (1: every tail off, outputs at vdd); trim0..2: tail trim code
* Signal path: term_in -> gain_chain (gain cells 1..5) -> out_driver; offset_loop senses
* gain cell 5 and subtracts at term_in's outputs. ctrl decodes pd and trim for bias_tree.
* Peaking coils (lumped, Q = 8 at 5 GHz, outside the drawn core), m = 3.1:
*   L = (R + Rcoil)^2 C / 3.1, C = 1 / (2 pi R f3) from the unpeaked stage's own -3 dB point
*   measured in the whole chain at tt: benches/coils.sp prints C, the fitted L and the m that
*   each coil below sets (3.08 to 3.14 at tt; the rows coil_m_min and coil_m_max hold it).
* The coil values are global parameters so that the coil-sizing bench reads the values in use.
.param lcoil0=0.300n lcoil1=1.459n lcoil2=1.288n lcoil3=0.986n lcoil4=0.734n lcoil5=0.635n
.subckt ruspeak_open inp inn outp outn iref pd trim0 trim1 trim2 sop son sip sin vdd vss
+ l0={lcoil0} l1={lcoil1} l2={lcoil2} l3={lcoil3} l4={lcoil4} l5={lcoil5} lscale=1
* logic: pd, trim -> en, th0..6 (gate netlist of rtl/ruspeak_ctrl.sv on the kit's cells)
xctrl pd trim0 trim1 trim2 en th0 th1 th2 th3 th4 th5 th6 vdd vss ctrl
* bias: weak-inversion master blended with iref for term_in and the cells, iref mirrors for
* driver and loop
xbias iref en th0 th1 th2 th3 th4 th5 th6 ib_in ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6 ib_g7 ib_g8
+ ib_drv ib_ofc vdd vss bias_tree
* ib_g6 to ib_g8 wait for cells 6 to 8: each into one 10 um / 0.3 um diode finger
xdg6 ib_g6 ib_g6 vss vss sg13_lv_nmos w=10u l=0.3u ng=1
xdg7 ib_g7 ib_g7 vss vss sg13_lv_nmos w=10u l=0.3u ng=1
xdg8 ib_g8 ib_g8 vss vss sg13_lv_nmos w=10u l=0.3u ng=1
* input termination and first stage (4 mA): node R 100 ohm, C 92 fF -> 0.300 nH
xin inp inn a1p a1n l0p l0n ib_in vdd vss term_in
xl0p vdd l0p coil l={l0*lscale}
xl0n vdd l0n coil l={l0*lscale}
* the drawn core: five tapered gain cells
xcore a1p a1n sop son l1p l1n l2p l2n l3p l3n l4p l4n l5p l5n ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 vdd vss gain_chain
* cell 1: R 232 ohm, C 80 fF -> 1.459 nH; cell 2: R 199 ohm, C 97 fF -> 1.288 nH
* cell 3: R 155 ohm, C 123 fF -> 0.986 nH; cell 4: R 116 ohm, C 163 fF -> 0.734 nH
* cell 5: R 87 ohm, C 250 fF (driver input and loop sense) -> 0.635 nH
xl1p vdd l1p coil l={l1*lscale}
xl1n vdd l1n coil l={l1*lscale}
xl2p vdd l2p coil l={l2*lscale}
xl2n vdd l2n coil l={l2*lscale}
xl3p vdd l3p coil l={l3*lscale}
xl3n vdd l3n coil l={l3*lscale}
xl4p vdd l4p coil l={l4*lscale}
xl4n vdd l4n coil l={l4*lscale}
xl5p vdd l5p coil l={l5*lscale}
xl5n vdd l5n coil l={l5*lscale}
* output driver, 10 mA from the iref mirror
xdrv sop son outp outn ib_drv vdd vss out_driver
* the sense point (cell 5's output, also the driver's input) is the port pair sop/son and
* the loop's input is sip/sin, so that the loop bench can break the loop there; ruspeak below
* joins them.
* offset cancellation: sense cell 5's output, inject at term_in's output
xofc sip sin a1p a1n ib_ofc vdd vss offset_loop
.ends ruspeak_open

* ruspeak: the product, with the offset loop closed. lscale scales every coil (1 in the
* product; the coil-sizing bench sets it near 0 to measure the unpeaked nodes).
.subckt ruspeak inp inn outp outn iref pd trim0 trim1 trim2 vdd vss lscale=1
xr inp inn outp outn iref pd trim0 trim1 trim2 s6p s6n s6p s6n vdd vss ruspeak_open lscale={lscale}
.ends ruspeak
