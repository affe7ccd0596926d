# Ruspeak

Ruspeak is a 10 Gb/s limiting post-amplifier for the receive path of an optical link, in IHP
SG13G2 with 1.2 V sg13_lv MOS only. It takes a differential signal of 10 mVppd and up from a TIA
behind 50 ohm a side, amplifies it to a limited CML swing into 100 ohm differential with 100 fF a
side, and keeps its group delay flat so that the eye stays open. Its technique is shunt peaking at
m = (R + Rcoil)^2 C / L = 3.1, the maximally flat group-delay value, on the whole capacitance of
every peaked node.

Every analog block is drawn and placed in one macro, ruspeak_core, and every row of the
specification is met at the five corners on the extracted macro. One own bandwidth target above
the 5 GHz row (5.6 GHz) stays unmet after three recorded attempts (section 4, signoff/pending). The
datasheet is doc/datasheet.md; the Verilog-A model is model/.

## 1. Block diagram
```
                  vdd (1.14-1.26 V)          coils: 2 per peaked node, lumped, Q = 8 at 5 GHz, outside the macro
 +------------------------------------- ruspeak_core (drawn, extracted) -----------------------------------+
 |          +-----------+   +-------------------- gain_chain --------------------+  sense  +------------+  |
 | inp/inn->| term_in   |-->| gain_cell 1 -> 2 -> ... -> 9, active feedback,     |--taps-->| out_driver |--+--> outp/outn
 |          | 2x50 ohm  |   | neutralised, 1.6 to 6.5 mA, each node m = 3.1      |  20 k   | 9 mA, 50   |  |    100 ohm diff
 |          | 3 mA      |   +----------------------------------------------------+  | |    | ohm b-t    |  |    + 100 fF/side
 |          +-----------+                                                            | |    +------------+  |
 |               ^ injection        offset_loop: 2 x 2.36 Mohm rhigh, 2 x 5 pF      sop son  (pins; ruspeak
 |               +------------ cap_cmim halves, 12 um feedback pair <------------- sip sin   joins them)  |
 |   iref, en, th[2:0] --> bias_tree: weak-inversion master + Vgs/R + iref share, trim --> 12 bias lines   |
 +---------------------------------------------------------------------------------------------------------+
   pd, trim[2:0] --> ctrl (rtl/ruspeak_ctrl.sv on the kit's cells) --> en, th[2:0]
```

The blocks are listed below, one file each under cells/; ports are in .subckt order.

| cell | ports | what it is |
|---|---|---|
| term_in | inp inn outp outn lp ln ib vdd vss | 50 ohm rppd from each pin to vdd, 100 um pair at 3 mA, 142 ohm peaked load |
| gain_cell | inp inn outp outn lp ln ib vdd vss | NMOS CML pair, rppd loads, feedback pair (7 %) to the in-phase input node, neutralising cap_cmim, tail mirror whose reference is held at the tail's depth by a replica pair; sized by parameter |
| gain_chain | inp inn outp outn l1p l1n ... l9p l9n ib1 ... ib9 vdd vss | the nine tapered gain cells |
| out_driver | inp inn outp outn ib vdd vss | 80 um pair, 9 mA from iref, replica-held tail, 50 ohm back-termination |
| offset_loop | sip sin injp injn ib vss | two 728 um rhigh bodies and a floating cap_cmim in two anti-parallel halves, 12 um feedback pair at term_in's outputs |
| bias_tree | iref en th0 th1 th2 ib_in ib_g1 ... ib_g9 ib_drv ib_ofc vdd vss | weak-inversion beta multiplier and Vgs/R branch blended with an iref share, iref copy, trim, power-down, a start-up for each self-biased branch |
| trim_leg | out rail sw vdd | one switched PMOS mirror unit of the trim, included by bias_tree |
| ruspeak_core | inp inn outp outn l0p l0n ... l9p l9n sop son sip sin iref en th0 th1 th2 vdd vss | the drawn macro: every block above, the two 20 kohm sense-tap head pieces, and their wiring |
| coil | a b | lumped L with series R for Q = 8 at 5 GHz, the one element that is not a kit device |
| ctrl | pd trim0 trim1 trim2 en th0 th1 th2 vdd vss | gate netlist of rtl/ruspeak_ctrl.sv on the kit's cells (generated: `make cells/ctrl.spice`) |
| ruspeak | inp inn outp outn iref pd trim0 trim1 trim2 vdd vss | top level: ruspeak_core, its twenty coils and ctrl; ruspeak_open brings out the loop's break for the loop bench |

## 2. Design
Each gain cell's gain is (gm / Id) V_R, where V_R = 0.30 V is its load's drop at balance. Headroom
at 1.14 V caps V_R and the pair's current density (45 uA/um), so the nine cells give about 3.5 dB
each. A feedback pair of 7 % of the main pair pulls current from the in-phase input node. Its loop
gain rises with the open-loop gain, so the cold and high-resistor corners turn their surplus gain
into bandwidth: on the cell study bench its gain spreads 0.9 dB over the corners against 1.9 dB
for a plain neutralised cell, with 10 % more bandwidth at ss_cold (doc/failures.md, "The cell
study"). Cross-coupled cap_cmim cancel part of the Miller capacitance. They are sized per cell
against the bandwidth at ss_hot and the group delay at ss_cold: 0.34 fF per um of pair width in
cells 1 to 4, 0.41, 0.49 and 0.87 in cells 5 to 7, 1.28 in cell 8 and 0.81 in cell 9. Per ps of
group delay a cap in cells 7 to 9 buys about 1.7 times the bandwidth that one in cells 2 to 5
does, and cell 1's, on term_in's heavy output node, costs both, so it is the kit's smallest
(doc/failures.md, "Bandwidth from the mid-band gain").

Each tail is a mirror of one reference finger. The finger's drain is held at the pair's common
source by a replica pair (gates on the inputs, scaled to the 100 uA reference), so the ratio holds
at balance and in limiting while the tails sit as low as 0.076 V at ss_hot_lowr.

Rail pb feeds term_in and the nine cells. It is 10 units of a weak-inversion master (T / R), 5 of
a Vgs/R branch and 5 of iref, in 5 uA units of 20. Relative to tt it gives 1.007, 1.196, 0.887 and
0.976 at ss_hot, ss_hot_lowr, ss_cold and ff_cold (`bias_tree`, schematic). The driver and the
offset loop take a copy of iref. The codes of trim[2:0] set every output as follows.

| trim[2:0] | th[2:0] | output current |
|---|---|---|
| 0 | 000 | 0.85 of nominal |
| 1 | 001 | 0.90 of nominal |
| 2 | 011 | 0.95 of nominal |
| 3 | 111 | 1.00 of nominal |
| 4 to 7 | 111 | as code 3 |

Codes above 3 repeat code 3 because the tails have no headroom left for more current at
ss_hot_lowr. With pd = 1, en and every th are 0 and every tail is off.

The offset loop senses the chain's output through two 20 kohm rhigh head pieces that stand at the
driver's input, so the last cell's node carries only their near ends. Their far ends (sop, son)
and the starts of the long bodies (sip, sin) are pins of the macro, which ruspeak joins; the loop
bench opens the loop there.

## 3. Drawn macro
Each leaf is a Magic Tcl script in layout/ that places the kit's device generators and draws its
own wiring with the helpers of layout/draw.tcl; layout/resistor_layers.py adds the resistor layers
that Magic's GDS lacks. The matching follows one rule set: every differential pair is
common-centroid in both axes with dummies at both ends (each device of gain_chain's pairs has an
even number of two-finger units), every mirror array has its reference at the centre, the two
sides' rppd sit side by side, the loop's rhigh bodies are interleaved and its cap_cmim halves lie
in an ABBAABBA row, and the bias master's 1 : 8 pair is a 3 x 3 with the unit at the centre.

| leaf | script | size (um) | own configuration and row |
|---|---|---|---|
| term_in | layout/term_in.tcl | 36.2 x 35.8 | signoff/term_in.toml: S11 of the block alone, 100 MHz to 5 GHz, <= -10 dB |
| gain_chain | layout/gain_chain.tcl | 201.0 x 75.7 | signoff/gain_chain.toml: chain_alone_bw, the chain alone into the driver, >= 5.5 GHz, and the planted layout fault |
| out_driver | layout/out_driver.tcl | 34.4 x 63.5 | signoff/out_driver.toml: differential output resistance at 1 GHz, 80 to 110 ohm |
| offset_loop | layout/offset_loop.tcl | 259.0 x 41.6 | signoff/offset_loop.toml: filter time constant, 30.8 to 83.5 us |
| bias_tree | layout/bias_tree.tcl | 271.0 x 98.2 | signoff/bias_tree.toml: start-up of the block alone, <= 2 us |

layout/ruspeak_core.tcl places the leaves and draws straight wires between their pins; it is no
router. Signal runs left to right along the top: input pins, term_in, the nine cells, the sense
taps and the driver, output pins on Metal5 at the right edge. Under the row lie a Metal3 vss bus
and a channel of Metal4 tracks, then the offset loop, then the bias tree. The twelve bias lines
leave the bias tree's left edge, rise in a Metal5 column at the macro's left edge and run along
the channel to each block's Metal5 stub. The loop's feedback drains rise on Metal5 in the gap
between term_in and cell 1, 6 um apart. vdd is on TopMetal2 (the row's rails and a strap down the
left edge) and vss on TopMetal1 (a strap down the left edge joining the rails). The macro is
313.5 um by 230.8 um; its coil ports are the leaves' TopMetal2 pads. Plot:
doc/plots/ruspeak_core_layout.png (`make layout-plot`); the core alone:
doc/plots/gain_chain_layout.png.

signoff/ruspeak_core.toml checks the macro (DRC, LVS, capacitance extraction, its LEF from
`make lef`, and two rows on its bias lines: every block's reference between 300 and 900 mV at the
operating point), and `make rules` measures LU.b and the wide-metal spacing rules on it with the
project's own script (doc/layout_rules.md). signoff/ruspeak.toml lists ruspeak_core with its
layout, so every bench simulates the extracted macro: each run's cells.spice holds the extracted
ruspeak_core (1606 MOS, 2559 wiring capacitors) and no schematic block. The coils are sized for
m = 3.1 on the macro's extracted node capacitance at tt.

## 4. Results
The table gives every row of signoff/ruspeak.toml at tt and at its worst corner on the extracted
macro (CI: `.ci/run` on a clean clone of 3c41420 with an empty HOME, 2026-12-26; its tables are
build/signoff/NAME/spec/table.md). Gain and peaking are taken at 1 GHz; the bandwidth and the low
corner are counted from the mid-band gain at 10 MHz. Trim code 3. The logic rows come from Icarus
and the kit's OpenROAD flow.

| row | limit | tt | worst (corner) |
|---|---|---|---|
| gain | >= 32 dB | 38.82 | 33.23 (ss_hot_lowr) |
| bandwidth | >= 5 GHz | 6.18 | 5.23 (ss_hot) |
| peaking | <= 1 dB | 0.08 | 0.11 (ss_hot) |
| group_delay | <= 12 ps | 6.47 | 9.68 (ss_hot) |
| low_corner | <= 1000 kHz | 43.4 | 52.1 (ff_cold) |
| swing | >= 300 mVppd | 481.4 | 347.1 (ss_hot_lowr) |
| offset | <= 1.5 mV | | 0.55, worst of 30 samples |
| power | <= 60 mW | 52.7 | tt only |
| loop_stability | >= 60 deg | 94.3 | 91.7 (ss_cold) |
| startup | <= 2 us | 0.27 | 0.39 (ss_hot_lowr) |
| function_typical | 0 errors | 0 | tt only |
| function | 0 errors | 0 | 0 at every corner |
| model_bandwidth | <= 10 % | 1.31 | 1.52 (ss_cold) |
| logic_bench / logic_reset / logic_routing | 0 | 0 | |
| logic_slack_slow / _fast | >= 0 ns | 4.38 / 4.16 | |
| s11 (stretch) | <= -10 dB | -15.5 | -14.8 (ff_cold) |
| eye (stretch, model) | >= 0.7 UI | 1.0 | 0.99 (ss_cold) |
| model_fit (own) | <= 5 % | 0.9 | 1.9 (ss_hot) |
| model_peaking (own) | <= 1 dB | 0.08 | 0.11 (ss_hot) |
| rppd / rhigh_noise_ratio (own) | 0.9 to 1.1 | 1.0000 | 1.0000 |
| chain_bw_target (own) | >= 5.6 GHz | 6.18 | **5.23 (ss_hot), missed** |
| trim_monotonic (own) | >= 0.5 mA | 6.21 | tt only |
| trim_top_equal (own) | <= 1 % | 0 | tt only |
| coil_m_min / coil_m_max (own) | 2.9 / 3.3 | 3.10 / 3.10 | tt only |
| chain_alone_bw (own, gain_chain.toml) | >= 5.5 GHz | 6.78 | 5.73 (ss_hot) |

The binding corner for bandwidth is ss_hot, with 4.6 % above the row; the group delay's is ss_hot
too, with 2.3 ps to spare. The own target chain_bw_target stays out of reach after three recorded
attempts (doc/attempts/chain_bw_target_1.md to _3.md), as signoff/pending says.

Plots of the extracted macro, made on commit c1d4f9e: doc/plots/ac_tt.png and doc/plots/eye_tt.png
(`make sim`, tt), doc/plots/ac_corners.png (ac at the five corners) and doc/plots/eye_model_tt.png
(the model's noisy PRBS15 eye at tt), both from `make plots`.

The leaf configurations and the macro's own give these figures (the same CI run).

| configuration | DRC | LVS | row | tt | worst (corner) |
|---|---|---|---|---|---|
| term_in | clean | match | S11 <= -10 dB | -15.45 | -14.79 (ff_cold) |
| out_driver | clean | match | output resistance 80 to 110 ohm | 92.4 | 85.3 (ff_cold), 100.9 (ss_cold) |
| offset_loop | clean | match | filter time constant 30.8 to 83.5 us | 48.0 | 34.6 (ss_hot_lowr), 76.6 (ss_cold) |
| bias_tree | clean | match | start-up <= 2 us | 0.26 | 0.40 (ss_hot_lowr) |
| gain_chain | clean | match | chain_alone_bw >= 5.5 GHz | 6.78 | 5.73 (ss_hot) |
| ruspeak_core | clean | match | bias references 300 to 900 mV | 424 to 442 | 402 (ff_cold), 548 (ss_hot_lowr) |

Four planted faults are [[fault]] entries, each a patch applied to a copy:

| fault | what it plants | caught by |
|---|---|---|
| tests/faults/coil_next_input_only.patch | cell 1's coil sized on the next stage's input alone | coil_m_max |
| tests/faults/coils_max_bandwidth.patch | every coil sized for m = 1.41, the maximum-bandwidth value | model_peaking |
| tests/faults/cap_plate_via_one_side.patch (gain_chain.toml) | the Via4 row under one neutralising cap's bottom plate drawn on the other side, leaving that plate open | LVS of gain_chain |
| tests/faults/ctrl_swap_th.patch | thermometer legs th[0] and th[1] swapped in the logic | logic_bench |

## 5. How to build and check
- Needs: ngspice 45, OpenVAF, Icarus Verilog, Yosys (read_slang built in), Magic, KLayout,
  OpenROAD-flow-scripts in $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT, $PYTHON_EXE with the
  klayout module, Python 3.11 with requirements.txt, and **`signoff`**, the project's sign-off
  tool: it runs the benches at every corner and holds each figure to the specification. Only a
  last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on
  signoff/pending.
- Test command (what CI runs, `.ci/run`): **`make check`**. It builds the generated files, the
  compiled model stage (build/model/ruspeak_stage.osdi), every leaf's layout, the macro and its
  LEF, checks that the generated files equal what their generators make, runs pytest, the logic
  bench and the layout rules, prints signoff/pending, and runs `signoff run` on every
  configuration in signoff/ at once, each log headed by its configuration's minutes.
- `make layout`: build/layout/NAME.gds for every leaf and the macro; `make lef`:
  build/lef/ruspeak_core.lef; `make layout-plot`: the macro's PNG.
- `make sim`: ac and prbs at tt, their figures and the two plots.
- `make plots`: the datasheet's curves, ac at the five corners and the model's eye at tt.
- `make eyes`: the model's noisy PRBS15 record and the chain's .noise at the five corners
  (bench `eyes`), too long for CI; each corner's figures or failure go to build/eyes/CORNER.log,
  and the datasheet records them with their run.
- `make rules` (GDS=path): the project's own LU.b and wide-metal spacing margins.
- One bench at one corner: `signoff sim signoff/ruspeak.toml BENCH --corner tt`. Benches with no
  row of their own run this way: `cell` (the cell study), `bias_tree` (the bias block alone; its
  device probes need `--schematic`), `ctrl_gates` (the logic's gate netlist in ngspice),
  `input_stress` (the pin amplitude at which the input pair reaches the supply), `noise` (the
  chain's .noise) and `eyes`.

### CI budget
With every block extracted a bench runs about nine times slower than on the schematic: the
extraction lists 1606 MOS, one a finger, against about 250 instances in the schematic. Before
ruspeak.toml moved to the macro, one prbs and one startup run were timed on the extracted macro
(`signoff sim`, CPU seconds on this 8-core machine): prbs 283 s at tt, and at ss_cold its
operating point failed; startup 313 s at tt and 332 s at ss_cold. The benches were then changed:
KLU in every transistor bench but .noise, rshunt for the operating points, a 5 ps step limit on
prbs (the swing moved by 0.06 % against 1 ps), reltol 5e-4 on startup (0.4 ns), and the trim
bench without its transient. The chain's .noise and the model's noisy PRBS15 record, which hold
no row, left CI for `make eyes`. The budget, bench by bench, from a spec-only `signoff run` on
8 cores during the work and `signoff sim` of the benches changed after it:

| configuration | bench or check | runs | CPU per run (s) | CPU (s) |
|---|---|---|---|---|
| ruspeak | startup | 5 | 107 to 235 | 858 |
| ruspeak | prbs | 5 | 152 to 182 | 846 |
| ruspeak | model | 5 | 48 to 115 | 460 |
| ruspeak | offset | 30 | 8 to 19 | 344 |
| ruspeak | loop | 5 | about 40 | 200 |
| ruspeak | ac | 5 | 15 to 25 | 93 |
| ruspeak | trim, coils, resistor_noise | 7 | | 45 |
| ruspeak | flow, ctrl | 2 | | 50 |
| ruspeak | faults: model at 5 corners, coils at 5, logic | 11 | | 530 |
| bias_tree | DRC, LVS, start-up at 5 corners | | 85 to 100 | 470 |
| ruspeak_core | DRC, LVS, LEF, bias rows at 5 corners | | | 150 |
| gain_chain, term_in, out_driver, offset_loop | DRC, LVS, rows, layout fault | | | 120 |

That is about 4200 CPU seconds. The configurations run at once. The CI run named in section 4 was
held to 4 of this machine's 8 cores (`taskset -c 0-3 .ci/run`) to stand for a slower machine: it
took 22.5 minutes (1353 s, 4097 CPU seconds) and gave these minutes.

| configuration | minutes |
|---|---|
| ruspeak (spec 908 s, faults 359 s) | 21.2 |
| bias_tree | 6.7 |
| ruspeak_core | 1.8 |
| gain_chain | 1.7 |
| term_in | 1.0 |
| offset_loop | 1.0 |
| out_driver | 1.0 |

## 6. Behavioural model
model/ruspeak_stage.va holds one stage: a tanh limiter (small-signal gain a0, limited swing vlim)
into a shunt-peaked node (pole fp, coil zero fz), a second pole fp2 and a second-order section
(centre f3, pole and zero Qs q3p and q3z), with input and output common modes and, for the first
stage, the termination. The section carries the bump near 7 GHz that the next cell's feedback
pair and neutralising caps put on the node ratios of cells 6 to 8. model/ruspeak_model.spice chains eleven
stages. The bench `model` (`python3 -m ruspeak.model_bench`) fits every stage at the corner being
run from the open chain's stage runs (benches/model_stages.sp), runs the transistor chain's own ac
deck, writes the fitted cards to stages.inc under its run folder, and runs the model's ac
(benches/model_ac.sp) and a long noiseless PRBS7 record (benches/model_prbs.sp). The bench `eyes`
(`python3 -m ruspeak.model_bench --long`, `make eyes`) adds the chain's noise deck and a noisy
PRBS15 record. To use the model elsewhere, compile the stage with `openvaf
model/ruspeak_stage.va`, load it with `pre_osdi`, include model/ruspeak_model.spice and a corner's
stages.inc, and instance `ruspeak_model inp inn outp outn`.

## 7. Layout of the repository
cells/ (one block a file) · benches/ (plain ngspice decks; benches/prbs7_src.inc is generated by
`python3 -m ruspeak.prbs`) · model/ (the Verilog-A stage and the chain) · ruspeak/ (Python: ac
figures, loop margin, PRBS7 and PRBS15, eye, noise, coil sizing, the closed-form peaked stage, the
model fit and bench, datasheet plots) · rtl/ tb/ flow/ (the logic, its Icarus bench, its
synthesis to the kit's cells and its OpenROAD flow) · layout/ (draw.tcl, one script a leaf, the
macro, the LEF script, the resistor layers, the plot, the rules measurement) · signoff/
(configurations, locked limits copy, pending) · tests/ (pytest, cases, planted faults) · doc/
(datasheet.md, design_review.rst, failures.md, layout_rules.md, attempts/, plots).
