* ==============================================================================
* offset_loop.spice  offset cancellation around the gain chain
* ==============================================================================
.subckt offset_loop senp senn injp injn ib vdd vss

* filter
* The capacitor floats between the legs: the same differential time constant as two grounded
* capacitors from a quarter of the area. Each resistor starts with a short 20 kohm piece, so that
* the model's end capacitance of the long body (about 25 fF, lumped at its ends) sits behind it and
* not on the last cell's output, as the distributed body does.
xrsp senp sp vss rhigh w=0.5u l=7.35u b=0    ; 20 kohm
xrsn senn sn vss rhigh w=0.5u l=7.35u b=0
xrfp sp fp vss rhigh w=0.5u l=728u b=0       ; 1456 squares: 2.0 Mohm a side with the piece above
xrfn sn fn vss rhigh w=0.5u l=728u b=0
xcf fp fn cap_cmim w=81.6u l=81.6u           ; 10 pF: 2 R C = 40 us

* feedback pair
xmf1 injp fp ftail vss sg13_lv_nmos w=12u l=0.2u ng=4   ; loop gain 16.5 to 28 dB over corners (`loop`)
xmf2 injn fn ftail vss sg13_lv_nmos w=12u l=0.2u ng=4

* tail
xmt ftail ib vss vss sg13_lv_nmos w=40u l=0.3u ng=4     ; 0.4 mA from 100 uA
xmd ib ib vss vss sg13_lv_nmos w=10u l=0.3u ng=1
.ends offset_loop
