trip: static trip points, offset and hysteresis of one mismatch sample
.include fixture.spice
.include ../cells/ninecornercomp.spice

vsup vdd 0 {vdd}
vref_sup vrs 0 {vdd}
vcm cm 0 {vcm}
xref vrs 0 ibias reference
xdrive cm vid inp inn 0 drive
xdut vdd 0 inp inn ibias out ninecornercomp
xload vdd 0 out load
vstep vid 0 dc 0
* A sweep point that Newton does not solve in itl2 steps is solved again from scratch,
* which may land on the other branch inside the hysteresis band: allow more steps.
.options itl2=500

.save v(inp) v(inn) v(out) v(vdd)

.control
set wr_singlescale
set wr_vecnames

* Three DC sweeps in each direction, on grids of 0.045, 0.05 and 0.055 mV, so no ramp lag enters.
* Newton can leave a branch of the bistable circuit early (seen at one grid and not at its
* neighbours) but never late, since a branch ends at its trip point; the post script takes the
* latest crossing of each direction.
foreach i 1 2 3
  let st = 40e-6 + $i * 5e-6
  set st = "$&st"
  dc vstep -0.06 0.06 $st
  let vid = v(inp) - v(inn)
  let out = v(out)
  let vdd = v(vdd)
  wrdata trip_up_{$i}.txt vid out vdd
  dc vstep 0.06 -0.06 -$st
  let vid = v(inp) - v(inn)
  let out = v(out)
  let vdd = v(vdd)
  wrdata trip_down_{$i}.txt vid out vdd
end
.endc
.end
