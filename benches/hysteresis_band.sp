hysteresis_band: the decision stage's band referred to the diode nodes, from a differential current swept each way
.include fixture.spice
* The hysteresis configuration lists the hysteresis cell alone, so the bias cell is simulated from its schematic.
.include ../cells/bias.spice

vsup vdd 0 {vdd}
vref_sup vrs 0 {vdd}
xref vrs 0 ibias reference
xbias vdd 0 ibias vbp vbpc vbn vbnc bias

* As in the trip sweeps, a sweep point that Newton gives up on is solved again from scratch,
* which inside the band can land on the other branch: allow more steps.
.options itl1=1000 itl2=1000

* The fold's cascodes draw 10 uA from each diode node at balance; idiff moves current from
* ioutp's side to ioutn's, as the preamp's output current does.
ifoldp ioutp 0 10u
ifoldn ioutn 0 10u
idiff ioutp ioutn 0
* hold at 0 V: the bias-valid clamp released
xdut vdd 0 ioutp ioutn vbp 0 hout hysteresis
evd vd 0 ioutn ioutp 1
vhalf half 0 {vdd / 2}

.control
dc idiff -1u 1u 0.002u
meas dc up_v find v(vd) when v(hout)=v(half) cross=1
dc idiff 1u -1u -0.002u
meas dc down_v find v(vd) when v(hout)=v(half) cross=1
let band_mv = 1000 * abs(dc1.up_v - down_v)
let centre_mv = 500 * (dc1.up_v + down_v)
print band_mv centre_mv
rusage totalcputime
.endc
.end
