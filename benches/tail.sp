tail: preamp tail current against supply, from the preamp's vdd pin
.include fixture.spice
.include ../cells/ninecornercomp.spice

* Blocks are placed one by one so the preamp's vdd pin, which feeds the tail and the trim
* pair's 2.5 uA tail alone, gets its own ammeter. The reference shares the swept supply, and
* the bias-valid clamp is held released.
vsup vdd 0 {vdd}
vtail vdd vdd_tail 0
vcm cm 0 {vcm}
xref vdd 0 ibias reference
xdrive cm vid inp inn 0 drive
vstep vid 0 -0.05

xbias vdd 0 ibias vbp vbpc vbn vbnc bias
xpreamp vdd_tail 0 inp inn ioutp ioutn vbp vbpc vbn vbnc trimp trimn preamp
xhysteresis vdd 0 ioutp ioutn vbp 0 hout hysteresis
* the trim cell at code zero
xtrim vdd 0 vbp vbpc vbn vbnc 0 0 0 0 0 0 0 trimp trimn trim
xbuffer vdd 0 hout out buffer
xload vdd 0 out load

.control
set wr_singlescale
set wr_vecnames
dc vsup 2.2 3.6 0.01
let vdd = v(vdd)
let itail = i(vtail)
wrdata tail.txt vdd itail
rusage totalcputime
.endc
.end
