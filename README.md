# Ruspeak

Ruspeak is a 10 Gb/s limiting post-amplifier for the receive path of an optical link, in IHP
SG13G2 with 1.2 V sg13_lv MOS only. It takes a differential signal of 10 mVppd and up from a TIA
behind 50 ohm a side, amplifies it to a limited CML swing into 100 ohm differential with 100 fF a
side, and keeps its group delay flat so that the eye stays open. Its technique is shunt peaking at
m = R^2 C / L = 3.1, the maximally flat group-delay value, on every peaked node's whole C.

State: first cut on transistors (schematic with estimated wire loads). The whole chain with its
logic amplifies a 10 Gb/s PRBS7 at every corner with no error; the corners still miss gain, group
delay and swing (below, and signoff/pending). The core, gain_chain, is drawn for its nine
active-feedback cells and is clean in DRC and LVS; the rows below have not been run on it yet.

## Block diagram
```
                vdd (1.14-1.26 V)          coils: 2 per peaked stage, lumped, Q = 8 at 5 GHz, outside the core
 50 ohm +-----------+  +------------------ gain_chain (core, drawn) ---------------+  +------------+
 src -->| term_in   |->| gain_cell 1 -> 2 -> ... -> gain_cell 9                   |->| out_driver |--> 100 ohm diff
 PRBS   | 2x50 ohm  |  | 1.6 to 6.5 mA, active feedback, each peaked m = 3.1      |  | 50 ohm b-t |    + 100 fF/side
        | to vdd    |  +-----------------------------------------------+---------+  | 10 mA      |
        | 4 mA      |<--- injection: feedback pair drains ----------+   |            +------------+
        +-----------+                                               |   | sense
                                         offset_loop: 2 x 2 Mohm rhigh, 10 pF floating cap_cmim, 1 mA pair
 iref --> bias_tree: weak-inversion master + Vgs/R branch + iref share -> term_in, gain cells;  iref -> driver, loop
 pd, trim[2:0] --> ctrl (rtl/ruspeak_ctrl.sv on the kit's cells) --> en, th[2:0] --> bias_tree
```

| cell (cells/) | ports | what it is |
|---|---|---|
| term_in | inp inn outp outn lp ln ib vdd vss | 50 ohm rppd to vdd a side, 80 um pair, 4 mA, 100 ohm peaked load |
| gain_cell | inp inn outp outn lp ln ib vdd vss | NMOS CML pair, rppd loads, active feedback pair, neutralising cap_cmim, tail held by a replica pair; one file, sized by parameter |
| gain_chain | inp inn outp outn l1p l1n ... l9p l9n ib1 ... ib9 vdd vss | the nine tapered gain cells (the core) |
| out_driver | inp inn outp outn ib vdd vss | 80 um pair, 10 mA from the iref mirror, 50 ohm back-termination |
| offset_loop | senp senn injp injn ib vdd vss | rhigh + floating cap_cmim low-pass, short feedback pair at term_in's outputs |
| bias_tree | iref en th0 th1 th2 ib_in ib_g1 ... ib_g9 ib_drv ib_ofc vdd vss | weak-inversion beta multiplier and Vgs/R branch blended with an iref share (parameters ni and nv, units of 1/20), iref mirrors, thermometer trim, power-down, a start-up for each self-biased branch |
| trim_leg | out rail sw vdd | one switched PMOS mirror unit of the trim, three per bias_tree output |
| coil | a b | lumped L with series R for Q = 8 at 5 GHz (the only element that is not a kit device) |
| ctrl | pd trim0 trim1 trim2 en th0 th1 th2 vdd vss | gate netlist of rtl/ruspeak_ctrl.sv on the kit's cells (generated: `make cells/ctrl.spice`) |
| ruspeak | inp inn outp outn iref pd trim0 trim1 trim2 vdd vss | top level; ruspeak_open opens the offset loop for the loop bench |

## Bias and trim
Rail pb feeds term_in and the nine gain cells. It is a blend of three sources in 5 uA units of
its 20: 10 units from the weak-inversion master, 5 from a Vgs/R branch and 5 from iref. The
master's current rises with temperature and falls at ss_cold, while the Vgs/R branch gains at
ss_cold and with low resistors and the iref share is flat, so the blend keeps the gain cells'
current near 1.2 of tt at ss_hot_lowr and lifts it at ss_cold. The driver and the offset loop
take rail pi, a copy of iref. Each self-biased branch has its own start-up from the iref rail.

The rail at each corner is given below (`signoff sim signoff/ruspeak.toml bias_tree --corner C`,
schematic, trim code 3).

| corner | tt | ss_hot | ss_hot_lowr | ss_cold | ff_cold |
|---|---|---|---|---|---|
| rail pb (uA) | 100.48 | 101.20 | 120.13 | 89.08 | 98.02 |
| rail pb over tt | 1 | 1.007 | 1.196 | 0.887 | 0.976 |
| master unit (uA) | 5.036 | 5.442 | 6.705 | 3.325 | 4.362 |
| Vgs/R unit (uA) | 5.015 | 4.435 | 5.697 | 6.217 | 5.792 |
| iref unit (uA) | 5.011 | 4.922 | 4.919 | 4.948 | 5.089 |

Every output of bias_tree is 17 base units and three switched trim legs of one unit each. The
codes of trim[2:0] set the outputs as follows.

| trim[2:0] | th[2:0] | output current |
|---|---|---|
| 0 | 000 | 0.85 of nominal |
| 1 | 001 | 0.90 of nominal |
| 2 | 011 | 0.95 of nominal |
| 3 | 111 | 1.00 of nominal |
| 4 to 7 | 111 | as code 3 |

With pd = 1 the logic holds en and every th at 0, and every output of bias_tree carries under 1 nA.

## Results
Run: `signoff run signoff/ruspeak.toml` as `make check` runs it in CI (`.ci/run` on a clean clone,
2026-12-25); its table is build/signoff/ruspeak/spec/table.md and its figures per corner are in
build/signoff/ruspeak/spec/values.csv. View: **schematic** with estimated wire loads of 10 fF a
node for every transistor row (nothing extracted); logic rows from Icarus and the kit's OpenROAD
flow. Trim code 3 everywhere. The estimates have since left cells/gain_cell.spice, ahead of the
extracted core, and the table has not been run again without them.

| row | limit | tt | worst (corner) | state |
|---|---|---|---|---|
| gain | >= 32 dB | 36.0 dB | 24.95 dB (ss_hot_lowr); 28.95 at ss_hot | **missed**, pending |
| bandwidth | >= 5 GHz | 6.66 GHz | 5.37 GHz (ss_cold) | met |
| peaking | <= 1 dB | 0.03 dB | 0.08 dB (ss_hot_lowr) | met |
| group_delay | <= 12 ps | 9.98 ps | 13.02 ps (ss_hot_lowr) | **missed**, pending |
| low_corner | <= 1000 kHz | 47.3 kHz | 101.7 kHz (ff_cold) | met |
| swing | >= 300 mVppd | 460.8 mVppd | 162.9 mVppd (ss_hot_lowr); 253.7 at ss_hot | **missed**, pending |
| offset | <= 1.5 mV | 0.61 mV, worst of 30 samples | | met |
| power | <= 60 mW | 48.0 mW | tt only | met |
| loop_stability | >= 60 deg | 94.3 deg | 92.5 deg (ff_cold) | met |
| startup | <= 2 us | 0.11 us | 0.19 us (ss_cold) | met |
| function_typical | 0 errors | 0 | tt only | met |
| function | 0 errors | 0 | 0 at every corner | met |
| model_bandwidth | <= 10 % | | | no model yet, pending |
| logic_bench / logic_reset | 0 / 0 | 0 / 0 | | met (Icarus, RTL and gates) |
| logic_routing | 0 | 0 | | met (route DRC and KLayout block rules; 13 chip-level density rules reported apart) |
| logic_slack_slow / _fast | >= 0 ns | 4.36 / 4.15 ns | | met (virtual clock, 5 % derate) |
| s11 (stretch) | <= -10 dB | -18.1 dB | -16.9 dB (ff_cold) | met |
| eye (stretch, model) | >= 0.7 UI | | | no model yet (the transistor prbs bench gives 0.99 UI at tt, not this row) |
| chain_bw_ss_hot (own) | >= 5.6 GHz | | 5.58 GHz (ss_hot) | **missed**, pending |
| trim_monotonic (own) | >= 0.5 mA | 3.96 mA | tt only | met |
| coil_m_min / coil_m_max (own) | 2.9 / 3.3 | 3.08 / 3.14 | tt only | met |

Against the plan's targets at tt on the schematic: gain 36.0 dB (target 37: missed by 1 dB),
bandwidth 6.66 GHz (target 7.5: missed), group delay 9.98 ps (target 4: missed), swing 461 mVppd
(target 450: met), power 48.0 mW (target 52: met). Plots from `make sim`: doc/plots/ac_tt.png and
doc/plots/eye_tt.png (schematic, tt).

The blend of section Bias and trim and the narrowed trim came after that run. Only `signoff sim`
has been run on them, not `signoff run`; its figures on the schematic are listed below.

| bench, figure | tt | ss_hot | ss_hot_lowr | ss_cold | ff_cold |
|---|---|---|---|---|---|
| ac, gain (dB) | 39.15 | 39.22 | 33.81 | 45.05 | 38.15 |
| ac, bandwidth (GHz) | 6.41 | 5.46 | 7.55 | 5.92 | 7.27 |
| ac, group delay (ps) | 8.05 | 11.32 | 9.80 | 11.91 | 6.58 |
| ac, lowest tail (mV) | 186.6 | 88.1 | 77.0 | 93.9 | 289.1 |
| prbs, swing (mVppd) | | | 364.7 | | |
| prbs, errors | | | 0 | | |
| trim, step from code 0 to 3 (mA) | 6.22 | | 6.02 | 5.51 | |
| trim, code 7 against code 3 (%) | 0 | | 0 | 0 | |
| startup, settling (us) | 0.30 | | | 0.27 | |

Rows trim_monotonic (at least 0.5 mA) and trim_top_equal (at most 1 %) are met at tt. The own row
chain_bw_ss_hot (5.6 GHz at ss_hot) is missed with 5.46 GHz.
The logic with three legs (seven cells) gives 0 failures and 0 unknowns in Icarus, 0 errors in
the gate bench, and in the flow 0 violations and 4.38 ns and 4.16 ns of slack at slow and fast.

## Drawn core
layout/gain_chain.tcl draws gain_chain in Magic; the table at its top holds one row of sizes a cell,
exactly the rows of cells/gain_chain.spice. Each cell is laid out along the signal from left to
right: the incoming wires and their drop to the gate buses, the input pair, the feedback pair, the
replica pair and a channel of bias columns. The p side (inp, outp, xcnp, xrp) lies above the axis
and the n side below it, routed alike, with the tail array below the n side. The cells abut, each
output strap running on into the next cell as its input wire.

The input pair is drawn from its layers in one diffusion: units of two fingers around a shared
drain, xm1 (A) and xm2 (B) in a mirror-image pattern with a dummy tied to the tail at each end.
Cells 1 to 4 and 7 and 9 have an odd number of units a device, which shared drains cannot centre
exactly; there an AB pair sits at the middle and the centroids differ by a third of a unit pitch.
A gates are contacted at the top and B gates at the bottom, so each gate bus meets its own fingers
only. Sources carry contacts over 60 % of their width and each drain two contacts at its far end,
so no drain metal runs beside source metal. Each drain rises on Metal2 to its output strap on
Metal3, which runs above the gate bus and never beside the other side's strap. The feedback pair
and the replica pair lie on the axis with their fingers along x and a shared middle stripe (ftail
and rs). The loads are turned so that the current runs along x, the near end standing on the
strap and the far end under its TopMetal2 coil pad. Each neutralising cap has its bottom plate on
the strap and its top plate reached from the incoming wire on TopMetal1. The tail array is three
rows of 10 um / 0.3 um fingers with dummies at every block end and xmd at the centre of the middle
row, and xft stands as one finger to the left of it. Substrate ties run along the n side, between
the tail rows and on the vss rail. Plot: doc/plots/gain_chain_layout.png (`make layout-plot`).

Magic's GDS leaves EXTBlock off rppd and rhigh and nSD off rhigh, so layout/resistor_layers.py adds
them before signoff reads build/layout/gain_chain.gds. signoff/gain_chain.toml checks the core alone:
no DRC violation in the kit's main and extra decks, LVS matches (117 devices and 33 ports after
parallel fingers are merged and dummies dropped), and 1428 fF of wiring in all. `make rules` gives
an LU.b margin of 8.85 um and a Mn.e margin of 0.31 um. The extracted wiring on each output node is
listed below (node k is the output of cell k and the input of cell k + 1). It counts every
capacitor that Magic extracts on the node, to vss and to other nets. About a quarter of it couples
a cell's input to its in-phase output, which acts as added neutralisation. Scratch runs on cell 1
alone put about 3.6 fF of each node on the loads, the caps and the wires that reach them.

| node | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | out |
|---|---|---|---|---|---|---|---|---|---|
| p side (fF) | 9.65 | 9.68 | 9.69 | 10.47 | 11.89 | 13.76 | 16.08 | 19.44 | 9.54 |
| n side (fF) | 9.98 | 10.04 | 10.04 | 10.81 | 12.24 | 14.08 | 16.48 | 19.89 | 10.70 |

The n side carries about 0.3 fF more than the p side, because the bias columns cross its strap on
their way down and the tail array lies on its side.

The own row chain_alone_bw needs 5.5 GHz. Its bench, benches/chain_alone.sp, drives the chain alone
from 50 ohm a side at vdd - 0.25 V, feeds 100 uA into each ib pin, puts the product's coils on the
coil ports and loads the output with out_driver itself (100 uA into its ib pin, 50 ohm a side to
vdd). Its figures on the extracted core and on the schematic (which no longer carries a wire
estimate) are these:

| corner | tt | ss_hot | ss_hot_lowr | ss_cold | ff_cold |
|---|---|---|---|---|---|
| extracted (GHz) | 6.29 | 5.35 | 6.74 | 6.32 | 7.29 |
| schematic (GHz) | 8.32 | 7.12 | 9.39 | 8.45 | 9.47 |
| gain, extracted (dB) | 35.3 | 35.9 | 26.9 | 43.7 | 34.4 |

The row misses at ss_hot and is listed in signoff/pending; the coils are still sized for the
schematic (doc/failures.md, "Drawn core"). The [[fault]] of signoff/gain_chain.toml leaves the n
side's neutralising cap without its Via4 row, and LVS catches it.

## How to build and check
- Needs: ngspice 45, Icarus Verilog, Yosys (read_slang built in), Magic, KLayout,
  OpenROAD-flow-scripts in $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with requirements.txt, and
  **`signoff`**, the project's sign-off tool: it runs the benches at every corner and holds each
  figure to the specification. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN
  means that everything that failed is on signoff/pending.
- Test command (what CI runs, `.ci/run`): **`make check`**. It builds the generated files, checks
  that they equal what their generators make, runs pytest, the logic bench, prints
  signoff/pending, and runs `signoff run` on every configuration in signoff/.
- `make layout`: the drawn core, build/layout/gain_chain.gds, which signoff/gain_chain.toml reads;
  `make check` builds it before `signoff run`. Magic and KLayout are needed for it.
- `make sim`: ac and prbs at tt, with their figures and the two plots.
- `make rules` (GDS=path, default build/layout/gain_chain.gds): the project's own margins of LU.b
  and the wide-metal spacing rules on a layout, by layout/rules.py with $PYTHON_EXE
  (doc/layout_rules.md). It fails when it cannot measure or a margin is negative; `make check`
  runs it on the drawn core after `make layout`.
- One bench at one corner while designing: `signoff sim signoff/ruspeak.toml BENCH --corner tt`.
  Benches with no row of their own, which `signoff run` leaves out and `signoff sim` runs: `cell`
  (one loaded gain cell, fixed tail against the master), `bias_tree` (the bias block alone: master
  and Vgs/R currents, rail pb and the unit current of each share, outputs at codes 0 to 3,
  power-down, start-up of both branches at 1.14 V and 1.26 V; once the block is drawn, its device
  probes need `--schematic`) and
  `ctrl_gates` (the logic's gate netlist in ngspice).

## Layout of the repository
cells/ (one block a file) · benches/ (plain ngspice decks; benches/prbs7_src.inc is generated by
`python3 -m ruspeak.prbs`) · ruspeak/ (Python measurements: ac figures, loop margin, PRBS7 and
eye, coil sizing, the closed-form peaked stage) · rtl/ tb/ flow/ (the logic, its Icarus bench, its
synthesis to the kit's cells and its OpenROAD flow) · layout/ (the core in Magic Tcl, the resistor
layers, the plot, the layout rules measurement) · signoff/ (configurations, locked limits copy,
pending) · tests/ (pytest, cases, planted faults) · doc/ (failures.md, review.md, layout_rules.md,
plots).
