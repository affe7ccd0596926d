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
*            side at balance): the density that gave the best loaded gain-bandwidth (17.6 GHz
*            unpeaked at 6.2 dB) before the tail ran out of headroom.
*   load     rppd w = 4 um (matched unit, same width in every cell and in the bias master),
*            R = 696 ohm mA / I for about 6.3 dB a stage at gm/Id near 6.
*   tail     L = 0.3 um for output resistance; 100 um per mA (10 uA/um) keeps Vdsat near
*            0.1 V, since the tail node sits near 0.15 V at tt and 0.12 V at ss (40 um per mA
*            left the tails in triode at ss: docs/failures.md).
*   neutral  cap_cmim cns x cns from each input to the in-phase output cancels the pair's
*            Cgd Miller part (about 6 to 15 fF by size); measured +4 % gain-bandwidth.
*   wire     cw: estimated wire load on each output, until the core is drawn and extracted.
* Junction areas: sg13_lv_nmos computes as/ad/ps/pd from w and ng when they are not given.
.subckt gain_cell inp inn outp outn lp ln ib vdd vss wp=26u ngp=8 rw=4u rl=3.3u wt=300u ngt=30 cw=10f cns=2u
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
