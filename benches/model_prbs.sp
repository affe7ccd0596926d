Ruspeak model bench: long PRBS through the fitted model chain
* ==============================================================================
* model_prbs.sp  a long pattern at 10 Gb/s on the Verilog-A chain
* ==============================================================================
* The run folder's source file holds the data sources (datap, datan) and vnoise, the seeded
* input noise in series with the positive side's EMF. The bench's script writes in the stop
* time and the record's name.

* source: 50 ohm a side at the input's common mode
vcmp sp datap_n dc {vdd}
vcmn sn datan dc {vdd}
rsp sp inp 50
rsn sn inn 50
xmodel inp inn outp outn ruspeak_model

.option method=gear
.control
save v(outp) v(outn)
tran 2p $TSTOP 0 2p
let vo = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
linearize vo
wrdata model_$TAG.txt vo
.endc
.end
