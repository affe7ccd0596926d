* gain_chain: the five tapered gain cells, the drawn core (coils outside, on l1p..l5n).
* Ports: inp inn outp outn l1p l1n l2p l2n l3p l3n l4p l4n l5p l5n ib1 ib2 ib3 ib4 ib5 vdd vss
* Taper 3, 3.5, 4.5, 6, 8 mA (at most 1.4x a step, review R4) into the 10 mA driver.
* Each cell: pair W = 8.7 um/mA, load R = 696 ohm mA / I (rppd 4 um wide), tail 10 um / 0.3 um fingers,
* 11.7 fingers per mA: 10 per mA, times 1.17 because a finger at the tail's Vds of about 0.2 V
* carries 0.85 of the diode's current at 0.42 V (mirror runs at tt: docs/failures.md);
* neutralising cap side growing with sqrt(W). The peaking coil of each cell is sized in
* ruspeak.spice on the whole node C measured in the chain (own drain and Cgd, next input with
* its Miller part, rppd, coil port, wire estimate).
.include gain_cell.spice
.subckt gain_chain inp inn outp outn l1p l1n l2p l2n l3p l3n l4p l4n l5p l5n ib1 ib2 ib3 ib4 ib5 vdd vss
* cell 1: 3 mA, W 26 um (8 x 3.25 um), R = 232 ohm (rl 3.3 um), tail 35 fingers
xg1 inp inn n1p n1n l1p l1n ib1 vdd vss gain_cell wp=26u ngp=8 rl=3.3u wt=350u ngt=35 cns=3.46u
* cell 2: 3.5 mA, W 30 um (10 x 3 um), R = 199 ohm (rl 2.79 um), tail 41 fingers
xg2 n1p n1n n2p n2n l2p l2n ib2 vdd vss gain_cell wp=30u ngp=10 rl=2.79u wt=410u ngt=41 cns=3.72u
* cell 3: 4.5 mA, W 39 um (12 x 3.25 um), R = 155 ohm (rl 2.11 um), tail 53 fingers
xg3 n2p n2n n3p n3n l3p l3n ib3 vdd vss gain_cell wp=39u ngp=12 rl=2.11u wt=530u ngt=53 cns=4.24u
* cell 4: 6 mA, W 52 um (16 x 3.25 um), R = 116 ohm (rl 1.515 um), tail 70 fingers
xg4 n3p n3n n4p n4n l4p l4n ib4 vdd vss gain_cell wp=52u ngp=16 rl=1.515u wt=700u ngt=70 cns=4.9u
* cell 5: 8 mA, W 70 um (20 x 3.5 um), R = 87 ohm (rl 1.07 um), tail 94 fingers
xg5 n4p n4n outp outn l5p l5n ib5 vdd vss gain_cell wp=70u ngp=20 rl=1.07u wt=940u ngt=94 cns=5.68u
.ends gain_chain
