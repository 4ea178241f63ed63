trip: static trip points, offset and hysteresis of one mismatch sample
.include fixture.spice
.include ../cells/ninecornercomp.spice

xbench vdd 0 vid inp inn ibias out harness
vsweep index 0 dc 0
xsweep index vid 0 sweep

* A sweep point that Newton does not solve in itl2 steps is solved again from scratch. At the
* trip point's jump that is the only way on, and 100 steps keep it from costing a thousand; a
* point solved again inside the band may land on the other branch, which the latest crossing
* of the two fine legs each way passes over.
.options itl1=1000 itl2=100
.save v(inp) v(inn) v(out) v(vdd) v(index)

.control
set wr_singlescale
set wr_vecnames
source $ROOT/benches/trip_sweeps.ngspice
.endc
.end
