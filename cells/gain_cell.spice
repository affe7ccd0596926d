* gain_cell: NMOS CML gain stage with shunt-peaked rppd loads, m = R^2 C / L = 3.1.
* Ports: inp inn outp outn lp ln ib vdd vss.  Non-inverting: outp follows inp.
*   lp, ln  the load's top end; each gets a lumped coil (cells/coil.spice) to vdd outside the
*           drawn core, sized L = (R + Rcoil)^2 C / 3.1 on the whole node C (see gain_chain).
*   ib      the bias tree's current, 100 uA at trim code 3, into this cell's own diode xmd;
*           the tail mirrors it up by ngt (10 um fingers), so no gate voltage crosses the chip.
* One file for the five tapered cells: widths, load and tail come in as parameters, all
* scaled with the tail current I (gain_chain gives the values and the node C behind each L).
* Sizing rules (loaded-stage runs recorded in docs/failures.md):
*   pair     L = 0.13 um (minimum, for fT); W = 8.7 um per mA of tail (about 58 uA/um per
*            side at balance): the highest density whose tail still kept about 0.2 V at tt
*            (scratch sweep of 20 to 37 um at 3 mA: 21.9 to 14.8 GHz unpeaked, docs/failures.md);
*            the `cell` bench gives 18.8 GHz loaded gain-bandwidth at tt.
*   load     rppd w = 4 um (matched unit, same width in every cell and in the bias master),
*            R = 696 ohm mA / I: 6.5 dB for cell 1 in the `cell` bench at tt.
*   tail     L = 0.3 um; 10 um fingers at 10 uA/um (the diode sits near 0.42 V, weak
*            inversion) so the tail still conducts with its node at 0.19 to 0.23 V at tt and
*            0.13 to 0.16 V at ss_hot_lowr (25 uA/um left it in triode at ss: docs/failures.md).
*            Finger count 11.7 per mA (gain_chain): 10 per mA for the ratio, times 1.17 for the
*            current a finger loses at the tail's 0.2 V against the diode's 0.42 V, at tt only.
*   neutral  cap_cmim cns x cns (18 to 48 fF over the five cells) from each input to the
*            in-phase output: about 2.8 Cgd, which cancels the whole Miller part, Cgd (1 + A),
*            at A near 2, and feeds forward; the chain went from 4.04 to 6.66 GHz at tt (a larger
*            cap buys more bandwidth but costs group delay: docs/failures.md).
*   wire     cw: estimated wire load on each output, until the core is drawn and extracted.
* Junction areas: sg13_lv_nmos computes as/ad/ps/pd from w and ng when they are not given.
.subckt gain_cell inp inn outp outn lp ln ib vdd vss wp=26u ngp=8 rw=4u rl=3.3u wt=350u ngt=35 cw=10f cns=3.46u
* loads: matched rppd, R = 260 ohm/sq * rl / rw + 2 x 35 ohm um / rw
xrp lp outp vss rppd w={rw} l={rl} b=0
xrn ln outn vss rppd w={rw} l={rl} b=0
* input pair: separate instances, ngp fingers of about 3.3 um (shared drains halve Cdb)
xm1 outn inp tail vss sg13_lv_nmos w={wp} l=0.13u ng={ngp}
xm2 outp inn tail vss sg13_lv_nmos w={wp} l=0.13u ng={ngp}
* tail: ngt fingers of the diode's 10 um finger, ngt times the diode's current
xmt tail ib vss vss sg13_lv_nmos w={wt} l=0.3u ng={ngt}
* local diode for the bias tree's 100 uA: one 10 um / 0.3 um finger, the tail's finger, so the
* ratio is the finger count (2 um fingers gave 33.8x for 30x: narrow-width Vth shift)
xmd ib ib vss vss sg13_lv_nmos w=10u l=0.3u ng=1
* Miller neutralisation: input to the in-phase output
xcnp inp outp cap_cmim w={cns} l={cns}
xcnn inn outn cap_cmim w={cns} l={cns}
* estimated wire load on each output (schematic only; extraction replaces it)
xcwp outp vss cparasitic c={cw}
xcwn outn vss cparasitic c={cw}
.ends gain_cell
