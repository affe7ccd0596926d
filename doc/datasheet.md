# Ruspeak: 10 Gb/s limiting post-amplifier, IHP SG13G2

## 1. Description
Ruspeak amplifies a differential signal of 10 mVppd and up from a 50 ohm source to a limited CML
swing of about 0.4 to 0.5 Vppd into 100 ohm differential with 100 fF a side. It is built for the
receive path of a 10 Gb/s optical link, in IHP SG13G2 with 1.2 V sg13_lv MOS only. Its eleven
stages are shunt peaked at m = (R + Rcoil)^2 C / L = 3.1, the maximally flat group-delay value,
so the group delay varies by at most 9.7 ps up to 5 GHz at any corner and the eye stays open. An
offset-cancellation loop sets the lower corner near 50 kHz. A bias tree with a three-bit trim and
a power-down pin sets every tail from a 100 uA reference. Every analog block is drawn in one macro,
ruspeak_core (314 um by 231 um); the coils and the control logic lie outside it.

```
           vdd (1.14-1.26 V)              coils: lumped, Q = 8 at 5 GHz, outside the macro
       +------------------------------ ruspeak_core (drawn, extracted) ------------------------------+
50 ohm | +-----------+  +-------------- gain_chain ---------------+ sense  +------------+           |
src ---->| term_in   |->| 9 gain cells, active feedback,          |-taps-->| out_driver |-----------+--> outp, outn
       | | 2x50 ohm  |  | neutralised, m = 3.1, 1.6 to 6.5 mA     | 20 k   | 9 mA, 50   |           |    100 ohm diff
       | | to vdd    |  +------------------------------------------+  | |   | ohm b-t    |           |    100 fF a side
       | | 3 mA      |<-- offset_loop: rhigh, cap_cmim, pair <------ sop son = sip sin (joined outside)  |
       | +-----------+                                                                              |
       |   bias_tree (trim, power-down) <-- iref, en, th[2:0]                                         |
       +----------------------------------------------------------------------------------------------+
pd, trim[2:0] --> ctrl --> en, th[2:0]
```

## 2. Pins
The pins are those of the subcircuit ruspeak in cells/ruspeak.spice, in its order.

| pin | direction | function |
|---|---|---|
| inp, inn | input | differential data input, 50 ohm a side to vdd on chip; the source's common mode must sit at vdd (or be AC coupled) |
| outp, outn | output | limited CML output, 50 ohm back-terminated a side to vdd; common mode 0.97 V at tt |
| iref | input | 100 uA reference current, sunk by the IP from a source at vdd |
| pd | input | power-down, active high: every tail and the bias master are off |
| trim0, trim1, trim2 | input | tail-current trim code (section 6), static |
| vdd, vss | supply | 1.2 V supply and ground |

## 3. Absolute maximum ratings
Stresses beyond these can damage the IP's 1.2 V thin-oxide devices. The kit's documentation was
not read for a stress rating of its own, so the supply is held to the top of the specification's
range, and the input is held so that the input pair's gate-source and gate-drain voltages stay
within the supply. Its gate-to-bulk voltage is vdd plus the pin's peak, which at this rating
exceeds the 1.6 V that the kit's models flag.

| parameter | value | basis |
|---|---|---|
| supply vdd | 1.26 V | the highest supply simulated (ff_cold) |
| input amplitude per pin, peak | 0.59 V (2.36 Vppd differential) | `input_stress` bench on the extracted macro: the pin amplitude at which the on side's gate-source or gate-drain voltage reaches vdd is 0.598 V at ss_hot, 0.601 V at ss_hot_lowr, 0.661 V at ss_cold, 0.678 V at tt and 0.766 V at ff_cold |
| temperature | -40 to 85 C | the specification's range; nothing outside it was simulated |

## 4. Operating conditions
The electrical characteristics hold under these conditions.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.14 | 1.20 | 1.26 | V |
| temperature | -40 | 27 | 85 | C |
| reference current iref | | 100 | | uA |
| input amplitude at the pins | 10 | | | mVppd |
| source resistance, each side | | 50 | | ohm |
| load | | 100 ohm differential, 100 fF a side | | |
| trim code | 3 | 3 | 7 | |

No transient run drives the input above 10 mVppd; the stage runs of the model bench take the
chain's DC transfer up to 0.6 V differential at the pins (0.3 V a pin).

## 5. Electrical characteristics
Each figure below was simulated at the five corners of the specification on the drawn macro,
extracted with capacitance only. The corners are tt (1.20 V, 27 C), ss_hot (ss, 1.14 V, 85 C, high
resistors), ss_hot_lowr (ss, 1.14 V, 85 C, low resistors), ss_cold (ss, 1.14 V, -40 C, high
resistors) and ff_cold (ff, 1.26 V, -40 C, low resistors). Trim code 3. Gain and peaking are
taken at 1 GHz; the -3 dB bandwidth and the low corner are counted from the mid-band gain at
10 MHz.

| parameter | limit | tt | ss_hot | ss_hot_lowr | ss_cold | ff_cold | worst | unit |
|---|---|---|---|---|---|---|---|---|
| gain at 1 GHz, pins to output | >= 32 | 38.82 | 38.64 | 33.23 | 44.51 | 37.85 | 33.23 | dB |
| -3 dB bandwidth | >= 5 | 6.18 | 5.23 | 7.65 | 5.73 | 7.17 | 5.23 | GHz |
| peaking above the 1 GHz gain | <= 1 | 0.08 | 0.11 | 0.06 | 0.09 | 0.06 | 0.11 | dB |
| group-delay variation, 100 MHz to 5 GHz | <= 12 | 6.47 | 9.68 | 9.00 | 8.85 | 5.68 | 9.68 | ps |
| low corner (offset loop) | <= 1000 | 43.4 | 35.0 | 32.3 | 50.1 | 52.1 | 52.1 | kHz |
| S11 to 5 GHz (stretch) | <= -10 | -15.5 | -15.7 | -15.5 | -15.4 | -14.8 | -14.8 | dB |
| limited swing, 10 mVppd PRBS7 | >= 300 | 481 | 495 | 347 | 516 | 462 | 347 | mVppd |
| wrong decisions, two PRBS7 periods | 0 | 0 | 0 | 0 | 0 | 0 | 0 | bits |
| delay through the chain | | 124 | 148 | 114 | 136 | 112 | | ps |
| power while amplifying | <= 60 (tt) | 52.7 | 49.0 | 54.8 | 44.8 | 55.7 | | mW |
| power-down supply current | | 1.93 | 4.57 | 4.57 | 0.02 | 0.89 | 4.57, these corners only | uA |
| input-referred noise, to 7.5 GHz | | 178 | 198 | 223 | 149 | 155 | 223 | uV rms |
| sensitivity estimate, BER 1e-12 | | 3.6 | 3.9 | 4.2 | 3.2 | 3.3 | 4.2 | mVppd |
| offset-loop gain at low frequency | | 21.8 | 21.5 | 15.9 | 27.5 | 21.2 | | dB |
| offset-loop phase margin | >= 60 | 94.3 | 94.5 | 99.1 | 91.7 | 94.6 | 91.7 | deg |
| start-up time | <= 2 | 0.27 | 0.37 | 0.39 | 0.24 | 0.22 | 0.39 | us |

The offset is quoted at typical only, as the worst of 30 fixed-seed mismatch samples after the
loop.

| parameter | limit | worst | mean | standard deviation | unit |
|---|---|---|---|---|---|
| input-referred offset magnitude, 30 samples at tt | <= 1.5 | 0.55 | 0.17 | 0.15 | mV |
| gain at 1 GHz over the same samples | | 38.12 to 40.20 | | | dB |

Notes on the figures:
- The input-referred noise is the output noise from .noise, integrated from 10 kHz to 7.5 GHz,
  over the 1 GHz gain from the pins (`make eyes`, which runs the chain's noise deck). The source's
  50 ohm resistors are noiseless, so it is the IP's own noise, its termination included. The
  kit's rppd and rhigh resistors make thermal noise in .noise (ratio to 4kT/R of 1.0000 at every
  corner, bench resistor_noise in CI).
- The sensitivity is an estimate from .noise, not a bit-error simulation: 14.1 times the rms noise
  (Q = 7.03 on each side of the threshold) plus twice the worst offset, 2 x 0.55 mV, because the
  offset takes its share from one half of the eye. ngspice has no periodic noise analysis.
- The power-down current is the supply current with pd high and the supply up. With pd high,
  leakage at 85 C on typical and fast transistors draws much more than these corners show.
- The start-up time is the worse of a 1 us supply ramp with pd low and pd falling with the supply
  up, to 2 % of the operating supply current. The output follows its input only once the offset
  loop has settled, several microseconds later. Until then a small input can come out with the
  wrong sign on a part with a large offset.
- The delay is the chain's delay that the PRBS7 eye is sampled at, searched in 1 ps steps.

## 6. Trim
The code on trim[2:0] scales every tail current; the logic decodes it into a thermometer code
th[2:0] for the bias tree.

| trim[2:0] | th[2:0] | tail currents | supply current at tt | gain at tt | lowest tail at tt |
|---|---|---|---|---|---|
| 0 | 000 | 0.85 of nominal | 37.5 mA | 32.1 dB | 242 mV |
| 1 | 001 | 0.90 of nominal | | | |
| 2 | 011 | 0.95 of nominal | | | |
| 3 | 111 | nominal | 43.7 mA | 38.8 dB | 184 mV |
| 4 to 7 | 111 | as code 3 | 43.7 mA (code 7) | 38.8 dB (code 7) | 184 mV (code 7) |

Codes 0 to 2 fail the specification's gain row at ss_hot_lowr, so the electrical characteristics
hold at codes 3 to 7 only. The trim bench runs codes 0, 3 and 7, so codes 1 and 2 have no figures
above, and the swing of each code is not simulated on the macro (the limited swing at code 3 is in
section 5). Codes above 3 repeat code 3 because the tails have no headroom for more current at
ss_hot_lowr.

## 7. Behavioural model
model/ruspeak_stage.va is one stage in Verilog-A (OpenVAF, continuous time): a tanh limiter of
small-signal gain a0 and limited swing vlim drives a shunt-peaked node (pole fp, coil zero fz)
followed by a second pole fp2 and a second-order section, (1 + s/(q3z w3) + s^2/w3^2) /
(1 + s/(q3p w3) + s^2/w3^2), whose centre f3 is held between 1 and 10 GHz and whose Qs are held
between 0.3 and 3. model/ruspeak_model.spice chains eleven of them: term_in (with the
termination rin, cin and rcin), the nine gain cells and the driver. The model bench fits every
stage at the corner being run from the open chain's stage runs on the transistors (AC probes at
each stage boundary, 100 MHz to 10 GHz, and a DC sweep for the limit), then compares the fitted
chain with the transistor chain and runs the long eyes on it. The table gives its figures at each
corner.

| figure | limit | tt | ss_hot | ss_hot_lowr | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|---|---|
| bandwidth, transistors | | 6.18 | 5.23 | 7.65 | 5.73 | 7.17 | GHz |
| bandwidth, model | | 6.26 | 5.31 | 7.73 | 5.81 | 7.27 | GHz |
| bandwidth error | <= 10 | 1.31 | 1.49 | 1.01 | 1.52 | 1.31 | % |
| gain, model | | 38.82 | 38.63 | 33.24 | 44.51 | 37.85 | dB |
| peaking, model | <= 1 (own) | 0.08 | 0.11 | 0.04 | 0.08 | 0.05 | dB |
| largest stage misfit | <= 5 (own) | 0.9 | 1.9 | 1.0 | 1.3 | 0.7 | % |
| eye width, PRBS7, 20 periods (stretch) | >= 0.7 | 1.0 | 0.995 | 0.995 | 0.99 | 0.995 | UI |
| eye width, PRBS15, 12000 bits with noise | | 0.895 | 0.88 | 0.87 | 0.91 | 0.91 | UI |
| eye height, PRBS15 with noise | | 390 | 373 | 268 | 443 | 379 | mV |
| swing, PRBS15 | | 415 | 411 | 306 | 451 | 401 | mVppd |
| injected noise, rms of each 20 ps sample at the EMF | | 765 | 854 | 942 | 628 | 671 | uV |

The first seven rows come from the bench model, which CI runs; the PRBS15 rows from the bench
eyes (`make eyes`), which runs the same fit with the chain's noise deck and the noisy record.
Both records use the prbs bench's source (19 mVppd EMF, 30 ps edges, about 9 to 10 mVppd at the
pins) at 10 Gb/s. The PRBS15 record carries a seeded noise source (ngspice trrandom, seeded by the
run's fixed seed) in series with the EMF, sized so that white noise through the transistor chain's
own gain gives that chain's .noise output up to 7.5 GHz. Both eyes are judged at the delay found on
the noiseless record.

Known limits of the model:
- The cells limit harder than tanh. Each stage's tanh passes through its transfer's last point, so
  the limited levels agree, but the knee is softer, and the model's swing at 10 Gb/s is 12 to 17 %
  below the transistors' (415 against 481 mVppd at tt).
- The offset loop is not modelled. Its 32 to 52 kHz corner droops a run of 72 identical bits by
  less than 0.3 %.
- The fitted m = fz / fp of a stage is not its coil's m: the fit folds the active feedback, the
  neutralisation and the next stage's input into one pole pair, a second pole and the section.
  For stages 7 and 8 it often puts fz at the top of its range (1e13 Hz), so that the pair is a
  single pole and the section carries the peaking.
- The model's group delay varies by 4.9 to 9.0 ps up to 5 GHz against 5.7 to 9.7 ps on the
  transistors.

## 8. Curves
Gain and group delay of the whole chain at the five corners (ac bench, extracted macro):

![gain and group delay at five corners](plots/ac_corners.png)

The model's PRBS15 eye with input noise at tt, 12000 bits folded at 2 UI (bench eyes):

![model eye](plots/eye_model_tt.png)

The drawn macro, from layout/ruspeak_core.tcl and the leaves' scripts (Magic, then KLayout for the
resistor layers): the signal row at the top, the offset loop's cap halves and rhigh rows under
its channel, the bias tree at the bottom.

![ruspeak_core layout](plots/ruspeak_core_layout.png)

## 9. Views and runs
Every figure above comes from one of the runs below, all on the drawn macro extracted with
capacitance only; the sensitivity is computed from two of them.

| figures | view | run |
|---|---|---|
| section 5 except noise and sensitivity; section 6 | extracted macro | `signoff run signoff/ruspeak.toml` in CI (`.ci/run` on a clean clone of commit 3c41420); the prbs, startup, loop and trim benches' own printed figures are in its run folders |
| section 5, noise; section 7, PRBS15 rows | extracted macro, and the model fitted on it | the bench eyes at each corner on commit c1d4f9e, the commands of `make eyes` run side by side (build/eyes/CORNER.log) |
| sensitivity | derived from the noise and offset figures | the formula in section 5 |
| section 3, input amplitude | extracted macro | `signoff sim signoff/ruspeak.toml input_stress --corner C` at each corner on commit 075c631 (no row runs this bench in CI) |
| section 7, other rows | model fitted on the extracted macro | the bench model in the same CI run; the eyes runs above gave the same figures |
| section 8 | as above | `make plots` on commit c1d4f9e (ac at each corner, eyes at tt); the layout plot from `make layout-plot` on the same commit |
