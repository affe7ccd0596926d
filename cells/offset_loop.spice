* offset_loop: offset cancellation. Senses the last gain cell's output through an rhigh and
* floating cap_cmim low-pass, and a short feedback pair subtracts the offset at term_in's
* output. Ports: senp senn injp injn ib vdd vss.
*   senp, senn  gain_cell 5's outputs (in phase with the input).
*   injp, injn  term_in's outputs: the pair's drains; negative feedback because the gate on
*               the filtered senp pulls current from injp.
*   ib          the bias tree's iref mirror, 100 uA at code 3; tail 10 x = 1 mA.
* Loop gain T = gm_fb R_term A(term out -> sense), R_term 100 ohm, A about 30 dB: the loop
* bench gives T = 13.3 (22.5 dB) at tt. The filter pole is the loop's only low-frequency pole:
*   fL = (1 + T) / (2 pi 2 R C), 2 R C = 2 x 2.0 Mohm x 10 pF = 40 us, designed for T up to 20
*   (85 kHz); the ac bench gives 47 kHz at tt and 102 kHz at ff_cold (group delay
*   fL / (2 pi f^2) = 0.75 ps at 100 MHz for 47 kHz, review R8).
.subckt offset_loop senp senn injp injn ib vdd vss
* filter resistors: rhigh 0.5 um x 735 um = 1470 squares x 1360 ohm = 2.0 Mohm a side
xrfp senp fp vss rhigh w=0.5u l=735u b=0
xrfn senn fn vss rhigh w=0.5u l=735u b=0
* floating filter capacitor: cap_cmim 81.6 um x 81.6 um = 10 pF between the legs (a quarter
* of the area of two grounded capacitors for the same differential time constant)
xcf fp fn cap_cmim w=81.6u l=81.6u
* feedback pair: short (L = 0.2 um) and narrow (W = 12 um, 4 fingers) so it adds an estimated
* 10 to 15 fF to term_in's outputs; 42 uA/um at 0.5 mA a side gives gm near 4 mS. Its own offset is
* divided by the forward gain to the sense point.
xmf1 injp fp ftail vss sg13_lv_nmos w=12u l=0.2u ng=4
xmf2 injn fn ftail vss sg13_lv_nmos w=12u l=0.2u ng=4
* tail: 10 fingers of the diode's 10 um / 0.3 um finger (10 uA/um, low Vdsat like the cells'): 1 mA
xmt ftail ib vss vss sg13_lv_nmos w=100u l=0.3u ng=10
* local diode for the bias tree's 100 uA
xmd ib ib vss vss sg13_lv_nmos w=10u l=0.3u ng=1
.ends offset_loop
