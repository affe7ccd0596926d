* ==============================================================================
* gain_chain.spice  nine tapered gain cells
* ==============================================================================
.include gain_cell.spice

.subckt gain_chain inp inn outp outn
+ l1p l1n l2p l2n l3p l3n l4p l4n l5p l5n l6p l6n l7p l7n l8p l8n l9p l9n
+ ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 vdd vss

* cells
* Tails of 1.6 to 6.5 mA, at most 1.35 x a step into the 9 mA driver. Every load drops 0.30 V at
* balance with the next cell's feedback current: R = 0.6 V / (I + 0.07 I next).
* The neutralising caps rise along the chain, from 0.34 fF per um of pair width in cells 1 to 4
* to 1.28 in cell 8. Per ps of group delay at ss_cold, a cap in cells 7 to 9 buys about 1.7 times
* the bandwidth at ss_hot that one in cells 2 to 5 does, and cell 1's, on term_in's heavy node,
* costs both; cell 1 is at the kit's smallest cap_cmim, 2 um a side. layout/gain_chain.tcl draws
* these sizes.
xg1 inp  inn  n1p  n1n  l1p l1n ib1 vdd vss gain_cell wp=17.8u ngp=8  rl=5.12u  ngt=16 cns=2.00u wf=1.24u wft=11.2u
xg2 n1p  n1n  n2p  n2n  l2p l2n ib2 vdd vss gain_cell wp=17.8u ngp=8  rl=5.12u  ngt=16 cns=2.03u wf=1.24u wft=11.2u
xg3 n2p  n2n  n3p  n3n  l3p l3n ib3 vdd vss gain_cell wp=17.8u ngp=8  rl=5.12u  ngt=16 cns=2.03u wf=1.24u wft=11.2u
xg4 n3p  n3n  n4p  n4n  l4p l4n ib4 vdd vss gain_cell wp=17.8u ngp=8  rl=5.02u  ngt=16 cns=2.03u wf=1.24u wft=11.2u
xg5 n4p  n4n  n5p  n5n  l5p l5n ib5 vdd vss gain_cell wp=23.3u ngp=8  rl=3.75u  ngt=21 cns=2.51u wf=1.63u wft=14.7u
xg6 n5p  n5n  n6p  n6n  l6p l6n ib6 vdd vss gain_cell wp=31.1u ngp=12 rl=2.75u  ngt=28 cns=3.20u wf=2.18u wft=19.6u
xg7 n6p  n6n  n7p  n7n  l7p l7n ib7 vdd vss gain_cell wp=41.1u ngp=12 rl=2.01u  ngt=37 cns=4.89u wf=2.88u wft=25.9u
xg8 n7p  n7n  n8p  n8n  l8p l8n ib8 vdd vss gain_cell wp=55.6u ngp=16 rl=1.42u  ngt=50 cns=6.88u wf=3.89u wft=35.0u
xg9 n8p  n8n  outp outn l9p l9n ib9 vdd vss gain_cell wp=72.2u ngp=24 rl=1.15u  ngt=65 cns=6.25u wf=5.06u wft=45.5u
.ends gain_chain
