trim: trip points against trim code, the trim's range and step, and the step's drift from -40 to 125 C
.include fixture.spice
.include ../cells/ninecornercomp.spice

xbench vdd 0 vid inp inn ibias out harness

* Triangles measure the trip points: the input holds tri_half below tri_centre for 0.5 us, rises
* to tri_half above it and falls back, at tri_slope. The two edges' delays add nearly equal ramp
* overshoots on both sides of the band, so its midpoint (the offset) comes out clean.
.param tri_centre=0 tri_half=20m tri_slope=8e3
.param tri_leg={2 * tri_half / tri_slope}
vtri vid 0 dc {tri_centre - tri_half} pwl(0 {tri_centre - tri_half} 0.5u {tri_centre - tri_half}
+ {0.5u + tri_leg} {tri_centre + tri_half} {0.5u + 2 * tri_leg} {tri_centre - tri_half})
* With the default chgtol a code-zero triangle at tt stopped on a too small timestep at node
* xbench.xref.ga as out began to rise; 1e-16 ran it in less time than a 10 ns largest step.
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

* each triangle's length at the default half span and slope
let stop = 0.5e-6 + 4 * 20e-3 / 8e3
set stop = "$&stop"

* trip points at the largest codes and zero, at the corner's own temperature, centred where a
* step of 0.21 mV puts them
foreach code -63 0 63
  let centre = $code * 0.21e-3
  set centre = "$&centre"
  alterparam trim_code = $code
  alterparam tri_centre = $centre
  reset
  tran 10n $stop 0 20n
  let vd = v(inp) - v(inn)
  let out = v(out)
  let vdd = v(vdd)
  wrdata trim_code_{$code}.txt vd out vdd
end

* the largest codes at both temperature ends, for the step's drift
foreach temperature -40 125
  foreach code -63 63
    let centre = $code * 0.21e-3
    set centre = "$&centre"
    alterparam trim_code = $code
    alterparam tri_centre = $centre
    reset
    option temp = $temperature
    tran 10n $stop 0 20n
    let vd = v(inp) - v(inn)
    let out = v(out)
    let vdd = v(vdd)
    wrdata trim_temp_{$temperature}_code_{$code}.txt vd out vdd
  end
end
rusage totalcputime
.endc
.end
