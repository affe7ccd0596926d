* out_driver: CML output driver with 50 ohm back-termination to vdd, fully switched.
* Ports: inp inn outp outn ib vdd vss.  Non-inverting: outp follows inp.
*   outp, outn  the IP's output pins, into 100 ohm differential plus 100 fF a side.
*   ib          the bias tree's iref mirror (constant current, not constant-gm), 100 uA at
*               code 3: the swing I x (50 || 50 ohm) = 10 mA x 25 ohm = 250 mV a side,
*               500 mVppd differential when fully switched, holds over corners.
* Small-signal gain is -2.0 dB at tt (25 ohm load); its job is swing and matching.
.subckt out_driver inp inn outp outn ib vdd vss
* back-termination: rppd 10 um x 1.65 um = 50 ohm (260 * 1.65 / 10 + 7)
xrp vdd outp vss rppd w=10u l=1.65u b=0
xrn vdd outn vss rppd w=10u l=1.65u b=0
* switching pair: 80 um, 16 fingers, L = 0.13 um: fully steers 10 mA with the last cell's
* 0.35 V a side; 62 uA/um at balance keeps its input load small: with 120 um cell 5's own
* peaked bandwidth was 9.4 GHz, with 80 um 12.2 GHz, for about 1.5 dB of the driver's gain.
xm1 outn inp tail vss sg13_lv_nmos w=80u l=0.13u ng=16
xm2 outp inn tail vss sg13_lv_nmos w=80u l=0.13u ng=16
* tail: 117 fingers of the diode's 10 um / 0.3 um finger: 10 mA (100 x 1.17: a finger at the
* tail's 0.2 V carries 0.85 of the diode's current at 0.42 V, at tt); 10 uA/um so that it
* conducts with its node at 0.2 V (tt) and 0.15 V (ss_hot_lowr).
xmt tail ib vss vss sg13_lv_nmos w=1170u l=0.3u ng=117
xmd ib ib vss vss sg13_lv_nmos w=10u l=0.3u ng=1
.ends out_driver
