* ==============================================================================
* gain_cell_af.spice  gain stage with active feedback, study candidate
* ==============================================================================
.subckt gain_cell_af inp inn outp outn lp ln ib vdd vss
+ wp=33u ngp=10 rl=2.19u wt=300u ngt=30 wr=2.2u cns=3.7u wf=1.7u wft=15u cw=10f

* loads
xrp lp outp vss rppd w=4u l={rl} b=0
xrn ln outn vss rppd w=4u l={rl} b=0

* input pair
xm1 outn inp tail vss sg13_lv_nmos w={wp} l=0.13u ng={ngp}
xm2 outp inn tail vss sg13_lv_nmos w={wp} l=0.13u ng={ngp}

* feedback pair
* Each output pulls current from the input node in phase with it, which splits the two poles
* of the driving node and this node into a complex pair (active feedback).
xf1 inp outp ftail vss sg13_lv_nmos w={wf} l=0.13u ng=1   ; wp wf/wp: the feedback share of gm
xf2 inn outn ftail vss sg13_lv_nmos w={wf} l=0.13u ng=1
xft ftail ib vss vss sg13_lv_nmos w={wft} l=0.3u ng=1     ; same density as the tail fingers

* tail
xmt tail ib vss vss sg13_lv_nmos w={wt} l=0.3u ng={ngt}

* reference at the tail's depth
xmd rs ib vss vss sg13_lv_nmos w=10u l=0.3u ng=1
xmr ib cm rs vss sg13_lv_nmos w={wr} l=0.13u ng=1
xsp inp cm vss rhigh w=0.5u l=7.35u b=0
xsn inn cm vss rhigh w=0.5u l=7.35u b=0

* Miller neutralisation
xcnp inp outp cap_cmim w={cns} l={cns}
xcnn inn outn cap_cmim w={cns} l={cns}

* wire estimate
xcwp outp vss cparasitic c={cw}
xcwn outn vss cparasitic c={cw}
.ends gain_cell_af
