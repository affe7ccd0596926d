* coil: lumped peaking coil, kept outside the drawn core (specification: Q = 8, lumped).
* Ports: a b. Parameters: l (H), q (quality factor at 5 GHz).
* The series resistance is fixed at the value that gives Q = q at 5 GHz:
*   rs = 2 pi 5e9 l / q.
* The kit has no inductor model; this lumped L with series R is the coil model that the
* specification names, and it is the only element of the design that is not a kit device.
.subckt coil a b l=1n q=8
l1 a m {l}
r1 m b {6.283185307e9*5*l/q}
.ends coil
