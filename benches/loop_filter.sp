Ruspeak loop filter bench: differential time constant of the offset loop's filter
* ==============================================================================
* loop_filter.sp  offset-loop filter time constant from its -3 dB frequency
* ==============================================================================
vdd vdd 0 {vdd}

* sense taps
* Both legs are driven in antiphase at the sense point's common mode through the product's head
* pieces, so the figure is the filter from sip and sin on to fp and fn.
vsp sp 0 dc {vdd - 0.3} ac 0.5 0
vsn sn 0 dc {vdd - 0.3} ac 0.5 180
xrsp sp sip 0 rhigh w=0.5u l=7.35u b=0       ; 20 kohm head pieces
xrsn sn sin 0 rhigh w=0.5u l=7.35u b=0

* bias and term_in's loads on the feedback drains
iib vdd ib 100u
xrlp vdd injp 0 rppd w=4u l=1.92u b=0        ; 142 ohm
xrln vdd injn 0 rppd w=4u l=1.92u b=0

xdut sip sin injp injn ib 0 offset_loop

.control
save v(sip) v(sin) v(xdut.fp) v(xdut.fn)
ac dec 100 10 1e6
let gain = db((v(xdut.fp) - v(xdut.fn)) / (v(sip) - v(sin)))
meas ac gain_db find gain at=10
let edge = gain_db - 3

* tau
* f3_hz is set first because a failed meas keeps the old value: tau is printed only from a
* crossing that was found.
let f3_hz = 0
meas ac f3_hz when gain=edge fall=1
if f3_hz > 0
  let tau_us = 1e6 / (2 * pi * f3_hz)
  print tau_us
else
  echo "loop_filter: no -3 dB crossing below 1 MHz"
end
.endc
.end
