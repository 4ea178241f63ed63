buffer_delay: the buffer's delay into the specified load from the push-pull's own edge on hout
.include fixture.spice
* The buffer configuration lists the buffer alone, so the bias and hysteresis cells, whose
* push-pull makes the buffer's input edge, are simulated from their schematics.
.include ../cells/bias.spice
.include ../cells/hysteresis.spice

vsup vdd 0 {vdd}
vref_sup vrs 0 {vdd}
xref vrs 0 ibias reference
xbias vdd 0 ibias vbp vbpc vbn vbnc bias

* the decision stage flipped each way by a differential current of 4 uA into its diode nodes,
* about twenty times the current at either trip point (0.2 uA)
ifoldp ioutp 0 10u
ifoldn ioutn 0 10u
idiff ioutp ioutn pwl(0 -4u 30n -4u 31n 4u 90n 4u 91n -4u 150n -4u)
xhysteresis vdd 0 ioutp ioutn vbp 0 hout hysteresis
xdut vdd 0 hout out buffer
xload vdd 0 out load
vhalf half 0 {vdd / 2}

.control
tran 0.05n 150n
meas tran hout_rise when v(hout)=v(half) rise=1
meas tran out_rise when v(out)=v(half) rise=1
meas tran hout_fall when v(hout)=v(half) fall=1
meas tran out_fall when v(out)=v(half) fall=1
* each edge's delay, hout to out at half the supply, printed under one name
let delay_ns = 1e9 * (out_rise - hout_rise)
print delay_ns
let delay_ns = 1e9 * (out_fall - hout_fall)
print delay_ns
rusage totalcputime
.endc
.end
