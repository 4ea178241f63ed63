trip: static trip points, offset and hysteresis of one mismatch sample
.include fixture.spice
.include ../cells/ninecornercomp.spice

xbench vdd 0 vid inp inn ibias out harness
vsweep index 0 dc 0
xsweep index vid 0 sweep

* A sweep point that Newton does not solve in itl2 steps is solved again from scratch, which
* inside the band may land on the other branch, and at the trip point's jump can fail every
* fallback: with 100 steps one mismatch sample in 30 did at tt and at ff, -40 C, 3.6 V, and with
* 200 a function run at tt, 0.8 V, whose Newton needed more than 200 steps to follow a jump.
* itl2 also bounds each gmin step of a solve from scratch. The benches keep 1000 steps, slower
* (that run's sweeps took 21.6 s, against 15.2 s with 500) but with no run lost at the present
* fine steps.
.options itl1=1000 itl2=1000
* the trip sweeps' operating-point aid (see benches/make_sweep_aid.py)
.include sweep_aid_harness.spice
.save v(inp) v(inn) v(out) v(vdd) v(index)

.control
set wr_singlescale
set wr_vecnames
source $ROOT/benches/sweep_aid_harness.ngspice
source $ROOT/benches/trip_sweeps.ngspice
rusage totalcputime
.endc
.end
