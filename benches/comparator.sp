comparator: static trip points, hysteresis, offset and delay at 5, 10 and 50 mV overdrive
.include fixture.spice
.include ../cells/ninecornercomp.spice

.param step_upper=0.005 step_lower=-0.005 od=0.01
* A sweep point that Newton does not solve in itl2 steps is solved again from scratch,
* which may land on the other branch inside the hysteresis band: allow more steps.
.options method=gear reltol=1e-4 itl2=500

vsup vdd 0 {vdd}
vref_sup vrs 0 {vdd}
vcm cm 0 {vcm}
xref vrs 0 ibias reference
xdrive cm vid inp inn 0 drive
xdut vdd 0 inp inn ibias out ninecornercomp
xload vdd 0 out load

* rise edge at 200 ns, fall edge at 900 ns, 500 ns windows so a slow part still prints
vstep vid 0 dc 0 pwl(0 {step_lower-0.1} 200n {step_lower-0.1} 201n {step_upper+od} 700n {step_upper+od}
+ 701n {step_upper+0.1} 900n {step_upper+0.1} 901n {step_lower-od} 1400n {step_lower-od})

.save v(inp) v(inn) v(out) v(vdd)

.control
set wr_singlescale
set wr_vecnames

* static trip points: three DC sweeps in each direction, on grids of 0.045, 0.05 and 0.055 mV.
* Newton can leave a branch of the bistable circuit early (seen at one grid and not at its
* neighbours) but never late, since a branch ends at its trip point, so the latest crossing of
* each direction is the trip point.
foreach i 1 2 3
  let st = 40e-6 + $i * 5e-6
  set st = "$&st"
  dc vstep -0.06 0.06 $st
  let vid = v(inp) - v(inn)
  let out = v(out)
  let vdd = v(vdd)
  wrdata trip_up_{$i}.txt vid out vdd
  let half = vdd[0] / 2
  meas dc upper find vid when out=half rise=1
  set upper$i = "$&upper"
  dc vstep 0.06 -0.06 -$st
  let vid = v(inp) - v(inn)
  let out = v(out)
  let vdd = v(vdd)
  wrdata trip_down_{$i}.txt vid out vdd
  let half = vdd[0] / 2
  meas dc lower find vid when out=half fall=1
  set lower$i = "$&lower"
end
let uppers = vector(3)
let uppers[0] = $upper1
let uppers[1] = $upper2
let uppers[2] = $upper3
let lowers = vector(3)
let lowers[0] = $lower1
let lowers[1] = $lower2
let lowers[2] = $lower3
let upper = vecmax(uppers)
let lower = vecmin(lowers)
set upper = "$&upper"
set lower = "$&lower"
alterparam step_upper = $upper
alterparam step_lower = $lower

* steps at each overdrive
foreach overdrive 5 10 50
  let od = $overdrive / 1000
  set od = "$&od"
  alterparam od = $od
  reset
  tran 0.1n 1400n
  let vid = v(inp) - v(inn)
  let out = v(out)
  let vdd = v(vdd)
  wrdata step_{$overdrive}mv.txt vid out vdd
end
.endc
.end
