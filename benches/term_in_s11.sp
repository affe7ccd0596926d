Ruspeak term_in S11 bench: the termination and first stage alone, loaded by gain cell 1
* ==============================================================================
* term_in_s11.sp  differential input match of term_in
* ==============================================================================
.include $ROOT/cells/coil.spice
.include $ROOT/cells/gain_cell.spice
vdd vdd 0 {vdd}

* source: 50 ohm a side at the input's common mode
vsp sp 0 dc {vdd} ac 0.5 0
vsn sn 0 dc {vdd} ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* bias
iib vdd ib 100u
iib1 vdd ib1 100u
iib2 vdd ib2 100u

* coils
xl0p vdd lp coil l=0.457n
xl0n vdd ln coil l=0.457n
xl1p vdd l1p coil l=1.68n
xl1n vdd l1n coil l=1.68n
xl2p vdd l2p coil l=1.679n
xl2n vdd l2n coil l=1.679n

xdut inp inn outp outn lp ln ib vdd 0 term_in

* load: gain cell 1, itself loaded by a like cell 2
* Cell 2's outputs carry 28 fF a side, a cell's own input capacitance from 1 to 5 GHz.
xg1 outp outn n1p n1n l1p l1n ib1 vdd 0 gain_cell wp=17.8u ngp=8 rl=5.12u ngt=16 cns=2.00u wf=1.24u wft=11.2u
xg2 n1p n1n n2p n2n l2p l2n ib2 vdd 0 gain_cell wp=17.8u ngp=8 rl=5.12u ngt=16 cns=2.03u wf=1.24u wft=11.2u
c2p n2p 0 28f
c2n n2n 0 28f

.control
save v(inp) v(inn) v(sp)
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach run 1 2
  if $run = 1
    ac dec 40 10e6 20e9
    set tag = main
  else
    * three points: ngspice 45 stops `ac lin 2` after its first point
    ac lin 3 100e6 5e9
    set tag = edges
  end
  let vi = v(inp) - v(inn)
  let ii = (v(sp) - v(inp)) / 50
  wrdata ac_{$tag}.txt vi ii
end
.endc
.end
