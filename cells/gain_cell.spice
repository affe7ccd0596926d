* ==============================================================================
* gain_cell.spice  shunt-peaked CML gain stage with active feedback
* ==============================================================================
.subckt gain_cell inp inn outp outn lp ln ib vdd vss
+ wp=17.8u ngp=6 rl=5.12u ngt=16 cns=2.62u wf=1.24u wft=11.2u wr=1.5u

* loads
xrp lp outp vss rppd w=4u l={rl} b=0      ; 4 um matched unit, R = 260 rl / 4u + 17.5
xrn ln outn vss rppd w=4u l={rl} b=0

* input pair
xm1 outn inp tail vss sg13_lv_nmos w={wp} l=0.13u ng={ngp}   ; 45 uA/um a side at balance
xm2 outp inn tail vss sg13_lv_nmos w={wp} l=0.13u ng={ngp}

* active feedback
* Each output pulls current from the in-phase input node. The loop gain rises with the open-loop
* gain, so the cold and high-resistor corners trade their surplus gain for bandwidth.
xf1 inp outp ftail vss sg13_lv_nmos w={wf} l=0.13u ng=1     ; 7 % of the pair, same density
xf2 inn outn ftail vss sg13_lv_nmos w={wf} l=0.13u ng=1
xft ftail ib vss vss sg13_lv_nmos w={wft} l=0.3u ng=1       ; 7 % of the tail current

* tail
xmt tail ib vss vss sg13_lv_nmos w={ngt*10u} l=0.3u ng={ngt}   ; 10 um fingers at 10 uA/um, weak inversion

* reference at the tail's depth
* A copy of the pair scaled to the reference current holds the diode's drain where the
* pair's common source sits, at balance and with one side switched off, so the finger ratio holds
* where the tail is near triode.
xmd rs ib vss vss sg13_lv_nmos w=10u l=0.3u ng=1          ; one tail finger, 100 uA
xr1 ib inp rs vss sg13_lv_nmos w={wr} l=0.13u ng=1        ; 1.35 wp 100 uA / I: narrow, so wider for the pair's Vgs
xr2 ib inn rs vss sg13_lv_nmos w={wr} l=0.13u ng=1

* Miller neutralisation
xcnp inp outp cap_cmim w={cns} l={cns}    ; sized per cell in gain_chain
xcnn inn outn cap_cmim w={cns} l={cns}
.ends gain_cell
