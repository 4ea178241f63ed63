enable: en stepped both ways with the input inside the band and past each trip point; off current and wake-up
.include fixture.spice
.include ../cells/ninecornercomp.spice

* The reference keeps driving ibias while the macro is off, through its own ammeter, so the off
* current counts both pins.
vsup vdd 0 {vdd}
vref_sup vrs 0 {vdd}
vcm cm 0 {vcm}
xref vrs 0 ref_out reference
vpin ref_out ibias 0
xdrive cm vid inp inn 0 drive
vcode code 0 {trim_code}
xcode vdd 0 code trim0 trim1 trim2 trim3 trim4 trim5 trimsign code
xdut vdd 0 inp inn ibias out en trim0 trim1 trim2 trim3 trim4 trim5 trimsign ninecornercomp
xload vdd 0 out load

* Each case holds the input at prepare for 1 us, so that out starts in the state the case asks
* for, then moves it to level. en falls at 1.5 us and rises at 5.5 us, with 10 ns edges, and the
* run ends 6.5 us later. A first run finds the trip points from a triangle, with en held high.
.param prepare=0 level=0 toggle=0 triangle=0
vinput vid mid dc {prepare} pwl(0 {prepare} 1u {prepare} 1.001u {level})
.param tri_half=20m tri_leg=5u
vtri mid 0 dc {-triangle * tri_half} pwl(0 {-triangle * tri_half} 0.5u {-triangle * tri_half}
+ {0.5u + tri_leg} {triangle * tri_half} {0.5u + 2 * tri_leg} {-triangle * tri_half})
ben en 0 v = v(vdd) * v(enable)
venable enable 0 dc 1 pwl(0 1 1.5u 1 1.51u {1 - toggle} 5.5u {1 - toggle} 5.51u 1)

* Runs stopped now and then on a too small timestep as out moved, and ran with ideal resistors in
* place of the rppd ladder. Of the settings tried on 20 mismatch samples of the residual bench,
* chgtol = 1e-16 with a 10 ns largest step was the one that lost none (doc/failures.rst).
.options method=gear reltol=1e-4 itl1=1000 itl2=1000 chgtol=1e-16
.save v(inp) v(inn) v(out) v(vdd) v(en) i(vsup) i(vpin)

.control
set wr_singlescale
set wr_vecnames

* trip points from a triangle
alterparam triangle = 1
reset
tran 10n 10.5u 0 10n
let vd = v(inp) - v(inn)
let out = v(out)
let vdd = v(vdd)
let half = vdd / 2
wrdata enable_triangle.txt vd out vdd
let rising = 0
let falling = 0
meas tran rising find vd when out = half rise=1
meas tran falling find vd when out = half fall=1
let centre = (rising + falling) / 2
let upper_past = rising + 0.01
let lower_past = falling - 0.01
let centre_above = centre + 0.002
let centre_below = centre - 0.002
let high_start = rising + 0.05
let low_start = falling - 0.05
set centre_above = "$&centre_above"
set centre_below = "$&centre_below"
set upper_past = "$&upper_past"
set lower_past = "$&lower_past"
set high_start = "$&high_start"
set low_start = "$&low_start"

* en stepped off and on in each case
alterparam triangle = 0
alterparam toggle = 1
foreach index 0 1 2 3 4 5
  let index = $index
  if index = 0
    set case = high_above
    alterparam prepare = $high_start
    alterparam level = $centre_above
  end
  if index = 1
    set case = high_below
    alterparam prepare = $high_start
    alterparam level = $centre_below
  end
  if index = 2
    set case = low_above
    alterparam prepare = $low_start
    alterparam level = $centre_above
  end
  if index = 3
    set case = low_below
    alterparam prepare = $low_start
    alterparam level = $centre_below
  end
  if index = 4
    set case = upper
    alterparam prepare = $high_start
    alterparam level = $upper_past
  end
  if index = 5
    set case = lower
    alterparam prepare = $low_start
    alterparam level = $lower_past
  end
  reset
  tran 10n 12u 0 10n
  let vd = v(inp) - v(inn)
  let out = v(out)
  let vdd = v(vdd)
  let en = v(en)
  let supply = -i(vsup)
  let pin = i(vpin)
  wrdata enable_{$case}.txt vd out vdd en supply pin
end
rusage totalcputime
.endc
.end
