trip: static trip points, offset and hysteresis of one mismatch sample
.include fixture.spice
.include ../cells/ninecornercomp.spice

xbench vdd 0 vid inp inn ibias out harness
vsweep vid 0 dc 0

* A sweep point that Newton does not solve in itl2 steps is solved again from scratch,
* which may land on the other branch inside the hysteresis band: allow more steps. At 500,
* a point beside the trip point at ss, -40 C, 2.2 V, 0.8 V failed every fallback.
.options itl1=1000 itl2=1000
.save v(inp) v(inn) v(out) v(vdd)

.control
set wr_singlescale
set wr_vecnames
source $ROOT/benches/trip_sweeps.ngspice
.endc
.end
