trip: static trip points, offset and hysteresis of one mismatch sample
.include fixture.spice
.include ../cells/ninecornercomp.spice

vsup vdd 0 {vdd}
vref_sup vrs 0 {vdd}
vcm cm 0 {vcm}
xref vrs 0 ibias reference
xdrive cm vid inp inn 0 drive
xdut vdd 0 inp inn ibias out ninecornercomp
xload vdd 0 out load
vstep vid 0 dc 0
* A sweep point that Newton does not solve in itl2 steps is solved again from scratch,
* which may land on the other branch inside the hysteresis band: allow more steps.
.options itl2=500

.save v(inp) v(inn) v(out) v(vdd)

.control
set wr_singlescale
set wr_vecnames

* one DC sweep in each direction, so no ramp lag enters
dc vstep -0.06 0.06 0.05m
let vid = v(inp) - v(inn)
let out = v(out)
let vdd = v(vdd)
wrdata trip_up.txt vid out vdd
dc vstep 0.06 -0.06 -0.05m
let vid = v(inp) - v(inn)
let out = v(out)
let vdd = v(vdd)
wrdata trip_down.txt vid out vdd
.endc
.end
