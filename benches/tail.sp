tail: preamp tail current against supply, from the preamp's vdd pin
.include fixture.spice
.include ../cells/ninecornercomp.spice

* Blocks are placed one by one so the preamp's vdd pin, which feeds the tail
* alone, gets its own ammeter. The reference shares the swept supply.
vsup vdd 0 {vdd}
vtail vdd vdd_tail 0
vcm cm 0 {vcm}
xref vdd 0 ibias reference
xdrive cm vid inp inn 0 drive
vstep vid 0 -0.05

xbias vdd 0 ibias vbp vbpc vbn vbnc bias
xpreamp vdd_tail 0 inp inn ioutp ioutn vbp vbpc vbn vbnc preamp
xhysteresis vdd 0 ioutp ioutn vbp vbn hout hysteresis
xbuffer vdd 0 hout out buffer
xload vdd 0 out load

.control
set wr_singlescale
set wr_vecnames
dc vsup 2.2 3.6 0.01
let vdd = v(vdd)
let itail = i(vtail)
wrdata tail.txt vdd itail
.endc
.end
