* ==============================================================================
* offset_loop.spice  offset cancellation around the gain chain
* ==============================================================================
.subckt offset_loop sip sin injp injn ib vss

* filter
* The 20 kohm head pieces at the sense tap are in ruspeak_core. The capacitor floats between the
* legs, split into two halves of opposite orientation so that each leg carries one top and one
* bottom plate: the same differential time constant as two grounded capacitors from a quarter
* of the area.
xrfp sip fp vss rhigh w=0.5u l=728u b=0      ; 1456 squares, 2.36 Mohm in the kit's model
xrfn sin fn vss rhigh w=0.5u l=728u b=0
* Each half is four units of 28.85 um, the area of one 57.7 um plate, because the kit's generator
* draws a cap_cmim of at most 30 um a side.
xcfa1 fp fn cap_cmim w=28.85u l=28.85u       ; 5 pF a half, 10 pF in all: 2 R C = 47.5 us at tt
xcfa2 fp fn cap_cmim w=28.85u l=28.85u
xcfa3 fp fn cap_cmim w=28.85u l=28.85u
xcfa4 fp fn cap_cmim w=28.85u l=28.85u
xcfb1 fn fp cap_cmim w=28.85u l=28.85u
xcfb2 fn fp cap_cmim w=28.85u l=28.85u
xcfb3 fn fp cap_cmim w=28.85u l=28.85u
xcfb4 fn fp cap_cmim w=28.85u l=28.85u

* feedback pair
xmf1 injp fp ftail vss sg13_lv_nmos w=12u l=0.2u ng=4   ; loop gain 16.5 to 28 dB over corners (`loop`)
xmf2 injn fn ftail vss sg13_lv_nmos w=12u l=0.2u ng=4

* tail
xmt ftail ib vss vss sg13_lv_nmos w=40u l=0.3u ng=4     ; 0.4 mA from 100 uA
xmd ib ib vss vss sg13_lv_nmos w=10u l=0.3u ng=1
.ends offset_loop
