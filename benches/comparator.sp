comparator: static trip points, hysteresis, offset and delay at 5, 10 and 50 mV overdrive
.include fixture.spice
.include ../cells/ninecornercomp.spice

.param step_upper=0.005 step_lower=-0.005 od5=0.005 od10=0.01 od50=0.05
* A sweep point that Newton does not solve in itl2 steps is solved again from scratch, which
* inside the band may land on the other branch, and at the trip point's jump can fail every
* fallback: with 100 steps one mismatch sample in 30 did at tt and at ff, -40 C, 3.6 V, and with
* 200 a function run at tt, 0.8 V, whose Newton needed more than 200 steps to follow a jump.
* itl2 also bounds each gmin step of a solve from scratch. The benches keep 1000 steps, slower
* (that run's sweeps took 21.6 s, against 15.2 s with 500) but with no run lost at the present
* fine steps.
.options method=gear reltol=1e-4 itl1=1000 itl2=1000

xbench vdd 0 vid inp inn ibias out harness

* DC sweeps move vsweep through the sweep subcircuit. The steps are in vstep, a phase each
* (150 ns): from the operating point 100 mV below the band, a step to od past the upper trip
* point, 100 mV above the band, a step to od past the lower one, for 5, 10 and 50 mV in turn.
* A phase is three times the 50 ns delay limit. Against three runs of 200 ns settling from 0 V
* and 500 ns windows, this one run moved the 5, 10 and 50 mV delays at ss_cold, 125 C, 2.2 V,
* 0 V (extracted cells) by at most 0.03 ns, in a quarter of the time. The control section sets
* the phase and writes it beside the table, for the post script.
.param phase=150n
vsweep index 0 dc 0
xsweep index vid vpattern sweep
vstep vpattern 0 dc 0 pwl(0 {step_lower-0.1}
+ {1*phase} {step_lower-0.1} {1*phase+1n} {step_upper+od5} {2*phase} {step_upper+od5} {2*phase+1n} {step_upper+0.1}
+ {3*phase} {step_upper+0.1} {3*phase+1n} {step_lower-od5} {4*phase} {step_lower-od5} {4*phase+1n} {step_lower-0.1}
+ {5*phase} {step_lower-0.1} {5*phase+1n} {step_upper+od10} {6*phase} {step_upper+od10} {6*phase+1n} {step_upper+0.1}
+ {7*phase} {step_upper+0.1} {7*phase+1n} {step_lower-od10} {8*phase} {step_lower-od10} {8*phase+1n} {step_lower-0.1}
+ {9*phase} {step_lower-0.1} {9*phase+1n} {step_upper+od50} {10*phase} {step_upper+od50} {10*phase+1n} {step_upper+0.1}
+ {11*phase} {step_upper+0.1} {11*phase+1n} {step_lower-od50} {12*phase} {step_lower-od50})

* the trip sweeps' operating-point aid (see benches/make_sweep_aid.py)
.include sweep_aid_harness.spice
.save v(inp) v(inn) v(out) v(vdd) v(index)

.control
set wr_singlescale
set wr_vecnames

* static trip points
source $ROOT/benches/sweep_aid_harness.ngspice
source $ROOT/benches/trip_sweeps.ngspice
alterparam step_upper = $upper
alterparam step_lower = $lower

* the steps, from an operating point outside the band. A largest step of 0.3 ns, not the 0.1 ns
* print step, halves the run; at ss, 125 C, 2.2 V, 0 V it moved the 5, 10 and 50 mV delays by
* 0.04, 0.05 and 0.02 ns.
set phase = 150e-9
alterparam phase = $phase
let stop = 12 * $phase
reset
tran 0.1n $&stop 0 0.3n
let vid = v(inp) - v(inn)
let out = v(out)
let vdd = v(vdd)
let phase = 0 * vdd + $phase
wrdata steps.txt vid out vdd phase
rusage totalcputime
.endc
.end
