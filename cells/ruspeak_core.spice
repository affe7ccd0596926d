* ==============================================================================
* ruspeak_core.spice  every analog block of the amplifier, the drawn macro
* ==============================================================================
.include term_in.spice
.include gain_chain.spice
.include out_driver.spice
.include offset_loop.spice
.include bias_tree.spice

.subckt ruspeak_core inp inn outp outn
+ l0p l0n l1p l1n l2p l2n l3p l3n l4p l4n l5p l5n l6p l6n l7p l7n l8p l8n l9p l9n
+ sop son sip sin iref en th0 th1 th2 vdd vss

* bias
xbias iref en th0 th1 th2 ib_in ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6 ib_g7 ib_g8 ib_g9
+ ib_drv ib_ofc vdd vss bias_tree

* signal path
xin inp inn n0p n0n l0p l0n ib_in vdd vss term_in
xchain n0p n0n s9p s9n l1p l1n l2p l2n l3p l3n l4p l4n l5p l5n l6p l6n l7p l7n l8p l8n l9p l9n
+ ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6 ib_g7 ib_g8 ib_g9 vdd vss gain_chain
xdrv s9p s9n outp outn ib_drv vdd vss out_driver

* sense taps
* Each head piece sits at the driver's input, so the last cell's node carries only its near end;
* the pins sop and son are its far end, and the long bodies start at sip and sin.
xrsp s9p sop vss rhigh w=0.5u l=7.35u b=0    ; 20 kohm
xrsn s9n son vss rhigh w=0.5u l=7.35u b=0

* offset loop
xofc sip sin n0p n0n ib_ofc vss offset_loop
.ends ruspeak_core
