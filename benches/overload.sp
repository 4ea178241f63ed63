overload: 10 mV delay from 100 mV outside the band and from a settled 0.5 V overload
.include fixture.spice
.include ../cells/ninecornercomp.spice

.param normal_low=0 normal_high=0 normal_up=0 normal_down=0 held=0 stepped=0
* itl2 as in the comparator bench, for the trip sweeps
.options method=gear reltol=1e-4 itl1=1000 itl2=1000

xbench vdd 0 vid inp inn ibias out harness

* DC sweeps move vsweep through the sweep subcircuit. The steps are in vstep and vhold, which
* start from 0 at t = 0 while the sweeps run. vstep carries the normal steps of the comparator
* bench, a rise at 200 ns and a fall at 900 ns. vhold carries an overload step: the operating
* point is taken with the input held at -0.5 V (or +0.5 V), the state that any long overload
* settles to, and at 200 ns it steps to 10 mV past the trip point. At ss, 125 C, 2.2 V, 0 V
* this gave the delay of a 3 us hold to 0.02 ns, in a fifth of the run.
vsweep index 0 dc 0
xsweep index vid vpattern sweep
vstep vpattern vheld dc 0 pwl(0 0 1n {normal_low} 200n {normal_low} 201n {normal_up} 700n {normal_up}
+ 701n {normal_high} 900n {normal_high} 901n {normal_down} 1400n {normal_down})
vhold vheld 0 dc 0 pwl(0 {held} 200n {held} 201n {stepped} 640n {stepped})

.save v(inp) v(inn) v(out) v(vdd) v(index)

.control
set wr_singlescale
set wr_vecnames

* static trip points
source $ROOT/benches/trip_sweeps.ngspice
let rise_to = $upper + 0.01
let fall_to = $lower - 0.01
let low = $lower - 0.1
let high = $upper + 0.1
set rise_to = "$&rise_to"
set fall_to = "$&fall_to"

* A largest step of 0.3 ns, not the 0.1 ns print step, cuts each run to a third; at ss_cold and
* tt no delay moved by more than 0.1 ns.
* normal steps
alterparam normal_low = $&low
alterparam normal_up = $rise_to
alterparam normal_high = $&high
alterparam normal_down = $fall_to
reset
tran 0.1n 1400n 0 0.3n
let vid = v(inp) - v(inn)
let out = v(out)
let vdd = v(vdd)
wrdata overload_normal.txt vid out vdd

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
  reset
  tran 0.1n 640n 0 0.3n
  let vid = v(inp) - v(inn)
  let out = v(out)
  let vdd = v(vdd)
  wrdata overload_{$edge}.txt vid out vdd
end
.endc
.end
