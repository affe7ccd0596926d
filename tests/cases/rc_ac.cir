* Writes rc_ac.txt, the reader's format case: an RC low-pass (1 kohm, 1 pF, corner 159.2 MHz)
* written by ngspice's wrdata as the benches write it. Run: ngspice -b rc_ac.cir
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 2 1e6 1e9
let vo = v(b)
let ii = i(v1)
wrdata rc_ac.txt vo ii
.endc
.end
