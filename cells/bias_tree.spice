* bias_tree: the bias of Ruspeak.
*   A constant-gm master (beta multiplier on rppd) feeds ib_in and ib_g1..ib_g5, so that the gain
*   cells' gm follows 1/Rb and their gain gm*RL follows the rppd ratio RL/Rb (review R1).
*   ib_drv and ib_ofc are copies of iref, a constant current, so the driver's swing I*25 ohm holds.
*   Every output is a PMOS mirror that sources into the using block's NMOS diode.
* Ports: iref (100 uA pushed in), en (1 = on), th0..th6 (thermometer trim, 1 = leg on),
*   eight current outputs, vdd, vss.
* Trim: each output = 17 base units + 7 switched one-unit legs, (17 + number of th high)/20 of
*   nominal; code 3 (th0..th2 high) = 1.00, code 0 = 0.85, code 7 = 1.20. Monotonic by construction.
* Power-down: en = 0 pulls both PMOS rails to vdd and the master's NMOS rail to vss, turns the
*   iref copy's cascode and the base switches off; only leakage flows from vdd (iref keeps
*   flowing in its diode).
* Unit PMOS of every mirror: sg13_lv_pmos 4u/1u at 5 uA (Vsg ~0.55 V, Vsd,sat ~0.1 V): the
*   outputs keep their current up to ~0.75 V at vdd = 1.14 V; L = 1u halves the output error of
*   2u/0.5u where the output's Vsd (~0.4 V at ss_cold) differs from the diode's (~0.6 V).
* Master: M1 is a slice of the gain cells' input device (L = 0.13u, 2u at 75 uA = 37.5 uA/um, the
*   pairs' density: 40u at 1.5 mA a side), so gm of the pairs = 15 * gm(M1) * (trim) and
*   gm(M1) ~ 1/Rb. Rb is built from the loads' own rppd unit (4u x 2u), so contacts track too.
*   Simulated gm(M1)*Rb: 0.96 tt, 0.87 ss_hot_lowr, 0.90 ss_hot: short-channel M1 and M2 do not
*   hold the beta multiplier's constant exactly; the master's current moves 71 to 114 % of tt.
.subckt bias_tree iref en th0 th1 th2 th3 th4 th5 th6 ib_in ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_drv ib_ofc vdd vss

* ---- logic: en and th inverted by kit transistors (static: no current when settled)
xie_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum-length inverter, drives only gates
xie_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi0_p thb0 th0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; thb = not th: a leg switch is on when th = 1
xi0_n thb0 th0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi1_p thb1 th1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi1_n thb1 th1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi2_p thb2 th2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi2_n thb2 th2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi3_p thb3 th3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi3_n thb3 th3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi4_p thb4 th4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi4_n thb4 th4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi5_p thb5 th5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi5_n thb5 th5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi6_p thb6 th6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi6_n thb6 th6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- iref copy: iref -> self-cascoded NMOS diode -> 1:1 cascoded copy -> PMOS diode (rail p2)
*   Both cascodes take their gate from the iref pin (xmcb through a pass gate), so xma and xmb
*   see the same Vds (~0.3 V) whatever p2 does: the copy holds within ~2 % from ss_cold to
*   ff_cold although p2 sits as low as ~0.55 V at 1.14 V. The iref pin sits at ~0.63 to 0.80 V
*   over the corners.
xma m iref vss vss sg13_lv_nmos w=3u l=1u ng=1 ; iref diode (gate at the pin): W/L = 3 gives Vgs ~0.7 V, room for the cascode
xmca iref iref m vss sg13_lv_nmos w=40u l=0.5u ng=4 ; self-cascode: wide, near threshold, leaves xma ~0.3 V of Vds
xmb mb iref vss vss sg13_lv_nmos w=3u l=1u ng=1 ; copy of xma
xmcb p2 cg mb vss sg13_lv_nmos w=40u l=0.5u ng=4 ; copy of xmca: xmb's Vds equals xma's
* power-down of the copy through the cascode's gate: no switch in the current path (an NMOS switch
*   with its source at ~0.5 V is barely on at ss; its drop pushed xmcb out of saturation)
xtg_n cg en iref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pass gate iref -> cg: carries no DC current
xtg_p cg enb iref vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half passes the pin's 0.6-0.8 V
xcgoff cg enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; en = 0: cg to vss, copy off
xmc p2 p2 vdd vdd sg13_lv_pmos w=80u l=1u ng=20 ; rail p2 diode: 20 units = 100 uA
xpe2 p2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; en = 0: p2 to vdd, ib_drv and ib_ofc off

* ---- constant-gm master: Vgs(M1) = Vgs(M2) + I Rb, M2 = 4 x M1, equal currents (M3, M4)
xm1 n1 n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; slice of the gain pair at its density, 75 uA
xm2 p1 n1 s2 vss sg13_lv_nmos w=8u l=0.13u ng=4 ; K = 4: four fingers of M1's width
xm3 p1 p1 vdd vdd sg13_lv_pmos w=60u l=1u ng=15 ; rail p1 diode: 15 units = 75 uA, outputs 20 units = 100 uA
xm4 n1 p1 vdd vdd sg13_lv_pmos w=60u l=1u ng=15 ; equal current into M1
* Rb = 10.5 load units of rppd 4u x 2u (~1.55 kohm at res_typ, contacts included): 10 in series,
*   then two in parallel; sets 75 uA in M1 at tt. Same unit as the gain cells' loads.
xrb0 s2 r1 vss rppd w=4u l=2u b=0
xrb1 r1 r2 vss rppd w=4u l=2u b=0
xrb2 r2 r3 vss rppd w=4u l=2u b=0
xrb3 r3 r4 vss rppd w=4u l=2u b=0
xrb4 r4 r5 vss rppd w=4u l=2u b=0
xrb5 r5 r6 vss rppd w=4u l=2u b=0
xrb6 r6 r7 vss rppd w=4u l=2u b=0
xrb7 r7 r8 vss rppd w=4u l=2u b=0
xrb8 r8 r9 vss rppd w=4u l=2u b=0
xrb9 r9 r10 vss rppd w=4u l=2u b=0
xrb10 r10 vss vss rppd w=4u l=2u b=0
xrb11 r10 vss vss rppd w=4u l=2u b=0
xpe1 p1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; en = 0: p1 to vdd, master and its outputs off
xne1 n1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; en = 0: n1 to vss

* ---- start-up, anchored by iref: the master's zero-current state is removed by a kick that
*   iref pays for and that the running master switches off.
*   xmk (one rail-p2 unit, 5 uA) pulls x high; while n1 is low, xms pours current from p1 into n1;
*   once M1 carries > ~10 uA, xmx (half of M1) sinks the 5 uA, x falls and xms turns off.
xmk x p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; 5 uA from the iref rail: no kick when en = 0
xmx x n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half of M1: ~37 uA capacity when running, x ~ 0 V
xms p1 x n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; the kick; Vgs < 0 when running: no steady error
xxe x enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; en = 0: x held low

* ---- outputs: base (17 units) + seven one-unit legs each behind a PMOS switch driven by thb
* ib_in: constant-gm master, rail p1
xb_in d_inb p1 vdd vdd sg13_lv_pmos w=68u l=1u ng=17 ; base: 17 units of 4u/1u = 17/20 of nominal
xsb_in ib_in enb d_inb vdd sg13_lv_pmos w=34u l=0.13u ng=17 ; base switch: same drop as a leg switch at the same current density; off when en=0
xl0_in d_in0 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; trim leg: one unit, 1/20 of nominal
xs0_in ib_in thb0 d_in0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; leg switch: Vsg ~0.75 V when on, ~10 mV drop at 5 uA
xl1_in d_in1 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs1_in ib_in thb1 d_in1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_in d_in2 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs2_in ib_in thb2 d_in2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl3_in d_in3 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs3_in ib_in thb3 d_in3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl4_in d_in4 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs4_in ib_in thb4 d_in4 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl5_in d_in5 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs5_in ib_in thb5 d_in5 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl6_in d_in6 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs6_in ib_in thb6 d_in6 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* ib_g1: constant-gm master, rail p1
xb_g1 d_g1b p1 vdd vdd sg13_lv_pmos w=68u l=1u ng=17 ; base: 17 units of 4u/1u = 17/20 of nominal
xsb_g1 ib_g1 enb d_g1b vdd sg13_lv_pmos w=34u l=0.13u ng=17 ; base switch: same drop as a leg switch at the same current density; off when en=0
xl0_g1 d_g10 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; trim leg: one unit, 1/20 of nominal
xs0_g1 ib_g1 thb0 d_g10 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; leg switch: Vsg ~0.75 V when on, ~10 mV drop at 5 uA
xl1_g1 d_g11 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs1_g1 ib_g1 thb1 d_g11 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_g1 d_g12 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs2_g1 ib_g1 thb2 d_g12 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl3_g1 d_g13 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs3_g1 ib_g1 thb3 d_g13 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl4_g1 d_g14 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs4_g1 ib_g1 thb4 d_g14 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl5_g1 d_g15 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs5_g1 ib_g1 thb5 d_g15 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl6_g1 d_g16 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs6_g1 ib_g1 thb6 d_g16 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* ib_g2: constant-gm master, rail p1
xb_g2 d_g2b p1 vdd vdd sg13_lv_pmos w=68u l=1u ng=17 ; base: 17 units of 4u/1u = 17/20 of nominal
xsb_g2 ib_g2 enb d_g2b vdd sg13_lv_pmos w=34u l=0.13u ng=17 ; base switch: same drop as a leg switch at the same current density; off when en=0
xl0_g2 d_g20 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; trim leg: one unit, 1/20 of nominal
xs0_g2 ib_g2 thb0 d_g20 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; leg switch: Vsg ~0.75 V when on, ~10 mV drop at 5 uA
xl1_g2 d_g21 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs1_g2 ib_g2 thb1 d_g21 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_g2 d_g22 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs2_g2 ib_g2 thb2 d_g22 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl3_g2 d_g23 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs3_g2 ib_g2 thb3 d_g23 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl4_g2 d_g24 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs4_g2 ib_g2 thb4 d_g24 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl5_g2 d_g25 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs5_g2 ib_g2 thb5 d_g25 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl6_g2 d_g26 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs6_g2 ib_g2 thb6 d_g26 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* ib_g3: constant-gm master, rail p1
xb_g3 d_g3b p1 vdd vdd sg13_lv_pmos w=68u l=1u ng=17 ; base: 17 units of 4u/1u = 17/20 of nominal
xsb_g3 ib_g3 enb d_g3b vdd sg13_lv_pmos w=34u l=0.13u ng=17 ; base switch: same drop as a leg switch at the same current density; off when en=0
xl0_g3 d_g30 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; trim leg: one unit, 1/20 of nominal
xs0_g3 ib_g3 thb0 d_g30 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; leg switch: Vsg ~0.75 V when on, ~10 mV drop at 5 uA
xl1_g3 d_g31 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs1_g3 ib_g3 thb1 d_g31 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_g3 d_g32 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs2_g3 ib_g3 thb2 d_g32 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl3_g3 d_g33 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs3_g3 ib_g3 thb3 d_g33 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl4_g3 d_g34 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs4_g3 ib_g3 thb4 d_g34 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl5_g3 d_g35 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs5_g3 ib_g3 thb5 d_g35 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl6_g3 d_g36 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs6_g3 ib_g3 thb6 d_g36 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* ib_g4: constant-gm master, rail p1
xb_g4 d_g4b p1 vdd vdd sg13_lv_pmos w=68u l=1u ng=17 ; base: 17 units of 4u/1u = 17/20 of nominal
xsb_g4 ib_g4 enb d_g4b vdd sg13_lv_pmos w=34u l=0.13u ng=17 ; base switch: same drop as a leg switch at the same current density; off when en=0
xl0_g4 d_g40 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; trim leg: one unit, 1/20 of nominal
xs0_g4 ib_g4 thb0 d_g40 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; leg switch: Vsg ~0.75 V when on, ~10 mV drop at 5 uA
xl1_g4 d_g41 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs1_g4 ib_g4 thb1 d_g41 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_g4 d_g42 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs2_g4 ib_g4 thb2 d_g42 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl3_g4 d_g43 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs3_g4 ib_g4 thb3 d_g43 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl4_g4 d_g44 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs4_g4 ib_g4 thb4 d_g44 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl5_g4 d_g45 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs5_g4 ib_g4 thb5 d_g45 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl6_g4 d_g46 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs6_g4 ib_g4 thb6 d_g46 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* ib_g5: constant-gm master, rail p1
xb_g5 d_g5b p1 vdd vdd sg13_lv_pmos w=68u l=1u ng=17 ; base: 17 units of 4u/1u = 17/20 of nominal
xsb_g5 ib_g5 enb d_g5b vdd sg13_lv_pmos w=34u l=0.13u ng=17 ; base switch: same drop as a leg switch at the same current density; off when en=0
xl0_g5 d_g50 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; trim leg: one unit, 1/20 of nominal
xs0_g5 ib_g5 thb0 d_g50 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; leg switch: Vsg ~0.75 V when on, ~10 mV drop at 5 uA
xl1_g5 d_g51 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs1_g5 ib_g5 thb1 d_g51 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_g5 d_g52 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs2_g5 ib_g5 thb2 d_g52 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl3_g5 d_g53 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs3_g5 ib_g5 thb3 d_g53 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl4_g5 d_g54 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs4_g5 ib_g5 thb4 d_g54 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl5_g5 d_g55 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs5_g5 ib_g5 thb5 d_g55 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl6_g5 d_g56 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs6_g5 ib_g5 thb6 d_g56 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* ib_drv: iref copy, rail p2
xb_drv d_drvb p2 vdd vdd sg13_lv_pmos w=68u l=1u ng=17 ; base: 17 units of 4u/1u = 17/20 of nominal
xsb_drv ib_drv enb d_drvb vdd sg13_lv_pmos w=34u l=0.13u ng=17 ; base switch: same drop as a leg switch at the same current density; off when en=0
xl0_drv d_drv0 p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; trim leg: one unit, 1/20 of nominal
xs0_drv ib_drv thb0 d_drv0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; leg switch: Vsg ~0.75 V when on, ~10 mV drop at 5 uA
xl1_drv d_drv1 p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs1_drv ib_drv thb1 d_drv1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_drv d_drv2 p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs2_drv ib_drv thb2 d_drv2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl3_drv d_drv3 p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs3_drv ib_drv thb3 d_drv3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl4_drv d_drv4 p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs4_drv ib_drv thb4 d_drv4 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl5_drv d_drv5 p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs5_drv ib_drv thb5 d_drv5 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl6_drv d_drv6 p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs6_drv ib_drv thb6 d_drv6 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* ib_ofc: iref copy, rail p2
xb_ofc d_ofcb p2 vdd vdd sg13_lv_pmos w=68u l=1u ng=17 ; base: 17 units of 4u/1u = 17/20 of nominal
xsb_ofc ib_ofc enb d_ofcb vdd sg13_lv_pmos w=34u l=0.13u ng=17 ; base switch: same drop as a leg switch at the same current density; off when en=0
xl0_ofc d_ofc0 p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; trim leg: one unit, 1/20 of nominal
xs0_ofc ib_ofc thb0 d_ofc0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; leg switch: Vsg ~0.75 V when on, ~10 mV drop at 5 uA
xl1_ofc d_ofc1 p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs1_ofc ib_ofc thb1 d_ofc1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_ofc d_ofc2 p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs2_ofc ib_ofc thb2 d_ofc2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl3_ofc d_ofc3 p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs3_ofc ib_ofc thb3 d_ofc3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl4_ofc d_ofc4 p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs4_ofc ib_ofc thb4 d_ofc4 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl5_ofc d_ofc5 p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs5_ofc ib_ofc thb5 d_ofc5 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl6_ofc d_ofc6 p2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs6_ofc ib_ofc thb6 d_ofc6 vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends bias_tree
