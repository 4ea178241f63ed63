noise: preamp input-referred noise at its balanced point, hysteresis stage as load
.include fixture.spice
.include ../cells/ninecornercomp.spice

* An estimate from .noise: the output is the differential voltage on the
* hysteresis stage's diode loads, referred to the differential input source.
xbench vdd 0 vid inp inn ibias out harness
vstep vid 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
noise v(xbench.xdut.ioutp, xbench.xdut.ioutn) vstep dec 20 1k 10meg
setplot noise1
let inoise = inoise_spectrum
wrdata noise.txt inoise
rusage totalcputime
.endc
.end
