noise: preamp input-referred noise at its balanced point, hysteresis stage as load
.include fixture.spice
.include ../cells/ninecornercomp.spice

* An estimate from .noise: the output is the differential voltage on the
* hysteresis stage's diode loads, referred to the differential input source.
vsup vdd 0 {vdd}
vref_sup vrs 0 {vdd}
vcm cm 0 {vcm}
xref vrs 0 ibias reference
xdrive cm vid inp inn 0 drive
xdut vdd 0 inp inn ibias out ninecornercomp
xload vdd 0 out load
vstep vid 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
noise v(xdut.ioutp, xdut.ioutn) vstep dec 20 1k 10meg
setplot noise1
let inoise = inoise_spectrum
wrdata noise.txt inoise
.endc
.end
