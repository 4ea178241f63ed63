triangle_check: the triangle's offset held to the static trip sweep's on the same mismatch sample
.include fixture.spice
.include ../cells/ninecornercomp.spice

xbench vdd 0 vid inp inn ibias out harness
vsweep index 0 dc 0
xsweep index swept 0 sweep

* The triangle of the residual bench in series with the sweep, at 0 V in the DC sweeps
.param tri_half=15m tri_leg=3.75u
vtri vid swept dc 0 pwl(0 {-tri_half} 0.5u {-tri_half} {0.5u + tri_leg} {tri_half} {0.5u + 2 * tri_leg} {-tri_half})

* the trip bench's Newton limits and the residual bench's step control
.options method=gear itl1=1000 itl2=1000 chgtol=1e-16
.include sweep_aid_harness.spice
.save v(inp) v(inn) v(out) v(vdd) v(index)

.control
set wr_singlescale
set wr_vecnames
source $ROOT/benches/sweep_aid_harness.ngspice
source $ROOT/benches/trip_sweeps.ngspice

* the sweep path back to 0 V for the triangle
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12
  alterparam sweep_y{$point} = 0
end
reset
tran 10n 8.5u 0 10n
let vd = v(inp) - v(inn)
let out = v(out)
let vdd = v(vdd)
wrdata triangle.txt vd out vdd
rusage totalcputime
.endc
.end
