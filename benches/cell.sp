Ruspeak loaded-cell bench: one gain cell driving its like, fixed tail against the master (R1, R2)
* Gain cell 1 of the chain (3 mA: W 26 um, R 232 ohm, neutralised) driven in antiphase at the
* gain cells' output common mode (0.89 V; 0.86 to 0.89 V at tt, term_in's 0.94 V) and loaded by
* a copy of gain cell 2, no coils.
* Copy A takes a fixed 100 uA from the bench into its diode; copy B takes ib_g1 of a bias_tree
* at trim code 3. Figures: gain_fixed_db and gain_master_db (1 GHz), f3_ghz (copy B's own
* unpeaked -3 dB point, relative to 100 MHz) and gbw_ghz (their product).
.include sg13g2_stdcell.spice
vdd vdd 0 {vdd}
vcm cm 0 0.89
vip ip cm dc 0 ac 0.5 0
vin in cm dc 0 ac 0.5 180
* copy A: fixed 100 uA
iba vdd iba 100u
xa ip in ap an vdd vdd iba vdd 0 gain_cell wp=26u ngp=8 rl=3.3u wt=350u ngt=35 cns=3.46u
xla ap an a2p a2n vdd vdd ibla vdd 0 gain_cell wp=30u ngp=10 rl=2.79u wt=410u ngt=41 cns=3.72u
ibla vdd ibla 100u
* copy B: the master's blended output ib_g1 (other outputs into their blocks' diodes)
iiref vdd iref 100u
xbias iref vdd vdd vdd vdd 0 0 0 0 o1 ibb o3 o4 o5 o6 o7 o8 o9 o10 o11 vdd 0 bias_tree
xd1 o1 o1 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd3 o3 o3 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd4 o4 o4 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd5 o5 o5 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd6 o6 o6 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd7 o7 o7 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd8 o8 o8 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd9 o9 o9 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd10 o10 o10 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xd11 o11 o11 0 0 sg13_lv_nmos w=10u l=0.3u ng=1
xb ip in bp bn vdd vdd ibb vdd 0 gain_cell wp=26u ngp=8 rl=3.3u wt=350u ngt=35 cns=3.46u
xlb bp bn b2p b2n vdd vdd iblb vdd 0 gain_cell wp=30u ngp=10 rl=2.79u wt=410u ngt=41 cns=3.72u
iblb vdd iblb 100u
.control
save v(ap) v(an) v(bp) v(bn) v(ip) v(in)
ac dec 40 1e8 1e11
let ha = (v(ap) - v(an)) / (v(ip) - v(in))
let hb = (v(bp) - v(bn)) / (v(ip) - v(in))
let ga = db(ha)
let gb = db(hb)
meas ac gain_fixed_db find ga at=1e9
meas ac gain_master_db find gb at=1e9
meas ac g100m find gb at=1e8
let th = g100m - 3.0103
meas ac f3 when gb=th fall=1
let f3_ghz = f3 / 1e9
let gbw_ghz = f3_ghz * 10^(gain_master_db / 20)
print f3_ghz gbw_ghz
.endc
.end
