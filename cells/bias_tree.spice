* ==============================================================================
* bias_tree.spice  weak-inversion master, Vgs/R branch, iref blend, trim
* ==============================================================================
.include trim_leg.spice

.subckt bias_tree iref en th0 th1 th2
+ ib_in ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6 ib_g7 ib_g8 ib_g9 ib_drv ib_ofc vdd vss
+ ni=5 nv=5
* ni and nv are the iref and Vgs/R shares of rail pb, in 5 uA units of its 20; the master takes
* the other 20 - ni - nv. Each share must be at least 1: signoff drops .if lines from a cell, and a
* device with no finger does not parse.

* ---- enable and thermometer inverters ----------------------------------------
xie_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xie_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi0_p thb0 th0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi0_n thb0 th0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi1_p thb1 th1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi1_n thb1 th1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi2_p thb2 th2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi2_n thb2 th2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- iref copy: rail pi ------------------------------------------------------
xma m iref vss vss sg13_lv_nmos w=3u l=1u ng=1              ; W/L 3: Vgs ~0.7 V leaves room for the cascode
xmca iref iref m vss sg13_lv_nmos w=40u l=0.5u ng=4         ; near threshold: xma keeps ~0.3 V of Vds
xmb mb iref vss vss sg13_lv_nmos w=3u l=1u ng=1
xmcb pi cg mb vss sg13_lv_nmos w=40u l=0.5u ng=4
xmc pi pi vdd vdd sg13_lv_pmos w=80u l=2u ng=20             ; 20 units of 4u/2u at 5 uA
* The copy is switched off at its cascode's gate, so no switch sits in the current path.
xtg_n cg en iref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtg_p cg enb iref vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcgoff cg enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpei pi en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ---- master: weak-inversion beta multiplier, I = n (kT/q) ln 8 / rb ----------
xm1 n1 n1 vss vss sg13_lv_nmos w=60u l=2u ng=6              ; 33 nA/um at 2 uA: gm/Id 24 to 39 /V
xm2 d2 n1 s2 vss sg13_lv_nmos w=480u l=2u ng=48             ; K = 8, in fingers of xm1's
xm2c pm gm d2 vss sg13_lv_nmos w=20u l=1u ng=2              ; holds xm2 at 0.2 to 0.3 V of Vds
xm3 pm pm vdd vdd sg13_lv_pmos w=4u l=4u ng=1               ; long: xm4 sits ~0.5 V deeper
xm4 n1 pm vdd vdd sg13_lv_pmos w=4u l=4u ng=1
* Without xm2c, xm2's drain followed vdd and its DIBL raised the current by 11 % and by 3 %
* from 1.14 V to 1.26 V. Its gate takes gm, which is up only once the master runs.

* rb: 12 units of 4u x 40u, 31.4 kohm, for 2 uA at tt
xrb0 s2 r1 vss rppd w=4u l=40u b=0
xrb1 r1 r2 vss rppd w=4u l=40u b=0
xrb2 r2 r3 vss rppd w=4u l=40u b=0
xrb3 r3 r4 vss rppd w=4u l=40u b=0
xrb4 r4 r5 vss rppd w=4u l=40u b=0
xrb5 r5 r6 vss rppd w=4u l=40u b=0
xrb6 r6 r7 vss rppd w=4u l=40u b=0
xrb7 r7 r8 vss rppd w=4u l=40u b=0
xrb8 r8 r9 vss rppd w=4u l=40u b=0
xrb9 r9 r10 vss rppd w=4u l=40u b=0
xrb10 r10 r11 vss rppd w=4u l=40u b=0
xrb11 r11 vss vss rppd w=4u l=40u b=0

* power-down
xpem pm en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnem n1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* ---- start-up -----------------------------------------------------------------
* One unit of the iref rail lifts x, and xms pours current from pm into n1. Once the master
* runs, xmx sinks four times that unit and holds x near 35 mV, below n1, so xms is off.
xmk x pi vdd vdd sg13_lv_pmos w=4u l=2u ng=1                ; 5 uA, none when en = 0
xmx x gm vss vss sg13_lv_nmos w=4u l=3u ng=4                ; four share units, ~20 uA at tt
xms pm x n1 vss sg13_lv_nmos w=1u l=1u ng=1                 ; long: no leakage into n1
xxe x enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- Vgs/R branch: I = Vgs(xv1) / rv ------------------------------------------
xv1 va vr vss vss sg13_lv_nmos w=10u l=1u ng=1              ; 0.67 uA/um: Vgs 0.25 V at tt, 0.33 V at ss_cold
xv2 pv va vr vss sg13_lv_nmos w=10u l=1u ng=1
xvp1 pv pv vdd vdd sg13_lv_pmos w=16u l=4u ng=4             ; four units of 4u/4u at 1.67 uA
xvp2 va pv vdd vdd sg13_lv_pmos w=16u l=4u ng=4
* The loop holds xv1's drain at vr + Vgs(xv2) whatever vdd is, so the branch needs no cascode
* (0.14 % from 1.14 V to 1.26 V at tt).

* rv: 15 units of 4u x 37.7u, 36.9 kohm, for 6.65 uA at tt
xrv0 vr v1 vss rppd w=4u l=37.7u b=0
xrv1 v1 v2 vss rppd w=4u l=37.7u b=0
xrv2 v2 v3 vss rppd w=4u l=37.7u b=0
xrv3 v3 v4 vss rppd w=4u l=37.7u b=0
xrv4 v4 v5 vss rppd w=4u l=37.7u b=0
xrv5 v5 v6 vss rppd w=4u l=37.7u b=0
xrv6 v6 v7 vss rppd w=4u l=37.7u b=0
xrv7 v7 v8 vss rppd w=4u l=37.7u b=0
xrv8 v8 v9 vss rppd w=4u l=37.7u b=0
xrv9 v9 v10 vss rppd w=4u l=37.7u b=0
xrv10 v10 v11 vss rppd w=4u l=37.7u b=0
xrv11 v11 v12 vss rppd w=4u l=37.7u b=0
xrv12 v12 v13 vss rppd w=4u l=37.7u b=0
xrv13 v13 v14 vss rppd w=4u l=37.7u b=0
xrv14 v14 vss vss rppd w=4u l=37.7u b=0

* power-down
xpev pv en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnev va enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* ---- Vgs/R start-up -------------------------------------------------------------
* As the master's: one iref rail unit lifts y and xvs draws current from pv into vr. Once the
* branch runs, xvy sinks four share units and holds y below vr, so xvs is off.
xvk y pi vdd vdd sg13_lv_pmos w=4u l=2u ng=1                ; 5 uA, none when en = 0
xvy y gv vss vss sg13_lv_nmos w=4u l=3u ng=4                ; four share units, ~20 uA at tt
xvs pv y vr vss sg13_lv_nmos w=1u l=1u ng=1                 ; long: no leakage into vr
xye y enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- blend: rail pb, ni units from iref, nv from Vgs/R, the rest from the master ----
xm5 gm pm vdd vdd sg13_lv_pmos w=20u l=4u ng=5              ; five master units, 10 uA
xgm am gm vss vss sg13_lv_nmos w=2u l=3u ng=2               ; two share units of 1u/3u at 5 uA
xgmc gm gm am vss sg13_lv_nmos w=20u l=1u ng=2              ; self-cascode: every share unit sees am
xvp3 gv pv vdd vdd sg13_lv_pmos w=24u l=4u ng=6             ; six branch units, 10 uA
xgv av gv vss vss sg13_lv_nmos w=2u l=3u ng=2
xgvc gv gv av vss sg13_lv_nmos w=20u l=1u ng=2
xgi_p gi pi vdd vdd sg13_lv_pmos w=8u l=2u ng=2             ; two iref rail units, 10 uA
xgi ai gi vss vss sg13_lv_nmos w=2u l=3u ng=2
xgic gi gi ai vss sg13_lv_nmos w=20u l=1u ng=2
xsm sm gm vss vss sg13_lv_nmos w={(20-ni-nv)*1u} l=3u ng={20-ni-nv}
xsmc pb gm sm vss sg13_lv_nmos w={(20-ni-nv)*10u} l=1u ng={20-ni-nv}
xsv sv gv vss vss sg13_lv_nmos w={nv*1u} l=3u ng={nv}
xsvc pb gv sv vss sg13_lv_nmos w={nv*10u} l=1u ng={nv}
xsi si gi vss vss sg13_lv_nmos w={ni*1u} l=3u ng={ni}
xsic pb gi si vss sg13_lv_nmos w={ni*10u} l=1u ng={ni}
xmrb pb pb vdd vdd sg13_lv_pmos w=80u l=2u ng=20            ; 20 units of 4u/2u, 100 uA at tt
xpeb pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ---- outputs: 17 base units and three trim legs -------------------------------
* term_in and the gain cells take rail pb, the driver and the loop rail pi.

* ib_in
xb_in d_in pb vdd vdd sg13_lv_pmos w=68u l=2u ng=17         ; code 0: 17/20 of nominal
xsb_in ib_in enb d_in vdd sg13_lv_pmos w=34u l=0.13u ng=17  ; the legs' switch at their density
xl0_in ib_in pb thb0 vdd trim_leg
xl1_in ib_in pb thb1 vdd trim_leg
xl2_in ib_in pb thb2 vdd trim_leg

* ib_g1
xb_g1 d_g1 pb vdd vdd sg13_lv_pmos w=68u l=2u ng=17
xsb_g1 ib_g1 enb d_g1 vdd sg13_lv_pmos w=34u l=0.13u ng=17
xl0_g1 ib_g1 pb thb0 vdd trim_leg
xl1_g1 ib_g1 pb thb1 vdd trim_leg
xl2_g1 ib_g1 pb thb2 vdd trim_leg

* ib_g2
xb_g2 d_g2 pb vdd vdd sg13_lv_pmos w=68u l=2u ng=17
xsb_g2 ib_g2 enb d_g2 vdd sg13_lv_pmos w=34u l=0.13u ng=17
xl0_g2 ib_g2 pb thb0 vdd trim_leg
xl1_g2 ib_g2 pb thb1 vdd trim_leg
xl2_g2 ib_g2 pb thb2 vdd trim_leg

* ib_g3
xb_g3 d_g3 pb vdd vdd sg13_lv_pmos w=68u l=2u ng=17
xsb_g3 ib_g3 enb d_g3 vdd sg13_lv_pmos w=34u l=0.13u ng=17
xl0_g3 ib_g3 pb thb0 vdd trim_leg
xl1_g3 ib_g3 pb thb1 vdd trim_leg
xl2_g3 ib_g3 pb thb2 vdd trim_leg

* ib_g4
xb_g4 d_g4 pb vdd vdd sg13_lv_pmos w=68u l=2u ng=17
xsb_g4 ib_g4 enb d_g4 vdd sg13_lv_pmos w=34u l=0.13u ng=17
xl0_g4 ib_g4 pb thb0 vdd trim_leg
xl1_g4 ib_g4 pb thb1 vdd trim_leg
xl2_g4 ib_g4 pb thb2 vdd trim_leg

* ib_g5
xb_g5 d_g5 pb vdd vdd sg13_lv_pmos w=68u l=2u ng=17
xsb_g5 ib_g5 enb d_g5 vdd sg13_lv_pmos w=34u l=0.13u ng=17
xl0_g5 ib_g5 pb thb0 vdd trim_leg
xl1_g5 ib_g5 pb thb1 vdd trim_leg
xl2_g5 ib_g5 pb thb2 vdd trim_leg

* ib_g6
xb_g6 d_g6 pb vdd vdd sg13_lv_pmos w=68u l=2u ng=17
xsb_g6 ib_g6 enb d_g6 vdd sg13_lv_pmos w=34u l=0.13u ng=17
xl0_g6 ib_g6 pb thb0 vdd trim_leg
xl1_g6 ib_g6 pb thb1 vdd trim_leg
xl2_g6 ib_g6 pb thb2 vdd trim_leg

* ib_g7
xb_g7 d_g7 pb vdd vdd sg13_lv_pmos w=68u l=2u ng=17
xsb_g7 ib_g7 enb d_g7 vdd sg13_lv_pmos w=34u l=0.13u ng=17
xl0_g7 ib_g7 pb thb0 vdd trim_leg
xl1_g7 ib_g7 pb thb1 vdd trim_leg
xl2_g7 ib_g7 pb thb2 vdd trim_leg

* ib_g8
xb_g8 d_g8 pb vdd vdd sg13_lv_pmos w=68u l=2u ng=17
xsb_g8 ib_g8 enb d_g8 vdd sg13_lv_pmos w=34u l=0.13u ng=17
xl0_g8 ib_g8 pb thb0 vdd trim_leg
xl1_g8 ib_g8 pb thb1 vdd trim_leg
xl2_g8 ib_g8 pb thb2 vdd trim_leg

* ib_g9
xb_g9 d_g9 pb vdd vdd sg13_lv_pmos w=68u l=2u ng=17
xsb_g9 ib_g9 enb d_g9 vdd sg13_lv_pmos w=34u l=0.13u ng=17
xl0_g9 ib_g9 pb thb0 vdd trim_leg
xl1_g9 ib_g9 pb thb1 vdd trim_leg
xl2_g9 ib_g9 pb thb2 vdd trim_leg

* ib_drv
xb_drv d_drv pi vdd vdd sg13_lv_pmos w=68u l=2u ng=17
xsb_drv ib_drv enb d_drv vdd sg13_lv_pmos w=34u l=0.13u ng=17
xl0_drv ib_drv pi thb0 vdd trim_leg
xl1_drv ib_drv pi thb1 vdd trim_leg
xl2_drv ib_drv pi thb2 vdd trim_leg

* ib_ofc
xb_ofc d_ofc pi vdd vdd sg13_lv_pmos w=68u l=2u ng=17
xsb_ofc ib_ofc enb d_ofc vdd sg13_lv_pmos w=34u l=0.13u ng=17
xl0_ofc ib_ofc pi thb0 vdd trim_leg
xl1_ofc ib_ofc pi thb1 vdd trim_leg
xl2_ofc ib_ofc pi thb2 vdd trim_leg
.ends bias_tree
