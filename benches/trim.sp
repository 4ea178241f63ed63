trim: trip points against trim code, the trim's range and step, and the step's drift from -40 to 125 C
.include fixture.spice
.include ../cells/ninecornercomp.spice

xbench vdd 0 vid inp inn ibias out harness

* Triangles measure the trip points: the input holds tri_half below tri_centre for 0.5 us, rises
* to tri_half above it over tri_leg and falls back, 8 mV/us at the defaults. The two edges' delays
* add nearly equal ramp overshoots on both sides of the band, so its midpoint (the offset) comes
* out clean. The code-step cases hold the triangle flat and move the input by move at 1 us.
.param tri_centre=0 tri_half=20m tri_leg=5u move=0
vtri vid moved dc {tri_centre - tri_half} pwl(0 {tri_centre - tri_half} 0.5u {tri_centre - tri_half}
+ {0.5u + tri_leg} {tri_centre + tri_half} {0.5u + 2 * tri_leg} {tri_centre - tri_half})
vmove moved 0 dc 0 pwl(0 0 1u 0 1.001u {move})
* Runs stopped now and then on a too small timestep as out moved, and ran with ideal resistors in
* place of the rppd ladder. Of the settings tried on 20 mismatch samples of the residual bench,
* chgtol = 1e-16 with a 10 ns largest step was the one that lost none (doc/failures.rst).
.options method=gear reltol=1e-4 itl1=1000 itl2=1000 chgtol=1e-16
.save v(inp) v(inn) v(out) v(vdd) v(xbench.code) v(xbench.xdut.trimp) v(xbench.xdut.trimn)

.control
set wr_singlescale
set wr_vecnames

* ladder voltage at the trim pair's gates for every code
dc v.xbench.vcode -63 63 1
let code = v(xbench.code)
let ladder = v(xbench.xdut.trimn) - v(xbench.xdut.trimp)
wrdata trim_ladder.txt code ladder

* each triangle's length
let stop = 0.5e-6 + 2 * 5e-6
set stop = "$&stop"

* trip points at the largest codes and zero, at the corner's own temperature, centred where a
* step of 0.19 mV puts them
foreach code -63 0 63
  let centre = $code * 0.19e-3
  set centre = "$&centre"
  alterparam trim_code = $code
  alterparam tri_centre = $centre
  reset
  tran 10n $stop 0 10n
  let vd = v(inp) - v(inn)
  let out = v(out)
  let vdd = v(vdd)
  wrdata trim_code_{$code}.txt vd out vdd
  if $code = 0
    let half = vdd / 2
    let rising = 0
    let falling = 0
    meas tran rising find vd when out = half rise=1
    meas tran falling find vd when out = half fall=1
    let centre = (rising + falling) / 2 + 31.5 * 0.19e-3
    let centre_above = centre + 0.002
    let centre_below = centre - 0.002
    set centre_above = "$&centre_above"
    set centre_below = "$&centre_below"
  end
end

* code steps with the input held: 31 to 32 and back, the carry through every bit, with the input
* 2 mV either side of the band's centre at code 31.5 in both output states, then -63 to 63 and
* back with the input 50 mV past the band either way. The input holds its prepare level for 1 us,
* so that out starts in the state the case asks for, then moves to its level.
alterparam tri_half = 0
alterparam code_step_at = 1.5u
alterparam code_back_at = 3u
foreach index 0 1 2 3 4 5
  let index = $index
  if index = 0
    set case = high_above
    set prepare = 0.05
    set level = $centre_above
  end
  if index = 1
    set case = high_below
    set prepare = 0.05
    set level = $centre_below
  end
  if index = 2
    set case = low_above
    set prepare = -0.05
    set level = $centre_above
  end
  if index = 3
    set case = low_below
    set prepare = -0.05
    set level = $centre_below
  end
  if index = 4
    set case = steer_high
    set prepare = 0.05
    set level = 0.05
  end
  if index = 5
    set case = steer_low
    set prepare = -0.05
    set level = -0.05
  end
  let first = 31 + 94 * (index = 4) - 94 * (index = 5)
  let second = 32 - 126 * (index = 4) + 126 * (index = 5)
  set first = "$&first"
  set second = "$&second"
  let move = $level - $prepare
  set move = "$&move"
  alterparam trim_code = $first
  alterparam trim_code_step = $second
  alterparam tri_centre = $prepare
  alterparam move = $move
  reset
  tran 10n 4.5u 0 10n
  let vd = v(inp) - v(inn)
  let out = v(out)
  let vdd = v(vdd)
  let code = v(xbench.code)
  wrdata trim_edges_{$case}.txt vd out vdd code
end

* the largest codes at both temperature ends, for the step's drift
alterparam tri_half = 20m
alterparam move = 0
alterparam trim_code_step = 0
alterparam code_step_at = 1
alterparam code_back_at = 2
foreach temperature -40 125
  foreach code -63 63
    let centre = $code * 0.19e-3
    set centre = "$&centre"
    alterparam trim_code = $code
    alterparam tri_centre = $centre
    reset
    option temp = $temperature
    tran 10n $stop 0 10n
    let vd = v(inp) - v(inn)
    let out = v(out)
    let vdd = v(vdd)
    wrdata trim_temp_{$temperature}_code_{$code}.txt vd out vdd
  end
end
rusage totalcputime
.endc
.end
