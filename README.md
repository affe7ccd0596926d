# Ruspeak

Ruspeak is a 10 Gb/s limiting post-amplifier for the receive path of an optical link, in IHP
SG13G2 with 1.2 V sg13_lv MOS only. It takes a differential signal of 10 mVppd and up from a TIA
behind 50 ohm a side, amplifies it to a limited CML swing into 100 ohm differential with 100 fF a
side, and keeps its group delay flat so that the eye stays open. Its technique is shunt peaking at
m = (R + Rcoil)^2 C / L = 3.1, the maximally flat group-delay value, on the whole capacitance of
every peaked node.

The chain is term_in, nine active-feedback gain cells and a back-terminated driver. Every row of
the specification is met at the five corners, the transistor rows with the gain cells drawn and
extracted and the model's agreement within 1.9 %. Two own bandwidth targets above the 5 GHz row
stay unmet after three recorded attempts each (section 4, signoff/pending). The datasheet is
doc/datasheet.md; the Verilog-A model is model/.

## 1. Block diagram
```
                vdd (1.14-1.26 V)            coils: 2 per peaked node, lumped, Q = 8 at 5 GHz, outside the core
 50 ohm +-----------+  +---------------- gain_chain (drawn, extracted) ----------------+  +------------+
 src -->| term_in   |->| gain_cell 1 -> 2 -> ... -> 9, active feedback, neutralised      |->| out_driver |--> 100 ohm diff
 PRBS   | 2x50 ohm  |  | 1.6, 1.6, 1.6, 1.6, 2.1, 2.8, 3.7, 5.0, 6.5 mA, each m = 3.1      |  | 50 ohm b-t |    + 100 fF/side
        | to vdd    |  +--------------------------------------------------------+-------+  | 9 mA       |
        | 3 mA      |<--- injection: feedback pair drains ---------------------+  |           +------------+
        +-----------+                                                          |  | sense
                                      offset_loop: 2 x 2 Mohm rhigh, 10 pF floating cap_cmim, 0.4 mA pair
 iref --> bias_tree: weak-inversion master + Vgs/R branch + iref share -> term_in, gain cells;  iref -> driver, loop
 pd, trim[2:0] --> ctrl (rtl/ruspeak_ctrl.sv on the kit's cells) --> en, th[2:0] --> bias_tree
```

The blocks are listed below, one file each under cells/; ports are in .subckt order.

| cell | ports | what it is |
|---|---|---|
| term_in | inp inn outp outn lp ln ib vdd vss | 50 ohm rppd from each pin to vdd, 100 um pair at 3 mA, 142 ohm peaked load |
| gain_cell | inp inn outp outn lp ln ib vdd vss | NMOS CML pair, rppd loads, feedback pair (7 %) to the in-phase input node, neutralising cap_cmim, tail mirror whose reference is held at the tail's depth by a replica pair; sized by parameter |
| gain_chain | inp inn outp outn l1p l1n ... l9p l9n ib1 ... ib9 vdd vss | the nine tapered gain cells, the drawn core |
| out_driver | inp inn outp outn ib vdd vss | 80 um pair, 9 mA from iref, replica-held tail, 50 ohm back-termination |
| offset_loop | senp senn injp injn ib vdd vss | rhigh and floating cap_cmim low-pass, 12 um feedback pair at term_in's outputs |
| bias_tree | iref en th0 th1 th2 ib_in ib_g1 ... ib_g9 ib_drv ib_ofc vdd vss | weak-inversion beta multiplier and Vgs/R branch blended with an iref share, iref copy, trim, power-down, a start-up for each self-biased branch |
| trim_leg | out rail sw vdd | one switched PMOS mirror unit of the trim |
| coil | a b | lumped L with series R for Q = 8 at 5 GHz, the one element that is not a kit device |
| ctrl | pd trim0 trim1 trim2 en th0 th1 th2 vdd vss | gate netlist of rtl/ruspeak_ctrl.sv on the kit's cells (generated: `make cells/ctrl.spice`) |
| ruspeak | inp inn outp outn iref pd trim0 trim1 trim2 vdd vss | top level; ruspeak_open opens the offset loop for the loop bench |

## 2. Design
Each gain cell's gain is (gm / Id) V_R, where V_R = 0.30 V is its load's drop at balance. Headroom
at 1.14 V caps V_R and the pair's current density (45 uA/um), so the nine cells give about 3.5 dB
each. A feedback pair of 7 % of the main pair pulls current from the in-phase input node. Its loop
gain rises with the open-loop gain, so the cold and high-resistor corners turn their surplus gain
into bandwidth: on the cell study bench its gain spreads 0.9 dB over the corners against 1.9 dB
for a plain neutralised cell, with 10 % more bandwidth at ss_cold (doc/failures.md, "The cell
study"). Cross-coupled cap_cmim of 0.58 fF per um of pair width cancel part of the Miller
capacitance; their size is set against the group-delay row.

Each tail is a mirror of one reference finger. The finger's drain is held at the pair's common
source by a replica pair (gates on the inputs, scaled to the 100 uA reference), so the ratio holds
at balance and in limiting while the tails sit as low as 0.077 V at ss_hot_lowr.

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

## 3. Drawn core
layout/gain_chain.tcl draws gain_chain in Magic from the kit's device generators and hand-drawn
layers; the table at its top holds the rows of cells/gain_chain.spice. Each input pair is one
diffusion of two-finger units in a mirrored A/B pattern with dummies; the tail and its reference
finger form one array with the reference at its centre; p and n sides are mirror images. The pair's
drains are contacted at their far end only and rise to Metal3 straps, which keeps each output node
at 9.5 to 20 fF of extracted wiring. layout/resistor_layers.py adds the resistor layers that
Magic's GDS lacks. signoff/gain_chain.toml checks the core alone (DRC, LVS, capacitance
extraction, the own row chain_alone_bw, the planted layout fault), and `make rules` measures LU.b
and the wide-metal spacing rules with the project's own script (doc/layout_rules.md). Every bench
of signoff/ruspeak.toml simulates the extracted core, and the coils are sized for m = 3.1 on the
extracted node capacitance at tt. Plot: doc/plots/gain_chain_layout.png.

## 4. Results
The table gives every row of signoff/ruspeak.toml. Run: `signoff run signoff/ruspeak.toml` as
`make check` runs it (`.ci/run` on a clean clone of b5277c9 with an empty HOME, 2026-12-25, 26
minutes, SIGNOFF OPEN with only the two own bandwidth targets open); its table is
build/signoff/ruspeak/spec/table.md. The transistor figures equal those of the previous CI run
(b7f63a7), and the model figures those of `signoff sim ... model --corner C`. View: **extracted** core (gain_chain, capacitance only) with every other block as
schematic, for every transistor row; the model rows are the Verilog-A chain fitted on that view;
logic rows from Icarus and the kit's OpenROAD flow. Trim code 3.

| row | limit | tt | worst (corner) | view | state |
|---|---|---|---|---|---|
| gain | >= 32 dB | 39.15 dB | 33.84 dB (ss_hot_lowr) | extracted | met |
| bandwidth | >= 5 GHz | 6.17 GHz | 5.24 GHz (ss_hot) | extracted | met |
| peaking | <= 1 dB | 0.08 dB | 0.11 dB (ss_hot) | extracted | met |
| group_delay | <= 12 ps | 7.04 ps | 10.27 ps (ss_cold) | extracted | met |
| low_corner | <= 1000 kHz | 44.8 kHz | 53.8 kHz (ff_cold) | extracted | met |
| swing | >= 300 mVppd | 480.2 mVppd | 365.1 mVppd (ss_hot_lowr) | extracted | met |
| offset | <= 1.5 mV | 0.81 mV, worst of 30 samples | | extracted | met |
| power | <= 60 mW | 52.7 mW | tt only | extracted | met |
| loop_stability | >= 60 deg | 94.5 deg | 92.3 deg (ss_cold) | extracted | met |
| startup | <= 2 us | 0.30 us | 0.36 us (ss_hot_lowr) | extracted | met |
| function_typical | 0 errors | 0 | tt only | extracted | met |
| function | 0 errors | 0 | 0 at every corner | extracted | met |
| model_bandwidth | <= 10 % | 1.12 % | 1.81 % (ss_cold) | model on extracted | met |
| logic_bench / logic_reset | 0 / 0 | 0 / 0 | | Icarus | met |
| logic_routing | 0 | 0 | | OpenROAD | met |
| logic_slack_slow / _fast | >= 0 ns | 4.38 / 4.16 ns | | OpenROAD | met |
| s11 (stretch) | <= -10 dB | -16.1 dB | -15.3 dB (ff_cold) | extracted | met |
| eye (stretch) | >= 0.7 UI | 0.995 UI | 0.985 UI (ss_hot) | model | met |
| model_fit (own) | <= 5 % | 1.5 % | 3.7 % (ss_cold) | model on extracted | met |
| model_peaking (own) | <= 1 dB | 0.05 dB | 0.08 dB (ss_hot) | model | met |
| rppd_noise_ratio / rhigh_noise_ratio (own) | 0.9 to 1.1 | 1.0000 / 1.0000 | 1.0000 / 1.0000 | kit resistors | met |
| chain_bw_target (own) | >= 5.6 GHz | 6.17 GHz | 5.24 GHz (ss_hot) | extracted | **missed**, out of reach after three attempts |
| trim_monotonic (own) | >= 0.5 mA | 6.23 mA | tt only | extracted | met |
| trim_top_equal (own) | <= 1 % | 0 % | tt only | extracted | met |
| coil_m_min / coil_m_max (own) | 2.9 / 3.3 | 3.10 / 3.10 | tt only | extracted | met |
| chain_alone_bw (own, gain_chain.toml) | >= 5.5 GHz | 6.33 GHz | 5.36 GHz (ss_hot) | extracted | **missed**, out of reach after three attempts |

The model bench also prints figures that no row holds: the PRBS15 eye of 12000 bits with input
noise sized from .noise is 0.88 to 0.915 UI wide, and the input-referred noise to 7.5 GHz is 147
to 218 uV rms, which gives a sensitivity estimate of 3.7 to 4.7 mVppd at a BER of 1e-12 (doc/datasheet.md,
sections 5 and 7).

Four planted faults are [[fault]] entries, each a patch applied to a copy:

| fault | what it plants | caught by |
|---|---|---|
| tests/faults/coil_next_input_only.patch | cell 1's coil sized on the next stage's input alone | coil_m_max |
| tests/faults/coils_max_bandwidth.patch | every coil sized for m = 1.41, the maximum-bandwidth value | model_peaking (the model's peaking, 6.49 dB at tt) |
| tests/faults/cap_plate_via_one_side.patch (gain_chain.toml) | the Via4 row under one neutralising cap's bottom plate drawn on the other side, leaving that plate open | LVS of gain_chain |
| tests/faults/ctrl_swap_th.patch | thermometer legs th[0] and th[1] swapped in the logic | logic_bench |

The design's own targets of the corner work, against the same run: gain >= 33.5 dB at every corner
(met, 33.84), bandwidth >= 5.6 GHz (missed at ss_hot, 5.24), group delay <= 8 ps (missed at
ss_hot, ss_hot_lowr and ss_cold, 10.27 worst), swing >= 400 mVppd (missed at ss_hot_lowr, 365.1),
low corner <= 200 kHz (met), power <= 56 mW at tt (met), every tail >= 0.12 V at ss_hot_lowr
(missed, 0.077 V; the replica holds the tail currents within 5 % of nominal there). The offset
bench's 30 samples give a chain gain of 38.05 to 39.99 dB at tt. Plots from `make sim` (extracted
core, tt): doc/plots/ac_tt.png and doc/plots/eye_tt.png; from `make plots`: doc/plots/ac_corners.png
(five corners) and doc/plots/eye_model_tt.png (the model's noisy PRBS15 eye at tt).

## 5. How to build and check
- Needs: ngspice 45, OpenVAF, Icarus Verilog, Yosys (read_slang built in), Magic, KLayout,
  OpenROAD-flow-scripts in $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT, $PYTHON_EXE with the
  klayout module, Python 3.11 with requirements.txt, and **`signoff`**, the project's sign-off
  tool: it runs the benches at every corner and holds each figure to the specification. Only a
  last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on
  signoff/pending.
- Test command (what CI runs, `.ci/run`): **`make check`**. It builds the generated files, the
  compiled model stage (build/model/ruspeak_stage.osdi) and the layout, checks that the generated files equal what their generators make, runs pytest, the
  logic bench and the layout rules, prints signoff/pending, and runs `signoff run` on every
  configuration in signoff/.
- `make layout`: build/layout/gain_chain.gds; `make layout-plot`: the layout's PNG.
- `make sim`: ac and prbs at tt, their figures and the two plots.
- `make plots`: the datasheet's curves, ac at the five corners and the model's eye at tt.
- `make rules` (GDS=path): the project's own LU.b and wide-metal spacing margins.
- One bench at one corner: `signoff sim signoff/ruspeak.toml BENCH --corner tt`. Benches with no
  row of their own run this way: `cell` (the cell study), `bias_tree` (the bias block alone; its
  device probes need `--schematic`), `ctrl_gates` (the logic's gate netlist in ngspice) and
  `input_stress` (the pin amplitude at which the input pair reaches the supply).

## 6. Behavioural model
model/ruspeak_stage.va holds one stage: a tanh limiter (small-signal gain a0, limited swing vlim)
into a shunt-peaked node (pole fp, coil zero fz) and a second pole fp2, with input and output
common modes and, for the first stage, the termination. model/ruspeak_model.spice chains eleven
stages. The bench `model` (`python3 -m ruspeak.model_bench`) fits every stage at the corner being
run from the open chain's stage runs (benches/model_stages.sp), runs the transistor chain's own ac
and noise decks, writes the fitted cards to stages.inc under its run folder, and runs the model's ac
(benches/model_ac.sp) and its long PRBS7 and noisy PRBS15 records (benches/model_prbs.sp). To use
the model elsewhere, compile the stage with `openvaf model/ruspeak_stage.va`, load it with
`pre_osdi`, include model/ruspeak_model.spice and a corner's stages.inc, and instance
`ruspeak_model inp inn outp outn`.

## 7. Layout of the repository
cells/ (one block a file) · benches/ (plain ngspice decks; benches/prbs7_src.inc is generated by
`python3 -m ruspeak.prbs`) · model/ (the Verilog-A stage and the chain) · ruspeak/ (Python: ac
figures, loop margin, PRBS7 and PRBS15, eye, noise, coil sizing, the closed-form peaked stage, the
model fit and bench, datasheet plots) · rtl/ tb/ flow/ (the logic, its Icarus bench, its
synthesis to the kit's cells and its OpenROAD flow) · layout/ (the core in Magic Tcl, the resistor
layers, the plot, the rules measurement) · signoff/ (configurations, locked limits copy, pending) ·
tests/ (pytest, cases, planted faults) · doc/ (datasheet.md, design_review.rst, failures.md,
layout_rules.md, plots).
