# Ruspeak: 10 Gb/s limiting post-amplifier, IHP SG13G2

## 1. Description
Ruspeak amplifies a differential signal of 10 mVppd and up from a 50 ohm source to a limited CML
swing of about 0.4 to 0.5 Vppd into 100 ohm differential with 100 fF a side. It is built for the
receive path of a 10 Gb/s optical link, in IHP SG13G2 with 1.2 V sg13_lv MOS only. Its eleven
stages are shunt peaked at m = (R + Rcoil)^2 C / L = 3.1, the maximally flat group-delay value,
so the group delay varies by at most 10.3 ps up to 5 GHz at any corner and the eye stays open. An
offset-cancellation loop sets the lower corner near 50 kHz. A bias tree with a three-bit trim and
a power-down pin sets every tail from a 100 uA reference.

```
           vdd (1.14-1.26 V)              coils: lumped, Q = 8 at 5 GHz, outside the core
50 ohm  +-----------+  +------------- gain_chain (drawn, extracted) -------------+  +------------+
src --->| term_in   |->| 9 gain cells, active feedback, neutralised, m = 3.1     |->| out_driver |--> outp, outn
        | 2x50 ohm  |  | tails 1.6 to 6.5 mA                                    |  | 9 mA, 50   |    100 ohm diff
        | to vdd    |  +------------------------------------------------+-------+  | ohm b-t    |    100 fF a side
        | 3 mA      |<-- offset_loop: rhigh, cap_cmim, feedback pair <--+          +------------+
        +-----------+
iref --> bias_tree (trim, power-down) <-- ctrl <-- pd, trim[2:0]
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
range, and the input is held so that no terminal pair of the input pair sees more than the supply.

| parameter | value | basis |
|---|---|---|
| supply vdd | 1.26 V | the highest supply simulated (ff_cold) |
| input amplitude per pin, peak | 0.60 V (2.4 Vppd differential) | `input_stress` bench: the pin amplitude at which the on side's gate-source or gate-drain voltage reaches vdd is 0.599 V at ss_hot, 0.602 V at ss_hot_lowr, 0.662 V at ss_cold, 0.680 V at tt and 0.767 V at ff_cold |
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
| trim code | | 3 | | |

No transient run drives the input above 10 mVppd; the stage runs of the model bench take the
chain's DC transfer up to 0.6 V differential at the pins (0.3 V a pin).

## 5. Electrical characteristics
Each figure below was simulated at the five corners of the specification, with the gain cells
drawn and extracted (capacitance only) and every other block as its schematic. The corners are
tt (1.20 V, 27 C), ss_hot (ss, 1.14 V, 85 C, high resistors), ss_hot_lowr (ss, 1.14 V, 85 C, low
resistors), ss_cold (ss, 1.14 V, -40 C, high resistors) and ff_cold (ff, 1.26 V, -40 C, low
resistors). Trim code 3.

| parameter | limit | tt | ss_hot | ss_hot_lowr | ss_cold | ff_cold | worst | unit |
|---|---|---|---|---|---|---|---|---|
| gain at 1 GHz, pins to output | >= 32 | 39.15 | 39.23 | 33.84 | 45.06 | 38.16 | 33.84 | dB |
| -3 dB bandwidth | >= 5 | 6.17 | 5.24 | 7.33 | 5.71 | 7.11 | 5.24 | GHz |
| peaking above the 1 GHz gain | <= 1 | 0.08 | 0.11 | 0.06 | 0.09 | 0.06 | 0.11 | dB |
| group-delay variation, 100 MHz to 5 GHz | <= 12 | 7.04 | 9.57 | 8.85 | 10.27 | 5.97 | 10.27 | ps |
| low corner (offset loop) | <= 1000 | 44.8 | 36.8 | 34.3 | 53.2 | 53.8 | 53.8 | kHz |
| S11 to 5 GHz (stretch) | <= -10 | -16.1 | -16.3 | -16.3 | -15.9 | -15.3 | -15.3 | dB |
| limited swing, 10 mVppd PRBS7 | >= 300 | 480 | 500 | 365 | 510 | 463 | 365 | mVppd |
| wrong decisions, two PRBS7 periods | 0 | 0 | 0 | 0 | 0 | 0 | 0 | bits |
| delay through the chain | | 127 | 144 | 113 | 135 | 115 | | ps |
| power while amplifying | <= 60 (tt) | 52.7 | 49.2 | 55.1 | 44.9 | 55.7 | | mW |
| power-down supply current | | 1.97 | 4.59 | 4.59 | 0.03 | 0.98 | 4.59 | uA |
| input-referred noise, to 7.5 GHz | | 177 | 195 | 218 | 147 | 154 | 218 | uV rms |
| sensitivity estimate, BER 1e-12 | | 4.1 | 4.4 | 4.7 | 3.7 | 3.8 | 4.7 | mVppd |
| offset-loop phase margin | >= 60 | 94.5 | 94.5 | 98.6 | 92.3 | 94.8 | 92.3 | deg |
| start-up time | <= 2 | 0.30 | 0.36 | 0.36 | 0.27 | 0.27 | 0.36 | us |

The offset is quoted at typical only, as the worst of 30 fixed-seed mismatch samples after the
loop.

| parameter | limit | worst | mean | standard deviation | unit |
|---|---|---|---|---|---|
| input-referred offset magnitude, 30 samples at tt | <= 1.5 | 0.81 | 0.29 | 0.19 | mV |
| gain at 1 GHz over the same samples | | 38.05 to 39.99 | | | dB |

Notes on the figures:
- The input-referred noise is the output noise from .noise, integrated from 10 kHz to 7.5 GHz,
  over the 1 GHz gain from the pins. The source's 50 ohm resistors are noiseless, so it is the
  IP's own noise, its termination included. The kit's rppd and rhigh resistors were checked to
  make thermal noise in the same run (ratio to 4kT/R of 1.0000 at every corner).
- The sensitivity is an estimate from .noise, not a bit-error simulation: 14.1 times the rms noise
  (Q = 7.03 on each side of the threshold) plus twice the worst offset, 2 x 0.81 mV, because the
  offset takes its share from one half of the eye. ngspice has no periodic noise analysis.
- The power-down current is the supply current with pd high and the supply up. The start-up time
  is the worse of a 1 us supply ramp with pd low and pd falling with the supply up, to 2 % of the
  operating supply current.
- The delay is the chain's delay that the PRBS7 eye is sampled at, searched in 1 ps steps.

## 6. Trim
The code on trim[2:0] scales every tail current; the logic decodes it into a thermometer code
th[2:0] for the bias tree.

| trim[2:0] | th[2:0] | tail currents | supply current at tt | gain at tt | swing at tt |
|---|---|---|---|---|---|
| 0 | 000 | 0.85 of nominal | 37.5 mA | 32.4 dB | 334 mVppd |
| 1 | 001 | 0.90 of nominal | | | |
| 2 | 011 | 0.95 of nominal | | | |
| 3 | 111 | nominal | 43.7 mA | 39.2 dB | 481 mVppd |
| 4 to 7 | 111 | as code 3 | 43.7 mA (code 7) | 39.2 dB (code 7) | 481 mVppd (code 7) |

Codes 1 and 2 were not simulated on the whole chain. Codes above 3 repeat code 3 because the tails
have no headroom for more current at ss_hot_lowr.

## 7. Behavioural model
model/ruspeak_stage.va is one stage in Verilog-A (OpenVAF, continuous time): a tanh limiter of
small-signal gain a0 and limited swing vlim drives a shunt-peaked node (pole fp, coil zero fz)
followed by a second pole fp2. model/ruspeak_model.spice chains eleven of them: term_in (with the
termination rin, cin and rcin), the nine gain cells and the driver. The model bench fits every
stage at the corner being run from the open chain's stage runs on the transistors (AC probes at
each stage boundary, 100 MHz to 10 GHz, and a DC sweep for the limit), then compares the fitted
chain with the transistor chain and runs the long eyes on it. The table gives its figures at each
corner.

| figure | limit | tt | ss_hot | ss_hot_lowr | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|---|---|
| bandwidth, transistors | | 6.17 | 5.24 | 7.33 | 5.71 | 7.11 | GHz |
| bandwidth, model | | 6.24 | 5.27 | 7.36 | 5.81 | 7.15 | GHz |
| bandwidth error | <= 10 | 1.12 | 0.62 | 0.49 | 1.81 | 0.55 | % |
| gain, model | | 39.15 | 39.21 | 33.84 | 45.03 | 38.17 | dB |
| peaking, model | <= 1 (own) | 0.05 | 0.08 | 0.02 | 0.05 | 0.03 | dB |
| largest stage misfit | <= 5 (own) | 1.5 | 3.1 | 1.1 | 3.7 | 1.0 | % |
| eye width, PRBS7, 20 periods (stretch) | >= 0.7 | 0.995 | 0.985 | 1.0 | 0.99 | 0.995 | UI |
| eye width, PRBS15, 12000 bits with noise | | 0.90 | 0.885 | 0.88 | 0.915 | 0.91 | UI |
| eye height, PRBS15 with noise | | 396 | 383 | 281 | 446 | 385 | mV |
| swing, PRBS15 | | 419 | 418 | 317 | 452 | 405 | mVppd |
| injected noise, rms of each 20 ps sample at the EMF | | 757 | 841 | 927 | 620 | 666 | uV |

Both records use the prbs bench's source (19 mVppd EMF, 30 ps edges, about 9 to 10 mVppd at the
pins) at 10 Gb/s. The PRBS15 record carries a seeded noise source (ngspice trrandom, seeded by the
run's fixed seed) in series with the EMF, sized so that white noise through the transistor chain's
own gain gives that chain's .noise output up to 7.5 GHz. Both eyes are judged at the delay found on
the noiseless record.

Known limits of the model:
- The cells limit harder than tanh. Each stage's tanh passes through its transfer's last point, so
  the limited levels agree, but the knee is softer, and the model's swing at 10 Gb/s is 11 to 16 %
  below the transistors' (419 against 480 mVppd at tt).
- The offset loop is not modelled. Its 35 to 54 kHz corner droops a run of 72 identical bits by
  less than 0.3 %.
- The fitted m = fz / fp of a stage (1.3 to 6.3 at tt) is not its coil's m: the fit folds the
  active feedback, the neutralisation and the next stage's input into one pole pair and a second
  pole.
- The model's group delay varies by 6.6 to 11.3 ps up to 5 GHz against 6.0 to 10.3 ps on the
  transistors.

## 8. Curves
Gain and group delay of the whole chain at the five corners (ac bench, extracted core):

![gain and group delay at five corners](plots/ac_corners.png)

The model's PRBS15 eye with input noise at tt, 12000 bits folded at 2 UI (model bench):

![model eye](plots/eye_model_tt.png)

The drawn core, gain_chain, from layout/gain_chain.tcl (Magic, then KLayout for the resistor
layers):

![gain_chain layout](plots/gain_chain_layout.png)

## 9. Views and runs
Every figure above comes from one of the runs below; the sensitivity is computed from two of them.

| figures | view | run |
|---|---|---|
| section 5 except sensitivity; section 6 | extracted gain_chain, other blocks schematic | `signoff run signoff/ruspeak.toml` in CI (`.ci/run` on a clean clone of commit b5277c9); the noise bench's and the prbs, startup and trim benches' own printed figures are in its run folders |
| sensitivity | derived from the noise and offset figures | the formula in section 5 |
| section 3, input amplitude | extracted gain_chain, other blocks schematic | `signoff sim signoff/ruspeak.toml input_stress --corner C` at each corner (no row runs this bench in CI) |
| section 7 | model fitted on the extracted gain_chain and other blocks' schematics | the same CI run (bench `model`), equal to `signoff sim signoff/ruspeak.toml model --corner C` at each corner |
| section 8 | as above | `make plots` (ac at each corner, model at tt); the layout plot from `make layout-plot` |
