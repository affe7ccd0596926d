* ==============================================================================
* gain_cell.spice  shunt-peaked NMOS CML gain stage
* ==============================================================================
.subckt gain_cell inp inn outp outn lp ln ib vdd vss
+ wp=33u ngp=10 rl=2.19u wt=300u ngt=30 wr=2.2u cns=3.7u

* loads
xrp lp outp vss rppd w=4u l={rl} b=0       ; 4 um matched unit in every cell, R = 260 rl / 4u + 17.5
xrn ln outn vss rppd w=4u l={rl} b=0

* input pair
xm1 outn inp tail vss sg13_lv_nmos w={wp} l=0.13u ng={ngp}
xm2 outp inn tail vss sg13_lv_nmos w={wp} l=0.13u ng={ngp}

* tail
xmt tail ib vss vss sg13_lv_nmos w={wt} l=0.3u ng={ngt}   ; 10 um fingers at 10 uA/um, weak inversion for 0.1 V of Vds

* reference at the tail's depth
* The diode's drain is held at the tail's voltage by a replica of one pair device at the pair's
* current density, so the finger ratio holds where the tail sits near triode.
xmd rs ib vss vss sg13_lv_nmos w=10u l=0.3u ng=1        ; one tail finger
xmr ib cm rs vss sg13_lv_nmos w={wr} l=0.13u ng=1       ; wp (ib / half tail): same Vgs as the pair
xsp inp cm vss rhigh w=0.5u l=7.35u b=0                 ; input common mode, 20 kohm a side: 1 % of the load
xsn inn cm vss rhigh w=0.5u l=7.35u b=0

* Miller neutralisation
xcnp inp outp cap_cmim w={cns} l={cns}
xcnn inn outn cap_cmim w={cns} l={cns}
.ends gain_cell
