trip: static trip points, offset and hysteresis of one mismatch sample
.include fixture.spice
.include ../cells/ninecornercomp.spice

xbench vdd 0 vid inp inn ibias out harness
vsweep index 0 dc 0
xsweep index vid 0 sweep

* A sweep point that Newton does not solve in itl2 steps is solved again from scratch, which
* inside the band may land on the other branch, and at the trip point's jump can fail every
* fallback: with 100 steps one mismatch sample in 30 did at tt and at ff, -40 C, 3.6 V. Newton
* seldom follows the jump itself, so each jump costs itl2 steps before its fallback, and itl2
* also bounds each gmin step of a solve from scratch: 200 steps, not 1000, took a trip run from
* 18 to 12 s, and gave the same trip points for 59 of 60 samples at those two points (0.8 V
* common mode), the last 0.004 mV apart, with none lost.
.options itl1=1000 itl2=200
.save v(inp) v(inn) v(out) v(vdd) v(index)

.control
set wr_singlescale
set wr_vecnames
source $ROOT/benches/trip_sweeps.ngspice
.endc
.end
