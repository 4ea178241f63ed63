overload: 10 mV delay from 100 mV outside the band and after 3 us of 0.5 V overload
.include fixture.spice
.include ../cells/ninecornercomp.spice

.param step_upper=0.005 step_lower=-0.005 od=0.01 overload=0.5
* itl2 as in the comparator bench, for the trip sweeps
.options method=gear reltol=1e-4 itl1=1000 itl2=1000

xbench vdd 0 vid inp inn ibias out harness

* DC sweeps move vsweep through the sweep subcircuit, and the steps are in vstep, which starts
* from 0 at t = 0.
* Normal steps as in the comparator bench: a rise at 200 ns and a fall at 900 ns.
* Then -0.5 V from 1.4 to 4.4 us, a rise to 10 mV past the upper trip point, +0.5 V from
* 4.8 to 7.8 us and a fall to 10 mV past the lower one, each step with a 400 ns window.
vsweep index 0 dc 0
xsweep index vid vpattern sweep
vstep vpattern 0 dc 0 pwl(0 0 1n {step_lower-0.1} 200n {step_lower-0.1} 201n {step_upper+od} 700n {step_upper+od}
+ 701n {step_upper+0.1} 900n {step_upper+0.1} 901n {step_lower-od} 1400n {step_lower-od}
+ 1401n {-overload} 4400n {-overload} 4401n {step_upper+od} 4800n {step_upper+od}
+ 4801n {overload} 7800n {overload} 7801n {step_lower-od} 8200n {step_lower-od})

.save v(inp) v(inn) v(out) v(vdd) v(index)

.control
set wr_singlescale
set wr_vecnames

* static trip points
source $ROOT/benches/trip_sweeps.ngspice
alterparam step_upper = $upper
alterparam step_lower = $lower

* all four steps
* A largest step of 0.3 ns, not the comparator bench's 0.1 ns, cuts the transient from about 3
* to 1 minute, most of it in the 6 us of overload. At ss_cold and tt no delay moved by more than
* 0.1 ns.
reset
tran 0.1n 8200n 0 0.3n
let vid = v(inp) - v(inn)
let out = v(out)
let vdd = v(vdd)
wrdata overload.txt vid out vdd
.endc
.end
