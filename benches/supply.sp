supply: supply current in both output states, and the ibias pin voltage
.include fixture.spice
.include ../cells/ninecornercomp.spice

* The harness feeds the reference from its own source, so vsup carries the macro alone.
xbench vdd 0 vid inp inn ibias out harness

* low from the start, high after 5 us
vstep vid 0 pwl(0 -0.1 5u -0.1 5.001u 0.1 10u 0.1)

.options method=gear reltol=1e-4
.save v(out) v(vdd) v(ibias) i(v.xbench.vsup)

.control
set wr_singlescale
set wr_vecnames
tran 10n 10u
let idd = -i(v.xbench.vsup)
let out = v(out)
let vdd = v(vdd)
let vbias = v(ibias)
wrdata supply.txt idd out vdd vbias
rusage totalcputime
.endc
.end
