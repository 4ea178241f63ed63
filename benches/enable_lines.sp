enable_lines: with en low, each bias line's distance from its off rail, the bias cell connected
.include fixture.spice
* The enable configuration lists the enable cell alone, so the bias cell is simulated from its schematic.
.include ../cells/bias.spice

vsup vdd 0 {vdd}
vref_sup vrs 0 {vdd}
ven en 0 0
xref vrs 0 ibias reference
xenable vdd 0 en ibias iref vbp vbpc vbn vbnc hold enable
xbias vdd 0 iref vbp vbpc vbn vbnc bias

.control
op
print v(vbp) v(vbpc) v(vbn) v(vbnc) v(iref) v(hold) v(ibias)
let vbp_off = v(vdd) - v(vbp)
let vbpc_off = v(vdd) - v(vbpc)
let vbn_off = v(vbn)
let vbnc_off = v(vbnc)
let iref_off = v(iref)
compose lines values vbp_off vbpc_off vbn_off vbnc_off iref_off
let off_mv = 1000 * vecmax(abs(lines))
let supply_na = -i(vsup) * 1e9
print off_mv supply_na
rusage totalcputime
.endc
.end
