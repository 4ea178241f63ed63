preamp_gm: preamp tail current and transconductance at balance, outputs held near the diode loads' level
.include fixture.spice
* The preamp configuration lists the preamp alone, so the bias and trim cells are simulated
* from their schematics.
.include ../cells/bias.spice
.include ../cells/trim.spice

vsup vdd 0 {vdd}
vtail vdd vdd_preamp 0
vcm cm 0 {vcm}
xref vdd 0 ibias reference
xbias vdd 0 ibias vbp vbpc vbn vbnc bias
xdrive cm vid inp inn 0 drive
vstep vid 0 0

xpreamp vdd_preamp 0 inp inn ioutp ioutn vbp vbpc vbn vbnc trimp trimn preamp
* the trim cell at code zero
xtrim vdd 0 vbp vbpc vbn vbnc 0 0 0 0 0 0 0 trimp trimn trim
voutp ioutp 0 {vdd - 1}
voutn ioutn 0 {vdd - 1}

.control
dc vstep -0.01 0.01 0.01
let difference = i(voutn) - i(voutp)
let gm_us = (difference[2] - difference[0]) / 0.02 * 1e6
let tail_ua = i(vtail)[1] * 1e6
print gm_us tail_ua
rusage totalcputime
.endc
.end
