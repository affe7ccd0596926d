* ==============================================================================
* out_driver.spice  CML output driver, 50 ohm back-terminated
* ==============================================================================
.subckt out_driver inp inn outp outn ib vdd vss

* back-termination
xrp vdd outp vss rppd w=10u l=1.65u b=0      ; 260 * 1.65 / 10 + 7 = 50 ohm
xrn vdd outn vss rppd w=10u l=1.65u b=0

* switching pair
xm1 outn inp tail vss sg13_lv_nmos w=80u l=0.13u ng=16   ; 56 uA/um: steers 9 mA fully from the last cell's swing
xm2 outp inn tail vss sg13_lv_nmos w=80u l=0.13u ng=16

* tail
xmt tail ib vss vss sg13_lv_nmos w=900u l=0.3u ng=90       ; 90 fingers of the reference: 9 mA, 450 mVppd switched

* reference at the tail's depth
xmd rs ib vss vss sg13_lv_nmos w=10u l=0.3u ng=1
xr1 ib inp rs vss sg13_lv_nmos w=1.25u l=0.13u ng=1        ; 1.4 x 80 um 100 uA / 9 mA: narrow, so wider for the pair's Vgs
xr2 ib inn rs vss sg13_lv_nmos w=1.25u l=0.13u ng=1
.ends out_driver
