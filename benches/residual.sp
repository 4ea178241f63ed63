residual: offset left at the temperature and supply ends after one trim at 27 C and 3.3 V, one mismatch sample a run
.include fixture.spice
.include ../cells/ninecornercomp.spice

xbench vdd 0 vid inp inn ibias out harness

* Triangles measure the offset as in the trim bench, at 8 mV/us over 15 mV either side of
* tri_centre, and over 12 mV once trimmed. A mismatch draw holds for the whole run, across
* alterparam and reset.
.param tri_centre=0 tri_half=15m tri_leg=3.75u
vtri vid 0 dc {tri_centre - tri_half} pwl(0 {tri_centre - tri_half} 0.5u {tri_centre - tri_half}
+ {0.5u + tri_leg} {tri_centre + tri_half} {0.5u + 2 * tri_leg} {tri_centre - tri_half})
* Runs stopped now and then on a too small timestep as out moved, and ran with ideal resistors in
* place of the rppd ladder. Of the settings tried on 20 mismatch samples of the residual bench,
* chgtol = 1e-16 with a 10 ns largest step was the one that lost none (doc/failures.rst).
.options method=gear reltol=1e-4 itl1=1000 itl2=1000 chgtol=1e-16
.save v(inp) v(inn) v(out) v(vdd)

.control
set wr_singlescale
set wr_vecnames
set stop = 8.5e-6
set stop_trimmed = 6.5e-6

* untrimmed offset at 27 C and 3.3 V
alterparam vdd = 3.3
reset
option temp = 27
tran 10n $stop 0 10n
let vd = v(inp) - v(inn)
let out = v(out)
let vdd = v(vdd)
let half = vdd / 2
wrdata residual_untrimmed.txt vd out vdd
let rising = 1
let falling = 1
meas tran rising find vd when out = half rise=1
meas tran falling find vd when out = half fall=1
let offset = (rising + falling) / 2
set offset = "$&offset"

* the step from a code of 32 against the offset's sign, centred where a step of 0.19 mV puts it
let probe = 32 - 64 * (offset gt 0)
let centre = offset + probe * 0.19e-3
set probe = "$&probe"
set centre = "$&centre"
alterparam trim_code = $probe
alterparam tri_centre = $centre
reset
option temp = 27
tran 10n $stop 0 10n
let vd = v(inp) - v(inn)
let out = v(out)
let vdd = v(vdd)
let half = vdd / 2
wrdata residual_probe.txt vd out vdd
let rising = 1
let falling = 1
meas tran rising find vd when out = half rise=1
meas tran falling find vd when out = half fall=1
let step = ((rising + falling) / 2 - $offset) / $probe

* the code from the offset and the step, rounded and held in range
let ideal = -$offset / step
let code = ((ideal gt 0) - (ideal lt 0)) * floor(abs(ideal) + 0.5)
let code = code - (code - 63) * (code gt 63) - (code + 63) * (code lt -63)
set code = "$&code"
echo "residual: code $code"

* the trimmed offset at the temperature and supply ends
alterparam trim_code = $code
alterparam tri_centre = 0
alterparam tri_half = 12m
alterparam tri_leg = 3u
foreach temperature -40 125
  foreach supply 2.2 3.6
    alterparam vdd = $supply
    reset
    option temp = $temperature
    tran 10n $stop_trimmed 0 10n
    let vd = v(inp) - v(inn)
    let out = v(out)
    let vdd = v(vdd)
    wrdata residual_{$temperature}_{$supply}.txt vd out vdd
  end
end
rusage totalcputime
.endc
.end
