# Review findings and what shows each

The plan's design review (findings R1 to R12) and a second review (case 1). For each: the test or
run that shows it, and its state. "Run" means `signoff sim signoff/ruspeak.toml BENCH --corner C`
or the whole `signoff run signoff/ruspeak.toml`; all on the schematic with wire estimates.

| finding | shown by | state |
|---|---|---|
| R1 gain and swing collapse at ss_hot_lowr with fixed tails | bench `cell` (one loaded cell, fixed tail against the constant-gm master, tt / ss_hot / ss_hot_lowr), then `ac` and `prbs` at every corner, `startup` | run here; **the finding stands**: the master recovers 0.34 dB of 1.8 dB a stage at ss_hot_lowr and loses 0.4 dB at ss_hot (doc/failures.md); gain 24.95 dB and swing 163 mVppd at ss_hot_lowr, pending. The master's start-up is shown: `startup` 0.19 us worst |
| R2 17 GHz a stage at 6.5 dB is out of reach | bench `cell`: loaded gain-bandwidth 18.8 GHz at tt; scratch runs of four identical stages recorded in doc/failures.md; `ac` at every corner | done here: seven gain-making stages, about 6.3 dB each, cross-coupled neutralising caps (allowed by the plan); 6.66 GHz at tt, 5.37 GHz worst (ss_cold) |
| R3 m on the whole node, moved by corners and extraction | bench `coils` (unpeaked chain: C, fitted L and m per node) and rows coil_m_min / coil_m_max at tt; fault coil_next_input_only.patch | schematic done here: m 3.08 to 3.14 at tt, 3.6 to 3.74 at ss_hot, 2.6 to 2.76 at ff_cold; the re-fit on the extracted C waits for the layout |
| R4 the step into the driver loads the last cells | `ac` prints bw_n1..n6_ghz (cumulative bandwidth after each stage) | done here: taper 3, 3.5, 4.5, 6, 8 mA (<= 1.4x a step); driver pair cut to 80 um after cell 5 fell to 9.4 GHz with 120 um; cumulative 24.5, 11.4, 9.2, 8.3, 7.7, 6.7 GHz at tt |
| R5 offset loop T and its load on term_in | `loop` (T0 22.5 dB, i.e. T = 13.3 at tt), `offset` (30 samples) | done here, except that the feedback pair's common-mode current (1 mA) is not returned: it is counted in term_in's load instead (term_in's output common mode 0.94 V at tt); worst offset 0.61 mV |
| R6 stability probed on one leg | `loop`: antiphase voltage and current injection in both legs (Middlebrook), T from differential quantities; tests/test_loop.py (one-pole T0 = 10: 20 dB, 95.74 deg) | done here; margin 92.5 deg worst (ff_cold), crossover near fL |
| R7 .op stores the first bit in the loop | `prbs` holds the input at zero differential through .op and a 1 ns lead-in and prints vfilt0_mv (the filter's differential voltage at t = 0) | done here: about 2e-7 mV at tt; the trim bench's square wave also starts from zero |
| R8 group delay has no corner allowance | `ac` at every corner | schematic run here: 8.5 to 13.0 ps, 13.02 at ss_hot_lowr misses (pending); fL 21 to 102 kHz; the extracted run waits for the layout |
| R9 term_in's input capacitance and pole | `ac` (s11_db, bw_n1_ghz), `offset` | done here: S11 -16.9 dB worst, bandwidth to term_in's output 24.5 GHz at tt (bw_n1_ghz); pair W L = 10.4 um2 |
| R10 the logic's slack would time nothing | `flow` (flow/ctrl.sdc: virtual clock, 2 ns input and output delays, 5 % derate); the script fails if fewer than 8 outputs are timed | done here: 25 input-output pairs, 8 endpoints timed at both corners |
| R11 trim codes 0 and 7 never run | `trim` at tt, ss_hot_lowr and ss_cold: supply current, gain, limited swing and lowest tail at codes 0, 3, 7; rows trim_monotonic (code 0 to 3) and trim_top_equal (code 7 against 3) | done here with the trim narrowed to 0.85 to 1.00 (codes 4 to 7 as code 3): at tt codes 0 / 3 give 37.5 / 43.7 mA, 32.4 / 39.1 dB and 333 / 481 mVppd (500 MHz square wave, 10 mVppd), code 7 equals code 3; lowest tail at code 3 is 77 mV at ss_hot_lowr |
| R12 the driver's on-device near triode at ss_cold | `prbs` prints vds_drv_min (lowest output-to-tail voltage of the driver) at every corner | printed here: 0.51 V at ss_cold (its corner), 0.61 to 0.78 V elsewhere; at ss_cold 341 mVppd and 0 errors. The review's trim-7 case is moot: code 7 now gives code 3's currents (`trim` at ss_cold: 38.9 mA at both) |
| second review, case 1: the cells need more gain-bandwidth | `ac` at ss_hot and the own row chain_bw_ss_hot (>= 5.6 GHz at ss_hot) | the case held for the plan's cell (4.04 GHz at tt before neutralisation); the neutralised cell gave 5.58 GHz at ss_hot; with the tail reference at the tail's depth and the weak-inversion master it gives 6.01 GHz (`signoff run --only spec`), so the row is met; the named fallback (active feedback) is not built |

## Second review, the cases as they held for the plan
1. The plan's cell (5.5 dB, 18 GHz peaked) needs a loaded gm/C near 21.6 GHz; the loaded cell gives
   18.8 GHz here, and the plan's chain, built as written (no neutralisation), reached 4.04 GHz at
   tt. The chain must reach 5.6 GHz at ss_hot with wire estimates (own row chain_bw_ss_hot);
   a faster cell (shunt peaking with active feedback) is the fallback, not built.
