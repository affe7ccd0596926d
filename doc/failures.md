# Design failures

Each entry: what failed, its cause, its fix (or that it is still open, and where it is listed).
Figures are from the schematic with estimated wire loads unless an entry names the extracted
layout (signoff/gain_chain.toml, after `make layout`). Runs named
`signoff sim signoff/ruspeak.toml BENCH --corner C` can be repeated from the project root;
runs named "scratch" were made outside the project while sizing and are not kept.

## The loaded gain cell (first measurement, reviews R1 and R2)

`signoff sim signoff/ruspeak.toml cell --corner C`: gain cell 1 (3 mA, W 26 um, R 232 ohm,
neutralised) driving gain cell 2, no coils, once from a fixed 100 uA and once from the bias
tree's constant-gm output ib_g1.

| corner | gain, fixed tail | gain, constant-gm master | own -3 dB, unpeaked | gain-bandwidth |
|---|---|---|---|---|
| tt | 6.42 dB | 6.46 dB | 8.94 GHz | 18.8 GHz |
| ss_hot | 6.00 dB | 5.64 dB | 8.20 GHz | 15.7 GHz |
| ss_hot_lowr | 4.63 dB | 4.97 dB | 9.42 GHz | 16.7 GHz |

- The loaded stage's unpeaked gm/C (its gain-bandwidth) is 18.8 GHz at tt, inside the plan's 12 to
  21 GHz estimate (R2), and too low for the plan's 5.5 dB, 18 GHz peaked stage (second review,
  case 1). Before neutralisation a scratch run of four identical loaded stages gave 14.8 to
  21.9 GHz over pair widths of 37 to 20 um at 3 mA; the narrow pairs left their tails at 0.17 V.
- The constant-gm master recovers only 0.34 dB of the 1.8 dB lost at ss_hot_lowr, and does worse
  than a fixed tail at ss_hot. R1's premise (gain set by a resistor ratio) does not hold for a beta
  multiplier on L = 0.13 um devices: gm(M1) Rb measured 0.96 at tt, 0.87 at ss_hot_lowr and 0.90
  at ss_hot (bias-tree block runs, scratch, K = 2 to 16 and M1 1 to 8 um all within 0.15 dB).
  Open: listed as ruspeak:spec:gain.

## Bandwidth: attempts on the signal path

1. First cut, no neutralisation, 120 um driver pair (`ac` at tt): 38.9 dB, **4.04 GHz**, group
   delay 17.8 ps. Cause: six peaked stages of about 12 GHz each (stage bandwidths 25.8, 10.1, 6.9,
   5.6, 4.8, 4.1 GHz, cumulative). Fix: attempt 2.
2. Scratch sweep of the pair density, the taper and cross-coupled neutralising cap_cmim (input to
   the in-phase output), coils re-sized each time for m = 3.1 (ideal bias, tt). Neutralising cap
   area scale 0 / 2 / 3 / 4 (times (2 um)^2 (W/26 um)): 3.79 / 5.25 / 6.66 / 7.94 GHz and group
   delay 22.9 / 3.05 / 9.3 / 21.4 ps. Scale 3 taken: `ac` at tt 6.69 GHz, 37.4 dB. The feed-forward
   through the caps flattens the magnitude past each stage's own -3 dB point; the price is a delay
   that rises towards 5 GHz by about 2.5 ps a cell.
3. Driver pair 120 um -> 80 um: gain cell 5's own bandwidth 9.4 -> 12.2 GHz, the driver's gain
   -0.15 -> -1.6 dB (it only has 25 ohm to work into). Kept.
4. Scale 3.3 (`ac`, all corners): 7.09 GHz at tt and 5.88 GHz at ss_hot, but group delay 14.0 ps
   at tt and 16.2 ps at ss_hot. Rejected; scale 3 stays (5.58 GHz at ss_hot, then listed as
   ruspeak:spec:chain_bw_ss_hot). With the tail reference at the tail's depth the row is met:
   5.95 GHz at ss_hot with the constant-gm master, 6.01 GHz with the weak-inversion master (`ac`).

## Group delay against m (scratch, tt, neutralisation scale 3)
m = 2.5 / 3.1 / 3.8 / 4.5 gave 7.95 / 6.38 / 5.39 / 4.89 GHz and 15.1 / 8.3 / 3.6 / 1.2 ps. With
the neutralised cell the flattest delay is no longer at m = 3.1; m stays 3.1 (the technique), and
the delay row at ss_hot_lowr (13.0 ps) is listed as ruspeak:spec:group_delay.

## Headroom of the tails
- What: at ss the cells' tails sat at 0.12 V with 25 uA/um, in triode: supply current fell from
  41 mA (tt) to 37.8 mA (ss_hot_lowr) where the master asked for 11 % more. Cause: output common
  mode vdd - I R / 2 near 0.85 V and pair Vgs near 0.7 V leave 0.15 V. Fix: tails at half the
  density (12.5 uA/um, later 10 uA/um on matched fingers); +2 dB at ss_hot. Still short of the
  gain row (listed).
- What: the 30x tail mirror gave 33.8x. Cause: the diode was 2 um fingers against the tail's 10 um
  fingers (narrow-width threshold shift). Fix: the diode is one 10 um finger, the ratio is the
  finger count.
- What: with matched fingers the cells ran 13 to 15 % under their design current (3.0 mA cell gave
  2.6 mA; the driver 8.5 mA for 10). Cause: the tail's Vds (0.2 V) against the diode's 0.42 V; a
  scratch mirror run gave 25.3x for 30x at 0.2 V with L = 0.3 um (26.8x at 0.5 um, 28.0x at 1 um).
  Fix (first cut, at the instances): finger counts 1.17 times the current ratio in the cells and
  the driver (term_in's tail sits at 0.5 V and needs none). This holds at tt only; the ratio falls
  further at ss (listed with gain). The mirror itself (a diode whose Vds follows the tail's) is
  the fix at the right depth, and is left for the corners work.

## Coil-sizing bench
- What: the planted fault tests/faults/coil_next_input_only.patch (cell 1's coil sized on the next
  input alone, 1.050 nH for 1.459) was not caught in the first CI run: coil_m_max stayed 3.141.
  Cause: the bench's post took the coils in use from a list on its command line, not from the
  netlist, so it judged the list and not the circuit. Fix: the coil values are global parameters
  of cells/ruspeak.spice, which benches/coils.sp writes into its data (.csparam); the fault now
  fails coil_m_max (`signoff run signoff/ruspeak.toml --only faults`: 2 of 2 caught).

## Offset loop
- Loop gain T0 = 22.5 dB (T = 13.3), crossover 44 kHz (`loop` at tt, signoff sim); margin
  94.3 deg at tt, 92.5 deg worst, fL 47 kHz at tt and 102 kHz at ff_cold (CI's signoff run).
  No failure.

## Benches
- prbs: `{vdd}` inside `.control` is not substituted ("vector vdd is not available"); the power
  is now the mean of v(vdd) i(vdd).
- trim: a DC input to measure the limited swing was cancelled by the offset loop (the loop is DC
  coupled by design); a square wave from `pulse` starting at -5 mV stored that level in the loop at
  .op, so the two half-periods differed (0.30 V against -0.02 V): review R7 once more. Fix: a PWL
  square wave that starts from zero differential.
- trim: at ss_cold the operating point of code 0 (op and ac) and that of code 7's transient did
  not converge at reltol 1e-4 (gmin and source stepping and the transient op failed). Fix: the bench runs at the default
  reltol, which moves the swing at tt by 0.01 %. A code whose analyses do not all finish now
  prints none of its figures.
- offset: the gain under mismatch spreads 34.2 to 39.1 dB (300 samples); the worst offset of 300 is
  0.68 mV, of the 30 judged 0.50 mV.

## Measurement code (ruspeak/)
- Group delay 6 % off at the sweep ends: np.gradient is one-sided first order there. Fix: derivative
  of a cubic spline of phase against ln f.
- Bandwidth read 0.2 to 0.4 % low: linear interpolation and a 3.000 dB level. Fix: half power
  (3.0103 dB), crossing solved on a spline.
- Eye width one phase step short: it measured first-to-last open phase. Fix: count open phases.
- Coil sizing read node C 1.3 % low: the -3 dB point was relative to 1 GHz, where a single pole has
  already fallen. Fix: ruspeak/coils.py refers each stage to 100 MHz.

## Bias tree
- Master 15 % low (64 uA for 75): M1 velocity-saturated at L = 0.13 um; Rb 12 -> 10.5 load units.
- iref copy 5 to 8 % low at ss: the series enable switch dropped 0.12 to 0.17 V. Fix: self-cascoded
  diode and cascoded copy with their gates at the iref pin; power-down through the cascode's gate.
- PMOS mirror error 2.4 % at ss_cold: Vsd of outputs 0.42 V against the diode's 0.59 V. Fix: 4u/1u
  unit instead of 2u/0.5u (under 1.3 %).
- A scratch `.param ln` clashed with ngspice's log function: renamed.
- What: the constant-gm master moved the current the wrong way at the slow corners (0.88, 1.11 and
  0.70 of its tt current at ss_hot, ss_hot_lowr and ss_cold, 1.13 at ff_cold; scratch .op of the
  old cell). Cause: a beta multiplier on velocity-saturated L = 0.13 um devices holds no
  resistor-set constant. Fix: a beta multiplier in weak inversion (xm1 60 um / 2 um at 2 uA,
  K = 8, rb of rppd), I = n (kT/q) ln 8 / rb.
- What: the weak-inversion master ran 11 % above its cascoded form and rose 3.2 % from 1.14 V to
  1.26 V (scratch, tt). Cause: xm2's drain followed vdd (about 0.55 V of Vds against xm1's 0.15 V)
  and DIBL lowered its threshold. Fix: cascode xm2c, gate at gm; 0.5 % over the supply range
  (block bench, every corner).
- What: the share copies into rail pb read 2.5 % high at tt and 6 % at ff_cold (NMOS 2u/2u units).
  Cause: the copies' drains at pb (0.6 to 0.78 V) against their diode's Vgs (0.4 to 0.52 V). Fix:
  1u/3u units, self-cascoded diode and copies; within 0.5 %.
- What: PMOS mirror error 2.6 % at ff_cold with 4u/1u units. Cause: copies at 0.8 V of Vsd against
  the diode's 0.48 V. Fix: 4u/2u units everywhere (rails, bases, trim legs); within 1 %.
- What: xm1 of 40 um / 2 um gave gm/Id 23.3 /V at ss_hot_lowr. Fix: 60 um; 24.1 /V there.
- What: an iref share of zero, written as `.if (ni > 0)` around xsi, gave a device with no finger
  under signoff. Cause: signoff drops `.if` and `.endif` lines from a cell. Fix: ni runs from 1 to
  19; the block bench takes the rail for no share as 20 master units measured in xsm (within 0.05 %
  of a scratch run with xsi removed).
- What: the rail could not meet the gain cells' corner profile. With 5 iref units of 20 it was
  1.056, 1.244, 0.742 and 0.903 of tt at ss_hot, ss_hot_lowr, ss_cold and ff_cold, and the
  chain's bandwidth at ss_cold fell with it. Cause: the master's current follows the mobility and
  falls at ss_cold, and the iref share cannot lift one corner alone. Fix: a Vgs/R branch (xv1 at
  Vgs over rv), whose current rises at ss_cold, with its own start-up; rail pb is 10 master, 5
  Vgs/R and 5 iref units, 1.007, 1.196, 0.887 and 0.976 of tt (`bias_tree` at every corner). At
  the top level (`ac`) ss_cold goes from 5.29 to 5.92 GHz and 38.3 to 45.1 dB, ss_hot_lowr from
  34.8 to 33.8 dB, and its lowest tail from 65 to 77 mV.
- What: the first Vgs/R branch (xv1 10 um / 2 um, 15 units of 4u x 40u, PMOS units of 4u/2u) gave
  the blend 0.871 of tt at ss_cold, where a scratch study of the branch alone promised 0.880.
  Cause: the PMOS copy into the share diode sat at 0.67 V of Vsd against the diode's 0.47 V at tt
  but at equal Vsd at ss, so the share lost 1 to 1.4 % at the slow corners against tt. Fix: PMOS
  units of 4u/4u and xv1 at L = 1 um (its Vgs rises more at ss_cold), rv of 4u x 37.7u units for
  the same current.
- Open: the blend clears its aims by under 1 % of tt (1.007 at ss_hot for at least 1.0, 1.196 at
  ss_hot_lowr for 1.19 to 1.25, 0.887 at ss_cold for at least 0.88). A scratch search over xv1 (W 2.5 to 20 um, L 1 to 4 um, rv for
  the same current) and every blend of 20 units found none above 0.7 %: a higher share of the
  branch lifts ss_cold and lowers ss_hot.
- What: without xvs, the Vgs/R branch stayed at 7 nA (tt) and 18 pA (ss_cold) when en rose with
  the supply up (scratch copy of `bias_tree`). Cause: a self-biased loop with a zero-current
  state. Fix: the start-up xvk, xvy, xvs, as the master's; the bench's start-up runs compare both
  branches with their operating points at 1.14 V and 1.26 V.
- What: at ss_hot_lowr the gain cells' tails sat near 65 mV at code 3, so code 7 (1.20 of
  nominal) left them no headroom, and the trim bench's transient of code 7 did not converge at tt
  ("Transient op failed, timestep too small"), leaving its swing unmeasured. Fix: the trim keeps
  three legs, 0.85 to 1.00 of nominal, and codes 4 to 7 give code 3's legs.
- Open: the own row chain_bw_ss_hot (5.6 GHz at ss_hot) is missed: 5.46 GHz with the blend
  (`ac`), 5.58 GHz with the former one. The rail at ss_hot is 1.007 of tt against 1.056
  before, because the Vgs/R unit falls to 0.88 of tt there.

## Control logic and its flow
- Yosys `check -assert` found every output undriven after abc: the kit cells had no pin directions.
  Fix: `read_liberty -lib` first.
- `insbuf` after `splitnets -ports` added 12 buffers. Fix: removed; gates2spice refuses port-to-port
  wires instead.
- Icarus 13 has no unpacked array parameters, and `$isunknown` on a concatenation returned 1 for
  known values. Fix: a `case` function, and `(^{en, th}) === 1'bx`.
- The kit's cell models give Icarus "sorry: ifnone with an edge-sensitive path": read with `-l`,
  that message dropped.
- ngspice gate bench counted -80 nV lows as errors: a low is now |v| < 0.1 vdd.
- The environment sets PDK=sky130A and the kit's .spiceinit loads $PDK's OSDI files: scratch runs
  export PDK=ihp-sg13g2 (signoff sets its own).
- OpenROAD PDN-0185 with a 35 um core: the platform's grid needs about 54 um. Fix: 60 um core in a
  95 um die.
- KLayout DRC 15 errors, all chip-level density and window rules, which a 95 um block cannot meet;
  fill clears two; the other 13 are reported apart from `violations` (flow/ctrl_flow.sh, stderr).
- The route metric did not parse: the JSON is tab-indented and repeats the antenna keys. Fix: any
  whitespace, last value.

## Drawn core (first cut)
- What: the first draw gave 24 to 42 fF of wiring on the inter-stage nodes (n1p to n4p) and 36 fF
  on the chain's output, against the 10 fF estimate. Cause: the tail mirror as one row made the
  cells 37 to 77 um wide for a signal path of about 30 um, so the inter-stage wires ran up to 47 um;
  and Metal2 stripes over every source and drain of the pair coupled each drain to its tail
  neighbours (10.6 fF on cell 1's output alone). Fix: the tail in three rows with xmd at the centre
  of the middle one, the pair's sources and drains on Metal1 with their buses on Metal2 and 70 %
  contact coverage: 16.8, 18.6, 22.0 and 26.6 fF on n1 to n4 and 18.7 fF on the output. About
  5 to 12 fF of each is still drain-to-source coupling inside the pair, to the tail node.
- What: the extracted chain alone (own row chain_alone_bw, 5.5 GHz) gives 5.67 GHz at tt and 4.80
  and 4.91 GHz at ss_hot and ss_cold, against 8.65, 7.34 and 7.45 GHz on the schematic.
  Cause: the wiring above, on nodes whose coils are sized for the schematic, and the neutralised
  cells' sensitivity to gate-drain capacitance. Scratch runs on the extracted netlist at tt: with
  every wiring capacitor removed it gives 7.52 GHz; the extracted netlist lists each finger as a
  device of its own with pre_layout=0, and merging the fingers back into ng devices (same W and
  junction areas, wiring kept) gives 10.4 GHz. The kit's model divides its outer fringe parameter
  by ng (cfrw = 2e-16 / ng), and a half pair of cell 1 as eight fingers has 14.4 fF of
  gate-drain capacitance, as one ng = 8 device 9.7 fF, and on the schematic (pre_layout=1) 13.8
  fF; Magic extracts 0.3 fF between a pair's gate and drain wiring, so the merged figure leaves
  out the fringe that pre_layout=0 expects from the extraction, and the finger-by-finger netlist
  is the closer one. Open: the coils (and the neutralising caps) are to be re-sized on the
  extracted C; listed as gain_chain:spec:chain_alone_bw.


## The cell study and the choice of cell
`signoff sim signoff/ruspeak.toml cell --corner C` runs one loaded cell (driven by a like cell,
loading a like cell, its coils sized for m = 3.1 at the corner run) of both candidates side by
side: the plain neutralised cell and the active-feedback cell (a feedback pair of 7 % from each
output to the in-phase input node), 3 mA, at J = 45 and 58 uA/um, V_R = 0.35, 0.30, 0.28 and
0.22 V, tail current 0.6 to 1.6 of nominal. The table gives gain at 1 GHz and the cell's own
peaked -3 dB point at nominal tail current (ss_hot_lowr at 1.2, the bias tree's current there).

| cell, J, V_R | tt | ss_hot | ss_hot_lowr (1.2) | ss_cold | ff_cold |
|---|---|---|---|---|---|
| plain, 45, 0.30 | 6.5 dB, 14.5 GHz | 6.5, 13.9 | 5.8, 16.3 | 7.8, 14.1 | 6.4, 14.8 |
| plain, 45, 0.22 | 4.0, 18.6 | 4.0, 17.7 | 3.4, 20.7 | 5.3, 17.7 | 4.0, 19.3 |
| active feedback, 45, 0.30 | 3.5, 19.3 | 3.6, 17.9 | 3.2, 20.4 | 4.2, 19.4 | 3.4, 19.9 |
| active feedback, 45, 0.22 | 2.0, 21.9 | 2.0, 20.6 | 1.6, 23.9 | 2.9, 21.7 | 2.0, 22.9 |

Neither candidate carries a wire estimate here (the product's cell lost it when the core was
drawn).

- One cell alone shows about the same gain-bandwidth product for both (28 to 31 GHz peaked at
  tt), so a single-cell comparison does not pick a winner. Across corners the active-feedback
  cell's gain spreads 1.0 dB (3.2 to 4.2 dB) against the plain cell's 1.9 dB at about equal gain,
  and its bandwidth at ss_cold is 10 % higher: its feedback loop gain rises where the open-loop gain rises, and
  turns the cold corner's surplus gain into bandwidth.
- Nine-cell chains with term_in and the driver, ideal bias scaled by the expected profile, 10 fF
  wire estimate (scratch): the plain cell at V_R 0.22 V gave 32.8 dB worst (ss_hot_lowr) and
  5.00 GHz worst (ss_cold); the active-feedback cell at V_R 0.28 V gave 35.1 dB and 5.91 GHz.
  The active-feedback cell was chosen.
- The tail current of both cells keeps rising with the tail's scale up to about 1.2 of nominal at
  ss_hot_lowr, where the tails reach 0.08 V; beyond that the gain falls (tails and pairs in triode).

## Tails at their own depth
- What: a single replica device with its gate at the sensed input common mode (two 20 kohm rhigh)
  held the tails at the ratio at balance, but in limiting the pair's common source follows the
  high input, not the mean: the tails then carried 1.1 (tt) to 1.7 (ss_cold) of their ratio.
  Cause: the replica sensed the wrong voltage for the switched state. Fix: a replica pair, a copy
  of the input pair scaled to the reference current with its gates on the inputs, whose common
  source follows the tail in both states.
- What: the replica pair at exactly the pair's density (1.11 um) gave tails 6 to 15 % above their
  ratio, and at ss_hot_lowr an alternating common-mode state along the chain (cells at 1.15, 0.90,
  1.15, 0.90 of nominal; `ac`'s .op). Cause: the narrow replica's higher threshold put the
  reference's drain 30 to 40 mV below the tail, and the error grew as the tail fell, so a cell
  whose input common mode dropped drew more current and dropped the next one further. Fix: 1.5 um
  (1.35 times the density width): 1.58 to 1.61 mA for 1.6 mA at tt, ss_hot_lowr and ss_cold with
  the input common mode moved by 50 mV either way (scratch); the chain within 0.95 to 1.06 of
  nominal at every corner. The driver's replica is 1.25 um on the same test.
- What: the driver drew 11.1 mA for 10 mA. Cause: its replica at the wrong density. Fix: the
  driver at 9 mA (450 mVppd switched) with a replica pair of 1.25 um.

## Offset loop
- What: the last cell's node carried 36 fF more than its neighbours once the loop's 2 Mohm rhigh
  was on it (coil bench). Cause: the kit's rhigh model puts half of its body capacitance at each
  end, about 25 fF for the 735 um body, while the real body is distributed and at 5 GHz shows only
  its first few um. Fix: each filter resistor starts with a 20 kohm piece, so that the long body's
  end capacitance sits behind it: the node fell from 257 to 221 fF.
- What: with 0.4 mA in a 12 um pair the loop gain was 10 to 44 over corners (review); with 0.2 mA
  in 2 um it fell to 4. Fix: 0.4 mA in 6 um (two fingers): T0 = 19.7 dB at tt, 14.6 to 19.9 dB
  over corners (`loop`).

## Drawn core (active-feedback cells)
- What: the first draw of the active-feedback cell gave 6.8 fF on outp and 5.2 fF on inp of cell 1
  alone, about 12 fF a chain node. Cause: the pair's drain Metal1 ran the full finger width beside
  the source Metal1 (2.25 fF from outp to the tail), the load's near end lay over the gate bus
  (0.64 fF to inp) and the bias channel stood apart from the feedback and replica pairs. Fix: the
  pair drawn from its layers with two contacts at the far end of each drain, the loads turned so
  that only their near end meets the strap, the gate contacts of the feedback and replica pairs
  moved away from the axis, and the tail and ftail columns laid over the ib and rs columns: 9.7 to
  10.0 fF a node on cells 1 to 3.
- What: in the chain of nine, LVS found outn and l9n shorted and DRC found Metal2 spacing errors at
  the loads. Cause: the far end of a short load reached down to the drain risers under the strap.
  Fix: the loads raised so that their ends begin 0.36 um above the strap.
- What: the core configuration could not read its schematic ("no .subckt gain_cell"). Cause:
  cells/gain_chain.spice had lost its `.include gain_cell.spice`. Fix: restored.
- Open: chain_alone_bw gives 5.35 GHz at ss_hot against 5.5 GHz (6.29 at tt, 8.32 on the schematic).
  The wiring is 9.7 to 10.0 fF a node on the small cells and 19.4 to 19.9 fF on node 8, and the coils
  of cells/ruspeak.spice are still sized for the schematic. The aim of 8 fF a node on cells 1 to 4
  is missed by about 2 fF; scratch runs put about 3.6 fF of it on the loads, the caps and the wires
  that reach them.

## Extracted core
Every figure here is from `signoff sim signoff/ruspeak.toml ac --corner C` with gain_chain as the
listed leaf (extracted, capacitance only) and the coils refitted for m = 3.1 on the extracted node
C at tt each time the caps changed.

- What: with the neutralising caps at 0.60 fF per um of pair width the group delay reached
  11.25 ps at ss_cold (12 allowed), where the gain is highest (45 dB) and the caps over-neutralise.
  Attempts: 0.60 fF/um gave 5.33 GHz worst (ss_hot) and 11.25 ps worst (ss_cold); 0.55 gave 5.12
  GHz and 8.91 ps; 0.58 gave 5.24 GHz and 10.27 ps. Kept: 0.58, the widest margin to both rows
  together. The own target of 5.6 GHz is missed at ss_hot and listed (chain_bw_target).
- What: a blend with less Vgs/R (12 master, 3 Vgs/R, 5 iref units) to lift ss_hot, where the
  bandwidth is lowest, gave 5.16 GHz there for 5.12 (at 0.55 fF/um) and took ss_cold from 5.55 to
  5.36 GHz. Cause: at ss_hot the resistors are high and the node R C sets the bandwidth, which the
  current barely moves. Kept: 10, 5 and 5 units.
- What: the prbs bench's operating point did not converge at ss_cold (gmin and source stepping
  both failed) with reltol 1e-4. Fix: reltol 5e-4 there; gear still avoids the timestep stalls and
  the run gives 0 errors and 510 mVppd.

## Crossings of the ranges
Run once, outside CI, from the decks that `signoff sim ... --corner tt` writes, with the corner
lines changed by a scratch script: slow and cold (ss, 1.14 V, -40 C, typical R and C), fast and hot
at low supply (ff, 1.14 V, 85 C, low R, typical C), passives against transistors (ss, 1.14 V, 85 C,
low R and low C; ff, 1.26 V, -40 C, high R and high C). Extracted core, trim code 3. No row is
missed and no block stopped working, so no case was added as a row.

The figures of the chain (`ac`) are these.

| crossing | gain (dB) | bandwidth (GHz) | group delay (ps) | peaking (dB) | low corner (kHz) | lowest tail (V) |
|---|---|---|---|---|---|---|
| ss, 1.14 V, -40 C | 42.74 | 6.31 | 7.75 | 0.07 | 56.2 | 0.089 |
| ff, 1.14 V, 85 C, low R | 33.96 | 7.11 | 6.85 | 0.07 | 39.1 | 0.172 |
| ss, low R, low C | 33.82 | 6.84 | 6.23 | 0.08 | 41.7 | 0.077 |
| ff, high R, high C | 42.87 | 5.41 | 9.02 | 0.10 | 44.4 | 0.300 |

The offset loop (`loop`) and the bias block (`bias_tree`) at the same crossings are these.

| crossing | loop gain T0 (dB) | phase margin (deg) | rail pb (uA) | master gm/Id (/V) | start-up error (%) |
|---|---|---|---|---|---|
| ss, 1.14 V, -40 C | 25.6 | 93.0 | 96.0 | 38.6 | 3e-4 |
| ff, 1.14 V, 85 C, low R | 16.8 | 98.3 | 114.5 | 23.6 | 1e-4 |
| ss, low R, low C | 16.5 | 98.6 | 120.1 | 24.1 | 2e-4 |
| ff, high R, high C | 26.4 | 92.7 | 83.9 | 38.4 | 3e-4 |

The start-up error is the master's current after a supply ramp or an enable step, against its
operating point, the worst of 1.14 V and 1.26 V.

## Behavioural model
Figures from `signoff sim signoff/ruspeak.toml model --corner C` (extracted core) and from scratch
fits of its stage runs at tt.

- What: with the stage shape a0 (1 + s/wz) / (1 + s/wp + s^2 / (wp wz)) fitted to 10 GHz the
  model's bandwidth was within 1 % at tt, but its group delay varied by 10.1 ps against 6.9 ps on
  the transistors' stage runs (fitted to 15 GHz: 6.39 GHz and 11.3 ps). Cause: each stage's small
  phase error adds up over eleven stages. Fix: a second pole fp2 after the peaked node, fitted on
  log magnitude and phase: 6.24 GHz and 7.6 ps.
- What: the termination did not fit a resistor in parallel with a capacitor (6.8 % off). Cause:
  the input pair's Miller capacitance sees a gain that rolls off, so the input looks lossy. Fix:
  a series resistance rcin on the input capacitance: 0.3 to 0.7 % at every corner.
- What: the tanh fitted by least squares with a0 free gave a0 = 1.76 to 1.86 for stages whose
  small-signal gain is 1.48 to 1.64, and with a0 held vlim came out 10 to 20 % above each
  plateau. Cause: the cells limit harder than tanh. Fix: a0 held at the AC fit (the DC slope agrees
  within 0.3 %) and the tanh passed through the transfer's last point, where the chain drives the
  stage hardest. Gain cells 1 and 5 never flatten, because the stage before them cannot drive them
  that far.
- What: the model's swing at 10 Gb/s is 419 mVppd at tt against 480 on the transistors' prbs
  bench, and 317 against 365 at ss_hot_lowr. Cause, in part: the softer tanh knee; and the
  driver's output in a closed-loop transient (269 mV 1.9 ns after a step, 257 mV at 5.9 ns) lies
  above its DC plateau (233 mV), while the open chain's transient matches its DC. Not isolated
  further; the datasheet lists the difference.
- What: the bench stopped at ss_cold and ff_cold on "singular matrix" warnings. Cause: those are
  gmin stepping's, which source stepping then recovers from. Fix: only error lines, aborted runs
  and timestep stalls fail a run.
- What: the noise sizing refused the noise deck's output: its ac and noise sweeps differ in the
  sixth digit of frequency. Fix: the gain is interpolated onto the noise points.
- What: with every coil sized for m = 1.41 the bench stopped on a stage misfit of 7.2 % (a 5 %
  hard stop), so the fault could not have been seen in a figure. Fix: the misfit is a figure
  (fit_err_pct) with its own row of 5 %, and only a misfit over 10 % stops the bench. The fault
  then gives 6.49 dB of model peaking at tt and 3.53 dB at ss_hot, and is planted as
  tests/faults/coils_max_bandwidth.patch against the own row model_peaking.
- What: the first runs of the model ignored the termination's series resistance. Cause: the
  stage had no rcin parameter, and ngspice takes an unknown model parameter as a warning
  ("unrecognized parameter (rcin) - ignored"). Fix: rcin in model/ruspeak_stage.va; the bench
  now fails a run on that warning or a model issue, and tests/test_stage_model.py holds the
  compiled stage to its closed forms (AC within 1e-4, DC tanh, common modes).

## Drawn leaves
Each leaf was drawn in its own script and checked in its own configuration (signoff/NAME.toml:
DRC, LVS, extraction and one row at the five corners).

- What: term_in's termination resistors had their EXTBlock 0.28 um apart (rule EXTB.b, 0.31).
  Cause: both input ends sat exactly on the pins' line. Fix: each end moved 0.05 um off the line.
- What: Metal3 notches of 0.11 um at the ends of term_in's pair (M3.b). Cause: 1.2 um via3 pads
  at 0.51 um pitch stood out of a 0.6 um bus. Fix: the bus is 1.3 um tall.
- What: term_in's output wiring was 5.92 and 6.18 fF with the loads right of the tail column.
  Fix: the loads over the pair's right end, 5.65 and 5.96 fF. Still about 0.8 fF over the
  5 fF budget: 1.7 to 2.1 fF of it is drain-to-tail coupling inside the 100 um pair and 1.0 fF
  coupling to the gate bus.
- What: out_driver's first LVS found vdd cut off from the back-termination. Cause: a TopVia2 area
  of 1.6 um gets no cut in Magic. Fix: 1.9 um.
- What: out_driver's inputs coupled 2.8 fF to each other and its outputs carried 11.6 and 12.0 fF.
  Cause: the replica feeds ran 1 um apart over 28 um, and a Metal5 vdd plate covered both output
  straps. Fix: feeds 3.06 um apart, Metal5 only over the resistors' vdd halves, outputs on
  Metal5: 9.15 and 8.77 fF on the inputs (3 fF of it the replica feeds), 9.50 and 9.91 fF on the
  outputs.
- What: offset_loop's rhigh rows had their EXTBlock 0.12 um apart, and the bias tree's resistor
  strings too (28 errors). Cause: layout/resistor_layers.py grows EXTBlock by 0.18 um round each
  resistor, and rows at the generator's 0.48 um spacing leave too little between them. Fix: row
  pitch 1.17 um in the loop, 0.7 um gaps in the bias tree.
- What: the loop's cap halves were to be 57.7 um plates. Cause: Magic's cap_cmim generator stops
  at 30 um a side. Fix: each half as four 28.85 um units of the same area, in an ABBAABBA row; the
  schematic lists the units alike.
- What: the loop's filter time constant is 47.5 us at tt, not the 40 us of its first sizing.
  Cause: the kit's rhigh model narrows the body by 0.04 um and rises at this bias, 2.36 Mohm for
  1456 squares. Nothing changed; the row loop_filter_tau holds the schematic's corner spread
  widened by 10 % each way.
- What: the bias tree's first LVS found 241 PMOS against 116. Cause: its Metal1 gate bus stopped
  at every switch finger. Fix: the bus runs on over fingers with no head on that side. Then pb and
  pi were shorted to vdd: the via from a rail's gate bus sat on a vdd contact in rows with an
  even number of diode pairs; it now sits on the middle diode finger. Then one device reached vss
  only through the substrate: every vss line got its via3 on the rail.
- What: the bias tree's start-up bench did not finish within signoff's 30 minutes at tt on the
  extracted block. Cause: 761 finger devices, many carrying nA, against the default abstol of
  1 pA (22 Newton iterations a time point against 2.2 on the schematic). Fix: abstol 100 pA.
- What: every leaf's bounding box began at -0.03 um. Cause: the substrate ties' pSD grows 0.03 um
  past their diffusion in the GDS. Fix: the ties start 0.03 um inside the cell (gain_chain keeps
  its overhang).

## Drawn macro
Figures from `signoff sim signoff/ruspeak.toml BENCH --corner C` with ruspeak_core listed with
its layout (every block drawn and extracted, capacitance only).

- What: LVS of the macro found the nine gain-cell bias lines open. Cause: Magic writes no cut
  for a via area that rounds to 0.195 um, which a centre on an odd 2.5 nm gives when each edge is
  rounded to the 5 nm grid. Fix: layout/draw.tcl puts every via centre on the grid first.
- What: DRC found Via1 of 0.19 by 0.235 um at the sense taps' heads (V1.a). Cause: a via1 of the
  macro's own over the rhigh generator's via1. Fix: the heads are joined on their own Metal2.
- What: signoff's LEF check found Metal1 under no pin or obstruction at a sense tap's far head.
  Cause: Magic's `lef write -hide` left the generator's contact Metal1 out of its obstruction.
  Fix: the heads' Metal1 is repeated in the macro's own cell.
- What: building the macro rewrote the leaves' Magic cells. Cause: `writeall` saves every
  loaded cell back to its own folder. Fix: the macro saves only its own cell.
- What: with every block drawn the chain lost bandwidth: 5.02 GHz at ss_hot against 5.24 on the
  extracted core with schematic blocks, and 5.95 against 6.17 GHz at tt. Cause: term_in's output
  node rose from 70.4 to 85.7 fF: term_in's own wiring (5.65 fF), the loop's feedback drains
  (2.6 fF), the two injection risers of about 80 um up from the loop and the bridges to cell 1;
  the two risers 2.3 um apart coupled 3.2 fF to each other, which the differential signal sees
  twice. Node 0's stage alone (bw_n1) fell from 19.1 to 15.5 GHz at ss_hot. The even pair units of
  cells 1 to 4 add about 2 % to their nodes. Fix: the risers 6 um apart (coupling 1.9 fF, node
  84.2 fF) and every coil refitted for m = 3.1 on the macro's node C at tt (lcoil0 0.457 to
  0.565 nH). The 5 GHz row holds at 5.03 GHz at ss_hot; chain_bw_target and chain_alone_bw stay
  out of reach with new best figures (signoff/pending).
- What: the prbs bench's operating point failed at ss_cold on the macro (gmin and source stepping,
  then the transient operating point), and with KLU the ac and loop benches' too. Cause: the
  extraction keeps metal islands joined to the circuit by capacitance alone, and mirror nodes that
  float while source stepping; KLU takes a 1 Tohm shunt beside them for a singular matrix. Fix:
  rshunt 1e12 in the transient benches, rshunt 1e10 with source stepping at once (gminsteps=0)
  in the AC benches.
- What: the first clean-clone CI run on the macro missed the coil fault coils_max_bandwidth: at
  ss_cold, under the fault's coils, the model bench's stage runs never found their operating point
  (gmin and source stepping failed, the transient operating point ran for 17 minutes and
  stopped). Cause: KLU with a 1 Tohm shunt, which had passed every clean run. Fix: the stage
  runs, the trim bench and the macro's bias bench take the ac bench's options (rshunt 10 Gohm,
  source stepping at once); the fault then gives 3.4 to 11.9 dB of model peaking at the five
  corners, and the clean model bench's bandwidth error moved by at most 0.02 points.
- What: the extracted macro ran about nine times slower than its schematic (prbs 283 s against
  31 s at tt). Cause: 1040 NMOS and 566 PMOS instances, one a finger, against about 250 in the
  schematic, and 2571 coupling capacitors. Fix: KLU (ac twice as fast, prbs 1.9 times), a 5 ps
  step limit on prbs, 10 ns points and reltol 5e-4 on the start-up bench (2.4 times), the
  trim bench's transient and the chain's .noise out of CI (README, section 5).
- What (found while drawing term_in): `ac lin 2 100e6 5e9` writes one point in ngspice 45, so the
  ac, model and noise benches had interpolated their 5 GHz (or 7.5 GHz) edge. Fix: three points,
  and ruspeak.post fails when the second sweep has no point at either edge.

## Bandwidth from the mid-band gain
- What: counted from the gain at 10 MHz, the bandwidth at ss_hot was 4.93 GHz against the 5 GHz
  row on the extracted macro, where CI had passed it at 5.03 GHz. Cause: ruspeak/measure.py
  referred both -3 dB points to the gain at 1 GHz, which at ss_hot lies 0.14 dB down the chain's
  roll-off, so the row was judged at the -3.14 dB point; the coil code had been mended for the
  same error and the measurement code had not. Fix: both -3 dB points refer to the mid-band gain
  at 10 MHz, as the locked limits define it, with a known-answer test that tells the two
  references apart (tests/test_measure.py); the circuit was then mended (the entries below and
  doc/attempts/bandwidth_1.md to _3.md).
- What: at ss_hot every cell's feedback tail sits at 0.08 to 0.09 V and gives 0.83 to 0.93 of
  its tt current, where the rail asks for 1.007. Cause: the tail is a plain mirror of the cell's
  reference, which the replica holds at the main tail's depth, not at the feedback pair's. Open:
  held at the rail's ratio, the tails raise the feedback at ss_hot_lowr too and the gain there
  falls to 31.92 dB; a feedback current from iref would meet both but needs nine more bias lines
  (attempt 1).
- What: with the neutralising caps at one size per um of pair width (0.58 fF/um), ss_hot was
  1.6 % under the bandwidth row with 1.9 ps left of the group-delay row at ss_cold, and raising
  them traded one for the other (attempt 2). Cause: a sensitivity run (each cell's caps 20 % up, scratch, ac at ss_hot
  and ss_cold) showed that per ps of delay at ss_cold the caps of cells 7 to 9 buy about 1.7
  times the bandwidth of those of cells 2 to 5, and cell 1's, on term_in's heavy node, cost both.
  Fix: caps sized per cell, 2.00 um a side in cell 1 to 6.88 um in cell 8, coils refitted:
  5.23 GHz at ss_hot, group delay at most 9.68 ps.
- What: with the new caps the model bench failed at ss_cold ("stage shape misses the data by
  10.2 %") and model_fit read 6.1 % at tt. Cause: the node ratios of stages 6 to 8 carry a bump
  near 7 GHz and a slower fall above it from the next cell's feedback pair and caps, which one
  pole pair, a zero and a second pole cannot follow. Fix: each model stage ends in a second-order
  section held between 1 and 10 GHz with Qs of 0.3 to 3; the largest misfit is 1.9 %.
- What: the first cut put cell 1's caps at 1.17 um. LVS of gain_chain found 16 cap_cmim against
  18 and cell 1's input nets joined to its output nets, and the macro's extraction lost its net
  names. Cause: below the 2 um a side that the kit's Magic generator sets as its smallest
  (ihp-sg13g2-cap.tcl, wmin 2.00), the two caps were not extracted as devices; why their plates
  came out joined was not looked into. Fix: 2.00 um.
- What: the prbs bench's operating point failed at ss_cold on the new extraction (gmin and source
  stepping, then the transient operating point). Cause: the 1 Tohm rshunt and gmin stepping that
  the transient benches kept. Fix: rshunt 10 Gohm and source stepping at once, as in the ac bench.
