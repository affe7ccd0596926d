* term_in: resistive 50 ohm input termination and the first, source-coupled gain stage.
* Ports: inp inn outp outn lp ln ib vdd vss.  Non-inverting: outp follows inp.
*   inp, inn  the IP's input pins: 50 ohm rppd from each to vdd, so the input common mode is
*             vdd (CML input) and the source sees 100 ohm differential.
*   lp, ln    load top ends for the peaking coils (outside), L = (R + Rcoil)^2 C / 3.1.
*   ib        bias tree current (100 uA at code 3) into the local diode; tail = 40 x.
* The offset loop's feedback pair injects at outp/outn: its drains and about 15 fF a side
* are part of this node's C (counted in the coil size, see ruspeak.spice).
.subckt term_in inp inn outp outn lp ln ib vdd vss wp=80u ngp=16 rl=1.27u cw=10f
* termination: rppd 10 um wide for current and matching; 260 * 1.65 / 10 + 70 / 10 = 50 ohm
xtp vdd inp vss rppd w=10u l=1.65u b=0
xtn vdd inn vss rppd w=10u l=1.65u b=0
* loads: rppd 4 um x 1.27 um = 100 ohm; 4 mA gives 4.75 dB at tt (ac bench, n1 over the
* pins; the plan's 5 dB, less the feedback pair's drain load)
xrp lp outp vss rppd w=4u l={rl} b=0
xrn ln outn vss rppd w=4u l={rl} b=0
* input pair: W = 80 um, L = 0.13 um: 25 uA/um (gm/Id near 10) and W L = 10.4 um2 for
* sigma(Vos) about 2 mV (review R9); Cin estimated near 130 fF a side, under the 250 fF
* budget (S11 -18 dB at tt, -16.9 dB worst, in the ac bench).
xm1 outn inp tail vss sg13_lv_nmos w={wp} l=0.13u ng={ngp}
xm2 outp inn tail vss sg13_lv_nmos w={wp} l=0.13u ng={ngp}
* tail: 40 fingers of the diode's 10 um / 0.3 um finger (10 uA/um): 4 mA at code 3; the tail node sits near
* 0.5 V since the gates are at vdd, so headroom is ample here.
xmt tail ib vss vss sg13_lv_nmos w=400u l=0.3u ng=40
xmd ib ib vss vss sg13_lv_nmos w=10u l=0.3u ng=1
* estimated wire load on each output
xcwp outp vss cparasitic c={cw}
xcwn outn vss cparasitic c={cw}
.ends term_in
