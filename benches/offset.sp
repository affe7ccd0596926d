Ruspeak offset bench: input-referred offset after the loop
* ==============================================================================
* offset.sp  input-referred offset and gain per mismatch sample
* ==============================================================================
.include $ROOT/cells/ruspeak.spice
.include $ROOT/benches/pins.inc

* source at the input's common mode, no signal
* The DC differential output over the 1 GHz gain is the input-referred offset; signoff runs the
* deck once for each fixed-seed mismatch sample.
vsp sp 0 dc {vdd} ac 0.5 0
vsn sn 0 dc {vdd} ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn iref pd trim0 trim1 trim2 vdd 0 ruspeak

* The extracted macro holds metal islands joined to the circuit by capacitance alone: rshunt
* gives each a 10 Gohm path (KLU takes 1 Tohm beside the mirrors' off nodes for a singular
* matrix). Gmin stepping fails at the cold corners after 20 s, so the operating point goes to
* source stepping at once; KLU halves the run against Sparse.
.option klu rshunt=1e10 gminsteps=0
.control
save v(outp) v(outn) v(inp) v(inn)
op
let vod = v(outp) - v(outn)
let vod_mv = vod * 1000
print vod_mv
set vodc = "$&vod"
ac lin 1 1e9 1e9
let g1g = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let gain1g_db = db(g1g)
print gain1g_db
let vos_mv = abs($vodc) / g1g * 1000
print vos_mv
.endc
.end
