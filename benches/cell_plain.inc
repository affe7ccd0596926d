* ==============================================================================
* cell_plain.inc  the study's plain cell, without active feedback
* ==============================================================================
.subckt gain_cell_plain inp inn outp outn lp ln ib vdd vss
+ wp=17.8u ngp=6 rl=5.12u ngt=16 cns=2.62u wr=1.5u

* loads
xrp lp outp vss rppd w=4u l={rl} b=0
xrn ln outn vss rppd w=4u l={rl} b=0

* input pair
xm1 outn inp tail vss sg13_lv_nmos w={wp} l=0.13u ng={ngp}
xm2 outp inn tail vss sg13_lv_nmos w={wp} l=0.13u ng={ngp}

* tail
xmt tail ib vss vss sg13_lv_nmos w={ngt*10u} l=0.3u ng={ngt}

* reference at the tail's depth
xmd rs ib vss vss sg13_lv_nmos w=10u l=0.3u ng=1
xr1 ib inp rs vss sg13_lv_nmos w={wr} l=0.13u ng=1
xr2 ib inn rs vss sg13_lv_nmos w={wr} l=0.13u ng=1

* Miller neutralisation
xcnp inp outp cap_cmim w={cns} l={cns}
xcnn inn outn cap_cmim w={cns} l={cns}
.ends gain_cell_plain
