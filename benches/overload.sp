overload: 10 mV delay from 100 mV outside the band and from a settled 0.5 V overload
.include fixture.spice
.include ../cells/ninecornercomp.spice

.param normal_low=0 normal_high=0 normal_up=0 normal_down=0 held=0 stepped=0 phase=150n
* itl2 as in the comparator bench, for the trip sweeps
.options method=gear reltol=1e-4 itl1=1000 itl2=1000

xbench vdd 0 vid inp inn ibias out harness

* DC sweeps move vsweep through the sweep subcircuit. The steps are in vstep and vhold, which
* start from 0 at t = 0 while the sweeps run. vstep carries the normal steps of the comparator
* bench, a phase each: from 100 mV below the band, a rise to 10 mV past the upper trip point,
* 100 mV above the band and a fall to 10 mV past the lower one. vhold carries an overload step:
* the operating point is taken with the input held at -0.5 V (or +0.5 V), the state that any
* long overload settles to, and at 10 ns it steps to 10 mV past the trip point, held for a phase.
* At ss, 125 C, 2.2 V, 0 V this gave the delay of a 3 us hold to 0.02 ns, in a fifth of the run,
* and the 10 ns hold before the step the same delays as a 200 ns one; the normal steps' phases
* (not 200 and 500 ns from 0 V) moved their delays by 0.04 ns.
vsweep index 0 dc 0
xsweep index vid vpattern sweep
vstep vpattern vheld dc 0 pwl(0 {normal_low} {phase} {normal_low} {phase+1n} {normal_up}
+ {2*phase} {normal_up} {2*phase+1n} {normal_high} {3*phase} {normal_high} {3*phase+1n} {normal_down} {4*phase} {normal_down})
vhold vheld 0 dc 0 pwl(0 {held} 10n {held} 11n {stepped} {10n+phase} {stepped})

* the trip sweeps' operating-point aid (see benches/make_sweep_aid.py)
.include sweep_aid_harness.spice
.save v(inp) v(inn) v(out) v(vdd) v(index)

.control
set wr_singlescale
set wr_vecnames

* static trip points
source $ROOT/benches/sweep_aid_harness.ngspice
source $ROOT/benches/trip_sweeps.ngspice
let rise_to = $upper + 0.01
let fall_to = $lower - 0.01
let low = $lower - 0.1
let high = $upper + 0.1
set rise_to = "$&rise_to"
set fall_to = "$&fall_to"

* A largest step of 0.3 ns, not the 0.1 ns print step, cuts each run to a third; at ss_cold and
* tt no delay moved by more than 0.1 ns. A phase of 150 ns, as in the comparator bench.
set phase = 150e-9
alterparam phase = $phase
* normal steps
alterparam normal_low = $&low
alterparam normal_up = $rise_to
alterparam normal_high = $&high
alterparam normal_down = $fall_to
let stop = 4 * $phase
reset
tran 0.1n $&stop 0 0.3n
let vid = v(inp) - v(inn)
let out = v(out)
let vdd = v(vdd)
let phase = 0 * vdd + $phase
wrdata overload_normal.txt vid out vdd phase

* overload, then a step each way
alterparam normal_low = 0
alterparam normal_up = 0
alterparam normal_high = 0
alterparam normal_down = 0
foreach side 1 2
  if $side = 1
    set edge = rise
    alterparam held = -0.5
    alterparam stepped = $rise_to
  else
    set edge = fall
    alterparam held = 0.5
    alterparam stepped = $fall_to
  end
  let stop = 10e-9 + $phase
  reset
  tran 0.1n $&stop 0 0.3n
  let vid = v(inp) - v(inn)
  let out = v(out)
  let vdd = v(vdd)
  wrdata overload_{$edge}.txt vid out vdd
end
rusage totalcputime
.endc
.end
