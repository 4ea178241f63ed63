comparator: static trip points, hysteresis, offset and delay at 5, 10 and 50 mV overdrive
.include fixture.spice
.include ../cells/ninecornercomp.spice

.param step_upper=0.005 step_lower=-0.005 od=0.01
* A sweep point that Newton does not solve in itl2 steps is solved again from scratch, which
* inside the band may land on the other branch, and at the trip point's jump can fail every
* fallback: with 100 steps one mismatch sample in 30 did at tt and at ff, -40 C, 3.6 V.
.options method=gear reltol=1e-4 itl1=1000 itl2=1000

xbench vdd 0 vid inp inn ibias out harness

* DC sweeps move vsweep through the sweep subcircuit; the steps are in vstep, from 0 at t = 0
* to 100 mV below the band at 1 ns, a rise edge at 200 ns and a fall edge at 900 ns, 500 ns windows so a slow part still prints
vsweep index 0 dc 0
xsweep index vid vpattern sweep
vstep vpattern 0 dc 0 pwl(0 0 1n {step_lower-0.1} 200n {step_lower-0.1} 201n {step_upper+od} 700n {step_upper+od}
+ 701n {step_upper+0.1} 900n {step_upper+0.1} 901n {step_lower-od} 1400n {step_lower-od})

.save v(inp) v(inn) v(out) v(vdd) v(index)

.control
set wr_singlescale
set wr_vecnames

* static trip points
source $ROOT/benches/trip_sweeps.ngspice
alterparam step_upper = $upper
alterparam step_lower = $lower

* steps at each overdrive
foreach overdrive 5 10 50
  let od = $overdrive / 1000
  set od = "$&od"
  alterparam od = $od
  reset
  * A largest step of 0.3 ns, not the 0.1 ns print step, halves the run; at ss, 125 C, 2.2 V, 0 V
  * it moved the 5, 10 and 50 mV delays by 0.04, 0.05 and 0.02 ns.
  tran 0.1n 1400n 0 0.3n
  let vid = v(inp) - v(inn)
  let out = v(out)
  let vdd = v(vdd)
  wrdata step_{$overdrive}mv.txt vid out vdd
end
.endc
.end
