* ==============================================================================
* term_in.spice  50 ohm input termination and first stage
* ==============================================================================
.subckt term_in inp inn outp outn lp ln ib vdd vss wp=100u ngp=20 rl=1.92u

* termination
xtp vdd inp vss rppd w=10u l=1.65u b=0      ; 260 * 1.65 / 10 + 7 = 50 ohm, common mode at vdd
xtn vdd inn vss rppd w=10u l=1.65u b=0

* loads
xrp lp outp vss rppd w=4u l={rl} b=0        ; 142 ohm: 0.25 V drop with the loop's and cell 1's feedback current
xrn ln outn vss rppd w=4u l={rl} b=0

* input pair
xm1 outn inp tail vss sg13_lv_nmos w={wp} l=0.13u ng={ngp}   ; 15 uA/um for gm/Id near 12, W L = 13 um2 for offset
xm2 outp inn tail vss sg13_lv_nmos w={wp} l=0.13u ng={ngp}

* tail
* The gates sit at vdd, so the tail node stays near 0.5 V and a plain diode reference holds the ratio.
xmt tail ib vss vss sg13_lv_nmos w=300u l=0.3u ng=30     ; 30 fingers of the reference: 3 mA from 100 uA
xmd ib ib vss vss sg13_lv_nmos w=10u l=0.3u ng=1
.ends term_in
