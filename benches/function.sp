function: power-up with supply and reference ramping, then crossings at 50, 10 and 5 mV overdrive
.include fixture.spice
.include ../cells/ninecornercomp.spice

.param step_upper=0.005 step_lower=-0.005 band_mid=0

* Supply and reference ramp together over 10 us with the input held low.
* The levels of function_checks.txt follow this pattern.
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vcm cm 0 {vcm}
xref vdd 0 ibias reference
xdrive cm vid inp inn 0 drive
xdut vdd 0 inp inn ibias out ninecornercomp
xload vdd 0 out load

vstep vid 0 dc -0.1 pwl(0 -0.1 15u -0.1
+ 15.001u {step_upper+0.05} 18u {step_upper+0.05} 18.001u {step_lower-0.05}
+ 21u {step_lower-0.05} 21.001u {step_upper+0.01} 24u {step_upper+0.01} 24.001u {step_lower-0.01}
+ 27u {step_lower-0.01} 27.001u {step_upper+0.005} 30u {step_upper+0.005} 30.001u {step_lower-0.005}
+ 33u {step_lower-0.005} 33.001u {band_mid} 36u {band_mid} 36.001u {step_upper+0.01}
+ 39u {step_upper+0.01} 39.001u {band_mid} 42u {band_mid})

* A sweep point that Newton does not solve in itl2 steps is solved again from scratch,
* which may land on the other branch inside the hysteresis band: allow more steps.
.options method=gear reltol=1e-4 itl2=500
.save v(inp) v(inn) v(out) v(vdd)

.control
set wr_singlescale
set wr_vecnames

* trip points at the final supply: three DC sweeps in each direction, on grids of 0.045, 0.05 and 0.055 mV.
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
  let half = vdd[0] / 2
  meas dc upper find vid when out=half rise=1
  set upper$i = "$&upper"
  dc vstep 0.06 -0.06 -$st
  let vid = v(inp) - v(inn)
  let out = v(out)
  let vdd = v(vdd)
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
let mid = (upper + lower) / 2
set upper = "$&upper"
set lower = "$&lower"
set mid = "$&mid"
alterparam step_upper = $upper
alterparam step_lower = $lower
alterparam band_mid = $mid
reset

tran 10n 42u
let out = v(out)
let vdd = v(vdd)
wrdata function.txt out vdd
.endc
.end
