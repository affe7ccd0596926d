* ==============================================================================
* coil.spice  lumped peaking coil with Q = 8 at 5 GHz
* ==============================================================================
* The kit has no inductor model, so this lumped L with its series R is the one element of the
* design that is not a kit device. The coils sit outside the drawn macro.
.subckt coil a b l=1n q=8
l1 a m {l}
r1 m b {6.283185307e9*5*l/q}   ; 2 pi 5 GHz l / q
.ends coil
